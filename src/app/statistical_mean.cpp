#include <cmath>

#include "app/statistical_steps.h"
#include "sim/deck.h"

namespace racorr::app::statistical {

double mean_addition(const Context& context, const EdgeSpread& spread) {
  if (!spread.shift.has_spread()) return 0.0;
  double sum = 0;
  for (size_t k = 0; k < context.device_count; ++k)
    sum += spread.second[k] * context.device_sigma[k] * context.device_sigma[k] / 2;
  return sum;
}

// MEAN TABLES
// The second-order addition of each grid point's own sensitivities. Where a grid point has none,
// the lattice points' additions are spread between them as a share of T'.
void add_mean_tables(const Context& context, const Lattice& lattice, const GridModels& models, ViewTables& views) {
  const GridRun& grid = context.grid;
  std::vector<size_t> every_row, every_column;
  for (size_t i = 0; i < grid.slews.size(); ++i) every_row.push_back(i);
  for (size_t j = 0; j < grid.loads.size(); ++j) every_column.push_back(j);
  for (size_t t = 0; t < context.tables.size(); ++t) {
    const ArcTable& table = context.tables[t];
    const model::Table& typical = context.typical(table);
    auto shares_at = [&](const std::vector<size_t>& rows, const std::vector<size_t>& columns, std::string& problem) {
      std::vector<std::vector<double>> shares(rows.size(), std::vector<double>(columns.size()));
      for (size_t a = 0; a < rows.size() && problem.empty(); ++a)
        for (size_t b = 0; b < columns.size() && problem.empty(); ++b) {
          const GridEntry& entry = models.at({rows[a], columns[b]})[t];
          const EdgeSpread& spread = lattice.spreads.at(sim::point_tag(rows[a], columns[b], table.sequence))[table.slew][entry.edge];
          if (!spread.problem.empty()) problem = spread.problem;
          else shares[a][b] = mean_addition(context, spread) / entry.scale;
        }
      return shares;
    };
    std::string own_problem;
    std::vector<size_t> rows = every_row, columns = every_column;
    std::vector<std::vector<double>> shares = shares_at(rows, columns, own_problem);
    if (!own_problem.empty()) {
      rows = lattice.rows;
      columns = lattice.columns;
      shares = shares_at(rows, columns, views.mean_problem[t]);
    }
    if (!views.mean_problem[t].empty()) continue;

    std::vector<std::vector<double>> scales(typical.values.size());
    for (size_t i = 0; i < typical.values.size(); ++i)
      for (size_t j = 0; j < typical.values[i].size(); ++j)
        scales[i].push_back(typical.values[i][j] * context.unit + context.ramp_offset(table, grid.slews[i] * context.unit));
    try {
      std::vector<std::vector<double>> additions = model::spread_additions(rows, columns, shares, scales);
      views.mean[t] = typical;
      for (size_t i = 0; i < typical.values.size(); ++i)
        for (size_t j = 0; j < typical.values[i].size(); ++j) views.mean[t].values[i][j] += additions[i][j] / context.unit;
    } catch (const model::FitError& error) {
      views.mean_problem[t] = std::string("additions: ") + error.what();
    }
  }
}

// MEAN ORDERING
// A mean entry must lie strictly between the written early and late entries as printed. Each early
// and late entry is its own run along the point's direction while the mean addition holds the
// curvature off that direction, so the two can cross; the mean table is then left out with the
// entry that crossed.
void order_mean(const Context& context, ViewTables& views) {
  const GridRun& grid = context.grid;
  auto printed = [](double value) { return std::stod(liberty::format_value(value)); };
  for (size_t t = 0; t < context.tables.size(); ++t) {
    if (!views.mean_problem[t].empty() || views.mean[t].values.empty()) continue;
    for (int side : {kEarly, kLate}) {
      if (!views.problem[t][side].empty() || views.side[t][side].values.empty()) continue;
      const model::Table& bound = views.side[t][side];
      for (size_t i = 0; i < grid.slews.size() && views.mean_problem[t].empty(); ++i)
        for (size_t j = 0; j < grid.loads.size() && views.mean_problem[t].empty(); ++j) {
          double mean = printed(views.mean[t].values[i][j]), other = printed(bound.values[i][j]);
          bool equal_allowed = mean == other && other == printed(context.typical(context.tables[t]).values[i][j]);
          if ((side == kLate ? mean < other : mean > other) || equal_allowed) continue;
          views.mean_problem[t] = "the mean entry at (" + sim::number(grid.slews[i]) + ", " +
                                  sim::number(grid.loads[j]) + ") is not " + (side == kLate ? "below late" : "above early") +
                                  ": " + sim::number(mean) + " against " + sim::number(other);
        }
    }
  }
}

}  // namespace racorr::app::statistical
