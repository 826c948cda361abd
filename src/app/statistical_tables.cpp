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
