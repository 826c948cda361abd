#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdint>
#include <limits>
#include <stdexcept>
#include <vector>

#include <boost/random/mersenne_twister.hpp>
#include <boost/random/normal_distribution.hpp>

#include "model/importance.h"
#include "model/three_point.h"

namespace {

using racorr::model::effective_count;
using racorr::model::kLowerTail;
using racorr::model::mixture_weight;
using racorr::model::weighted_lower_quantile;
using racorr::model::weighted_upper_quantile;
using Vector = std::vector<double>;

const double nan = std::numeric_limits<double>::quiet_NaN();

// KNOWN LOGNORMAL

// T = exp(a (u . z)) with u a unit vector in three dimensions, so T passes exp(3 a) exactly where
// u . z passes 3, the upper 3-sigma point of the fresh dies.
struct Lognormal {
  double a = 0.1;
  Vector u = {1.0 / 3, 2.0 / 3, 2.0 / 3};
  double at(const Vector& die) const { return std::exp(a * (u[0] * die[0] + u[1] * die[1] + u[2] * die[2])); }
  Vector along(double s) const { return {s * u[0], s * u[1], s * u[2]}; }
  // Position of a value along u, in sigmas
  double sigmas(double value) const { return std::log(value) / a; }
};

struct Dies {
  Vector values, weights;
};

// Die i is drawn around centre i modulo the number of centres.
Dies draw(const Lognormal& model, const std::vector<Vector>& centres, size_t count, uint64_t seed) {
  boost::random::mt19937_64 engine(seed);
  boost::random::normal_distribution<double> normal(0.0, 1.0);
  Dies dies;
  for (size_t i = 0; i < count; ++i) {
    const Vector& centre = centres[i % centres.size()];
    Vector die(3);
    for (size_t k = 0; k < 3; ++k) die[k] = centre[k] + normal(engine);
    dies.values.push_back(model.at(die));
    dies.weights.push_back(mixture_weight(die, centres));
  }
  return dies;
}

// With N dies around 3u the weighted share above the 3-sigma point has a relative standard error
// of sqrt((e^9 Q(6) / Q(3)^2 - 1) / N), 2.9 % at N = 4000, which is 0.009 sigma on the quantile.
// An equal mixture of 3u and -3u doubles the second moment, giving 4.4 % and 0.013 sigma. The
// tolerances are about 4.5 standard errors.
const size_t kDies = 4000;
const double kOneCentreTolerance = 0.04, kTwoCentreTolerance = 0.06;  // sigma

TEST(Importance, UpperThreeSigmaPointOfALognormal) {
  Lognormal model;
  Dies dies = draw(model, {model.along(3)}, kDies, 17);
  const double quantile = weighted_upper_quantile(dies.values, dies.weights, kLowerTail);
  EXPECT_NEAR(model.sigmas(quantile), 3, kOneCentreTolerance);
}

TEST(Importance, LowerThreeSigmaPointOfALognormal) {
  Lognormal model;
  Dies dies = draw(model, {model.along(-3)}, kDies, 18);
  const double quantile = weighted_lower_quantile(dies.values, dies.weights, kLowerTail);
  EXPECT_NEAR(model.sigmas(quantile), -3, kOneCentreTolerance);
}

TEST(Importance, MixtureOfTwoCentresGivesBothTails) {
  Lognormal model;
  Dies dies = draw(model, {model.along(3), model.along(-3)}, kDies, 19);
  EXPECT_NEAR(model.sigmas(weighted_upper_quantile(dies.values, dies.weights, kLowerTail)), 3, kTwoCentreTolerance);
  EXPECT_NEAR(model.sigmas(weighted_lower_quantile(dies.values, dies.weights, kLowerTail)), -3, kTwoCentreTolerance);
}

// MIXTURE WEIGHT

TEST(Importance, MixtureWeightByHand) {
  // One centre c in one dimension: phi(z) / phi(z - c) = exp(c^2 / 2 - c z).
  EXPECT_NEAR(mixture_weight({3.5}, {{3}}), std::exp(-6.0), 1e-15);
  // Two centres: exp(-1/2) / (exp(-1/2) / 2 + exp(-9/2) / 2)
  EXPECT_NEAR(mixture_weight({1}, {{2}, {-2}}), 2 / (1 + std::exp(-4.0)), 1e-14);
  // In three dimensions only the component along the centre counts.
  EXPECT_NEAR(mixture_weight({1, 5, -7}, {{3, 0, 0}}), std::exp(4.5 - 3), 1e-13);
  // Both densities underflow 40 sigma out, and their ratio exp(1/2) does not.
  EXPECT_NEAR(mixture_weight({40, 0}, {{0, 1}}), std::exp(0.5), 1e-14);
}

TEST(Importance, GarbledMixtureInputFails) {
  EXPECT_THROW(mixture_weight({1, 2}, {}), std::invalid_argument);
  EXPECT_THROW(mixture_weight({}, {{}}), std::invalid_argument);
  EXPECT_THROW(mixture_weight({1, 2}, {{3, 0, 0}}), std::invalid_argument);
  EXPECT_THROW(mixture_weight({1, 2}, {{3, 0}, {3}}), std::invalid_argument);
  EXPECT_THROW(mixture_weight({1, nan}, {{3, 0}}), std::invalid_argument);
  EXPECT_THROW(mixture_weight({1, 2}, {{3, nan}}), std::invalid_argument);
}

// WEIGHTED QUANTILES

TEST(Importance, EqualWeightsByHand) {
  // Three dies of weight 1 stand at shares 1/6, 1/2 and 5/6 counted from the far end.
  const Vector values = {3, 1, 2}, weights = {1, 1, 1};
  EXPECT_DOUBLE_EQ(weighted_upper_quantile(values, weights, 1.0 / 3), 2.5);
  EXPECT_DOUBLE_EQ(weighted_upper_quantile(values, weights, 1.0 / 6), 3);
  EXPECT_DOUBLE_EQ(weighted_upper_quantile(values, weights, 0.1), 3);
  EXPECT_DOUBLE_EQ(weighted_upper_quantile(values, weights, 2.0 / 3), 1.5);
  EXPECT_DOUBLE_EQ(weighted_upper_quantile(values, weights, 0.9), 1);
  EXPECT_DOUBLE_EQ(weighted_upper_quantile(values, weights, 1), 1);
  EXPECT_DOUBLE_EQ(weighted_lower_quantile(values, weights, 1.0 / 3), 1.5);
  EXPECT_DOUBLE_EQ(weighted_lower_quantile(values, weights, 0.1), 1);
  EXPECT_DOUBLE_EQ(weighted_lower_quantile(values, weights, 1), 3);
}

TEST(Importance, UnequalValuesInBothOrders) {
  // Values 1 and 2 of weights 3 and 1 over N = 2. Upper: 2 stands at 1/4 and 1 at 5/4. Lower: 1
  // stands at 3/4 and 2 at 7/4.
  for (bool swapped : {false, true}) {
    SCOPED_TRACE(swapped);
    const Vector values = swapped ? Vector{2, 1} : Vector{1, 2};
    const Vector weights = swapped ? Vector{1, 3} : Vector{3, 1};
    EXPECT_DOUBLE_EQ(weighted_upper_quantile(values, weights, 0.75), 1.5);
    EXPECT_DOUBLE_EQ(weighted_upper_quantile(values, weights, 0.2), 2);
    EXPECT_DOUBLE_EQ(weighted_upper_quantile(values, weights, 1.5), 1);
    EXPECT_DOUBLE_EQ(weighted_lower_quantile(values, weights, 1.25), 1.5);
    EXPECT_DOUBLE_EQ(weighted_lower_quantile(values, weights, 0.5), 1);
    EXPECT_DOUBLE_EQ(weighted_lower_quantile(values, weights, 2), 2);
  }
}

TEST(Importance, DieOfZeroWeightDoesNotMoveTheQuantile) {
  EXPECT_DOUBLE_EQ(weighted_upper_quantile({1, 100, 2}, {1, 0, 1}, 0.1), 2);
  EXPECT_DOUBLE_EQ(weighted_lower_quantile({1, -100, 2}, {1, 0, 1}, 0.1), 1);
}

TEST(Importance, QuantileIsContinuousAndMonotoneInTheTail) {
  boost::random::mt19937_64 engine(5);
  boost::random::normal_distribution<double> normal(0.0, 1.0);
  Vector values, weights;
  for (int i = 0; i < 50; ++i) {
    values.push_back(normal(engine));
    weights.push_back(std::exp(normal(engine)));
  }
  double total = 0;
  for (double weight : weights) total += weight;
  total /= values.size();

  // A step in the tail moves the quantile by at most the value range times the step over the
  // least spacing of two neighbouring dies on the share axis, (w_i + w_j) / (2 N) >= (least weight) / N.
  const double least = *std::min_element(weights.begin(), weights.end());
  const double range = *std::max_element(values.begin(), values.end()) - *std::min_element(values.begin(), values.end());
  const int steps = 20000;
  const double step = total / steps;
  double upper = weighted_upper_quantile(values, weights, step);
  double lower = weighted_lower_quantile(values, weights, step);
  for (int n = 2; n <= steps; ++n) {
    const double tail = std::min(n * step, total);
    const double next_upper = weighted_upper_quantile(values, weights, tail);
    const double next_lower = weighted_lower_quantile(values, weights, tail);
    ASSERT_LE(next_upper, upper) << "tail " << tail;
    ASSERT_GE(next_lower, lower) << "tail " << tail;
    ASSERT_LE(upper - next_upper, range * step * values.size() / least) << "tail " << tail;
    ASSERT_LE(next_lower - lower, range * step * values.size() / least) << "tail " << tail;
    upper = next_upper;
    lower = next_lower;
  }
}

TEST(Importance, GarbledDiesFail) {
  EXPECT_THROW(weighted_upper_quantile({1, 2, 3}, {1, 1}, 0.1), std::invalid_argument);
  EXPECT_THROW(weighted_lower_quantile({1, 2}, {1, 1, 1}, 0.1), std::invalid_argument);
  EXPECT_THROW(weighted_upper_quantile({1, nan, 3}, {1, 1, 1}, 0.1), std::invalid_argument);
  EXPECT_THROW(weighted_upper_quantile({1, std::numeric_limits<double>::infinity(), 3}, {1, 1, 1}, 0.1),
               std::invalid_argument);
  EXPECT_THROW(weighted_lower_quantile({1, 2, 3}, {1, nan, 1}, 0.1), std::invalid_argument);
  EXPECT_THROW(weighted_upper_quantile({1, 2, 3}, {1, -1e-300, 1}, 0.1), std::invalid_argument);
  EXPECT_THROW(weighted_lower_quantile({1, 2, 3}, {1, -1, 1}, 0.1), std::invalid_argument);
  EXPECT_THROW(weighted_upper_quantile({1, 2, 3}, {1, 1, 1}, 0), std::invalid_argument);
  EXPECT_THROW(weighted_upper_quantile({1, 2, 3}, {1, 1, 1}, -0.1), std::invalid_argument);
  EXPECT_THROW(weighted_lower_quantile({1, 2, 3}, {1, 1, 1}, nan), std::invalid_argument);
}

TEST(Importance, TooLittleWeightFails) {
  // The three dies hold a share of (0.25 + 0.5 + 0.75) / 3 = 0.5, exact in binary.
  const Vector values = {1, 2, 3}, weights = {0.25, 0.5, 0.75};
  const double total = 0.5;
  EXPECT_DOUBLE_EQ(weighted_upper_quantile(values, weights, total), 1);
  EXPECT_DOUBLE_EQ(weighted_lower_quantile(values, weights, total), 3);
  EXPECT_THROW(weighted_upper_quantile(values, weights, total * (1 + 1e-12)), std::domain_error);
  EXPECT_THROW(weighted_lower_quantile(values, weights, total * (1 + 1e-12)), std::domain_error);
  EXPECT_THROW(weighted_upper_quantile(values, {0, 0, 0}, 1e-9), std::domain_error);
  EXPECT_THROW(weighted_lower_quantile({}, {}, 0.1), std::domain_error);
}

// EFFECTIVE COUNT

TEST(Importance, EffectiveCountByHand) {
  EXPECT_DOUBLE_EQ(effective_count({1, 1, 1, 1}), 4);
  EXPECT_DOUBLE_EQ(effective_count({1, 0, 0, 0}), 1);
  EXPECT_DOUBLE_EQ(effective_count({2, 1}), 9.0 / 5);
  EXPECT_DOUBLE_EQ(effective_count({1e300, 1e300}), 2);
  EXPECT_EQ(effective_count({0, 0}), 0);
  EXPECT_EQ(effective_count({}), 0);
  EXPECT_THROW(effective_count({1, -1e-300}), std::invalid_argument);
  EXPECT_THROW(effective_count({1, nan}), std::invalid_argument);
}

// CONTROLLED QUANTILE

// 100 dies around 3u, as a side of the pair runs, with a response g that is the delay along u alone.
struct ControlledDies {
  Vector values, weights, responses;
};

ControlledDies draw_controlled(const Lognormal& model, double off_direction, uint64_t seed) {
  boost::random::mt19937_64 engine(seed);
  boost::random::normal_distribution<double> normal(0.0, 1.0);
  const Vector v = {2.0 / 3, 1.0 / 3, -2.0 / 3};  // at right angles to u
  ControlledDies dies;
  for (size_t i = 0; i < 100; ++i) {
    Vector die(3);
    for (size_t k = 0; k < 3; ++k) die[k] = model.along(3)[k] + normal(engine);
    double along = model.u[0] * die[0] + model.u[1] * die[1] + model.u[2] * die[2];
    double across = v[0] * die[0] + v[1] * die[1] + v[2] * die[2];
    dies.responses.push_back(std::exp(model.a * along));
    dies.values.push_back(std::exp(model.a * along) + off_direction * across * across);
    dies.weights.push_back(mixture_weight(die, {model.along(3)}));
  }
  return dies;
}

TEST(Importance, ControlledQuantileIsExactOnTheDirection) {
  Lognormal model;
  ControlledDies dies = draw_controlled(model, 0, 21);
  double point = racorr::model::controlled_quantile(dies.values, dies.weights, {}, dies.responses, dies.weights,
                                                    std::exp(3 * model.a), true);
  EXPECT_DOUBLE_EQ(point, std::exp(3 * model.a));
}

// T = exp(a s) + c w^2 with w standard normal at right angles to s: the 99.865 % point of T from
// 10^6 plain draws against the controlled and the plain weighted points of 200 sets of 100 dies.
// The control takes out the noise of the weights on exp(a s), so its spread is far below the
// plain estimate's.
TEST(Importance, ControlledQuantileCutsTheNoiseOfTheWeights) {
  Lognormal model;
  model.a = 0.3;
  const double off = 0.02;
  boost::random::mt19937_64 engine(5);
  boost::random::normal_distribution<double> normal(0.0, 1.0);
  Vector plain;
  for (int i = 0; i < 1000000; ++i) {
    double s = normal(engine), w = normal(engine);
    plain.push_back(std::exp(model.a * s) + off * w * w);
  }
  std::sort(plain.begin(), plain.end());
  const double truth = plain[size_t((1 - kLowerTail) * plain.size())];
  double controlled_sum = 0, controlled_squares = 0, weighted_squares = 0;
  const int sets = 200;
  for (int set = 0; set < sets; ++set) {
    ControlledDies dies = draw_controlled(model, off, 100 + set);
    double controlled = racorr::model::controlled_quantile(dies.values, dies.weights, {}, dies.responses, dies.weights,
                                                           std::exp(3 * model.a), true);
    double weighted = weighted_upper_quantile(dies.values, dies.weights, kLowerTail);
    controlled_sum += controlled - truth;
    controlled_squares += (controlled - truth) * (controlled - truth);
    weighted_squares += (weighted - truth) * (weighted - truth);
  }
  double controlled_error = std::sqrt(controlled_squares / sets), weighted_error = std::sqrt(weighted_squares / sets);
  double sigma = std::exp(model.a * 3) - std::exp(model.a * 2);  // one sigma of T near its 3-sigma point
  EXPECT_LT(std::abs(controlled_sum / sets), 0.05 * sigma);
  EXPECT_LT(controlled_error, 0.5 * weighted_error);
  EXPECT_LT(controlled_error, 0.1 * sigma);
}

// A die that never settled stands above every settled die: the same as that die settled at a
// value past all others, on either side.
TEST(Importance, UnsettledDieStandsAboveEverySettledDie) {
  Lognormal model;
  ControlledDies dies = draw_controlled(model, 0.01, 31);
  size_t slowest = std::max_element(dies.values.begin(), dies.values.end()) - dies.values.begin();
  Vector values = dies.values, weights = dies.weights, above = {dies.weights[slowest]};
  values.erase(values.begin() + slowest);
  weights.erase(weights.begin() + slowest);
  Vector far = dies.values;
  far[slowest] = 1e9;
  Vector responses = dies.responses, response_weights = dies.weights;
  for (bool upper : {true, false}) {
    double unsettled = racorr::model::controlled_quantile(values, weights, above, responses, response_weights, 1.5, upper);
    double settled = racorr::model::controlled_quantile(far, dies.weights, {}, responses, response_weights, 1.5, upper);
    EXPECT_NEAR(unsettled, settled, 1e-12) << (upper ? "upper" : "lower");
  }
}

TEST(Importance, ControlledQuantileGarbledOrTooHeavyAboveFails) {
  EXPECT_THROW(racorr::model::controlled_quantile({1, 2}, {1, 1}, {}, {1}, {1}, 1, true), std::invalid_argument);
  EXPECT_THROW(racorr::model::controlled_quantile({1, 2}, {1, 1}, {1}, {1, 2}, {1, 1}, 1, true), std::invalid_argument);
  // One unsettled die of two with weight 1 holds half the share, far past the tail.
  EXPECT_THROW(racorr::model::controlled_quantile({1}, {1}, {1}, {1, 2}, {1, 1}, 1, true), std::domain_error);
}

}  // namespace
