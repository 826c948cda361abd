#include <gtest/gtest.h>

#include <cmath>
#include <limits>
#include <stdexcept>

#include "model/table.h"

namespace {

using racorr::model::Table;
using racorr::model::find_interval;

// Rows are slews 5, 10, 20 and columns loads 1, 2, 4; no two values agree and no cell is a plane.
Table corner_table() {
  Table table({5, 10, 20}, {1, 2, 4});
  table.values = {{10, 13, 19}, {12, 16, 25}, {17, 23, 37}};
  return table;
}

// FIND INTERVAL

TEST(Table, FindIntervalOnGridPoints) {
  const std::vector<double> axis = {5, 10, 20, 40};
  EXPECT_EQ(find_interval(axis, 5), 0u);
  EXPECT_EQ(find_interval(axis, 10), 1u);
  EXPECT_EQ(find_interval(axis, 20), 2u);
  EXPECT_EQ(find_interval(axis, 40), 2u);
}

TEST(Table, FindIntervalBetweenPoints) {
  const std::vector<double> axis = {5, 10, 20, 40};
  EXPECT_EQ(find_interval(axis, 7), 0u);
  EXPECT_EQ(find_interval(axis, 15), 1u);
  EXPECT_EQ(find_interval(axis, 39.9), 2u);
}

TEST(Table, FindIntervalClampsOutsideTheAxis) {
  const std::vector<double> axis = {5, 10, 20, 40};
  EXPECT_EQ(find_interval(axis, 1), 0u);
  EXPECT_EQ(find_interval(axis, -100), 0u);
  EXPECT_EQ(find_interval(axis, 41), 2u);
  EXPECT_EQ(find_interval(axis, 1e6), 2u);
}

TEST(Table, FindIntervalNeedsTwoPoints) {
  EXPECT_THROW(find_interval({5}, 5), std::invalid_argument);
  EXPECT_THROW(find_interval({}, 5), std::invalid_argument);
  EXPECT_EQ(find_interval({5, 10}, 100), 0u);
}

// INTERPOLATION

TEST(Table, AtGridPointsGivesTheValues) {
  Table table = corner_table();
  for (size_t i = 0; i < 3; ++i)
    for (size_t j = 0; j < 3; ++j)
      EXPECT_DOUBLE_EQ(table.at(table.index_1[i], table.index_2[j]), table.values[i][j]) << i << "," << j;
}

TEST(Table, AtFirstIntervalOffGridInBothAxes) {
  Table table = corner_table();
  // slew 7 is 0.4 of [5,10], load 1.5 is 0.5 of [1,2]
  double at_slew_5 = 10 + 0.5 * (13 - 10);
  double at_slew_10 = 12 + 0.5 * (16 - 12);
  double hand = at_slew_5 + 0.4 * (at_slew_10 - at_slew_5);
  EXPECT_NEAR(hand, 12.5, 1e-12);
  EXPECT_NEAR(table.at(7, 1.5), hand, 1e-12);
}

TEST(Table, AtLastIntervalOffGridInBothAxes) {
  Table table = corner_table();
  // slew 12.5 is 0.25 of [10,20], load 3.5 is 0.75 of [2,4]
  double at_slew_10 = 16 + 0.75 * (25 - 16);
  double at_slew_20 = 23 + 0.75 * (37 - 23);
  double hand = at_slew_10 + 0.25 * (at_slew_20 - at_slew_10);
  EXPECT_NEAR(hand, 25.4375, 1e-12);
  EXPECT_NEAR(table.at(12.5, 3.5), hand, 1e-12);
}

TEST(Table, AtCentreOfLastCell) {
  Table table = corner_table();
  EXPECT_NEAR(table.at(15, 3), (16 + 23 + 25 + 37) / 4.0, 1e-12);
}

TEST(Table, AtOneAxisOffGridOnly) {
  Table table = corner_table();
  EXPECT_NEAR(table.at(15, 2), 16 + 0.5 * (23 - 16), 1e-12);
  EXPECT_NEAR(table.at(10, 3), 16 + 0.5 * (25 - 16), 1e-12);
}

TEST(Table, AtBeyondLastPointExtrapolatesLinearly) {
  Table table = corner_table();
  // slew 25 is 1.5 of [10,20], load 5 is 1.5 of [2,4]
  double at_slew_10 = 16 + 1.5 * (25 - 16);
  double at_slew_20 = 23 + 1.5 * (37 - 23);
  double hand = at_slew_10 + 1.5 * (at_slew_20 - at_slew_10);
  EXPECT_NEAR(hand, 51.25, 1e-12);
  EXPECT_NEAR(table.at(25, 5), hand, 1e-12);
}

TEST(Table, AtBelowFirstPointExtrapolatesLinearly) {
  Table table = corner_table();
  // slew 2.5 is -0.5 of [5,10], load 0.5 is -0.5 of [1,2]
  double at_slew_5 = 10 - 0.5 * (13 - 10);
  double at_slew_10 = 12 - 0.5 * (16 - 12);
  double hand = at_slew_5 - 0.5 * (at_slew_10 - at_slew_5);
  EXPECT_NEAR(hand, 7.75, 1e-12);
  EXPECT_NEAR(table.at(2.5, 0.5), hand, 1e-12);
}

// CHECK

TEST(Table, CheckAcceptsAGoodTable) {
  EXPECT_NO_THROW(corner_table().check());
  Table smallest({5, 10}, {1, 2});
  smallest.values = {{1, 2}, {3, 4}};
  EXPECT_NO_THROW(smallest.check());
}

TEST(Table, CheckRejectsAnUnfilledTable) {
  EXPECT_THROW(Table({5, 10}, {1, 2}).check(), std::invalid_argument);
}

TEST(Table, CheckRejectsAFallingAxis) {
  Table slews = corner_table();
  slews.index_1 = {5, 20, 10};
  EXPECT_THROW(slews.check(), std::invalid_argument);

  Table loads = corner_table();
  loads.index_2 = {4, 2, 1};
  EXPECT_THROW(loads.check(), std::invalid_argument);

  Table flat = corner_table();
  flat.index_2 = {1, 2, 2};
  EXPECT_THROW(flat.check(), std::invalid_argument);
}

TEST(Table, CheckRejectsAShapeMismatch) {
  Table rows = corner_table();
  rows.values.pop_back();
  EXPECT_THROW(rows.check(), std::invalid_argument);

  Table columns = corner_table();
  columns.values[1].push_back(40);
  EXPECT_THROW(columns.check(), std::invalid_argument);
}

TEST(Table, CheckRejectsValuesThatAreNotFinite) {
  Table nan = corner_table();
  nan.values[2][1] = std::nan("");
  EXPECT_THROW(nan.check(), std::invalid_argument);

  Table infinite = corner_table();
  infinite.values[0][2] = std::numeric_limits<double>::infinity();
  EXPECT_THROW(infinite.check(), std::invalid_argument);
}

TEST(Table, CheckRejectsOneAxisPoint) {
  Table slews({5}, {1, 2});
  slews.values = {{1, 2}};
  EXPECT_THROW(slews.check(), std::invalid_argument);

  Table loads({5, 10}, {1});
  loads.values = {{1}, {2}};
  EXPECT_THROW(loads.check(), std::invalid_argument);
}

}  // namespace
