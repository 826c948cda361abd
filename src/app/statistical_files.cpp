#include <algorithm>
#include <sstream>

#include "app/statistical_steps.h"
#include "sim/deck.h"

namespace racorr::app::statistical {

// MODEL FILE
// The model and the sensitivities at every grid point and, at the reference point, the sweep, the
// model's quality and its closed-form PDF and CDF.
std::string model_file(const Context& context, const Lattice& lattice, const GridModels& models,
                       const ReferenceSweep& sweep) {
  const GridRun& grid = context.grid;
  const auto& devices = context.run.devices();
  const double unit = context.unit;
  std::ostringstream out;
  out << "record,pin,related_pin,when,table,slew,load,key,value\n";
  for (size_t k = 0; k < context.device_count; ++k)
    out << "device,,,,,,," << devices[k].name << "_sigma," << liberty::format_value(context.device_sigma[k]) << "\n";

  for (size_t t = 0; t < context.tables.size(); ++t) {
    const ArcTable& table = context.tables[t];
    std::string head = context.arc_fields(table) + ",";
    for (size_t i = 0; i < grid.slews.size(); ++i)
      for (size_t j = 0; j < grid.loads.size(); ++j) {
        const GridEntry& entry = models.at({i, j})[t];
        std::string where = head + liberty::format_value(grid.slews[i]) + "," + liberty::format_value(grid.loads[j]) + ",";
        auto row = [&](const std::string& record, const std::string& key, double value) {
          out << record << "," << where << key << "," << liberty::format_value(value) << "\n";
        };
        row("point", "typical", entry.value / unit);
        row("point", "ramp_delay", entry.scale / unit);
        if (entry.direction.problem.empty() && !entry.direction.spread()) {
          row("point", "sigma", 0);
          row("point", "early_addition", 0);
          row("point", "late_addition", 0);
        } else if (entry.model) {
          const model::ThreePoint& three = *entry.model;
          row("point", "sigma", three.sigma);
          row("point", "minus3", three.minus / unit);
          row("point", "plus3", three.plus / unit);
          row("point", "turn_minus3", entry.turn[kEarly] / unit);
          row("point", "turn_plus3", entry.turn[kLate] / unit);
          row("point", "linear", three.kind == model::ThreePoint::Kind::linear ? 1 : 0);
          row("point", "outside_model", three.outside() ? 1 : 0);
          if (three.kind == model::ThreePoint::Kind::alpha) {
            row("point", "t0", three.fit.t0() / unit);
            row("point", "a", three.fit.a() / unit);
            row("point", "mu", three.fit.mu(context.vdd));
          }
          row("point", "early_addition", entry.addition[kEarly] / unit);
          row("point", "late_addition", entry.addition[kLate] / unit);
        }

        // SENSITIVITIES
        if (lattice.borrowed.count({table.sequence, size_t(table.slew), entry.edge, i, j}))
          row("point", "borrowed_direction", 1);
        {
          const EdgeSpread& spread = lattice.spreads.at(sim::point_tag(i, j, table.sequence))[table.slew][entry.edge];
          if (spread.problem.empty()) {
            Direction own = own_direction(spread, context.device_sigma);
            for (size_t k = 0; k < context.device_count; ++k) {
              row("sensitivity", devices[k].name + "_b", spread.first[k] / unit);
              row("sensitivity", devices[k].name + "_d", spread.second[k] / unit);
              row("sensitivity", devices[k].name + "_weight", spread.shift.weights[k]);
              row("sensitivity", devices[k].name + "_u", own.unit[k]);
            }
          }
        }

        // REFERENCE POINT
        if (i != lattice.reference_row || j != lattice.reference_column) continue;
        for (const auto& [s, value] : sweep.nodes[t]) row("sweep", "s" + sim::number(s), value / unit);
        if (sweep.quality[t] >= 0) row("quality", "residual", sweep.quality[t]);
        if (!entry.model || entry.model->kind != model::ThreePoint::Kind::alpha) continue;
        double sigma = entry.model->sigma, low = entry.model->minus, high = entry.model->plus;
        double offset = entry.scale - entry.value;
        for (int n = 0; n < 64; ++n) {
          double delay = low + (high - low) * n / 63.0;
          std::string key = liberty::format_value((delay - offset) / unit);
          row("pdf", key, model::delay_pdf(entry.model->fit, sigma, 0, delay) * unit);
          row("cdf", key, model::delay_cdf(entry.model->fit, sigma, 0, delay));
        }
      }
  }
  return out.str();
}

}  // namespace racorr::app::statistical
