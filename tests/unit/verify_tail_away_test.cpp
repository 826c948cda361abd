#include <gtest/gtest.h>

#include <fstream>
#include <sstream>
#include <string>

#include "app/verify_tail_away.h"

using racorr::app::Arc;
using racorr::app::CheckResult;
using racorr::app::LibraryView;
using racorr::app::MonteCarloFile;
using racorr::app::TailAwayFile;

namespace {

// The verify case (tests/cases/verify/good) at mid_last, [1][1] of its 3x3 tables (slew 10 ps,
// load 1 fF): cell_fall is 40 ps typical, 36 early and 46 late. The mean library here is the
// typical one with cell_fall[1][1] at 40.4.
const std::string kCase = RACORR_SOURCE_DIR "/tests/cases/verify/good/";
const Arc kArc = {"INVx1_ASAP7_75t_L", "Y", "A", ""};
const std::string kName = "INVx1_ASAP7_75t_L pin Y related_pin A when \"\" ";
const std::string kMeanPath = "case/lib/L/mean/tt_0p70v_25c.lib";
const std::string kMonteCarloHeader =
    "role,seed,pin,related_pin,when,table,samples,failed,typical,plain_mean,plain_sigma,cv_mean,cv_mean_error,"
    "cv_sigma,model_mean,model_sigma,late\n";
const std::string kAwayHeader =
    "pin,related_pin,when,table,point,slew,load,seed,side,dies,failed,effective,quantile,cv_mean,sigma\n";
const std::string kPair = "pair,12,Y,A,,cell_fall,200,0,22,22.5,1,22.5,0.02,1,22.4,1,25.3\n";

LibraryView load(const std::string& content_view, const std::string& path_view) {
  std::ifstream file(kCase + "lib/L/" + content_view + "/tt_0p70v_25c.lib");
  std::ostringstream text;
  text << file.rdbuf();
  std::istringstream stream(text.str());
  return racorr::app::parse_library(stream, "case/lib/L/" + path_view + "/tt_0p70v_25c.lib");
}

double& cell_fall(LibraryView& library) { return library.groups.at(kArc).tables.at("cell_fall").values[1][1]; }

LibraryView load_mean(double entry = 40.4) {
  LibraryView mean = load("typical", "mean");
  cell_fall(mean) = entry;
  return mean;
}

std::map<std::string, MonteCarloFile> runs_of(const std::string& rows) {
  std::istringstream text(kMonteCarloHeader + rows);
  return {{kArc.cell, racorr::app::parse_monte_carlo(text, "mc.csv", kArc.cell)}};
}

std::map<std::string, TailAwayFile> tails_of(const std::string& rows) {
  std::istringstream text(kAwayHeader + rows);
  return {{kArc.cell, racorr::app::parse_tail_away(text, "away.csv", kArc.cell)}};
}

struct Away {
  std::string side, quantile, cv_mean = "40.4", sigma = "1", failed = "0", effective = "40", slew = "10", load = "1";
};

std::string away_row(const Away& row, const std::string& table = "cell_fall") {
  return "Y,A,," + table + ",mid_last," + row.slew + "," + row.load + ",13," + row.side + ",100," + row.failed + "," +
         row.effective + "," + row.quantile + "," + row.cv_mean + "," + row.sigma + "\n";
}

// Both sides of cell_fall, the upper at 46 and the lower at 36 unless given.
std::string both(const std::string& upper = "46", const std::string& lower = "36", const std::string& cv_mean = "40.4") {
  return away_row({"upper", upper, cv_mean}) + away_row({"lower", lower, cv_mean});
}

CheckResult judged(const std::string& rows, double mean_entry = 40.4, const std::string& runs = kPair) {
  LibraryView typical = load("typical", "typical"), early = load("early", "early"), late = load("late", "late");
  return racorr::app::check_tail_away(load_mean(mean_entry), &typical, &early, &late, runs_of(runs), tails_of(rows));
}

}  // namespace

TEST(VerifyTailAway, ReadsTheRows) {
  TailAwayFile file =
      tails_of(away_row({"upper", "46.05", "40.45", "1.02", "0", "61.3"}) + away_row({"lower", "", "", "", "2", ""}))
          .at(kArc.cell);
  ASSERT_TRUE(file.problems.empty()) << file.problems.front();
  ASSERT_EQ(file.rows.size(), 2u);
  EXPECT_EQ(file.rows[0].line, 2);
  EXPECT_EQ(file.rows[0].arc, kArc);
  EXPECT_EQ(file.rows[0].point, "mid_last");
  EXPECT_DOUBLE_EQ(file.rows[0].slew, 10);
  EXPECT_DOUBLE_EQ(file.rows[0].load, 1);
  EXPECT_EQ(file.rows[0].seed, 13);
  EXPECT_EQ(file.rows[0].side, "upper");
  EXPECT_EQ(file.rows[0].dies, 100u);
  EXPECT_DOUBLE_EQ(*file.rows[0].effective, 61.3);
  EXPECT_DOUBLE_EQ(*file.rows[0].quantile, 46.05);
  EXPECT_DOUBLE_EQ(*file.rows[0].cv_mean, 40.45);
  EXPECT_DOUBLE_EQ(*file.rows[0].sigma, 1.02);
  EXPECT_EQ(file.rows[1].failed, 2u);
  EXPECT_FALSE(file.rows[1].effective);
  EXPECT_FALSE(file.rows[1].quantile);
  EXPECT_FALSE(file.rows[1].cv_mean);
  EXPECT_FALSE(file.rows[1].sigma);
  EXPECT_EQ(racorr::app::tail_away_path("build", "L", "tt_0p70v_25c", kArc.cell),
            "build/model/L/tt_0p70v_25c/INVx1_ASAP7_75t_L.tail_away.csv");
}

TEST(VerifyTailAway, CaseFilePasses) {
  // The case file against a mean library of 1.02 times typical: each control-variate mean lies
  // 0.05 ps above the mean entry and each upper point 0.05 ps above late, so the mean entry agrees
  // exactly and the control-variate mean is 0.05 ps off. With 0.15 sigma at 0.075 ps that is 2/3
  // for late rise_transition, the worst, whose lower point is 0.04 ps off.
  LibraryView typical = load("typical", "typical"), early = load("early", "early"), late = load("late", "late");
  LibraryView mean = load("typical", "mean");
  for (auto& [arc, group] : mean.groups)
    for (auto& [kind, table] : group.tables)
      for (auto& row : table.values)
        for (double& value : row) value = std::stod(racorr::app::csv::format(1.02 * value));
  const std::string pairs = "pair,12,Y,A,,cell_rise,200,0,10,10.3,1.06,10.25,0.01,1.05,10.2,1,11.5\n"
                            "pair,12,Y,A,,rise_transition,200,0,6,6.1,0.49,6.095,0.005,0.475,6.12,0.5,6.9\n"
                            "pair,12,Y,A,,cell_fall,200,0,22,22.59,2.22,22.54,0.02,2.2,22.44,2,25.3\n"
                            "pair,12,Y,A,,fall_transition,200,0,17,17.32,1.44,17.265,0.015,1.425,17.34,1.5,19.55\n";
  TailAwayFile file = racorr::app::read_tail_away(kCase + "model/L/tt_0p70v_25c/INVx1_ASAP7_75t_L.tail_away.csv",
                                                  kArc.cell);
  ASSERT_TRUE(file.found);
  CheckResult result =
      racorr::app::check_tail_away(mean, &typical, &early, &late, runs_of(pairs), {{kArc.cell, file}});
  EXPECT_EQ(result.checked, 4u);
  EXPECT_TRUE(result.misses.empty()) << result.misses.front();
  EXPECT_TRUE(result.notes.empty()) << result.notes.front();
  EXPECT_NEAR(result.worst, 2.0 / 3, 1e-6);
  EXPECT_EQ(result.worst_where, kName + "rise_transition (late) at slew 10, load 1");
  EXPECT_EQ(result.summary, "39.8");
}

TEST(VerifyTailAway, LateJustInsideAndJustPastFifteenPercent) {
  // With the control-variate mean at the mean entry the rule is |late - upper| <= 0.15 ps.
  for (const std::string upper : {"46.149", "45.851"}) {
    CheckResult inside = judged(both(upper));
    EXPECT_EQ(inside.checked, 1u);
    EXPECT_TRUE(inside.misses.empty()) << inside.misses.front();
    EXPECT_NEAR(inside.worst, 0.149 / 0.15, 1e-9) << upper;
  }
  for (const std::string upper : {"46.151", "45.849"}) {
    CheckResult past = judged(both(upper));
    EXPECT_NEAR(past.worst, 0.151 / 0.15, 1e-9) << upper;
    EXPECT_EQ(past.worst_where, kName + "cell_fall (late) at slew 10, load 1");
    ASSERT_EQ(past.misses.size(), 1u) << upper;
    EXPECT_EQ(past.misses[0], "verify: miss: tail away: away.csv:2: " + kName +
                                  "cell_fall upper: late - control-variate mean 5.6 and upper - control-variate mean " +
                                  (upper == "46.151" ? "5.751" : "5.449") + " differ by 0.151 against 0.15 sigma 0.15");
  }
}

TEST(VerifyTailAway, EarlyJustInsideAndJustPastFifteenPercent) {
  for (const std::string lower : {"35.851", "36.149"}) {
    CheckResult inside = judged(both("46", lower));
    EXPECT_TRUE(inside.misses.empty()) << inside.misses.front();
    EXPECT_NEAR(inside.worst, 0.149 / 0.15, 1e-9) << lower;
  }
  for (const std::string lower : {"35.849", "36.151"}) {
    CheckResult past = judged(both("46", lower));
    EXPECT_NEAR(past.worst, 0.151 / 0.15, 1e-9) << lower;
    EXPECT_EQ(past.worst_where, kName + "cell_fall (early) at slew 10, load 1");
    ASSERT_EQ(past.misses.size(), 1u) << lower;
    EXPECT_EQ(past.misses[0], "verify: miss: tail away: away.csv:3: " + kName +
                                  "cell_fall lower: control-variate mean - early 4.4 and control-variate mean - lower " +
                                  (lower == "35.849" ? "4.551" : "4.249") + " differ by 0.151 against 0.15 sigma 0.15");
  }
}

TEST(VerifyTailAway, WorseOfTheTwoMeansCounts) {
  // Mean entry 40.4 and control-variate mean 40.5, then 40.3. Each case puts one mean 0.06 ps off
  // (0.4 of 0.15 sigma) and the other 0.16 ps off, which misses whichever mean gives it.
  struct Case {
    std::string cv_mean, upper, lower, miss;
  };
  const std::vector<Case> cases = {
      {"40.5", "45.94", "36", "upper: late - mean entry 5.6 and upper - control-variate mean 5.44 differ by 0.16"},
      {"40.5", "46.16", "36", "upper: late - control-variate mean 5.5 and upper - control-variate mean 5.66 differ by 0.16"},
      {"40.3", "46.06", "36", "upper: late - mean entry 5.6 and upper - control-variate mean 5.76 differ by 0.16"},
      {"40.3", "45.84", "36", "upper: late - control-variate mean 5.7 and upper - control-variate mean 5.54 differ by 0.16"},
      {"40.5", "46.1", "35.94", "lower: mean entry - early 4.4 and control-variate mean - lower 4.56 differ by 0.16"},
      {"40.3", "45.9", "36.06", "lower: mean entry - early 4.4 and control-variate mean - lower 4.24 differ by 0.16"},
      {"40.3", "45.9", "35.84", "lower: control-variate mean - early 4.3 and control-variate mean - lower 4.46 differ by 0.16"},
      {"40.5", "46.1", "36.16", "lower: control-variate mean - early 4.5 and control-variate mean - lower 4.34 differ by 0.16"},
  };
  for (const auto& item : cases) {
    CheckResult result = judged(both(item.upper, item.lower, item.cv_mean));
    EXPECT_NEAR(result.worst, 0.16 / 0.15, 1e-9) << item.miss;
    ASSERT_EQ(result.misses.size(), 1u) << item.miss;
    EXPECT_NE(result.misses[0].find("cell_fall " + item.miss + " against 0.15 sigma 0.15"), std::string::npos)
        << result.misses[0];
  }

  // Where the mean library leaves the group out, the control-variate mean alone counts.
  LibraryView typical = load("typical", "typical"), early = load("early", "early"), late = load("late", "late");
  LibraryView mean = load_mean();
  mean.groups.clear();
  CheckResult result = racorr::app::check_tail_away(mean, &typical, &early, &late, runs_of(kPair),
                                                    tails_of(both("45.94", "36.06", "40.5")));
  EXPECT_TRUE(result.misses.empty()) << result.misses.front();
  EXPECT_NEAR(result.worst, 0.06 / 0.15, 1e-9);
}

TEST(VerifyTailAway, TableWithoutSpreadPassesAtTypical) {
  // Early, late and mean at typical 40 there, and no sigma
  LibraryView typical = load("typical", "typical"), early = load("early", "early"), late = load("late", "late");
  cell_fall(early) = 40;
  cell_fall(late) = 40;
  auto rows = [](const std::string& upper, const std::string& lower) {
    return away_row({"upper", upper, "40", "0"}) + away_row({"lower", lower, "40", "0"});
  };
  CheckResult result = racorr::app::check_tail_away(load_mean(40), &typical, &early, &late, runs_of(kPair),
                                                    tails_of(rows("40", "40.00004")));
  EXPECT_TRUE(result.misses.empty()) << result.misses.front();
  EXPECT_EQ(result.checked, 1u);

  result = racorr::app::check_tail_away(load_mean(40), &typical, &early, &late, runs_of(kPair),
                                        tails_of(rows("40.0002", "40")));
  EXPECT_EQ(result.misses, std::vector<std::string>{"verify: miss: tail away: away.csv:2: " + kName +
                                                    "cell_fall upper: no spread, and the quantile 40.0002 differs from "
                                                    "typical 40"});

  // Without the typical library the pair row's model sigma of 0 tells the table has no spread.
  const std::string flat = "pair,12,Y,A,,cell_fall,200,0,22,22,0,22,0,,22,0,22\n";
  result = racorr::app::check_tail_away(load_mean(40), nullptr, &early, &late, runs_of(flat), tails_of(rows("40", "40")));
  EXPECT_TRUE(result.misses.empty()) << result.misses.front();
  result = racorr::app::check_tail_away(load_mean(40), nullptr, &early, &late, runs_of(flat),
                                        tails_of(rows("40", "39.9")));
  ASSERT_EQ(result.misses.size(), 1u);
  EXPECT_NE(result.misses[0].find("lower: no spread, and the quantile 39.9 differs from typical 40"), std::string::npos)
      << result.misses[0];
}

TEST(VerifyTailAway, MissingFileFails) {
  LibraryView typical = load("typical", "typical"), early = load("early", "early"), late = load("late", "late");
  const std::string path = RACORR_SOURCE_DIR "/tests/cases/verify/absent.tail_away.csv";
  TailAwayFile absent = racorr::app::read_tail_away(path, kArc.cell);
  EXPECT_FALSE(absent.found);
  CheckResult result =
      racorr::app::check_tail_away(load_mean(), &typical, &early, &late, runs_of(kPair), {{kArc.cell, absent}});
  EXPECT_EQ(result.misses, std::vector<std::string>{"verify: miss: tail away: " + kMeanPath + ": cell INVx1_ASAP7_75t_L "
                                                    "has pair rows in mc.csv and no tail away file " + path});
  result = racorr::app::check_tail_away(load_mean(), &typical, &early, &late, runs_of(kPair), {});
  EXPECT_EQ(result.misses, std::vector<std::string>{"verify: miss: tail away: " + kMeanPath + ": cell INVx1_ASAP7_75t_L "
                                                    "has pair rows in mc.csv and no tail away file"});

  // Without the pair char runs no tail away, and a file that is there is not read.
  result = racorr::app::check_tail_away(load_mean(), &typical, &early, &late, runs_of(""), tails_of(both()));
  EXPECT_TRUE(result.misses.empty()) << result.misses.front();
  EXPECT_EQ(result.notes, std::vector<std::string>{"verify: note: away.csv: mc.csv holds no pair row, so the tail away "
                                                   "file is not read"});
}

TEST(VerifyTailAway, BadHeaderFails) {
  std::istringstream text("pin,related_pin,when,table,slew,load,seed,side,dies,failed,effective,quantile,cv_mean,sigma\n" +
                          both());
  TailAwayFile file = racorr::app::parse_tail_away(text, "away.csv", kArc.cell);
  LibraryView typical = load("typical", "typical"), early = load("early", "early"), late = load("late", "late");
  CheckResult result =
      racorr::app::check_tail_away(load_mean(), &typical, &early, &late, runs_of(kPair), {{kArc.cell, file}});
  ASSERT_EQ(result.misses.size(), 3u);
  EXPECT_EQ(result.misses[0].substr(0, 44), "verify: miss: tail away: away.csv:1: header ");
  EXPECT_EQ(result.misses[1], "verify: miss: tail away: " + kMeanPath + ": " + kName + "cell_fall: no upper row in away.csv");
  EXPECT_EQ(result.misses[2], "verify: miss: tail away: " + kMeanPath + ": " + kName + "cell_fall: no lower row in away.csv");
}

TEST(VerifyTailAway, GarbledLineFails) {
  CheckResult result = judged(away_row({"upper", "46.0S"}) + away_row({"lower", "36"}));
  EXPECT_EQ(result.misses,
            (std::vector<std::string>{"verify: miss: tail away: away.csv:2: quantile '46.0S' is not a finite number",
                                      "verify: miss: tail away: " + kMeanPath + ": " + kName +
                                          "cell_fall: no upper row in away.csv"}));
}

TEST(VerifyTailAway, GarbledFormsAreNamed) {
  auto problem = [](const std::string& text) {
    std::istringstream stream(text);
    TailAwayFile file = racorr::app::parse_tail_away(stream, "t.csv", kArc.cell);
    return file.problems.empty() ? std::string("(none)") : file.problems.front();
  };
  const std::string& header = kAwayHeader;
  EXPECT_EQ(problem(""), "t.csv: empty file");
  EXPECT_EQ(problem(header + "Y,A,,cell_fall,mid_last,10,1,13,upper,100,0,40,46,40.4\n"),
            "t.csv:2: 14 fields where 15 are expected");
  EXPECT_EQ(problem(header + "Y,A,,cell_fall,mid_last,10,1,13,upper,100,0,40,46,40.4,1,2\n"),
            "t.csv:2: 16 fields where 15 are expected");
  EXPECT_EQ(problem(header + "Y,A,,cell_fall,mid_last,1O,1,13,upper,100,0,40,46,40.4,1\n"),
            "t.csv:2: slew '1O' is not a finite number");
  EXPECT_EQ(problem(header + "Y,A,,cell_fall,mid_last,10,1,13,upper,100,0,40,46,nan,1\n"),
            "t.csv:2: cv_mean 'nan' is not a finite number");
  EXPECT_EQ(problem(header + "Y,A,,cell_fall,mid_last,10,1,13,upper,100,0,40,46,40.4,-1\n"),
            "t.csv:2: sigma '-1' is negative");
  EXPECT_EQ(problem(header + "Y,A,,cell_fall,mid_last,10,1,13,late,100,0,40,46,40.4,1\n"),
            "t.csv:2: side 'late' is neither upper nor lower");
  EXPECT_EQ(problem(header + "Y,A,,cell_fall,mid_last,10,1,13,upper,100,101,,,40.4,1\n"),
            "t.csv:2: failed 101 is more than dies 100");
  EXPECT_EQ(problem(header + "Y,A,,cell_fall,mid_last,10,1,13,upper,100,0,100.1,46,40.4,1\n"),
            "t.csv:2: effective 100.1 is more than dies 100");
  EXPECT_EQ(problem(header + "Y,A,,cell_fall,mid_reference,10,1,13,upper,100,0,40,46,40.4,1\n"),
            "t.csv:2: 'mid_reference' is not a tail point");
  EXPECT_EQ(problem(header + "Y,A,,cell_fal,mid_last,10,1,13,upper,100,0,40,46,40.4,1\n"),
            "t.csv:2: 'cell_fal' is not a table kind");
  EXPECT_EQ(problem(header + "Y,A,,cell_fall,mid_last,10,1,-13,upper,100,0,40,46,40.4,1\n"),
            "t.csv:2: seed '-13' is not a count");
  EXPECT_EQ(problem(header + "Y,A,,cell_fall,mid_last,10,1,13,upper,0,0,40,46,40.4,1\n"), "t.csv:2: dies is 0");
  EXPECT_EQ(problem(header + both() + away_row({"upper", "46.1"})), "t.csv:4: repeats line 2");
  EXPECT_EQ(problem(header + "\n" + both() + "\n"), "(none)");
}

TEST(VerifyTailAway, UndecidedSideFailsWhereItsViewHoldsTheTable) {
  // As char writes an undecided side: no effective count and no quantile
  CheckResult result = judged(away_row({"upper", "46"}) + away_row({"lower", "", "40.4", "1", "0", ""}));
  EXPECT_EQ(result.misses, std::vector<std::string>{"verify: miss: tail away: away.csv:3: " + kName +
                                                    "cell_fall lower: no quantile, so the weight of the dies does not "
                                                    "reach the tail"});

  // A failed die, and a point without statistics
  result = judged(away_row({"upper", "46", "40.4", "1", "1"}) + away_row({"lower", "36", "", ""}));
  EXPECT_EQ(result.misses,
            (std::vector<std::string>{"verify: miss: tail away: away.csv:2: " + kName + "cell_fall upper: 1 of 100 dies failed",
                                      "verify: miss: tail away: away.csv:3: " + kName + "cell_fall lower: no "
                                      "control-variate mean, so the mean check at mid_last has no statistics"}));
  result = judged(away_row({"upper", "46", "40.4", ""}) + away_row({"lower", "36"}));
  ASSERT_EQ(result.misses.size(), 1u);
  EXPECT_NE(result.misses[0].find("cell_fall upper: no sigma, so the mean check"), std::string::npos) << result.misses[0];
}

TEST(VerifyTailAway, UndecidedSideIsANoteWhereItsViewLeavesTheTableOut) {
  LibraryView typical = load("typical", "typical"), early = load("early", "early"), late = load("late", "late");
  early.groups.at(kArc).tables.erase("cell_fall");
  CheckResult result = racorr::app::check_tail_away(load_mean(), &typical, &early, &late, runs_of(kPair),
                                                    tails_of(away_row({"upper", "46"}) +
                                                             away_row({"lower", "", "", "", "0", ""})));
  EXPECT_TRUE(result.misses.empty()) << result.misses.front();
  EXPECT_EQ(result.notes, std::vector<std::string>{"verify: note: case/lib/L/early/tt_0p70v_25c.lib: " + kName +
                                                   "cell_fall is left out, so its lower tail at mid_last is not judged"});

  result = racorr::app::check_tail_away(load_mean(), &typical, nullptr, &late, runs_of(kPair),
                                        tails_of(away_row({"upper", "46"})));
  EXPECT_TRUE(result.misses.empty()) << result.misses.front();
  EXPECT_EQ(result.notes, std::vector<std::string>{"verify: note: " + kMeanPath + ": no early library read from "
                                                   "case/lib/L/early/tt_0p70v_25c.lib, so the lower tails at mid_last "
                                                   "are not judged"});
}

TEST(VerifyTailAway, RowAwayFromMidLastOrWithoutAPairRowFails) {
  CheckResult result = judged(away_row({"upper", "75", "40.4", "1", "0", "40", "20", "2"}) + away_row({"lower", "36"}));
  EXPECT_EQ(result.misses, std::vector<std::string>{"verify: miss: tail away: away.csv:2: " + kName +
                                                    "cell_fall upper: slew 20, load 2 is not mid_last at slew 10, load 1 "
                                                    "in case/lib/L/late/tt_0p70v_25c.lib"});

  result = judged(both() + away_row({"upper", "23"}, "cell_rise"));
  EXPECT_EQ(result.misses, std::vector<std::string>{"verify: miss: tail away: away.csv:4: " + kName +
                                                    "cell_rise: no pair row in mc.csv"});
}
