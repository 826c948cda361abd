#include "app/statistical.h"

#include <algorithm>
#include <cmath>
#include <optional>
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
// Play-back points that also check the mean view: two unseen grid points and two off-grid points,
// one in the last interval of both axes.
const std::vector<std::string> kCheckPoints = {"unseen1", "unseen2", "offgrid1", "offgrid_last"};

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

PointSpec sample_spec(const PointSpec& base, const std::string& cell, const std::vector<kit::Device>& devices,
                      const std::vector<double>& device_sigmas, long long seed, const std::string& path, size_t sample,
                      size_t windows) {
  if (devices.size() != device_sigmas.size()) throw std::invalid_argument("a die needs one sigma a device");
  PointSpec spec = base;
  spec.tag = base.tag + "r" + std::to_string(seed) + "s" + std::to_string(sample);
  spec.charge = false;
  std::vector<double> shifts;
  for (size_t k = 0; k < devices.size(); ++k)
    shifts.push_back(model::device_shift(seed, path, cell, devices[k].name, sample, device_sigmas[k]));
  spec.shifts.assign(windows, shifts);
  return spec;
}

void record_mean_check(ViewSummary& summary, double error, size_t samples) {
  summary.mean_check_least = summary.mean_check_least ? std::min(summary.mean_check_least, samples) : samples;
  summary.mean_check_most = std::max(summary.mean_check_most, samples);
  summary.mean_check_error = std::max(summary.mean_check_error, error);
}

void record_mean_playback(ViewSummary& summary, double error) {
  summary.mean_playback_error = std::max(summary.mean_playback_error, error);
}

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
                                          const sim::Limits& limits, const MonteCarloSettings* monte_carlo) {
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
  std::map<std::string, std::vector<std::vector<EdgeSpread>>> fit_spreads;  // by base tag, [slew][edge]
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
      fit_spreads[base.tag] = spreads[base.tag];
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


  // MEAN VIEW
  // The second-order mean addition of each fit point, spread as a share of T' like the others.
  auto mean_addition = [&](const EdgeSpread& spread) {
    if (!spread.shift.has_spread()) return 0.0;
    double sum = 0;
    for (size_t k = 0; k < device_count; ++k) sum += spread.second[k] * device_sigma[k] * device_sigma[k] / 2;
    return sum;
  };
  std::vector<model::Table> mean_tables(tables.size());
  std::vector<std::string> mean_problem(tables.size());
  std::vector<ViewSummary> mc_summary(tables.size());
  std::ostringstream samples_csv, monte_carlo_csv, histogram_csv, mean_check_csv, mean_playback_csv;
  auto arc_fields = [&](const ArcTable& table) {
    const liberty::TimingData& timing = grid.typical.pins[table.pin].timing[table.timing];
    return csv_text(grid.typical.pins[table.pin].name) + "," + csv_text(timing.group.related_pin) + "," +
           csv_text(timing.group.when) + "," + table.kind;
  };
  if (monte_carlo) {
    for (size_t t = 0; t < tables.size(); ++t) {
      const ArcTable& table = tables[t];
      const liberty::TimingData& timing = grid.typical.pins[table.pin].timing[table.timing];
      const model::Table& typical = table.slew ? (table.rising ? timing.rise_transition : timing.fall_transition)
                                               : (table.rising ? timing.cell_rise : timing.cell_fall);
      std::vector<std::vector<double>> scales(typical.values.size()), shares(rows.size(), std::vector<double>(columns.size()));
      for (size_t i = 0; i < typical.values.size(); ++i)
        for (size_t j = 0; j < typical.values[i].size(); ++j)
          scales[i].push_back(typical.values[i][j] * unit + (table.slew ? 0 : offset(grid.slews[i] * unit)));
      for (size_t a = 0; a < rows.size() && mean_problem[t].empty(); ++a)
        for (size_t b = 0; b < columns.size() && mean_problem[t].empty(); ++b) {
          const FitPoint& point = fits.at({rows[a], columns[b]})[t];
          if (!point.spread.problem.empty())
            mean_problem[t] = point.spread.problem;
          else
            shares[a][b] = mean_addition(point.spread) / point.scale;
        }
      if (!mean_problem[t].empty()) continue;
      try {
        std::vector<std::vector<double>> additions = model::spread_additions(rows, columns, shares, scales);
        mean_tables[t] = typical;
        for (size_t i = 0; i < typical.values.size(); ++i)
          for (size_t j = 0; j < typical.values[i].size(); ++j) mean_tables[t].values[i][j] += additions[i][j] / unit;
      } catch (const model::FitError& error) {
        mean_problem[t] = std::string("additions: ") + error.what();
      }
    }

    // SAMPLES
    // Sample i of a point is failed where any of its transients failed after the ladder.
    auto run_samples = [&](const std::vector<PointSpec>& bases, long long seed, size_t first, size_t last,
                           const std::string& name, std::map<std::string, std::vector<EdgeResult>>& results,
                           std::vector<bool>& sample_failed) {
      std::vector<PointSpec> specs;
      for (size_t i = first; i < last; ++i)
        for (const auto& base : bases)
          specs.push_back(sample_spec(base, grid.cell.name, devices, device_sigma, seed, "X0", i, windows(base.sequence)));
      auto found = runner(name, specs, failed);
      sample_failed.resize(last, false);
      for (const auto& spec : specs) {
        results[spec.tag] = found.at(spec.tag);
        if (failed.count(spec.tag)) sample_failed[std::stoul(spec.tag.substr(spec.tag.rfind('s') + 1))] = true;
      }
    };
    auto die = [&](long long seed, size_t sample) {
      std::vector<double> shifts;
      for (size_t k = 0; k < device_count; ++k)
        shifts.push_back(model::device_shift(seed, "X0", grid.cell.name, devices[k].name, sample, device_sigma[k]));
      return shifts;
    };
    auto failed_count = [](const std::vector<bool>& sample_failed) {
      return static_cast<size_t>(std::count(sample_failed.begin(), sample_failed.end(), true));
    };
    // The statistics of one table over the good samples of a point, with the edge and spread of
    // that point; response is null where the point has no sweep.
    struct TableSamples {
      std::vector<double> values, shifts, variates, responses;
      model::SampleStatistics statistics;
      bool ok = false;
    };
    // Constant surrogate of a table with no spread, whose every sample is its typical value.
    auto table_samples = [&](const std::string& base_tag, size_t edge, bool slew, const EdgeSpread& spread,
                             const model::Surrogate* surrogate, double surrogate_variance, long long seed, size_t count,
                             const std::map<std::string, std::vector<EdgeResult>>& results,
                             const std::vector<bool>& sample_failed) {
      TableSamples samples;
      for (size_t i = 0; i < count; ++i) {
        if (sample_failed[i]) continue;
        std::vector<double> shifts = die(seed, i), standard(device_count);
        double x = 0;
        for (size_t k = 0; k < device_count; ++k) {
          x += spread.shift.weights.empty() ? 0 : spread.shift.weights[k] * shifts[k];
          standard[k] = shifts[k] / device_sigma[k];
        }
        const EdgeResult& edge_result = results.at(base_tag + "r" + std::to_string(seed) + "s" + std::to_string(i))[edge];
        samples.values.push_back(value_of(edge_result, slew));
        samples.shifts.push_back(x);
        samples.variates.push_back(model::quadratic_variate(spread.first, spread.second, device_sigma, shifts));
        samples.responses.push_back(surrogate ? surrogate->at(standard) : 0);
      }
      if (samples.values.size() < 2) return samples;
      samples.statistics = model::sample_statistics(samples.values, samples.variates, samples.responses,
                                                    surrogate ? surrogate_variance : 0);
      samples.ok = true;
      return samples;
    };

    // REFERENCE POINT
    // The sweep of the reference point runs on to -4, +4 and +5 sigma, so that the response that
    // serves the cell sigma follows the tail where a near-threshold delay grows by a factor per sigma.
    std::vector<PointSpec> reference_bases, extension_specs;
    for (size_t k = 0; k < sequences; ++k) reference_bases.push_back(grid.used.at(sim::point_tag(reference_row, reference_column, k)));
    const std::vector<double> extension = {-4, 4, 5};
    const char* const extension_tags[] = {"n4", "p4", "p5"};
    for (const auto& base : reference_bases) directed_specs(base, fit_spreads.at(base.tag), extension, extension_tags, extension_specs);
    auto extended = runner("sweep_reference", extension_specs, failed);
    std::vector<std::optional<model::SweepResponse>> responses(tables.size());
    std::vector<std::vector<double>> response_edges(tables.size());
    for (size_t t = 0; t < tables.size(); ++t) {
      const ArcTable& table = tables[t];
      const FitPoint& reference = fits.at({reference_row, reference_column})[t];
      if (!reference.spread.problem.empty()) continue;
      double ramp_shift = reference.scale - reference.value;
      std::string tag = sim::point_tag(reference_row, reference_column, table.sequence) + (table.slew ? "t" : "d");
      if (!reference.spread.shift.has_spread()) {
        response_edges[t] = model::histogram_edges(nullptr, reference.value, 0);
      } else if (reference.sweep.size() == 7) {
        std::map<double, double> nodes;
        for (size_t v = 0; v < 7; ++v) nodes[v - 3.0] = reference.sweep[v];
        for (size_t v = 0; v < extension.size(); ++v) {
          const EdgeResult& run_edge = extended.at(tag + extension_tags[v])[reference.edge];
          if (run_edge.ok) nodes[extension[v]] = value_of(run_edge, table.slew) + ramp_shift;
        }
        std::vector<double> steps, values;
        for (const auto& [step, value] : nodes) {
          steps.push_back(step);
          values.push_back(value);
        }
        try {
          responses[t].emplace(steps, values, ramp_shift);
        } catch (const std::invalid_argument&) {
          responses[t].reset();
        }
      }
      if (reference.spread.shift.has_spread())
        response_edges[t] = model::histogram_edges(responses[t] ? &*responses[t] : nullptr, reference.value,
                                                   reference.spread.shift.spread);
    }
    // DEVICE SWEEPS
    // Each device alone at -3 to +5 of its own sigma, so that the surrogate of the cell sigma
    // carries a die with one device far out, which the direction's sweep does not.
    const std::vector<double> device_steps = {-3, -2, 2, 3, 4, 5};
    std::vector<PointSpec> device_specs;
    for (const auto& base : reference_bases)
      for (size_t k = 0; k < device_count; ++k)
        for (size_t v = 0; v < device_steps.size(); ++v) {
          PointSpec spec = base;
          spec.tag = base.tag + "k" + std::to_string(k) + "z" + std::to_string(v);
          spec.charge = false;
          spec.shifts.assign(windows(base.sequence), std::vector<double>(device_count, 0.0));
          for (auto& row : spec.shifts) row[k] = device_steps[v] * device_sigma[k];
          device_specs.push_back(spec);
        }
    auto device_swept = runner("device_sweep", device_specs, failed);
    std::vector<std::optional<model::Surrogate>> surrogates(tables.size());
    std::vector<double> surrogate_variance(tables.size(), 0.0);
    for (size_t t = 0; t < tables.size(); ++t) {
      const ArcTable& table = tables[t];
      const FitPoint& reference = fits.at({reference_row, reference_column})[t];
      const EdgeSpread& spread = reference.spread;
      if (!spread.problem.empty() || !spread.shift.has_spread() || !responses[t]) continue;
      double ramp_shift = reference.scale - reference.value;
      std::string tag = sim::point_tag(reference_row, reference_column, table.sequence);
      std::vector<model::SweepResponse> devices_alone;
      std::vector<double> unit;
      try {
        for (size_t k = 0; k < device_count; ++k) {
          // The runs at plus and minus 1 sigma are those of the sensitivities, rebuilt from B_k and D_k.
          double sigma_k = device_sigma[k], half_bend = spread.second[k] * sigma_k * sigma_k / 2;
          std::map<double, double> nodes = {{-1.0, reference.scale - spread.first[k] * sigma_k + half_bend},
                                            {0.0, reference.scale},
                                            {1.0, reference.scale + spread.first[k] * sigma_k + half_bend}};
          for (size_t v = 0; v < device_steps.size(); ++v) {
            const EdgeResult& run_edge = device_swept.at(tag + "k" + std::to_string(k) + "z" + std::to_string(v))[reference.edge];
            if (run_edge.ok) nodes[device_steps[v]] = value_of(run_edge, table.slew) + ramp_shift;
          }
          std::vector<double> steps, values;
          for (const auto& [step, value] : nodes) {
            steps.push_back(step);
            values.push_back(value);
          }
          devices_alone.emplace_back(steps, values, ramp_shift);
          unit.push_back(spread.first[k] * sigma_k / spread.shift.spread);
        }
        surrogates[t].emplace(*responses[t], devices_alone, unit);
        surrogate_variance[t] = surrogates[t]->variance();
      } catch (const std::invalid_argument&) {
        surrogates[t].reset();
      }
    }

    struct Role {
      std::string name;
      long long seed;
    };
    std::vector<Role> roles = {{"reference", monte_carlo->seed}};
    if (monte_carlo->pair) roles.push_back({"pair", monte_carlo->pair_seed});
    samples_csv << "role,seed,sample,pin,related_pin,when,table,value,shift,variate,response\n";
    monte_carlo_csv << "role,seed,pin,related_pin,when,table,samples,failed,typical,plain_mean,plain_sigma,cv_mean,"
                       "cv_mean_error,cv_sigma,model_mean,model_sigma,late\n";
    histogram_csv << "role,seed,pin,related_pin,when,table,bin,low,high,count\n";
    auto number = [&](double seconds) { return liberty::format_value(seconds / unit); };
    for (const Role& role : roles) {
      std::map<std::string, std::vector<EdgeResult>> results;
      std::vector<bool> sample_failed;
      run_samples(reference_bases, role.seed, 0, monte_carlo->samples, "monte_carlo_" + role.name, results, sample_failed);
      size_t bad = failed_count(sample_failed);
      for (size_t t = 0; t < tables.size(); ++t) {
        const ArcTable& table = tables[t];
        const FitPoint& reference = fits.at({reference_row, reference_column})[t];
        ViewSummary& summary = mc_summary[t];
        if (!reference.spread.problem.empty()) continue;
        std::string base_tag = sim::point_tag(reference_row, reference_column, table.sequence);
        TableSamples samples = table_samples(base_tag, reference.edge, table.slew, reference.spread,
                                             surrogates[t] ? &*surrogates[t] : nullptr, surrogate_variance[t], role.seed,
                                             monte_carlo->samples, results, sample_failed);
        if (!samples.ok) continue;
        const model::SampleStatistics& statistics = samples.statistics;
        bool no_spread = !reference.spread.shift.has_spread();
        bool has_cv_sigma = statistics.has_cv_sigma && (no_spread || surrogates[t]);
        double late = reference.value + reference.addition[kLate];
        bool has_late = reference.fitted && reference.side_problem[kLate].empty() && reference.problem.empty();
        if (!reference.spread.shift.has_spread()) {
          late = reference.value;
          has_late = true;
        }
        double model_mean = reference.value + mean_addition(reference.spread);
        if (role.name == "reference") {
          summary.has_samples = true;
          summary.samples = monte_carlo->samples;
          summary.failed = bad;
          summary.plain_mean = statistics.plain_mean / unit;
          summary.plain_sigma = statistics.plain_sigma / unit;
          summary.cv_mean = statistics.cv_mean / unit;
          summary.cv_mean_error = statistics.cv_mean_error / unit;
          summary.has_cv_sigma = has_cv_sigma;
          summary.cv_sigma = has_cv_sigma ? statistics.cv_sigma / unit : 0;
          summary.model_mean = model_mean / unit;
          summary.model_sigma = reference.spread.shift.spread / unit;
          summary.has_late = has_late;
          summary.late = late / unit;
        } else {
          summary.has_pair = true;
          summary.pair_cv_mean = statistics.cv_mean / unit;
          summary.has_pair_cv_sigma = has_cv_sigma;
          summary.pair_cv_sigma = has_cv_sigma ? statistics.cv_sigma / unit : 0;
        }
        std::string head = role.name + "," + std::to_string(role.seed) + ",";
        monte_carlo_csv << head << arc_fields(table) << "," << monte_carlo->samples << "," << bad << ","
                        << number(reference.value) << "," << number(statistics.plain_mean) << ","
                        << number(statistics.plain_sigma) << "," << number(statistics.cv_mean) << ","
                        << number(statistics.cv_mean_error) << "," << (has_cv_sigma ? number(statistics.cv_sigma) : "")
                        << "," << number(model_mean) << "," << number(reference.spread.shift.spread) << ","
                        << (has_late ? number(late) : "") << "\n";
        size_t n = 0;
        for (size_t i = 0; i < monte_carlo->samples; ++i) {
          if (sample_failed[i]) continue;
          samples_csv << head << i << "," << arc_fields(table) << "," << number(samples.values[n]) << ","
                      << liberty::format_value(samples.shifts[n]) << "," << number(samples.variates[n]) << ","
                      << number(samples.responses[n]) << "\n";
          ++n;
        }
        model::Histogram bins = model::histogram(samples.values, response_edges[t]);
        histogram_csv << head << arc_fields(table) << ",below,," << number(bins.edges.front()) << "," << bins.below << "\n";
        for (size_t b = 0; b < bins.counts.size(); ++b)
          histogram_csv << head << arc_fields(table) << "," << b << "," << number(bins.edges[b]) << ","
                        << number(bins.edges[b + 1]) << "," << bins.counts[b] << "\n";
        histogram_csv << head << arc_fields(table) << ",above," << number(bins.edges.back()) << ",," << bins.above << "\n";
      }
      if (role.name == "reference" && !model::failures_within_limit(bad, monte_carlo->samples))
        for (size_t t = 0; t < tables.size(); ++t)
          if (mean_problem[t].empty())
            mean_problem[t] = std::to_string(bad) + " of " + std::to_string(monte_carlo->samples) +
                              " samples at the reference point failed, more than 1 in 200" +
                              runner.problem(reference_bases.front().tag + "r" + std::to_string(role.seed) + "s0");
    }

    // MEAN CHECK
    // A pilot of samples at each check point, then as many as the worst standard error asks for.
    mean_check_csv << "pin,related_pin,when,table,point,slew,load,samples,failed,plain_mean,cv_mean,cv_mean_error\n";
    std::vector<std::vector<std::string>> check_problem(tables.size());
    for (const std::string& point_name : kCheckPoints) {
      size_t p = std::find_if(points.begin(), points.end(), [&](const PlaybackPoint& point) { return point.name == point_name; }) -
                 points.begin();
      std::vector<PointSpec> bases;
      for (size_t k = 0; k < sequences; ++k)
        for (const auto& base : playback_bases)
          if (base.tag == "b" + std::to_string(p) + "o" + std::to_string(k)) bases.push_back(base);
      std::map<std::string, std::vector<EdgeResult>> results;
      std::vector<bool> sample_failed;
      size_t pilot = std::min(monte_carlo->check_pilot, monte_carlo->check_limit);
      run_samples(bases, monte_carlo->check_seed, 0, pilot, "mean_check_" + point_name, results, sample_failed);
      // The edge and spread of each table at this point, from its play-back runs.
      struct CheckTable {
        bool usable = false;
        std::string tag, problem;
        size_t edge = 0;
      };
      std::vector<CheckTable> check(tables.size());
      for (size_t t = 0; t < tables.size(); ++t) {
        const ArcTable& table = tables[t];
        CheckTable& item = check[t];
        item.tag = "b" + std::to_string(p) + "o" + std::to_string(table.sequence);
        const std::vector<EdgeResult>& zero_run = played.at(item.tag);
        for (size_t e : table.members)
          if (!zero_run[e].ok && item.problem.empty()) item.problem = "the run with no shift failed: " + zero_run[e].problem;
        if (!item.problem.empty()) continue;
        item.edge = picked(table, zero_run);
        const EdgeSpread& spread = playback_spreads.at(item.tag)[table.slew][item.edge];
        if (!spread.problem.empty()) {
          item.problem = spread.problem;
          continue;
        }
        item.usable = true;
      }
      auto statistics_of = [&](size_t t, size_t count) {
        const CheckTable& item = check[t];
        const EdgeSpread& spread = playback_spreads.at(item.tag)[tables[t].slew][item.edge];
        return table_samples(item.tag, item.edge, tables[t].slew, spread, nullptr, 0, monte_carlo->check_seed, count,
                             results, sample_failed);
      };
      // The standard error of a heavy tail is itself noisy, so the count is sized again after each
      // round of samples until every table is within its target or the limit is reached.
      size_t count = pilot;
      for (int round = 1; round <= monte_carlo->check_rounds; ++round) {
        std::vector<double> errors, targets;
        for (size_t t = 0; t < tables.size(); ++t) {
          if (!check[t].usable) continue;
          TableSamples samples = statistics_of(t, count);
          if (!samples.ok) continue;
          errors.push_back(samples.statistics.cv_mean_error);
          targets.push_back(std::max(0.05 * std::abs(samples.statistics.cv_mean), 2e-12) / 4);
        }
        size_t wanted = model::sized_count(errors, targets, count, monte_carlo->check_limit);
        if (wanted <= count) break;
        run_samples(bases, monte_carlo->check_seed, count, wanted, "mean_check_" + point_name + "_round" + std::to_string(round),
                    results, sample_failed);
        count = wanted;
      }
      size_t bad = failed_count(sample_failed);
      for (size_t t = 0; t < tables.size(); ++t) {
        const ArcTable& table = tables[t];
        ViewSummary& summary = mc_summary[t];
        std::string where = point_name + " (" + sim::number(points[p].slew) + ", " + sim::number(points[p].load) + ")";
        if (!check[t].usable) {
          check_problem[t].push_back("the mean check at " + where + " has no control variate: " + check[t].problem);
          continue;
        }
        TableSamples samples = statistics_of(t, count);
        if (!samples.ok) {
          check_problem[t].push_back("the mean check at " + where + " has fewer than two good samples");
          continue;
        }
        const model::SampleStatistics& statistics = samples.statistics;
        mean_check_csv << arc_fields(table) << "," << point_name << "," << liberty::format_value(points[p].slew) << ","
                       << liberty::format_value(points[p].load) << "," << count << "," << bad << ","
                       << number(statistics.plain_mean) << "," << number(statistics.cv_mean) << ","
                       << number(statistics.cv_mean_error) << "\n";
        record_mean_check(summary, -1, count);
        double bound = std::max(0.05 * std::abs(statistics.cv_mean), 2e-12);
        if (!model::failures_within_limit(bad, count)) {
          check_problem[t].push_back(std::to_string(bad) + " of " + std::to_string(count) + " mean-check samples at " +
                                     where + " failed, more than 1 in 200");
          continue;
        }
        if (statistics.cv_mean_error > bound / 4) {
          check_problem[t].push_back("the mean check at " + where + " is undecided: its standard error is " +
                                     sim::number(statistics.cv_mean_error / bound) + " of the bound at " +
                                     std::to_string(count) + " samples");
          continue;
        }
        if (mean_tables[t].values.empty()) continue;
        double written = mean_tables[t].at(points[p].slew, points[p].load);
        double error = bound_share(written, statistics.cv_mean / unit, unit);
        record_mean_check(summary, error, count);
        if (error > 1)
          check_problem[t].push_back("mean check at " + where + ": " + sim::number(written) + " against " +
                                     sim::number(statistics.cv_mean / unit) + " (" + sim::number(error) +
                                     " of the bound, " + std::to_string(count) + " samples)");
      }
    }
    // MEAN PLAY-BACK
    // At every play-back point the written mean table against the typical run plus the mean
    // addition of that point's own sensitivities, which judges the spreading between fit points
    // with no seed.
    mean_playback_csv << "pin,related_pin,when,table,point,slew,load,typical,model_mean\n";
    for (size_t t = 0; t < tables.size(); ++t) {
      const ArcTable& table = tables[t];
      for (size_t p = 0; p < points.size(); ++p) {
        std::string tag = "b" + std::to_string(p) + "o" + std::to_string(table.sequence);
        const std::vector<EdgeResult>& zero_run = played.at(tag);
        std::string where = points[p].name + " (" + sim::number(points[p].slew) + ", " + sim::number(points[p].load) + ")";
        bool ok = true;
        for (size_t e : table.members) ok = ok && zero_run[e].ok;
        if (!ok) {
          check_problem[t].push_back("the mean play-back run at " + where + " failed");
          continue;
        }
        size_t edge = picked(table, zero_run);
        const EdgeSpread& spread = playback_spreads.at(tag)[table.slew][edge];
        if (!spread.problem.empty()) {
          check_problem[t].push_back("the mean play-back at " + where + " has no sensitivities: " + spread.problem);
          continue;
        }
        double typical_value = value_of(zero_run[edge], table.slew), model_mean = typical_value + mean_addition(spread);
        mean_playback_csv << arc_fields(table) << "," << points[p].name << "," << liberty::format_value(points[p].slew)
                          << "," << liberty::format_value(points[p].load) << "," << number(typical_value) << ","
                          << number(model_mean) << "\n";
        if (mean_tables[t].values.empty()) continue;
        double written = mean_tables[t].at(points[p].slew, points[p].load);
        double error = bound_share(written, model_mean / unit, unit);
        record_mean_playback(mc_summary[t], error);
        if (error > 1)
          check_problem[t].push_back("mean play-back at " + where + ": " + sim::number(written) + " against " +
                                     sim::number(model_mean / unit) + " (" + sim::number(error) + " of the bound)");
      }
    }
    for (size_t t = 0; t < tables.size(); ++t) {
      if (mean_problem[t].empty() && !check_problem[t].empty()) mean_problem[t] = check_problem[t].front();
      mc_summary[t].mean_problem = mean_problem[t];
    }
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

  if (monte_carlo) {
    result.has_mean = true;
    result.mean = grid.typical;
    for (size_t p = 0; p < result.mean.pins.size(); ++p) {
      std::vector<liberty::TimingData> kept;
      for (size_t g = 0; g < result.mean.pins[p].timing.size(); ++g) {
        liberty::TimingData timing = result.mean.pins[p].timing[g];
        bool whole = true;
        for (size_t t : by_group[{p, g}]) {
          const ArcTable& table = tables[t];
          if (!mean_problem[t].empty()) {
            whole = false;
            result.left_out.push_back("mean: " + table.name + ": " + mean_problem[t]);
            continue;
          }
          model::Table& target = table.slew ? (table.rising ? timing.rise_transition : timing.fall_transition)
                                            : (table.rising ? timing.cell_rise : timing.cell_fall);
          target = mean_tables[t];
        }
        if (whole) kept.push_back(timing);
      }
      result.mean.pins[p].timing = kept;
    }
    result.samples_csv = samples_csv.str();
    result.monte_carlo_csv = monte_carlo_csv.str();
    result.histogram_csv = histogram_csv.str();
    result.mean_check_csv = mean_check_csv.str();
    result.mean_playback_csv = mean_playback_csv.str();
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

    ViewSummary summary = mc_summary[t];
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
