#include <algorithm>
#include <cmath>
#include <sstream>

#include "app/statistical_steps.h"
#include "model/importance.h"
#include "sim/deck.h"

namespace racorr::app::statistical {

namespace {

constexpr size_t kTailDies = 100;     // a side, half on the delay and half on the slew directions
constexpr double kTailShare = 0.15;   // of the cell sigma
// The dies of the tails take samples of the pair seed's stream that no plain sample uses.
constexpr size_t kUpperFirstSample = 1000, kLowerFirstSample = 2000;

struct TailSide {
  const char* name;
  double sign;
  size_t first_sample;
  char tag;
};
const TailSide kSides[2] = {{"lower", -1, kLowerFirstSample, 'l'}, {"upper", 1, kUpperFirstSample, 'u'}};

// Standard normal die of the pair seed, one value a device.
std::vector<double> standard_die(const Context& context, long long seed, size_t sample) {
  std::vector<double> z;
  for (const auto& device : context.run.devices())
    z.push_back(model::device_shift(seed, "X0", context.grid.cell.name, device.name, sample, 1.0));
  return z;
}

std::vector<double> plus(const std::vector<double>& one, const std::vector<double>& other) {
  std::vector<double> sum = one;
  for (size_t k = 0; k < sum.size(); ++k) sum[k] += other[k];
  return sum;
}

}  // namespace

// TAIL DIES
// Around +3 and -3 sigma of the reference point, each edge window centred on its own delay
// direction for the first half of the dies and on its own slew direction for the second half.
void pair_tails(Context& context, const Lattice& lattice, const GridModels& models, const MonteCarloSettings& settings,
                ViewTables& views, MonteCarloRun& out) {
  const GridRun& grid = context.grid;
  const size_t row = lattice.reference_row, column = lattice.reference_column;
  const long long seed = settings.pair_seed;

  // Centres [side][sequence][edge][delay, slew] in device sigmas.
  std::vector<std::vector<std::vector<std::array<std::vector<double>, 2>>>> centres(2);
  std::vector<PointSpec> specs;
  for (int s = 0; s < 2; ++s)
    for (size_t k = 0; k < context.sequences; ++k) {
      const PointSpec& base = grid.used.at(sim::point_tag(row, column, k));
      centres[s].emplace_back();
      for (size_t e = 0; e < context.windows(k); ++e) {
        std::array<std::vector<double>, 2> centre;
        for (int slew = 0; slew < 2; ++slew) {
          centre[slew] = lattice.direction(double(row), double(column), k, slew, e).unit;
          if (centre[slew].empty()) centre[slew].assign(context.device_count, 0.0);
          for (double& value : centre[slew]) value *= 3 * kSides[s].sign;
        }
        centres[s][k].push_back(centre);
      }
      for (size_t i = 0; i < kTailDies; ++i) {
        std::vector<double> z0 = standard_die(context, seed, kSides[s].first_sample + i);
        PointSpec spec = base;
        spec.tag = base.tag + kSides[s].tag + std::to_string(seed) + "s" + std::to_string(i);
        spec.charge = false;
        spec.shifts.clear();
        for (size_t e = 0; e < context.windows(k); ++e) {
          std::vector<double> z = plus(z0, centres[s][k][e][i < kTailDies / 2 ? 0 : 1]);
          for (size_t d = 0; d < z.size(); ++d) z[d] *= context.device_sigma[d];
          spec.shifts.push_back(z);
        }
        specs.push_back(spec);
      }
    }
  Runs found = context.runner("tail_pair", specs, context.failed);

  // WEIGHTED 3-SIGMA POINTS
  std::ostringstream csv;
  csv << "pin,related_pin,when,table,seed,side,dies,failed,effective,quantile\n";
  const std::vector<GridEntry>& reference = models.at({row, column});
  for (size_t t = 0; t < context.tables.size(); ++t) {
    const ArcTable& table = context.tables[t];
    const GridEntry& entry = reference[t];
    ViewSummary& summary = out.summary[t];
    std::string base_tag = sim::point_tag(row, column, table.sequence);
    double quantile[2] = {0, 0}, effective[2] = {0, 0};
    std::string undecided;
    for (int s = 0; s < 2; ++s) {
      std::vector<double> values, weights;
      size_t bad = 0;
      const auto& centre = centres[s][table.sequence][entry.edge];
      for (size_t i = 0; i < kTailDies; ++i) {
        std::string tag = base_tag + kSides[s].tag + std::to_string(seed) + "s" + std::to_string(i);
        const EdgeResult& run = found.at(tag)[entry.edge];
        if (!run.ok || context.failed.count(tag)) {
          ++bad;
          continue;
        }
        std::vector<double> z = plus(standard_die(context, seed, kSides[s].first_sample + i),
                                     centre[i < kTailDies / 2 ? 0 : 1]);
        values.push_back(value_of(run, table.slew) / context.unit);
        weights.push_back(model::mixture_weight(z, {centre[0], centre[1]}));
      }
      if (bad && undecided.empty())
        undecided = std::to_string(bad) + " of " + std::to_string(kTailDies) + " " + kSides[s].name + " tail dies failed";
      bool decided = !bad;
      if (decided) {
        try {
          quantile[s] = s ? model::weighted_upper_quantile(values, weights, model::kLowerTail)
                          : model::weighted_lower_quantile(values, weights, model::kLowerTail);
          effective[s] = model::effective_count(weights);
        } catch (const std::domain_error& error) {
          decided = false;
          if (undecided.empty()) undecided = std::string("the ") + kSides[s].name + " tail dies: " + error.what();
        }
      }
      csv << context.arc_fields(table) << "," << seed << "," << kSides[s].name << "," << kTailDies << "," << bad << ","
          << (bad ? "" : liberty::format_value(effective[s])) << ","
          << (decided ? liberty::format_value(quantile[s]) : "") << "\n";
    }

    // CHECK
    // Written late minus mean and mean minus early against the pair seed's weighted points.
    bool spread = entry.direction.spread();
    double sigma = summary.has_cv_sigma ? summary.cv_sigma : summary.plain_sigma;
    if (undecided.empty() && !summary.has_pair) undecided = "the pair seed has no statistics";
    if (undecided.empty() && spread && !(sigma > 0)) undecided = "the reference seed has no cell sigma";
    if (!undecided.empty()) {
      for (int side : {kEarly, kLate})
        if (views.problem[t][side].empty()) views.problem[t][side] = "pair tail undecided: " + undecided;
      continue;
    }
    double typical = entry.value / context.unit;
    double mean = !views.mean[t].values.empty() && views.mean_problem[t].empty() ? views.mean[t].values[row][column]
                                                                                    : summary.cv_mean;
    double late = typical + entry.addition[kLate] / context.unit, early = typical + entry.addition[kEarly] / context.unit;
    summary.has_tail = true;
    summary.tail_lower = quantile[0];
    summary.tail_upper = quantile[1];
    summary.tail_effective = std::min(effective[0], effective[1]);
    double written[2] = {mean - early, late - mean}, paired[2] = {summary.pair_cv_mean - quantile[0],
                                                                  quantile[1] - summary.pair_cv_mean};
    for (int side : {kEarly, kLate}) {
      double difference = std::abs(written[side] - paired[side]);
      if (!spread) {
        summary.tail_error[side] = std::abs(quantile[side] - typical) <= 1e-9 * std::max(1.0, std::abs(typical)) ? 0 : 2;
      } else {
        summary.tail_error[side] = difference / (kTailShare * sigma);
      }
      if (summary.tail_error[side] > 1 && views.problem[t][side].empty())
        views.problem[t][side] = std::string("pair tail: ") + (side == kLate ? "late minus mean " : "mean minus early ") +
                                 sim::number(written[side]) + " against " + sim::number(paired[side]) +
                                 " of the pair seed (" + sim::number(summary.tail_error[side]) + " of 15 % of sigma " +
                                 sim::number(sigma) + ")";
    }
  }
  out.tail_csv = csv.str();
}

}  // namespace racorr::app::statistical
