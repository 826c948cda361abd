#include <gtest/gtest.h>

#include "support.h"

#include <cmath>

#include "model/alpha_fit.h"

namespace {

using racorr::model::AlphaFit;
using racorr::model::FitError;
using racorr::support::message_of;

// A planted T = t0 + A / (u - x) with u = Vgs - mu, held as d = t0 + A / u = 45 ps,
// p = A / u^2 = 100 ps/V and k = 1 / u = 5 /V, sigma 20 mV.
struct Planted {
  double t0 = 25e-12, a = 4e-12, u = 0.2, sigma = 0.02;
  AlphaFit fit() const {
    AlphaFit model;
    model.delay = t0 + a / u;
    model.slope = a / (u * u);
    model.bend = 1 / u;
    return model;
  }
};

// EFFECTIVE SHIFT

TEST(AlphaFit, CancellingSensitivitiesKeepTheShiftFinite) {
  // An inverter at a slow ramp and a light load: the NMOS and PMOS terms cancel.
  racorr::model::EffectiveShift shift = racorr::model::effective_shift({0.29e-9, -0.29e-9}, {0.0125, 0.0125});
  EXPECT_DOUBLE_EQ(shift.weights[0], 0.5);
  EXPECT_DOUBLE_EQ(shift.weights[1], -0.5);
  // S = 0.29 ns/V * 12.5 mV * sqrt 2, over 0.58 ns/V
  EXPECT_NEAR(shift.spread, 0.29e-9 * 0.0125 * std::sqrt(2.0), 1e-18);
  EXPECT_NEAR(shift.sigma, 0.0125 / std::sqrt(2.0), 1e-12);
  EXPECT_LE(shift.sigma, 0.0125);
}

TEST(AlphaFit, DirectionGivesSSigmasOfShiftAndSTimesSOfDelay) {
  std::vector<double> sensitivities = {0.5e-9, -0.2e-9, 0.1e-9}, sigmas = {0.015, 0.012, 0.02};
  racorr::model::EffectiveShift shift = racorr::model::effective_shift(sensitivities, sigmas);
  std::vector<double> step = shift.direction(2, sigmas, sensitivities);
  double change = 0, x = 0;
  for (size_t k = 0; k < step.size(); ++k) {
    change += sensitivities[k] * step[k];
    x += shift.weights[k] * step[k];
  }
  EXPECT_NEAR(change, 2 * shift.spread, 1e-21);
  EXPECT_NEAR(x, 2 * shift.sigma, 1e-12);
}

TEST(AlphaFit, NoSensitivityHasNoSpread) {
  racorr::model::EffectiveShift shift = racorr::model::effective_shift({0, 0}, {0.01, 0.01});
  EXPECT_FALSE(shift.has_spread());
  EXPECT_EQ(shift.direction(3, {0.01, 0.01}, {0, 0}), (std::vector<double>{0, 0}));
}

TEST(AlphaFit, GarbledSensitivitiesFail) {
  EXPECT_PRED_FORMAT2(testing::IsSubstring, "1 sensitivities for 2",
                      message_of<FitError>([] { racorr::model::effective_shift({1e-9}, {0.01, 0.01}); }));
  EXPECT_PRED_FORMAT2(testing::IsSubstring, "not finite",
                      message_of<FitError>([] { racorr::model::effective_shift({NAN, 1e-9}, {0.01, 0.01}); }));
  EXPECT_PRED_FORMAT2(testing::IsSubstring, "negative",
                      message_of<FitError>([] { racorr::model::effective_shift({1e-9, 1e-9}, {-0.01, 0.01}); }));
}

// MODEL

// Hand calculation: A / (u - 3 sigma) - A / u = 4 ps V / 0.14 V - 4 ps V / 0.2 V = 8.571 ps late,
// and 4 / 0.26 - 20 = -4.615 ps early.
// A straight line has no pole, so the document's parameters are not defined on it.
TEST(AlphaFit, StraightLineHasNoT0AOrMu) {
  AlphaFit line;
  line.delay = 45e-12;
  line.slope = 100e-12;
  EXPECT_TRUE(line.linear());
  EXPECT_NEAR(line.at(0.06), 51e-12, 1e-20);
  EXPECT_PRED_FORMAT2(testing::IsSubstring, "no pole", message_of<FitError>([&] { line.t0(); }));
  EXPECT_PRED_FORMAT2(testing::IsSubstring, "no pole", message_of<FitError>([&] { line.a(); }));
  EXPECT_PRED_FORMAT2(testing::IsSubstring, "no pole", message_of<FitError>([&] { line.mu(0.7); }));
}

TEST(AlphaFit, ThreeSigmaPointsMatchAHandCalculation) {
  Planted planted;
  AlphaFit fit = planted.fit();
  EXPECT_NEAR(fit.at(3 * planted.sigma) - fit.delay, 8.5714e-12, 1e-15);
  EXPECT_NEAR(fit.at(-3 * planted.sigma) - fit.delay, -4.6154e-12, 1e-15);
  EXPECT_NEAR(fit.at(0.06), 53.5714e-12, 1e-15);
}

// The pole lies at x = u = 0.2 V: three sigmas of 66 mV reach 0.198 V, and of 66.7 mV 0.2001 V.
TEST(AlphaFit, PoleWithinThreeSigmaHasNoLatePoint) {
  Planted planted;
  AlphaFit fit = planted.fit();
  EXPECT_NO_THROW(fit.at(3 * 0.066));
  EXPECT_PRED_FORMAT2(testing::IsSubstring, "pole", message_of<FitError>([&] { fit.at(3 * 0.0667); }));
}

}  // namespace

// ADDITIONS BETWEEN FIT POINTS

namespace {

// Fit points at rows 0, 2, 4 and columns 0, 3, 6 of a 5 by 7 grid; every share differs.
const std::vector<size_t> kRows = {0, 2, 4}, kColumns = {0, 3, 6};
const std::vector<std::vector<double>> kShares = {{0.10, 0.12, 0.15}, {0.20, 0.26, 0.33}, {0.40, 0.47, 0.61}};

std::vector<std::vector<double>> ramp_delays(double value) {
  return std::vector<std::vector<double>>(5, std::vector<double>(7, value));
}

}  // namespace

TEST(AlphaFit, AdditionOnAFitPointIsItsShareOfTPrime) {
  auto additions = racorr::model::spread_additions(kRows, kColumns, kShares, ramp_delays(100e-12));
  EXPECT_NEAR(additions[2][3], 26e-12, 1e-18);
  EXPECT_NEAR(additions[4][6], 61e-12, 1e-18);
}

// Row 1 lies halfway between rows 0 and 2, column 1 a third of the way from column 0 to 3:
// (1 - 1/3) (0.10 + 0.20) / 2 + (1/3) (0.12 + 0.26) / 2 = 0.1 + 0.0633 = 0.16333.
TEST(AlphaFit, AdditionOffTheFitPointsInBothAxes) {
  auto additions = racorr::model::spread_additions(kRows, kColumns, kShares, ramp_delays(100e-12));
  EXPECT_NEAR(additions[1][1], 16.3333e-12, 1e-16);
}

// Row 3 lies halfway between rows 2 and 4, and column 5 two thirds of the way from column 3 to 6,
// the last interval of both axes: 0.5 (0.26 / 3 + 0.33 * 2 / 3) + 0.5 (0.47 / 3 + 0.61 * 2 / 3) = 0.435.
TEST(AlphaFit, AdditionInTheLastIntervalOfBothAxes) {
  auto delays = ramp_delays(100e-12);
  delays[3][5] = 40e-12;
  auto additions = racorr::model::spread_additions(kRows, kColumns, kShares, delays);
  EXPECT_NEAR(additions[3][5], 0.435 * 40e-12, 1e-17);
}

// DR-14: a typical delay of -13 ps behind a 25 ps ramp offset has a T' of 12 ps, so at the fit
// point of share 0.26 the late entry is -13 + 0.26 * 12 = -9.88 ps, finite and above typical.
TEST(AlphaFit, AdditionOnANegativeTypicalDelay) {
  auto delays = ramp_delays(100e-12);
  delays[2][3] = -13e-12 + 25e-12;
  auto additions = racorr::model::spread_additions(kRows, kColumns, kShares, delays);
  EXPECT_NEAR(-13e-12 + additions[2][3], -9.88e-12, 1e-18);
  EXPECT_GT(additions[2][3], 0);
}

TEST(AlphaFit, AdditionsNeedTheGridCornersAndPositiveTPrime) {
  EXPECT_PRED_FORMAT2(testing::IsSubstring, "first and last", message_of<FitError>([] {
                        racorr::model::spread_additions({0, 2, 3}, kColumns, kShares, ramp_delays(1e-11));
                      }));
  auto delays = ramp_delays(1e-11);
  delays[1][1] = -5e-12;
  EXPECT_PRED_FORMAT2(testing::IsSubstring, "not positive", message_of<FitError>([&] {
                        racorr::model::spread_additions(kRows, kColumns, kShares, delays);
                      }));
  EXPECT_PRED_FORMAT2(testing::IsSubstring, "lattice points", message_of<FitError>([] {
                        racorr::model::spread_additions(kRows, kColumns, {{0.1, 0.2}, {0.3, 0.4}}, ramp_delays(1e-11));
                      }));
}

// DISTRIBUTION

TEST(AlphaFit, CdfAtOneSigmaIsPhiOfOne) {
  Planted planted;
  AlphaFit fit = planted.fit();
  double at_one_sigma = planted.t0 + planted.a / (planted.u - planted.sigma);
  EXPECT_NEAR(racorr::model::delay_cdf(fit, planted.sigma, 0, at_one_sigma), 0.841345, 1e-5);
  // Aged by one sigma, the same delay is the median.
  EXPECT_NEAR(racorr::model::delay_cdf(fit, planted.sigma, planted.sigma, at_one_sigma), 0.5, 1e-5);
  // An aged shift moves the distribution to later delays, never earlier.
  EXPECT_LT(racorr::model::delay_cdf(fit, planted.sigma, 0.01, at_one_sigma),
            racorr::model::delay_cdf(fit, planted.sigma, 0, at_one_sigma));
}

TEST(AlphaFit, PdfIntegratesToTheCdf) {
  Planted planted;
  AlphaFit fit = planted.fit();
  double low = racorr::model::delay_quantile(fit, planted.sigma, 0, -2);
  double high = racorr::model::delay_quantile(fit, planted.sigma, 0, 2);
  double sum = 0;
  const int steps = 4000;
  for (int i = 0; i < steps; ++i) {
    double delay = low + (i + 0.5) * (high - low) / steps;
    sum += racorr::model::delay_pdf(fit, planted.sigma, 0, delay) * (high - low) / steps;
  }
  EXPECT_NEAR(sum, 0.9545, 1e-4);
}

// The late addition of the planted model is A / (u - 3 sigma) - A / u, 8.571 ps.
TEST(AlphaFit, LateQuantileIsTheLateAddition) {
  Planted planted;
  AlphaFit fit = planted.fit();
  double late_addition = planted.a / (planted.u - 3 * planted.sigma) - planted.a / planted.u;
  EXPECT_NEAR(racorr::model::delay_quantile(fit, planted.sigma, 0, 3) - fit.delay, late_addition, 1e-18);
  EXPECT_NEAR(racorr::model::delay_cdf(fit, planted.sigma, 0, racorr::model::delay_quantile(fit, planted.sigma, 0, 3)),
              0.998650, 1e-6);
}

TEST(AlphaFit, DistributionOfAFallingFitFails) {
  AlphaFit fit;
  fit.delay = 1e-11;
  fit.slope = -1e-10;
  EXPECT_PRED_FORMAT2(testing::IsSubstring, "slope", message_of<FitError>([&] { racorr::model::delay_cdf(fit, 0.01, 0, 1e-11); }));
  fit.slope = 1e-10;
  EXPECT_PRED_FORMAT2(testing::IsSubstring, "sigma", message_of<FitError>([&] { racorr::model::delay_pdf(fit, 0, 0, 1e-11); }));
}
