#include <algorithm>
#include <chrono>
#include <csignal>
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
#include "app/build_lock.h"
#include "app/char_files.h"
#include "app/char_output.h"
#include "app/report_files.h"
#include "app/char_options.h"
#include "app/characterise.h"
#include "app/run_report.h"
#include "app/signoff_corners.h"
#include "app/verbs.h"
#include "kit/cell_list.h"
#include "kit/kit.h"
#include "kit/netlist.h"
#include "kit/supply.h"
#include "liberty/writer.h"
#include "sim/deck.h"
#include "sim/device_sweep.h"
#include "sim/interrupt.h"
#include "sim/ngspice.h"
#include "sim/pool.h"

namespace fs = std::filesystem;

namespace racorr::app {

namespace {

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
  const std::string verb = options.aging.on ? "age" : "char";

  // INPUTS AND TOOLS
  // Everything is checked before the build folder is touched, so a bad input loses nothing.
  aging::NbtiParameters nbti;
  if (options.aging.on) nbti = aging::read_nbti(options.aging.params);
  for (const char* name : {"arcs.sp", "point.sp", "threshold.sp", "sigma.sp"}) {
    try {
      sim::read_template(options.decks, name);
    } catch (const sim::DeckError& error) {
      throw OptionError(std::string("--decks: ") + error.what());
    }
  }
  if (!sim::on_path("ngspice")) throw OptionError("ngspice is not on PATH, and every run needs it");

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

  // One run a build folder. The lock is taken before any sweep, and a stop lets the run say what
  // it finished.
  std::string command = "racorr " + verb;
  for (const auto& argument : arguments) command += " " + argument;
  BuildLock build_lock(settings.build_dir, command);
  sim::watch_interrupts();

  // Listing the corners writes no report, so a listing never changes the report of a run.
  std::optional<RunReport> report;
  if (!options.list_corners) report.emplace(settings.build_dir + "/report", arguments, verb);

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
  // Without --pair-corners the seed pair and its tail dies run at every corner of the run, so that
  // racorr verify judges every written early and late table against the distribution it bounds.
  std::set<std::string> pair_corners = options.pair_corners;
  bool default_pairs = options.mean && options.pair_corners.empty();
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
    if (options.list_corners)
      std::cerr << code << ": the supply grid ends at the device threshold, so its DC sweep runs first (from the "
                << "cache where it ran before)" << std::endl;
    sim::FlavourThreshold threshold = sim::extract_threshold(kit, flavour, nominal, settings);
    std::vector<kit::Corner> grid = kit::corner_grid(nominals, threshold.threshold(), options.vdd_steps, options.temperatures);
    if (!options.list_corners) {
      run.sigma = sim::extract_sigma(kit, flavour, nominal, settings);
      report->flavour(code, threshold, run.sigma, grid.size());
    }
    // A cell whose netlist does not read keeps cost 0 here, and its own job names the fault.
    std::map<std::string, size_t> devices;
    if (!options.list_corners)
      for (const kit::Cell* cell : members) {
        try {
          devices[cell->name] = kit::extract_cell(kit.netlist_path(flavour), cell->name).devices.size();
        } catch (const kit::KitError&) {
          devices[cell->name] = 0;
        }
      }
    for (const auto& corner : grid) {
      for (const kit::Cell* cell : members) pairs.insert({cell->name, corner.name});
      if (!options.corners.empty() && !options.corners.count(corner.name)) continue;
      if (options.list_corners) std::cout << code << " " << corner.name << (corner.kit_corner ? " (kit)" : "") << "\n";
      corners_found.insert(corner.name);
      if (default_pairs) pair_corners.insert(corner.name);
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
          size_t groups = 0;
          for (const auto& output : cell->outputs()) groups += cell->pin(output).timing.size();
          double cost = job_cost(groups, devices[cell->name], corner.vdd);
          jobs.push_back({cell, corner, cost, {}});
          ++run.outstanding[corner.name];
          if (!aged || options.list_corners) continue;
          aged_cells.push_back(plan_aged_cell(kit, *cell, corner, nbti, aging));
          jobs.push_back({cell, corner, cost, {}, &aged_cells.back()});
          ++run.outstanding[prefix(true) + corner.name];
        }
      }
    }
  }
  for (const auto& entry : leave_out)
    if (!pairs.count({entry.cell, entry.corner}))
      throw OptionError(options.leave_out + ":" + std::to_string(entry.line) + ": " + entry.cell + " at " + entry.corner +
                        " is not a cell of the list at a corner of its grid");
  for (const auto& name : options.corners)
    if (!corners_found.count(name)) throw OptionError("--corners: " + name + " is not in the corner grid (see --list-corners)");
  if (options.list_corners) return 0;
  for (const auto& name : options.pair_corners)
    if (!corners_found.count(name)) throw OptionError("--pair-corners: " + name + " is not a corner of this run");
  for (const auto& name : options.aging.corners)
    if (!corners_found.count(name)) throw OptionError("--aged-corners: " + name + " is not a corner of this run");
  if (default_pairs && !options.list_corners)
    std::cout << "seed pair and tail dies at every corner of this run (--pair-corners names fewer, and racorr verify "
                 "then finds the early and late tables of the others not judged)"
              << std::endl;
  if (!options.typical) {
    std::cout << "no view that is built was asked for; nothing to do" << std::endl;
    return 0;
  }
  write_arc_list(settings.build_dir + "/report/arcs.tsv", cells);

  // SESSIONS
  double remaining_cost = 0, simulated_cost = 0;
  for (const auto& job : jobs) remaining_cost += job.cost;
  size_t ended = 0;
  auto start = std::chrono::steady_clock::now();
  std::mutex lock;

  const bool statistical = options.early || options.late || options.mean;
  RunOutput output(options, settings, jobs, flavours, *report);
  std::vector<const Job*> finished;
  std::vector<sim::Job> pool_jobs;
  for (auto& job : jobs) {
    // The costliest job first over the whole run, so that the longest sessions do not start last
    // and hold the run's end; a library is written when the last job of its corner ends.
    double order = job.cost;
    std::string name = job.cell->name + "@" + job.corner.name + (job.aged ? " (aged)" : "");
    pool_jobs.push_back({name, order, [&, &job = job]() {
                           FlavourRun& flavour = flavours[job.cell->flavour];
                           MonteCarloSettings monte_carlo;
                           monte_carlo.samples = static_cast<size_t>(options.samples);
                           monte_carlo.seed = options.seed;
                           monte_carlo.pair_seed = options.pair_seed;
                           monte_carlo.check_seed = options.check_seed;
                           monte_carlo.pair = pair_corners.count(job.corner.name) > 0;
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
                           // A job cut short by a stop has no result, and the next run repeats it.
                           if (sim::stop_requested()) return;
                           std::string models = settings.build_dir + "/model/" + job.cell->flavour + "/" +
                                                (job.aged ? "aged/" : "") + job.corner.name;
                           if (statistical && job.result.complete && job.result.statistics.complete)
                             write_model_files(models, job.cell->name, job.result.statistics);
                           std::lock_guard<std::mutex> guard(lock);
                           std::string label = job.corner.name + (job.aged ? " (aged)" : "");
                           for (const auto& line : job.result.statistics.left_out)
                             std::cout << job.cell->name << " " << label << ": left out of " << line << std::endl;
                           if (statistical) output.views_rows(job);
                           finished.push_back(&job);
                           ++ended;
                           remaining_cost -= job.cost;
                           const CornerReport& item = job.result.report;
                           // Only jobs that ran a session tell the pace; a job taken whole from the
                           // cache ends at once.
                           if (item.sessions > 0) simulated_cost += job.cost;
                           double elapsed = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
                           std::cout << "[" << ended << " of " << jobs.size() << "] " << job.cell->name << " "
                                     << label << ": " << (job.result.complete ? "finished" : "left out");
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
                             output.corner(job.cell->flavour, job.corner, job.aged != nullptr);
                         }});
  }
  std::vector<sim::JobFailure> crashes =
      sim::run_pool(std::move(pool_jobs), options.jobs, Limits{}.memory_reserve_kilobytes);

  // STOPPED
  // Corners that a stop cut short are not written; their finished sessions are in the cache.
  std::string summary_path = settings.build_dir + "/report/run.log";
  if (sim::stop_requested()) {
    std::string line = "interrupted: " + std::to_string(finished.size()) + " of " + std::to_string(jobs.size()) +
                       " pairs finished, the same command resumes";
    std::cout << line << std::endl;
    write_atomically(summary_path, run_summary(jobs, finished, output.written(), true) + line + "\n");
    return 128 + (sim::stop_signal() ? sim::stop_signal() : SIGINT);
  }
  const std::string tag = "racorr " + verb + ": ";
  for (const auto& crash : crashes) std::cerr << tag << crash.name << ": " << crash.message << std::endl;

  // Corners whose jobs crashed are written with what they have.
  for (auto& [code, run] : flavours) {
    for (const auto& corner : run.corners)
      for (bool aged : {false, true})
        if (run.outstanding[prefix(aged) + corner.name] > 0) output.corner(code, corner, aged);
    output.corners_file(code);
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
  std::string summary = run_summary(jobs, finished, output.written(), false);
  write_atomically(summary_path, summary);
  std::cout << summary << "report: " << report->path() << ", summary: " << summary_path << std::endl;
  if (missing) {
    std::cerr << tag << missing << " cell and corner pairs were not written; see the report" << std::endl;
    return 1;
  }
  return 0;
}

}  // namespace racorr::app
