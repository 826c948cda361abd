#include "app/statistical_steps.h"
#include "sim/deck.h"

namespace racorr::app::statistical {

namespace {

model::SweepResponse response_of(const std::map<double, double>& nodes, double offset) {
  std::vector<double> steps, values;
  for (const auto& [step, value] : nodes) {
    steps.push_back(step);
    values.push_back(value);
  }
  return model::SweepResponse(steps, values, offset);
}

}  // namespace

// SURROGATES
// The reference sweep serves the cell sigma where a near-threshold delay grows by a factor per
// sigma. Each device alone at -3 to +5 of its own sigma gives the surrogate a die with one device
// far out, which the direction's sweep does not.
Surrogates reference_surrogates(Context& context, const Lattice& lattice, const GridModels& models,
                                const ReferenceSweep& sweep) {
  const GridRun& grid = context.grid;
  const size_t row = lattice.reference_row, column = lattice.reference_column;
  const std::vector<double> device_steps = {-3, -2, 2, 3, 4, 5};
  std::vector<PointSpec> specs;
  for (size_t k = 0; k < context.sequences; ++k) {
    const PointSpec& base = grid.used.at(sim::point_tag(row, column, k));
    for (size_t d = 0; d < context.device_count; ++d)
      for (size_t v = 0; v < device_steps.size(); ++v) {
        PointSpec spec = base;
        spec.tag = base.tag + "k" + std::to_string(d) + "z" + std::to_string(v);
        spec.charge = false;
        spec.shifts.assign(context.windows(k), std::vector<double>(context.device_count, 0.0));
        for (auto& shifts : spec.shifts) shifts[d] = device_steps[v] * context.device_sigma[d];
        specs.push_back(spec);
      }
  }
  Runs found = context.runner("device_sweep", specs, context.failed);

  Surrogates surrogates;
  surrogates.of.resize(context.tables.size());
  surrogates.variance.assign(context.tables.size(), 0.0);
  surrogates.histogram_edges.resize(context.tables.size());
  const std::vector<GridEntry>& reference = models.at({row, column});
  for (size_t t = 0; t < context.tables.size(); ++t) {
    const ArcTable& table = context.tables[t];
    const GridEntry& entry = reference[t];
    std::string tag = sim::point_tag(row, column, table.sequence);
    const EdgeSpread& spread = lattice.spreads.at(tag)[table.slew][entry.edge];
    if (!spread.problem.empty()) continue;
    double offset = entry.scale - entry.value;
    if (!spread.shift.has_spread()) {
      surrogates.histogram_edges[t] = model::histogram_edges(nullptr, entry.value, 0);
      continue;
    }
    std::optional<model::SweepResponse> direction;
    if (!sweep.nodes[t].empty()) {
      try {
        direction.emplace(response_of(sweep.nodes[t], offset));
      } catch (const std::invalid_argument&) {
        direction.reset();
      }
    }
    surrogates.histogram_edges[t] =
        model::histogram_edges(direction ? &*direction : nullptr, entry.value, spread.shift.spread);
    if (!direction) continue;
    try {
      std::vector<model::SweepResponse> devices_alone;
      std::vector<double> unit;
      for (size_t d = 0; d < context.device_count; ++d) {
        // The runs at plus and minus 1 sigma are those of the sensitivities, rebuilt from B_k and D_k.
        double sigma = context.device_sigma[d], half_bend = spread.second[d] * sigma * sigma / 2;
        std::map<double, double> nodes = {{-1.0, entry.scale - spread.first[d] * sigma + half_bend},
                                          {0.0, entry.scale},
                                          {1.0, entry.scale + spread.first[d] * sigma + half_bend}};
        for (size_t v = 0; v < device_steps.size(); ++v) {
          const EdgeResult& run = found.at(tag + "k" + std::to_string(d) + "z" + std::to_string(v))[entry.edge];
          if (run.ok) nodes[device_steps[v]] = value_of(run, table.slew) + offset;
        }
        devices_alone.push_back(response_of(nodes, offset));
        unit.push_back(spread.first[d] * sigma / spread.shift.spread);
      }
      surrogates.of[t].emplace(*direction, devices_alone, unit);
      surrogates.variance[t] = surrogates.of[t]->variance();
    } catch (const std::invalid_argument&) {
      surrogates.of[t].reset();
    }
  }
  return surrogates;
}

}  // namespace racorr::app::statistical
