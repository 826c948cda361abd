#include <algorithm>
#include <cmath>
#include <limits>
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

// One die of one side and output: its stream sample, the half of the mixture that centres it,
// and its spec's tag.
struct Die {
  size_t sample = 0;
  int half = 0;  // 0 on the delay directions, 1 on the slew directions
  std::string tag;
};

using EdgeCentres = std::vector<std::array<std::vector<double>, 2>>;  // [edge][delay, slew], device sigmas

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

double dot(const std::vector<double>& one, const std::vector<double>& other) {
  double sum = 0;
  for (size_t k = 0; k < one.size(); ++k) sum += one[k] * other[k];
  return sum;
}

// The part of a gradient across the direction u; zero where the side has no gradient.
std::vector<double> off_direction(const std::vector<double>& gradient, const std::vector<double>& unit) {
  std::vector<double> across(unit.size(), 0.0);
  if (gradient.size() != unit.size()) return across;
  double along = dot(gradient, unit);
  for (size_t k = 0; k < unit.size(); ++k) across[k] = gradient[k] - along * unit[k];
  return across;
}

bool unsettled(const EdgeResult& edge) {
  return !edge.ok && edge.problem.rfind("output not settled by the window end", 0) == 0;
}

PointSpec die_spec(const Context& context, const PointSpec& base, const EdgeCentres& centres, const Die& die,
                   long long seed) {
  std::vector<double> z0 = standard_die(context, seed, die.sample);
  PointSpec spec = base;
  spec.tag = die.tag;
  spec.charge = false;
  spec.shifts.clear();
  for (const auto& centre : centres) {
    std::vector<double> z = plus(z0, centre[die.half]);
    for (size_t d = 0; d < z.size(); ++d) z[d] *= context.device_sigma[d];
    spec.shifts.push_back(z);
  }
  return spec;
}

double written(double value) { return std::stod(liberty::format_value(value)); }

}  // namespace

TailShare tail_share(const TailFigures& figures) {
  const double sign = figures.upper ? 1 : -1;
  const double entry = written(figures.entry), quantile = written(figures.quantile);
  const double limit = kTailShare * written(figures.sigma);
  const double paired = sign * (quantile - written(figures.pair_cv_mean));
  std::vector<double> means = {written(figures.cv_mean)};
  if (figures.mean_entry) means.push_back(written(*figures.mean_entry));
  TailShare worst{-1, 0};
  for (double mean : means) {
    double off = std::abs(sign * (entry - mean) - paired);
    double share = off == 0 ? 0 : limit > 0 ? off / limit : std::numeric_limits<double>::infinity();
    if (share > worst.share) worst = {share, mean};
  }
  return worst;
}

// TAIL DIES
// Around +3 and -3 sigma of the reference point, each edge window centred on its own delay
// direction for the first half of the dies and on its own slew direction for the second half,
// the turned direction of that side where its turn is not 0. The likelihood ratio keeps the
// weighted point unbiased wherever the dies are centred, and a centre near the most probable point
// keeps the effective count up.
// A die whose output does not settle after the window doublings counts as above every settled
// die; a die that still fails otherwise leaves the side undecided, because drawing another die in
// its place would bias the weighted point wherever the failure depends on the die.
void pair_tails(Context& context, const Lattice& lattice, const GridModels& models, const ReferenceSweep& sweep,
                const MonteCarloSettings& settings, ViewTables& views, MonteCarloRun& out) {
  const GridRun& grid = context.grid;
  const size_t row = lattice.reference_row, column = lattice.reference_column;
  const long long seed = settings.pair_seed;
  std::vector<PointSpec> bases;
  for (size_t k = 0; k < context.sequences; ++k) bases.push_back(grid.used.at(sim::point_tag(row, column, k)));

  std::array<std::vector<EdgeCentres>, 2> centres;    // [side][sequence]
  std::array<std::vector<std::vector<Die>>, 2> dies;  // [side][sequence]
  std::vector<PointSpec> specs;
  for (int s = 0; s < 2; ++s)
    for (size_t k = 0; k < context.sequences; ++k) {
      EdgeCentres edges;
      for (size_t e = 0; e < context.windows(k); ++e) {
        std::array<std::vector<double>, 2> centre;
        for (int slew = 0; slew < 2; ++slew) {
          const EdgeTurn& turn = lattice.point_turns.at(bases[k].tag)[slew][e];
          centre[slew] = turn.problem.empty() && turn.turn[s] != 0 ? turn.unit[s] : lattice.direction(double(row), double(column), k, slew, e).unit;
          centre[slew].resize(context.device_count, 0.0);
          for (double& value : centre[slew]) value *= 3 * kSides[s].sign;
        }
        edges.push_back(centre);
      }
      centres[s].push_back(edges);
      dies[s].emplace_back();
      for (size_t i = 0; i < kTailDies; ++i) {
        Die die{kSides[s].first_sample + i, i < kTailDies / 2 ? 0 : 1,
                bases[k].tag + kSides[s].tag + std::to_string(seed) + "s" + std::to_string(i)};
        dies[s][k].push_back(die);
        specs.push_back(die_spec(context, bases[k], edges, die, seed));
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
    double quantile[2] = {0, 0}, effective[2] = {0, 0};
    std::string undecided;
    std::optional<model::SweepResponse> response;
    if (entry.direction.spread()) {
      try {
        std::vector<double> steps, values;
        for (const auto& [step, value] : sweep.nodes[t]) {
          steps.push_back(step);
          values.push_back(value);
        }
        response.emplace(steps, values, entry.scale - entry.value);
      } catch (const std::invalid_argument& error) {
        undecided = std::string("no reference sweep to serve as control variate: ") + error.what();
      }
    }
    std::vector<double> unit = lattice.direction(double(row), double(column), table.sequence, table.slew, entry.edge).unit;
    unit.resize(context.device_count, 0.0);
    const EdgeTurn& turn = lattice.point_turns.at(bases[table.sequence].tag)[table.slew][entry.edge];
    for (int s = 0; s < 2; ++s) {
      const auto& centre = centres[s][table.sequence][entry.edge];
      // The gradient across u is trusted where the step it gave moved the side outward.
      std::vector<double> across = off_direction(turn.problem.empty() && turn.turn[s] != 0 ? turn.gradient[s] : std::vector<double>(), unit);
      double spread = std::sqrt(dot(across, across));
      std::vector<double> values, weights, above, responses, response_weights;
      size_t bad = 0;
      for (const Die& die : dies[s][table.sequence]) {
        const EdgeResult* run = &found.at(die.tag)[entry.edge];
        if (!run->ok && !unsettled(*run)) {
          ++bad;
          continue;
        }
        std::vector<double> z = plus(standard_die(context, seed, die.sample), centre[die.half]);
        double weight = model::mixture_weight(z, {centre[0], centre[1]});
        if (response) {
          responses.push_back((response->at(dot(unit, z)) + dot(across, z)) / context.unit);
          response_weights.push_back(weight);
        }
        if (run->ok) {
          values.push_back(value_of(*run, table.slew) / context.unit);
          weights.push_back(weight);
        } else {
          above.push_back(weight);
        }
      }
      if (bad && undecided.empty())
        undecided = std::to_string(bad) + " of " + std::to_string(kTailDies) + " " + kSides[s].name + " tail dies failed";
      // The sweep past 3 sigma on this side must be a run, because a log join continued from the
      // segment below 3 sigma moves the control variate where the response turns up.
      if (response && !sweep.nodes[t].count(4 * kSides[s].sign) && undecided.empty())
        undecided = std::string("the reference sweep has no run at ") + (s ? "+4" : "-4") + " sigma";
      if (values.empty() && undecided.empty()) undecided = std::string("no ") + kSides[s].name + " tail die settled";
      bool decided = undecided.empty();
      if (decided && entry.direction.spread()) {
        try {
          double sweep_point = (spread > 0 ? response->quantile_with_spread(spread, s ? 1 - model::kLowerTail : model::kLowerTail)
                                           : response->at(3 * kSides[s].sign)) /
                               context.unit;
          quantile[s] = model::controlled_quantile(values, weights, above, responses, response_weights, sweep_point, s == 1);
          effective[s] = model::effective_count(weights);
        } catch (const std::domain_error& error) {
          decided = false;
          if (undecided.empty()) undecided = std::string("the ") + kSides[s].name + " tail dies: " + error.what();
        }
      } else if (decided) {
        quantile[s] = s ? *std::max_element(values.begin(), values.end()) : *std::min_element(values.begin(), values.end());
        effective[s] = model::effective_count(weights);
      }
      csv << context.arc_fields(table) << "," << seed << "," << kSides[s].name << "," << kTailDies << "," << bad << ","
          << (decided ? liberty::format_value(effective[s]) : "") << ","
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
    std::optional<double> mean_entry;
    if (!views.mean[t].values.empty() && views.mean_problem[t].empty()) mean_entry = views.mean[t].values[row][column];
    summary.has_tail = true;
    summary.tail_lower = quantile[0];
    summary.tail_upper = quantile[1];
    summary.tail_effective = std::min(effective[0], effective[1]);
    for (int side : {kEarly, kLate}) {
      double value = typical + entry.addition[side] / context.unit;
      double mean = mean_entry.value_or(summary.cv_mean);
      if (!spread) {
        summary.tail_error[side] = std::abs(quantile[side] - typical) <= 1e-9 * std::max(1.0, std::abs(typical)) ? 0 : 2;
      } else {
        TailShare share =
            tail_share({value, mean_entry, summary.cv_mean, summary.pair_cv_mean, quantile[side], sigma, side == kLate});
        summary.tail_error[side] = share.share;
        mean = share.mean;
      }
      double written_figure = side == kLate ? value - mean : mean - value;
      double paired = side == kLate ? quantile[side] - summary.pair_cv_mean : summary.pair_cv_mean - quantile[side];
      if (summary.tail_error[side] > 1 && views.problem[t][side].empty())
        views.problem[t][side] = std::string("pair tail: ") + (side == kLate ? "late minus mean " : "mean minus early ") +
                                 sim::number(written_figure) + " against " + sim::number(paired) +
                                 " of the pair seed (" + sim::number(summary.tail_error[side]) + " of 15 % of sigma " +
                                 sim::number(sigma) + ")";
    }
  }
  out.tail_csv = csv.str();
}

}  // namespace racorr::app::statistical
