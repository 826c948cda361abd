#include "app/statistical.h"

#include <algorithm>
#include <cmath>
#include <set>
#include <sstream>

#include "sim/deck.h"
#include "sim/stimulus.h"

namespace racorr::app {

using sim::EdgeResult;
using sim::PointSpec;

namespace {

const std::vector<double> kSweep = {-3, -2, -1, 1, 2, 3};
const char* const kSweepTags[] = {"n3", "n2", "n1", "p1", "p2", "p3"};
enum Side { kEarly = 0, kLate = 1 };
const char* const kSideNames[] = {"early", "late"};

struct ArcTable {
  size_t pin = 0, timing = 0, sequence = 0;
  bool rising = true, slew = false;
  std::vector<size_t> members;  // edges of the sequence, counted from its first
  std::string kind, name;
};

// Sensitivities and effective shift of one quantity of one edge at one point.
struct EdgeSpread {
  std::vector<double> first, second;  // B_k and D_k, seconds per volt and per volt squared
  model::EffectiveShift shift;
  std::string problem;  // why the edge has no sensitivities here; empty where it has
};

struct FitPoint {
  std::string problem;  // empty where both sides have a value
  size_t edge = 0;
  double value = 0, scale = 0;  // typical value and T', seconds
  EdgeSpread spread;
  std::vector<double> sweep;    // T' at s = -3 .. +3, seconds
  model::AlphaFit fit;
  bool fitted = false;
  double addition[2] = {0, 0};
  double error[2] = {0, 0};
  std::string side_problem[2];
};

std::string csv_text(const std::string& text) {
  if (text.find_first_of(",\"\n") != std::string::npos) throw std::invalid_argument("'" + text + "' cannot go into a CSV field");
  return text;
}

double value_of(const EdgeResult& edge, bool slew) { return slew ? edge.slew : edge.delay; }

class Runner {
 public:
  Runner(sim::ArcSession& run, const sim::Limits& limits) : run_(run), limits_(limits) {}
  size_t transients() const { return transients_; }
  std::string problem(const std::string& tag) const {
    auto found = problems_.find(tag);
    return found == problems_.end() ? std::string() : ": " + found->second;
  }

  // The specs in one session, failed points again through the ladder of the typical run.
  std::map<std::string, std::vector<EdgeResult>> operator()(const std::string& name, std::vector<PointSpec> pending,
                                                            std::set<std::string>& failed) {
    std::map<std::string, std::string> last_problem;
    std::map<std::string, std::vector<EdgeResult>> results;
    for (int rung = 0; rung <= limits_.retry_rungs && !pending.empty(); ++rung) {
      for (auto& spec : pending) {
        if (rung == 1) {
          spec.method = "gear abstol=1e-10 chgtol=1e-16";
          spec.window *= 2;
        }
        if (rung == 2) spec.max_step /= 2;
      }
      transients_ += pending.size();
      sim::Measurements found = run_.session(name + (rung ? "_retry" + std::to_string(rung) : ""), pending, false);
      std::vector<PointSpec> again;
      for (const auto& spec : pending) {
        results[spec.tag] = run_.read(spec, found);
        if (sim::all_ok(results[spec.tag])) continue;
        again.push_back(spec);
        const auto& edges = results[spec.tag];
        for (size_t e = 0; e < edges.size(); ++e)
          if (!edges[e].ok) {
            last_problem[spec.tag] = "edge " + std::to_string(e) + ": " + edges[e].problem + " (" +
                                     run_.deck_path(name + (rung ? "_retry" + std::to_string(rung) : "")) + ")";
            break;
          }
      }
      pending = again;
    }
    // WINDOW DOUBLINGS
    // A shift of 3 sigma near threshold can slow an edge past twice its typical window, so a run
    // whose output has not settled by the window end doubles its window again, up to the scouts'
    // count of doublings.
    for (int doubling = 2; doubling <= limits_.window_doublings && !pending.empty(); ++doubling) {
      std::vector<PointSpec> unsettled;
      for (auto spec : pending) {
        bool late = false;
        for (const auto& edge : results[spec.tag])
          if (!edge.ok && edge.problem.rfind("output not settled by the window end", 0) == 0) late = true;
        if (!late) continue;
        spec.window *= 2;
        unsettled.push_back(spec);
      }
      if (unsettled.empty()) break;
      std::string session_name = name + "_window" + std::to_string(doubling);
      transients_ += unsettled.size();
      sim::Measurements found = run_.session(session_name, unsettled, false);
      std::vector<PointSpec> again;
      for (const auto& spec : unsettled) {
        results[spec.tag] = run_.read(spec, found);
        if (!sim::all_ok(results[spec.tag])) {
          again.push_back(spec);
          last_problem[spec.tag] = "still failing with " + std::to_string(1 << doubling) + " times the window (" +
                                   run_.deck_path(session_name) + ")";
        }
      }
      std::set<std::string> settled;
      for (const auto& spec : unsettled)
        if (sim::all_ok(results[spec.tag])) settled.insert(spec.tag);
      std::vector<PointSpec> remaining;
      for (const auto& spec : pending)
        if (!settled.count(spec.tag)) remaining.push_back(spec);
      for (auto& spec : remaining)
        for (const auto& doubled : again)
          if (doubled.tag == spec.tag) spec = doubled;
      pending = remaining;
    }
    for (const auto& spec : pending) {
      failed.insert(spec.tag);
      problems_[spec.tag] = last_problem[spec.tag];
    }
    return results;
  }

 private:
  sim::ArcSession& run_;
  const sim::Limits& limits_;
  size_t transients_ = 0;
  std::map<std::string, std::string> problems_;
};

}  // namespace

std::vector<size_t> fit_indices(size_t n) {
  if (n < 3) throw std::invalid_argument("an axis of " + std::to_string(n) + " points has no middle fit point");
  return {0, (n - 1) / 2, n - 1};
}

std::vector<PlaybackPoint> playback_points(const std::vector<double>& slews, const std::vector<double>& loads) {
  if (slews.size() < 7 || loads.size() < 7) throw std::invalid_argument("play-back needs seven points on each axis");
  // The grid points farthest from the fit points: the centres of the four fit cells, and the
  // midpoints of the fit intervals on the middle fit row and column.
  std::vector<size_t> rows = fit_indices(slews.size()), columns = fit_indices(loads.size());
  size_t i1 = (rows[0] + rows[1]) / 2, i2 = (rows[1] + rows[2]) / 2;
  size_t j1 = (columns[0] + columns[1]) / 2, j2 = (columns[1] + columns[2]) / 2;
  size_t n = slews.size(), m = loads.size();
  return {
      {"unseen1", slews[i1], loads[j1]},
      {"unseen2", slews[i2], loads[j2]},
      {"unseen3", slews[i1], loads[j2]},
      {"unseen4", slews[i2], loads[j1]},
      {"unseen5", slews[i1], loads[columns[1]]},
      {"unseen6", slews[i2], loads[columns[1]]},
      {"unseen7", slews[rows[1]], loads[j1]},
      {"unseen8", slews[rows[1]], loads[j2]},
      {"offgrid1", 0.5 * (slews[i1] + slews[i1 + 1]), 0.5 * (loads[j1] + loads[j1 + 1])},
      {"offgrid_last", 0.5 * (slews[n - 2] + slews[n - 1]), 0.5 * (loads[m - 2] + loads[m - 1])},
      {"next_to_corner", slews[n - 1], loads[1]},
  };
}

double bound_share(double written, double run, double seconds_per_unit) {
  return std::abs(written - run) / std::max(0.05 * std::abs(run), 2e-12 / seconds_per_unit);
}

std::vector<std::string> model_attribute_names() {
  std::vector<std::string> names;
  for (const char* kind : {"cell_rise", "rise_transition", "cell_fall", "fall_transition"})
    for (const char* parameter : {"t0", "a", "mu", "sigma"})
      names.push_back(std::string("racorr_") + kind + "_" + parameter);
  return names;
}

StatisticalResult characterise_statistics(const GridRun& grid, const sim::DeviceSigma& sigma,
                                          const sim::Limits& limits) {
  StatisticalResult result;
  sim::ArcSession& run = grid.run;
  const double unit = grid.header.seconds_per_time_unit, load_unit = grid.header.farads_per_load_unit;
  const double vdd = grid.corner.vdd;
  const auto& devices = run.devices();
  const size_t device_count = devices.size(), sequences = run.sequences().size();
  std::vector<double> device_sigma;
  for (const auto& device : devices) device_sigma.push_back(sigma.of(device.polarity, device.fins));
  auto offset = [&](double slew_seconds) { return run.ramp(slew_seconds) * grid.header.input_threshold_rise / 100.0; };
  auto windows = [&](size_t sequence) { return run.sequences()[sequence].last - run.sequences()[sequence].first; };
  Runner runner(run, limits);
  size_t reference_row = 0, reference_column = 0;

  // ARC TABLES
  std::vector<ArcTable> tables;
  for (size_t p = 0; p < grid.typical.pins.size(); ++p) {
    const liberty::PinData& pin = grid.typical.pins[p];
    if (pin.timing.empty()) continue;
    size_t output = std::find(run.outputs().begin(), run.outputs().end(), pin.name) - run.outputs().begin();
    const auto& groups = grid.cell.pin(pin.name).timing;
    const auto& sequence = run.sequences()[output];
    for (size_t t = 0; t < pin.timing.size(); ++t) {
      const kit::TimingGroup& written = pin.timing[t].group;
      size_t g = 0;
      while (g < groups.size() && !(groups[g].related_pin == written.related_pin && groups[g].when == written.when &&
                                    groups[g].timing_type == written.timing_type))
        ++g;
      if (g == groups.size())
        throw kit::KitError(grid.cell.name + ": the written group of " + pin.name + " from " + written.related_pin +
                            " is not a timing group of the kit cell");
      for (bool rising : {true, false}) {
        ArcTable table;
        table.pin = p;
        table.timing = t;
        table.sequence = output;
        table.rising = rising;
        for (size_t e = sequence.first; e < sequence.last; ++e)
          if (run.edges()[e].group == g && run.edges()[e].output_rises == rising) table.members.push_back(e - sequence.first);
        if (table.members.empty()) continue;
        for (bool slew : {false, true}) {
          table.slew = slew;
          table.kind = slew ? (rising ? "rise_transition" : "fall_transition") : (rising ? "cell_rise" : "cell_fall");
          table.name = pin.name + " " + written.related_pin + (written.when.empty() ? "" : " (" + written.when + ")") +
                       " " + table.kind;
          tables.push_back(table);
        }
      }
    }
  }
  auto picked = [&](const ArcTable& table, const std::vector<EdgeResult>& edges) {
    std::vector<double> delays;
    for (size_t e : table.members) delays.push_back(edges[e].delay);
    return table.members[sim::slowest(delays)];
  };

  // SENSITIVITIES
  // Each device at plus and minus its sigma in every window, so one transient gives B_k and D_k
  // of every edge.
  auto sensitivity_specs = [&](const PointSpec& base, std::vector<PointSpec>& specs) {
    for (size_t k = 0; k < device_count; ++k)
      for (int sign : {1, -1}) {
        PointSpec spec = base;
        spec.tag = base.tag + "k" + std::to_string(k) + (sign > 0 ? "p" : "m");
        spec.charge = false;
        spec.shifts.assign(windows(base.sequence), std::vector<double>(device_count, 0.0));
        for (auto& row : spec.shifts) row[k] = sign * device_sigma[k];
        specs.push_back(spec);
      }
  };
  // An edge that failed in one run keeps the other edges of that transient, because each edge
  // has its own window and its own settling checks.
  auto spreads_of = [&](const PointSpec& base, const std::vector<EdgeResult>& centre,
                        const std::map<std::string, std::vector<EdgeResult>>& found) {
    std::vector<std::vector<EdgeSpread>> spreads(2, std::vector<EdgeSpread>(centre.size()));
    for (int slew = 0; slew < 2; ++slew)
      for (size_t e = 0; e < centre.size(); ++e) {
        EdgeSpread& spread = spreads[slew][e];
        if (!centre[e].ok) spread.problem = "the run with no shift failed" + runner.problem(base.tag);
        for (size_t k = 0; k < device_count && spread.problem.empty(); ++k) {
          for (const char* sign : {"p", "m"}) {
            std::string tag = base.tag + "k" + std::to_string(k) + sign;
            if (!found.at(tag)[e].ok)
              spread.problem = "the run of " + devices[k].name + " at " + (*sign == 'p' ? "+" : "-") +
                               "1 sigma failed: " + found.at(tag)[e].problem;
          }
          if (!spread.problem.empty()) break;
          double plus = value_of(found.at(base.tag + "k" + std::to_string(k) + "p")[e], slew);
          double minus = value_of(found.at(base.tag + "k" + std::to_string(k) + "m")[e], slew);
          double s = device_sigma[k];
          spread.first.push_back((plus - minus) / (2 * s));
          spread.second.push_back((plus - 2 * value_of(centre[e], slew) + minus) / (s * s));
        }
        if (spread.problem.empty()) spread.shift = model::effective_shift(spread.first, device_sigma);
      }
    return spreads;
  };
  auto directed_specs = [&](const PointSpec& base, const std::vector<std::vector<EdgeSpread>>& spreads,
                            const std::vector<double>& values, const char* const* tags,
                            std::vector<PointSpec>& specs) {
    for (int slew = 0; slew < 2; ++slew)
      for (size_t v = 0; v < values.size(); ++v) {
        PointSpec spec = base;
        spec.tag = base.tag + (slew ? "t" : "d") + tags[v];
        spec.charge = false;
        for (const auto& spread : spreads[slew])
          spec.shifts.push_back(spread.problem.empty() ? spread.shift.direction(values[v], device_sigma, spread.first)
                                                       : std::vector<double>(device_count, 0.0));
        specs.push_back(spec);
      }
  };

  // FIT POINTS
  // Sensitivities and the sweep at each new grid point, then the fit of every table there.
  using GridPoint = std::pair<size_t, size_t>;
  std::map<GridPoint, std::vector<FitPoint>> fits;
  std::set<std::string> failed;
  auto fit_at = [&](const std::vector<GridPoint>& points, const std::string& suffix) {
    std::vector<PointSpec> bases, specs;
    for (const auto& [i, j] : points)
      for (size_t k = 0; k < sequences; ++k) bases.push_back(grid.used.at(sim::point_tag(i, j, k)));
    for (const auto& base : bases) sensitivity_specs(base, specs);
    auto found = runner("sensitivity" + suffix, specs, failed);
    std::map<std::string, std::vector<std::vector<EdgeSpread>>> spreads;
    specs.clear();
    for (const auto& base : bases) {
      spreads[base.tag] = spreads_of(base, grid.results.at(base.tag), found);
      directed_specs(base, spreads[base.tag], kSweep, kSweepTags, specs);
    }
    auto swept = runner("sweep" + suffix, specs, failed);

    for (const auto& [i, j] : points) {
      std::vector<FitPoint>& at = fits[{i, j}];
      at.assign(tables.size(), FitPoint{});
      for (size_t t = 0; t < tables.size(); ++t) {
        const ArcTable& table = tables[t];
        FitPoint& point = at[t];
        std::string tag = sim::point_tag(i, j, table.sequence);
        const std::vector<EdgeResult>& centre = grid.results.at(tag);
        point.edge = picked(table, centre);
        double shift = table.slew ? 0 : offset(grid.slews[i] * unit);
        point.value = value_of(centre[point.edge], table.slew);
        point.scale = point.value + shift;
        point.spread = spreads.at(tag)[table.slew][point.edge];
        if (!point.spread.problem.empty()) {
          point.problem = point.spread.problem;
          continue;
        }
        if (!point.spread.shift.has_spread()) continue;
        std::vector<double> shifts, values, bounds;
        for (size_t v = 0; v < kSweep.size(); ++v) {
          std::string run_tag = tag + (table.slew ? "t" : "d") + kSweepTags[v];
          const EdgeResult& run_edge = swept.at(run_tag)[point.edge];
          if (!run_edge.ok) {
            point.problem = "the sweep run at s = " + sim::number(kSweep[v]) + " failed: " + run_edge.problem;
            break;
          }
          if (v == 3) {
            shifts.push_back(0);
            values.push_back(point.scale);
          }
          shifts.push_back(kSweep[v] * point.spread.shift.sigma);
          values.push_back(value_of(swept.at(run_tag)[point.edge], table.slew) + shift);
        }
        if (!point.problem.empty()) continue;
        point.sweep = values;
        for (double value : values) bounds.push_back(std::max(0.05 * std::abs(value - shift), 2e-12));
        try {
          point.fit = model::fit_alpha_anchored(shifts, values, bounds);
          point.fitted = true;
        } catch (const model::FitError& error) {
          point.problem = std::string("fit: ") + error.what();
          continue;
        }
        if (!(point.fit.slope > 0)) {
          point.problem = "the sweep does not rise with the shift (slope " + sim::number(point.fit.slope / unit) + " per volt)";
          continue;
        }
        for (int side : {kEarly, kLate}) {
          double s = side == kLate ? 3 : -3;
          try {
            point.addition[side] = point.fit.at(s * point.spread.shift.sigma) - point.fit.delay;
          } catch (const model::FitError&) {
            point.side_problem[side] = "no finite " + std::string(side == kLate ? "+" : "-") + "3 sigma point (Vgs - mu = " +
                                       sim::number(1 / point.fit.bend) + " V, 3 sigma = " +
                                       sim::number(3 * point.spread.shift.sigma) + " V)";
            continue;
          }
          // The fit point is judged against its own runs at s = -3 and +3.
          double own_run = values[side == kLate ? 6 : 0];
          point.error[side] = model::side_error(point.fit, point.spread.shift.sigma, s, own_run, shift);
          if (point.error[side] > 1)
            point.side_problem[side] = "fit point at " + sim::number(grid.slews[i]) + ", " + sim::number(grid.loads[j]) +
                                       " misses its own " + std::string(side == kLate ? "+" : "-") + "3 sigma run: " +
                                       sim::number((point.value + point.addition[side]) / unit) + " against " +
                                       sim::number((own_run - shift) / unit) + " (" + sim::number(point.error[side]) +
                                       " of the bound)";
        }
      }
    }
  };

  // VIEWS
  // Each side of a table from the fit points of the rows and columns given, or the reason it has
  // none.
  std::vector<std::vector<std::string>> table_problem(tables.size(), std::vector<std::string>(2));
  std::vector<std::vector<model::Table>> view_tables(tables.size(), std::vector<model::Table>(2));
  auto build_view = [&](size_t t, const std::vector<size_t>& rows, const std::vector<size_t>& columns) {
    {
      const ArcTable& table = tables[t];
      const liberty::TimingData& timing = grid.typical.pins[table.pin].timing[table.timing];
      const model::Table& typical = table.slew ? (table.rising ? timing.rise_transition : timing.fall_transition)
                                               : (table.rising ? timing.cell_rise : timing.cell_fall);
      std::vector<std::vector<double>> scales(typical.values.size());
      for (size_t i = 0; i < typical.values.size(); ++i)
        for (size_t j = 0; j < typical.values[i].size(); ++j)
          scales[i].push_back(typical.values[i][j] * unit + (table.slew ? 0 : offset(grid.slews[i] * unit)));
      for (int side : {kEarly, kLate}) {
        std::vector<std::vector<double>> shares(rows.size(), std::vector<double>(columns.size()));
        std::string& problem = table_problem[t][side];
        problem.clear();
        view_tables[t][side] = model::Table();
        for (size_t a = 0; a < rows.size() && problem.empty(); ++a)
          for (size_t b = 0; b < columns.size() && problem.empty(); ++b) {
            const FitPoint& point = fits.at({rows[a], columns[b]})[t];
            if (!point.problem.empty())
              problem = point.problem;
            else if (!point.side_problem[side].empty())
              problem = point.side_problem[side];
            else
              shares[a][b] = point.addition[side] / point.scale;
          }
        const FitPoint& reference = fits.at({reference_row, reference_column})[t];
        if (problem.empty() && reference.spread.shift.has_spread() && reference.fit.linear())
          problem = "the response at the reference point is linear, so it has no t0, A and mu";
        if (!problem.empty()) continue;
        try {
          std::vector<std::vector<double>> additions = model::spread_additions(rows, columns, shares, scales);
          model::Table view = typical;
          for (size_t i = 0; i < view.values.size(); ++i)
            for (size_t j = 0; j < view.values[i].size(); ++j) view.values[i][j] += additions[i][j] / unit;
          view_tables[t][side] = view;
        } catch (const model::FitError& error) {
          problem = std::string("additions: ") + error.what();
        }
      }
    }
  };

  // PLAY-BACK RUNS
  // At each point its own sensitivities, then plus and minus 3 sigma along its own directions.
  std::vector<PlaybackPoint> points = playback_points(grid.slews, grid.loads);
  std::vector<PointSpec> playback_bases, specs;
  for (size_t p = 0; p < points.size(); ++p)
    for (size_t k = 0; k < sequences; ++k) {
      double slew = points[p].slew * unit, load = points[p].load * load_unit;
      PointSpec base{"b" + std::to_string(p) + "o" + std::to_string(k), slew, load, k, grid.window_for(slew, load),
                     grid.step_for(slew, load), sim::kFirstMethod, false};
      playback_bases.push_back(base);
      specs.push_back(base);
      sensitivity_specs(base, specs);
    }
  auto played = runner("playback_sensitivity", specs, failed);
  specs.clear();
  std::map<std::string, std::vector<std::vector<EdgeSpread>>> playback_spreads;
  const std::vector<double> ends = {-3, 3};
  const char* const end_tags[] = {"n3", "p3"};
  for (const auto& base : playback_bases) {
    playback_spreads[base.tag] = spreads_of(base, played.at(base.tag), played);
    directed_specs(base, playback_spreads[base.tag], ends, end_tags, specs);
  }
  auto ended = runner("playback", specs, failed);

  // The ngspice values of each table at each point, in library units; ok is false where a run failed.
  struct PlaybackValue {
    bool ok = false;
    double zero = 0, run[2] = {0, 0};
    std::string problem;
  };
  std::vector<std::vector<PlaybackValue>> playback(tables.size(), std::vector<PlaybackValue>(points.size()));
  std::ostringstream playback_csv;
  playback_csv << "pin,related_pin,when,table,point,slew,load,minus3,zero,plus3\n";
  for (size_t t = 0; t < tables.size(); ++t) {
    const ArcTable& table = tables[t];
    const liberty::TimingData& timing = grid.typical.pins[table.pin].timing[table.timing];
    for (size_t p = 0; p < points.size(); ++p) {
      std::string tag = "b" + std::to_string(p) + "o" + std::to_string(table.sequence);
      std::string prefix = tag + (table.slew ? "t" : "d");
      PlaybackValue& value = playback[t][p];
      const std::vector<EdgeResult>& zero_run = played.at(tag);
      for (size_t e : table.members)
        if (!zero_run[e].ok && value.problem.empty()) value.problem = ": the run with no shift failed: " + zero_run[e].problem;
      if (!value.problem.empty()) continue;
      size_t edge = picked(table, zero_run);
      const EdgeSpread& spread = playback_spreads.at(tag)[table.slew][edge];
      if (!spread.problem.empty()) value.problem = ": " + spread.problem;
      for (const char* end : {"n3", "p3"})
        if (value.problem.empty() && !ended.at(prefix + end)[edge].ok)
          value.problem = std::string(": the run at ") + (end[0] == 'n' ? "-" : "+") + "3 sigma failed: " +
                          ended.at(prefix + end)[edge].problem;
      if (!value.problem.empty()) continue;
      value.ok = true;
      value.zero = value_of(played.at(tag)[edge], table.slew) / unit;
      value.run[kEarly] = value_of(ended.at(prefix + "n3")[edge], table.slew) / unit;
      value.run[kLate] = value_of(ended.at(prefix + "p3")[edge], table.slew) / unit;
      playback_csv << csv_text(grid.typical.pins[table.pin].name) << "," << csv_text(timing.group.related_pin) << ","
                   << csv_text(timing.group.when) << "," << table.kind << "," << points[p].name << ","
                   << liberty::format_value(points[p].slew) << "," << liberty::format_value(points[p].load) << ","
                   << liberty::format_value(value.run[kEarly]) << "," << liberty::format_value(value.zero) << ","
                   << liberty::format_value(value.run[kLate]) << "\n";
    }
  }
  result.playback_csv = playback_csv.str();

  // JUDGEMENT
  std::vector<std::vector<double>> playback_error(tables.size(), std::vector<double>(2, 0.0));
  auto judge = [&](size_t t) {
    for (int side : {kEarly, kLate}) {
      playback_error[t][side] = 0;
      for (size_t p = 0; p < points.size(); ++p) {
        const PlaybackValue& value = playback[t][p];
        if (!value.ok) {
          if (table_problem[t][side].empty())
            table_problem[t][side] = "a play-back run at " + points[p].name + " failed" + value.problem;
          continue;
        }
        if (view_tables[t][side].values.empty()) continue;
        double written = view_tables[t][side].at(points[p].slew, points[p].load);
        double error = bound_share(written, value.run[side], unit);
        playback_error[t][side] = std::max(playback_error[t][side], error);
        if (error > 1 && table_problem[t][side].empty())
          table_problem[t][side] = "play-back at " + points[p].name + " (" + sim::number(points[p].slew) + ", " +
                                   sim::number(points[p].load) + "): " + sim::number(written) + " against " +
                                   sim::number(value.run[side]) + " (" + sim::number(error) + " of the bound)";
      }
    }
  };
  std::vector<size_t> rows = fit_indices(grid.slews.size()), columns = fit_indices(grid.loads.size());
  reference_row = rows[1];
  reference_column = columns[1];
  auto product = [](const std::vector<size_t>& first_axis, const std::vector<size_t>& second_axis) {
    std::vector<GridPoint> points;
    for (size_t i : first_axis)
      for (size_t j : second_axis) points.push_back({i, j});
    return points;
  };
  fit_at(product(rows, columns), "");
  for (size_t t = 0; t < tables.size(); ++t) {
    build_view(t, rows, columns);
    judge(t);
  }

  result.fit_rows = rows;
  result.fit_columns = columns;
  result.devices = device_count;
  result.transients = runner.transients();

  // ASSEMBLE
  // A timing group with any table missing in a view is left out of that view.
  result.early = grid.typical;
  result.late = grid.typical;
  std::ostringstream model_csv;
  model_csv << "record,pin,related_pin,when,table,slew,load,key,value\n";
  std::map<std::pair<size_t, size_t>, std::vector<size_t>> by_group;
  for (size_t t = 0; t < tables.size(); ++t) by_group[{tables[t].pin, tables[t].timing}].push_back(t);
  for (int side : {kEarly, kLate}) {
    liberty::CellData& view = side == kLate ? result.late : result.early;
    for (size_t p = 0; p < view.pins.size(); ++p) {
      std::vector<liberty::TimingData> kept;
      for (size_t g = 0; g < view.pins[p].timing.size(); ++g) {
        liberty::TimingData timing = view.pins[p].timing[g];
        bool whole = true;
        for (size_t t : by_group[{p, g}]) {
          const ArcTable& table = tables[t];
          if (!table_problem[t][side].empty()) {
            whole = false;
            result.left_out.push_back(std::string(kSideNames[side]) + ": " + table.name + ": " + table_problem[t][side]);
            continue;
          }
          model::Table& target = table.slew ? (table.rising ? timing.rise_transition : timing.fall_transition)
                                            : (table.rising ? timing.cell_rise : timing.cell_fall);
          target = view_tables[t][side];
          const FitPoint& reference = fits.at({reference_row, reference_column})[t];
          std::string prefix = "racorr_" + table.kind + "_";
          if (!reference.spread.shift.has_spread()) {
            timing.attributes.push_back({prefix + "t0", reference.scale / unit});
            timing.attributes.push_back({prefix + "a", 0});
            timing.attributes.push_back({prefix + "mu", 0});
            timing.attributes.push_back({prefix + "sigma", 0});
          } else {
            timing.attributes.push_back({prefix + "t0", reference.fit.t0() / unit});
            timing.attributes.push_back({prefix + "a", reference.fit.a() / unit});
            timing.attributes.push_back({prefix + "mu", reference.fit.mu(vdd)});
            timing.attributes.push_back({prefix + "sigma", reference.spread.shift.sigma});
          }
        }
        if (whole) kept.push_back(timing);
      }
      view.pins[p].timing = kept;
    }
  }

  // MODEL FILE AND SUMMARY
  for (size_t t = 0; t < tables.size(); ++t) {
    const ArcTable& table = tables[t];
    const liberty::TimingData& timing = grid.typical.pins[table.pin].timing[table.timing];
    std::string head = csv_text(grid.typical.pins[table.pin].name) + "," + csv_text(timing.group.related_pin) + "," +
                       csv_text(timing.group.when) + "," + table.kind + ",";
    for (size_t a = 0; a < rows.size(); ++a)
      for (size_t b = 0; b < columns.size(); ++b) {
        const FitPoint& point = fits.at({rows[a], columns[b]})[t];
        std::string where = head + liberty::format_value(grid.slews[rows[a]]) + "," +
                            liberty::format_value(grid.loads[columns[b]]) + ",";
        auto row = [&](const std::string& record, const std::string& key, double value) {
          model_csv << record << "," << where << key << "," << liberty::format_value(value) << "\n";
        };
        row("fit", "typical", point.value / unit);
        row("fit", "ramp_delay", point.scale / unit);
        if (!point.problem.empty() && point.spread.first.empty()) continue;
        for (size_t k = 0; k < device_count; ++k) {
          row("sensitivity", devices[k].name + "_b", point.spread.first[k] / unit);
          row("sensitivity", devices[k].name + "_d", point.spread.second[k] / unit);
          row("sensitivity", devices[k].name + "_weight", point.spread.shift.weights[k]);
        }
        row("fit", "sigma", point.spread.shift.sigma);
        for (size_t v = 0; v < point.sweep.size(); ++v)
          row("sweep", "s" + sim::number(v < 3 ? kSweep[v] : v == 3 ? 0 : kSweep[v - 1]), point.sweep[v] / unit);
        if (!point.fitted) continue;
        row("fit", "delay", point.fit.delay / unit);
        row("fit", "slope", point.fit.slope / unit);
        row("fit", "bend", point.fit.bend);
        row("fit", "residual", point.fit.residual / unit);
        if (!point.fit.linear()) {
          row("fit", "t0", point.fit.t0() / unit);
          row("fit", "a", point.fit.a() / unit);
          row("fit", "mu", point.fit.mu(vdd));
          row("fit", "headroom", 1 / point.fit.bend - 3 * point.spread.shift.sigma);
        }
        for (int side : {kEarly, kLate}) {
          row("fit", std::string(kSideNames[side]) + "_addition", point.addition[side] / unit);
          row("fit", std::string(kSideNames[side]) + "_error", point.error[side]);
        }
        // The closed-form distribution at the reference point, 64 points from -3 to +3 sigma.
        if (rows[a] == reference_row && columns[b] == reference_column && point.side_problem[kEarly].empty() && point.side_problem[kLate].empty()) {
          double sigma_x = point.spread.shift.sigma;
          double low = point.fit.at(-3 * sigma_x), high = point.fit.at(3 * sigma_x);
          double ramp_shift = point.scale - point.value;
          for (int n = 0; n < 64; ++n) {
            double delay = low + (high - low) * n / 63.0;
            std::string key = liberty::format_value((delay - ramp_shift) / unit);
            row("pdf", key, model::delay_pdf(point.fit, sigma_x, 0, delay) * unit);
            row("cdf", key, model::delay_cdf(point.fit, sigma_x, 0, delay));
          }
        }
      }

    ViewSummary summary;
    summary.arc = table.name;
    const FitPoint& reference = fits.at({reference_row, reference_column})[t];
    summary.has_spread = reference.spread.shift.has_spread();
    if (reference.fitted && !reference.fit.linear()) {
      summary.t0 = reference.fit.t0() / unit;
      summary.a = reference.fit.a() / unit;
      summary.mu = reference.fit.mu(vdd);
      summary.sigma = reference.spread.shift.sigma;
      summary.headroom = vdd - summary.mu - 3 * summary.sigma;
    }
    for (int side : {kEarly, kLate}) {
      for (size_t i : rows)
        for (size_t j : columns)
          summary.fit_error[side] = std::max(summary.fit_error[side], fits.at({i, j})[t].error[side]);
      summary.playback_error[side] = playback_error[t][side];
      summary.problem[side] = table_problem[t][side];
    }
    result.summaries.push_back(summary);
  }
  result.model_csv = model_csv.str();
  result.complete = true;
  return result;
}

}  // namespace racorr::app
