#include "app/char_options.h"

#include <boost/program_options.hpp>

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <sstream>

#include "aging/nbti.h"
#include "kit/kit.h"

namespace fs = std::filesystem;
namespace po = boost::program_options;

namespace racorr::app {

namespace {

std::vector<std::string> split_list(const std::string& text) {
  std::vector<std::string> items;
  std::stringstream stream(text);
  std::string item;
  while (std::getline(stream, item, ','))
    if (!item.empty()) items.push_back(item);
  return items;
}

std::vector<std::string> distinct_list(const std::string& text, const std::string& option) {
  std::vector<std::string> items = split_list(text);
  for (auto item = items.begin(); item != items.end(); ++item)
    if (std::find(items.begin(), item, *item) != item) throw OptionError(option + ": " + *item + " is given twice");
  return items;
}

DefaultPath installed_or_source(const std::string& installed, const std::string& source) {
  DefaultPath path;
  std::error_code error;
  fs::path executable = fs::read_symlink("/proc/self/exe", error);
  if (!error) path.installed = (executable.parent_path().parent_path() / "share" / "racorr" / installed).string();
  path.source = (fs::path(RACORR_SOURCE_DIR) / source).string();
  return path;
}

po::options_description describe_options(int default_jobs, bool age) {
  std::string decks = default_decks().found();
  po::options_description options(
      age ? "racorr age: the typical, mean, early and late views of racorr char, and the same views again with the\n"
            "NBTI shift of every PMOS in series with its gate, written as aged_<view> libraries. Options"
          : "racorr char: typical NLDM Liberty of ASAP7 cells from nominal supply down to the device threshold.\n"
            "The kit is read from $PDK_ROOT/asap7 (netlists, model cards, bsimcmg.osdi) and its shipped Liberty\n"
            "from $FLOW_HOME/platforms/asap7/lib/NLDM. Options");
  if (age)
    options.add_options()
        ("params", po::value<std::string>(), "NBTI constants (dVt0, A, Ea, B, beta, n) in TOML (required)")
        ("years", po::value<std::string>()->default_value("10"), "stress time, years of 3.156e7 s")
        ("signal-prob", po::value<std::string>()->default_value("0.5"), "probability that an input is high")
        ("aged-corners", po::value<std::string>()->default_value(""), "corners aged (default every corner of the run)")
        ("aged-flavours", po::value<std::string>()->default_value(""), "flavours aged (default every flavour of the run)");
  options.add_options()
      ("help,h", "this text")
      ("kit", po::value<std::string>()->default_value("asap7"), "process kit")
      ("cells", po::value<std::string>(), "cell list, one full name a line (required)")
      ("flavours", po::value<std::string>()->default_value("R,L,SL"), "threshold flavours to characterise")
      ("vdd-steps", po::value<int>()->default_value(6), "supplies from nominal down to the threshold, at least 2")
      ("temp", po::value<std::string>()->default_value("25,75,125"), "temperatures, C, from -40 to 125")
      ("mc", po::value<int>()->default_value(200), "Monte Carlo samples at the reference point of each cell and corner")
      ("seed", po::value<std::string>()->default_value("11"), "Monte Carlo seed, a non-negative integer")
      ("pair-seed", po::value<std::string>()->default_value("12"), "second seed of the seed pair")
      ("pair-corners", po::value<std::string>()->default_value(""), "corners that run the second seed too")
      ("check-seed", po::value<std::string>()->default_value("13"), "seed of the mean check at unseen points")
      ("jobs", po::value<int>()->default_value(default_jobs), "ngspice sessions at once, at least 1")
      ("corners", po::value<std::string>()->default_value(""), "only these corners (names, comma separated)")
      ("views", po::value<std::string>()->default_value("typical,mean,early,late"), "views to write")
      ("list-corners", "print the corner grid and stop")
      ("leave-out", po::value<std::string>()->default_value(""), "file of 'CELL CORNER reason' lines not to characterise")
      ("decks", decks.empty() ? po::value<std::string>() : po::value<std::string>()->default_value(decks),
       decks.empty() ? "deck templates (none installed or in the source tree)" : "deck templates")
      ("build", po::value<std::string>()->default_value("build"), "build folder")
      ("cache", po::value<std::string>(), "ngspice session cache (default <build>/cache)")
      ("signoff-dir", po::value<std::string>(),
       "where corners_<flavour>.toml goes (default <build>/signoff; CI and the sample refresh give signoff)");
  return options;
}

}  // namespace

// DEFAULT PATHS

std::string DefaultPath::found() const {
  std::error_code error;
  for (const std::string* path : {&installed, &source})
    if (!path->empty() && fs::exists(*path, error)) return *path;
  return "";
}

std::string DefaultPath::take(const std::string& option) const {
  std::string path = found();
  if (path.empty())
    throw OptionError(option + ": neither " +
                      (installed.empty() ? "the installed share/racorr (/proc/self/exe unreadable)" : installed) +
                      " nor " + source + " exists");
  return path;
}

DefaultPath default_decks() { return installed_or_source("decks", "decks"); }

DefaultPath default_design() { return installed_or_source("small_adder.v", "tests/cases/yosys/small_adder.v"); }

DefaultPath default_pending() { return installed_or_source("pending", "signoff/pending"); }

// VALUES

double parse_temperature(const std::string& text) {
  errno = 0;
  char* end = nullptr;
  double value = std::strtod(text.c_str(), &end);
  if (text.empty() || end != text.c_str() + text.size() || errno != 0 || !std::isfinite(value))
    throw OptionError("--temp: '" + text + "' is not a temperature in C");
  if (value < kLowestTemperature || value > kHighestTemperature)
    throw OptionError("--temp: " + text + " C lies outside " + std::to_string(static_cast<int>(kLowestTemperature)) +
                      " to " + std::to_string(static_cast<int>(kHighestTemperature)) + " C");
  return value;
}

double parse_number(const std::string& text, const std::string& option) {
  errno = 0;
  char* end = nullptr;
  double value = std::strtod(text.c_str(), &end);
  if (text.empty() || end != text.c_str() + text.size() || errno != 0 || !std::isfinite(value))
    throw OptionError(option + ": '" + text + "' is not a number");
  return value;
}

long long parse_seed(const std::string& text, const std::string& option) {
  errno = 0;
  char* end = nullptr;
  long long value = std::strtoll(text.c_str(), &end, 10);
  if (text.empty() || end != text.c_str() + text.size() || errno != 0)
    throw OptionError(option + ": '" + text + "' is not an integer");
  if (value < 0) throw OptionError(option + ": " + text + " is negative");
  return value;
}

CharOptions parse_char_options(const std::vector<std::string>& arguments, int default_jobs, bool age) {
  po::options_description options = describe_options(default_jobs, age);
  po::variables_map values;
  try {
    po::store(po::command_line_parser(arguments).options(options).run(), values);
    po::notify(values);
  } catch (const po::error& error) {
    throw OptionError(error.what());
  }
  CharOptions result;
  if (values.count("help")) {
    std::ostringstream text;
    text << options;
    result.help = true;
    result.help_text = text.str();
    return result;
  }

  if (!values.count("cells")) throw OptionError("--cells: a cell list is required");
  result.cells = values["cells"].as<std::string>();
  result.kit = values["kit"].as<std::string>();
  result.flavours = distinct_list(values["flavours"].as<std::string>(), "--flavours");
  if (result.flavours.empty()) throw OptionError("--flavours: no flavour given");
  for (const auto& code : result.flavours) {
    try {
      kit::find_flavour(code);
    } catch (const kit::KitError& error) {
      throw OptionError(std::string("--flavours: ") + error.what());
    }
  }

  result.vdd_steps = values["vdd-steps"].as<int>();
  if (result.vdd_steps < 2 || result.vdd_steps > kMostSupplySteps)
    throw OptionError("--vdd-steps: " + std::to_string(result.vdd_steps) + " is not from 2 to " +
                      std::to_string(kMostSupplySteps) + " (nominal and threshold are both steps)");

  result.temperatures.clear();
  for (const auto& item : split_list(values["temp"].as<std::string>())) {
    double temperature = parse_temperature(item);
    if (std::find(result.temperatures.begin(), result.temperatures.end(), temperature) != result.temperatures.end())
      throw OptionError("--temp: " + item + " C is given twice");
    result.temperatures.push_back(temperature);
  }
  if (result.temperatures.empty()) throw OptionError("--temp: no temperature given");

  result.samples = values["mc"].as<int>();
  if (result.samples < 0) throw OptionError("--mc: " + std::to_string(result.samples) + " is negative");
  result.seed = parse_seed(values["seed"].as<std::string>(), "--seed");
  result.pair_seed = parse_seed(values["pair-seed"].as<std::string>(), "--pair-seed");
  result.check_seed = parse_seed(values["check-seed"].as<std::string>(), "--check-seed");
  if (result.pair_seed == result.seed) throw OptionError("--pair-seed: " + std::to_string(result.seed) + " is --seed too");
  if (result.check_seed == result.seed) throw OptionError("--check-seed: " + std::to_string(result.seed) + " is --seed too");
  if (result.check_seed == result.pair_seed)
    throw OptionError("--check-seed: " + std::to_string(result.pair_seed) + " is --pair-seed too");
  for (const auto& name : distinct_list(values["pair-corners"].as<std::string>(), "--pair-corners"))
    result.pair_corners.insert(name);
  result.jobs = values["jobs"].as<int>();
  if (result.jobs < 1) throw OptionError("--jobs: " + std::to_string(result.jobs) + " is less than 1");

  for (const auto& name : distinct_list(values["corners"].as<std::string>(), "--corners")) result.corners.insert(name);
  result.typical = false;
  for (const auto& view : split_list(values["views"].as<std::string>())) {
    if (view == "typical")
      result.typical = true;
    else if (view == "early")
      result.early = true;
    else if (view == "late")
      result.late = true;
    else if (view == "mean")
      result.mean = true;
    else
      throw OptionError("--views: '" + view + "' is not typical, mean, early or late");
  }
  if ((result.early || result.late || result.mean) && !result.typical)
    throw OptionError("--views: mean, early and late are written as additions to the typical view, so typical must be listed");
  if (result.mean && result.samples < 2)
    throw OptionError("--mc: the mean view needs two or more samples, and " + std::to_string(result.samples) + " were given");
  if (!result.pair_corners.empty() && !result.mean)
    throw OptionError("--pair-corners: the seed pair is run with the mean view, which --views leaves out");
  result.list_corners = values.count("list-corners") > 0;
  result.leave_out = values["leave-out"].as<std::string>();
  result.decks = values.count("decks") ? values["decks"].as<std::string>() : default_decks().take("--decks");
  result.build = values["build"].as<std::string>();
  result.cache = values.count("cache") ? values["cache"].as<std::string>() : result.build + "/cache";
  if (result.cache.empty()) throw OptionError("--cache: no folder given");
  result.signoff_dir = values.count("signoff-dir") ? values["signoff-dir"].as<std::string>() : result.build + "/signoff";
  if (!age) return result;

  // AGING
  AgingOptions& aging = result.aging;
  aging.on = true;
  if (!values.count("params")) throw OptionError("--params: an nbti.toml file is required");
  aging.params = values["params"].as<std::string>();
  aging.years = parse_number(values["years"].as<std::string>(), "--years");
  aging.signal_probability = parse_number(values["signal-prob"].as<std::string>(), "--signal-prob");
  try {
    aging::check_years(aging.years);
    aging::check_signal_probability(aging.signal_probability);
  } catch (const aging::AgingError& error) {
    throw OptionError(error.what());
  }
  for (const auto& name : distinct_list(values["aged-corners"].as<std::string>(), "--aged-corners"))
    aging.corners.insert(name);
  for (const auto& code : distinct_list(values["aged-flavours"].as<std::string>(), "--aged-flavours")) {
    if (std::find(result.flavours.begin(), result.flavours.end(), code) == result.flavours.end())
      throw OptionError("--aged-flavours: " + code + " is not a flavour of --flavours");
    aging.flavours.insert(code);
  }
  return result;
}

}  // namespace racorr::app
