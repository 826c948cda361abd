#include "app/statistical_steps.h"
#include "sim/deck.h"

namespace racorr::app::statistical {

// EARLY AND LATE
// Typical plus each grid point's own addition; a point without one leaves that side out.
ViewTables early_late_tables(const Context& context, const Lattice& lattice, const GridModels& models) {
  ViewTables views;
  views.side.resize(context.tables.size());
  views.problem.resize(context.tables.size());
  views.mean.resize(context.tables.size());
  views.mean_problem.resize(context.tables.size());
  const GridRun& grid = context.grid;
  for (size_t t = 0; t < context.tables.size(); ++t) {
    const GridEntry& reference = models.at({lattice.reference_row, lattice.reference_column})[t];
    for (int side : {kEarly, kLate}) {
      std::string& problem = views.problem[t][side];
      model::Table view = context.typical(context.tables[t]);
      for (size_t i = 0; i < grid.slews.size() && problem.empty(); ++i)
        for (size_t j = 0; j < grid.loads.size() && problem.empty(); ++j) {
          const GridEntry& entry = models.at({i, j})[t];
          if (!entry.problem[side].empty())
            problem = entry.problem[side];
          else
            view.values[i][j] += entry.addition[side] / context.unit;
        }
      if (problem.empty() && reference.model && reference.model->kind != model::ThreePoint::Kind::alpha)
        problem = std::string("the reference point is ") +
                  (reference.model->outside() ? "outside the alpha = 1 model" : "on the straight-line limit") +
                  ", so it has no t0, A and mu to write";
      if (problem.empty()) views.side[t][side] = view;
    }
  }
  return views;
}

// MEAN
double mean_addition(const Context& context, const EdgeSpread& spread) {
  if (!spread.shift.has_spread()) return 0.0;
  double sum = 0;
  for (size_t k = 0; k < context.device_count; ++k)
    sum += spread.second[k] * context.device_sigma[k] * context.device_sigma[k] / 2;
  return sum;
}

// The second-order addition at the lattice points, spread between them as a share of T'.
void add_mean_tables(const Context& context, const Lattice& lattice, const GridModels& models, ViewTables& views) {
  const GridRun& grid = context.grid;
  for (size_t t = 0; t < context.tables.size(); ++t) {
    const ArcTable& table = context.tables[t];
    const model::Table& typical = context.typical(table);
    std::vector<std::vector<double>> scales(typical.values.size());
    for (size_t i = 0; i < typical.values.size(); ++i)
      for (size_t j = 0; j < typical.values[i].size(); ++j)
        scales[i].push_back(typical.values[i][j] * context.unit + context.ramp_offset(table, grid.slews[i] * context.unit));
    std::vector<std::vector<double>> shares(lattice.rows.size(), std::vector<double>(lattice.columns.size()));
    std::string& problem = views.mean_problem[t];
    for (size_t a = 0; a < lattice.rows.size() && problem.empty(); ++a)
      for (size_t b = 0; b < lattice.columns.size() && problem.empty(); ++b) {
        const GridEntry& entry = models.at({lattice.rows[a], lattice.columns[b]})[t];
        const EdgeSpread& spread =
            lattice.spreads.at(sim::point_tag(lattice.rows[a], lattice.columns[b], table.sequence))[table.slew][entry.edge];
        if (!spread.problem.empty())
          problem = spread.problem;
        else
          shares[a][b] = mean_addition(context, spread) / entry.scale;
      }
    if (!problem.empty()) continue;
    try {
      std::vector<std::vector<double>> additions = model::spread_additions(lattice.rows, lattice.columns, shares, scales);
      views.mean[t] = typical;
      for (size_t i = 0; i < typical.values.size(); ++i)
        for (size_t j = 0; j < typical.values[i].size(); ++j) views.mean[t].values[i][j] += additions[i][j] / context.unit;
    } catch (const model::FitError& error) {
      problem = std::string("additions: ") + error.what();
    }
  }
}

// MEAN ORDERING
// A mean entry must lie strictly between the written early and late entries as printed. Between
// lattice points the mean addition is spread as a share of T' while each early and late entry is
// its own run, so where a 3-sigma addition is nearly zero the two can cross; the mean table is
// then left out with the figure rather than written against its own bounds.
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

// ASSEMBLE
// A timing group with any table missing in a view is left out of that view.
void assemble_views(const Context& context, const Lattice& lattice, const GridModels& models, const ViewTables& views,
                    bool with_mean, StatisticalResult& result) {
  std::map<std::pair<size_t, size_t>, std::vector<size_t>> by_group;
  for (size_t t = 0; t < context.tables.size(); ++t) by_group[{context.tables[t].pin, context.tables[t].timing}].push_back(t);
  const std::vector<GridEntry>& reference = models.at({lattice.reference_row, lattice.reference_column});

  for (int view_index : {0, 1, 2}) {
    if (view_index == 2 && !with_mean) break;
    liberty::CellData view = context.grid.typical;
    const char* name = view_index == 2 ? "mean" : kSideNames[view_index];
    for (size_t p = 0; p < view.pins.size(); ++p) {
      std::vector<liberty::TimingData> kept;
      for (size_t g = 0; g < view.pins[p].timing.size(); ++g) {
        liberty::TimingData timing = view.pins[p].timing[g];
        bool whole = true;
        for (size_t t : by_group[{p, g}]) {
          const ArcTable& table = context.tables[t];
          const std::string& problem = view_index == 2 ? views.mean_problem[t] : views.problem[t][view_index];
          if (!problem.empty()) {
            whole = false;
            result.left_out.push_back(std::string(name) + ": " + table.name + ": " + problem);
            continue;
          }
          model::Table& target = table.slew ? (table.rising ? timing.rise_transition : timing.fall_transition)
                                            : (table.rising ? timing.cell_rise : timing.cell_fall);
          target = view_index == 2 ? views.mean[t] : views.side[t][view_index];
          if (view_index == 2) continue;
          const GridEntry& entry = reference[t];
          std::string prefix = "racorr_" + table.kind + "_";
          bool spread = entry.direction.spread();
          timing.attributes.push_back({prefix + "t0", (spread ? entry.model->fit.t0() : entry.scale) / context.unit});
          timing.attributes.push_back({prefix + "a", spread ? entry.model->fit.a() / context.unit : 0});
          timing.attributes.push_back({prefix + "mu", spread ? entry.model->fit.mu(context.vdd) : 0});
          timing.attributes.push_back({prefix + "sigma", spread ? entry.direction.sigma : 0});
        }
        if (whole) kept.push_back(timing);
      }
      view.pins[p].timing = kept;
    }
    (view_index == 0 ? result.early : view_index == 1 ? result.late : result.mean) = view;
  }
  result.has_mean = with_mean;
}

}  // namespace racorr::app::statistical
