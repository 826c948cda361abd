#include "app/characterise.h"

#include <algorithm>
#include <cmath>
#include <map>

#include "sim/deck.h"

namespace racorr::app {

using sim::EdgeResult;
using sim::PointSpec;
using sim::ps;

namespace {

// The step rule and its scaling check read the first rise and fall of each sequence only,
// because a 1 ps run through every edge of AOI22xp5 near threshold would take hours.
constexpr size_t kRuleEdges = 2;

}  // namespace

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

TypicalResult characterise_typical(const kit::Kit& kit, const kit::Cell& cell, const kit::Corner& corner,
                                   const kit::Header& header, const Settings& settings, const Limits& limits,
                                   const sim::DeviceSigma* sigma, const MonteCarloSettings* monte_carlo) {
  TypicalResult result;
  CornerReport& report = result.report;
  report.cell = cell.name;
  report.corner = corner.name;
  sim::ArcSession run(kit, cell, corner, header, settings, limits, report);
  size_t sequences = run.sequences().size();
  if (!run.unbuilt().empty()) {
    for (const auto& group : run.unbuilt())
      report.failures.push_back("not built: " + group + ", a timing group related to an output");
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
  double scout_window = 2 * (run.ramp(slew_s(slews.size() - 1)) + limits.scout_margin);
  bool settled = false;
  int doubling = 0;
  for (; doubling <= limits.window_doublings && !settled; ++doubling, scout_window *= 2) {
    std::vector<PointSpec> specs;
    for (size_t a = 0; a < 2; ++a)
      for (size_t b = 0; b < 2; ++b)
        for (size_t k = 0; k < sequences; ++k)
          specs.push_back({"sc" + std::to_string(doubling) + "r" + std::to_string(a) + "c" + std::to_string(b) + "o" +
                               std::to_string(k),
                           slew_s(corner_rows[a]), load_f(corner_columns[b]), k, scout_window,
                           scout_window / limits.scout_steps, sim::kFirstMethod, false});
    sim::Measurements found = run.session("scout" + std::to_string(doubling), specs, false);
    settled = true;
    for (auto& row : response.values) std::fill(row.begin(), row.end(), 0.0);
    for (const auto& spec : specs) {
      size_t a = spec.slew == slew_s(corner_rows[0]) ? 0 : 1, b = spec.load == load_f(corner_columns[0]) ? 0 : 1;
      for (const auto& edge : run.read(spec, found)) {
        if (!edge.ok) settled = false;
        response.values[a][b] = std::max(response.values[a][b], std::abs(edge.delay) + edge.slew);
      }
    }
  }
  if (!settled) {
    report.failures.push_back("scout: no window up to " + std::to_string(limits.window_doublings) +
                              " doublings settles every edge (" +
                              run.deck_path("scout" + std::to_string(doubling - 1)) + ")");
    return result;
  }
  auto window_for = [&](double slew, double load) {
    return 2 * (run.ramp(slew) + 2 * std::max(response.at(slew, load), limits.least_response));
  };

  auto agrees = [&](const std::vector<EdgeResult>& base, const std::vector<EdgeResult>& trial) {
    return sim::steps_agree(base, trial, limits.step_tolerance_share);
  };

  // TIMESTEP RULE
  // The coarsest step whose every delay and slew lies within a tenth of the arc bound of a 1 ps run.
  {
    size_t i = slews.size() / 2, j = loads.size() / 2;
    const std::vector<double> steps = {1e-12, 2e-12, 5e-12, 10e-12, 20e-12, 50e-12, 100e-12, 200e-12, 500e-12, 1e-9, 2e-9};
    std::vector<PointSpec> specs;
    double point_window = window_for(slew_s(i), load_f(j));
    for (size_t s = 0; s < steps.size() && steps[s] <= point_window / limits.rule_steps; ++s)
      for (size_t k = 0; k < sequences; ++k)
        specs.push_back({"ts" + std::to_string(s) + "o" + std::to_string(k), slew_s(i), load_f(j), k, point_window,
                         steps[s], sim::kFirstMethod, false, kRuleEdges});
    sim::Measurements found = run.session("timestep", specs, false);
    std::vector<std::vector<EdgeResult>> reference;
    for (size_t k = 0; k < sequences; ++k) {
      reference.push_back(run.read(specs[k], found));
      if (!sim::all_ok(reference.back())) {
        report.failures.push_back("timestep: the 1 ps reference run failed (" + run.deck_path("timestep") + ")");
        return result;
      }
    }
    report.max_step = steps[0];
    for (size_t s = 1; s * sequences < specs.size(); ++s) {
      bool within = true;
      for (size_t k = 0; k < sequences; ++k)
        if (!agrees(reference[k], run.read(specs[s * sequences + k], found))) within = false;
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
    return sim::scaled_step(report.max_step, ratio, cap, limits);
  };
  for (int halving = 0;; ++halving) {
    size_t i = slews.size() - 1, j = loads.size() - 1;
    if (step_for(slew_s(i), load_f(j)) <= report.max_step * (1 + 1e-9)) break;  // no point runs coarser
    std::vector<PointSpec> specs;
    for (size_t k = 0; k < sequences; ++k) {
      specs.push_back({"vb" + std::to_string(halving) + "o" + std::to_string(k), slew_s(i), load_f(j), k,
                       window_for(slew_s(i), load_f(j)), report.max_step, sim::kFirstMethod, false, kRuleEdges});
      specs.push_back({"vs" + std::to_string(halving) + "o" + std::to_string(k), slew_s(i), load_f(j), k,
                       window_for(slew_s(i), load_f(j)), step_for(slew_s(i), load_f(j)), sim::kFirstMethod, false, kRuleEdges});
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
    if (std::abs(slews[i] * time_unit - limits.charge_slew) < std::abs(slews[charge_row] * time_unit - limits.charge_slew))
      charge_row = i;

  std::map<std::string, std::vector<EdgeResult>> results;
  std::map<std::string, PointSpec> used;
  auto run_rows = [&](size_t first_row, const std::string& name, bool leakage, sim::Measurements* leak_found) {
    std::vector<PointSpec> pending;
    for (size_t i = first_row; i < slews.size(); ++i)
      for (size_t j = 0; j < loads.size(); ++j)
        for (size_t k = 0; k < sequences; ++k)
          pending.push_back({sim::point_tag(i, j, k), slew_s(i), load_f(j), k, window_for(slew_s(i), load_f(j)),
                             step_for(slew_s(i), load_f(j)), sim::kFirstMethod,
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
      std::vector<PointSpec> failed;
      for (const auto& spec : pending) {
        std::vector<EdgeResult> edges = run.read(spec, found);
        results[spec.tag] = edges;
        if (!sim::all_ok(edges))
          failed.push_back(spec);
        else
          used[spec.tag] = spec;
      }
      pending = failed;
    }
    for (const auto& spec : pending) {
      const std::vector<EdgeResult>& edges = results[spec.tag];
      size_t first = run.sequences()[spec.sequence].first;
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
        report.failures.push_back(std::string("slew axis: ") + error.what() + " (library time units, " +
                                  sim::number(time_unit * 1e12) + " ps each)");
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
  for (size_t k = 0; k < sequences; ++k) {
    auto [first, last] = std::make_pair(run.sequences()[k].first, run.sequences()[k].last);
    const std::vector<EdgeResult>& charged = results.at(sim::point_tag(charge_row, 0, k));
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
    size_t output = std::find(run.outputs().begin(), run.outputs().end(), pin.name) - run.outputs().begin();
    out.max_capacitance = loads.back();
    const auto& sequence = run.sequences()[output];
    for (size_t group = 0; group < pin.timing.size(); ++group) {
      liberty::TimingData timing;
      timing.group = pin.timing[group];
      for (bool rising : {true, false}) {
        std::vector<size_t> members;
        for (size_t e = sequence.first; e < sequence.last; ++e)
          if (run.edges()[e].group == group && run.edges()[e].output_rises == rising) members.push_back(e);
        if (members.empty()) continue;
        model::Table delay(slews, loads), transition(slews, loads);
        for (size_t i = 0; i < slews.size(); ++i)
          for (size_t j = 0; j < loads.size(); ++j) {
            const std::vector<EdgeResult>& edges = results.at(sim::point_tag(i, j, output));
            std::vector<double> delays;
            for (size_t e : members) delays.push_back(edges[e - sequence.first].delay);
            size_t pick = members[sim::slowest(delays)] - sequence.first;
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

  // STATISTICAL VIEWS
  if (sigma) {
    GridRun grid{run, cell, corner, header, slews, loads,
                 [&](double slew, double load) { return window_for(slew, load); },
                 [&](double slew, double load) { return step_for(slew, load); },
                 used, results, data};
    result.statistics = characterise_statistics(grid, *sigma, limits, monte_carlo);
  }
  return result;
}

}  // namespace racorr::app
