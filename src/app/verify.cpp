#include "app/verify.h"

#include <stdlib.h>

#include <boost/program_options.hpp>

#include <algorithm>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <memory>
#include <sstream>
#include <tuple>

#include "app/char_options.h"
#include "app/verbs.h"
#include "app/verify_checks.h"

namespace fs = std::filesystem;
namespace po = boost::program_options;

namespace racorr::app {

namespace {

struct Located {
  std::string flavour, corner, view, path;
};

struct LibraryChecks {
  Located library;
  bool read = false;
  CheckResult ordering, left_out, reference, playback, fit_points, opensta, yosys;

  std::vector<const CheckResult*> all() const {
    return {&ordering, &left_out, &reference, &playback, &fit_points, &opensta, &yosys};
  }
};

po::options_description describe_options() {
  po::options_description options(
      "racorr verify: checks every early and late library under <build>/lib against its typical library,\n"
      "the pending list, its fit attributes, its fit points and its play-back runs, and reads it with\n"
      "OpenSTA and Yosys. Options");
  options.add_options()
      ("help,h", "this text")
      ("build", po::value<std::string>()->default_value("build"), "build folder that racorr char wrote")
      ("design", po::value<std::string>()->default_value("tests/cases/yosys/small_adder.v"),
       "Verilog design that Yosys maps with each library")
      ("pending", po::value<std::string>()->default_value("signoff/pending"),
       "pending list, which must hold project:views:<cell>/<corner> for every cell and timing group left out")
      ("no-tools", "skip OpenSTA and Yosys (unit tests only)");
  return options;
}

std::string plural(size_t count, const std::string& one, const std::string& many) {
  return std::to_string(count) + " " + (count == 1 ? one : many);
}

std::string cell_text(const std::string& text) {
  std::string escaped;
  for (char c : text) escaped += c == '|' ? std::string("\\|") : std::string(1, c);
  return escaped;
}

std::string share(double value) {
  char text[32];
  std::snprintf(text, sizeof text, "%.3g", value);
  return text;
}

std::vector<Located> find_libraries(const std::string& build) {
  std::vector<Located> found;
  fs::path root = fs::path(build) / "lib";
  if (!fs::is_directory(root)) return found;
  for (const auto& flavour : fs::directory_iterator(root)) {
    if (!flavour.is_directory()) continue;
    for (const char* view : {"early", "late"}) {
      fs::path folder = flavour.path() / view;
      if (!fs::is_directory(folder)) continue;
      for (const auto& file : fs::directory_iterator(folder))
        if (file.is_regular_file() && file.path().extension() == ".lib")
          found.push_back({flavour.path().filename().string(), file.path().stem().string(), view, file.path().string()});
    }
  }
  std::sort(found.begin(), found.end(), [](const Located& one, const Located& other) {
    return std::tie(one.flavour, one.corner, one.view) < std::tie(other.flavour, other.corner, other.view);
  });
  return found;
}

// Removes its folder on every way out.
struct ScratchFolder {
  std::string path;
  ScratchFolder() {
    std::string pattern = (fs::temp_directory_path() / "racorr_verify_XXXXXX").string();
    if (!mkdtemp(pattern.data())) throw VerifyError("cannot make a temporary folder for the tool runs");
    path = pattern;
  }
  ~ScratchFolder() {
    std::error_code ignored;
    fs::remove_all(path, ignored);
  }
};

void print(std::ostream& out, const std::string& line, const CheckResult& result) {
  out << line << ", " << plural(result.misses.size(), "miss", "misses") << "\n";
  for (const auto& miss : result.misses) out << miss << "\n";
  for (const auto& note : result.notes) out << note << "\n";
}

std::string worst_figures(const CheckResult& result, const std::string& one, const std::string& many) {
  std::string text = plural(result.checked, one, many);
  if (result.worst >= 0) text += ", worst " + share(result.worst) + " of the bound at " + result.worst_where;
  return text;
}

void write_report(const std::string& path, const VerifyOptions& options, const std::vector<LibraryChecks>& checks,
                  const std::vector<std::string>& library_misses, const std::string& result_line) {
  fs::create_directories(fs::path(path).parent_path());
  std::ofstream report(path);
  if (!report) throw VerifyError("cannot write " + path);
  report << "# racorr verify\n\nCommand: racorr verify --build " << options.build << " --pending " << options.pending;
  if (options.tools)
    report << " --design " << options.design;
  else
    report << " --no-tools";
  report << "\n\nEvery early and late library under `" << options.build
         << "/lib` is checked against the typical library of its flavour and corner, against `" << options.pending
         << "` for what it leaves out, against the fit attributes of its own timing groups, and against the fit "
            "points and play-back runs under `"
         << options.build << "/model`.\n";

  auto misses = [](const CheckResult& result) { return std::to_string(result.misses.size()); };
  report << "\n## Ordering\n\n| library | entries | misses |\n|---|---|---|\n";
  for (const auto& item : checks)
    if (item.read) report << "| " << item.library.path << " | " << item.ordering.checked << " | " << misses(item.ordering) << " |\n";
  report << "\n## Left out\n\n| library | groups left out | not listed | misses |\n|---|---|---|---|\n";
  for (const auto& item : checks)
    if (item.read)
      report << "| " << item.library.path << " | " << item.left_out.checked << " | " << item.left_out.unlisted << " | "
             << misses(item.left_out) << " |\n";
  report << "\n## Reference entry\n\n| library | tables | misses |\n|---|---|---|\n";
  for (const auto& item : checks)
    if (item.read)
      report << "| " << item.library.path << " | " << item.reference.checked << " | " << misses(item.reference) << " |\n";
  report << "\n## Play-back\n\n| library | rows | worst error (share of the bound) | where | misses |\n|---|---|---|---|---|\n";
  for (const auto& item : checks)
    if (item.read)
      report << "| " << item.library.path << " | " << item.playback.checked << " | "
             << (item.playback.worst >= 0 ? share(item.playback.worst) : "-") << " | "
             << cell_text(item.playback.worst_where) << " | " << misses(item.playback) << " |\n";
  report << "\n## Fit points\n\n| library | points | worst error (share of the bound) | where | misses |\n"
            "|---|---|---|---|---|\n";
  for (const auto& item : checks)
    if (item.read)
      report << "| " << item.library.path << " | " << item.fit_points.checked << " | "
             << (item.fit_points.worst >= 0 ? share(item.fit_points.worst) : "-") << " | "
             << cell_text(item.fit_points.worst_where) << " | " << misses(item.fit_points) << " |\n";
  if (options.tools) {
    report << "\n## OpenSTA\n\n| library | result | misses |\n|---|---|---|\n";
    for (const auto& item : checks)
      report << "| " << item.library.path << " | " << item.opensta.summary << " | " << misses(item.opensta) << " |\n";
    report << "\n## Yosys\n\nThe design is `" << options.design << "`.\n\n| library | result | misses |\n|---|---|---|\n";
    for (const auto& item : checks)
      report << "| " << item.library.path << " | " << cell_text(item.yosys.summary) << " | " << misses(item.yosys) << " |\n";
  } else {
    report << "\n## OpenSTA and Yosys\n\nSkipped (--no-tools).\n";
  }

  std::vector<std::string> all = library_misses;
  for (const auto& item : checks)
    for (const CheckResult* result : item.all()) all.insert(all.end(), result->misses.begin(), result->misses.end());
  if (!all.empty()) {
    report << "\n## Misses\n\n";
    for (const auto& line : all) report << "- " << line << "\n";
  }
  report << "\n" << result_line << "\n";
}

}  // namespace

VerifyOptions parse_verify_options(const std::vector<std::string>& arguments) {
  po::options_description options = describe_options();
  po::variables_map values;
  try {
    po::store(po::command_line_parser(arguments).options(options).positional({}).run(), values);
    po::notify(values);
  } catch (const po::error& error) {
    throw OptionError(error.what());
  }
  VerifyOptions result;
  if (values.count("help")) {
    std::ostringstream text;
    text << options;
    result.help = true;
    result.help_text = text.str();
    return result;
  }
  result.build = values["build"].as<std::string>();
  if (result.build.empty()) throw OptionError("--build: no folder given");
  result.design = values["design"].as<std::string>();
  result.pending = values["pending"].as<std::string>();
  if (result.pending.empty()) throw OptionError("--pending: no file given");
  result.tools = !values.count("no-tools");
  if (result.tools && !fs::is_regular_file(result.design))
    throw OptionError("--design: " + result.design + " does not exist");
  return result;
}

int verify(const VerifyOptions& options, std::ostream& out) {
  std::vector<Located> located = find_libraries(options.build);
  if (located.empty())
    throw VerifyError("no early or late library under " + (fs::path(options.build) / "lib").string() +
                      " (expected <flavour>/early/<corner>.lib and <flavour>/late/<corner>.lib)");
  out << "libraries: " << plural(located.size(), "early or late library", "early and late libraries") << " under "
      << (fs::path(options.build) / "lib").string() << "\n";

  // LIBRARIES
  std::vector<std::string> library_misses;
  std::map<std::string, std::unique_ptr<LibraryView>> views;  // null where absent or unreadable
  auto load = [&](const std::string& path) -> const LibraryView* {
    auto found = views.find(path);
    if (found != views.end()) return found->second.get();
    std::unique_ptr<LibraryView>& slot = views[path];
    if (!fs::exists(path)) return nullptr;
    try {
      slot = std::make_unique<LibraryView>(read_library(path));
    } catch (const std::exception& error) {
      std::string message = error.what();
      if (message.find(path) == std::string::npos) message = path + ": " + message;
      library_misses.push_back("verify: miss: library: " + message);
      out << library_misses.back() << "\n";
    }
    return slot.get();
  };

  // The pending list is read once. Without it no left-out table can be shown to be listed.
  PendingList pending = read_pending(options.pending);
  if (!pending.read) {
    library_misses.push_back("verify: miss: left out: cannot read the pending list " + options.pending);
    out << library_misses.back() << "\n";
  }

  std::map<std::pair<std::string, std::string>, std::map<std::string, std::string>> pairs;  // path by view
  for (const auto& item : located) pairs[{item.flavour, item.corner}][item.view] = item.path;
  for (const auto& [key, paths] : pairs) {
    for (const auto& [present, absent] : {std::pair<std::string, std::string>{"early", "late"}, {"late", "early"}}) {
      if (!paths.count(present) || paths.count(absent)) continue;
      std::string expected = (fs::path(options.build) / "lib" / key.first / absent / (key.second + ".lib")).string();
      library_misses.push_back("verify: miss: library: " + paths.at(present) + ": no " + absent + " library " + expected);
      out << library_misses.back() << "\n";
    }
  }

  // CHECKS
  std::unique_ptr<ScratchFolder> scratch;
  if (options.tools) {
    scratch = std::make_unique<ScratchFolder>();
  } else {
    out << "opensta: skipped (--no-tools)\n"
        << "yosys: skipped (--no-tools)\n";
  }
  std::vector<LibraryChecks> checks;
  for (const auto& item : located) {
    LibraryChecks result;
    result.library = item;
    const LibraryView* library = load(item.path);
    if (library) {
      result.read = true;
      std::string typical_file = typical_path(item.path);
      const LibraryView* typical = load(typical_file);
      auto opposite = pairs[{item.flavour, item.corner}].find(item.view == "early" ? "late" : "early");
      const LibraryView* other = opposite == pairs[{item.flavour, item.corner}].end() ? nullptr : load(opposite->second);

      result.ordering = check_ordering(typical, *library, other, typical_file);
      print(out, "ordering: " + item.path + ": " + plural(result.ordering.checked, "entry", "entries"), result.ordering);
      result.left_out = check_left_out(typical, *library, pending, typical_file);
      out << "left out: " << item.path << ": " << plural(result.left_out.checked, "group", "groups") << " left out, "
          << result.left_out.unlisted << " not listed\n";
      for (const auto& miss : result.left_out.misses) out << miss << "\n";
      for (const auto& note : result.left_out.notes) out << note << "\n";
      result.reference = check_reference(typical, *library, typical_file);
      print(out, "reference entry: " + item.path + ": " + plural(result.reference.checked, "table", "tables"),
            result.reference);

      std::map<std::string, PlaybackFile> files;
      for (const auto& cell : library->cells)
        files[cell] = read_playback(playback_path(options.build, item.flavour, item.corner, cell), cell);
      result.playback = check_playback(*library, files, typical);
      print(out, "play-back: " + item.path + ": " + worst_figures(result.playback, "row", "rows"), result.playback);

      std::map<std::string, ModelFile> models;
      for (const auto& cell : library->cells)
        models[cell] = read_model(model_path(options.build, item.flavour, item.corner, cell), cell);
      result.fit_points = check_fit_points(*library, models, typical);
      print(out, "fit point: " + item.path + ": " + worst_figures(result.fit_points, "point", "points"),
            result.fit_points);
    }

    if (options.tools) {
      std::string folder = (fs::path(scratch->path) / std::to_string(checks.size())).string();
      fs::create_directories(folder);
      result.opensta = check_opensta(item.path, folder);
      print(out, "opensta: " + item.path + ": " + result.opensta.summary, result.opensta);
      result.yosys = check_yosys(options.design, item.path, folder);
      print(out, "yosys: " + item.path + ": " + result.yosys.summary, result.yosys);
    }
    checks.push_back(std::move(result));
  }

  // RESULT
  size_t total = library_misses.size();
  for (const auto& item : checks)
    for (const CheckResult* result : item.all()) total += result->misses.size();
  std::string result_line = total == 0 ? "racorr verify: pass (" + plural(located.size(), "library", "libraries") + ")"
                                       : "racorr verify: " + plural(total, "miss", "misses");
  std::string report = (fs::path(options.build) / "report" / "verify.md").string();
  write_report(report, options, checks, library_misses, result_line);
  out << "report: " << report << "\n" << result_line << std::endl;
  return total == 0 ? 0 : 1;
}

int run_verify(const std::vector<std::string>& arguments) {
  VerifyOptions options = parse_verify_options(arguments);
  if (options.help) {
    std::cout << options.help_text;
    return 0;
  }
  return verify(options, std::cout);
}

}  // namespace racorr::app
