#pragma once

#include <map>
#include <set>
#include <stdexcept>
#include <string>
#include <vector>

namespace racorr::kit {

struct KitError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

enum class Process { TT, FF, SS };

std::string process_name(Process process);          // "tt"
Process parse_process(const std::string& text);      // tt, TT, ff, ss

struct Flavour {
  std::string code;             // R, L, SL
  std::string threshold_class;  // RVT, LVT, SLVT
  std::string model_suffix;     // rvt, lvt, slvt
  std::string cell_suffix() const { return "_ASAP7_75t_" + code; }
};

const Flavour& find_flavour(const std::string& code);
const std::vector<Flavour>& all_flavours();

struct TableTemplate {
  std::string name;
  std::vector<std::string> variables;
  std::vector<std::vector<double>> indices;
};

struct Header {
  std::string library_name;
  double nom_voltage = 0;
  double nom_temperature = 0;
  double nom_process = 1;
  double input_threshold_rise = 0, input_threshold_fall = 0;    // percent of swing
  double output_threshold_rise = 0, output_threshold_fall = 0;
  double slew_lower_rise = 0, slew_upper_rise = 0;
  double slew_lower_fall = 0, slew_upper_fall = 0;
  double slew_derate = 1;
  std::string time_unit, voltage_unit, current_unit, leakage_power_unit, pulling_resistance_unit;
  std::string capacitive_load_unit;  // as written, "1,ff"
  double seconds_per_time_unit = 0;
  double farads_per_load_unit = 0;
  double watts_per_leakage_unit = 0;
  std::vector<TableTemplate> templates;
};

struct TimingGroup {
  std::string related_pin;
  std::string timing_sense;
  std::string timing_type;
  std::string when;
  std::vector<double> slew_index;  // index_1 of the kit's delay tables
  std::vector<double> load_index;  // index_2
};

struct Pin {
  std::string name;
  std::string direction;
  std::string function;
  std::vector<TimingGroup> timing;
};

struct Cell {
  std::string name;
  std::string flavour;
  std::string family;  // SIMPLE, INVBUF, AO, OA
  double area = 0;
  std::vector<Pin> pins;

  std::vector<std::string> inputs() const;
  std::vector<std::string> outputs() const;
  const Pin& pin(const std::string& pin_name) const;
};

Header read_header(const std::string& liberty_path);

class Kit {
 public:
  // Reads PDK_ROOT and FLOW_HOME; the only kit this build knows is asap7.
  static Kit open(const std::string& name);
  Kit(const std::string& name, const std::string& pdk_root, const std::string& flow_home);

  const std::string& name() const { return name_; }
  std::string netlist_path(const Flavour& flavour) const;
  std::string model_path(Process process) const;
  std::string osdi_path() const;
  std::string liberty_path(const std::string& family, const Flavour& flavour, Process process) const;

  Header header(const Flavour& flavour, Process process) const;

  // Checks the name against the flavour's netlist and shipped Liberty; the error names the cell.
  Cell cell(const std::string& full_name) const;

 private:
  const std::set<std::string>& subcircuits(const Flavour& flavour) const;

  std::string name_, pdk_root_, flow_home_;
  mutable std::map<std::string, std::set<std::string>> subcircuit_cache_;
};

}  // namespace racorr::kit
