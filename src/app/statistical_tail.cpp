#include <algorithm>
#include <cmath>
#include <limits>
#include <sstream>

#include "app/statistical_steps.h"
#include "model/importance.h"
#include "sim/deck.h"

namespace racorr::app::statistical {

namespace {

constexpr double kTailShare = 0.15;   // of the cell sigma
// The tail dies take samples of their seed's stream that no plain sample or check sample uses.
constexpr size_t kUpperFirstSample = 1000, kLowerFirstSample = 2000;

struct TailSide {
  const char* name;
  double sign;
  size_t first_sample;
  char tag;
};
const TailSide kSides[2] = {{"lower", -1, kLowerFirstSample, 'l'}, {"upper", 1, kUpperFirstSample, 'u'}};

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

TailJudgement judge_tail(double value, double typical, std::optional<double> mean_entry, double cv_mean,
                         double paired_mean, double quantile, double sigma, bool spread, int side) {
  TailJudgement judged;
  double mean = mean_entry.value_or(cv_mean);
  if (!spread) {
    judged.share = std::abs(quantile - typical) <= 1e-9 * std::max(1.0, std::abs(typical)) ? 0 : 2;
  } else {
    TailShare share = tail_share({value, mean_entry, cv_mean, paired_mean, quantile, sigma, side == kLate});
    judged.share = share.share;
    mean = share.mean;
  }
  double written_figure = side == kLate ? value - mean : mean - value;
  double paired = side == kLate ? quantile - paired_mean : paired_mean - quantile;
  judged.text = std::string(side == kLate ? "late minus mean " : "mean minus early ") + sim::number(written_figure) +
                " against " + sim::number(paired);
  return judged;
}

// TAIL DIES
// Around +3 and -3 sigma of a point, each edge window centred on its delay direction for the first
// half of the dies and on its slew direction for the second half. The likelihood ratio keeps the
// weighted point unbiased wherever the dies are centred, and a centre near the most probable point
// keeps the effective count up.
TailDies run_tail_dies(Context& context, const std::vector<PointSpec>& bases, const CentreOf& centre_of,
                       long long seed, const std::string& name) {
  TailDies tails;
  tails.seed = seed;
  std::vector<PointSpec> specs;
  for (int s = 0; s < 2; ++s)
    for (size_t k = 0; k < bases.size(); ++k) {
      EdgeCentres edges;
      for (size_t e = 0; e < context.windows(k); ++e) {
        std::array<std::vector<double>, 2> centre;
        for (int slew = 0; slew < 2; ++slew) {
          centre[slew] = centre_of(s, k, slew, e);
          centre[slew].resize(context.device_count, 0.0);
          for (double& value : centre[slew]) value *= 3 * kSides[s].sign;
        }
        edges.push_back(centre);
      }
      tails.centres[s].push_back(edges);
      tails.dies[s].emplace_back();
      for (size_t i = 0; i < kTailDies; ++i) {
        Die die{kSides[s].first_sample + i, i < kTailDies / 2 ? 0 : 1,
                bases[k].tag + kSides[s].tag + std::to_string(seed) + "s" + std::to_string(i)};
        tails.dies[s][k].push_back(die);
        specs.push_back(die_spec(context, bases[k], edges, die, seed));
      }
    }
  tails.found = context.runner(name, specs, context.failed);
  return tails;
}

std::vector<double> trusted_across(const EdgeTurn& turn, int side, const std::vector<double>& unit) {
  return off_direction(turn.problem.empty() && turn.turn[side] != 0 ? turn.gradient[side] : std::vector<double>(), unit);
}

// WEIGHTED 3-SIGMA POINT
// A die whose output does not settle after the window doublings counts as above every settled
// die; a die that still fails otherwise leaves the side undecided, because drawing another die in
// its place would bias the weighted point wherever the failure depends on the die.
SideQuantile side_quantile(const Context& context, const TailDies& tails, int s, const ArcTable& table,
                           const GridEntry& entry, const std::vector<double>& unit, const std::vector<double>& across,
                           const std::map<double, double>& nodes) {
  SideQuantile out;
  std::optional<model::SweepResponse> response;
  if (entry.direction.spread()) {
    try {
      std::vector<double> steps, values;
      for (const auto& [step, value] : nodes) {
        steps.push_back(step);
        values.push_back(value);
      }
      response.emplace(steps, values, entry.scale - entry.value);
    } catch (const std::invalid_argument& error) {
      out.undecided = std::string("no sweep to serve as control variate: ") + error.what();
      return out;
    }
  }
  const auto& centre = tails.centres[s][table.sequence][entry.edge];
  double spread = std::sqrt(dot(across, across));
  std::vector<double> values, weights, above, responses, response_weights;
  for (const Die& die : tails.dies[s][table.sequence]) {
    const EdgeResult* run = &tails.found.at(die.tag)[entry.edge];
    if (!run->ok && !unsettled(*run)) {
      ++out.failed;
      continue;
    }
    std::vector<double> z = plus(standard_die(context, tails.seed, die.sample), centre[die.half]);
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
  if (out.failed) {
    out.undecided = std::to_string(out.failed) + " of " + std::to_string(kTailDies) + " " + kSides[s].name + " tail dies failed";
    return out;
  }
  // The sweep past 3 sigma on this side must be a run, because a log join continued from the
  // segment below 3 sigma moves the control variate where the response turns up.
  if (response && !nodes.count(4 * kSides[s].sign)) {
    out.undecided = std::string("the sweep has no run at ") + (s ? "+4" : "-4") + " sigma";
    return out;
  }
  if (values.empty()) {
    out.undecided = std::string("no ") + kSides[s].name + " tail die settled";
    return out;
  }
  if (!entry.direction.spread()) {
    out.quantile = s ? *std::max_element(values.begin(), values.end()) : *std::min_element(values.begin(), values.end());
    out.effective = model::effective_count(weights);
    return out;
  }
  try {
    double sweep_point = (spread > 0 ? response->quantile_with_spread(spread, s ? 1 - model::kLowerTail : model::kLowerTail)
                                     : response->at(3 * kSides[s].sign)) /
                         context.unit;
    out.quantile = model::controlled_quantile(values, weights, above, responses, response_weights, sweep_point, s == 1);
    out.effective = model::effective_count(weights);
  } catch (const std::domain_error& error) {
    out.undecided = std::string("the ") + kSides[s].name + " tail dies: " + error.what();
  }
  return out;
}

// PAIR TAILS
// The pair seed's dies at the reference point, centred on the turned direction of each side where
// its turn is not 0.
void pair_tails(Context& context, const Lattice& lattice, const GridModels& models, const ReferenceSweep& sweep,
                const MonteCarloSettings& settings, ViewTables& views, MonteCarloRun& out) {
  const GridRun& grid = context.grid;
  const size_t row = lattice.reference_row, column = lattice.reference_column;
  std::vector<PointSpec> bases;
  for (size_t k = 0; k < context.sequences; ++k) bases.push_back(grid.used.at(sim::point_tag(row, column, k)));
  auto centre_of = [&](int side, size_t sequence, bool slew, size_t edge) {
    const EdgeTurn& turn = lattice.point_turns.at(bases[sequence].tag)[slew][edge];
    return turn.problem.empty() && turn.turn[side] != 0 ? turn.unit[side]
                                                         : lattice.direction(double(row), double(column), sequence, slew, edge).unit;
  };
  TailDies tails = run_tail_dies(context, bases, centre_of, settings.pair_seed, "tail_pair");

  std::ostringstream csv;
  csv << "pin,related_pin,when,table,seed,side,dies,failed,effective,quantile\n";
  const std::vector<GridEntry>& reference = models.at({row, column});
  for (size_t t = 0; t < context.tables.size(); ++t) {
    const ArcTable& table = context.tables[t];
    const GridEntry& entry = reference[t];
    ViewSummary& summary = out.summary[t];
    std::vector<double> unit = lattice.direction(double(row), double(column), table.sequence, table.slew, entry.edge).unit;
    unit.resize(context.device_count, 0.0);
    const EdgeTurn& turn = lattice.point_turns.at(bases[table.sequence].tag)[table.slew][entry.edge];
    SideQuantile sides[2];
    std::string undecided;
    for (int s = 0; s < 2; ++s) {
      sides[s] = side_quantile(context, tails, s, table, entry, unit, trusted_across(turn, s, unit), sweep.nodes[t]);
      if (undecided.empty()) undecided = sides[s].undecided;
      bool decided = sides[s].undecided.empty();
      csv << context.arc_fields(table) << "," << tails.seed << "," << kSides[s].name << "," << kTailDies << ","
          << sides[s].failed << "," << (decided ? liberty::format_value(sides[s].effective) : "") << ","
          << (decided ? liberty::format_value(sides[s].quantile) : "") << "\n";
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
    double quantile[2] = {sides[0].quantile, sides[1].quantile};
    summary.has_tail = true;
    summary.tail_lower = quantile[0];
    summary.tail_upper = quantile[1];
    summary.tail_effective = std::min(sides[0].effective, sides[1].effective);
    for (int side : {kEarly, kLate}) {
      double value = typical + entry.addition[side] / context.unit;
      TailJudgement judged = judge_tail(value, typical, mean_entry, summary.cv_mean, summary.pair_cv_mean,
                                        quantile[side], sigma, spread, side);
      summary.tail_error[side] = judged.share;
      if (judged.share > 1 && views.problem[t][side].empty())
        views.problem[t][side] = "pair tail: " + judged.text + " of the pair seed (" + sim::number(judged.share) +
                                 " of 15 % of sigma " + sim::number(sigma) + ")";
    }
  }
  out.tail_csv = csv.str();
}

}  // namespace racorr::app::statistical
