#include <gtest/gtest.h>

#include <cmath>

#include "model/monte_carlo.h"
#include "model/three_point.h"

namespace {

using namespace racorr::model;

// DIES

TEST(MonteCarlo, TwoInstancePathsDrawDifferentShifts) {
  double first = device_shift(11, "X0", "INVx1_ASAP7_75t_R", "MM1", 0, 0.02);
  double second = device_shift(11, "X1", "INVx1_ASAP7_75t_R", "MM1", 0, 0.02);
  EXPECT_NE(first, second);
  EXPECT_NE(device_shift(11, "X0", "INVx1_ASAP7_75t_R", "MM1", 0, 0.02), device_shift(11, "X0", "INVx1_ASAP7_75t_R", "MM2", 0, 0.02));
  EXPECT_NE(device_shift(11, "X0", "INVx1_ASAP7_75t_R", "MM1", 0, 0.02), device_shift(11, "X0", "INVx1_ASAP7_75t_R", "MM1", 1, 0.02));
  EXPECT_NE(device_shift(11, "X0", "INVx1_ASAP7_75t_R", "MM1", 0, 0.02), device_shift(12, "X0", "INVx1_ASAP7_75t_R", "MM1", 0, 0.02));
  EXPECT_NE(device_shift(11, "X0", "INVx1_ASAP7_75t_R", "MM1", 0, 0.02), device_shift(11, "X0", "INVx1_ASAP7_75t_L", "MM1", 0, 0.02));
}

TEST(MonteCarlo, OneKeyAlwaysDrawsTheSameShift) {
  EXPECT_EQ(device_shift(11, "X0", "INVx1_ASAP7_75t_R", "MM1", 7, 0.02), device_shift(11, "X0", "INVx1_ASAP7_75t_R", "MM1", 7, 0.02));
  EXPECT_DOUBLE_EQ(device_shift(11, "X0", "INVx1_ASAP7_75t_R", "MM1", 7, 0.04), 2 * device_shift(11, "X0", "INVx1_ASAP7_75t_R", "MM1", 7, 0.02));
}

TEST(MonteCarlo, ShiftsAreNormalWithTheirSigma) {
  const int count = 20000;
  double sum = 0, squares = 0;
  for (int i = 0; i < count; ++i) {
    double shift = device_shift(11, "X0", "INVx1_ASAP7_75t_R", "MM3", i, 0.015);
    sum += shift;
    squares += shift * shift;
  }
  double mean = sum / count, sigma = std::sqrt(squares / count - mean * mean);
  EXPECT_NEAR(mean, 0, 4 * 0.015 / std::sqrt(count));
  EXPECT_NEAR(sigma, 0.015, 0.015 * 0.03);
}

TEST(MonteCarlo, AShiftNeedsAPathACellAndADevice) {
  EXPECT_THROW(device_shift(11, "", "INVx1_ASAP7_75t_R", "MM1", 0, 0.02), std::invalid_argument);
  EXPECT_THROW(device_shift(11, "X0", "", "MM1", 0, 0.02), std::invalid_argument);
  EXPECT_THROW(device_shift(11, "X0", "INVx1_ASAP7_75t_R", "", 0, 0.02), std::invalid_argument);
}

// CONTROL VARIATES

// A response that is exactly quadratic in the shifts leaves T - Q constant, so the control-variate
// mean is the model mean T0 + sum D_k sigma_k^2 / 2 for any set of samples, with no error.
TEST(MonteCarlo, ControlVariateMeanOfAPlantedQuadraticIsTheHandValue) {
  std::vector<double> first = {2e-10, -1e-10}, second = {4e-9, 1e-9}, sigmas = {0.01, 0.02};
  std::vector<double> values, variates, responses;
  for (size_t i = 0; i < 5; ++i) {
    std::vector<double> shifts = {device_shift(5, "X0", "INVx1_ASAP7_75t_R", "MM1", i, sigmas[0]), device_shift(5, "X0", "INVx1_ASAP7_75t_R", "MM2", i, sigmas[1])};
    double value = 100e-12;
    for (size_t k = 0; k < 2; ++k) value += first[k] * shifts[k] + second[k] * shifts[k] * shifts[k] / 2;
    values.push_back(value);
    variates.push_back(quadratic_variate(first, second, sigmas, shifts));
    responses.push_back(0);
  }
  SampleStatistics statistics = sample_statistics(values, variates, responses, 0);
  // 100 ps + (4e-9 * 1e-4 + 1e-9 * 4e-4) / 2 = 100.4 ps
  EXPECT_NEAR(statistics.cv_mean, 100.4e-12, 1e-18);
  EXPECT_NEAR(statistics.cv_mean_error, 0, 1e-18);
  EXPECT_GT(std::abs(statistics.plain_mean - 100.4e-12), 1e-16);
}

// Where every sample lies on the sweep response, the sample variances of T and g cancel and the
// control-variate sigma is the exact sigma of g.
TEST(MonteCarlo, ControlVariateSigmaOfAPlantedResponseIsItsExactSigma) {
  SweepResponse response({-3, -2, -1, 0, 1, 2, 3}, {3, 2, 1, 0, 1, 2, 3}, 0, SweepResponse::Join::linear);  // |s|
  std::vector<double> values, variates, responses;
  for (size_t i = 0; i < 12; ++i) {
    double s = device_shift(3, "X0", "INVx1_ASAP7_75t_R", "MM1", i, 1.0);
    values.push_back(response.at(s));
    variates.push_back(0);
    responses.push_back(response.at(s));
  }
  SampleStatistics statistics = sample_statistics(values, variates, responses, response.variance());
  ASSERT_TRUE(statistics.has_cv_sigma);
  EXPECT_NEAR(statistics.cv_sigma, std::sqrt(1 - 2 / M_PI), 1e-9);  // sigma of |s|
  EXPECT_NEAR(response.mean(), std::sqrt(2 / M_PI), 1e-9);
}

TEST(MonteCarlo, StraightSweepHasTheVarianceOfItsSlope) {
  SweepResponse response({-3, -2, -1, 0, 1, 2, 3}, {94, 96, 98, 100, 102, 104, 106}, 0, SweepResponse::Join::linear);
  EXPECT_NEAR(response.variance(), 4, 1e-9);
  EXPECT_NEAR(response.mean(), 100, 1e-9);
  EXPECT_DOUBLE_EQ(response.at(4.5), 109);
  EXPECT_DOUBLE_EQ(response.at(-3.5), 93);
  EXPECT_DOUBLE_EQ(response.at(0.25), 100.5);
}

// T' = exp(a + b s) is lognormal over a normal s, with mean exp(a + b^2 / 2) and variance
// exp(2 a + b^2) (exp(b^2) - 1); the join in log T' is exact for it.
TEST(MonteCarlo, LogarithmicSweepOfAnExponentialIsLognormal) {
  const double a = std::log(300.0), b = 0.9, offset = 25;
  std::vector<double> steps = {-4, -3, -2, -1, 0, 1, 2, 3, 4, 5}, ramp_delays;
  for (double s : steps) ramp_delays.push_back(std::exp(a + b * s));
  SweepResponse response(steps, ramp_delays, offset);
  EXPECT_NEAR(response.mean(), std::exp(a + b * b / 2) - offset, 1e-6 * std::exp(a));
  EXPECT_NEAR(response.variance(), std::exp(2 * a + b * b) * (std::exp(b * b) - 1), 1e-6 * std::exp(2 * a));
  EXPECT_NEAR(response.at(7), std::exp(a + 7 * b) - offset, 1e-9 * std::exp(a + 7 * b));
  EXPECT_NEAR(response.at(-4.5), std::exp(a - 4.5 * b) - offset, 1e-9);
  EXPECT_THROW(SweepResponse({0, 1}, {0.0, 1.0}), std::invalid_argument);
  EXPECT_THROW(SweepResponse({0, 0.5}, {1.0, 2.0}), std::invalid_argument);
}

// A delay that is a sum of one-device exponentials, exp(a_k z_k), is carried exactly by the
// surrogate, and its variance is that of a sum of independent lognormals,
// sum_k exp(a_k^2) (exp(a_k^2) - 1).
TEST(MonteCarlo, SurrogateOfASeparableDelayIsExact) {
  const std::vector<double> a = {0.5, 0.3, -0.1}, unit = {0.8, 0.6, 0.0};
  std::vector<double> steps = {-4, -3, -2, -1, 0, 1, 2, 3, 4, 5}, along;
  std::vector<SweepResponse> devices;
  for (size_t k = 0; k < a.size(); ++k) {
    std::vector<double> values;
    for (double z : steps) values.push_back(std::exp(a[k] * z));
    devices.emplace_back(steps, values, 1.0);  // each term is exp(a_k z_k) - 1
  }
  for (double s : steps) {
    double value = 0;
    for (size_t k = 0; k < a.size(); ++k) value += std::exp(a[k] * unit[k] * s) - 1;
    along.push_back(value + 10);
  }
  SweepResponse direction(steps, along, 10);
  Surrogate surrogate(direction, devices, unit);
  // N0 far out and the others near typical, with s = u . z on a node of the sweep (3), where the
  // log join of the sum is exact.
  std::vector<double> die = {3.98, (3 - 0.8 * 3.98) / 0.6, 1.32};
  double expected = 0;
  for (size_t k = 0; k < a.size(); ++k) expected += std::exp(a[k] * die[k]) - 1;
  EXPECT_NEAR(surrogate.at(die), expected, 1e-6 * std::abs(expected));
  double variance = 0;
  for (double value : a) variance += std::exp(value * value) * (std::exp(value * value) - 1);
  EXPECT_NEAR(surrogate.variance(), variance, 0.02 * variance);  // 4 standard errors of 200,000 draws
  EXPECT_EQ(surrogate.variance(1000), surrogate.variance(1000));
  EXPECT_THROW(Surrogate(direction, devices, {0.8, 0.6}), std::invalid_argument);
  EXPECT_THROW(Surrogate(direction, devices, {0.8, 0.7, 0.0}), std::invalid_argument);
  EXPECT_THROW(surrogate.at({1.0, 2.0}), std::invalid_argument);
}

// Where every die lies on the sweep's own line (one device sets the delay), h is the sweep, and
// its variance is the sweep's by quadrature with no error from the draws.
TEST(MonteCarlo, SurrogateOnTheDirectionHasTheSweepsVarianceExactly) {
  std::vector<double> steps = {-3, -2, -1, 0, 1, 2, 3, 4, 5}, values, flat(9, 40.0);
  for (double s : steps) values.push_back(100 * std::exp(0.8 * s));
  SweepResponse direction(steps, values, 20);
  Surrogate surrogate(direction, {direction, SweepResponse(steps, flat, 20)}, {1.0, 0.0});
  EXPECT_NEAR(surrogate.variance(), direction.variance(), 1e-9 * direction.variance());
}

// On a large planted sample the control-variate figures agree with the plain ones: the delay is
// an alpha = 1 response to one device, plus a smaller response to a second device that the sweep
// of the first does not see.
TEST(MonteCarlo, ControlVariatesAgreeWithPlainStatisticsOnALargeSample) {
  const double vgs = 0.35, mu = 0.25, sigma = 0.012, a = 10e-12;
  auto delay = [&](double x, double y) { return a / (vgs - mu - x) + 20e-12 * y / sigma * 0.1; };
  double b1 = a / ((vgs - mu) * (vgs - mu)), d1 = 2 * a / std::pow(vgs - mu, 3), b2 = 2e-12 / sigma;
  std::vector<double> steps = {-3, -2, -1, 0, 1, 2, 3}, sweep;
  // The sweep runs along the direction of both devices; its response is read at x_i = w . dVt.
  double spread = std::sqrt(b1 * b1 + b2 * b2) * sigma, total = std::abs(b1) + std::abs(b2);
  for (double s : steps) sweep.push_back(delay(s * b1 * sigma * sigma / spread, s * b2 * sigma * sigma / spread));
  SweepResponse response(steps, sweep, 0, SweepResponse::Join::linear);
  double effective_sigma = spread / total;
  std::vector<double> values, variates, responses;
  for (size_t i = 0; i < 40000; ++i) {
    double x = device_shift(21, "X0", "INVx1_ASAP7_75t_R", "MM1", i, sigma), y = device_shift(21, "X0", "INVx1_ASAP7_75t_R", "MM2", i, sigma);
    values.push_back(delay(x, y));
    variates.push_back(quadratic_variate({b1, b2}, {d1, 0}, {sigma, sigma}, {x, y}));
    responses.push_back(response.at((b1 * x + b2 * y) / total / effective_sigma));
  }
  SampleStatistics statistics = sample_statistics(values, variates, responses, response.variance());
  ASSERT_TRUE(statistics.has_cv_sigma);
  double plain_error = statistics.plain_sigma / std::sqrt(values.size());
  EXPECT_NEAR(statistics.cv_mean, statistics.plain_mean, 4 * plain_error);
  EXPECT_LT(statistics.cv_mean_error, plain_error);
  EXPECT_NEAR(statistics.cv_sigma, statistics.plain_sigma, 0.03 * statistics.plain_sigma);
}

TEST(MonteCarlo, StatisticsRefuseGarbledSamples) {
  EXPECT_THROW(sample_statistics({1.0}, {0.0}, {0.0}, 0), std::invalid_argument);
  EXPECT_THROW(sample_statistics({1.0, 2.0}, {0.0}, {0.0, 0.0}, 0), std::invalid_argument);
  EXPECT_THROW(sample_statistics({1.0, NAN}, {0.0, 0.0}, {0.0, 0.0}, 0), std::invalid_argument);
  EXPECT_THROW(SweepResponse({0, 0, 1}, {1, 2, 3}), std::invalid_argument);
  EXPECT_THROW(SweepResponse({0, 13}, {1, 2}), std::invalid_argument);
  EXPECT_THROW(SweepResponse({0, 1}, {1, INFINITY}), std::invalid_argument);
  EXPECT_THROW(SweepResponse({0, 1, 2}, {1, 2}), std::invalid_argument);
}

TEST(MonteCarlo, NoCellSigmaWhereTheEstimateIsNotPositive) {
  // The samples spread far more along g than g's exact variance allows.
  SampleStatistics statistics = sample_statistics({1, 2, 3}, {0, 0, 0}, {-10, 0, 10}, 0.5);
  EXPECT_FALSE(statistics.has_cv_sigma);
}

// LIMITS

TEST(MonteCarlo, FailedSamplesJustPastOneIn200) {
  EXPECT_TRUE(failures_within_limit(0, 200));
  EXPECT_TRUE(failures_within_limit(1, 200));
  EXPECT_FALSE(failures_within_limit(2, 200));
  EXPECT_FALSE(failures_within_limit(1, 199));
  EXPECT_TRUE(failures_within_limit(2, 400));
  EXPECT_FALSE(failures_within_limit(3, 400));
}

TEST(MonteCarlo, SampleCountFromTheStandardError) {
  EXPECT_EQ(sized_count(2.0, 1.0, 25, 200), 100u);   // 25 (2 / 1)^2
  EXPECT_EQ(sized_count(0.5, 1.0, 25, 200), 25u);    // never below the samples already run
  EXPECT_EQ(sized_count(2.82, 1.0, 25, 200), 199u);  // just inside the limit
  EXPECT_EQ(sized_count(2.83, 1.0, 25, 200), 200u);  // just past it
  EXPECT_THROW(sized_count(1.0, 0.0, 25, 200), std::invalid_argument);
  EXPECT_THROW(sized_count(1.0, 1.0, 201, 200), std::invalid_argument);
}

TEST(MonteCarlo, SampleCountTakesTheLargestTableInEitherOrder) {
  EXPECT_EQ(sized_count(std::vector<double>{2.0, 3.0}, std::vector<double>{1.0, 1.0}, 25, 400), 225u);
  EXPECT_EQ(sized_count(std::vector<double>{3.0, 2.0}, std::vector<double>{1.0, 1.0}, 25, 400), 225u);
  EXPECT_EQ(sized_count(std::vector<double>{1.0, 1.0}, std::vector<double>{0.5, 0.25}, 25, 400), 400u);
  EXPECT_EQ(sized_count(std::vector<double>{1.0, 1.0}, std::vector<double>{0.25, 0.5}, 25, 400), 400u);
  EXPECT_THROW(sized_count(std::vector<double>{1.0}, std::vector<double>{}, 25, 400), std::invalid_argument);
}

// HISTOGRAMS

TEST(MonteCarlo, HistogramCountsByFixedEdges) {
  std::vector<double> edges = histogram_edges(nullptr, 100, 1);
  ASSERT_EQ(edges.size(), 49u);
  EXPECT_DOUBLE_EQ(edges.front(), 94);
  EXPECT_DOUBLE_EQ(edges.back(), 106);
  Histogram bins = histogram({100, 100.24, 100.25, 94, 106, 93.99, 106.01}, edges);
  EXPECT_EQ(bins.counts[24], 2u);  // [100, 100.25)
  EXPECT_EQ(bins.counts[25], 1u);  // an edge value goes to the bin above it
  EXPECT_EQ(bins.counts[0], 1u);
  EXPECT_EQ(bins.below, 1u);
  EXPECT_EQ(bins.above, 2u);  // 106 is the last edge, so it is above the last bin
  EXPECT_THROW(histogram({NAN}, edges), std::invalid_argument);
  EXPECT_THROW(histogram({1}, {2, 1}), std::invalid_argument);
}

TEST(MonteCarlo, HistogramEdgesFollowTheSweep) {
  SweepResponse response({-3, -2, -1, 0, 1, 2, 3}, {50, 60, 75, 100, 140, 200, 300}, 10);
  std::vector<double> edges = histogram_edges(&response, 90, 30);
  ASSERT_EQ(edges.size(), 49u);
  EXPECT_NEAR(edges[24], 90, 1e-9);       // s = 0
  EXPECT_NEAR(edges[28], 130, 1e-9);      // s = 1
  EXPECT_NEAR(edges[36], 290, 1e-9);      // s = 3
  EXPECT_NEAR(edges[48], 300 * 1.5 * 1.5 * 1.5 - 10, 1e-6);  // s = 6 on the last segment's ratio
  // A sweep that does not rise gives the edges of the model sigma.
  SweepResponse falling({-1, 0, 1}, {100, 100, 90}, 0);
  EXPECT_DOUBLE_EQ(histogram_edges(&falling, 100, 4).front(), 76);
}

TEST(MonteCarlo, HistogramOfNoSpreadHasOneBin) {
  Histogram bins = histogram({5, 5, 4, 6}, histogram_edges(nullptr, 5, 0));
  EXPECT_EQ(bins.counts, (std::vector<size_t>{2}));
  EXPECT_EQ(bins.below, 1u);
  EXPECT_EQ(bins.above, 1u);
  EXPECT_THROW(histogram_edges(nullptr, 0, -1), std::invalid_argument);
}

}  // namespace

// QUANTILE WITH A SPREAD ACROSS THE DIRECTION
// g(x) = 10 + 0.3 x with a spread of 0.4 across it is a normal of sigma 0.5, so its 3-sigma points
// are 10 -+ 1.5. A response that turns over below zero shift keeps its lower tail near its least
// value, not at g(-3).

TEST(SweepSpread, StraightResponseGivesTheHandValue) {
  racorr::model::SweepResponse line({-4, -2, -1, 0, 1, 2, 4, 5}, {8.8, 9.4, 9.7, 10, 10.3, 10.6, 11.2, 11.5}, 0,
                                    racorr::model::SweepResponse::Join::linear);
  EXPECT_NEAR(line.quantile_with_spread(0.4, 1 - racorr::model::kLowerTail), 11.5, 1e-6);
  EXPECT_NEAR(line.quantile_with_spread(0.4, racorr::model::kLowerTail), 8.5, 1e-6);
  EXPECT_NEAR(line.quantile_with_spread(1e-9, 1 - racorr::model::kLowerTail), 10.9, 1e-5);
}

TEST(SweepSpread, TurnedOverResponseKeepsItsLowerTailNearTheLeastValue) {
  // g = 10 + 0.1 x^2 on whole steps, joined straight: g(-3) = 10.9 while g never falls below 10.
  racorr::model::SweepResponse bowl({-4, -3, -2, -1, 0, 1, 2, 3, 4, 5}, {11.6, 10.9, 10.4, 10.1, 10, 10.1, 10.4, 10.9, 11.6, 12.5},
                                    0, racorr::model::SweepResponse::Join::linear);
  double lower = bowl.quantile_with_spread(0.01, racorr::model::kLowerTail);
  EXPECT_GT(lower, 10 - 0.04);
  EXPECT_LT(lower, 10.0);
}

TEST(SweepSpread, GarbledSpreadOrProbabilityFails) {
  racorr::model::SweepResponse line({-1, 0, 1}, {9, 10, 11}, 0, racorr::model::SweepResponse::Join::linear);
  EXPECT_THROW(line.quantile_with_spread(0, 0.5), std::invalid_argument);
  EXPECT_THROW(line.quantile_with_spread(std::nan(""), 0.5), std::invalid_argument);
  EXPECT_THROW(line.quantile_with_spread(0.1, 1), std::invalid_argument);
  EXPECT_THROW(line.quantile_with_spread(0.1, 0), std::invalid_argument);
}
