#include "app/run_report.h"

#include <cstdio>
#include <filesystem>

#include "sim/deck.h"

namespace fs = std::filesystem;

namespace racorr::app {

namespace {

std::string one_decimal(double value) {
  char text[32];
  std::snprintf(text, sizeof text, "%.1f", value);
  return text;
}

}  // namespace

RunReport::RunReport(const std::string& folder, const std::vector<std::string>& arguments)
    : markdown_path_(folder + "/char.md") {
  fs::create_directories(folder);
  markdown_.open(markdown_path_);
  table_.open(folder + "/char.tsv");
  if (!markdown_ || !table_) throw std::runtime_error("cannot write the run report in " + folder);
  markdown_ << "# racorr char run\n\nCommand: racorr char";
  for (const auto& argument : arguments) markdown_ << " " << argument;
  markdown_ << "\n\n" << std::flush;
  table_ << "cell\tcorner\tstatus\tmax_step_ps\tstep_cap\tslew_axis_ps\tsessions\tcached_sessions\tngspice_seconds\tpeak_mb"
            "\tcached_seconds\tuntimed_sessions\n"
         << std::flush;
}

void RunReport::flavour(const std::string& code, const sim::FlavourThreshold& threshold, const sim::DeviceSigma& sigma,
                        size_t corners) {
  markdown_ << "Flavour " << code << ": local threshold sigma of the " << sigma.reference_fins
            << "-fin reference device " << sim::number(sigma.nmos * 1e3) << " mV (NMOS), " << sim::number(sigma.pmos * 1e3)
            << " mV (PMOS), scaled to each device by the square root of its fins.\n\n";
  markdown_ << "Flavour " << code << ": threshold " << sim::number(threshold.threshold()) << " V (NMOS "
            << sim::number(threshold.nmos) << " V, PMOS " << sim::number(threshold.pmos) << " V), " << corners
            << " corners.\n\n"
            << std::flush;
}

void RunReport::left_out(const std::string& cell, const std::string& corner, const std::string& reason) {
  markdown_ << "- " << cell << " at " << corner << " is left out: " << reason << "\n" << std::flush;
}

void RunReport::unbuilt(const std::string& cell, const std::string& reason) {
  markdown_ << "- " << cell << " at every corner: " << reason << "\n" << std::flush;
}

void RunReport::table_header() {
  if (rows_started_) return;
  rows_started_ = true;
  markdown_ << "\n| cell | corner | status | max step (ps) | step cap | slew axis (ps) | sessions (cached) | ngspice s (cached) "
               "| peak MB |\n"
            << "|---|---|---|---|---|---|---|---|---|\n";
}

void RunReport::row(const std::string& cell, const std::string& corner, const TypicalResult& result) {
  table_header();
  const CornerReport& item = result.report;
  std::string axis;
  for (double slew : item.slew_axis) axis += (axis.empty() ? "" : " ") + sim::number(slew);
  markdown_ << "| " << cell << " | " << corner << " | " << (result.complete ? "written" : "left out") << " | "
            << sim::number(item.max_step * 1e12) << " | " << sim::number(item.step_scale_cap) << " | " << axis << " | "
            << item.sessions << " (" << item.cached_sessions << ") | " << one_decimal(item.seconds) << " ("
            << one_decimal(item.cached_seconds)
            << (item.untimed_sessions ? ", " + std::to_string(item.untimed_sessions) + " untimed" : "") << ") | "
            << one_decimal(item.peak_kilobytes / 1024.0) << " |\n"
            << std::flush;
  table_ << cell << "\t" << corner << "\t" << (result.complete ? "written" : "left_out") << "\t"
         << sim::number(item.max_step * 1e12) << "\t" << sim::number(item.step_scale_cap) << "\t" << axis << "\t"
         << item.sessions << "\t" << item.cached_sessions << "\t" << sim::number(item.seconds) << "\t"
         << sim::number(item.peak_kilobytes / 1024.0) << "\t" << sim::number(item.cached_seconds) << "\t"
         << item.untimed_sessions << "\n"
         << std::flush;
}

void RunReport::close(const std::vector<std::pair<std::string, const TypicalResult*>>& results,
                      const std::vector<std::string>& crashes) {
  table_header();
  markdown_ << "\n";
  for (const auto& [name, result] : results) {
    for (const auto& failure : result->report.failures) markdown_ << "- " << name << ": " << failure << "\n";
    for (const auto& note : result->report.notes) markdown_ << "- note, " << name << ": " << note << "\n";
  }
  for (const auto& crash : crashes) markdown_ << "- " << crash << "\n";
  markdown_.flush();
}

void write_arc_list(const std::string& path, const std::vector<kit::Cell>& cells) {
  std::ofstream arcs(path);
  if (!arcs) throw std::runtime_error("cannot write " + path);
  arcs << "cell\toutput\trelated_pin\ttiming_sense\ttiming_type\twhen\n";
  for (const auto& cell : cells)
    for (const auto& pin : cell.pins)
      for (const auto& group : pin.timing)
        arcs << cell.name << "\t" << pin.name << "\t" << group.related_pin << "\t" << group.timing_sense << "\t"
             << group.timing_type << "\t" << group.when << "\n";
}

}  // namespace racorr::app
