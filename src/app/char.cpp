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

struct Job {
  const kit::Cell* cell;
  kit::Corner corner;
  TypicalResult result;
};

}  // namespace

int run_char(const std::vector<std::string>& arguments) {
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
  if (!values["leave-out"].as<std::string>().empty())
    for (const auto& entry : kit::read_leave_out(values["leave-out"].as<std::string>()))
      left_out[{entry.cell, entry.corner}] = entry.reason;
  std::set<std::string> wanted_corners;
  for (const auto& name : split_list(values["corners"].as<std::string>())) wanted_corners.insert(name);

  Settings settings;
  settings.decks_dir = values["decks"].as<std::string>();
  settings.build_dir = values["build"].as<std::string>();
  settings.cache_dir = settings.build_dir + "/cache";
  RunReport report(settings.build_dir + "/report", arguments);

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
    sim::FlavourThreshold threshold = sim::extract_threshold(kit, flavour, headers[code][kit::Process::TT].nom_voltage, settings);
    std::vector<kit::Corner> grid = kit::corner_grid(nominals, threshold.threshold(), values["vdd-steps"].as<int>(), temperatures);
    sim::DeviceSigma sigma = sim::extract_sigma(kit, flavour, headers[code][kit::Process::TT].nom_voltage, settings);
    report.flavour(code, threshold, sigma, grid.size());
    for (const auto& corner : grid) {
      if (values.count("list-corners")) std::cout << code << " " << corner.name << (corner.kit_corner ? " (kit)" : "") << "\n";
      if (!wanted_corners.empty() && !wanted_corners.count(corner.name)) continue;
      corners_found.insert(corner.name);
      flavour_corners[code].push_back(corner);
      for (const kit::Cell* cell : members) {
        auto reason = left_out.find({cell->name, corner.name});
        if (reason != left_out.end())
          report.left_out(cell->name, corner.name, reason->second);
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
    // Timing groups over the supply, because a session's length grows with its edges and with
    // the delays of a low supply.
    double cost = 0;
    for (const auto& output : job.cell->outputs()) cost += job.cell->pin(output).timing.size();
    cost *= 1.0 / std::max(0.05, job.corner.vdd);
    pool_jobs.push_back({job.cell->name + "@" + job.corner.name, cost, [&job, &headers, &kit, &settings, &print]() {
                           job.result = characterise_typical(kit, *job.cell, job.corner,
                                                                  headers[job.cell->flavour][job.corner.process], settings);
                           std::lock_guard<std::mutex> guard(print);
                           std::cout << job.cell->name << " " << job.corner.name << ": "
                                     << (job.result.complete ? "done" : "FAILED") << " in "
                                     << sim::number(job.result.report.seconds) << " s\n";
                         }});
  }
  std::vector<sim::JobFailure> crashes =
      sim::run_pool(std::move(pool_jobs), values["jobs"].as<int>(), Limits{}.memory_reserve_kilobytes);
  for (const auto& crash : crashes) std::cerr << "racorr char: " << crash.name << ": " << crash.message << "\n";

  // LIBRARIES
  write_arc_list(settings.build_dir + "/report/arcs.tsv", cells);
  int missing = static_cast<int>(crashes.size());
  for (const auto& [code, corners] : flavour_corners) {
    std::vector<CornerLibrary> libraries;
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
        report.row(job.cell->name, corner.name, job.result);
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
        << signoff_corners(code, libraries, written_cells);
  }
  std::vector<std::pair<std::string, const TypicalResult*>> outcomes;
  for (const auto& job : jobs) outcomes.push_back({job.cell->name + " at " + job.corner.name, &job.result});
  std::vector<std::string> crash_lines;
  for (const auto& crash : crashes) crash_lines.push_back(crash.name + ": " + crash.message);
  report.close(outcomes, crash_lines);
  std::cout << "report: " << report.path() << "\n";
  if (missing) {
    std::cerr << "racorr char: " << missing << " cell and corner pairs were not written; see the report\n";
    return 1;
  }
  return 0;
}

}  // namespace racorr::app
