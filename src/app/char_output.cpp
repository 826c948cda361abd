#include "app/char_output.h"

#include <algorithm>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <sstream>

#include "app/aging_closed_form.h"
#include "app/char_files.h"
#include "app/signoff_corners.h"
#include "liberty/writer.h"
#include "sim/deck.h"

namespace fs = std::filesystem;

namespace racorr::app {

double job_cost(size_t timing_groups, size_t devices, double vdd) {
  return double(timing_groups) * double(devices) / std::max(0.05, vdd);
}

std::string prefix(bool aged) { return aged ? "aged_" : ""; }

RunOutput::RunOutput(const CharOptions& options, const Settings& settings, std::vector<Job>& jobs,
                     std::map<std::string, FlavourRun>& flavours, RunReport& report)
    : options(options), settings(settings), jobs(jobs), flavours(flavours), report(&report),
      views_(settings.build_dir + "/report/views.tsv", views_header()),
      aged_views_(settings.build_dir + "/report/aged_views.tsv", views_header()) {
  views_.load();
  aged_views_.load();
}

void RunOutput::views_rows(const Job& job) {
  KeyedTable& table = job.aged ? aged_views_ : views_;
  std::ostringstream text;
  views_report(text, job.cell->flavour, job.cell->name, job.corner.name, job.result);
  std::vector<std::string> lines;
  std::istringstream rows(text.str());
  for (std::string line; std::getline(rows, line);) lines.push_back(line);
  table.put(job.cell->name, job.corner.name, lines);
  table.save();
}

// Corners of earlier runs are kept where their libraries still exist, so that signoff judges every
// corner the build folder holds.
void RunOutput::save_corners(const std::string& path, const std::string& text) {
  std::ifstream earlier(path);
  std::string merged = text;
  if (earlier) {
    std::ostringstream buffer;
    buffer << earlier.rdbuf();
    merged = merge_corners(text, buffer.str(), path, [](const std::string& lib) { return fs::exists(lib); });
  }
  write_atomically(path, merged);
}

void RunOutput::corners_file(const std::string& code) {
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
  save_corners(options.signoff_dir + "/corners_" + code + ".toml", signoff_corners(code, written, run.written_cells));
  if (aged.empty()) return;
  std::string reason = "NBTI-aged by racorr age: every PMOS gate source carries its shift of " +
                       sim::number(options.aging.years) + " years at signal probability " +
                       sim::number(options.aging.signal_probability);
  save_corners(options.signoff_dir + "/aged_corners_" + code + ".toml",
               aged_signoff_corners(code, aged, run.aged_cells,
                                    settings.build_dir + "/aged/" + code + "/{corner}/{cell}.sp", reason));
}
void RunOutput::corner(const std::string& code, const kit::Corner& corner, bool aged) {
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
    write_atomically(netlist, "* " + job.cell->name + " with its NBTI-aged gate sources, written by racorr age\n" +
                                  job.aged->netlist);
  }
  if (!library.cells.empty()) {
    std::string path = settings.build_dir + "/lib/" + code + "/" + prefix(aged) + "typical/" + corner.name + ".lib";
    write_atomically(path, liberty::write_library(library));
    run.libraries[key] = path;
    written_.push_back(path);
    std::cout << code << " " << corner.name << (aged ? " (aged)" : "") << ": written " << path << " ("
              << library.cells.size() << (library.cells.size() == 1 ? " cell)" : " cells)") << std::endl;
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
    write_atomically(path, liberty::write_library(statistical));
    written_.push_back(path);
    if (view == "mean" && !aged) run.mean_libraries[corner.name] = path;
  }
  corners_file(code);
}

// The shifts and lifetimes of the aged corners, and at every aged cell and corner the fresh model
// read at the aged effective shift beside the aged runs.
namespace {

// The lines of a table text without its header.
std::vector<std::string> body_lines(const std::string& text) {
  std::vector<std::string> lines;
  std::istringstream input(text);
  std::string line;
  std::getline(input, line);
  while (std::getline(input, line)) lines.push_back(line);
  return lines;
}

}  // namespace

void write_aging_reports(const std::string& folder, const std::vector<Job>& jobs, const std::deque<AgedCell>& aged,
                         const std::vector<CornerLifetime>& lifetimes, std::map<std::string, FlavourRun>& flavours) {
  KeyedTable devices(folder + "/aging_devices.tsv", aged_devices_tsv({}), 1, 2);
  KeyedTable corners(folder + "/aging_lifetimes.tsv", lifetimes_tsv({}), 0, 1);
  KeyedTable closed(folder + "/aging_closed_form.tsv", closed_form_header(), 1, 2);
  for (KeyedTable* table : {&devices, &corners, &closed}) table->load();
  for (const auto& cell : aged) devices.put(cell.cell, cell.corner, body_lines(aged_devices_tsv({cell})));
  for (const auto& item : lifetimes) corners.put(item.flavour, item.corner.name, body_lines(lifetimes_tsv({item})));

  for (const auto& job : jobs) {
    if (!job.aged || !job.result.complete || !job.result.statistics.complete) continue;
    for (const auto& fresh : jobs) {
      if (fresh.aged || fresh.cell != job.cell || fresh.corner.name != job.corner.name) continue;
      if (!fresh.result.complete || !fresh.result.statistics.complete) continue;
      std::vector<double> shifts;
      for (const auto& device : job.aged->devices) shifts.push_back(device.shift);
      const kit::Header& header = flavours[job.cell->flavour].headers[job.corner.process];
      std::string lines = closed_form_lines(job.cell->flavour, job.cell->name, job.corner.name,
                                            closed_form_rows(fresh.result.statistics, job.result.statistics, shifts,
                                                             job.corner.vdd, header.seconds_per_time_unit));
      closed.put(job.cell->name, job.corner.name, body_lines("\n" + lines));
    }
  }
  for (KeyedTable* table : {&devices, &corners, &closed}) table->save();
}

std::string run_summary(const std::vector<Job>& jobs, const std::vector<const Job*>& finished,
                        const std::vector<std::string>& written, bool stopped) {
  size_t cached = 0, left_out = 0;
  std::ostringstream reasons;
  for (const Job* job : finished) {
    const CornerReport& item = job->result.report;
    if (item.sessions == 0 && item.cached_sessions > 0) ++cached;
    if (job->result.complete) continue;
    ++left_out;
    reasons << "- left out: " << job->cell->name << " at " << job->corner.name << (job->aged ? " (aged)" : "") << ": "
            << (item.failures.empty() ? std::string("no reason recorded") : item.failures.front()) << "\n";
  }
  std::ostringstream out;
  out << "summary: " << jobs.size() << " cell and corner pairs, " << finished.size() - left_out << " finished and written, "
      << left_out << " finished and left out, " << jobs.size() - finished.size()
      << (stopped ? " not finished before the stop" : " not finished") << "; " << cached
      << " taken whole from the cache\n"
      << reasons.str() << "libraries written: " << written.size() << "\n";
  for (const auto& path : written) out << "- " << path << "\n";
  return out.str();
}

}  // namespace racorr::app
