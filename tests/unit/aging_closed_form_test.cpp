#include <gtest/gtest.h>

#include <cmath>
#include <stdexcept>

#include "app/aging_closed_form.h"

namespace {

using racorr::app::closed_form_rows;
using racorr::app::closed_form_value;
using racorr::app::effective_shift;

// Two devices of sigma 10 mV and 20 mV, direction (0.6, 0.8), effective sigma 12 mV. Shifts of
// 0 and 40 mV: 12 mV * (0.6 * 0 / 10 + 0.8 * 40 / 20) = 12 mV * 1.6 = 19.2 mV.
TEST(AgingClosedForm, EffectiveShiftByHand) {
  EXPECT_NEAR(effective_shift({0.6, 0.8}, 0.012, {0.010, 0.020}, {0.0, 0.040}), 0.0192, 1e-15);
  // A device whose weight is negative (a PMOS that speeds the fall) takes the shift off.
  EXPECT_NEAR(effective_shift({0.6, -0.8}, 0.012, {0.010, 0.020}, {0.0, 0.040}), -0.0192, 1e-15);
}

TEST(AgingClosedForm, EffectiveShiftRejectsBadInputs) {
  EXPECT_THROW(effective_shift({0.6}, 0.012, {0.010, 0.020}, {0.0, 0.040}), std::invalid_argument);
  EXPECT_THROW(effective_shift({0.6, 0.8}, 0.012, {0.010, 0.0}, {0.0, 0.040}), std::invalid_argument);
}

// Typical 20 ps, A = 4 ps V, mu = 0.3 V at 0.7 V with a 19.2 mV shift:
// 20 + 4 / (0.7 - 0.3 - 0.0192) - 4 / 0.4 = 20 + 10.50420168 - 10 = 20.50420168 ps.
TEST(AgingClosedForm, ValueByHand) {
  EXPECT_NEAR(closed_form_value(20, 4, 0.3, 0.7, 0.0192), 20.50420168, 1e-8);
  EXPECT_DOUBLE_EQ(closed_form_value(20, 4, 0.3, 0.7, 0), 20);
  // A slower shift gives a larger value, so a flipped sign of the shift shows as a faster entry.
  EXPECT_LT(closed_form_value(20, 4, 0.3, 0.7, -0.0192), 20);
}

TEST(AgingClosedForm, PoleJustReached) {
  EXPECT_TRUE(std::isfinite(closed_form_value(20, 4, 0.3, 0.7, 0.4 - 1e-9)));
  EXPECT_TRUE(std::isnan(closed_form_value(20, 4, 0.3, 0.7, 0.4)));
  EXPECT_TRUE(std::isnan(closed_form_value(20, 4, 0.7, 0.7, 0)));
}

// A table whose entry at (20 ps, 2.88 fF) is value and whose other entries all differ from it.
racorr::model::Table grid(double value) {
  racorr::model::Table table({10, 20, 40}, {1.44, 2.88});
  table.values = {{value - 3, value - 2}, {value - 1, value}, {value + 1, value + 2}};
  return table;
}

racorr::app::ViewSummary summary(const std::string& arc, double typical, double late) {
  racorr::app::ViewSummary item;
  item.arc = arc;
  item.has_spread = true;
  item.alpha = true;
  item.a = 4;
  item.mu = 0.3;
  item.sigma = 0.012;
  item.unit = {0.6, 0.8};
  item.reference_slew = 20;
  item.reference_load = 2.88;
  item.reference_value[0] = typical;
  item.reference_value[2] = late;
  item.view_tables[0] = grid(typical);
  item.view_tables[2] = grid(late);
  return item;
}

// The late entry reads 3 sigma past the shift: 20 + 4 / (0.4 - 0.0192 - 0.036) - 10 = 21.6141 ps.
TEST(AgingClosedForm, RowsAgainstTheAgedRuns) {
  racorr::app::StatisticalResult fresh, aged;
  fresh.device_sigma = {0.010, 0.020};
  fresh.summaries = {summary("Y A cell_rise", 20, 25)};
  aged.summaries = {summary("Y A cell_rise", 20.6, 22.0)};
  aged.summaries[0].playback_error[1] = 0.3;
  std::vector<racorr::app::ClosedFormRow> rows = closed_form_rows(fresh, aged, {0.0, 0.040}, 0.7, 1e-12);
  ASSERT_EQ(rows.size(), 1u);
  EXPECT_NEAR(rows[0].shift, 0.0192, 1e-15);
  EXPECT_NEAR(rows[0].closed_typical, 20.50420168, 1e-8);
  EXPECT_NEAR(rows[0].closed_late, 20 + 4 / (0.4 - 0.0192 - 0.036) - 10, 1e-12);
  // Against 20.6 ps the bound is 2 ps, so the error is (20.5042 - 20.6) / 2.
  EXPECT_NEAR(rows[0].typical_error, (20.50420168 - 20.6) / 2, 1e-8);
  EXPECT_NEAR(rows[0].late_error, (rows[0].closed_late - 22.0) / 2, 1e-12);
  EXPECT_DOUBLE_EQ(rows[0].late_playback, 0.3);
  EXPECT_TRUE(rows[0].problem.empty());
}

// An aged slew axis with one more doubling point moves the aged reference point; the aged entries
// are still read at the fresh one.
TEST(AgingClosedForm, AgedEntriesAtTheFreshReferencePoint) {
  racorr::app::StatisticalResult fresh, aged;
  fresh.device_sigma = {0.010, 0.020};
  fresh.summaries = {summary("Y A cell_rise", 20, 25)};
  aged.summaries = {summary("Y A cell_rise", 20.6, 22.0)};
  racorr::model::Table longer({10, 20, 40, 80}, {1.44, 2.88});
  longer.values = {{1, 2}, {3, 20.6}, {5, 6}, {7, 8}};
  aged.summaries[0].view_tables[0] = longer;
  aged.summaries[0].reference_slew = 40;
  aged.summaries[0].reference_value[0] = 6;
  std::vector<racorr::app::ClosedFormRow> rows = closed_form_rows(fresh, aged, {0.0, 0.040}, 0.7, 1e-12);
  EXPECT_DOUBLE_EQ(rows[0].aged_typical, 20.6);
  aged.summaries[0].view_tables[0] = racorr::model::Table({10, 40, 80}, {1.44, 2.88});
  aged.summaries[0].view_tables[0].values = {{1, 2}, {3, 4}, {5, 6}};
  rows = closed_form_rows(fresh, aged, {0.0, 0.040}, 0.7, 1e-12);
  EXPECT_TRUE(std::isnan(rows[0].aged_typical));
  EXPECT_EQ(rows[0].problem, "the aged typical table has no grid point at the fresh reference point");
}

TEST(AgingClosedForm, ArcMissingFromTheAgedRunFails) {
  racorr::app::StatisticalResult fresh, aged;
  fresh.device_sigma = {0.010, 0.020};
  fresh.summaries = {summary("Y A cell_rise", 20, 25)};
  aged.summaries = {summary("Y A cell_fall", 20.6, 22.0)};
  EXPECT_THROW(closed_form_rows(fresh, aged, {0.0, 0.040}, 0.7, 1e-12), std::invalid_argument);
}

TEST(AgingClosedForm, NoModelGivesAReasonAndNoValue) {
  racorr::app::StatisticalResult fresh, aged;
  fresh.device_sigma = {0.010, 0.020};
  fresh.summaries = {summary("Y A cell_rise", 20, 25)};
  fresh.summaries[0].alpha = false;
  aged.summaries = {summary("Y A cell_rise", 20.6, 22.0)};
  std::vector<racorr::app::ClosedFormRow> rows = closed_form_rows(fresh, aged, {0.0, 0.040}, 0.7, 1e-12);
  EXPECT_EQ(rows[0].problem, "the fresh reference point is outside the alpha = 1 model");
}

}  // namespace
