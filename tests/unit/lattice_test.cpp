#include <gtest/gtest.h>

#include "support.h"

#include <cmath>
#include <limits>
#include <stdexcept>
#include <vector>

#include "model/alpha_fit.h"
#include "model/lattice.h"

namespace {

using racorr::model::angle_degrees;
using racorr::model::FitError;
using racorr::model::fractional_index;
using racorr::model::lattice_indices;
using racorr::model::LatticeField;
using racorr::model::midway_indices;
using racorr::model::normalised;
using racorr::model::reference_index;
using racorr::support::message_of;
using Indices = std::vector<size_t>;

// INDICES

TEST(Lattice, IndicesTakeEverySecondPointAndTheLast) {
  EXPECT_EQ(lattice_indices(7), (Indices{0, 2, 4, 6}));
  EXPECT_EQ(lattice_indices(8), (Indices{0, 2, 4, 6, 7}));
  EXPECT_EQ(lattice_indices(2), (Indices{0, 1}));
  EXPECT_EQ(lattice_indices(3), (Indices{0, 2}));
  EXPECT_THROW(lattice_indices(1), std::invalid_argument);
  EXPECT_THROW(lattice_indices(0), std::invalid_argument);
}

TEST(Lattice, ReferenceIsTheLatticeIndexNearestTheMiddleLowerAtATie) {
  EXPECT_EQ(reference_index(7), 2u);
  EXPECT_EQ(reference_index(8), 4u);
  EXPECT_EQ(reference_index(9), 4u);
  EXPECT_EQ(reference_index(10), 4u);
  EXPECT_EQ(reference_index(11), 4u);
  EXPECT_EQ(reference_index(2), 0u);
  EXPECT_EQ(reference_index(3), 0u);
  EXPECT_EQ(reference_index(5), 2u);
  EXPECT_THROW(reference_index(1), std::invalid_argument);
}

TEST(Lattice, MidwayIndicesLieBetweenTwoLatticeIndices) {
  EXPECT_EQ(midway_indices(7), (Indices{1, 3, 5}));
  EXPECT_EQ(midway_indices(8), (Indices{1, 3, 5}));
  EXPECT_EQ(midway_indices(9), (Indices{1, 3, 5, 7}));
  EXPECT_EQ(midway_indices(2), Indices{});
  EXPECT_EQ(midway_indices(3), (Indices{1}));
}

// FRACTIONAL INDEX

TEST(Lattice, FractionalIndexOnAndBetweenGridPoints) {
  const std::vector<double> axis = {5, 10, 20, 40, 80};
  EXPECT_EQ(fractional_index(axis, 5), 0);
  EXPECT_EQ(fractional_index(axis, 10), 1);
  EXPECT_EQ(fractional_index(axis, 20), 2);
  EXPECT_EQ(fractional_index(axis, 80), 4);
  EXPECT_DOUBLE_EQ(fractional_index(axis, 7.5), 0.5);
  EXPECT_DOUBLE_EQ(fractional_index(axis, 25), 2.25);
  EXPECT_DOUBLE_EQ(fractional_index(axis, 70), 3.75);
}

TEST(Lattice, FractionalIndexJustOutsideEitherEndFails) {
  const std::vector<double> axis = {5, 10, 20, 40, 80};
  EXPECT_THROW(fractional_index(axis, std::nextafter(5.0, 0.0)), std::invalid_argument);
  EXPECT_THROW(fractional_index(axis, std::nextafter(80.0, 100.0)), std::invalid_argument);
  EXPECT_THROW(fractional_index(axis, std::numeric_limits<double>::quiet_NaN()), std::invalid_argument);
  EXPECT_THROW(fractional_index({5}, 5), std::invalid_argument);
  EXPECT_THROW(fractional_index({5, 10, 10, 20}, 12), std::invalid_argument);
}

// FIELD

// Rows on an 8-point axis (0 2 4 6 7) and columns on a 7-point axis (0 2 4 6); every vector differs.
std::vector<double> planted(size_t a, size_t b) { return {1.0 + a + 10.0 * b, -2.0 * a + b * b, 0.5 * a * b - 3}; }

LatticeField full_field() {
  LatticeField field(lattice_indices(8), lattice_indices(7), 3);
  for (size_t a = 0; a < field.rows().size(); ++a)
    for (size_t b = 0; b < field.columns().size(); ++b) field.set(a, b, planted(a, b));
  return field;
}

// (1 - u)(1 - v) f00 + u (1 - v) f10 + (1 - u) v f01 + u v f11
std::vector<double> by_hand(size_t a, size_t b, double u, double v) {
  std::vector<double> f00 = planted(a, b), f10 = planted(a + 1, b), f01 = planted(a, b + 1), f11 = planted(a + 1, b + 1);
  std::vector<double> result;
  for (size_t k = 0; k < 3; ++k)
    result.push_back((1 - u) * (1 - v) * f00[k] + u * (1 - v) * f10[k] + (1 - u) * v * f01[k] + u * v * f11[k]);
  return result;
}

void expect_vectors_near(const std::vector<double>& actual, const std::vector<double>& expected) {
  ASSERT_EQ(actual.size(), expected.size());
  for (size_t k = 0; k < actual.size(); ++k) EXPECT_NEAR(actual[k], expected[k], 1e-12) << "entry " << k;
}

TEST(Lattice, FieldAtLatticePointsGivesTheirVectors) {
  LatticeField field = full_field();
  expect_vectors_near(field.at(0, 0), planted(0, 0));
  expect_vectors_near(field.at(4, 2), planted(2, 1));
  expect_vectors_near(field.at(7, 6), planted(4, 3));
  expect_vectors_near(field.at(6, 6), planted(3, 3));
}

TEST(Lattice, FieldIsBilinearOffTheLatticeInBothAxes) {
  LatticeField field = full_field();
  // Row 2.5 lies a quarter of the way from lattice row 2 to 4 (a = 1), column 4.5 a quarter of the
  // way from column 4 to 6 (b = 2).
  expect_vectors_near(field.at(2.5, 4.5), by_hand(1, 2, 0.25, 0.25));
  // Grid point (3, 1) lies midway in both axes.
  expect_vectors_near(field.at(3, 1), by_hand(1, 0, 0.5, 0.5));
  // Hand numbers for (3, 1): the corners are (2, -2, -3), (3, -4, -3), (12, -1, -2.5) and (13, -3, -2).
  expect_vectors_near(field.at(3, 1), {7.5, -2.5, -2.625});
  // Only a column off the lattice
  expect_vectors_near(field.at(4, 5), by_hand(2, 2, 0, 0.5));
}

TEST(Lattice, LastIntervalOfWidthOneIsBilinear) {
  // Rows 6 and 7 are one index apart on an 8-point axis, so row 6.5 lies midway and 6.25 a quarter.
  LatticeField field = full_field();
  expect_vectors_near(field.at(6.5, 5), by_hand(3, 2, 0.5, 0.5));
  expect_vectors_near(field.at(6.25, 6), by_hand(3, 2, 0.25, 1));
  expect_vectors_near(field.at(7, 3), by_hand(3, 1, 1, 0.5));
}

// Lattice points (row 7, column 6) and (row 4, column 4) have no vector.
LatticeField field_with_gaps() {
  LatticeField field(lattice_indices(8), lattice_indices(7), 3);
  for (size_t a = 0; a < field.rows().size(); ++a)
    for (size_t b = 0; b < field.columns().size(); ++b)
      if (!(a == 4 && b == 3) && !(a == 2 && b == 2)) field.set(a, b, planted(a, b));
  return field;
}

TEST(Lattice, MissingCornerThatCarriesWeightFails) {
  LatticeField field = field_with_gaps();
  EXPECT_FALSE(field.has(4, 3));
  EXPECT_FALSE(field.has(2, 2));
  EXPECT_TRUE(field.has(4, 2));
  EXPECT_PRED_FORMAT2(testing::IsSubstring, "row 7, column 6", message_of<FitError>([&] { field.at(7, 5); }));
  EXPECT_PRED_FORMAT2(testing::IsSubstring, "row 7, column 6", message_of<FitError>([&] { field.at(6.5, 6); }));
  EXPECT_PRED_FORMAT2(testing::IsSubstring, "row 7, column 6",
                      message_of<FitError>([&] { field.at(std::nextafter(6.0, 7.0), 6); }));
  EXPECT_PRED_FORMAT2(testing::IsSubstring, "row 4, column 4", message_of<FitError>([&] { field.at(5, 3); }));
  EXPECT_PRED_FORMAT2(testing::IsSubstring, "row 4, column 4", message_of<FitError>([&] { field.at(4, 4); }));
}

TEST(Lattice, MissingCornerWithoutWeightIsNotNeeded) {
  LatticeField field = field_with_gaps();
  // On row 6 the corners on row 7 carry no weight, and on column 4 of the last column interval
  // those on column 6 carry none.
  expect_vectors_near(field.at(6, 5), by_hand(3, 2, 0, 0.5));
  expect_vectors_near(field.at(6.5, 4), by_hand(3, 2, 0.5, 0));
  // Inside the lattice: at (3, 2) and (2, 3) the corner (4, 4) carries no weight.
  expect_vectors_near(field.at(3, 2), by_hand(1, 1, 0.5, 0));
  expect_vectors_near(field.at(2, 3), by_hand(1, 1, 0, 0.5));
}

TEST(Lattice, PointOutsideTheLatticeFails) {
  LatticeField field = full_field();
  EXPECT_THROW(field.at(std::nextafter(0.0, -1.0), 3), std::invalid_argument);
  EXPECT_THROW(field.at(std::nextafter(7.0, 8.0), 3), std::invalid_argument);
  EXPECT_THROW(field.at(3, std::nextafter(0.0, -1.0)), std::invalid_argument);
  EXPECT_THROW(field.at(3, std::nextafter(6.0, 7.0)), std::invalid_argument);
  EXPECT_THROW(field.at(std::numeric_limits<double>::quiet_NaN(), 3), std::invalid_argument);
}

TEST(Lattice, GarbledFieldInputFails) {
  EXPECT_THROW(LatticeField({0}, {0, 2}, 3), std::invalid_argument);
  EXPECT_THROW(LatticeField({0, 2}, {2, 2}, 3), std::invalid_argument);
  EXPECT_THROW(LatticeField({0, 2}, {0, 2}, 0), std::invalid_argument);
  LatticeField field({0, 2}, {0, 2}, 3);
  EXPECT_THROW(field.set(2, 0, {1, 2, 3}), std::invalid_argument);
  EXPECT_THROW(field.set(0, 0, {1, 2}), std::invalid_argument);
  EXPECT_THROW(field.set(0, 0, {1, std::numeric_limits<double>::quiet_NaN(), 3}), std::invalid_argument);
  EXPECT_THROW(field.has(0, 2), std::invalid_argument);
}

// VECTORS

TEST(Lattice, NormalisedHasUnitLength) {
  std::vector<double> unit = normalised({3, 0, -4});
  expect_vectors_near(unit, {0.6, 0, -0.8});
  EXPECT_EQ(normalised({0, 0}), (std::vector<double>{0, 0}));
  // Entries whose squares would underflow
  expect_vectors_near(normalised({3e-200, 4e-200}), {0.6, 0.8});
  EXPECT_THROW(normalised({1, std::numeric_limits<double>::infinity()}), std::invalid_argument);
}

TEST(Lattice, AngleByHand) {
  EXPECT_NEAR(angle_degrees({1, 0, 0}, {0, 2, 0}), 90, 1e-12);
  EXPECT_NEAR(angle_degrees({1, 1}, {1, 0}), 45, 1e-12);
  EXPECT_NEAR(angle_degrees({1, 0}, {-1, std::sqrt(3.0)}), 120, 1e-12);
  EXPECT_NEAR(angle_degrees({2, 0}, {-5, 0}), 180, 1e-12);
  EXPECT_NEAR(angle_degrees({1, 2, 3}, {2, 4, 6}), 0, 1e-12);
  // 1e-9 radians, which acos of the dot product cannot resolve
  EXPECT_NEAR(angle_degrees({1, 0}, {1, 1e-9}), 1e-9 * 180 / M_PI, 1e-20);
  EXPECT_EQ(angle_degrees({0, 0}, {1, 0}), 0);
  EXPECT_EQ(angle_degrees({1, 0}, {0, 0}), 0);
  EXPECT_THROW(angle_degrees({1, 0}, {1, 0, 0}), std::invalid_argument);
}

}  // namespace
