#include <algorithm>
#include <cmath>
#include <sstream>

#include "app/statistical_steps.h"
#include "sim/deck.h"

namespace racorr::app {

const std::vector<std::string> kPlaybackPointNames = {"mid_reference",  "mid_last",      "mid_slow_light",
                                                      "next_to_corner", "offgrid_inner", "offgrid_last"};
const std::vector<std::string> kMeanCheckPointNames = {"mid_reference", "mid_last", "offgrid_inner", "offgrid_last"};

std::vector<PlaybackPoint> playback_points(const std::vector<double>& slews, const std::vector<double>& loads) {
  std::vector<size_t> slew_middles = model::midway_indices(slews.size()), load_middles = model::midway_indices(loads.size());
  if (slew_middles.empty() || load_middles.empty())
    throw std::invalid_argument("play-back needs a grid point midway between lattice points on each axis");
  size_t reference_row = model::reference_index(slews.size()), reference_column = model::reference_index(loads.size());
  auto beside = [](const std::vector<size_t>& middles, size_t reference) {
    return std::count(middles.begin(), middles.end(), reference + 1) ? reference + 1 : reference - 1;
  };
  auto inner = [](size_t reference, size_t n) { return reference + 1 < n ? reference : reference - 1; };
  size_t inner_row = inner(reference_row, slews.size()), inner_column = inner(reference_column, loads.size());
  size_t n = slews.size(), m = loads.size();
  auto grid_point = [&](const std::string& name, size_t i, size_t j) {
    return PlaybackPoint{name, slews[i], loads[j], double(i), double(j)};
  };
  std::vector<PlaybackPoint> candidates = {
      grid_point(kPlaybackPointNames[0], beside(slew_middles, reference_row), beside(load_middles, reference_column)),
      grid_point(kPlaybackPointNames[1], slew_middles.back(), load_middles.back()),
      grid_point(kPlaybackPointNames[2], slew_middles.back(), load_middles.front()),
      grid_point(kPlaybackPointNames[3], n - 2, 1),
      {kPlaybackPointNames[4], 0.5 * (slews[inner_row] + slews[inner_row + 1]), 0.5 * (loads[inner_column] + loads[inner_column + 1]),
       inner_row + 0.5, inner_column + 0.5},
      {kPlaybackPointNames[5], 0.5 * (slews[n - 2] + slews[n - 1]), 0.5 * (loads[m - 2] + loads[m - 1]), n - 1.5, m - 1.5},
  };
  std::vector<PlaybackPoint> points;
  for (const auto& point : candidates) {
    bool repeated = false;
    for (const auto& kept : points) repeated = repeated || (kept.row == point.row && kept.column == point.column);
    if (!repeated) points.push_back(point);
  }
  return points;
}

namespace statistical {

std::string playback_tag(size_t point, size_t sequence) {
  return "b" + std::to_string(point) + "o" + std::to_string(sequence);
}

// PLAY-BACK RUNS
// At each point the run with no shift and its own sensitivities, then -3 and +3 sigma along its own
// directions and its own turn.
Playback run_playback(Context& context, const Lattice& lattice) {
  const GridRun& grid = context.grid;
  Playback playback;
  playback.points = playback_points(grid.slews, grid.loads);
  std::vector<PointSpec> specs;
  for (size_t p = 0; p < playback.points.size(); ++p)
    for (size_t k = 0; k < context.sequences; ++k) {
      double slew = playback.points[p].slew * context.unit, load = playback.points[p].load * context.load_unit;
      PointSpec base{playback_tag(p, k), slew, load, k, grid.window_for(slew, load), grid.step_for(slew, load),
                     sim::kFirstMethod, false};
      playback.bases.push_back(base);
      specs.push_back(base);
      add_sensitivity_specs(context, base, specs);
    }
  playback.zero = context.runner("playback_sensitivity", specs, context.failed);

  specs.clear();
  auto& own = playback.own;
  for (const auto& base : playback.bases) {
    Spreads spreads = spreads_of(context, base, playback.zero.at(base.tag), playback.zero);
    for (int slew = 0; slew < 2; ++slew)
      for (const auto& spread : spreads[slew]) own[base.tag][slew].push_back(own_direction(spread, context.device_sigma));
    playback.spreads[base.tag] = spreads;
    add_directed_specs(context, base, own[base.tag], {-3, 3}, specs);
  }
  playback.along = context.runner("playback", specs, context.failed);
  const Runs& ended = playback.along;
  std::vector<TurnPoint> turn_points;
  for (const auto& base : playback.bases) turn_points.push_back({base, own.at(base.tag), playback.spreads.at(base.tag), playback.zero.at(base.tag)});
  playback.turns = run_turns(context, turn_points, ended, "playback_turn");
  const std::map<std::string, Turns>& turns = playback.turns;

  // VALUES AND ANGLES
  std::ostringstream csv;
  csv << "pin,related_pin,when,table,point,slew,load,minus3,zero,plus3,angle\n";
  playback.values.assign(context.tables.size(), std::vector<PlaybackValue>(playback.points.size()));
  for (size_t t = 0; t < context.tables.size(); ++t) {
    const ArcTable& table = context.tables[t];
    for (size_t p = 0; p < playback.points.size(); ++p) {
      const PlaybackPoint& point = playback.points[p];
      std::string tag = playback_tag(p, table.sequence), prefix = tag + (table.slew ? "t" : "d");
      PlaybackValue& value = playback.values[t][p];
      const std::vector<EdgeResult>& zero_run = playback.zero.at(tag);
      for (size_t e : table.members)
        if (!zero_run[e].ok && value.problem.empty()) value.problem = ": the run with no shift failed: " + zero_run[e].problem;
      if (!value.problem.empty()) continue;
      value.edge = context.picked(table, zero_run);
      const Direction& direction = own.at(tag)[table.slew][value.edge];
      if (!direction.problem.empty()) value.problem = ": " + direction.problem;
      for (const char* end : {"n3", "p3"})
        if (value.problem.empty() && !ended.at(prefix + end)[value.edge].ok)
          value.problem = std::string(": the run at ") + (end[0] == 'n' ? "-" : "+") + "3 sigma failed: " +
                          ended.at(prefix + end)[value.edge].problem;
      const EdgeTurn& turn = turns.at(tag)[table.slew][value.edge];
      if (value.problem.empty() && !turn.problem.empty()) value.problem = ": " + turn.problem;
      Direction interpolated = lattice.direction(point.row, point.column, table.sequence, table.slew, value.edge);
      if (value.problem.empty() && !interpolated.problem.empty()) value.problem = ": " + interpolated.problem;
      if (!value.problem.empty()) continue;
      value.ok = true;
      value.zero = value_of(zero_run[value.edge], table.slew) / context.unit;
      value.run[kEarly] = (value_of(ended.at(prefix + "n3")[value.edge], table.slew) + turn.turn[kEarly]) / context.unit;
      value.run[kLate] = (value_of(ended.at(prefix + "p3")[value.edge], table.slew) + turn.turn[kLate]) / context.unit;
      // A zero vector on one side only is a direction lost, reported as a right angle.
      value.angle = direction.spread() != interpolated.spread() ? 90 : model::angle_degrees(direction.unit, interpolated.unit);
      csv << context.arc_fields(table) << "," << point.name << "," << liberty::format_value(point.slew) << ","
          << liberty::format_value(point.load) << "," << liberty::format_value(value.run[kEarly]) << ","
          << liberty::format_value(value.zero) << "," << liberty::format_value(value.run[kLate]) << ","
          << liberty::format_value(value.angle) << "\n";
    }
  }
  playback.csv = csv.str();
  return playback;
}

// JUDGEMENT
// The written early and late tables, read between grid points as static timing reads them,
// against the runs along each point's own direction.
PlaybackJudgement judge_playback(const Context& context, const Playback& playback, ViewTables& views) {
  PlaybackJudgement judgement;
  judgement.error.assign(context.tables.size(), {0, 0});
  judgement.point.assign(context.tables.size(), {"", ""});
  judgement.angle.assign(context.tables.size(), 0);
  for (size_t t = 0; t < context.tables.size(); ++t) {
    for (const auto& value : playback.values[t])
      if (value.ok) judgement.angle[t] = std::max(judgement.angle[t], value.angle);
    for (int side : {kEarly, kLate}) {
      std::string& problem = views.problem[t][side];
      std::vector<double> errors;
      std::vector<size_t> judged;
      for (size_t p = 0; p < playback.points.size(); ++p) {
        const PlaybackValue& value = playback.values[t][p];
        const PlaybackPoint& point = playback.points[p];
        if (!value.ok) {
          if (problem.empty()) problem = "a play-back run at " + point.name + " failed" + value.problem;
          continue;
        }
        if (views.side[t][side].values.empty()) continue;
        errors.push_back(bound_share(views.side[t][side].at(point.slew, point.load), value.run[side], context.unit));
        judged.push_back(p);
      }
      if (errors.empty()) continue;
      size_t worst = worst_index(errors);
      const PlaybackPoint& point = playback.points[judged[worst]];
      judgement.error[t][side] = errors[worst];
      judgement.point[t][side] = point.name;
      if (errors[worst] > 1 && problem.empty())
        problem = "play-back at " + point.name + " (" + sim::number(point.slew) + ", " + sim::number(point.load) +
                  "): " + sim::number(views.side[t][side].at(point.slew, point.load)) + " against " +
                  sim::number(playback.values[t][judged[worst]].run[side]) + " (" + sim::number(errors[worst]) +
                  " of the bound)";
    }
  }
  return judgement;
}

}  // namespace statistical
}  // namespace racorr::app
