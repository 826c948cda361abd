#include "app/characterise.h"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <map>
#include <sstream>

#include "sim/cache.h"
#include "sim/deck.h"

namespace fs = std::filesystem;

namespace racorr::app {

namespace {

using sim::ps;

struct EdgeResult {
  bool ok = false;
  double delay = 0, slew = 0, charge = 0;
  std::string problem;
};

// Gear from the start, because trapezoidal integration crept forward in femtosecond steps for
// over 20 minutes in MAJx2 at SS 0.555 V without ever stopping, where Gear ends in 17 s.
constexpr const char* kFirstMethod = "gear";

struct Spec {
  std::string tag;
  double slew = 0;  // seconds, the table index
  double load = 0;  // farads
  size_t output = 0;
  double window = 0;
  double max_step = 0;
  std::string method = kFirstMethod;
  bool charge = false;
  size_t edge_limit = 0;  // measure only the output's first edges, and stop there; 0 for all
};

class Run {
 public:
  Run(const kit::Kit& kit, const kit::Cell& cell, const kit::Corner& corner, const kit::Header& header,
      const Settings& settings, const Limits& limits, CornerReport& report)
      : kit_(kit), cell_(cell), corner_(corner), header_(header), settings_(settings), limits_(limits), report_(report),
        cache_(settings.cache_dir) {
    const kit::Flavour& flavour = kit::find_flavour(cell.flavour);
    folder_ = settings.build_dir + "/run/" + cell.flavour + "/" + corner.name + "/" + cell.name;
    fs::create_directories(folder_);
    netlist_ = kit::extract_cell(kit.netlist_path(flavour), cell.name);
    netlist_file_ = fs::absolute(folder_ + "/cell.sp").string();
    std::ofstream(netlist_file_) << netlist_.text;
    model_file_ = kit.model_path(corner.process);

    if (header.input_threshold_rise != header.input_threshold_fall || header.slew_lower_rise != header.slew_lower_fall ||
        header.slew_upper_rise != header.slew_upper_fall)
      throw kit::KitError(cell.name + ": rise and fall thresholds differ, which the stimulus does not handle yet");

    outputs_ = cell.outputs();
    for (size_t k = 0; k < outputs_.size(); ++k) {
      size_t first = edges_.size();
      std::vector<size_t> skipped;
      for (auto& edge : sim::plan_edges(cell, outputs_[k], &skipped)) edges_.push_back(edge);
      output_span_.push_back({first, edges_.size()});
      for (size_t group : skipped) {
        const kit::TimingGroup& timing = cell.pin(outputs_[k]).timing[group];
        unbuilt_.push_back(outputs_[k] + " group with related_pin " + timing.related_pin + " (" + timing.timing_type +
                           (timing.when.empty() ? "" : ", when " + timing.when) + ")");
      }
    }
    waveforms_ = sim::input_waveforms(cell, edges_);
  }

  double vdd() const { return corner_.vdd; }

  // Groups related to another output. They carry the load of that output into this one, so a
  // library without them reads the second output early, and the cell is not written.
  const std::vector<std::string>& unbuilt() const { return unbuilt_; }

  double ramp(double slew) const {
    return slew * header_.slew_derate / ((header_.slew_upper_rise - header_.slew_lower_rise) / 100.0);
  }

  const std::vector<std::string>& outputs() const { return outputs_; }
  const std::vector<sim::Edge>& edges() const { return edges_; }
  std::pair<size_t, size_t> span(size_t output) const { return output_span_[output]; }

  std::pair<size_t, size_t> measured(const Spec& spec) const {
    auto [first, last] = output_span_[spec.output];
    if (spec.edge_limit) last = std::min(last, first + spec.edge_limit);
    return {first, last};
  }

  std::string transient(const Spec& spec) const {
    std::ostringstream measures;
    auto [first, last] = measured(spec);
    const std::string& out = outputs_[spec.output];
    double in_level = vdd() * header_.input_threshold_rise / 100.0;
    double lower = vdd() * header_.slew_lower_rise / 100.0, upper = vdd() * header_.slew_upper_rise / 100.0;
    for (size_t k = first; k < last; ++k) {
      const sim::Edge& edge = edges_[k];
      std::string name = "m_" + spec.tag + "_e" + std::to_string(k);
      double start = (k + 0.5) * spec.window, end = (k + 1) * spec.window;
      double out_level = vdd() * (edge.output_rises ? header_.output_threshold_rise : header_.output_threshold_fall) / 100.0;
      std::string in_dir = edge.related_rises ? "rise" : "fall";
      std::string out_dir = edge.output_rises ? "rise" : "fall";
      std::string td = " td=" + ps(start);
      measures << "meas tran " << name << "_d trig v(" << edge.related << ") val=" << sim::number(in_level) << " " << in_dir
               << "=1" << td << " targ v(" << out << ") val=" << sim::number(out_level) << " " << out_dir << "=1" << td << "\n";
      double from = edge.output_rises ? lower : upper, to = edge.output_rises ? upper : lower;
      measures << "meas tran " << name << "_s trig v(" << out << ") val=" << sim::number(from) << " " << out_dir << "=1"
               << td << " targ v(" << out << ") val=" << sim::number(to) << " " << out_dir << "=1" << td << "\n";
      measures << "meas tran " << name << "_v0 find v(" << out << ") at=" << ps(start) << "\n";
      measures << "meas tran " << name << "_v1 find v(" << out << ") at=" << ps(end - spec.window * 1e-3) << "\n";
      if (spec.charge)
        measures << "meas tran " << name << "_q integ i(V" << edge.related << ") from=" << ps(start) << " to=" << ps(end)
                 << "\n";
    }
    std::string loads;
    for (size_t k = 0; k < outputs_.size(); ++k)
      loads += "alterparam load_" + outputs_[k] + "=" + (k == spec.output ? sim::ff(spec.load) : "0") + "\n";
    if (!loads.empty()) loads.pop_back();
    std::string text = sim::fill(point_template(), {
        {"tag", spec.tag},
        {"slew", ps(spec.slew)},
        {"load", sim::ff(spec.load)},
        {"output", out},
        {"ramp", ps(ramp(spec.slew))},
        {"window", ps(spec.window)},
        {"load_changes", loads},
        {"method", spec.method},
        {"max_step", ps(spec.max_step)},
        {"stop", ps(last * spec.window)},
        {"measures", measures.str()},
    }, "point.sp");
    return text;
  }

  std::vector<EdgeResult> read(const Spec& spec, const sim::Measurements& found) const {
    std::vector<EdgeResult> results;
    auto [first, last] = measured(spec);
    double band = limits_.settle_band * vdd();
    for (size_t k = first; k < last; ++k) {
      const sim::Edge& edge = edges_[k];
      std::string name = "m_" + spec.tag + "_e" + std::to_string(k);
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
        result.problem = "output not settled before the edge (" + sim::number(v0) + " V)";
      else if (std::abs(v1 - end_rail) > band)
        result.problem = "output not settled by the window end (" + sim::number(v1) + " V)";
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

  std::string leakage_block() const {
    std::vector<std::string> inputs = cell_.inputs();
    std::ostringstream text;
    text << "* leakage, one operating point an input vector\n";
    for (unsigned vector = 0; vector < (1u << inputs.size()); ++vector) {
      for (size_t i = 0; i < inputs.size(); ++i)
        text << "alter V" << inputs[i] << " dc=" << (((vector >> i) & 1u) ? sim::number(vdd()) : "0") << "\n";
      text << "op\n"
           << "let m_leak_" << vector << " = -i(VDD)\n"
           << "print m_leak_" << vector << "\n"
           << "destroy all\n";
    }
    return text.str();
  }

  sim::Measurements session(const std::string& name, const std::vector<Spec>& specs, bool leakage) {
    std::string points;
    for (const auto& spec : specs) points += transient(spec);
    std::string sources, loads, load_parameters, saved = "i(VDD)";
    for (const auto& input : cell_.inputs()) {
      sources += "V" + input + " " + input + " 0 DC 0 " + waveforms_.at(input) + "\n";
      saved += " v(" + input + ") i(V" + input + ")";
    }
    for (const auto& output : outputs_) {
      loads += "CL" + output + " " + output + " 0 {load_" + output + "}\n";
      load_parameters += " load_" + output + "=0";
      saved += " v(" + output + ")";
    }
    std::string ports;
    for (const auto& port : netlist_.ports) ports += (ports.empty() ? "" : " ") + port;
    std::string deck = sim::fill(sim::read_template(settings_.decks_dir, "arcs.sp"), {
        {"cell", cell_.name},
        {"corner", corner_.name},
        {"model_file", model_file_},
        {"netlist_file", netlist_file_},
        {"vdd", sim::number(vdd())},
        {"load_parameters", load_parameters.substr(1)},
        {"temperature", sim::number(corner_.temperature)},
        {"input_sources", sources},
        {"ports", ports},
        {"loads", loads},
        {"saved", saved},
        {"points", points},
        {"leakage", leakage ? leakage_block() : ""},
    }, "arcs.sp");

    std::string key = sim::deck_key(deck, {model_file_, netlist_file_}, kit_.osdi_path(), sim::ngspice_version());
    if (auto cached = cache_.load(key)) {
      ++report_.cached_sessions;
      return *cached;
    }
    sim::Session run = sim::run_ngspice(folder_, name + ".sp", deck, kit_.osdi_path());
    ++report_.sessions;
    report_.seconds += run.seconds;
    report_.peak_kilobytes = std::max(report_.peak_kilobytes, run.peak_kilobytes);
    if (run.exit_code != 0) {
      report_.notes.push_back(name + ": ngspice exited with " + std::to_string(run.exit_code) + " (" + run.log_path + ")");
      return run.measurements;
    }
    cache_.store(key, run.measurements);
    return run.measurements;
  }

  std::string deck_path(const std::string& name) const { return folder_ + "/" + name + ".sp"; }

 private:
  const std::string& point_template() const {
    if (point_text_.empty()) point_text_ = sim::read_template(settings_.decks_dir, "point.sp");
    return point_text_;
  }

  const kit::Kit& kit_;
  const kit::Cell& cell_;
  const kit::Corner& corner_;
  const kit::Header& header_;
  const Settings& settings_;
  const Limits& limits_;
  CornerReport& report_;
  sim::Cache cache_;
  std::string folder_, netlist_file_, model_file_;
  kit::CellNetlist netlist_;
  std::vector<std::string> outputs_;
  std::vector<sim::Edge> edges_;
  std::vector<std::pair<size_t, size_t>> output_span_;
  std::vector<std::string> unbuilt_;
  std::map<std::string, std::string> waveforms_;
  mutable std::string point_text_;
};

// The step rule and its scaling check read the first rise and fall of each output only, because
// a 1 ps run through every edge of AOI22xp5 near threshold would take hours.
constexpr size_t kRuleEdges = 2;

std::string point_tag(size_t i, size_t j, size_t output) {
  return "p" + std::to_string(i) + "x" + std::to_string(j) + "o" + std::to_string(output);
}

bool all_ok(const std::vector<EdgeResult>& results) {
  return std::all_of(results.begin(), results.end(), [](const EdgeResult& r) { return r.ok; });
}

}  // namespace

namespace {

// The device decks sweep one NMOS and one PMOS of the flavour at TT, 25 C, with the kit's gate length.
sim::Session device_sweep(const kit::Kit& kit, const kit::Flavour& flavour, const Settings& settings,
                          const std::string& name, std::map<std::string, std::string> values) {
  values["nmos"] = "nmos_" + flavour.model_suffix;
  values["pmos"] = "pmos_" + flavour.model_suffix;
  values["model_file"] = kit.model_path(kit::Process::TT);
  values["temperature"] = "25";
  values["length"] = "2e-08";
  std::string deck = sim::fill(sim::read_template(settings.decks_dir, name + ".sp"), values, name + ".sp");
  return sim::run_ngspice(settings.build_dir + "/run/" + flavour.code + "/" + name, name + ".sp", deck, kit.osdi_path());
}

}  // namespace

double DeviceSigma::of(char polarity, int fins) const {
  if (fins <= 0 || reference_fins <= 0) throw std::invalid_argument("device sigma: fins must be positive");
  double reference = polarity == 'n' ? nmos : polarity == 'p' ? pmos : -1;
  if (reference < 0) throw std::invalid_argument(std::string("device sigma: polarity '") + polarity + "' is not n or p");
  return reference * std::sqrt(static_cast<double>(reference_fins) / fins);
}

DeviceSigma extract_sigma(const kit::Kit& kit, const kit::Flavour& flavour, double nominal, const Settings& settings) {
  DeviceSigma sigma;
  sigma.reference_fins = kit::widest_device_fins(kit.netlist_path(flavour));
  sim::Session run = device_sweep(kit, flavour, settings, "sigma",
                                  {{"vdd", sim::number(nominal)},
                                   {"fins", std::to_string(sigma.reference_fins)},
                                   {"loss", "0.1"}});
  auto shift = [&](const char* name) {
    auto found = run.measurements.values.find(name);
    if (run.exit_code != 0 || found == run.measurements.values.end() || !(found->second > 0))
      throw kit::KitError("sigma sweep of flavour " + flavour.code + " gave no " + name + " (" + run.log_path + ")");
    return found->second / 3;
  };
  sigma.nmos = shift("m_shift_n");
  sigma.pmos = shift("m_shift_p");
  return sigma;
}

bool leakage_plausible(double amps, double ceiling) { return std::isfinite(amps) && std::abs(amps) < ceiling; }

std::vector<double> slew_extension(double last_index, double largest_slew, int limit) {
  if (!(last_index > 0)) throw std::invalid_argument("the last slew index is not positive");
  std::vector<double> points;
  for (double point = last_index; point < largest_slew;) {
    point *= 2;
    points.push_back(point);
    if (static_cast<int>(points.size()) > limit)
      throw std::runtime_error(std::to_string(limit) + " doubling points past " + sim::number(last_index) +
                               " do not cover the largest output slew " + sim::number(largest_slew));
  }
  return points;
}

FlavourThreshold extract_threshold(const kit::Kit& kit, const kit::Flavour& flavour, double nominal,
                                   const Settings& settings) {
  sim::Session run =
      device_sweep(kit, flavour, settings, "threshold", {{"vds", sim::number(nominal)}, {"current", "1e-07"}});
  auto value = [&](const char* name) {
    auto found = run.measurements.values.find(name);
    if (run.exit_code != 0 || found == run.measurements.values.end())
      throw kit::KitError("threshold sweep of flavour " + flavour.code + " gave no " + name + " (" + run.log_path + ")");
    return std::abs(found->second);
  };
  FlavourThreshold result;
  result.nmos = value("m_vtn");
  result.pmos = value("m_vtp");
  return result;
}

TypicalResult characterise_typical(const kit::Kit& kit, const kit::Cell& cell, const kit::Corner& corner,
                                   const kit::Header& header, const Settings& settings, const Limits& limits) {
  TypicalResult result;
  CornerReport& report = result.report;
  report.cell = cell.name;
  report.corner = corner.name;
  Run run(kit, cell, corner, header, settings, limits, report);
  if (!run.unbuilt().empty()) {
    for (const auto& group : run.unbuilt())
      report.failures.push_back("not built: " + group + ", whose related pin is an output");
    return result;
  }

  // AXES
  std::vector<double> slews, loads;
  for (const auto& output : run.outputs()) {
    for (const auto& group : cell.pin(output).timing) {
      if (slews.empty()) {
        slews = group.slew_index;
        loads = group.load_index;
      } else if (group.slew_index != slews || group.load_index != loads) {
        throw kit::KitError(cell.name + ": timing groups with different index grids are not handled yet");
      }
    }
  }
  double time_unit = header.seconds_per_time_unit, load_unit = header.farads_per_load_unit;
  auto slew_s = [&](size_t i) { return slews[i] * time_unit; };
  auto load_f = [&](size_t j) { return loads[j] * load_unit; };

  // SCOUT
  // The four corners of the grid size every window by bilinear interpolation of their response
  // times; the windows double until each corner edge settles.
  const std::vector<size_t> corner_rows = {0, slews.size() - 1}, corner_columns = {0, loads.size() - 1};
  model::Table response({slew_s(0), slew_s(slews.size() - 1)}, {load_f(0), load_f(loads.size() - 1)});
  double scout_window = 2 * (run.ramp(slew_s(slews.size() - 1)) + 50e-12);
  bool settled = false;
  int doubling = 0;
  for (; doubling <= limits.window_doublings && !settled; ++doubling, scout_window *= 2) {
    std::vector<Spec> specs;
    for (size_t a = 0; a < 2; ++a)
      for (size_t b = 0; b < 2; ++b)
        for (size_t k = 0; k < run.outputs().size(); ++k)
          specs.push_back({"sc" + std::to_string(doubling) + "r" + std::to_string(a) + "c" + std::to_string(b) + "o" +
                               std::to_string(k),
                           slew_s(corner_rows[a]), load_f(corner_columns[b]), k, scout_window, scout_window / 500, kFirstMethod,
                           false});
    sim::Measurements found = run.session("scout" + std::to_string(doubling), specs, false);
    settled = true;
    for (auto& row : response.values) std::fill(row.begin(), row.end(), 0.0);
    size_t index = 0;
    for (size_t a = 0; a < 2; ++a)
      for (size_t b = 0; b < 2; ++b)
        for (size_t k = 0; k < run.outputs().size(); ++k)
          for (const auto& edge : run.read(specs[index++], found)) {
            if (!edge.ok) settled = false;
            response.values[a][b] = std::max(response.values[a][b], std::abs(edge.delay) + edge.slew);
          }
  }
  if (!settled) {
    report.failures.push_back("scout: no window up to " + std::to_string(limits.window_doublings) +
                              " doublings settles every edge (" +
                              run.deck_path("scout" + std::to_string(doubling - 1)) + ")");
    return result;
  }
  auto window_for = [&](double slew, double load) {
    return 2 * (run.ramp(slew) + 2 * std::max(response.at(slew, load), 10e-12));
  };

  // Every edge of the trial within a tenth of the arc bound (5 % or 2 ps) of the base run.
  auto agrees = [&](const std::vector<EdgeResult>& base, const std::vector<EdgeResult>& trial) {
    auto tolerance = [&](double value) { return limits.step_tolerance_share * std::max(2e-12, 0.05 * std::abs(value)); };
    for (size_t e = 0; e < base.size(); ++e)
      if (!base[e].ok || !trial[e].ok || std::abs(trial[e].delay - base[e].delay) > tolerance(base[e].delay) ||
          std::abs(trial[e].slew - base[e].slew) > tolerance(base[e].slew))
        return false;
    return true;
  };

  // TIMESTEP RULE
  // The coarsest step whose every delay and slew lies within a tenth of the arc bound of a 1 ps run.
  {
    size_t i = slews.size() / 2, j = loads.size() / 2;
    const std::vector<double> steps = {1e-12, 2e-12, 5e-12, 10e-12, 20e-12, 50e-12, 100e-12, 200e-12, 500e-12, 1e-9, 2e-9};
    std::vector<Spec> specs;
    double point_window = window_for(slew_s(i), load_f(j));
    for (size_t s = 0; s < steps.size() && steps[s] <= point_window / 20; ++s)
      for (size_t k = 0; k < run.outputs().size(); ++k)
        specs.push_back({"ts" + std::to_string(s) + "o" + std::to_string(k), slew_s(i), load_f(j), k, point_window,
                         steps[s], kFirstMethod, false, kRuleEdges});
    sim::Measurements found = run.session("timestep", specs, false);
    size_t outputs = run.outputs().size();
    std::vector<std::vector<EdgeResult>> reference;
    for (size_t k = 0; k < outputs; ++k) {
      reference.push_back(run.read(specs[k], found));
      if (!all_ok(reference.back())) {
        report.failures.push_back("timestep: the 1 ps reference run failed (" + run.deck_path("timestep") + ")");
        return result;
      }
    }
    report.max_step = steps[0];
    for (size_t s = 1; s * outputs < specs.size(); ++s) {
      bool within = true;
      for (size_t k = 0; k < outputs; ++k)
        if (!agrees(reference[k], run.read(specs[s * outputs + k], found))) within = false;
      if (!within) break;
      report.max_step = steps[s];
    }
  }

  // STEP SCALING
  // Every point takes the rule's step scaled by its response time against the rule's point.
  // Faster points go down to a sixteenth (not below 0.5 ps), because the rule's step at the middle
  // point gave NOR2xp33 at SS a 10 % slew error at 30 ps and 0.54 fF. Slower points go up to a cap,
  // which halves until the slowest point agrees with a run at the rule's own step.
  double reference_response = response.at(slew_s(slews.size() / 2), load_f(loads.size() / 2));
  double cap = reference_response > 0 ? limits.step_scale_cap : 1.0;
  auto step_for = [&](double slew, double load) {
    double ratio = reference_response > 0 ? response.at(slew, load) / reference_response : 1.0;
    double step = report.max_step * std::clamp(ratio, 1.0 / limits.step_scale_cap, cap);
    return std::max(step, std::min(report.max_step, limits.smallest_step));
  };
  for (int halving = 0;; ++halving) {
    size_t i = slews.size() - 1, j = loads.size() - 1;
    if (step_for(slew_s(i), load_f(j)) <= report.max_step * (1 + 1e-9)) break;  // no point runs coarser
    std::vector<Spec> specs;
    for (size_t k = 0; k < run.outputs().size(); ++k) {
      specs.push_back({"vb" + std::to_string(halving) + "o" + std::to_string(k), slew_s(i), load_f(j), k,
                       window_for(slew_s(i), load_f(j)), report.max_step, kFirstMethod, false, kRuleEdges});
      specs.push_back({"vs" + std::to_string(halving) + "o" + std::to_string(k), slew_s(i), load_f(j), k,
                       window_for(slew_s(i), load_f(j)), step_for(slew_s(i), load_f(j)), kFirstMethod, false, kRuleEdges});
    }
    sim::Measurements found = run.session("stepscale" + std::to_string(halving), specs, false);
    bool within = true;
    for (size_t n = 0; n < specs.size(); n += 2)
      if (!agrees(run.read(specs[n], found), run.read(specs[n + 1], found))) within = false;
    if (within) break;
    if (halving >= limits.step_scale_halvings) {
      cap = 1;
      break;
    }
    cap /= 2;
  }
  report.step_scale_cap = cap;

  // GRID RUN
  size_t charge_row = 0;
  for (size_t i = 1; i < slews.size(); ++i)
    if (std::abs(slews[i] * time_unit - 20e-12) < std::abs(slews[charge_row] * time_unit - 20e-12)) charge_row = i;

  std::map<std::string, std::vector<EdgeResult>> results;
  auto run_rows = [&](size_t first_row, const std::string& name, bool leakage, sim::Measurements* leak_found) {
    std::vector<Spec> pending;
    for (size_t i = first_row; i < slews.size(); ++i)
      for (size_t j = 0; j < loads.size(); ++j)
        for (size_t k = 0; k < run.outputs().size(); ++k)
          pending.push_back({point_tag(i, j, k), slew_s(i), load_f(j), k, window_for(slew_s(i), load_f(j)),
                             step_for(slew_s(i), load_f(j)), kFirstMethod,
                             i == charge_row && j == 0});
    for (int rung = 0; rung <= limits.retry_rungs && !pending.empty(); ++rung) {
      std::string session_name = name + (rung ? "_retry" + std::to_string(rung) : "");
      // RETRY LADDER
      // A looser absolute current tolerance with twice the window, then half the step. The
      // tolerance clears the "timestep too small" stops that FAx1's gate nodes hit at 1e-12 A.
      for (auto& spec : pending) {
        if (rung == 1) {
          spec.method = "gear abstol=1e-10 chgtol=1e-16";
          spec.window *= 2;
        }
        if (rung == 2) spec.max_step /= 2;
      }
      sim::Measurements found = run.session(session_name, pending, leakage && rung == 0);
      if (leakage && rung == 0 && leak_found) *leak_found = found;
      std::vector<Spec> failed;
      for (const auto& spec : pending) {
        std::vector<EdgeResult> edges = run.read(spec, found);
        results[spec.tag] = edges;
        if (!all_ok(edges)) failed.push_back(spec);
      }
      pending = failed;
    }
    for (const auto& spec : pending) {
      const std::vector<EdgeResult>& edges = results[spec.tag];
      size_t first = run.span(spec.output).first;
      for (size_t e = 0; e < edges.size(); ++e)
        if (!edges[e].ok)
          report.failures.push_back("slew " + ps(spec.slew) + " load " + sim::ff(spec.load) + ": " +
                                    sim::describe(run.edges()[first + e]) + ": " + edges[e].problem + " (" +
                                    run.deck_path(name + "_retry" + std::to_string(limits.retry_rungs)) + ")");
    }
  };
  sim::Measurements leak_found;
  run_rows(0, "grid", true, &leak_found);

  // SLEW EXTENSION
  // Where the output slews outgrow the kit axis (below nominal supply, and at the heavy loads of
  // the small cells at every corner), doubling points are added until the axis covers the largest
  // output slew, checked again after each new row.
  {
    int added = 0;
    for (;;) {
      double largest = 0;
      for (const auto& [tag, edges] : results)
        for (const auto& edge : edges)
          if (edge.ok) largest = std::max(largest, edge.slew / time_unit);
      std::vector<double> points;
      try {
        points = slew_extension(slews.back(), largest, limits.slew_extensions - added);
      } catch (const std::exception& error) {
        report.failures.push_back(std::string("slew axis: ") + error.what());
        break;
      }
      if (points.empty()) break;
      size_t first_new = slews.size();
      slews.insert(slews.end(), points.begin(), points.end());
      run_rows(first_new, "extend" + std::to_string(added), false, nullptr);
      added += static_cast<int>(points.size());
    }
  }
  report.slew_axis = slews;
  if (!report.failures.empty()) return result;

  // ASSEMBLE
  liberty::CellData& data = result.cell;
  data.name = cell.name;
  data.area = cell.area;
  std::map<std::string, std::vector<double>> rise_charge, fall_charge;
  for (size_t k = 0; k < run.outputs().size(); ++k) {
    auto [first, last] = run.span(k);
    const std::vector<EdgeResult>& charged = results.at(point_tag(charge_row, 0, k));
    for (size_t e = first; e < last; ++e) {
      const sim::Edge& edge = run.edges()[e];
      double capacitance = std::abs(charged[e - first].charge) / corner.vdd / load_unit;
      (edge.related_rises ? rise_charge : fall_charge)[edge.related].push_back(capacitance);
    }
  }
  auto mean = [](const std::vector<double>& values) {
    double sum = 0;
    for (double value : values) sum += value;
    return values.empty() ? 0.0 : sum / values.size();
  };
  for (const auto& pin : cell.pins) {
    liberty::PinData out;
    out.name = pin.name;
    out.direction = pin.direction;
    out.function = pin.function;
    if (pin.direction == "input") {
      if (rise_charge[pin.name].empty() || fall_charge[pin.name].empty())
        throw kit::KitError(cell.name + ": input " + pin.name + " drives no timing arc, so it has no capacitance run");
      out.rise_capacitance = mean(rise_charge[pin.name]);
      out.fall_capacitance = mean(fall_charge[pin.name]);
      data.pins.push_back(out);
      continue;
    }
    size_t k = std::find(run.outputs().begin(), run.outputs().end(), pin.name) - run.outputs().begin();
    auto [first, last] = run.span(k);
    out.max_capacitance = loads.back();
    for (size_t group = 0; group < pin.timing.size(); ++group) {
      liberty::TimingData timing;
      timing.group = pin.timing[group];
      for (bool rising : {true, false}) {
        std::vector<size_t> members;
        for (size_t e = first; e < last; ++e)
          if (run.edges()[e].group == group && run.edges()[e].output_rises == rising) members.push_back(e);
        if (members.empty()) continue;
        model::Table delay(slews, loads), transition(slews, loads);
        for (size_t i = 0; i < slews.size(); ++i)
          for (size_t j = 0; j < loads.size(); ++j) {
            const std::vector<EdgeResult>& edges = results.at(point_tag(i, j, k));
            std::vector<double> delays;
            for (size_t e : members) delays.push_back(edges[e - first].delay);
            size_t pick = members[sim::slowest(delays)] - first;
            delay.values[i][j] = edges[pick].delay / time_unit;
            transition.values[i][j] = edges[pick].slew / time_unit;
          }
        if (rising) {
          timing.has_rise = true;
          timing.cell_rise = delay;
          timing.rise_transition = transition;
        } else {
          timing.has_fall = true;
          timing.cell_fall = delay;
          timing.fall_transition = transition;
        }
      }
      if (timing.has_rise || timing.has_fall) out.timing.push_back(timing);
    }
    data.pins.push_back(out);
  }

  // LEAKAGE
  std::vector<std::string> inputs = cell.inputs();
  for (unsigned vector = 0; vector < (1u << inputs.size()); ++vector) {
    auto found = leak_found.values.find("m_leak_" + std::to_string(vector));
    if (found == leak_found.values.end()) {
      report.failures.push_back("leakage vector " + std::to_string(vector) + " has no reading");
      return result;
    }
    if (!leakage_plausible(found->second, limits.leakage_ceiling)) {
      report.failures.push_back("leakage vector " + std::to_string(vector) + " reads " + sim::number(found->second) +
                                " A, past the " + sim::number(limits.leakage_ceiling) + " A ceiling");
      return result;
    }
    std::string when;
    for (size_t i = 0; i < inputs.size(); ++i)
      when += (i ? " * " : "") + std::string(((vector >> i) & 1u) ? "" : "!") + inputs[i];
    data.leakage.push_back({"(" + when + ")", std::abs(found->second) * corner.vdd / header.watts_per_leakage_unit});
  }
  result.complete = true;
  return result;
}

}  // namespace racorr::app
