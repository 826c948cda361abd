#include <algorithm>
#include <cmath>

#include "app/statistical_steps.h"
#include "sim/deck.h"

namespace racorr::app::statistical {

// TURNED DIRECTIONS
// The forward difference at one sigma carries half the device's second derivative, which the
// zero-shift sensitivities give, so it is taken off. The gradient at -3 u is that of a response
// whose log is quadratic, reflected from those at 0 and +3 u, so the lower side needs no probes of
// its own; near threshold T' grows by a factor a sigma, where a reflection in T' itself turns the
// lower direction onto the upper one.
TurnedUnits turned_units(const std::vector<double>& first, const std::vector<double>& second,
                         const std::vector<double>& differences, const std::vector<double>& device_sigma,
                         const std::array<double, 3>& runs) {
  size_t n = device_sigma.size();
  if (first.size() != n || second.size() != n || differences.size() != n)
    throw std::invalid_argument("a turn needs B_k, D_k and a probe for each of the " + std::to_string(n) + " devices");
  for (double run : runs)
    if (!(run > 0) || !std::isfinite(run)) throw std::invalid_argument("a turn needs T' above 0 at -3, 0 and +3 sigma");
  std::vector<double> upper(n), lower(n);
  for (size_t k = 0; k < n; ++k) {
    double s = device_sigma[k];
    if (!std::isfinite(differences[k]) || !std::isfinite(first[k]) || !std::isfinite(second[k]))
      throw std::invalid_argument("the probe of device " + std::to_string(k) + " is not a finite number");
    upper[k] = differences[k] - 0.5 * second[k] * s * s;
    lower[k] = runs[0] * (2 * first[k] * s / runs[1] - upper[k] / runs[2]);
  }
  return {model::normalised(upper), model::normalised(lower), upper, lower};
}

double outer_part(double turned, double along, int side) {
  if (!std::isfinite(turned) || !std::isfinite(along)) throw std::invalid_argument("a run of the turn is not a finite number");
  return side == kLate ? std::max(0.0, turned - along) : std::min(0.0, turned - along);
}

std::string turn_tag(const std::string& base, bool slew, int side) {
  return base + (slew ? "t" : "d") + (side == kLate ? "p3v" : "n3v");
}

namespace {

std::string probe_tag(const std::string& base, bool slew, size_t device) {
  return base + (slew ? "t" : "d") + "p3k" + std::to_string(device);
}

std::string along_tag(const std::string& base, bool slew, int side) {
  return base + (slew ? "t" : "d") + (side == kLate ? "p3" : "n3");
}

bool zero_vector(const std::vector<double>& vector) {
  return std::all_of(vector.begin(), vector.end(), [](double value) { return value == 0; });
}

// TURNS
Turns turns_at(const Context& context, const TurnPoint& point, const Runs& along, const Runs& probes,
               TurnedDirections& turned) {
  const auto& devices = context.run.devices();
  const std::string& base = point.base.tag;
  Turns turns(2);
  for (int slew = 0; slew < 2; ++slew) {
    const auto& directions = point.directions[slew];
    turns[slew].resize(directions.size());
    for (size_t e = 0; e < directions.size(); ++e) {
      EdgeTurn& turn = turns[slew][e];
      const Direction& direction = directions[e];
      const EdgeSpread& spread = point.spreads[slew][e];
      Direction upper = direction, lower = direction;
      if (!direction.problem.empty()) turn.problem = direction.problem;
      if (turn.problem.empty() && !spread.problem.empty()) turn.problem = spread.problem;
      const EdgeResult& plus = along.at(along_tag(base, slew, kLate))[e];
      if (turn.problem.empty() && direction.spread() && !plus.ok)
        turn.problem = "the run at +3 sigma failed: " + plus.problem;
      std::vector<double> differences;
      for (size_t k = 0; k < context.device_count && turn.problem.empty() && direction.spread(); ++k) {
        const EdgeResult& probe = probes.at(probe_tag(base, slew, k))[e];
        if (!probe.ok)
          turn.problem = "the probe of " + devices[k].name + " at +3 sigma failed: " + probe.problem;
        else
          differences.push_back(value_of(probe, slew) - value_of(plus, slew));
      }
      if (turn.problem.empty() && direction.spread()) {
        const EdgeResult& minus = along.at(along_tag(base, slew, kEarly))[e];
        if (!minus.ok) turn.problem = "the run at -3 sigma failed: " + minus.problem;
        if (!point.centre[e].ok && turn.problem.empty()) turn.problem = "the run with no shift failed";
      }
      if (turn.problem.empty() && direction.spread()) {
        double offset = slew ? 0 : context.offset(point.base.slew);
        std::array<double, 3> runs = {value_of(along.at(along_tag(base, slew, kEarly))[e], slew) + offset,
                                      value_of(point.centre[e], slew) + offset, value_of(plus, slew) + offset};
        TurnedUnits units;
        try {
          units = turned_units(spread.first, spread.second, differences, context.device_sigma, runs);
        } catch (const std::invalid_argument& error) {
          turn.problem = error.what();
        }
        if (!zero_vector(units.upper)) upper.unit = units.upper;
        if (!zero_vector(units.lower)) lower.unit = units.lower;
        turn.gradient = {units.lower_gradient, units.upper_gradient};
      }
      turned[slew][kEarly].push_back(lower);
      turned[slew][kLate].push_back(upper);
      turn.unit = {lower.unit, upper.unit};
    }
  }
  return turns;
}

}  // namespace

// At every point the probes first, then one run on each side's turned directions; the turn of a
// side keeps only the part outside the run along u.
std::map<std::string, Turns> run_turns(Context& context, const std::vector<TurnPoint>& points, const Runs& along,
                                       const std::string& name) {
  std::vector<PointSpec> specs;
  for (const auto& point : points)
    for (int slew = 0; slew < 2; ++slew)
      for (size_t k = 0; k < context.device_count; ++k) {
        PointSpec spec = point.base;
        spec.tag = probe_tag(point.base.tag, slew, k);
        spec.charge = false;
        spec.shifts.clear();
        for (const auto& direction : point.directions[slew]) {
          std::vector<double> shifts = direction.shifts(3, context.device_sigma);
          shifts[k] += context.device_sigma[k];
          spec.shifts.push_back(shifts);
        }
        specs.push_back(spec);
      }
  Runs probes = context.runner(name + "_probe", specs, context.failed);

  // TURNED RUNS
  specs.clear();
  std::map<std::string, Turns> turns;
  for (const auto& point : points) {
    TurnedDirections directions;
    turns[point.base.tag] = turns_at(context, point, along, probes, directions);
    for (int slew = 0; slew < 2; ++slew)
      for (int side : {kEarly, kLate}) {
        PointSpec spec = point.base;
        spec.tag = turn_tag(point.base.tag, slew, side);
        spec.charge = false;
        spec.shifts.clear();
        for (const auto& direction : directions[slew][side])
          spec.shifts.push_back(direction.shifts(side == kLate ? 3 : -3, context.device_sigma));
        specs.push_back(spec);
      }
  }
  Runs ended = context.runner(name + "_turned", specs, context.failed);

  // OUTER PART
  for (const auto& point : points)
    for (int slew = 0; slew < 2; ++slew)
      for (size_t e = 0; e < point.directions[slew].size(); ++e) {
        EdgeTurn& turn = turns.at(point.base.tag)[slew][e];
        if (!turn.problem.empty() || !point.directions[slew][e].spread()) continue;
        for (int side : {kEarly, kLate}) {
          const EdgeResult& own = along.at(along_tag(point.base.tag, slew, side))[e];
          const EdgeResult& run = ended.at(turn_tag(point.base.tag, slew, side))[e];
          if (!own.ok && turn.problem.empty())
            turn.problem = std::string("the run at ") + (side == kLate ? "+" : "-") + "3 sigma failed: " + own.problem;
          if (!run.ok && turn.problem.empty())
            turn.problem = std::string("the turned run at ") + (side == kLate ? "+" : "-") + "3 sigma failed: " + run.problem;
          if (!turn.problem.empty()) break;
          turn.turn[side] = outer_part(value_of(run, slew), value_of(own, slew), side);
        }
      }
  return turns;
}

}  // namespace racorr::app::statistical
