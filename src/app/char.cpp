#include <algorithm>
#include <chrono>
#include <deque>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <mutex>
#include <optional>
#include <regex>
#include <set>
#include <thread>

#include "aging/nbti.h"
#include "app/aging_closed_form.h"
#include "app/aging_plan.h"
#include "app/char_files.h"
#include "app/char_options.h"
#include "app/characterise.h"
#include "app/run_report.h"
#include "app/signoff_corners.h"
#include "app/verbs.h"
#include "kit/cell_list.h"
#include "kit/kit.h"
#include "kit/supply.h"
#include "liberty/writer.h"
#include "sim/deck.h"
#include "sim/device_sweep.h"
#include "sim/pool.h"

namespace fs = std::filesystem;

namespace racorr::app {

namespace {

struct Job {
  const kit::Cell* cell;
  kit::Corner corner;
  double cost = 0;
  TypicalResult result;
  const AgedCell* aged = nullptr;  // the aged run of the cell and corner; null for the fresh one
};

// Fresh and aged outputs of a flavour and corner go to their own folders and libraries.
std::string prefix(bool aged) { return aged ? "aged_" : ""; }

// One flavour's corners, each written as soon as its last job ends.
struct FlavourRun {
  std::map<kit::Process, kit::Header> headers;
  std::vector<kit::Corner> corners;
  std::map<std::string, int> outstanding;  // jobs not ended, by prefix and corner
  std::map<std::string, std::string> libraries;  // written library path, by prefix and corner
  std::map<std::string, std::string> mean_libraries;
  std::vector<std::string> written_cells, aged_cells;
  sim::DeviceSigma sigma;
};

// The shifts and lifetimes of the aged corners, and at every aged cell and corner the fresh model
// read at the aged effective shift beside the aged runs.
void write_aging_reports(const std::string& folder, const std::vector<Job>& jobs, const std::deque<AgedCell>& aged,
                         const std::vector<CornerLifetime>& lifetimes, std::map<std::string, FlavourRun>& flavours) {
  fs::create_directories(folder);
  std::ofstream(folder + "/aging_devices.tsv") << aged_devices_tsv({aged.begin(), aged.end()});
  std::ofstream(folder + "/aging_lifetimes.tsv") << lifetimes_tsv(lifetimes);
  std::ofstream closed(folder + "/aging_closed_form.tsv");
  closed << closed_form_header();
  for (const auto& job : jobs) {
    if (!job.aged || !job.result.complete || !job.result.statistics.complete) continue;
    for (const auto& fresh : jobs) {
      if (fresh.aged || fresh.cell != job.cell || fresh.corner.name != job.corner.name) continue;
      if (!fresh.result.complete || !fresh.result.statistics.complete) continue;
      std::vector<double> shifts;
      for (const auto& device : job.aged->devices) shifts.push_back(device.shift);
      const kit::Header& header = flavours[job.cell->flavour].headers[job.corner.process];
      closed << closed_form_lines(job.cell->flavour, job.cell->name, job.corner.name,
                                  closed_form_rows(fresh.result.statistics, job.result.statistics, shifts,
                                                   job.corner.vdd, header.seconds_per_time_unit));
    }
  }
}

std::string minutes(double seconds) {
  return seconds < 90 ? sim::number(std::round(seconds)) + " s" : sim::number(std::round(seconds / 60)) + " min";
}

}  // namespace

int characterise_run(const CharOptions& options, const std::vector<std::string>& arguments);

int run_char(const std::vector<std::string>& arguments) {
  CharOptions options = parse_char_options(arguments, static_cast<int>(std::max(1u, std::thread::hardware_concurrency())));
  if (options.help) {
    std::cout << options.help_text;
    return 0;
  }
  return characterise_run(options, arguments);
}

int run_age(const std::vector<std::string>& arguments) {
  CharOptions options =
      parse_char_options(arguments, static_cast<int>(std::max(1u, std::thread::hardware_concurrency())), true);
  if (options.help) {
    std::cout << options.help_text;
    return 0;
  }
  return characterise_run(options, arguments);
}

int characterise_run(const CharOptions& options, const std::vector<std::string>& arguments) {
  // The aging constants are read first, so a bad file stops the run before any sweep.
  aging::NbtiParameters nbti;
  if (options.aging.on) nbti = aging::read_nbti(options.aging.params);

  // CELLS AND FILES
  kit::Kit kit = kit::Kit::open(options.kit);
  std::vector<kit::Cell> cells;
  for (const auto& entry : kit::read_cell_list(options.cells)) {
    std::string where = options.cells + ":" + std::to_string(entry.line) + ": ";
    try {
      cells.push_back(kit.cell(entry.name));
    } catch (const kit::KitError& error) {
      throw kit::KitError(where + error.what());
    }
    if (std::find(options.flavours.begin(), options.flavours.end(), cells.back().flavour) == options.flavours.end())
      throw OptionError(where + entry.name + " is of flavour " + cells.back().flavour + ", which --flavours leaves out");
  }
  std::vector<kit::LeaveOut> leave_out;
  if (!options.leave_out.empty()) leave_out = kit::read_leave_out(options.leave_out);
  std::map<std::pair<std::string, std::string>, std::string> left_out;
  for (const auto& entry : leave_out) left_out[{entry.cell, entry.corner}] = entry.reason;
  static const std::regex corner_pattern("(tt|ff|ss)_[0-9]+p[0-9]+v_m?[0-9]+c");
  for (const auto& name : options.corners)
    if (!std::regex_match(name, corner_pattern)) throw OptionError("--corners: '" + name + "' is not a corner name");

  for (const auto& name : options.pair_corners)
    if (!std::regex_match(name, corner_pattern)) throw OptionError("--pair-corners: '" + name + "' is not a corner name");

  Settings settings;
  settings.decks_dir = options.decks;
  settings.build_dir = options.build;
  settings.cache_dir = options.cache;
  // Listing the corners writes no report, so a listing never truncates the report of a run.
  std::optional<RunReport> report;
  if (!options.list_corners) report.emplace(settings.build_dir + "/report", arguments);

  // Cells that cannot be characterised are named once, here, and get no job.
  std::set<std::string> unbuildable;
  for (const auto& cell : cells) {
    std::vector<std::string> groups = sim::groups_from_outputs(cell);
    if (groups.empty()) continue;
    unbuildable.insert(cell.name);
    std::string reason = "not characterised: " + std::to_string(groups.size()) +
                         " timing groups are related to an output (" + groups.front() + ", ...), see signoff/pending";
    std::cout << cell.name << ": " << reason << std::endl;
    if (report) report->unbuilt(cell.name, reason);
  }

  // CORNERS AND JOBS
  std::vector<Job> jobs;
  std::deque<AgedCell> aged_cells;  // stable addresses for the jobs
  std::vector<CornerLifetime> lifetimes;
  std::map<std::string, FlavourRun> flavours;
  std::set<std::string> corners_found;
  std::set<std::pair<std::string, std::string>> pairs;  // every cell of the list at every corner of its grid
  for (const auto& code : options.flavours) {
    const kit::Flavour& flavour = kit::find_flavour(code);
    std::vector<const kit::Cell*> members;
    for (const auto& cell : cells)
      if (cell.flavour == code) members.push_back(&cell);
    if (members.empty()) continue;

    FlavourRun& run = flavours[code];
    std::vector<kit::ProcessNominal> nominals;
    for (auto process : {kit::Process::TT, kit::Process::FF, kit::Process::SS}) {
      run.headers[process] = kit.header(flavour, process);
      nominals.push_back({process, run.headers[process].nom_voltage, run.headers[process].nom_temperature});
    }
    double nominal = run.headers[kit::Process::TT].nom_voltage;
    sim::FlavourThreshold threshold = sim::extract_threshold(kit, flavour, nominal, settings);
    std::vector<kit::Corner> grid = kit::corner_grid(nominals, threshold.threshold(), options.vdd_steps, options.temperatures);
    sim::DeviceSigma sigma = sim::extract_sigma(kit, flavour, nominal, settings);
    run.sigma = sigma;
    if (report) report->flavour(code, threshold, sigma, grid.size());
    for (const auto& corner : grid) {
      for (const kit::Cell* cell : members) pairs.insert({cell->name, corner.name});
      if (options.list_corners) std::cout << code << " " << corner.name << (corner.kit_corner ? " (kit)" : "") << "\n";
      if (!options.corners.empty() && !options.corners.count(corner.name)) continue;
      corners_found.insert(corner.name);
      run.corners.push_back(corner);
      const AgingOptions& aging = options.aging;
      bool aged = aging.on && (aging.corners.empty() || aging.corners.count(corner.name)) &&
                  (aging.flavours.empty() || aging.flavours.count(code));
      if (aged && !options.list_corners) lifetimes.push_back(corner_lifetime(code, corner, nbti, aging));
      for (const kit::Cell* cell : members) {
        auto reason = left_out.find({cell->name, corner.name});
        if (reason != left_out.end()) {
          if (report) report->left_out(cell->name, corner.name, reason->second);
        } else if (!unbuildable.count(cell->name)) {
          // Timing groups over the supply, because a session's length grows with its edges and
          // with the delays of a low supply.
          double cost = 0;
          for (const auto& output : cell->outputs()) cost += cell->pin(output).timing.size();
          jobs.push_back({cell, corner, cost / std::max(0.05, corner.vdd), {}});
          ++run.outstanding[corner.name];
          if (!aged || options.list_corners) continue;
          aged_cells.push_back(plan_aged_cell(kit, *cell, corner, nbti, aging));
          jobs.push_back({cell, corner, cost / std::max(0.05, corner.vdd), {}, &aged_cells.back()});
          ++run.outstanding[prefix(true) + corner.name];
        }
      }
    }
  }
  for (const auto& entry : leave_out)
    if (!pairs.count({entry.cell, entry.corner}))
      throw OptionError(options.leave_out + ":" + std::to_string(entry.line) + ": " + entry.cell + " at " + entry.corner +
                        " is not a cell of the list at a corner of its grid");
  if (options.list_corners) return 0;
  for (const auto& name : options.corners)
    if (!corners_found.count(name)) throw OptionError("--corners: " + name + " is not in the corner grid (see --list-corners)");
  for (const auto& name : options.pair_corners)
    if (!corners_found.count(name)) throw OptionError("--pair-corners: " + name + " is not a corner of this run");
  for (const auto& name : options.aging.corners)
    if (!corners_found.count(name)) throw OptionError("--aged-corners: " + name + " is not a corner of this run");
  if (!options.typical) {
    std::cout << "no view that is built was asked for; nothing to do" << std::endl;
    return 0;
  }
  write_arc_list(settings.build_dir + "/report/arcs.tsv", cells);

  // LIBRARIES
  // A corner is written when its last job ends, with the corners file of its flavour, so a run
  // that is stopped keeps every corner it finished and a rerun takes the rest from the cache.
  auto write_corners_file = [&](const std::string& code) {
    FlavourRun& run = flavours[code];
    std::vector<CornerLibrary> written, aged;
    for (const auto& item : run.corners) {
      if (run.libraries.count(item.name)) written.push_back({item, run.libraries[item.name]});
      if (run.libraries.count(prefix(true) + item.name)) aged.push_back({item, run.libraries[prefix(true) + item.name]});
    }
    // Signoff judges the mean view at the kit's corners only, because below nominal it differs
    // from the nominal netlist by more than the arc bound.
    for (const auto& item : run.corners)
      if (item.kit_corner && run.mean_libraries.count(item.name))
        written.push_back({item, run.mean_libraries[item.name], "mean"});
    fs::create_directories(options.signoff_dir);
    std::ofstream(options.signoff_dir + "/corners_" + code + ".toml") << signoff_corners(code, written, run.written_cells);
    if (aged.empty()) return;
    std::string reason = "NBTI-aged by racorr age: every PMOS gate source carries its shift of " +
                         sim::number(options.aging.years) + " years at signal probability " +
                         sim::number(options.aging.signal_probability);
    std::ofstream(options.signoff_dir + "/aged_corners_" + code + ".toml")
        << aged_signoff_corners(code, aged, run.aged_cells, settings.build_dir + "/aged/" + code + "/{corner}/{cell}.sp",
                                reason);
  };
  auto write_corner = [&](const std::string& code, const kit::Corner& corner, bool aged) {
    FlavourRun& run = flavours[code];
    std::string key = prefix(aged) + corner.name;
    std::string state = aged ? "NBTI-aged " : "";
    liberty::LibraryData library;
    library.name = "racorr_" + code + "_" + prefix(aged) + "typical_" + corner.name;
    library.comment = state + "typical view written by racorr " + (aged ? "age" : "char") + " from its own ngspice runs";
    library.header = run.headers[corner.process];
    library.voltage = corner.vdd;
    library.temperature = corner.temperature;
    std::vector<std::string>& cells = aged ? run.aged_cells : run.written_cells;
    for (const auto& job : jobs) {
      if (job.cell->flavour != code || job.corner.name != corner.name || (job.aged != nullptr) != aged) continue;
      report->row(job.cell->name, corner.name + (aged ? " (aged)" : ""), job.result);
      if (!job.result.complete) continue;
      library.cells.push_back(job.result.cell);
      if (std::find(cells.begin(), cells.end(), job.cell->name) == cells.end()) cells.push_back(job.cell->name);
      if (!aged) continue;
      std::string netlist = settings.build_dir + "/aged/" + code + "/" + corner.name + "/" + job.cell->name + ".sp";
      fs::create_directories(fs::path(netlist).parent_path());
      std::ofstream(netlist) << "* " << job.cell->name << " with its NBTI-aged gate sources, written by racorr age\n"
                             << job.aged->netlist;
    }
    if (!library.cells.empty()) {
      std::string path = settings.build_dir + "/lib/" + code + "/" + prefix(aged) + "typical/" + corner.name + ".lib";
      fs::create_directories(fs::path(path).parent_path());
      std::ofstream(path) << liberty::write_library(library);
      run.libraries[key] = path;
    }
    for (const std::string view : {"mean", "early", "late"}) {
      if (!(view == "mean" ? options.mean : view == "early" ? options.early : options.late)) continue;
      liberty::LibraryData statistical = library;
      statistical.name = "racorr_" + code + "_" + prefix(aged) + view + "_" + corner.name;
      std::string verb = aged ? "age" : "char";
      statistical.comment = state + (view == "mean" ? "mean view (typical plus the second-order mean addition of the "
                                                      "local threshold shift) written by racorr " + verb +
                                                          " from its own ngspice runs"
                                                    : view + " view (3 sigma of the local threshold shift) written by "
                                                             "racorr " + verb + " from its own ngspice runs");
      if (view != "mean") statistical.defines = model_attribute_names();
      statistical.cells.clear();
      for (const auto& job : jobs) {
        if (job.cell->flavour != code || job.corner.name != corner.name || (job.aged != nullptr) != aged ||
            !job.result.complete || !job.result.statistics.complete)
          continue;
        const StatisticalResult& views = job.result.statistics;
        statistical.cells.push_back(view == "mean" ? views.mean : view == "early" ? views.early : views.late);
      }
      if (statistical.cells.empty()) continue;
      std::string path = settings.build_dir + "/lib/" + code + "/" + prefix(aged) + view + "/" + corner.name + ".lib";
      fs::create_directories(fs::path(path).parent_path());
      std::ofstream(path) << liberty::write_library(statistical);
      if (view == "mean" && !aged) run.mean_libraries[corner.name] = path;
    }
    write_corners_file(code);
  };

  // SESSIONS
  double remaining_cost = 0, simulated_cost = 0;
  for (const auto& job : jobs) remaining_cost += job.cost;
  size_t ended = 0;
  auto start = std::chrono::steady_clock::now();
  std::mutex lock;

  // Corners run whole, the costliest first, and the costliest cell first within a corner, so
  // that libraries appear while the run goes rather than all at its end.
  std::map<std::string, double> corner_cost;
  double largest = 0;
  for (const auto& job : jobs) {
    corner_cost[job.cell->flavour + "/" + prefix(job.aged) + job.corner.name] += job.cost;
    largest = std::max(largest, job.cost);
  }
  std::vector<std::pair<double, std::string>> ranking;
  for (const auto& [name, cost] : corner_cost) ranking.push_back({cost, name});
  std::sort(ranking.begin(), ranking.end());
  std::map<std::string, size_t> rank;
  for (size_t k = 0; k < ranking.size(); ++k) rank[ranking[k].second] = k;

  const bool statistical = options.early || options.late || options.mean;
  if (statistical) {
    fs::create_directories(settings.build_dir + "/report");
    std::ofstream(settings.build_dir + "/report/views.tsv") << views_header();
    if (!aged_cells.empty()) std::ofstream(settings.build_dir + "/report/aged_views.tsv") << views_header();
  }
  std::vector<sim::Job> pool_jobs;
  for (auto& job : jobs) {
    double order = rank[job.cell->flavour + "/" + prefix(job.aged) + job.corner.name] * (largest + 1) + job.cost;
    std::string name = job.cell->name + "@" + job.corner.name + (job.aged ? " (aged)" : "");
    pool_jobs.push_back({name, order, [&, &job = job]() {
                           FlavourRun& flavour = flavours[job.cell->flavour];
                           MonteCarloSettings monte_carlo;
                           monte_carlo.samples = static_cast<size_t>(options.samples);
                           monte_carlo.seed = options.seed;
                           monte_carlo.pair_seed = options.pair_seed;
                           monte_carlo.check_seed = options.check_seed;
                           monte_carlo.pair = options.pair_corners.count(job.corner.name) > 0;
                           // An aged job runs the same method with every PMOS gate source at its
                           // aged shift, in run folders of its own.
                           Settings job_settings = settings;
                           if (job.aged) {
                             job_settings.gate_shifts = job.aged->gate_shifts();
                             job_settings.variant = "aged";
                           }
                           job.result = characterise_typical(kit, *job.cell, job.corner,
                                                             flavour.headers[job.corner.process], job_settings,
                                                             Limits{}, statistical ? &flavour.sigma : nullptr,
                                                             options.mean ? &monte_carlo : nullptr);
                           std::string models = settings.build_dir + "/model/" + job.cell->flavour + "/" +
                                                (job.aged ? "aged/" : "") + job.corner.name;
                           if (statistical && job.result.complete && job.result.statistics.complete)
                             write_model_files(models, job.cell->name, job.result.statistics);
                           std::lock_guard<std::mutex> guard(lock);
                           std::string label = job.corner.name + (job.aged ? " (aged)" : "");
                           for (const auto& line : job.result.statistics.left_out)
                             std::cout << job.cell->name << " " << label << ": left out of " << line << std::endl;
                           if (statistical)
                             views_report(settings.build_dir + "/report/" + prefix(job.aged) + "views.tsv",
                                          job.cell->flavour, job.cell->name, job.corner.name, job.result);
                           ++ended;
                           remaining_cost -= job.cost;
                           const CornerReport& item = job.result.report;
                           // Only jobs that ran a session tell the pace; a job taken whole from the
                           // cache ends at once.
                           if (item.sessions > 0) simulated_cost += job.cost;
                           double elapsed = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
                           std::cout << "[" << ended << " of " << jobs.size() << "] " << job.cell->name << " "
                                     << label << ": " << (job.result.complete ? "written" : "left out");
                           if (!item.failures.empty()) std::cout << " (" << item.failures.front() << ")";
                           std::cout << " in " << minutes(item.seconds + item.cached_seconds);
                           if (item.cached_sessions)
                             std::cout << " (" << item.cached_sessions << " sessions from the cache"
                                       << (item.untimed_sessions ? ", " + std::to_string(item.untimed_sessions) + " untimed" : "")
                                       << ")";
                           if (ended < jobs.size() && simulated_cost > 0)
                             std::cout << ", about " << minutes(elapsed * remaining_cost / simulated_cost) << " left";
                           std::cout << std::endl;
                           if (--flavours[job.cell->flavour].outstanding[prefix(job.aged) + job.corner.name] == 0)
                             write_corner(job.cell->flavour, job.corner, job.aged != nullptr);
                         }});
  }
  std::vector<sim::JobFailure> crashes =
      sim::run_pool(std::move(pool_jobs), options.jobs, Limits{}.memory_reserve_kilobytes);
  const std::string verb = options.aging.on ? "racorr age: " : "racorr char: ";
  for (const auto& crash : crashes) std::cerr << verb << crash.name << ": " << crash.message << std::endl;

  // Corners whose jobs crashed are written with what they have.
  for (auto& [code, run] : flavours) {
    for (const auto& corner : run.corners)
      for (bool aged : {false, true})
        if (run.outstanding[prefix(aged) + corner.name] > 0) write_corner(code, corner, aged);
    write_corners_file(code);
  }
  if (options.aging.on) write_aging_reports(settings.build_dir + "/report", jobs, aged_cells, lifetimes, flavours);

  // REPORT
  int missing = static_cast<int>(crashes.size());
  std::vector<std::pair<std::string, const TypicalResult*>> outcomes;
  for (const auto& job : jobs) {
    outcomes.push_back({job.cell->name + " at " + job.corner.name + (job.aged ? " (aged)" : ""), &job.result});
    if (!job.result.complete) ++missing;
  }
  std::vector<std::string> crash_lines;
  for (const auto& crash : crashes) crash_lines.push_back(crash.name + ": " + crash.message);
  report->close(outcomes, crash_lines);
  std::cout << "report: " << report->path() << std::endl;
  if (missing) {
    std::cerr << verb << missing << " cell and corner pairs were not written; see the report" << std::endl;
    return 1;
  }
  return 0;
}

}  // namespace racorr::app
