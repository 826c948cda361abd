#include <algorithm>
#include <cmath>

#include "app/statistical_steps.h"
#include "sim/deck.h"

namespace racorr::app::statistical {

std::string step_tag(double s) { return (s < 0 ? "n" : "p") + sim::number(std::abs(s)); }

void add_directed_specs(const Context& context, const PointSpec& base, const std::array<std::vector<Direction>, 2>& directions,
                        const std::vector<double>& steps, std::vector<PointSpec>& specs) {
  for (int slew = 0; slew < 2; ++slew)
    for (double s : steps) {
      PointSpec spec = base;
      spec.tag = base.tag + (slew ? "t" : "d") + step_tag(s);
      spec.charge = false;
      spec.shifts.clear();
      for (const auto& direction : directions[slew]) spec.shifts.push_back(direction.shifts(s, context.device_sigma));
      specs.push_back(spec);
    }
}

namespace {

std::array<std::vector<Direction>, 2> directions_at(const Context& context, const Lattice& lattice, size_t i, size_t j,
                                                    size_t sequence) {
  std::array<std::vector<Direction>, 2> directions;
  for (int slew = 0; slew < 2; ++slew)
    for (size_t e = 0; e < context.windows(sequence); ++e)
      directions[slew].push_back(lattice.direction(double(i), double(j), sequence, slew, e));
  return directions;
}

std::string where(const Context& context, size_t i, size_t j) {
  return "(" + sim::number(context.grid.slews[i]) + ", " + sim::number(context.grid.loads[j]) + ")";
}

// TURN AT THE LATTICE POINTS
// Each lattice point's turn goes into a field as a share of its T', so a grid point between lattice
// points takes the spread turn times its own T'.
void turn_lattice(Context& context, Lattice& lattice,
                  const std::map<std::string, std::array<std::vector<Direction>, 2>>& directions, const Runs& along) {
  const GridRun& grid = context.grid;
  std::vector<TurnPoint> points;
  for (size_t i : lattice.rows)
    for (size_t j : lattice.columns)
      for (size_t k = 0; k < context.sequences; ++k) {
        std::string tag = sim::point_tag(i, j, k);
        points.push_back({grid.used.at(tag), directions.at(tag), lattice.spreads.at(tag), grid.results.at(tag)});
      }
  std::map<std::string, Turns> turns = run_turns(context, points, along, "turn");

  lattice.turns.clear();
  lattice.point_turns = turns;
  for (size_t k = 0; k < context.sequences; ++k) {
    std::array<std::vector<model::LatticeField>, 2> quantities;
    for (int slew = 0; slew < 2; ++slew)
      quantities[slew].assign(context.windows(k), model::LatticeField(lattice.rows, lattice.columns, 2));
    lattice.turns.push_back(quantities);
  }
  for (size_t a = 0; a < lattice.rows.size(); ++a)
    for (size_t b = 0; b < lattice.columns.size(); ++b)
      for (size_t k = 0; k < context.sequences; ++k) {
        std::string tag = sim::point_tag(lattice.rows[a], lattice.columns[b], k);
        const std::vector<EdgeResult>& centre = grid.results.at(tag);
        double offset = context.offset(grid.slews[lattice.rows[a]] * context.unit);
        for (int slew = 0; slew < 2; ++slew)
          for (size_t e = 0; e < centre.size(); ++e) {
            const EdgeTurn& turn = turns.at(tag)[slew][e];
            if (!turn.problem.empty()) {
              lattice.turn_problems[{k, size_t(slew), e, lattice.rows[a], lattice.columns[b]}] = turn.problem;
              continue;
            }
            double scale = centre[e].ok ? value_of(centre[e], slew) + (slew ? 0 : offset) : 0;
            if (!(scale > 0)) {
              lattice.turn_problems[{k, size_t(slew), e, lattice.rows[a], lattice.columns[b]}] =
                  "T' of the run with no shift is not positive";
              continue;
            }
            lattice.turns[k][slew][e].set(a, b, {turn.turn[kEarly] / scale, turn.turn[kLate] / scale});
          }
      }
}

}  // namespace

// MODEL OF ONE GRID ENTRY
void model_entry(GridEntry& entry, const std::string& where, double unit) {
  double runs[2] = {entry.along[kEarly] + entry.turn[kEarly], entry.along[kLate] + entry.turn[kLate]};
  try {
    entry.model = model::three_point(runs[kEarly], entry.scale, runs[kLate], entry.direction.sigma);
  } catch (const model::FitError& error) {
    entry.problem[kEarly] = entry.problem[kLate] = std::string("model at ") + where + ": " + error.what();
    return;
  }
  if (entry.model->outside()) {
    entry.addition[kEarly] =
        model::outside_early(entry.along[kEarly], entry.scale, entry.along[kLate], runs[kEarly]) - entry.scale;
    entry.addition[kLate] =
        model::outside_late(entry.along[kEarly], entry.scale, entry.along[kLate], runs[kLate]) - entry.scale;
  } else {
    entry.addition[kEarly] = entry.model->early() - entry.scale;
    entry.addition[kLate] = entry.model->late() - entry.scale;
  }
  // A parabola whose vertex lies near zero shift, or a spread below the sixth digit, can put a
  // written 3-sigma entry on or past typical, which the ordering of the views forbids. The
  // entries are compared as the library prints them.
  auto printed = [&](double seconds) { return std::stod(liberty::format_value(seconds / unit)); };
  double typical = printed(entry.value);
  if (!(printed(entry.value + entry.addition[kEarly]) < typical))
    entry.problem[kEarly] = "the lower 3-sigma point at " + where + " is not below typical as printed (" +
                            (entry.model->outside() ? "parabola, " : "") + "addition " +
                            sim::number(entry.addition[kEarly] / unit) + ")";
  if (!(printed(entry.value + entry.addition[kLate]) > typical))
    entry.problem[kLate] = "the upper 3-sigma point at " + where + " is not above typical as printed (" +
                           (entry.model->outside() ? "parabola, " : "") + "addition " +
                           sim::number(entry.addition[kLate] / unit) + ")";
}

// SHIFTED RUNS
// Four transients a grid point and output: -3 and +3 sigma on the delay and on the slew directions,
// then the turn at the lattice points.
GridModels shifted_runs(Context& context, Lattice& lattice) {
  const GridRun& grid = context.grid;
  std::vector<PointSpec> specs;
  std::map<std::string, std::array<std::vector<Direction>, 2>> directions;
  for (size_t i = 0; i < grid.slews.size(); ++i)
    for (size_t j = 0; j < grid.loads.size(); ++j)
      for (size_t k = 0; k < context.sequences; ++k) {
        const PointSpec& base = grid.used.at(sim::point_tag(i, j, k));
        directions[base.tag] = directions_at(context, lattice, i, j, k);
        add_directed_specs(context, base, directions[base.tag], {-3, 3}, specs);
      }
  Runs found = context.runner("shifted", specs, context.failed);
  turn_lattice(context, lattice, directions, found);

  // MODEL
  GridModels models;
  for (size_t i = 0; i < grid.slews.size(); ++i)
    for (size_t j = 0; j < grid.loads.size(); ++j) {
      std::vector<GridEntry>& entries = models[{i, j}];
      entries.resize(context.tables.size());
      for (size_t t = 0; t < context.tables.size(); ++t) {
        const ArcTable& table = context.tables[t];
        GridEntry& entry = entries[t];
        std::string tag = sim::point_tag(i, j, table.sequence);
        const std::vector<EdgeResult>& centre = grid.results.at(tag);
        entry.edge = context.picked(table, centre);
        entry.value = value_of(centre[entry.edge], table.slew);
        double offset = context.ramp_offset(table, grid.slews[i] * context.unit);
        entry.scale = entry.value + offset;
        entry.direction = directions.at(tag)[table.slew][entry.edge];
        std::string problem = entry.direction.problem;
        if (problem.empty() && !entry.direction.spread()) continue;

        for (int side : {kEarly, kLate}) {
          std::string run_tag = tag + (table.slew ? "t" : "d") + (side == kLate ? "p3" : "n3");
          const EdgeResult& run = found.at(run_tag)[entry.edge];
          if (!run.ok && problem.empty())
            problem = "the run at " + std::string(side == kLate ? "+" : "-") + "3 sigma at " + where(context, i, j) +
                      " failed: " + run.problem;
          entry.along[side] = value_of(run, table.slew) + offset;
        }
        std::string turn_problem;
        auto share = lattice.turn_share(double(i), double(j), table.sequence, table.slew, entry.edge, turn_problem);
        if (problem.empty() && !share) problem = "at " + where(context, i, j) + ": " + turn_problem;
        if (share)
          for (int side : {kEarly, kLate}) entry.turn[side] = (*share)[side] * entry.scale;
        if (!problem.empty()) {
          entry.problem[kEarly] = entry.problem[kLate] = problem;
          continue;
        }
        model_entry(entry, where(context, i, j), context.unit);
      }
    }
  return models;
}

// REFERENCE SWEEP
ReferenceSweep reference_sweep(Context& context, const Lattice& lattice, const GridModels& models) {
  const GridRun& grid = context.grid;
  const size_t i = lattice.reference_row, j = lattice.reference_column;
  const std::vector<double> steps = {-4, -2, -1, 1, 2, 4, 5};
  std::vector<PointSpec> specs;
  for (size_t k = 0; k < context.sequences; ++k)
    add_directed_specs(context, grid.used.at(sim::point_tag(i, j, k)), directions_at(context, lattice, i, j, k), steps,
                       specs);
  Runs found = context.runner("sweep_reference", specs, context.failed);

  ReferenceSweep sweep;
  sweep.nodes.resize(context.tables.size());
  sweep.quality.assign(context.tables.size(), -1);
  const std::vector<GridEntry>& entries = models.at({i, j});
  for (size_t t = 0; t < context.tables.size(); ++t) {
    const ArcTable& table = context.tables[t];
    const GridEntry& entry = entries[t];
    if (!entry.model) continue;
    double offset = entry.scale - entry.value;
    std::map<double, double>& nodes = sweep.nodes[t];
    nodes[-3] = entry.along[kEarly];
    nodes[0] = entry.scale;
    nodes[3] = entry.along[kLate];
    std::string tag = sim::point_tag(i, j, table.sequence) + (table.slew ? "t" : "d");
    for (double s : steps) {
      const EdgeResult& run = found.at(tag + step_tag(s))[entry.edge];
      if (run.ok) nodes[s] = value_of(run, table.slew) + offset;
    }
    std::vector<double> residuals;
    for (double s : {-2.0, -1.0, 1.0, 2.0}) {
      auto node = nodes.find(s);
      if (node == nodes.end()) continue;
      double bound = std::max(0.05 * std::abs(node->second - offset), 2e-12);
      residuals.push_back(std::abs(entry.model->at_sigmas(s) - node->second) / bound);
    }
    if (!residuals.empty()) sweep.quality[t] = residuals[worst_index(residuals)];
  }
  return sweep;
}

}  // namespace racorr::app::statistical
