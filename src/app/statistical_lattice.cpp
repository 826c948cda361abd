#include <algorithm>
#include <cmath>

#include "app/statistical_steps.h"
#include "sim/deck.h"

namespace racorr::app::statistical {

// SENSITIVITY RUNS

void add_sensitivity_specs(const Context& context, const PointSpec& base, std::vector<PointSpec>& specs) {
  for (size_t k = 0; k < context.device_count; ++k)
    for (int sign : {1, -1}) {
      PointSpec spec = base;
      spec.tag = base.tag + "k" + std::to_string(k) + (sign > 0 ? "p" : "m");
      spec.charge = false;
      spec.shifts.assign(context.windows(base.sequence), std::vector<double>(context.device_count, 0.0));
      for (auto& row : spec.shifts) row[k] = sign * context.device_sigma[k];
      specs.push_back(spec);
    }
}

// An edge that failed in one run keeps the other edges of that transient, because each edge has its
// own window and its own settling checks.
Spreads spreads_of(const Context& context, const PointSpec& base, const std::vector<EdgeResult>& centre,
                   const Runs& found) {
  const auto& devices = context.run.devices();
  Spreads spreads(2, std::vector<EdgeSpread>(centre.size()));
  for (int slew = 0; slew < 2; ++slew)
    for (size_t e = 0; e < centre.size(); ++e) {
      EdgeSpread& spread = spreads[slew][e];
      if (!centre[e].ok) spread.problem = "the run with no shift failed" + context.runner.problem(base.tag);
      for (size_t k = 0; k < context.device_count && spread.problem.empty(); ++k) {
        for (const char* sign : {"p", "m"}) {
          const EdgeResult& run = found.at(base.tag + "k" + std::to_string(k) + sign)[e];
          if (!run.ok && spread.problem.empty())
            spread.problem = "the run of " + devices[k].name + " at " + (*sign == 'p' ? "+" : "-") +
                             "1 sigma failed: " + run.problem;
        }
        if (!spread.problem.empty()) break;
        double plus = value_of(found.at(base.tag + "k" + std::to_string(k) + "p")[e], slew);
        double minus = value_of(found.at(base.tag + "k" + std::to_string(k) + "m")[e], slew);
        double s = context.device_sigma[k];
        spread.first.push_back((plus - minus) / (2 * s));
        spread.second.push_back((plus - 2 * value_of(centre[e], slew) + minus) / (s * s));
      }
      if (spread.problem.empty()) spread.shift = model::effective_shift(spread.first, context.device_sigma);
    }
  return spreads;
}

// DIRECTIONS

std::vector<double> Direction::shifts(double s, const std::vector<double>& device_sigma) const {
  std::vector<double> result(device_sigma.size(), 0.0);
  if (!spread()) return result;
  for (size_t k = 0; k < result.size(); ++k) result[k] = s * unit[k] * device_sigma[k];
  return result;
}

Direction own_direction(const EdgeSpread& spread, const std::vector<double>& device_sigma) {
  Direction direction;
  direction.unit.assign(device_sigma.size(), 0.0);
  if (!spread.problem.empty()) {
    direction.problem = spread.problem;
    return direction;
  }
  if (!spread.shift.has_spread()) return direction;
  for (size_t k = 0; k < device_sigma.size(); ++k)
    direction.unit[k] = spread.first[k] * device_sigma[k] / spread.shift.spread;
  direction.sigma = spread.shift.sigma;
  return direction;
}

namespace {

Direction field_direction(const std::vector<std::array<std::vector<model::LatticeField>, 2>>& fields, double row,
                          double column, size_t sequence, bool slew, size_t edge) {
  Direction result;
  std::vector<double> value;
  try {
    value = fields.at(sequence)[slew].at(edge).at(row, column);
  } catch (const model::FitError& error) {
    result.problem = std::string("no direction from the sensitivities: ") + error.what();
    return result;
  }
  result.sigma = value.back();
  value.pop_back();
  result.unit = model::normalised(value);
  bool zero = true;
  for (double u : result.unit) zero = zero && u == 0;
  if (zero || !(result.sigma > 0)) {
    result.sigma = 0;
    result.unit.assign(value.size(), 0.0);
  }
  return result;
}

std::vector<std::array<std::vector<model::LatticeField>, 2>> empty_fields(const Context& context,
                                                                           const std::vector<size_t>& rows,
                                                                           const std::vector<size_t>& columns) {
  std::vector<std::array<std::vector<model::LatticeField>, 2>> fields;
  for (size_t k = 0; k < context.sequences; ++k) {
    std::array<std::vector<model::LatticeField>, 2> quantities;
    for (int slew = 0; slew < 2; ++slew)
      quantities[slew].assign(context.windows(k), model::LatticeField(rows, columns, context.device_count + 1));
    fields.push_back(quantities);
  }
  return fields;
}

std::vector<size_t> every_index(size_t n) {
  std::vector<size_t> indices(n);
  for (size_t i = 0; i < n; ++i) indices[i] = i;
  return indices;
}

}  // namespace

Direction Lattice::direction(double row, double column, size_t sequence, bool slew, size_t edge) const {
  return field_direction(grid_fields, row, column, sequence, slew, edge);
}

std::optional<std::array<double, 2>> Lattice::turn_share(double row, double column, size_t sequence, bool slew,
                                                          size_t edge, std::string& problem) const {
  try {
    std::vector<double> value = turns.at(sequence)[slew].at(edge).at(row, column);
    return std::array<double, 2>{value[0], value[1]};
  } catch (const model::FitError& error) {
    problem = std::string("no turn from the lattice: ") + error.what();
  }
  // The lattice points around the grid point, and why the first of them without a turn has none
  auto around = [](const std::vector<size_t>& axis, double index, size_t at) {
    return (double(at) <= index && std::none_of(axis.begin(), axis.end(), [&](size_t other) { return other > at && other <= index; })) ||
           (double(at) >= index && std::none_of(axis.begin(), axis.end(), [&](size_t other) { return other < at && other >= index; }));
  };
  for (const auto& [key, reason] : turn_problems)
    if (key[0] == sequence && key[1] == size_t(slew) && key[2] == edge && around(rows, row, key[3]) &&
        around(columns, column, key[4])) {
      problem += " (" + reason + ")";
      break;
    }
  return std::nullopt;
}

// LATTICE
// Sensitivities at every grid point in one session. Each quantity's u and sigma go into a field of
// the grid points, and those of the lattice points into a field that a grid point without its own
// sensitivities borrows from.
Lattice lattice_sensitivities(Context& context) {
  const GridRun& grid = context.grid;
  Lattice lattice;
  lattice.rows = model::lattice_indices(grid.slews.size());
  lattice.columns = model::lattice_indices(grid.loads.size());
  lattice.reference_row = model::reference_index(grid.slews.size());
  lattice.reference_column = model::reference_index(grid.loads.size());

  // Every grid point runs its own sensitivities, so each point's runs lie along its own direction.
  std::vector<PointSpec> specs;
  for (size_t i = 0; i < grid.slews.size(); ++i)
    for (size_t j = 0; j < grid.loads.size(); ++j)
      for (size_t k = 0; k < context.sequences; ++k)
        add_sensitivity_specs(context, grid.used.at(sim::point_tag(i, j, k)), specs);
  Runs found = context.runner("sensitivity", specs, context.failed);
  for (size_t i = 0; i < grid.slews.size(); ++i)
    for (size_t j = 0; j < grid.loads.size(); ++j)
      for (size_t k = 0; k < context.sequences; ++k) {
        std::string tag = sim::point_tag(i, j, k);
        lattice.spreads[tag] = spreads_of(context, grid.used.at(tag), grid.results.at(tag), found);
      }

  // LATTICE FIELDS
  lattice.fields = empty_fields(context, lattice.rows, lattice.columns);
  for (size_t a = 0; a < lattice.rows.size(); ++a)
    for (size_t b = 0; b < lattice.columns.size(); ++b)
      for (size_t k = 0; k < context.sequences; ++k) {
        std::string tag = sim::point_tag(lattice.rows[a], lattice.columns[b], k);
        const Spreads& spreads = lattice.spreads.at(tag);
        for (int slew = 0; slew < 2; ++slew)
          for (size_t e = 0; e < spreads[slew].size(); ++e) {
            Direction own = own_direction(spreads[slew][e], context.device_sigma);
            if (!own.problem.empty()) {
              lattice.problems[tag + (slew ? " slew" : " delay") + " edge " + std::to_string(e)] = own.problem;
              continue;
            }
            std::vector<double> value = own.unit;
            value.push_back(own.sigma);
            lattice.fields[k][slew][e].set(a, b, value);
          }
      }

  // GRID FIELDS
  // A grid point whose own sensitivities failed borrows the direction of the lattice around it.
  lattice.grid_fields = empty_fields(context, every_index(grid.slews.size()), every_index(grid.loads.size()));
  for (size_t i = 0; i < grid.slews.size(); ++i)
    for (size_t j = 0; j < grid.loads.size(); ++j)
      for (size_t k = 0; k < context.sequences; ++k) {
        const Spreads& spreads = lattice.spreads.at(sim::point_tag(i, j, k));
        for (int slew = 0; slew < 2; ++slew)
          for (size_t e = 0; e < spreads[slew].size(); ++e) {
            Direction own = own_direction(spreads[slew][e], context.device_sigma);
            if (!own.problem.empty()) {
              own = field_direction(lattice.fields, double(i), double(j), k, slew, e);
              if (!own.problem.empty()) continue;
              lattice.borrowed.insert({k, size_t(slew), e, i, j});
            }
            std::vector<double> value = own.unit;
            value.push_back(own.sigma);
            lattice.grid_fields[k][slew][e].set(i, j, value);
          }
      }
  return lattice;
}

}  // namespace racorr::app::statistical
