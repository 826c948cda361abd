#include <gtest/gtest.h>

#include <cmath>

#include "app/statistical_steps.h"

namespace {

using racorr::app::statistical::EdgeSpread;
using racorr::app::statistical::judge_tail;
using racorr::app::statistical::quadratic_variance;
using racorr::app::statistical::kEarly;
using racorr::app::statistical::kLate;
using racorr::app::statistical::tail_share;
using racorr::app::statistical::TailFigures;

// LIMIT
// Sigma 0.2 gives a bound of 0.03; the written late minus mean is 0.5.

TEST(TailShare, JustPastTheBoundOnEachSide) {
  TailFigures late{10.5, std::nullopt, 10, 10, 10.4695, 0.2, true};
  EXPECT_NEAR(tail_share(late).share, 0.0305 / 0.03, 1e-9);
  late.quantile = 10.4705;
  EXPECT_NEAR(tail_share(late).share, 0.0295 / 0.03, 1e-9);

  TailFigures early{9.5, std::nullopt, 10, 10, 9.5305, 0.2, false};
  EXPECT_NEAR(tail_share(early).share, 0.0305 / 0.03, 1e-9);
  early.quantile = 9.5295;
  EXPECT_NEAR(tail_share(early).share, 0.0295 / 0.03, 1e-9);
}

// WORST OF THE TWO MEANS
// NAND2xp5 (L) tt_0p70v_25c A fall_transition of the CI run at 9ba989d: the written mean entry
// passes, the control-variate mean, which verify takes once the ordering leaves the mean group
// out, does not.

TEST(TailShare, TheWorseMeanJudgesInBothOrders) {
  TailFigures figures{20.6754, 19.7477, 19.7631, 19.7625, 20.7248, 0.269292, true};
  auto worst = tail_share(figures);
  EXPECT_NEAR(worst.share, 0.05 / (0.15 * 0.269292), 1e-4);
  EXPECT_EQ(worst.mean, 19.7631);

  std::swap(*figures.mean_entry, figures.cv_mean);
  worst = tail_share(figures);
  EXPECT_NEAR(worst.share, 0.05 / (0.15 * 0.269292), 1e-4);
  EXPECT_EQ(worst.mean, 19.7631);

  figures.mean_entry.reset();
  figures.cv_mean = 19.7477;
  EXPECT_NEAR(tail_share(figures).share, 0.0346 / (0.15 * 0.269292), 1e-4);
}

// PRECISION
// Verify reads the figures as written (six significant digits), so a difference below that is no
// difference.

TEST(TailShare, FiguresAreTakenAsWritten) {
  TailFigures late{10.5000004, std::nullopt, 10, 10, 10.47, 0.2, true};
  EXPECT_NEAR(tail_share(late).share, 1.0, 1e-9);
}

TEST(TailShare, NoSigmaFails) {
  TailFigures late{10.5, std::nullopt, 10, 10, 10.4, 0, true};
  EXPECT_TRUE(std::isinf(tail_share(late).share));
  late.sigma = std::nan("");
  EXPECT_TRUE(std::isinf(tail_share(late).share));
}

// JUDGEMENT OF ONE SIDE
// The check away from the reference point passes the check seed's mean as both means where the
// mean view leaves the table out, so late minus mean reduces to the late entry against the point.

TEST(JudgeTail, WithOneMeanTheEntryMeetsThePointItself) {
  auto judged = judge_tail(10.5, 10, std::nullopt, 10.2, 10.2, 10.4695, 0.2, true, kLate);
  EXPECT_NEAR(judged.share, 0.0305 / 0.03, 1e-9);
  EXPECT_EQ(judged.text, "late minus mean 0.3 against 0.2695");
  judged = judge_tail(10.5, 10, std::nullopt, 10.2, 10.2, 10.4705, 0.2, true, kLate);
  EXPECT_LT(judged.share, 1);

  judged = judge_tail(9.5, 10, std::nullopt, 9.8, 9.8, 9.5305, 0.2, true, kEarly);
  EXPECT_NEAR(judged.share, 0.0305 / 0.03, 1e-9);
  EXPECT_EQ(judged.text, "mean minus early 0.3 against 0.2695");
}

// NOR2xp33 (R) tt_0p70v_25c A rise_transition at mid_last (640 ps, 11.52 fF), racorr char with the
// check at mid_last: the late entry on the direction interpolated from the lattice, 391.601 ps,
// misses the check seed's weighted point 392.893 ps (mean entry 373.591, control-variate mean
// 373.517, plain sigma 5.3117 ps); the run along the point's own direction, 392.5 ps, meets it.

TEST(JudgeTail, InterpolatedDirectionMissesAtMidLast) {
  auto judged = judge_tail(391.601, 373.253, 373.591, 373.517, 373.517, 392.893, 5.3117, true, kLate);
  EXPECT_NEAR(judged.share, 1.366 / (0.15 * 5.3117), 1e-3);
  EXPECT_EQ(judged.text, "late minus mean 18.01 against 19.376");
  judged = judge_tail(392.5, 373.253, 373.591, 373.517, 373.517, 392.893, 5.3117, true, kLate);
  EXPECT_NEAR(judged.share, 0.467 / (0.15 * 5.3117), 1e-3);
}

TEST(JudgeTail, WithoutSpreadThePointMustBeTypical) {
  EXPECT_EQ(judge_tail(10, 10, std::nullopt, 10, 10, 10, 0, false, kLate).share, 0);
  EXPECT_EQ(judge_tail(10, 10, std::nullopt, 10, 10, 10.001, 0, false, kLate).share, 2);
  EXPECT_EQ(judge_tail(10, 10, std::nullopt, 10, 10, 9.999, 0, false, kEarly).share, 2);
}

// SIGMA AT THE CHECK POINT
// Two devices of 10 mV: B = 1, 2 ps/mV and D = 0.1, 0 ps/mV^2 give 100 + 400 ps^2 from the linear
// terms and 0.01 * 10^4 / 2 = 50 ps^2 from the quadratic one.

TEST(QuadraticVariance, HandValue) {
  EdgeSpread spread;
  spread.first = {1, 2};
  spread.second = {0.1, 0};
  EXPECT_NEAR(quadratic_variance(spread, {10, 10}), 550, 1e-9);
  spread.second = {0, 0.1};
  EXPECT_NEAR(quadratic_variance(spread, {10, 10}), 550, 1e-9);
  spread.second = {0.2, 0};
  EXPECT_NEAR(quadratic_variance(spread, {10, 10}), 700, 1e-9);
}

TEST(QuadraticVariance, MissingDeviceFails) {
  EdgeSpread spread;
  spread.first = {1};
  spread.second = {0.1, 0};
  EXPECT_THROW(quadratic_variance(spread, {10, 10}), std::invalid_argument);
}

}  // namespace
