#include "app/run_report.h"

#include <cstdio>
#include <filesystem>
#include <sstream>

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

namespace {

const char* const kTableHeader =
    "cell\tcorner\tstatus\tmax_step_ps\tstep_cap\tslew_axis_ps\tsessions\tcached_sessions\tngspice_seconds\tpeak_mb"
    "\tcached_seconds\tuntimed_sessions";

// The markdown row of a char.tsv line.
std::string markdown_row(const std::string& line) {
  std::vector<std::string> field = tab_fields(line);
  double seconds = std::stod(field[8]), cached = std::stod(field[10]), peak = std::stod(field[9]);
  std::string untimed = field[11] == "0" ? "" : ", " + field[11] + " untimed";
  return "| " + field[0] + " | " + field[1] + " | " + (field[2] == "written" ? "written" : "left out") + " | " +
         field[3] + " | " + field[4] + " | " + field[5] + " | " + field[6] + " (" + field[7] + ") | " +
         one_decimal(seconds) + " (" + one_decimal(cached) + untimed + ") | " + one_decimal(peak) + " |\n";
}

}  // namespace

RunReport::RunReport(const std::string& folder, const std::vector<std::string>& arguments, const std::string& verb)
    : markdown_path_(folder + "/char.md"), table_(folder + "/char.tsv", kTableHeader, 0, 1) {
  table_.load();
  for (const auto& row : table_.rows()) earlier_ += row.second.size();
  head_ = "# racorr " + verb + " run\n\nCommand: racorr " + verb;
  for (const auto& argument : arguments) head_ += " " + argument;
  head_ += "\n\n";
  save();
}

void RunReport::flavour(const std::string& code, const sim::FlavourThreshold& threshold, const sim::DeviceSigma& sigma,
                        size_t corners) {
  head_ += "Flavour " + code + ": local threshold sigma of the " + std::to_string(sigma.reference_fins) +
           "-fin reference device " + sim::number(sigma.nmos * 1e3) + " mV (NMOS), " + sim::number(sigma.pmos * 1e3) +
           " mV (PMOS), scaled to each device by the square root of its fins.\n\n";
  head_ += "Flavour " + code + ": threshold " + sim::number(threshold.threshold()) + " V (NMOS " +
           sim::number(threshold.nmos) + " V, PMOS " + sim::number(threshold.pmos) + " V), " + std::to_string(corners) +
           " corners.\n\n";
  save();
}

void RunReport::left_out(const std::string& cell, const std::string& corner, const std::string& reason) {
  head_ += "- " + cell + " at " + corner + " is left out: " + reason + "\n";
  save();
}

void RunReport::unbuilt(const std::string& cell, const std::string& reason) {
  head_ += "- " + cell + " at every corner: " + reason + "\n";
  save();
}

void RunReport::row(const std::string& cell, const std::string& corner, const TypicalResult& result) {
  const CornerReport& item = result.report;
  std::string axis;
  for (double slew : item.slew_axis) axis += (axis.empty() ? "" : " ") + sim::number(slew);
  std::ostringstream line;
  line << cell << "\t" << corner << "\t" << (result.complete ? "written" : "left_out") << "\t"
       << sim::number(item.max_step * 1e12) << "\t" << sim::number(item.step_scale_cap) << "\t" << axis << "\t"
       << item.sessions << "\t" << item.cached_sessions << "\t" << sim::number(item.seconds) << "\t"
       << sim::number(item.peak_kilobytes / 1024.0) << "\t" << sim::number(item.cached_seconds) << "\t"
       << item.untimed_sessions;
  table_.put(cell, corner, {line.str()});
  this_run_.insert({cell, corner});
  save();
}

void RunReport::close(const std::vector<std::pair<std::string, const TypicalResult*>>& results,
                      const std::vector<std::string>& crashes) {
  for (const auto& [name, result] : results) {
    for (const auto& failure : result->report.failures) tail_ += "- " + name + ": " + failure + "\n";
    for (const auto& note : result->report.notes) tail_ += "- note, " + name + ": " + note + "\n";
  }
  for (const auto& crash : crashes) tail_ += "- " + crash + "\n";
  save();
}

void RunReport::save() {
  table_.save();
  std::string text = head_;
  if (!table_.rows().empty()) {
    size_t kept = 0;
    for (const auto& row : table_.rows()) kept += this_run_.count(row.first) ? 0 : 1;
    if (kept) text += "\n" + std::to_string(kept) + " rows are kept from earlier runs in this build folder.\n";
    text += "\n| cell | corner | status | max step (ps) | step cap | slew axis (ps) | sessions (cached) | ngspice s "
            "(cached) | peak MB |\n|---|---|---|---|---|---|---|---|---|\n";
    for (const auto& row : table_.rows())
      for (const auto& line : row.second) text += markdown_row(line);
  }
  if (!tail_.empty()) text += "\n" + tail_;
  write_atomically(markdown_path_, text);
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
