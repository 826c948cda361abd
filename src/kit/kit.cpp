#include "kit/kit.h"

#include <algorithm>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <regex>

#include "liberty/reader.h"

namespace fs = std::filesystem;

namespace racorr::kit {

namespace {

const char* kFamilies[] = {"SIMPLE", "INVBUF", "AO", "OA"};

std::string read_text(const std::string& path) {
  try {
    return liberty::read_text(path);
  } catch (const liberty::ParseError& error) {
    throw KitError(error.what());
  }
}

double unit_scale(const std::string& text, const std::string& base, const std::string& where) {
  static const std::map<std::string, double> prefixes = {
      {"f", 1e-15}, {"p", 1e-12}, {"n", 1e-9}, {"u", 1e-6}, {"m", 1e-3}, {"", 1.0}, {"k", 1e3}};
  std::smatch match;
  std::regex pattern("^\\s*([0-9.eE+-]+)\\s*([fpnumk]?)" + base + "\\s*$", std::regex::icase);
  std::string lowered = text;
  if (!std::regex_match(lowered, match, pattern)) throw KitError(where + ": unit '" + text + "' is not understood");
  std::string prefix = match[2].str();
  std::transform(prefix.begin(), prefix.end(), prefix.begin(), ::tolower);
  return std::stod(match[1].str()) * prefixes.at(prefix);
}

std::string env_or_throw(const char* name) {
  const char* value = std::getenv(name);
  if (!value || !*value) throw KitError(std::string(name) + " is not set");
  return value;
}

}  // namespace

std::string process_name(Process process) {
  switch (process) {
    case Process::TT: return "tt";
    case Process::FF: return "ff";
    case Process::SS: return "ss";
  }
  return "tt";
}

Process parse_process(const std::string& text) {
  std::string lowered = text;
  std::transform(lowered.begin(), lowered.end(), lowered.begin(), ::tolower);
  if (lowered == "tt") return Process::TT;
  if (lowered == "ff") return Process::FF;
  if (lowered == "ss") return Process::SS;
  throw KitError("process '" + text + "' is not tt, ff or ss");
}

const std::vector<Flavour>& all_flavours() {
  static const std::vector<Flavour> flavours = {
      {"R", "RVT", "rvt"}, {"L", "LVT", "lvt"}, {"SL", "SLVT", "slvt"}};
  return flavours;
}

const Flavour& find_flavour(const std::string& code) {
  for (const auto& flavour : all_flavours())
    if (flavour.code == code) return flavour;
  throw KitError("flavour '" + code + "' is not R, L or SL");
}

std::vector<std::string> Cell::inputs() const {
  std::vector<std::string> names;
  for (const auto& item : pins)
    if (item.direction == "input") names.push_back(item.name);
  return names;
}

std::vector<std::string> Cell::outputs() const {
  std::vector<std::string> names;
  for (const auto& item : pins)
    if (item.direction == "output") names.push_back(item.name);
  return names;
}

const Pin& Cell::pin(const std::string& pin_name) const {
  for (const auto& item : pins)
    if (item.name == pin_name) return item;
  throw KitError("cell " + name + " has no pin " + pin_name);
}

Header read_header(const std::string& liberty_path) {
  liberty::Group library = liberty::read_file(liberty_path);
  if (library.type != "library") throw KitError(liberty_path + ": top group is not a library");
  Header header;
  header.library_name = library.name();
  auto number = [&](const char* attribute) {
    try {
      return library.number(attribute);
    } catch (const liberty::ParseError& error) {
      throw KitError(liberty_path + ": " + error.what());
    }
  };
  header.nom_voltage = number("nom_voltage");
  header.nom_temperature = number("nom_temperature");
  header.nom_process = number("nom_process");
  header.input_threshold_rise = number("input_threshold_pct_rise");
  header.input_threshold_fall = number("input_threshold_pct_fall");
  header.output_threshold_rise = number("output_threshold_pct_rise");
  header.output_threshold_fall = number("output_threshold_pct_fall");
  header.slew_lower_rise = number("slew_lower_threshold_pct_rise");
  header.slew_upper_rise = number("slew_upper_threshold_pct_rise");
  header.slew_lower_fall = number("slew_lower_threshold_pct_fall");
  header.slew_upper_fall = number("slew_upper_threshold_pct_fall");
  header.slew_derate = number("slew_derate_from_library");
  header.time_unit = library.value("time_unit");
  header.voltage_unit = library.value("voltage_unit");
  header.current_unit = library.value("current_unit");
  header.leakage_power_unit = library.value("leakage_power_unit");
  header.pulling_resistance_unit = library.value("pulling_resistance_unit");
  const liberty::Attribute* load = library.find("capacitive_load_unit");
  if (!load || load->values.size() != 2) throw KitError(liberty_path + ": capacitive_load_unit missing");
  header.capacitive_load_unit = load->values[0] + "," + load->values[1];
  header.seconds_per_time_unit = unit_scale(header.time_unit, "s", liberty_path);
  header.watts_per_leakage_unit = unit_scale(header.leakage_power_unit, "W", liberty_path);
  header.farads_per_load_unit = unit_scale(load->values[0] + load->values[1], "F", liberty_path);
  for (const liberty::Group* group : library.children("lu_table_template")) {
    TableTemplate entry;
    entry.name = group->name();
    for (int axis = 1; axis <= 3; ++axis) {
      std::string variable = group->value("variable_" + std::to_string(axis));
      if (variable.empty()) break;
      entry.variables.push_back(variable);
      const liberty::Attribute* index = group->find("index_" + std::to_string(axis));
      if (!index || index->values.size() != 1)
        throw KitError(liberty_path + ": template " + entry.name + " has no index_" + std::to_string(axis));
      entry.indices.push_back(liberty::parse_numbers(index->values[0], liberty_path + ": template " + entry.name));
    }
    header.templates.push_back(entry);
  }
  if (header.nom_voltage <= 0) throw KitError(liberty_path + ": nom_voltage is not positive");
  return header;
}

Kit Kit::open(const std::string& name) {
  return Kit(name, env_or_throw("PDK_ROOT"), env_or_throw("FLOW_HOME"));
}

Kit::Kit(const std::string& name, const std::string& pdk_root, const std::string& flow_home)
    : name_(name), pdk_root_(pdk_root), flow_home_(flow_home) {
  if (name != "asap7") throw KitError("kit '" + name + "' is not known; this build characterises asap7 only");
  if (!fs::is_directory(pdk_root_ + "/asap7/netlist"))
    throw KitError("kit asap7: " + pdk_root_ + "/asap7/netlist is missing (check PDK_ROOT)");
  if (!fs::is_directory(flow_home_ + "/platforms/asap7/lib/NLDM"))
    throw KitError("kit asap7: " + flow_home_ + "/platforms/asap7/lib/NLDM is missing (check FLOW_HOME)");
}

std::string Kit::netlist_path(const Flavour& flavour) const {
  return pdk_root_ + "/asap7/netlist/asap7sc7p5t_28_" + flavour.code + ".sp";
}

std::string Kit::model_path(Process process) const {
  std::string upper = process_name(process);
  std::transform(upper.begin(), upper.end(), upper.begin(), ::toupper);
  return pdk_root_ + "/asap7/models/ngspice/7nm_" + upper + ".pm";
}

std::string Kit::osdi_path() const { return pdk_root_ + "/asap7/models/osdi/bsimcmg.osdi"; }

std::string Kit::liberty_path(const std::string& family, const Flavour& flavour, Process process) const {
  std::string upper = process_name(process);
  std::transform(upper.begin(), upper.end(), upper.begin(), ::toupper);
  std::regex pattern("asap7sc7p5t_" + family + "_" + flavour.threshold_class + "_" + upper +
                     "_nldm_([0-9]+)\\.lib(\\.gz)?");
  std::string best, best_date;
  for (const auto& entry : fs::directory_iterator(flow_home_ + "/platforms/asap7/lib/NLDM")) {
    std::smatch match;
    std::string file = entry.path().filename().string();
    if (std::regex_match(file, match, pattern) && match[1].str() > best_date) {
      best_date = match[1].str();
      best = entry.path().string();
    }
  }
  if (best.empty())
    throw KitError("kit asap7 has no " + family + " Liberty for flavour " + flavour.code + " at " + process_name(process));
  return best;
}

Header Kit::header(const Flavour& flavour, Process process) const {
  return read_header(liberty_path("SIMPLE", flavour, process));
}

const std::set<std::string>& Kit::subcircuits(const Flavour& flavour) const {
  auto found = subcircuit_cache_.find(flavour.code);
  if (found != subcircuit_cache_.end()) return found->second;
  std::ifstream input(netlist_path(flavour));
  if (!input) throw KitError(netlist_path(flavour) + ": cannot open");
  std::set<std::string> names;
  std::string line;
  while (std::getline(input, line)) {
    if (line.size() > 8 && (line.compare(0, 8, ".subckt ") == 0 || line.compare(0, 8, ".SUBCKT ") == 0)) {
      size_t end = line.find_first_of(" \t", 8);
      names.insert(line.substr(8, end == std::string::npos ? std::string::npos : end - 8));
    }
  }
  return subcircuit_cache_[flavour.code] = std::move(names);
}

Cell Kit::cell(const std::string& full_name) const {
  size_t mark = full_name.rfind("_ASAP7_75t_");
  if (mark == std::string::npos || mark == 0)
    throw KitError("cell '" + full_name + "' has no _ASAP7_75t_<flavour> suffix");
  std::string code = full_name.substr(mark + 11);
  const Flavour* flavour = nullptr;
  for (const auto& item : all_flavours())
    if (item.code == code) flavour = &item;
  if (!flavour) throw KitError("cell '" + full_name + "': flavour suffix '" + code + "' is not R, L or SL");

  if (!subcircuits(*flavour).count(full_name))
    throw KitError("cell '" + full_name + "' is not a subcircuit of " + netlist_path(*flavour));

  for (const char* family : kFamilies) {
    std::string path = liberty_path(family, *flavour, Process::TT);
    if (read_text(path).find("cell (" + full_name + ")") == std::string::npos) continue;
    liberty::Group library = liberty::read_file(path);
    const liberty::Group* group = library.child("cell", full_name);
    if (!group) continue;

    Cell cell;
    cell.name = full_name;
    cell.flavour = flavour->code;
    cell.family = family;
    cell.area = group->number("area");
    for (const liberty::Group* pin_group : group->children("pin")) {
      Pin pin;
      pin.name = pin_group->name();
      pin.direction = pin_group->value("direction");
      pin.function = pin_group->value("function");
      if (pin.direction != "input" && pin.direction != "output")
        throw KitError("cell " + full_name + " pin " + pin.name + ": direction '" + pin.direction + "' is not handled");
      for (const liberty::Group* timing : pin_group->children("timing")) {
        TimingGroup arc;
        arc.related_pin = timing->value("related_pin");
        arc.timing_sense = timing->value("timing_sense");
        arc.timing_type = timing->value("timing_type", "combinational");
        arc.when = timing->value("when");
        const liberty::Group* table = nullptr;
        for (const char* kind : {"cell_rise", "cell_fall"})
          if (!table && !timing->children(kind).empty()) table = timing->children(kind).front();
        if (!table || arc.related_pin.empty())
          throw KitError("cell " + full_name + " pin " + pin.name + ": timing group at line " +
                         std::to_string(timing->line) + " has no related_pin or delay table");
        const liberty::Attribute* index_1 = table->find("index_1");
        const liberty::Attribute* index_2 = table->find("index_2");
        if (!index_1 || !index_2)
          throw KitError("cell " + full_name + ": delay table at line " + std::to_string(table->line) + " has no index");
        arc.slew_index = liberty::parse_numbers(index_1->values.at(0), path);
        arc.load_index = liberty::parse_numbers(index_2->values.at(0), path);
        pin.timing.push_back(arc);
      }
      cell.pins.push_back(pin);
    }
    if (cell.outputs().empty()) throw KitError("cell " + full_name + " has no output pin");
    return cell;
  }
  throw KitError("cell '" + full_name + "' is not in the shipped Liberty of flavour " + flavour->code);
}

}  // namespace racorr::kit
