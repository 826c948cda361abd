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

#include "app/build_lock.h"
#include "app/char_options.h"
#include "app/verbs.h"
#include "app/verify_checks.h"
#include "app/verify_tail.h"
#include "app/verify_tail_away.h"
#include "app/verify_views.h"

namespace fs = std::filesystem;
namespace po = boost::program_options;

namespace racorr::app {

namespace {

// view is the folder's name without the aged_ prefix, and models the corner's folder under
// <build>/model/<flavour> (aged/<corner> for an aged library).
struct Located {
  std::string flavour, corner, view, path;
  bool aged = false;
  std::string models, set;  // set: the flavour and corner, aged/ before the corner of an aged library
};

struct LibraryChecks {
  Located library;
  bool read = false;
  CheckResult ordering, left_out, reference, playback, grid_points, opensta, yosys;
  CheckResult mean_ordering, mean_points, mean_playback, failed_samples, seed_pair, tail, tail_away;

  bool mean() const { return library.view == "mean"; }
  std::vector<const CheckResult*> all() const {
    return {&ordering,      &left_out,    &reference,     &playback,       &grid_points, &opensta, &yosys,
            &mean_ordering, &mean_points, &mean_playback, &failed_samples, &seed_pair,   &tail,    &tail_away};
  }
};

po::options_description describe_options() {
  std::string design = default_design().found(), pending = default_pending().found();
  po::options_description options(
      "racorr verify: checks every early and late library under <build>/lib against its typical library,\n"
      "the pending list, its fit attributes, its model files and its play-back runs, every mean library\n"
      "against its typical, early and late libraries, the pending list, its Monte Carlo runs and the\n"
      "tail samples of the seed pair and the check seed, and reads each with OpenSTA and Yosys. Options");
  options.add_options()
      ("help,h", "this text")
      ("build", po::value<std::string>()->default_value("build"), "build folder that racorr char wrote")
      ("design", design.empty() ? po::value<std::string>() : po::value<std::string>()->default_value(design),
       design.empty() ? "Verilog design that Yosys maps with each library (none installed or in the source tree)"
                      : "Verilog design that Yosys maps with each library")
      ("pending", pending.empty() ? po::value<std::string>() : po::value<std::string>()->default_value(pending),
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
    for (bool aged : {false, true})
      for (const char* view : {"early", "late", "mean"}) {
        fs::path folder = flavour.path() / ((aged ? kAgedPrefix : "") + std::string(view));
        if (!fs::is_directory(folder)) continue;
        for (const auto& file : fs::directory_iterator(folder)) {
          if (!file.is_regular_file() || file.path().extension() != ".lib") continue;
          Located item;
          item.flavour = flavour.path().filename().string();
          item.corner = file.path().stem().string();
          item.view = view;
          item.path = file.path().string();
          item.aged = aged;
          item.models = (aged ? "aged/" : "") + item.corner;
          item.set = item.flavour + "/" + item.models;
          found.push_back(item);
        }
      }
  }
  std::sort(found.begin(), found.end(), [](const Located& one, const Located& other) {
    return std::tie(one.flavour, one.aged, one.corner, one.view) <
           std::tie(other.flavour, other.aged, other.corner, other.view);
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

std::string worst_figures(const CheckResult& result, const std::string& one, const std::string& many,
                          const std::string& limit = "the bound") {
  std::string text = plural(result.checked, one, many);
  if (result.worst >= 0) text += ", worst " + share(result.worst) + " of " + limit + " at " + result.worst_where;
  return text;
}

std::string worst_cell(const CheckResult& result) { return result.worst >= 0 ? share(result.worst) : "-"; }

void write_report(const std::string& path, const VerifyOptions& options, const std::vector<LibraryChecks>& checks,
                  const CheckResult& pair_present, const std::vector<std::string>& library_misses,
                  const std::string& result_line) {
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
         << "` for what it leaves out, against the fit attributes of its own timing groups, and against the grid "
            "points and play-back runs under `"
         << options.build << "/model`. Every mean library is checked against the typical, early and late libraries "
            "of its flavour and corner, against the same list, and against the mean check points, Monte Carlo "
            "runs and tail samples under `"
         << options.build << "/model`.\n";
  bool any_mean = std::any_of(checks.begin(), checks.end(), [](const LibraryChecks& item) { return item.mean(); });
  auto statistical = [](const LibraryChecks& item) { return item.read && !item.mean(); };
  auto mean = [](const LibraryChecks& item) { return item.read && item.mean(); };

  auto misses = [](const CheckResult& result) { return std::to_string(result.misses.size()); };
  report << "\n## Ordering\n\n| library | entries | misses |\n|---|---|---|\n";
  for (const auto& item : checks)
    if (statistical(item)) report << "| " << item.library.path << " | " << item.ordering.checked << " | " << misses(item.ordering) << " |\n";
  report << "\n## Left out\n\n| library | groups left out | not listed | misses |\n|---|---|---|---|\n";
  for (const auto& item : checks)
    if (item.read)
      report << "| " << item.library.path << " | " << item.left_out.checked << " | " << item.left_out.unlisted << " | "
             << misses(item.left_out) << " |\n";
  report << "\n## Reference entry\n\n| library | tables | misses |\n|---|---|---|\n";
  for (const auto& item : checks)
    if (statistical(item))
      report << "| " << item.library.path << " | " << item.reference.checked << " | " << misses(item.reference) << " |\n";
  report << "\n## Play-back\n\n| library | rows | worst error (share of the bound) | where | misses |\n|---|---|---|---|---|\n";
  for (const auto& item : checks)
    if (statistical(item))
      report << "| " << item.library.path << " | " << item.playback.checked << " | " << worst_cell(item.playback) << " | "
             << cell_text(item.playback.worst_where) << " | " << misses(item.playback) << " |\n";
  report << "\n## Grid points\n\n| library | points | worst error (share of print precision) | where | misses |\n"
            "|---|---|---|---|---|\n";
  for (const auto& item : checks)
    if (statistical(item))
      report << "| " << item.library.path << " | " << item.grid_points.checked << " | " << worst_cell(item.grid_points)
             << " | " << cell_text(item.grid_points.worst_where) << " | " << misses(item.grid_points) << " |\n";

  // MEAN VIEW
  if (!any_mean) {
    report << "\n## Mean view\n\nNo mean library under `" << options.build << "/lib`.\n";
  } else {
    report << "\n## Mean ordering\n\n| library | entries | misses |\n|---|---|---|\n";
    for (const auto& item : checks)
      if (mean(item))
        report << "| " << item.library.path << " | " << item.mean_ordering.checked << " | " << misses(item.mean_ordering)
               << " |\n";
    report << "\n## Mean check points\n\n| library | rows | worst error (share of the bound) | where | samples | misses "
              "|\n|---|---|---|---|---|---|\n";
    for (const auto& item : checks)
      if (mean(item))
        report << "| " << item.library.path << " | " << item.mean_points.checked << " | " << worst_cell(item.mean_points)
               << " | " << cell_text(item.mean_points.worst_where) << " | "
               << (item.mean_points.checked ? std::to_string(item.mean_points.least_samples) + " to " +
                                                  std::to_string(item.mean_points.largest_samples)
                                            : std::string("-"))
               << " | " << misses(item.mean_points) << " |\n";
    report << "\n## Mean play-back\n\n| library | rows | worst error (share of the bound) | where | misses |\n"
              "|---|---|---|---|---|\n";
    for (const auto& item : checks)
      if (mean(item))
        report << "| " << item.library.path << " | " << item.mean_playback.checked << " | "
               << worst_cell(item.mean_playback) << " | " << cell_text(item.mean_playback.worst_where) << " | "
               << misses(item.mean_playback) << " |\n";
    report << "\n## Failed samples\n\n| library | rows | worst (share of 1 in 200) | where | misses |\n"
              "|---|---|---|---|---|\n";
    for (const auto& item : checks)
      if (mean(item))
        report << "| " << item.library.path << " | " << item.failed_samples.checked << " | "
               << worst_cell(item.failed_samples) << " | " << cell_text(item.failed_samples.worst_where) << " | "
               << misses(item.failed_samples) << " |\n";
    report << "\n## Seed pair\n\nCorners with a seed pair: " << pair_present.summary
           << ".\n\n| library | tables | worst difference (share of 0.15 sigma) | where | misses |\n"
              "|---|---|---|---|---|\n";
    for (const auto& item : checks)
      if (mean(item))
        report << "| " << item.library.path << " | " << item.seed_pair.checked << " | " << worst_cell(item.seed_pair)
               << " | " << cell_text(item.seed_pair.worst_where) << " | " << misses(item.seed_pair) << " |\n";
    for (auto [title, member] :
         {std::pair{"Tail", &LibraryChecks::tail}, std::pair{"Tail away", &LibraryChecks::tail_away}}) {
      report << "\n## " << title << "\n\n| library | tables | worst error (share of 0.15 sigma) | where | "
                "least effective count | misses |\n|---|---|---|---|---|---|\n";
      for (const auto& item : checks) {
        const CheckResult& tail = item.*member;
        if (mean(item))
          report << "| " << item.library.path << " | " << tail.checked << " | " << worst_cell(tail) << " | "
                 << cell_text(tail.worst_where) << " | " << (tail.summary.empty() ? std::string("-") : tail.summary)
                 << " | " << misses(tail) << " |\n";
      }
    }
  }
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
  all.insert(all.end(), pair_present.misses.begin(), pair_present.misses.end());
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
  result.design = values.count("design") ? values["design"].as<std::string>() : default_design().take("--design");
  result.pending = values.count("pending") ? values["pending"].as<std::string>() : default_pending().take("--pending");
  if (result.pending.empty()) throw OptionError("--pending: no file given");
  result.tools = !values.count("no-tools");
  if (result.tools && !fs::is_regular_file(result.design))
    throw OptionError("--design: " + result.design + " does not exist");
  return result;
}

int verify(const VerifyOptions& options, std::ostream& out) {
  // A build folder that racorr char is still writing is not judged.
  BuildLock lock(options.build, "racorr verify --build " + options.build);
  std::vector<Located> located = find_libraries(options.build);
  if (located.empty())
    throw VerifyError("no early, late or mean library under " + (fs::path(options.build) / "lib").string() +
                      " (expected <flavour>/<view>/<corner>.lib)");
  size_t means = std::count_if(located.begin(), located.end(), [](const Located& item) { return item.view == "mean"; });
  out << "libraries: " << plural(located.size() - means, "early or late library", "early and late libraries") << " and "
      << plural(means, "mean library", "mean libraries") << " under " << (fs::path(options.build) / "lib").string()
      << "\n";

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

  std::map<std::string, std::map<std::string, std::string>> pairs;  // path by view, by set
  for (const auto& item : located) pairs[item.set][item.view] = item.path;
  for (const auto& [key, paths] : pairs) {
    for (const auto& [present, absent] : {std::pair<std::string, std::string>{"early", "late"}, {"late", "early"}}) {
      if (!paths.count(present) || paths.count(absent)) continue;
      std::string expected = view_path(paths.at(present), absent);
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
  std::vector<std::pair<bool, std::string>> pair_corners;  // aged, set
  for (const auto& item : located) {
    LibraryChecks result;
    result.library = item;
    const LibraryView* library = load(item.path);
    if (library && item.view == "mean") {
      result.read = true;
      std::string typical_file = typical_path(item.path);
      const LibraryView* typical = load(typical_file);
      const auto& siblings = pairs[item.set];
      const LibraryView* early = siblings.count("early") ? load(siblings.at("early")) : nullptr;
      const LibraryView* late = siblings.count("late") ? load(siblings.at("late")) : nullptr;

      result.mean_ordering = check_mean_ordering(typical, *library, early, late, typical_file);
      print(out, "mean ordering: " + item.path + ": " + plural(result.mean_ordering.checked, "entry", "entries"),
            result.mean_ordering);
      result.left_out = check_left_out(typical, *library, pending, typical_file);
      out << "left out: " << item.path << ": " << plural(result.left_out.checked, "group", "groups") << " left out, "
          << result.left_out.unlisted << " not listed\n";
      for (const auto& miss : result.left_out.misses) out << miss << "\n";
      for (const auto& note : result.left_out.notes) out << note << "\n";

      std::map<std::string, MonteCarloFile> runs;
      std::map<std::string, MeanCheckFile> mean_checks;
      std::map<std::string, MeanPlaybackFile> mean_playbacks;
      for (const auto& cell : library->cells) {
        mean_playbacks[cell] =
            read_mean_playback(mean_playback_path(options.build, item.flavour, item.models, cell), cell);
        runs[cell] = read_monte_carlo(monte_carlo_path(options.build, item.flavour, item.models, cell), cell);
        mean_checks[cell] = read_mean_check(mean_check_path(options.build, item.flavour, item.models, cell), cell);
      }
      result.mean_points = check_mean_points(*library, mean_checks, typical);
      std::string counts = result.mean_points.checked ? ", " + result.mean_points.summary : "";
      print(out, "mean check: " + item.path + ": " + worst_figures(result.mean_points, "row", "rows") + counts,
            result.mean_points);
      result.mean_playback = check_mean_playback(*library, mean_playbacks, typical);
      print(out, "mean play-back: " + item.path + ": " + worst_figures(result.mean_playback, "row", "rows"),
            result.mean_playback);
      result.failed_samples = check_failed_samples(*library, runs, mean_checks);
      print(out, "failed samples: " + item.path + ": " + worst_figures(result.failed_samples, "row", "rows", "1 in 200"),
            result.failed_samples);
      result.seed_pair = check_seed_pair(*library, runs);
      print(out, "seed pair: " + item.path + ": " + worst_figures(result.seed_pair, "table", "tables", "0.15 sigma"),
            result.seed_pair);
      std::map<std::string, TailFile> tails;
      for (const auto& cell : library->cells)
        tails[cell] = read_tail(tail_path(options.build, item.flavour, item.models, cell), cell);
      result.tail = check_tail(*library, early, late, runs, tails);
      std::string effective = result.tail.summary.empty() ? "" : ", least effective count " + result.tail.summary;
      print(out, "tail: " + item.path + ": " + worst_figures(result.tail, "table", "tables", "0.15 sigma") + effective,
            result.tail);
      std::map<std::string, TailAwayFile> away;
      for (const auto& cell : library->cells)
        away[cell] = read_tail_away(tail_away_path(options.build, item.flavour, item.models, cell), cell);
      result.tail_away = check_tail_away(*library, typical, early, late, runs, away);
      effective = result.tail_away.summary.empty() ? "" : ", least effective count " + result.tail_away.summary;
      print(out, "tail away: " + item.path + ": " +
                     worst_figures(result.tail_away, "table", "tables", "0.15 sigma") + effective,
            result.tail_away);
      bool paired = std::any_of(runs.begin(), runs.end(), [](const auto& run) {
        return std::any_of(run.second.rows.begin(), run.second.rows.end(),
                           [](const MonteCarloRow& row) { return row.role == "pair"; });
      });
      if (paired) pair_corners.push_back({item.aged, item.set});
    } else if (library) {
      result.read = true;
      std::string typical_file = typical_path(item.path);
      const LibraryView* typical = load(typical_file);
      auto opposite = pairs[item.set].find(item.view == "early" ? "late" : "early");
      const LibraryView* other = opposite == pairs[item.set].end() ? nullptr : load(opposite->second);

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
        files[cell] = read_playback(playback_path(options.build, item.flavour, item.models, cell), cell);
      result.playback = check_playback(*library, files, typical);
      print(out, "play-back: " + item.path + ": " + worst_figures(result.playback, "row", "rows"), result.playback);

      std::map<std::string, ModelFile> models;
      for (const auto& cell : library->cells)
        models[cell] = read_model(model_path(options.build, item.flavour, item.models, cell), cell);
      result.grid_points = check_grid_points(*library, models, typical);
      print(out, "grid point: " + item.path + ": " +
                     worst_figures(result.grid_points, "point", "points", "print precision"),
            result.grid_points);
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

  // Fresh and aged views each need a seed pair of their own.
  CheckResult pair_present;
  for (bool aged : {false, true}) {
    size_t set_means = std::count_if(located.begin(), located.end(),
                                     [&](const Located& item) { return item.view == "mean" && item.aged == aged; });
    std::vector<std::string> set_pairs;
    for (const auto& [paired_aged, name] : pair_corners)
      if (paired_aged == aged) set_pairs.push_back(name);
    if (aged && set_means == 0) continue;
    CheckResult part = check_pair_present(set_means, set_pairs);
    pair_present.checked += part.checked;
    pair_present.summary += std::string(pair_present.summary.empty() ? "" : "; ") + (aged ? "aged: " : "") + part.summary;
    pair_present.misses.insert(pair_present.misses.end(), part.misses.begin(), part.misses.end());
  }
  if (means > 0) print(out, "seed pair: build: corners with a pair: " + pair_present.summary, pair_present);

  // RESULT
  size_t total = library_misses.size() + pair_present.misses.size();
  for (const auto& item : checks)
    for (const CheckResult* result : item.all()) total += result->misses.size();
  std::string result_line = total == 0 ? "racorr verify: pass (" + plural(located.size(), "library", "libraries") + ")"
                                       : "racorr verify: " + plural(total, "miss", "misses");
  std::string report = (fs::path(options.build) / "report" / "verify.md").string();
  write_report(report, options, checks, pair_present, library_misses, result_line);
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
