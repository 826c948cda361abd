#include "sim/stimulus.h"

#include <algorithm>
#include <stdexcept>

#include "liberty/boolean.h"

namespace racorr::sim {

std::vector<Edge> plan_edges(const kit::Cell& cell, const std::string& output, std::vector<size_t>* skipped) {
  const kit::Pin& pin = cell.pin(output);
  if (pin.function.empty()) throw kit::KitError("cell " + cell.name + " pin " + output + " has no function");
  liberty::Expression function(pin.function);
  std::vector<std::string> inputs = cell.inputs();
  std::vector<Edge> edges;

  for (size_t group = 0; group < pin.timing.size(); ++group) {
    const kit::TimingGroup& timing = pin.timing[group];
    std::vector<std::string> outputs = cell.outputs();
    bool from_output = timing.related_pin != output &&
                       std::find(outputs.begin(), outputs.end(), timing.related_pin) != outputs.end();
    if (from_output && skipped) {
      skipped->push_back(group);
      continue;
    }
    if (from_output)
      throw kit::KitError("cell " + cell.name + " pin " + output + ": related_pin " + timing.related_pin +
                          " is an output, which the stimulus does not drive");
    if (timing.timing_type != "combinational")
      throw kit::KitError("cell " + cell.name + " pin " + output + ": timing_type " + timing.timing_type + " is not built yet");
    liberty::Expression when;
    if (!timing.when.empty()) when = liberty::Expression(timing.when);

    std::vector<std::string> others;
    for (const auto& name : inputs)
      if (name != timing.related_pin) others.push_back(name);
    if (others.size() == inputs.size())
      throw kit::KitError("cell " + cell.name + ": related_pin " + timing.related_pin + " is not an input");

    size_t before = edges.size();
    for (unsigned state = 0; state < (1u << others.size()); ++state) {
      std::map<std::string, bool> values;
      for (size_t i = 0; i < others.size(); ++i) values[others[i]] = (state >> i) & 1u;
      bool allowed = true;
      std::map<std::string, bool> levels = values;
      for (bool related : {false, true}) {
        levels[timing.related_pin] = related;
        if (!when.empty() && !when.evaluate(levels)) allowed = false;
      }
      levels[timing.related_pin] = false;
      bool low = function.evaluate(levels);
      levels[timing.related_pin] = true;
      bool high = function.evaluate(levels);
      if (!allowed || low == high) continue;

      for (bool rises : {true, false}) {
        Edge edge;
        edge.output = output;
        edge.group = group;
        edge.related = timing.related_pin;
        edge.related_rises = rises;
        edge.output_rises = rises ? high : low;
        edge.side = values;
        bool positive = edge.output_rises == edge.related_rises;
        if ((timing.timing_sense == "positive_unate" && !positive) ||
            (timing.timing_sense == "negative_unate" && positive))
          throw kit::KitError("cell " + cell.name + ": " + describe(edge) + " moves against timing_sense " + timing.timing_sense);
        edges.push_back(edge);
      }
    }
    if (edges.size() == before)
      throw kit::KitError("cell " + cell.name + " pin " + output + ": no side state sensitises related_pin " +
                          timing.related_pin + (timing.when.empty() ? "" : " under when " + timing.when));
  }
  return edges;
}

std::vector<std::string> groups_from_outputs(const kit::Cell& cell) {
  std::vector<std::string> groups;
  for (const auto& output : cell.outputs()) {
    std::vector<size_t> skipped;
    plan_edges(cell, output, &skipped);
    for (size_t group : skipped) {
      const kit::TimingGroup& timing = cell.pin(output).timing[group];
      groups.push_back(output + " from " + timing.related_pin + " (" + timing.timing_type +
                       (timing.when.empty() ? "" : ", when " + timing.when) + ")");
    }
  }
  return groups;
}

std::string describe(const Edge& edge) {
  std::string text = edge.related + (edge.related_rises ? " rise" : " fall");
  if (!edge.side.empty()) text += ",";
  for (const auto& [name, level] : edge.side) text += " " + name + "=" + (level ? "1" : "0");
  return text + " -> " + edge.output + (edge.output_rises ? " rise" : " fall");
}

std::map<std::string, std::string> input_waveforms(const kit::Cell& cell, const std::vector<Edge>& edges) {
  std::map<std::string, std::string> waveforms;
  if (edges.empty()) throw std::invalid_argument("no edges for cell " + cell.name);
  for (const auto& input : cell.inputs()) {
    auto start_level = [&](const Edge& edge) {
      if (input == edge.related) return !edge.related_rises;
      auto found = edge.side.find(input);
      return found == edge.side.end() ? false : found->second;
    };
    auto level_text = [](bool high) { return std::string(high ? "{vdd}" : "0"); };

    bool level = start_level(edges.front());
    std::string text = "PWL(0 " + level_text(level);
    for (size_t k = 0; k < edges.size(); ++k) {
      bool first = start_level(edges[k]);
      if (first != level) {
        text += " {" + std::to_string(k) + "*win} " + level_text(level);
        text += " {" + std::to_string(k) + "*win+ramp} " + level_text(first);
        level = first;
      }
      if (input == edges[k].related) {
        text += " {" + std::to_string(k) + ".5*win} " + level_text(level);
        text += " {" + std::to_string(k) + ".5*win+ramp} " + level_text(!level);
        level = !level;
      }
    }
    waveforms[input] = text + ")";
  }
  return waveforms;
}

size_t slowest(const std::vector<double>& delays) {
  if (delays.empty()) throw std::invalid_argument("no delay to pick from");
  size_t best = 0;
  for (size_t i = 1; i < delays.size(); ++i)
    if (delays[i] > delays[best]) best = i;
  return best;
}

}  // namespace racorr::sim
