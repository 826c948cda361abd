#include "kit/netlist.h"

#include <algorithm>
#include <cctype>
#include <cstdlib>
#include <cstdio>
#include <fstream>
#include <map>
#include <set>
#include <sstream>

#include "kit/kit.h"

namespace racorr::kit {

std::string lowercase(std::string text) {
  for (auto& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return text;
}

std::vector<std::string> split_words(const std::string& line) {
  std::istringstream stream(line);
  std::vector<std::string> words;
  std::string word;
  while (stream >> word) words.push_back(word);
  return words;
}

namespace {

std::string strip_comment(const std::string& line) {
  size_t dollar = line.find('$');
  return dollar == std::string::npos ? line : line.substr(0, dollar);
}

double parse_value(const std::string& text, const std::string& where) {
  size_t used = 0;
  double value = 0;
  try {
    value = std::stod(text, &used);
  } catch (const std::exception&) {
    throw KitError(where + ": '" + text + "' is not a number");
  }
  if (used != text.size()) throw KitError(where + ": '" + text + "' is not a plain number");
  return value;
}

}  // namespace

CellNetlist extract_cell(const std::string& netlist_path, const std::string& cell) {
  std::ifstream input(netlist_path);
  if (!input) throw KitError(netlist_path + ": cannot open");

  // JOIN CONTINUATIONS
  std::vector<std::pair<std::string, int>> lines;
  std::string raw;
  int number = 0;
  while (std::getline(input, raw)) {
    ++number;
    if (!raw.empty() && raw.back() == '\r') raw.pop_back();
    if (!raw.empty() && raw[0] == '+' && !lines.empty())
      lines.back().first += " " + raw.substr(1);
    else
      lines.push_back({raw, number});
  }

  // COLLECT SUBCIRCUITS
  const std::string parasitic_prefix = lowercase("PM_" + cell + "%");
  CellNetlist result;
  result.cell = cell;
  std::ostringstream text;
  bool inside = false, main = false, found = false;
  for (const auto& [line, line_number] : lines) {
    std::string where = netlist_path + ":" + std::to_string(line_number);
    std::vector<std::string> words = split_words(strip_comment(line));
    if (words.empty() || words[0][0] == '*') continue;
    std::string keyword = lowercase(words[0]);
    if (!inside && keyword == ".subckt" && words.size() > 1) {
      std::string name = lowercase(words[1]);
      if (name == lowercase(cell)) {
        inside = main = found = true;
        result.ports.assign(words.begin() + 2, words.end());
      } else if (name.compare(0, parasitic_prefix.size(), parasitic_prefix) == 0) {
        inside = true;
        main = false;
      } else {
        continue;
      }
      text << strip_comment(line) << "\n";
      continue;
    }
    if (!inside) continue;
    if (keyword == ".ends") {
      text << ".ends\n\n";
      inside = false;
      continue;
    }
    if (main && (words[0][0] == 'M' || words[0][0] == 'm')) {
      if (words.size() < 6) throw KitError(where + ": device line is short");
      Device device;
      device.name = "N" + words[0].substr(1);
      device.gate_source = "VT" + device.name;
      device.model = words[5];
      std::string model = lowercase(device.model);
      if (model.compare(0, 4, "nmos") == 0)
        device.polarity = 'n';
      else if (model.compare(0, 4, "pmos") == 0)
        device.polarity = 'p';
      else
        throw KitError(where + ": model '" + device.model + "' is neither nmos nor pmos");
      std::string inner = words[2] + "_" + device.name;
      std::ostringstream device_line;
      device_line << device.name << " " << words[1] << " " << inner << " " << words[3] << " " << words[4] << " "
                  << device.model;
      for (size_t i = 6; i < words.size(); ++i) {
        std::string key = lowercase(words[i].substr(0, words[i].find('=')));
        std::string value = words[i].find('=') == std::string::npos ? "" : words[i].substr(words[i].find('=') + 1);
        if (key == "w") continue;
        if (key == "nfin") device.fins = static_cast<int>(parse_value(value, where));
        if (key == "l") device.length = parse_value(value, where);
        device_line << " " << words[i];
      }
      if (device.fins <= 0) throw KitError(where + ": device " + words[0] + " has no nfin");
      if (device.polarity == 'n')
        text << device.gate_source << " " << words[2] << " " << inner << " 0\n";
      else
        text << device.gate_source << " " << inner << " " << words[2] << " 0\n";
      text << device_line.str() << "\n";
      result.devices.push_back(device);
      continue;
    }
    text << strip_comment(line) << "\n";
  }
  if (!found) throw KitError(netlist_path + ": no subcircuit " + cell);
  if (inside) throw KitError(netlist_path + ": subcircuit of " + cell + " is not closed");
  if (result.devices.empty()) throw KitError(netlist_path + ": " + cell + " has no device");
  result.text = text.str();
  return result;
}

std::string with_gate_shifts(const CellNetlist& netlist, const std::vector<double>& shifts) {
  if (shifts.size() != netlist.devices.size())
    throw KitError(netlist.cell + ": " + std::to_string(shifts.size()) + " gate shifts for " +
                   std::to_string(netlist.devices.size()) + " devices");
  std::map<std::string, double> by_source;
  for (size_t k = 0; k < shifts.size(); ++k) by_source[lowercase(netlist.devices[k].gate_source)] = shifts[k];
  std::istringstream input(netlist.text);
  std::ostringstream out;
  std::set<std::string> found;
  std::string line;
  while (std::getline(input, line)) {
    std::vector<std::string> words = split_words(line);
    auto source = words.size() == 4 ? by_source.find(lowercase(words[0])) : by_source.end();
    if (source == by_source.end()) {
      out << line << "\n";
      continue;
    }
    char value[32];
    std::snprintf(value, sizeof value, "%.9g", source->second);
    out << words[0] << " " << words[1] << " " << words[2] << " " << value << "\n";
    found.insert(source->first);
  }
  for (const auto& [name, value] : by_source)
    if (!found.count(name)) throw KitError(netlist.cell + ": no line of gate source " + name + " in the netlist text");
  return out.str();
}

int widest_device_fins(const std::string& netlist_path) {
  std::ifstream input(netlist_path);
  if (!input) throw KitError(netlist_path + ": cannot open");
  int widest = 0;
  std::string line;
  while (std::getline(input, line)) {
    if (line.empty() || (line[0] != 'M' && line[0] != 'm')) continue;
    size_t at = lowercase(line).find(" nfin=");
    if (at == std::string::npos) continue;
    widest = std::max(widest, std::atoi(line.c_str() + at + 6));
  }
  if (widest <= 0) throw KitError(netlist_path + ": no device line with nfin");
  return widest;
}

}  // namespace racorr::kit
