#include "liberty/writer.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <map>
#include <sstream>
#include <stdexcept>

namespace racorr::liberty {

std::string format_value(double value) {
  char buffer[64];
  std::snprintf(buffer, sizeof buffer, "%.6g", std::abs(value) < 1e-300 ? 0.0 : value);
  return buffer;
}

namespace {

std::string format(double value) { return format_value(value); }

// Model attributes carry more digits than the tables, so the reference entry can be recomputed
// from them to the tables' own precision.
std::string format_attribute(double value) {
  char buffer[64];
  std::snprintf(buffer, sizeof buffer, "%.10g", std::abs(value) < 1e-300 ? 0.0 : value);
  return buffer;
}

std::string join(const std::vector<double>& values) {
  std::string text;
  for (size_t i = 0; i < values.size(); ++i) text += (i ? ", " : "") + format(values[i]);
  return text;
}

std::string pvt_name(double voltage, double temperature) {
  std::string text = "PVT_" + format(voltage) + "V_" + format(temperature) + "C";
  for (auto& c : text) {
    if (c == '.') c = 'P';
    if (c == '-') c = 'M';
  }
  return text;
}

class TemplateNames {
 public:
  std::string name(const model::Table& table) {
    auto key = std::make_pair(table.index_1, table.index_2);
    auto found = names_.find(key);
    if (found != names_.end()) return found->second;
    std::string name = "delay_template_" + std::to_string(table.index_1.size()) + "x" +
                       std::to_string(table.index_2.size()) + "_" + std::to_string(names_.size());
    names_[key] = name;
    order_.push_back(key);
    return name;
  }
  void write(std::ostream& out) const {
    for (const auto& key : order_) {
      out << "  lu_table_template (" << names_.at(key) << ") {\n"
          << "    variable_1 : input_net_transition;\n"
          << "    variable_2 : total_output_net_capacitance;\n"
          << "    index_1 (\"" << join(key.first) << "\");\n"
          << "    index_2 (\"" << join(key.second) << "\");\n"
          << "  }\n";
    }
  }

 private:
  using Key = std::pair<std::vector<double>, std::vector<double>>;
  std::map<Key, std::string> names_;
  std::vector<Key> order_;
};

void write_table(std::ostream& out, const char* kind, const model::Table& table, TemplateNames& templates) {
  table.check();
  out << "        " << kind << " (" << templates.name(table) << ") {\n"
      << "          index_1 (\"" << join(table.index_1) << "\");\n"
      << "          index_2 (\"" << join(table.index_2) << "\");\n"
      << "          values ( \\\n";
  for (size_t i = 0; i < table.values.size(); ++i)
    out << "            \"" << join(table.values[i]) << "\"" << (i + 1 < table.values.size() ? ", \\\n" : " \\\n");
  out << "          );\n"
      << "        }\n";
}

}  // namespace

std::string write_library(const LibraryData& library) {
  const kit::Header& header = library.header;
  std::ostringstream cells;
  TemplateNames templates;

  // CELLS
  for (const auto& cell : library.cells) {
    if (cell.leakage.empty()) throw std::invalid_argument("cell " + cell.name + " has no leakage state");
    double total = 0;
    for (const auto& state : cell.leakage) total += state.power;
    cells << "  cell (" << cell.name << ") {\n"
          << "    area : " << format(cell.area) << ";\n"
          << "    cell_leakage_power : " << format(total / cell.leakage.size()) << ";\n"
          << "    pg_pin (VDD) {\n      pg_type : primary_power;\n      voltage_name : \"VDD\";\n    }\n"
          << "    pg_pin (VSS) {\n      pg_type : primary_ground;\n      voltage_name : \"VSS\";\n    }\n";
    for (const auto& state : cell.leakage)
      cells << "    leakage_power () {\n"
            << "      value : " << format(state.power) << ";\n"
            << "      when : \"" << state.when << "\";\n"
            << "      related_pg_pin : VDD;\n"
            << "    }\n";
    for (const auto& pin : cell.pins) {
      cells << "    pin (" << pin.name << ") {\n"
            << "      direction : " << pin.direction << ";\n"
            << "      related_power_pin : VDD;\n"
            << "      related_ground_pin : VSS;\n";
      if (pin.direction == "input") {
        cells << "      capacitance : " << format(0.5 * (pin.rise_capacitance + pin.fall_capacitance)) << ";\n"
              << "      rise_capacitance : " << format(pin.rise_capacitance) << ";\n"
              << "      fall_capacitance : " << format(pin.fall_capacitance) << ";\n";
      } else {
        cells << "      function : \"" << pin.function << "\";\n";
        if (pin.max_capacitance > 0) cells << "      max_capacitance : " << format(pin.max_capacitance) << ";\n";
      }
      for (const auto& timing : pin.timing) {
        cells << "      timing () {\n"
              << "        related_pin : \"" << timing.group.related_pin << "\";\n"
              << "        timing_sense : " << timing.group.timing_sense << ";\n"
              << "        timing_type : " << timing.group.timing_type << ";\n";
        if (!timing.group.when.empty())
          cells << "        when : \"" << timing.group.when << "\";\n"
                << "        sdf_cond : \"" << timing.group.when << "\";\n";
        for (const auto& [name, value] : timing.attributes) {
          if (std::find(library.defines.begin(), library.defines.end(), name) == library.defines.end())
            throw std::invalid_argument("attribute " + name + " of cell " + cell.name + " is not declared");
          cells << "        " << name << " : " << format_attribute(value) << ";\n";
        }
        if (timing.has_rise) {
          write_table(cells, "cell_rise", timing.cell_rise, templates);
          write_table(cells, "rise_transition", timing.rise_transition, templates);
        }
        if (timing.has_fall) {
          write_table(cells, "cell_fall", timing.cell_fall, templates);
          write_table(cells, "fall_transition", timing.fall_transition, templates);
        }
        cells << "      }\n";
      }
      cells << "    }\n";
    }
    cells << "  }\n";
  }

  // HEADER
  std::ostringstream out;
  std::string pvt = pvt_name(library.voltage, library.temperature);
  out << "library (" << library.name << ") {\n"
      << "  comment : \"" << library.comment << "\";\n"
      << "  delay_model : table_lookup;\n";
  for (const auto& name : library.defines) out << "  define (" << name << ", timing, float);\n";
  out
      << "  capacitive_load_unit (" << header.capacitive_load_unit << ");\n"
      << "  current_unit : \"" << header.current_unit << "\";\n"
      << "  leakage_power_unit : \"" << header.leakage_power_unit << "\";\n"
      << "  pulling_resistance_unit : \"" << header.pulling_resistance_unit << "\";\n"
      << "  time_unit : \"" << header.time_unit << "\";\n"
      << "  voltage_unit : \"" << header.voltage_unit << "\";\n"
      << "  voltage_map (VDD, " << format(library.voltage) << ");\n"
      << "  voltage_map (VSS, 0);\n"
      << "  default_cell_leakage_power : 0;\n"
      << "  default_fanout_load : 1;\n"
      << "  default_output_pin_cap : 0;\n"
      << "  input_threshold_pct_fall : " << format(header.input_threshold_fall) << ";\n"
      << "  input_threshold_pct_rise : " << format(header.input_threshold_rise) << ";\n"
      << "  output_threshold_pct_fall : " << format(header.output_threshold_fall) << ";\n"
      << "  output_threshold_pct_rise : " << format(header.output_threshold_rise) << ";\n"
      << "  slew_derate_from_library : " << format(header.slew_derate) << ";\n"
      << "  slew_lower_threshold_pct_fall : " << format(header.slew_lower_fall) << ";\n"
      << "  slew_lower_threshold_pct_rise : " << format(header.slew_lower_rise) << ";\n"
      << "  slew_upper_threshold_pct_fall : " << format(header.slew_upper_fall) << ";\n"
      << "  slew_upper_threshold_pct_rise : " << format(header.slew_upper_rise) << ";\n"
      << "  nom_process : " << format(header.nom_process) << ";\n"
      << "  nom_temperature : " << format(library.temperature) << ";\n"
      << "  nom_voltage : " << format(library.voltage) << ";\n"
      << "  operating_conditions (" << pvt << ") {\n"
      << "    process : " << format(header.nom_process) << ";\n"
      << "    temperature : " << format(library.temperature) << ";\n"
      << "    voltage : " << format(library.voltage) << ";\n"
      << "  }\n"
      << "  default_operating_conditions : " << pvt << ";\n";
  templates.write(out);
  out << cells.str() << "}\n";
  return out.str();
}

}  // namespace racorr::liberty
