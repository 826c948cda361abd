#include <boost/program_options.hpp>

#include <algorithm>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <mutex>
#include <set>
#include <sstream>
#include <thread>

#include "app/characterise.h"
#include "app/signoff_corners.h"
#include "kit/cell_list.h"
#include "kit/kit.h"
#include "kit/supply.h"
#include "liberty/writer.h"
#include "sim/deck.h"
#include "sim/pool.h"

namespace fs = std::filesystem;
namespace po = boost::program_options;
using namespace racorr;

namespace {

std::vector<std::string> split_list(const std::string& text) {
  std::vector<std::string> items;
  std::stringstream stream(text);
  std::string item;
  while (std::getline(stream, item, ','))
    if (!item.empty()) items.push_back(item);
  return items;
}

struct Job {
  const kit::Cell* cell;
  kit::Corner corner;
  app::TypicalResult result;
};

int characterise(const std::vector<std::string>& arguments) {
  po::options_description options("racorr char");
  options.add_options()
      ("help", "this text")
      ("kit", po::value<std::string>()->default_value("asap7"), "process kit")
      ("cells", po::value<std::string>()->required(), "cell list, one full name a line")
      ("flavours", po::value<std::string>()->default_value("R,L,SL"), "threshold flavours to characterise")
      ("vdd-steps", po::value<int>()->default_value(6), "supplies from nominal down to the threshold")
      ("temp", po::value<std::string>()->default_value("25,75,125"), "temperatures, C")
      ("mc", po::value<int>()->default_value(200), "Monte Carlo samples a fit point")
      ("seed", po::value<unsigned long>()->default_value(11), "Monte Carlo seed")
      ("jobs", po::value<int>()->default_value(static_cast<int>(std::max(1u, std::thread::hardware_concurrency()))),
       "ngspice sessions at once")
      ("corners", po::value<std::string>()->default_value(""), "only these corners (names, comma separated)")
      ("views", po::value<std::string>()->default_value("typical,mean,early,late"), "views to write")
      ("list-corners", "print the corner grid and stop")
      ("leave-out", po::value<std::string>()->default_value(""), "file of 'CELL CORNER reason' lines not to characterise")
      ("decks", po::value<std::string>()->default_value("decks"), "deck templates")
      ("build", po::value<std::string>()->default_value("build"), "build folder")
      ("signoff-dir", po::value<std::string>()->default_value("signoff"), "where corners_<flavour>.toml goes");
  po::variables_map values;
  po::store(po::command_line_parser(arguments).options(options).run(), values);
  if (values.count("help")) {
    std::cout << options;
    return 0;
  }
  po::notify(values);

  // VIEWS
  bool typical = false;
  for (const auto& view : split_list(values["views"].as<std::string>())) {
    if (view == "typical")
      typical = true;
    else if (view == "mean" || view == "early" || view == "late")
      std::cout << "view " << view << ": not built yet, so it is not written (signoff/pending)\n";
    else
      throw std::runtime_error("--views: '" + view + "' is not typical, mean, early or late");
  }
  if (values["mc"].as<int>() < 0) throw std::runtime_error("--mc must not be negative");
  std::cout << "Monte Carlo (--mc " << values["mc"].as<int>() << ", --seed " << values["seed"].as<unsigned long>()
            << "): the statistical views are not built yet, so no sample is run\n";

  // KIT AND CELLS
  kit::Kit kit = kit::Kit::open(values["kit"].as<std::string>());
  std::string list_path = values["cells"].as<std::string>();
  std::vector<std::string> flavour_codes = split_list(values["flavours"].as<std::string>());
  for (const auto& code : flavour_codes) kit::find_flavour(code);
  std::vector<kit::Cell> cells;
  for (const auto& entry : kit::read_cell_list(list_path)) {
    try {
      cells.push_back(kit.cell(entry.name));
    } catch (const kit::KitError& error) {
      throw kit::KitError(list_path + ":" + std::to_string(entry.line) + ": " + error.what());
    }
  }
  std::vector<double> temperatures;
  for (const auto& item : split_list(values["temp"].as<std::string>())) {
    try {
      temperatures.push_back(std::stod(item));
    } catch (const std::exception&) {
      throw std::runtime_error("--temp: '" + item + "' is not a temperature");
    }
  }
  std::map<std::pair<std::string, std::string>, std::string> left_out;
  if (!values["leave-out"].as<std::string>().empty()) {
    std::string path = values["leave-out"].as<std::string>();
    std::ifstream input(path);
    if (!input) throw std::runtime_error("--leave-out: cannot open " + path);
    std::string line;
    for (int number = 1; std::getline(input, line); ++number) {
      if (line.find('#') != std::string::npos) line.erase(line.find('#'));
      std::istringstream words(line);
      std::string cell, corner, reason;
      if (!(words >> cell)) continue;
      if (!(words >> corner) || !std::getline(words >> std::ws, reason) || reason.empty())
        throw std::runtime_error(path + ":" + std::to_string(number) + ": expected 'CELL CORNER reason'");
      left_out[{cell, corner}] = reason;
    }
  }
  std::set<std::string> wanted_corners;
  for (const auto& name : split_list(values["corners"].as<std::string>())) wanted_corners.insert(name);

  app::Settings settings;
  settings.decks_dir = values["decks"].as<std::string>();
  settings.build_dir = values["build"].as<std::string>();
  settings.cache_dir = settings.build_dir + "/cache";
  fs::create_directories(settings.build_dir + "/report");
  std::ofstream report(settings.build_dir + "/report/char.md");
  report << "# racorr char run\n\nCommand: racorr char";
  for (const auto& argument : arguments) report << " " << argument;
  report << "\n\n";

  std::vector<Job> jobs;
  std::map<std::string, std::map<kit::Process, kit::Header>> headers;
  std::map<std::string, std::vector<kit::Corner>> flavour_corners;
  std::set<std::string> corners_found;
  for (const auto& code : flavour_codes) {
    const kit::Flavour& flavour = kit::find_flavour(code);
    std::vector<const kit::Cell*> members;
    for (const auto& cell : cells)
      if (cell.flavour == code) members.push_back(&cell);
    if (members.empty()) continue;

    std::vector<kit::ProcessNominal> nominals;
    for (auto process : {kit::Process::TT, kit::Process::FF, kit::Process::SS}) {
      headers[code][process] = kit.header(flavour, process);
      nominals.push_back({process, headers[code][process].nom_voltage, headers[code][process].nom_temperature});
    }
    app::FlavourThreshold threshold = app::extract_threshold(kit, flavour, headers[code][kit::Process::TT].nom_voltage, settings);
    std::vector<kit::Corner> grid = kit::corner_grid(nominals, threshold.threshold(), values["vdd-steps"].as<int>(), temperatures);
    app::DeviceSigma sigma = app::extract_sigma(kit, flavour, headers[code][kit::Process::TT].nom_voltage, settings);
    report << "Flavour " << code << ": local threshold sigma of the " << sigma.reference_fins << "-fin reference device "
           << sim::number(sigma.nmos * 1e3) << " mV (NMOS), " << sim::number(sigma.pmos * 1e3)
           << " mV (PMOS); not used until the statistical views are built.\n\n";
    report << "Flavour " << code << ": threshold " << sim::number(threshold.threshold()) << " V (NMOS "
           << sim::number(threshold.nmos) << " V, PMOS " << sim::number(threshold.pmos) << " V), " << grid.size()
           << " corners.\n\n";
    for (const auto& corner : grid) {
      if (values.count("list-corners")) std::cout << code << " " << corner.name << (corner.kit_corner ? " (kit)" : "") << "\n";
      if (!wanted_corners.empty() && !wanted_corners.count(corner.name)) continue;
      corners_found.insert(corner.name);
      flavour_corners[code].push_back(corner);
      for (const kit::Cell* cell : members) {
        auto reason = left_out.find({cell->name, corner.name});
        if (reason != left_out.end())
          report << "- " << cell->name << " at " << corner.name << " is left out: " << reason->second << "\n";
        else
          jobs.push_back({cell, corner, {}});
      }
    }
  }
  if (values.count("list-corners")) return 0;
  for (const auto& name : wanted_corners)
    if (!corners_found.count(name)) throw std::runtime_error("--corners: " + name + " is not in the corner grid (see --list-corners)");
  if (!typical) {
    std::cout << "no view that is built was asked for; nothing to do\n";
    return 0;
  }

  // SESSIONS
  std::vector<sim::Job> pool_jobs;
  std::mutex print;
  for (auto& job : jobs) {
    double cost = 0;
    for (const auto& output : job.cell->outputs()) cost += job.cell->pin(output).timing.size();
    cost *= 1.0 / std::max(0.05, job.corner.vdd);
    pool_jobs.push_back({job.cell->name + "@" + job.corner.name, cost, [&job, &headers, &kit, &settings, &print]() {
                           job.result = app::characterise_typical(kit, *job.cell, job.corner,
                                                                  headers[job.cell->flavour][job.corner.process], settings);
                           std::lock_guard<std::mutex> guard(print);
                           std::cout << job.cell->name << " " << job.corner.name << ": "
                                     << (job.result.complete ? "done" : "FAILED") << " in "
                                     << sim::number(job.result.report.seconds) << " s\n";
                         }});
  }
  std::vector<sim::JobFailure> crashes = sim::run_pool(std::move(pool_jobs), values["jobs"].as<int>(), 4L << 20);
  for (const auto& crash : crashes) std::cerr << "racorr char: " << crash.name << ": " << crash.message << "\n";

  // LIBRARIES
  std::ofstream arcs(settings.build_dir + "/report/arcs.tsv");
  arcs << "cell\toutput\trelated_pin\ttiming_sense\ttiming_type\twhen\n";
  for (const auto& cell : cells)
    for (const auto& pin : cell.pins)
      for (const auto& group : pin.timing)
        arcs << cell.name << "\t" << pin.name << "\t" << group.related_pin << "\t" << group.timing_sense << "\t"
             << group.timing_type << "\t" << group.when << "\n";
  std::ofstream table(settings.build_dir + "/report/char.tsv");
  table << "cell\tcorner\tstatus\tmax_step_ps\tstep_cap\tslew_axis_ps\tsessions\tcached_sessions\tngspice_seconds\tpeak_mb\n";
  report << "| cell | corner | status | max step (ps) | step cap | slew axis (ps) | sessions (cached) | ngspice s | peak MB |\n"
         << "|---|---|---|---|---|---|---|---|---|\n";
  int missing = static_cast<int>(crashes.size());
  for (const auto& [code, corners] : flavour_corners) {
    std::vector<app::CornerLibrary> libraries;
    std::vector<std::string> written_cells;
    for (const auto& corner : corners) {
      liberty::LibraryData library;
      library.name = "racorr_" + code + "_typical_" + corner.name;
      library.comment = "typical view written by racorr char from its own ngspice runs";
      library.header = headers[code][corner.process];
      library.voltage = corner.vdd;
      library.temperature = corner.temperature;
      for (auto& job : jobs) {
        if (job.cell->flavour != code || job.corner.name != corner.name) continue;
        const app::CornerReport& item = job.result.report;
        std::string axis;
        for (double slew : item.slew_axis) axis += (axis.empty() ? "" : " ") + sim::number(slew);
        report << "| " << job.cell->name << " | " << corner.name << " | " << (job.result.complete ? "written" : "left out")
               << " | " << sim::number(item.max_step * 1e12) << " | " << sim::number(item.step_scale_cap) << " | " << axis << " | " << item.sessions << " ("
               << item.cached_sessions << ") | " << sim::number(item.seconds) << " | "
               << sim::number(item.peak_kilobytes / 1024.0) << " |\n";
        table << job.cell->name << "\t" << corner.name << "\t" << (job.result.complete ? "written" : "left_out") << "\t"
              << sim::number(item.max_step * 1e12) << "\t" << sim::number(item.step_scale_cap) << "\t" << axis << "\t" << item.sessions << "\t"
              << item.cached_sessions << "\t" << sim::number(item.seconds) << "\t"
              << sim::number(item.peak_kilobytes / 1024.0) << "\n";
        if (job.result.complete) {
          library.cells.push_back(job.result.cell);
          if (std::find(written_cells.begin(), written_cells.end(), job.cell->name) == written_cells.end())
            written_cells.push_back(job.cell->name);
        } else {
          ++missing;
        }
      }
      if (library.cells.empty()) continue;
      std::string path = settings.build_dir + "/lib/" + code + "/typical/" + corner.name + ".lib";
      fs::create_directories(fs::path(path).parent_path());
      std::ofstream(path) << liberty::write_library(library);
      libraries.push_back({corner, path});
    }
    fs::create_directories(values["signoff-dir"].as<std::string>());
    std::ofstream(values["signoff-dir"].as<std::string>() + "/corners_" + code + ".toml")
        << app::signoff_corners(code, libraries, written_cells);
  }
  report << "\n";
  for (const auto& job : jobs) {
    for (const auto& failure : job.result.report.failures)
      report << "- " << job.cell->name << " at " << job.corner.name << ": " << failure << "\n";
    for (const auto& note : job.result.report.notes)
      report << "- note, " << job.cell->name << " at " << job.corner.name << ": " << note << "\n";
  }
  for (const auto& crash : crashes) report << "- " << crash.name << ": " << crash.message << "\n";
  report.close();
  std::cout << "report: " << settings.build_dir << "/report/char.md\n";
  if (missing) {
    std::cerr << "racorr char: " << missing << " cell and corner pairs were not written; see the report\n";
    return 1;
  }
  return 0;
}

int not_built(const std::string& verb) {
  std::cerr << "racorr " << verb << ": this verb is not built yet (signoff/pending lists it)\n";
  return 2;
}

}  // namespace

int main(int argc, char** argv) {
  std::vector<std::string> arguments(argv + 1, argv + argc);
  if (arguments.empty() || arguments[0] == "--help" || arguments[0] == "help") {
    std::cout << "usage: racorr char|age|fallout|path|verify [options]\n";
    return arguments.empty() ? 2 : 0;
  }
  std::string verb = arguments[0];
  arguments.erase(arguments.begin());
  try {
    if (verb == "char") return characterise(arguments);
    if (verb == "age" || verb == "fallout" || verb == "path" || verb == "verify") return not_built(verb);
    std::cerr << "racorr: unknown verb '" << verb << "'\n";
    return 2;
  } catch (const std::exception& error) {
    std::cerr << "racorr " << verb << ": " << error.what() << "\n";
    return 1;
  }
}
