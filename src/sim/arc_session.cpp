#include "sim/arc_session.h"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <sstream>

#include "sim/deck.h"

namespace fs = std::filesystem;

namespace racorr::sim {

namespace {

// The deck includes the netlist by this name, and ngspice runs in the run folder. A path of the
// build folder in the deck would change its key, so a copy of the build at another path would
// never read the cache of the original.
const char* const kNetlistName = "cell.sp";

}  // namespace

std::string point_tag(size_t slew_index, size_t load_index, size_t sequence) {
  return "p" + std::to_string(slew_index) + "x" + std::to_string(load_index) + "o" + std::to_string(sequence);
}

std::string measure_name(const std::string& tag, size_t edge) { return "m_" + tag + "_e" + std::to_string(edge); }

bool all_ok(const std::vector<EdgeResult>& results) {
  return std::all_of(results.begin(), results.end(), [](const EdgeResult& result) { return result.ok; });
}

bool steps_agree(const std::vector<EdgeResult>& base, const std::vector<EdgeResult>& trial, double share) {
  if (base.size() != trial.size()) return false;
  auto tolerance = [&](double value) { return share * std::max(2e-12, 0.05 * std::abs(value)); };
  for (size_t e = 0; e < base.size(); ++e)
    if (!base[e].ok || !trial[e].ok || std::abs(trial[e].delay - base[e].delay) > tolerance(base[e].delay) ||
        std::abs(trial[e].slew - base[e].slew) > tolerance(base[e].slew))
      return false;
  return true;
}

double scaled_step(double rule_step, double response_ratio, double cap, const Limits& limits) {
  double step = rule_step * std::clamp(response_ratio, 1.0 / limits.step_scale_cap, cap);
  return std::max(step, std::min(rule_step, limits.smallest_step));
}

ArcSession::ArcSession(const kit::Kit& kit, const kit::Cell& cell, const kit::Corner& corner, const kit::Header& header,
                       const Settings& settings, const Limits& limits, CornerReport& report)
    : kit_(kit), cell_(cell), corner_(corner), header_(header), settings_(settings), limits_(limits), report_(report),
      cache_(settings.cache_dir) {
  const kit::Flavour& flavour = kit::find_flavour(cell.flavour);
  std::string runs = settings.build_dir + "/run/" + (settings.variant.empty() ? "" : settings.variant + "/");
  folder_ = runs + cell.flavour + "/" + corner.name + "/" + cell.name;
  fs::create_directories(folder_);
  netlist_ = kit::extract_cell(kit.netlist_path(flavour), cell.name);

  // AGED GATE SOURCES
  base_shifts_.assign(netlist_.devices.size(), 0.0);
  for (const auto& [device, value] : settings.gate_shifts) {
    auto found = std::find_if(netlist_.devices.begin(), netlist_.devices.end(),
                              [&](const kit::Device& item) { return item.name == device; });
    if (found == netlist_.devices.end())
      throw kit::KitError(cell.name + ": a gate shift is given for device " + device + ", which the netlist does not hold");
    if (!std::isfinite(value)) throw kit::KitError(cell.name + ": the gate shift of " + device + " is not a number");
    base_shifts_[found - netlist_.devices.begin()] = value;
  }
  bool aged = std::any_of(base_shifts_.begin(), base_shifts_.end(), [](double value) { return value != 0; });
  netlist_file_ = fs::absolute(folder_ + "/" + kNetlistName).string();
  std::ofstream(netlist_file_) << (aged ? kit::with_gate_shifts(netlist_, base_shifts_) : netlist_.text);
  model_file_ = kit.model_path(corner.process);

  if (header.input_threshold_rise != header.input_threshold_fall || header.slew_lower_rise != header.slew_lower_fall ||
      header.slew_upper_rise != header.slew_upper_fall)
    throw kit::KitError(cell.name + ": rise and fall thresholds differ, which the stimulus does not handle yet");

  // SEQUENCES
  // One an output, each with its own input waveforms and only that output loaded.
  unbuilt_ = groups_from_outputs(cell);
  outputs_ = cell.outputs();
  for (size_t k = 0; k < outputs_.size(); ++k) {
    std::vector<size_t> skipped;
    std::vector<Edge> planned = plan_edges(cell, outputs_[k], &skipped);
    Sequence sequence;
    sequence.output = k;
    sequence.first = edges_.size();
    edges_.insert(edges_.end(), planned.begin(), planned.end());
    sequence.last = edges_.size();
    sequence.waveforms = input_waveforms(cell, planned);
    sequences_.push_back(sequence);
  }
}

double ArcSession::ramp(double slew) const {
  return slew * header_.slew_derate / ((header_.slew_upper_rise - header_.slew_lower_rise) / 100.0);
}

std::pair<size_t, size_t> ArcSession::measured(const PointSpec& spec) const {
  const Sequence& sequence = sequences_[spec.sequence];
  size_t last = sequence.last;
  if (spec.edge_limit) last = std::min(last, sequence.first + spec.edge_limit);
  return {sequence.first, last};
}

std::string ArcSession::transient(const PointSpec& spec) const {
  std::ostringstream measures;
  auto [first, last] = measured(spec);
  const Sequence& sequence = sequences_[spec.sequence];
  const std::string& out = outputs_[sequence.output];
  double in_level = vdd() * header_.input_threshold_rise / 100.0;
  double lower = vdd() * header_.slew_lower_rise / 100.0, upper = vdd() * header_.slew_upper_rise / 100.0;
  for (size_t k = first; k < last; ++k) {
    const Edge& edge = edges_[k];
    std::string name = measure_name(spec.tag, k);
    double start = (k - first + 0.5) * spec.window, end = (k - first + 1) * spec.window;
    double out_level = vdd() * (edge.output_rises ? header_.output_threshold_rise : header_.output_threshold_fall) / 100.0;
    std::string in_dir = edge.related_rises ? "rise" : "fall";
    std::string out_dir = edge.output_rises ? "rise" : "fall";
    std::string td = " td=" + ps(start);
    measures << "meas tran " << name << "_d trig v(" << edge.related << ") val=" << number(in_level) << " " << in_dir
             << "=1" << td << " targ v(" << out << ") val=" << number(out_level) << " " << out_dir << "=1" << td << "\n";
    double from = edge.output_rises ? lower : upper, to = edge.output_rises ? upper : lower;
    measures << "meas tran " << name << "_s trig v(" << out << ") val=" << number(from) << " " << out_dir << "=1"
             << td << " targ v(" << out << ") val=" << number(to) << " " << out_dir << "=1" << td << "\n";
    measures << "meas tran " << name << "_v0 find v(" << out << ") at=" << ps(start) << "\n";
    measures << "meas tran " << name << "_v1 find v(" << out << ") at=" << ps(end - spec.window * limits_.end_reading_share) << "\n";
    if (spec.charge)
      measures << "meas tran " << name << "_q integ i(V" << edge.related << ") from=" << ps(start) << " to=" << ps(end)
               << "\n";
  }
  std::string loads;
  for (size_t k = 0; k < outputs_.size(); ++k)
    loads += "alterparam load_" + outputs_[k] + "=" + (k == sequence.output ? ff(spec.load) : "0") + "\n";
  if (!loads.empty()) loads.pop_back();
  std::string text = fill(point_template(), {
      {"tag", spec.tag},
      {"slew", ps(spec.slew)},
      {"load", ff(spec.load)},
      {"output", out},
      {"ramp", ps(ramp(spec.slew))},
      {"window", ps(spec.window)},
      {"load_changes", loads},
      {"shifts", shift_changes(spec, last - first)},
      {"method", spec.method},
      {"max_step", ps(spec.max_step)},
      {"stop", ps((last - first) * spec.window)},
      {"time_points", std::to_string(time_point_limit((last - first) * spec.window, spec.max_step))},
      {"measures", measures.str()},
  }, "point.sp");
  return text;
}

// A transient stops after 20 times the time points that its stop time over its max step allows,
// because gear can crawl on steps of a femtosecond without failing (a turned run at -3 sigma of
// NOR3xp33 (L) at tt_0p70v_25c, 640 ps and 0.36 fF, whose run along the direction took 1.06 times
// that count). The run then misses its later edges and takes the retry ladder.
long long time_point_limit(double stop, double max_step) {
  if (!(stop > 0) || !(max_step > 0)) throw std::invalid_argument("a transient needs a positive stop time and max step");
  // The quotient of two binary fractions can land a hair above a whole number.
  return 20 * static_cast<long long>(std::ceil(stop / max_step * (1 - 1e-12)));
}

// Each gate source steps to its next window's value just after the window starts, half a window
// before that window's input edge, so the cell settles at its new shift before it switches. The
// first step also comes after the start, because the operating point takes the sources at 0 V and
// a source that starts the transient elsewhere stopped INVx1 (L) at FF 0.77 V with "timestep too
// small".
std::string ArcSession::shift_changes(const PointSpec& spec, size_t windows) const {
  if (spec.shifts.empty()) return "";
  if (spec.shifts.size() != windows)
    throw std::invalid_argument(spec.tag + ": " + std::to_string(spec.shifts.size()) + " shift rows for " +
                                std::to_string(windows) + " edge windows");
  const auto& devices = netlist_.devices;
  std::string text;
  for (size_t k = 0; k < devices.size(); ++k) {
    bool moved = false;
    for (const auto& row : spec.shifts) {
      if (row.size() != devices.size())
        throw std::invalid_argument(spec.tag + ": a shift row holds " + std::to_string(row.size()) + " values for " +
                                    std::to_string(devices.size()) + " devices");
      if (row[k] != 0) moved = true;
    }
    if (!moved) continue;
    std::string source = devices[k].gate_source;
    std::transform(source.begin(), source.end(), source.begin(), [](unsigned char c) { return std::tolower(c); });
    // An aged source starts at its DC value, which the operating point took, and carries it
    // under every shift.
    double base = base_shifts_[k];
    std::string points = "0 " + number(base) + " " + ps(0.005 * spec.window) + " " + number(base + spec.shifts[0][k]);
    for (size_t w = 1; w < windows; ++w)
      points += " " + ps(w * spec.window) + " " + number(base + spec.shifts[w - 1][k]) + " " +
                ps((w + 0.01) * spec.window) + " " + number(base + spec.shifts[w][k]);
    text += "alter @v.x0." + source + "[pwl] = [ " + points + " ]\n";
  }
  return text;
}

std::vector<EdgeResult> ArcSession::read(const PointSpec& spec, const Measurements& found) const {
  std::vector<EdgeResult> results;
  auto [first, last] = measured(spec);
  double band = limits_.settle_band * vdd();
  for (size_t k = first; k < last; ++k) {
    const Edge& edge = edges_[k];
    std::string name = measure_name(spec.tag, k);
    EdgeResult result;
    auto value = [&](const std::string& suffix, double& into) {
      auto item = found.values.find(name + suffix);
      if (item == found.values.end()) return false;
      into = item->second;
      return true;
    };
    double v0 = 0, v1 = 0;
    double start_rail = edge.output_rises ? 0 : vdd(), end_rail = edge.output_rises ? vdd() : 0;
    if (!value("_v0", v0) || !value("_v1", v1))
      result.problem = "no level reading (transient failed)";
    else if (std::abs(v0 - start_rail) > band)
      result.problem = "output not settled before the edge (" + number(v0) + " V)";
    else if (std::abs(v1 - end_rail) > band)
      result.problem = "output not settled by the window end (" + number(v1) + " V)";
    else if (!value("_d", result.delay))
      result.problem = "delay measurement failed";
    else if (!value("_s", result.slew))
      result.problem = "slew measurement failed";
    else if (spec.charge && !value("_q", result.charge))
      result.problem = "charge measurement failed";
    else if (!(result.slew > 0))
      result.problem = "slew is not positive";
    else
      result.ok = true;
    result.slew *= header_.slew_derate;
    results.push_back(result);
  }
  return results;
}

std::string ArcSession::leakage_block() const {
  std::vector<std::string> inputs = cell_.inputs();
  std::ostringstream text;
  text << "* leakage, one operating point an input vector\n";
  for (unsigned vector = 0; vector < (1u << inputs.size()); ++vector) {
    for (size_t i = 0; i < inputs.size(); ++i)
      text << "alter V" << inputs[i] << " dc=" << (((vector >> i) & 1u) ? number(vdd()) : "0") << "\n";
    text << "op\n"
         << "let m_leak_" << vector << " = -i(VDD)\n"
         << "print m_leak_" << vector << "\n"
         << "destroy all\n";
  }
  return text.str();
}

Measurements ArcSession::session(const std::string& name, const std::vector<PointSpec>& specs, bool leakage) {
  if (outputs_.size() == 1) return output_session(name, 0, specs, leakage);
  Measurements merged;
  for (size_t k = 0; k < outputs_.size(); ++k) {
    std::vector<PointSpec> members;
    for (const auto& spec : specs)
      if (spec.sequence == k) members.push_back(spec);
    if (members.empty() && !(leakage && k == 0)) continue;
    Measurements found = output_session(name + "_" + outputs_[k], k, members, leakage && k == 0);
    merged.values.insert(found.values.begin(), found.values.end());
    merged.failed.insert(found.failed.begin(), found.failed.end());
  }
  return merged;
}

std::string ArcSession::output_deck(size_t output, const std::vector<PointSpec>& specs, bool leakage) const {
  const Sequence& sequence = sequences_.at(output);
  std::string points;
  for (const auto& spec : specs) points += transient(spec);
  std::string sources, loads, load_parameters, saved = "i(VDD)";
  for (const auto& input : cell_.inputs()) {
    sources += "V" + input + " " + input + " 0 DC 0 " + sequence.waveforms.at(input) + "\n";
    saved += " v(" + input + ") i(V" + input + ")";
  }

  for (const auto& output : outputs_) {
    loads += "CL" + output + " " + output + " 0 {load_" + output + "}\n";
    load_parameters += " load_" + output + "=0";
    saved += " v(" + output + ")";
  }
  std::string ports;
  for (const auto& port : netlist_.ports) ports += (ports.empty() ? "" : " ") + port;
  std::string deck = fill(read_template(settings_.decks_dir, "arcs.sp"), {
      {"cell", cell_.name},
      {"corner", corner_.name},
      {"model_file", model_file_},
      {"netlist_file", kNetlistName},
      {"vdd", number(vdd())},
      {"load_parameters", load_parameters.substr(1)},
      {"temperature", number(corner_.temperature)},
      {"input_sources", sources},
      {"ports", ports},
      {"loads", loads},
      {"saved", saved},
      {"points", points},
      {"leakage", leakage ? leakage_block() : ""},
  }, "arcs.sp");
  return deck;
}

// The netlist is hashed by its contents, so a changed extraction misses the cache although the
// deck text is the same.
std::string ArcSession::session_key(const std::string& deck) const {
  return deck_key(deck, {model_file_, netlist_file_}, kit_.osdi_path(), ngspice_version());
}

Measurements ArcSession::output_session(const std::string& name, size_t output, const std::vector<PointSpec>& specs,
                                         bool leakage) {
  std::string deck = output_deck(output, specs, leakage);
  std::string key = session_key(deck);
  SessionCost cost;
  if (auto cached = cache_.load(key, &cost)) {
    ++report_.cached_sessions;
    if (cost.known()) {
      report_.cached_seconds += cost.seconds;
      report_.peak_kilobytes = std::max(report_.peak_kilobytes, cost.peak_kilobytes);
    } else {
      ++report_.untimed_sessions;
    }
    return *cached;
  }
  Session run = run_ngspice(folder_, name + ".sp", deck, kit_.osdi_path());
  ++report_.sessions;
  report_.seconds += run.seconds;
  report_.peak_kilobytes = std::max(report_.peak_kilobytes, run.peak_kilobytes);
  if (run.exit_code != 0) {
    report_.notes.push_back(name + ": ngspice exited with " + std::to_string(run.exit_code) + " (" + run.log_path + ")");
    return run.measurements;
  }
  cache_.store(key, run.measurements, {run.seconds, run.peak_kilobytes});
  return run.measurements;
}

const std::string& ArcSession::point_template() const {
  if (point_text_.empty()) point_text_ = read_template(settings_.decks_dir, "point.sp");
  return point_text_;
}

}  // namespace racorr::sim
