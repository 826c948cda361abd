#include <gtest/gtest.h>

#include <cmath>
#include <limits>
#include <string>

#include "app/statistical_steps.h"

namespace {

using racorr::app::statistical::kEarly;
using racorr::app::statistical::kLate;
using racorr::app::statistical::GridEntry;
using racorr::app::statistical::Lattice;
using racorr::app::statistical::model_entry;
using racorr::app::statistical::outer_part;
using racorr::app::statistical::turned_units;
using racorr::model::LatticeField;

// RESPONSES
// T(z) = c + b . z + z' H z / 2, or exp of that, with z in device sigmas. The probes, with the
// diagonal taken off, give the gradient of the quadratic at +3 u exactly.

struct Response {
  double c;
  std::vector<double> b, sigma;
  std::vector<std::vector<double>> h;
  bool exponential = false;
  double at(const std::vector<double>& z) const {
    double value = c;
    for (size_t k = 0; k < z.size(); ++k) {
      value += b[k] * z[k];
      for (size_t j = 0; j < z.size(); ++j) value += 0.5 * z[k] * h[k][j] * z[j];
    }
    return exponential ? std::exp(value) : value;
  }
  // Central difference of T at z, a device sigma per unit.
  std::vector<double> gradient(const std::vector<double>& z) const {
    std::vector<double> result;
    for (size_t k = 0; k < z.size(); ++k) {
      std::vector<double> up = z, down = z;
      up[k] += 1e-5;
      down[k] -= 1e-5;
      result.push_back((at(up) - at(down)) / 2e-5);
    }
    return result;
  }
};

std::vector<double> unit(std::vector<double> v) {
  double norm = 0;
  for (double x : v) norm += x * x;
  for (double& x : v) x /= std::sqrt(norm);
  return v;
}

std::vector<double> scaled(const std::vector<double>& v, double s) {
  std::vector<double> result = v;
  for (double& x : result) x *= s;
  return result;
}

double angle(const std::vector<double>& one, const std::vector<double>& other) {
  return racorr::model::angle_degrees(one, other);
}

// B_k and D_k at zero, the probes at +3 u and T' at -3 u, 0 and +3 u, as char takes them.
racorr::app::statistical::TurnedUnits turn_of(const Response& response) {
  std::vector<double> zero(response.b.size(), 0.0), first, second, differences;
  std::vector<double> u = unit(response.gradient(zero)), at_three = scaled(u, 3);
  for (size_t k = 0; k < zero.size(); ++k) {
    std::vector<double> up = zero, down = zero, probe = at_three;
    up[k] = 1;
    down[k] = -1;
    probe[k] += 1;
    double s = response.sigma[k];
    first.push_back((response.at(up) - response.at(down)) / (2 * s));
    second.push_back((response.at(up) - 2 * response.at(zero) + response.at(down)) / (s * s));
    differences.push_back(response.at(probe) - response.at(at_three));
  }
  return turned_units(first, second, differences, response.sigma,
                      {response.at(scaled(u, -3)), response.at(zero), response.at(at_three)});
}

TEST(Turn, GradientAtPlusThreeSigmaOfAQuadratic) {
  Response q{40, {0.3, -0.1, 0.05}, {0.014, 0.0136, 0.02}, {{0.02, 0.15, -0.04}, {0.15, 0.1, 0.03}, {-0.04, 0.03, -0.05}}};
  auto turned = turn_of(q);
  std::vector<double> u = unit(q.b), upper = q.gradient(scaled(u, 3)), lower = q.gradient(scaled(u, -3));
  for (size_t k = 0; k < 3; ++k) EXPECT_NEAR(turned.upper_gradient[k], upper[k], 1e-8) << k;
  // T' moves by 2 % over the runs, so the log reflection lies close to the quadratic's own.
  EXPECT_LT(angle(turned.lower, lower), 2.0);

  // The turned points lie outside the runs along u on both sides.
  EXPECT_GT(q.at(scaled(turned.upper, 3)), q.at(scaled(u, 3)) + 0.01);
  EXPECT_LT(q.at(scaled(turned.lower, -3)), q.at(scaled(u, -3)) - 0.01);
}

TEST(Turn, LowerGradientOfAResponseThatGrowsByAFactorASigma) {
  // log T' = 0.15 z1 + 0.05 z2 + 0.04 z1 z2: the reflection in log T' lies 7.8 degrees from the
  // true gradient at -3 u, because the probes at +3 u take off D_k of zero shift, and a reflection
  // in T' itself lies far off it.
  Response e{std::log(40.0), {0.15, 0.05}, {0.014, 0.014}, {{0, 0.04}, {0.04, 0}}, true};
  auto turned = turn_of(e);
  std::vector<double> u = unit(e.b), lower = e.gradient(scaled(u, -3)), b = e.gradient({0, 0});
  std::vector<double> linear(2);
  for (size_t k = 0; k < 2; ++k) linear[k] = 2 * b[k] - turned.upper_gradient[k];
  EXPECT_LT(angle(turned.lower, lower), 10.0);
  EXPECT_GT(angle(linear, lower), 30.0);
  EXPECT_LT(e.at(scaled(turned.lower, -3)), e.at(scaled(u, -3)));
}

TEST(Turn, NoGradientGivesTheZeroVector) {
  auto turned = turned_units({0, 0}, {0, 0}, {0, 0}, {0.01, 0.01}, {1, 1, 1});
  EXPECT_EQ(turned.upper, std::vector<double>({0, 0}));
  EXPECT_EQ(turned.lower, std::vector<double>({0, 0}));
}

TEST(Turn, MissingOrGarbledProbesFail) {
  EXPECT_THROW(turned_units({1, 2}, {0, 0}, {1}, {0.01, 0.01}, {1, 1, 1}), std::invalid_argument);
  EXPECT_THROW(turned_units({1, 2}, {0, 0}, {1, std::nan("")}, {0.01, 0.01}, {1, 1, 1}), std::invalid_argument);
  EXPECT_THROW(turned_units({1, 2}, {0, std::numeric_limits<double>::infinity()}, {1, 1}, {0.01, 0.01}, {1, 1, 1}),
               std::invalid_argument);
  EXPECT_THROW(turned_units({1, 2}, {0, 0}, {1, 1}, {0.01, 0.01}, {1, 0, 1}), std::invalid_argument);
}

// OUTER PART
// Unequal runs in both orders on each side, and a run just past the one along u.

TEST(Turn, OuterPartKeepsOnlyWhatLiesOutsideInBothOrders) {
  EXPECT_DOUBLE_EQ(outer_part(38.35, 37.78, kLate), 38.35 - 37.78);
  EXPECT_DOUBLE_EQ(outer_part(37.78, 38.35, kLate), 0);
  EXPECT_DOUBLE_EQ(outer_part(36.10, 36.40, kEarly), 36.10 - 36.40);
  EXPECT_DOUBLE_EQ(outer_part(36.40, 36.10, kEarly), 0);
  EXPECT_GT(outer_part(37.78 + 1e-6, 37.78, kLate), 0);
  EXPECT_LT(outer_part(37.78 - 1e-6, 37.78, kEarly), 0);
  EXPECT_THROW(outer_part(std::nan(""), 1, kLate), std::invalid_argument);
}

// SPREAD TURN
// Shares known at lattice rows 0, 2, 4, 5 and columns 0, 2, 3, every corner different, read off
// the grid in both axes in the last interval.

TEST(Turn, ShareIsSpreadBilinearlyInTheLastIntervalAndMissesWithoutACorner) {
  Lattice lattice;
  lattice.rows = {0, 2, 4, 5};
  lattice.columns = {0, 2, 3};
  LatticeField field({0, 2, 4, 5}, {0, 2, 3}, 2);
  for (size_t a = 0; a < 4; ++a)
    for (size_t b = 0; b < 3; ++b) field.set(a, b, {-0.01 * (a + 1) - 0.001 * b, 0.02 * (a + 1) + 0.003 * b * b});
  lattice.turns.push_back({std::vector<LatticeField>{field}, std::vector<LatticeField>{field}});
  std::string problem;
  auto share = lattice.turn_share(4.25, 2.5, 0, true, 0, problem);
  ASSERT_TRUE(share.has_value()) << problem;
  // Rows 4 and 5 are lattice rows 2 and 3, columns 2 and 3 lattice columns 1 and 2.
  double late = 0.75 * 0.5 * (0.06 + 0.003) + 0.75 * 0.5 * (0.06 + 0.012) + 0.25 * 0.5 * (0.08 + 0.003) +
                0.25 * 0.5 * (0.08 + 0.012);
  double early = 0.75 * 0.5 * (-0.031) + 0.75 * 0.5 * (-0.032) + 0.25 * 0.5 * (-0.041) + 0.25 * 0.5 * (-0.042);
  EXPECT_NEAR((*share)[kLate], late, 1e-12);
  EXPECT_NEAR((*share)[kEarly], early, 1e-12);

  LatticeField missing({0, 2, 4, 5}, {0, 2, 3}, 2);
  missing.set(0, 0, {0, 0});
  lattice.turns[0][1][0] = missing;
  lattice.turn_problems[{0, 1, 0, 4, 2}] = "the probe of N1 at +3 sigma failed";
  lattice.turn_problems[{0, 1, 0, 0, 0}] = "a lattice point that the grid point does not need";
  EXPECT_FALSE(lattice.turn_share(4.25, 2.5, 0, true, 0, problem).has_value());
  EXPECT_NE(problem.find("no turn from the lattice"), std::string::npos);
  EXPECT_NE(problem.find("(the probe of N1 at +3 sigma failed)"), std::string::npos) << problem;
}


// GRID ENTRY
// The three-point model of one grid entry from its runs along u and its turns, in seconds, with
// the ordering rule as the library prints the entries (six significant digits of picoseconds).

const double ps = 1e-12;
const double kUpper = 1 - racorr::model::kLowerTail;

GridEntry entry_of(double typical, double minus, double plus, double turn_minus, double turn_plus) {
  GridEntry entry;
  entry.value = entry.scale = typical * ps;
  entry.direction.sigma = 0.01;
  entry.along[kEarly] = minus * ps;
  entry.along[kLate] = plus * ps;
  entry.turn[kEarly] = turn_minus * ps;
  entry.turn[kLate] = turn_plus * ps;
  return entry;
}

// INVx1 (R) tt_0p335v_25c, Y A fall_transition at (5120 ps, 0.72 fF), from the model file of
// racorr age of the CI sample at 5ace1fc: typical 1039.9 ps, the runs along u at -3 and +3 sigma
// 1015.08 and 1006.343 ps, the turn at +3 sigma 8.767 ps (its turned run 1015.11 ps), effective
// sigma 0.00770596 V. The slew has its maximum near zero shift. The parabola through the runs
// along u has its vertex at s = -b / 2c with b = (1006.343 - 1015.08) / 6 = -1.456167 and
// c = (1006.343 + 1015.08 - 2 x 1039.9) / 18 = -3.243167, at 1039.9 - b^2 / 4c = 1040.06345 ps,
// and its upper 3-sigma point lies within 1e-4 ps of that vertex.
TEST(GridEntry, LateEntryOfASlewWithItsMaximumNearZeroShiftLiesAboveTypical) {
  GridEntry entry = entry_of(1039.9, 1015.08, 1006.343, 0, 8.767);
  entry.direction.sigma = 0.00770596;
  model_entry(entry, "(5120, 0.72)", ps);
  ASSERT_TRUE(entry.model);
  EXPECT_TRUE(entry.model->outside());
  EXPECT_EQ(entry.problem[kLate], "");
  EXPECT_NEAR(entry.addition[kLate] / ps, 0.16345, 2e-4);
  EXPECT_EQ(entry.problem[kEarly], "");
  EXPECT_NEAR(entry.addition[kEarly],
              racorr::model::parabola_quantile(1015.08 * ps, 1039.9 * ps, 1006.343 * ps, racorr::model::kLowerTail) -
                  1039.9 * ps,
              1e-18);
}

// Outside the model the turn moves a side's entry out from typical and never in: each side takes
// the farther of the quantiles of the parabola through the runs along u and of the parabola
// through its own turned run. Each side in both orders.
TEST(GridEntry, OutsideTheModelEachSideTakesTheFartherQuantile) {
  using racorr::model::kLowerTail;
  using racorr::model::parabola_quantile;
  // Upper side: the turned run is farther (a parabola that opens upward), then the run along u
  // (a maximum inside, the turn raising the +3 run towards typical).
  GridEntry entry = entry_of(100, 105, 104, 0, 3);
  model_entry(entry, "(1, 1)", ps);
  EXPECT_NEAR(entry.addition[kLate], parabola_quantile(105 * ps, 100 * ps, 107 * ps, kUpper) - 100 * ps, 1e-18);
  EXPECT_GT(parabola_quantile(105, 100, 107, kUpper), parabola_quantile(105, 100, 104, kUpper));
  entry = entry_of(100, 95, 90, 0, 6);
  model_entry(entry, "(1, 1)", ps);
  EXPECT_NEAR(entry.addition[kLate], parabola_quantile(95 * ps, 100 * ps, 90 * ps, kUpper) - 100 * ps, 1e-18);
  EXPECT_GT(parabola_quantile(95, 100, 90, kUpper), parabola_quantile(95, 100, 96, kUpper));
  // Lower side: the turned run is farther, then the run along u.
  entry = entry_of(100, 104, 105, -3, 0);
  model_entry(entry, "(1, 1)", ps);
  EXPECT_NEAR(entry.addition[kEarly], parabola_quantile(101 * ps, 100 * ps, 105 * ps, kLowerTail) - 100 * ps, 1e-18);
  EXPECT_LT(parabola_quantile(101, 100, 105, kLowerTail), parabola_quantile(104, 100, 105, kLowerTail));
  entry = entry_of(100, 105, 104, -0.5, 0);
  model_entry(entry, "(1, 1)", ps);
  EXPECT_NEAR(entry.addition[kEarly], parabola_quantile(105 * ps, 100 * ps, 104 * ps, kLowerTail) - 100 * ps, 1e-18);
  EXPECT_LT(parabola_quantile(105, 100, 104, kLowerTail), parabola_quantile(104.5, 100, 104, kLowerTail));
}

// An entry that prints as typical is left out, with its point named; one that prints a digit off
// typical is written. Inside the model the entries are the turned runs themselves.
TEST(GridEntry, EntryPrintedAsTypicalIsLeftOutJustPastTheLastDigit) {
  GridEntry entry = entry_of(100, 99.99996, 100.0004, 0, 0);
  model_entry(entry, "(5, 0.72)", ps);
  ASSERT_TRUE(entry.model);
  EXPECT_FALSE(entry.model->outside());
  EXPECT_NE(entry.problem[kEarly].find("the lower 3-sigma point at (5, 0.72) is not below typical as printed"),
            std::string::npos)
      << entry.problem[kEarly];
  EXPECT_NE(entry.problem[kLate].find("the upper 3-sigma point at (5, 0.72) is not above typical as printed"),
            std::string::npos)
      << entry.problem[kLate];
  entry = entry_of(100, 99.99994, 100.0006, 0, 0);
  model_entry(entry, "(5, 0.72)", ps);
  EXPECT_EQ(entry.problem[kEarly], "");
  EXPECT_EQ(entry.problem[kLate], "");
}

// A run that is not finite is a miss of both sides, never an entry.
TEST(GridEntry, RunThatIsNotFiniteLeavesBothSidesOut) {
  GridEntry entry = entry_of(100, std::numeric_limits<double>::quiet_NaN(), 110, 0, 0);
  model_entry(entry, "(5, 0.72)", ps);
  EXPECT_FALSE(entry.model);
  EXPECT_NE(entry.problem[kEarly].find("model at (5, 0.72): three-point model: a run is not finite"), std::string::npos)
      << entry.problem[kEarly];
  EXPECT_EQ(entry.problem[kLate], entry.problem[kEarly]);
}

}  // namespace
