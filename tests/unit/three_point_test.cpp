#include <gtest/gtest.h>

#include <cmath>
#include <limits>
#include <stdexcept>
#include <vector>

#include "model/three_point.h"

namespace {

using racorr::model::FitError;
using racorr::model::kLowerTail;
using racorr::model::parabola_cdf;
using racorr::model::parabola_quantile;
using racorr::model::three_point;
using racorr::model::ThreePoint;

const double ps = 1e-12;

// The parabola through (-3, minus), (0, zero), (+3, plus) in Lagrange form.
double lagrange(double minus, double zero, double plus, double s) {
  return minus * s * (s - 3) / 18 - zero * (s + 3) * (s - 3) / 9 + plus * s * (s + 3) / 18;
}

// P(T(s) <= value) by the midpoint rule over s in [-12, 12] in steps of 1e-5. In a step where T
// crosses the value, the share of the step below it comes from linear interpolation of T. For
// the triples here the sum departs from the closed form by at most 5.2e-9, at quantiles beside a
// vertex where the two roots lie only 0.003 apart, so probabilities are compared to 1e-8.
double quadrature_cdf(double minus, double zero, double plus, double value) {
  const double start = -12, step = 1e-5;
  const long steps = 2400000;
  const double scale = step / std::sqrt(2 * M_PI);
  double sum = 0;
  double left = lagrange(minus, zero, plus, start) - value;
  for (long i = 0; i < steps; ++i) {
    const double s = start + i * step;
    const double right = lagrange(minus, zero, plus, s + step) - value;
    double share;
    if (left <= 0 && right <= 0)
      share = 1;
    else if (left > 0 && right > 0)
      share = 0;
    else if (left <= 0)
      share = -left / (right - left);
    else
      share = -right / (left - right);
    const double middle = s + step / 2;
    sum += share * std::exp(-0.5 * middle * middle) * scale;
    left = right;
  }
  return sum;
}

const double kQuadratureTolerance = 1e-8;

void expect_quantiles_match_quadrature(double minus, double zero, double plus) {
  for (double probability : {kLowerTail, 1 - kLowerTail}) {
    SCOPED_TRACE(probability);
    const double quantile = parabola_quantile(minus, zero, plus, probability);
    // Beside the vertex one step of a double in the value moves the CDF by a few 1e-12, so the
    // quantile is held to bracketing its probability between neighbouring doubles.
    EXPECT_GE(parabola_cdf(minus, zero, plus, quantile), probability);
    EXPECT_LT(parabola_cdf(minus, zero, plus, std::nextafter(quantile, -1.0)), probability);
    EXPECT_NEAR(quadrature_cdf(minus, zero, plus, quantile), probability, kQuadratureTolerance);
  }
}

// KINDS

TEST(ThreePoint, HandTripleGivesItsT0AMuAndRuns) {
  // 10, 12 and 16 ps at 10 mV: d1 = 2 ps, d2 = 4 ps, r = 2, h = 30 mV, so k = 1 / (3 h) = 1 / 0.09 V,
  // p = 4 ps (2 / 3) / 30 mV, t0 = 12 ps - p / k = 4 ps, A = p / k^2 = 0.72 ps V and
  // Vgs - mu = 0.09 V. T(x) = 4 ps + 0.72 ps V / (0.09 V - x) then gives 10, 12, 16, 11.2 and 13 ps
  // at -30, 0, +30, -10 and +10 mV.
  ThreePoint point = three_point(10 * ps, 12 * ps, 16 * ps, 0.01);
  ASSERT_EQ(point.kind, ThreePoint::Kind::alpha);
  EXPECT_FALSE(point.outside());
  EXPECT_NEAR(point.fit.bend, 1 / 0.09, 1e-12);
  EXPECT_NEAR(point.fit.slope, 4 * ps * 2 / 3 / 0.03, 1e-24);
  EXPECT_NEAR(point.fit.t0(), 4 * ps, 1e-24);
  EXPECT_NEAR(point.fit.a(), 0.72 * ps, 1e-24);
  EXPECT_NEAR(point.fit.mu(0.7), 0.61, 1e-12);
  EXPECT_NEAR(point.at_sigmas(-3), 10 * ps, 1e-24);
  EXPECT_NEAR(point.at_sigmas(0), 12 * ps, 1e-24);
  EXPECT_NEAR(point.at_sigmas(3), 16 * ps, 1e-24);
  EXPECT_NEAR(point.at_sigmas(-1), 11.2 * ps, 1e-24);
  EXPECT_NEAR(point.at_sigmas(1), 13 * ps, 1e-24);
  EXPECT_DOUBLE_EQ(point.early(), 10 * ps);
  EXPECT_DOUBLE_EQ(point.late(), 16 * ps);
}

TEST(ThreePoint, ConvexTripleGivesBackThePlantedModel) {
  const double t0 = 25 * ps, a = 4 * ps, vgs = 0.7, mu = 0.5, sigma = 0.02;
  auto delay = [&](double x) { return t0 + a / (vgs - mu - x); };
  ThreePoint point = three_point(delay(-3 * sigma), delay(0), delay(3 * sigma), sigma);
  ASSERT_EQ(point.kind, ThreePoint::Kind::alpha);
  EXPECT_GT(point.fit.bend, 0);
  EXPECT_NEAR(point.fit.t0(), t0, 1e-12 * t0);
  EXPECT_NEAR(point.fit.a(), a, 1e-12 * a);
  EXPECT_NEAR(point.fit.mu(vgs), mu, 1e-12);
  for (double s : {-3.0, 0.0, 3.0}) EXPECT_NEAR(point.at_sigmas(s), delay(s * sigma), 1e-12 * t0) << s;
  EXPECT_NEAR(point.at_sigmas(2), delay(2 * sigma), 1e-12 * t0);
}

TEST(ThreePoint, ConcaveTripleHasItsPoleBelowMinusThreeSigma) {
  // r = 1 / 2, so k = -1 / (3 h) and the pole lies at x = -0.09 V.
  ThreePoint point = three_point(10 * ps, 14 * ps, 16 * ps, 0.01);
  ASSERT_EQ(point.kind, ThreePoint::Kind::alpha);
  EXPECT_NEAR(point.fit.bend, -1 / 0.09, 1e-12);
  EXPECT_NEAR(point.fit.at(-0.03), 10 * ps, 1e-24);
  EXPECT_NEAR(point.fit.at(0), 14 * ps, 1e-24);
  EXPECT_NEAR(point.fit.at(0.03), 16 * ps, 1e-24);
  EXPECT_DOUBLE_EQ(point.early(), 10 * ps);
  EXPECT_DOUBLE_EQ(point.late(), 16 * ps);
  EXPECT_THROW(point.at_sigmas(-9.5), FitError);
}

TEST(ThreePoint, StraightTripleIsLinear) {
  ThreePoint point = three_point(10 * ps, 12 * ps, 14 * ps, 0.01);
  ASSERT_EQ(point.kind, ThreePoint::Kind::linear);
  EXPECT_TRUE(point.fit.linear());
  EXPECT_DOUBLE_EQ(point.fit.delay, 12 * ps);
  EXPECT_NEAR(point.fit.slope, 4 * ps / 0.06, 1e-24);
  for (double s : {-3.0, 0.0, 3.0}) EXPECT_NEAR(point.at_sigmas(s), (12 + 2 * s / 3) * ps, 1e-24) << s;
  EXPECT_DOUBLE_EQ(point.early(), 10 * ps);
  EXPECT_DOUBLE_EQ(point.late(), 14 * ps);
}

TEST(ThreePoint, LinearBandEndsAtOnePartInAMillion) {
  // d1 = 1 ps and d2 = d1 (1 + f 1e-6): |f| just below 1 is linear, just above is alpha, in both
  // directions of the bend.
  const double zero = 12 * ps, d1 = 1 * ps, h = 0.03;
  struct Case {
    double f;
    ThreePoint::Kind kind;
  };
  for (Case c : {Case{0.99, ThreePoint::Kind::linear}, Case{1.01, ThreePoint::Kind::alpha},
                 Case{-0.99, ThreePoint::Kind::linear}, Case{-1.01, ThreePoint::Kind::alpha}}) {
    SCOPED_TRACE(c.f);
    const double d2 = d1 * (1 + c.f * 1e-6);
    ThreePoint point = three_point(zero - d1, zero, zero + d2, 0.01);
    EXPECT_EQ(point.kind, c.kind);
    if (c.kind == ThreePoint::Kind::alpha) {
      const double r = d2 / d1;
      EXPECT_NEAR(point.fit.bend, (r - 1) / ((r + 1) * h), 1e-9 * std::abs(point.fit.bend));
      EXPECT_EQ(point.fit.bend > 0, c.f > 0);
      EXPECT_NEAR(point.at_sigmas(-3), zero - d1, 1e-26);
      EXPECT_NEAR(point.at_sigmas(3), zero + d2, 1e-26);
    } else {
      EXPECT_EQ(point.fit.bend, 0);
      EXPECT_NEAR(point.fit.slope, (d1 + d2) / (2 * h), 1e-24);
    }
  }
}

TEST(ThreePoint, DifferenceNotPositiveGivesParabola) {
  struct Case {
    double minus, zero, plus;
  };
  for (Case c : {Case{12, 12, 14}, Case{10, 12, 12}, Case{14, 12, 13}, Case{10, 12, 11}, Case{16, 12, 10},
                 Case{12, 12, 12}}) {
    SCOPED_TRACE(testing::Message() << c.minus << " " << c.zero << " " << c.plus);
    ThreePoint point = three_point(c.minus * ps, c.zero * ps, c.plus * ps, 0.01);
    EXPECT_EQ(point.kind, ThreePoint::Kind::parabola);
    EXPECT_TRUE(point.outside());
  }
}

TEST(ThreePoint, SmallestPositiveDifferenceStaysInTheModel) {
  // d1 one step of rounding above 0: r is near 1e15, the pole lies just above +3 sigma, and the
  // runs still come back to rounding.
  const double zero = 12 * ps, plus = 14 * ps;
  const double minus = std::nextafter(zero, 0.0);
  ThreePoint point = three_point(minus, zero, plus, 0.01);
  ASSERT_EQ(point.kind, ThreePoint::Kind::alpha);
  EXPECT_TRUE(std::isfinite(point.fit.bend));
  EXPECT_NEAR(point.at_sigmas(-3), minus, 1e-26);
  EXPECT_NEAR(point.at_sigmas(3), plus, 1e-26);
  EXPECT_EQ(three_point(zero, zero, plus, 0.01).kind, ThreePoint::Kind::parabola);
  EXPECT_EQ(three_point(minus, zero, std::nextafter(zero, 1.0), 0.01).kind, ThreePoint::Kind::linear);
  EXPECT_EQ(three_point(minus, zero, zero, 0.01).kind, ThreePoint::Kind::parabola);
}

TEST(ThreePoint, ParabolaGivesItsQuantilesAndItsCurve) {
  // 14, 10 and 13 ps: b = -1/6 ps and c = 7/18 ps, so T(1) = 10 + 4/18 ps and T(-2) = 11.8889 ps.
  ThreePoint point = three_point(14 * ps, 10 * ps, 13 * ps, 0.01);
  ASSERT_EQ(point.kind, ThreePoint::Kind::parabola);
  EXPECT_DOUBLE_EQ(point.early(), parabola_quantile(14 * ps, 10 * ps, 13 * ps, kLowerTail));
  EXPECT_DOUBLE_EQ(point.late(), parabola_quantile(14 * ps, 10 * ps, 13 * ps, 1 - kLowerTail));
  EXPECT_LT(point.early(), point.late());
  EXPECT_NEAR(point.at_sigmas(-3), 14 * ps, 1e-26);
  EXPECT_NEAR(point.at_sigmas(0), 10 * ps, 1e-26);
  EXPECT_NEAR(point.at_sigmas(3), 13 * ps, 1e-26);
  EXPECT_NEAR(point.at_sigmas(1), (10 + 4.0 / 18) * ps, 1e-26);
  EXPECT_NEAR(point.at_sigmas(-2), (10 + 2.0 / 6 + 28.0 / 18) * ps, 1e-26);
}

TEST(ThreePoint, NonFiniteRunsAndBadSigmaFail) {
  const double nan = std::numeric_limits<double>::quiet_NaN(), inf = std::numeric_limits<double>::infinity();
  EXPECT_THROW(three_point(nan, 12 * ps, 14 * ps, 0.01), FitError);
  EXPECT_THROW(three_point(10 * ps, nan, 14 * ps, 0.01), FitError);
  EXPECT_THROW(three_point(10 * ps, 12 * ps, nan, 0.01), FitError);
  EXPECT_THROW(three_point(-inf, 12 * ps, 14 * ps, 0.01), FitError);
  EXPECT_THROW(three_point(10 * ps, 12 * ps, inf, 0.01), FitError);
  EXPECT_THROW(three_point(10 * ps, 12 * ps, 14 * ps, 0), FitError);
  EXPECT_THROW(three_point(10 * ps, 12 * ps, 14 * ps, -0.01), FitError);
  EXPECT_THROW(three_point(10 * ps, 12 * ps, 14 * ps, nan), FitError);
  EXPECT_THROW(three_point(10 * ps, 12 * ps, 14 * ps, inf), FitError);
  EXPECT_NO_THROW(three_point(10 * ps, 12 * ps, 14 * ps, std::numeric_limits<double>::denorm_min()));
}

// PARABOLA QUANTILES

TEST(Parabola, UShapedQuantilesMatchQuadrature) {
  expect_quantiles_match_quadrature(14 * ps, 10 * ps, 13 * ps);
  expect_quantiles_match_quadrature(13 * ps, 12 * ps, 12.5 * ps);
}

TEST(Parabola, CapShapedQuantilesMatchQuadrature) {
  expect_quantiles_match_quadrature(8 * ps, 12 * ps, 10 * ps);
  expect_quantiles_match_quadrature(11 * ps, 12 * ps, 11.5 * ps);
}

TEST(Parabola, FallingTriplesMatchQuadrature) {
  // 16, 12, 10 ps falls over the whole of s = -4.5 to +4.5.
  expect_quantiles_match_quadrature(16 * ps, 12 * ps, 10 * ps);

  // Exactly straight and falling (c is 0 in these units): the lower point is the run at +3
  // sigma and the upper one the run at -3 sigma.
  expect_quantiles_match_quadrature(14, 12, 10);
  EXPECT_NEAR(parabola_quantile(14, 12, 10, kLowerTail), 10, 1e-11);
  EXPECT_NEAR(parabola_quantile(14, 12, 10, 1 - kLowerTail), 14, 1e-11);
  EXPECT_NEAR(parabola_cdf(14, 12, 10, 12), 0.5, 1e-15);
}

TEST(Parabola, CdfMatchesQuadratureAcrossTheRange) {
  struct Case {
    double minus, zero, plus;
  };
  for (Case c : {Case{14, 10, 13}, Case{8, 12, 10}, Case{16, 12, 10}, Case{10, 12, 14}}) {
    for (double value : {7.0, 9.9, 10.2, 11.0, 12.0, 13.0, 15.0}) {
      SCOPED_TRACE(testing::Message() << c.minus << " " << c.zero << " " << c.plus << " at " << value);
      EXPECT_NEAR(parabola_cdf(c.minus, c.zero, c.plus, value), quadrature_cdf(c.minus, c.zero, c.plus, value),
                  kQuadratureTolerance);
    }
  }
}

TEST(Parabola, QuantileIsTheFirstValueThatReachesTheProbability) {
  // Near a vertex the CDF moves by up to a few 1e-12 in one step of rounding of the value, so
  // the bisection is judged on the two neighbouring values rather than on the CDF itself.
  struct Case {
    double minus, zero, plus;
  };
  for (Case c : {Case{14 * ps, 10 * ps, 13 * ps}, Case{13 * ps, 12 * ps, 12.5 * ps}, Case{8 * ps, 12 * ps, 10 * ps},
                 Case{11 * ps, 12 * ps, 11.5 * ps}, Case{16 * ps, 12 * ps, 10 * ps}, Case{14, 12, 10}}) {
    for (double probability : {kLowerTail, 0.5, 1 - kLowerTail}) {
      SCOPED_TRACE(testing::Message() << c.minus << " " << c.zero << " " << c.plus << " at " << probability);
      const double quantile = parabola_quantile(c.minus, c.zero, c.plus, probability);
      EXPECT_GE(parabola_cdf(c.minus, c.zero, c.plus, quantile), probability);
      EXPECT_LT(parabola_cdf(c.minus, c.zero, c.plus, std::nextafter(quantile, -1.0)), probability);
    }
  }
}

TEST(Parabola, NearlyStraightTripleKeepsItsRoots) {
  // c / b is near 1e-12 here, where the school formula keeps only about five digits of the near
  // root.
  // The parabola rises over s = -3 to +3, so its 3-sigma points are the runs themselves.
  const double minus = 10 * ps, zero = 12 * ps, plus = 14 * ps * (1 + 1e-12);
  EXPECT_NEAR(parabola_quantile(minus, zero, plus, kLowerTail), minus, 1e-9 * (plus - minus));
  EXPECT_NEAR(parabola_quantile(minus, zero, plus, 1 - kLowerTail), plus, 1e-9 * (plus - minus));
  EXPECT_NEAR(parabola_cdf(minus, zero, plus, zero), 0.5, 1e-12);
}

TEST(Parabola, FlatTripleIsAStep) {
  EXPECT_EQ(parabola_cdf(12, 12, 12, std::nextafter(12.0, 0.0)), 0);
  EXPECT_EQ(parabola_cdf(12, 12, 12, 12), 1);
  EXPECT_EQ(parabola_quantile(12, 12, 12, kLowerTail), 12);
  EXPECT_EQ(parabola_quantile(12, 12, 12, 1 - kLowerTail), 12);
}

TEST(Parabola, ProbabilityOutsideTheOpenIntervalFails) {
  const double nan = std::numeric_limits<double>::quiet_NaN();
  for (double probability : {0.0, 1.0, -0.1, 1.1, nan}) {
    SCOPED_TRACE(probability);
    EXPECT_THROW(parabola_quantile(14, 10, 13, probability), std::invalid_argument);
  }
  for (double probability : {1e-300, std::nextafter(1.0, 0.0)}) {
    SCOPED_TRACE(probability);
    EXPECT_TRUE(std::isfinite(parabola_quantile(14, 10, 13, probability)));
    EXPECT_TRUE(std::isfinite(parabola_quantile(8, 12, 10, probability)));
  }
}

TEST(Parabola, NonFiniteTripleOrValueFails) {
  const double nan = std::numeric_limits<double>::quiet_NaN(), inf = std::numeric_limits<double>::infinity();
  EXPECT_THROW(parabola_cdf(nan, 10, 13, 11), std::invalid_argument);
  EXPECT_THROW(parabola_cdf(14, inf, 13, 11), std::invalid_argument);
  EXPECT_THROW(parabola_cdf(14, 10, 13, nan), std::invalid_argument);
  EXPECT_THROW(parabola_quantile(14, 10, -inf, 0.5), std::invalid_argument);
  EXPECT_EQ(parabola_cdf(14, 10, 13, inf), 1);
  EXPECT_EQ(parabola_cdf(14, 10, 13, -inf), 0);
}

}  // namespace
