#include "aging/duty.h"

#include <algorithm>
#include <cctype>
#include <charconv>
#include <map>
#include <sstream>

#include "aging/nbti.h"

namespace racorr::aging {

namespace {

constexpr size_t kMostInputs = 16;

struct Subcircuit {
  std::string name;
  std::vector<std::string> ports;
  std::vector<std::vector<std::string>> elements;
};

// SPICE TEXT

std::map<std::string, Subcircuit> subcircuits_of(const std::string& text, const std::string& cell) {
  std::vector<std::string> lines;
  std::istringstream stream(text);
  std::string line;
  while (std::getline(stream, line)) {
    if (!line.empty() && line.back() == '\r') line.pop_back();
    size_t dollar = line.find('$');
    if (dollar != std::string::npos) line.erase(dollar);
    if (!line.empty() && line[0] == '+' && !lines.empty())
      lines.back() += " " + line.substr(1);
    else
      lines.push_back(line);
  }

  std::map<std::string, Subcircuit> subcircuits;
  Subcircuit* open = nullptr;
  for (const auto& joined : lines) {
    std::vector<std::string> words = kit::split_words(joined);
    if (words.empty() || words[0][0] == '*') continue;
    std::string keyword = kit::lowercase(words[0]);
    if (keyword == ".subckt") {
      if (open) throw AgingError(cell + ": subcircuit " + open->name + " is not closed");
      if (words.size() < 2) throw AgingError(cell + ": .subckt line without a name");
      Subcircuit& added = subcircuits[kit::lowercase(words[1])];
      if (!added.name.empty()) throw AgingError(cell + ": subcircuit " + words[1] + " is defined twice");
      added.name = words[1];
      added.ports.assign(words.begin() + 2, words.end());
      open = &added;
    } else if (keyword == ".ends") {
      if (!open) throw AgingError(cell + ": .ends outside a subcircuit");
      open = nullptr;
    } else if (open) {
      open->elements.push_back(words);
    }
  }
  if (open) throw AgingError(cell + ": subcircuit " + open->name + " is not closed");
  return subcircuits;
}

// LOGICAL NETS

class Nodes {
 public:
  int find_or_add(const std::string& key, const std::string& name, bool main) {
    auto found = index_.find(key);
    if (found != index_.end()) return found->second;
    int id = static_cast<int>(parent_.size());
    index_[key] = id;
    parent_.push_back(id);
    names_.push_back(name);
    main_.push_back(main);
    return id;
  }

  int root(int node) {
    while (parent_[node] != node) node = parent_[node] = parent_[parent_[node]];
    return node;
  }

  void join(int first, int second) {
    first = root(first);
    second = root(second);
    if (first != second) parent_[std::max(first, second)] = std::min(first, second);
  }

  size_t size() const { return parent_.size(); }
  const std::string& name(int node) const { return names_[node]; }
  bool main(int node) const { return main_[node]; }

 private:
  std::map<std::string, int> index_;
  std::vector<int> parent_;
  std::vector<std::string> names_;
  std::vector<bool> main_;
};

struct Expansion {
  const std::map<std::string, Subcircuit>& subcircuits;
  Nodes& nodes;
  const std::string& cell;
};

// Joins the resistor ends of one instance. Nodes that are not ports stay private to the instance.
void instantiate(const Expansion& expansion, const std::string& path, const std::vector<std::string>& words,
                 const std::vector<int>& connections, size_t depth) {
  if (depth > expansion.subcircuits.size())
    throw AgingError(expansion.cell + ": instance " + path + " nests without end");
  auto found = expansion.subcircuits.find(kit::lowercase(words.back()));
  if (found == expansion.subcircuits.end())
    throw AgingError(expansion.cell + ": instance " + path + " calls " + words.back() +
                     ", which is not in the netlist");
  const Subcircuit& subcircuit = found->second;
  if (connections.size() != subcircuit.ports.size())
    throw AgingError(expansion.cell + ": instance " + path + " has " + std::to_string(connections.size()) +
                     " nodes but " + subcircuit.name + " has " + std::to_string(subcircuit.ports.size()) + " ports");

  std::map<std::string, int> local;
  for (size_t i = 0; i < subcircuit.ports.size(); ++i) {
    auto [at, added] = local.emplace(kit::lowercase(subcircuit.ports[i]), connections[i]);
    if (!added) expansion.nodes.join(at->second, connections[i]);
  }
  auto node = [&](const std::string& name) {
    auto known = local.find(kit::lowercase(name));
    if (known != local.end()) return known->second;
    return expansion.nodes.find_or_add(kit::lowercase(path) + "/" + kit::lowercase(name), path + "/" + name, false);
  };

  for (const auto& element : subcircuit.elements) {
    char kind = static_cast<char>(std::tolower(static_cast<unsigned char>(element[0][0])));
    if (kind == 'r') {
      if (element.size() < 3) throw AgingError(expansion.cell + ": resistor " + element[0] + " is short");
      expansion.nodes.join(node(element[1]), node(element[2]));
    } else if (kind == 'x') {
      if (element.size() < 2) throw AgingError(expansion.cell + ": instance " + element[0] + " is short");
      std::vector<int> inner;
      for (size_t i = 1; i + 1 < element.size(); ++i) inner.push_back(node(element[i]));
      instantiate(expansion, path + "/" + element[0], element, inner, depth + 1);
    }
  }
}

struct Transistor {
  std::string name;
  char polarity = 'n';
  int gate = -1, drain = -1, source = -1;  // logical nets
};

struct Cell {
  std::string name;
  std::vector<std::string> net_names;
  std::vector<Transistor> transistors;
  std::map<std::string, int> port_nets;
};

Cell cell_of(const kit::CellNetlist& netlist) {
  std::map<std::string, Subcircuit> subcircuits = subcircuits_of(netlist.text, netlist.cell);
  auto found = subcircuits.find(kit::lowercase(netlist.cell));
  if (found == subcircuits.end()) throw AgingError(netlist.cell + ": the netlist text has no subcircuit of the cell");
  const Subcircuit& main = found->second;

  Nodes nodes;
  auto main_node = [&](const std::string& name) { return nodes.find_or_add(kit::lowercase(name), name, true); };
  std::vector<int> ports;
  for (const auto& port : main.ports) ports.push_back(main_node(port));

  // DEVICES AND GATE SOURCES
  std::map<std::string, size_t> device_index, gate_source_index;
  for (size_t i = 0; i < netlist.devices.size(); ++i) {
    device_index[kit::lowercase(netlist.devices[i].name)] = i;
    gate_source_index[kit::lowercase(netlist.devices[i].gate_source)] = i;
  }
  std::vector<std::vector<int>> terminals(netlist.devices.size());
  std::vector<bool> gate_source_seen(netlist.devices.size(), false);
  Expansion expansion{subcircuits, nodes, netlist.cell};
  for (const auto& words : main.elements) {
    std::string name = kit::lowercase(words[0]);
    if (auto device = device_index.find(name); device != device_index.end()) {
      if (words.size() < 5) throw AgingError(netlist.cell + ": device line " + words[0] + " is short");
      if (!terminals[device->second].empty())
        throw AgingError(netlist.cell + ": device " + words[0] + " appears twice");
      terminals[device->second] = {main_node(words[1]), main_node(words[2]), main_node(words[3])};
    } else if (auto source = gate_source_index.find(name); source != gate_source_index.end()) {
      if (words.size() < 3) throw AgingError(netlist.cell + ": gate source " + words[0] + " is short");
      nodes.join(main_node(words[1]), main_node(words[2]));
      gate_source_seen[source->second] = true;
    } else if (name[0] == 'r') {
      if (words.size() < 3) throw AgingError(netlist.cell + ": resistor " + words[0] + " is short");
      nodes.join(main_node(words[1]), main_node(words[2]));
    } else if (name[0] == 'x') {
      if (words.size() < 2) throw AgingError(netlist.cell + ": instance " + words[0] + " is short");
      std::vector<int> connections;
      for (size_t i = 1; i + 1 < words.size(); ++i) connections.push_back(main_node(words[i]));
      instantiate(expansion, words[0], words, connections, 0);
    }
  }
  for (size_t i = 0; i < netlist.devices.size(); ++i) {
    if (terminals[i].empty())
      throw AgingError(netlist.cell + ": device " + netlist.devices[i].name + " is not in the netlist text");
    if (!gate_source_seen[i])
      throw AgingError(netlist.cell + ": gate source " + netlist.devices[i].gate_source +
                       " is not in the netlist text");
  }

  // NET NAMES
  // A net is named by its first port, else by its first kit node, and only then by the inner gate
  // node that the gate source adds.
  std::vector<int> rank(nodes.size(), 1);
  for (size_t node = 0; node < nodes.size(); ++node)
    if (!nodes.main(static_cast<int>(node))) rank[node] = 3;
  for (const auto& device : terminals) rank[device[1]] = 2;
  for (int port : ports) rank[port] = 0;

  Cell cell;
  cell.name = netlist.cell;
  std::vector<int> net_of_root(nodes.size(), -1), net_of(nodes.size(), -1), best;
  for (size_t node = 0; node < nodes.size(); ++node) {
    int root = nodes.root(static_cast<int>(node));
    if (net_of_root[root] < 0) {
      net_of_root[root] = static_cast<int>(best.size());
      best.push_back(static_cast<int>(node));
    }
    int net = net_of_root[root];
    if (rank[node] < rank[best[net]]) best[net] = static_cast<int>(node);
    net_of[node] = net;
  }
  for (int node : best) cell.net_names.push_back(nodes.name(node));
  for (size_t i = 0; i < ports.size(); ++i) cell.port_nets.emplace(main.ports[i], net_of[ports[i]]);

  for (size_t i = 0; i < netlist.devices.size(); ++i) {
    Transistor transistor;
    transistor.name = netlist.devices[i].name;
    transistor.polarity = netlist.devices[i].polarity;
    transistor.drain = net_of[terminals[i][0]];
    transistor.gate = net_of[terminals[i][1]];
    transistor.source = net_of[terminals[i][2]];
    cell.transistors.push_back(transistor);
  }
  return cell;
}

// SWITCH LEVEL

std::string vector_text(const std::vector<std::string>& inputs, unsigned vector) {
  std::string text;
  for (size_t i = 0; i < inputs.size(); ++i)
    text += (i ? " " : "") + inputs[i] + "=" + std::to_string((vector >> i) & 1u);
  return text.empty() ? "(no input)" : text;
}

// Levels of every net (1, 0 or -1 for none) once the conducting devices stop changing. Supplies
// and inputs are ideal drivers, and a level spreads from each through conducting devices.
std::vector<int> settle(const Cell& cell, const std::vector<int>& fixed, const std::string& vector) {
  size_t count = cell.net_names.size();
  std::vector<std::vector<int>> neighbours(count);
  std::vector<int> levels = fixed;
  for (size_t round = 0; round <= count; ++round) {
    for (auto& list : neighbours) list.clear();
    for (const auto& transistor : cell.transistors) {
      if (levels[transistor.gate] != (transistor.polarity == 'n' ? 1 : 0)) continue;
      if (fixed[transistor.drain] >= 0 && fixed[transistor.source] >= 0 &&
          fixed[transistor.drain] != fixed[transistor.source])
        throw AgingError(cell.name + ": " + transistor.name + " joins " + cell.net_names[transistor.drain] + " and " +
                         cell.net_names[transistor.source] + " at " + vector);
      neighbours[transistor.drain].push_back(transistor.source);
      neighbours[transistor.source].push_back(transistor.drain);
    }

    // SPREAD LEVELS
    std::vector<char> reached[2] = {std::vector<char>(count, 0), std::vector<char>(count, 0)};
    for (size_t start = 0; start < count; ++start) {
      if (fixed[start] < 0) continue;
      std::vector<char>& seen = reached[fixed[start]];
      std::vector<int> pending{static_cast<int>(start)};
      while (!pending.empty()) {
        int net = pending.back();
        pending.pop_back();
        for (int other : neighbours[net])
          if (fixed[other] < 0 && !seen[other]) {
            seen[other] = 1;
            pending.push_back(other);
          }
      }
    }
    std::vector<int> next = fixed;
    for (size_t net = 0; net < count; ++net) {
      if (reached[0][net] && reached[1][net])
        throw AgingError(cell.name + ": " + cell.net_names[net] + " is driven both high and low at " + vector);
      if (reached[0][net]) next[net] = 0;
      if (reached[1][net]) next[net] = 1;
    }

    if (next == levels) return levels;
    levels = next;
  }
  throw AgingError(cell.name + ": the levels do not settle at " + vector);
}

}  // namespace

DutyFactors duty_factors(const kit::CellNetlist& netlist, const std::vector<std::string>& inputs,
                         const std::string& power, const std::string& ground, double signal_probability) {
  if (!(signal_probability >= 0 && signal_probability <= 1)) {
    char text[32];
    auto written = std::to_chars(text, text + sizeof text, signal_probability);
    throw AgingError("signal probability " + std::string(text, written.ptr) + " is outside 0 to 1");
  }
  if (inputs.size() > kMostInputs)
    throw AgingError(netlist.cell + ": " + std::to_string(inputs.size()) + " inputs, more than " +
                     std::to_string(kMostInputs));
  Cell cell = cell_of(netlist);

  // PORTS
  auto port_net = [&](const std::string& name, const std::string& role) {
    auto found = cell.port_nets.find(name);
    if (found == cell.port_nets.end()) throw AgingError(netlist.cell + ": " + role + " " + name + " is not a port");
    return found->second;
  };
  int power_net = port_net(power, "power");
  int ground_net = port_net(ground, "ground");
  if (power_net == ground_net) throw AgingError(netlist.cell + ": " + power + " and " + ground + " are one net");
  std::vector<int> input_nets;
  std::vector<int> fixed(cell.net_names.size(), -1);
  fixed[power_net] = 1;
  fixed[ground_net] = 0;
  for (const auto& input : inputs) {
    int net = port_net(input, "input");
    if (fixed[net] >= 0 || std::count(input_nets.begin(), input_nets.end(), net))
      throw AgingError(netlist.cell + ": input " + input + " shares its net with a supply or another input");
    input_nets.push_back(net);
  }

  // VECTORS
  std::vector<double> low(cell.net_names.size(), 0);
  for (unsigned vector = 0; vector < (1u << inputs.size()); ++vector) {
    double weight = 1;
    for (size_t i = 0; i < inputs.size(); ++i) {
      bool high = (vector >> i) & 1u;
      fixed[input_nets[i]] = high ? 1 : 0;
      weight *= high ? signal_probability : 1 - signal_probability;
    }
    std::string name = vector_text(inputs, vector);
    std::vector<int> levels = settle(cell, fixed, name);
    for (size_t i = 0; i < cell.transistors.size(); ++i) {
      int gate = cell.transistors[i].gate;
      if (levels[gate] < 0)
        throw AgingError(netlist.cell + ": the gate of " + netlist.devices[i].name + " (" + cell.net_names[gate] +
                         ") has no level at " + name);
    }
    for (size_t net = 0; net < levels.size(); ++net)
      if (levels[net] == 0) low[net] += weight;
  }

  // Inputs and supplies take their exact probability rather than a sum over vectors.
  for (int net : input_nets) low[net] = 1 - signal_probability;
  low[power_net] = 0;
  low[ground_net] = 1;

  DutyFactors result;
  for (const auto& transistor : cell.transistors) {
    result.device.push_back(low[transistor.gate]);
    result.gate_net.push_back(cell.net_names[transistor.gate]);
  }
  return result;
}

}  // namespace racorr::aging
