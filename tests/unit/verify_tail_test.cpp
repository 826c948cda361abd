#include <gtest/gtest.h>

#include <fstream>
#include <sstream>
#include <string>

#include "app/verify_tail.h"

using racorr::app::Arc;
using racorr::app::CheckResult;
using racorr::app::LibraryView;
using racorr::app::MonteCarloFile;
using racorr::app::TailFile;

namespace {

// The verify case (tests/cases/verify/good) at its reference point [0][0]: cell_fall is 22 ps
// typical, 19.8 early and 25.3 late, and cell_rise 10, 9 and 11.5. The mean library here is the
// typical one with cell_fall[0][0] at 22.4 and cell_rise[0][0] at 10.2.
const std::string kLibraries = RACORR_SOURCE_DIR "/tests/cases/verify/good/lib/L/";
const Arc kArc = {"INVx1_ASAP7_75t_L", "Y", "A", ""};
const std::string kMeanPath = "case/lib/L/mean/tt_0p70v_25c.lib";
const std::string kMonteCarloHeader =
    "role,seed,pin,related_pin,when,table,samples,failed,typical,plain_mean,plain_sigma,cv_mean,cv_mean_error,"
    "cv_sigma,model_mean,model_sigma,late\n";
const std::string kTailHeader = "pin,related_pin,when,table,seed,side,dies,failed,effective,quantile\n";

LibraryView load(const std::string& content_view, const std::string& path_view) {
  std::ifstream file(kLibraries + content_view + "/tt_0p70v_25c.lib");
  std::ostringstream text;
  text << file.rdbuf();
  std::istringstream stream(text.str());
  return racorr::app::parse_library(stream, "case/lib/L/" + path_view + "/tt_0p70v_25c.lib");
}

LibraryView load_mean() {
  LibraryView mean = load("typical", "mean");
  mean.groups.at(kArc).tables.at("cell_fall").values[0][0] = 22.4;
  mean.groups.at(kArc).tables.at("cell_rise").values[0][0] = 10.2;
  return mean;
}

// cell_fall: the reference seed's sigma is 1 ps, so 0.15 sigma is 0.15 ps, and the pair seed's
// control-variate mean is 22.5 ps. Late - mean is 25.3 - 22.4 = 2.9, so an upper point of 25.4
// agrees exactly, and mean - early is 22.4 - 19.8 = 2.6, so a lower point of 19.9 does.
const std::string kReference = "reference,11,Y,A,,cell_fall,200,0,22,22.4,1,22.4,0.02,1,22.4,1,25.3\n";
const std::string kPair = "pair,12,Y,A,,cell_fall,200,0,22,22.5,1,22.5,0.02,1,22.4,1,25.3\n";

// cell_rise: sigma 0.5 ps, so 0.15 sigma is 0.075 ps, and the pair mean is 10.25 ps. Late - mean
// is 1.3 and mean - early 1.2, so 11.55 and 9.05 agree exactly.
const std::string kRiseRuns = "reference,11,Y,A,,cell_rise,200,0,10,10.2,0.5,10.2,0.01,0.5,10.2,0.5,11.5\n"
                              "pair,12,Y,A,,cell_rise,200,0,10,10.25,0.5,10.25,0.01,0.5,10.2,0.5,11.5\n";

std::map<std::string, MonteCarloFile> runs_of(const std::string& rows) {
  std::istringstream text(kMonteCarloHeader + rows);
  return {{kArc.cell, racorr::app::parse_monte_carlo(text, "mc.csv", kArc.cell)}};
}

std::map<std::string, TailFile> tails_of(const std::string& rows) {
  std::istringstream text(kTailHeader + rows);
  return {{kArc.cell, racorr::app::parse_tail(text, "tail.csv", kArc.cell)}};
}

std::string tail_row(const std::string& table, const std::string& side, const std::string& quantile,
                     const std::string& failed = "0", const std::string& effective = "40", const std::string& seed = "12") {
  return "Y,A,," + table + "," + seed + "," + side + ",100," + failed + "," + effective + "," + quantile + "\n";
}

// Judged against the case early and late libraries and load_mean().
CheckResult judged(const std::string& runs, const std::string& tails) {
  LibraryView early = load("early", "early"), late = load("late", "late");
  return racorr::app::check_tail(load_mean(), &early, &late, runs_of(runs), tails_of(tails));
}

}  // namespace

TEST(VerifyTail, ReadsTheRows) {
  TailFile file = tails_of(tail_row("cell_fall", "upper", "25.45", "0", "61.3") + tail_row("cell_fall", "lower", "", "2", ""))
                      .at(kArc.cell);
  ASSERT_TRUE(file.problems.empty()) << file.problems.front();
  ASSERT_EQ(file.rows.size(), 2u);
  EXPECT_EQ(file.rows[0].line, 2);
  EXPECT_EQ(file.rows[0].arc, kArc);
  EXPECT_EQ(file.rows[0].seed, 12);
  EXPECT_EQ(file.rows[0].side, "upper");
  EXPECT_EQ(file.rows[0].dies, 100u);
  EXPECT_DOUBLE_EQ(*file.rows[0].effective, 61.3);
  EXPECT_DOUBLE_EQ(*file.rows[0].quantile, 25.45);
  EXPECT_EQ(file.rows[1].failed, 2u);
  EXPECT_FALSE(file.rows[1].effective);
  EXPECT_FALSE(file.rows[1].quantile);
  EXPECT_EQ(racorr::app::tail_path("build", "L", "tt_0p70v_25c", kArc.cell),
            "build/model/L/tt_0p70v_25c/INVx1_ASAP7_75t_L.tail.csv");
}

TEST(VerifyTail, CaseRowsPass) {
  // Upper 25.45 is 0.05 off (1/3 of 0.15 sigma), and lower 19.8 is 0.1 off (2/3).
  CheckResult result = judged(kReference + kPair, tail_row("cell_fall", "upper", "25.45", "0", "61.3") +
                                                      tail_row("cell_fall", "lower", "19.8", "0", "58.7"));
  EXPECT_EQ(result.checked, 1u);
  EXPECT_TRUE(result.misses.empty()) << result.misses.front();
  EXPECT_TRUE(result.notes.empty()) << result.notes.front();
  EXPECT_NEAR(result.worst, 2.0 / 3, 1e-9);
  EXPECT_EQ(result.worst_where, "INVx1_ASAP7_75t_L pin Y related_pin A when \"\" cell_fall (early)");
  EXPECT_EQ(result.summary, "58.7");
}

TEST(VerifyTail, LateJustInsideAndJustPastFifteenPercent) {
  const std::string lower = tail_row("cell_fall", "lower", "19.9");
  for (const std::string upper : {"25.549", "25.251"}) {
    CheckResult inside = judged(kReference + kPair, tail_row("cell_fall", "upper", upper) + lower);
    EXPECT_TRUE(inside.misses.empty()) << inside.misses.front();
    EXPECT_NEAR(inside.worst, 0.149 / 0.15, 1e-9) << upper;
  }
  for (const std::string upper : {"25.551", "25.249"}) {
    CheckResult past = judged(kReference + kPair, tail_row("cell_fall", "upper", upper) + lower);
    EXPECT_NEAR(past.worst, 0.151 / 0.15, 1e-9) << upper;
    EXPECT_EQ(past.worst_where, "INVx1_ASAP7_75t_L pin Y related_pin A when \"\" cell_fall (late)");
    ASSERT_EQ(past.misses.size(), 1u) << upper;
    EXPECT_EQ(past.misses[0], "verify: miss: tail: tail.csv:2: INVx1_ASAP7_75t_L pin Y related_pin A when \"\" cell_fall "
                              "upper: late - mean 2.9 and upper - pair control-variate mean " +
                                  std::string(upper == "25.551" ? "3.051" : "2.749") +
                                  " differ by 0.151 against 0.15 sigma 0.15");
  }
}

TEST(VerifyTail, EarlyJustInsideAndJustPastFifteenPercent) {
  const std::string upper = tail_row("cell_fall", "upper", "25.4");
  for (const std::string lower : {"19.751", "20.049"}) {
    CheckResult inside = judged(kReference + kPair, upper + tail_row("cell_fall", "lower", lower));
    EXPECT_TRUE(inside.misses.empty()) << inside.misses.front();
    EXPECT_NEAR(inside.worst, 0.149 / 0.15, 1e-9) << lower;
  }
  for (const std::string lower : {"19.749", "20.051"}) {
    CheckResult past = judged(kReference + kPair, upper + tail_row("cell_fall", "lower", lower));
    EXPECT_NEAR(past.worst, 0.151 / 0.15, 1e-9) << lower;
    EXPECT_EQ(past.worst_where, "INVx1_ASAP7_75t_L pin Y related_pin A when \"\" cell_fall (early)");
    ASSERT_EQ(past.misses.size(), 1u) << lower;
    EXPECT_EQ(past.misses[0], "verify: miss: tail: tail.csv:3: INVx1_ASAP7_75t_L pin Y related_pin A when \"\" cell_fall "
                              "lower: mean - early 2.6 and pair control-variate mean - lower " +
                                  std::string(lower == "19.749" ? "2.751" : "2.449") +
                                  " differ by 0.151 against 0.15 sigma 0.15");
  }
}

TEST(VerifyTail, LateAndEarlyExchangedFail) {
  // The sides of the tail file exchanged
  CheckResult result =
      judged(kReference + kPair, tail_row("cell_fall", "upper", "19.8") + tail_row("cell_fall", "lower", "25.45"));
  ASSERT_EQ(result.misses.size(), 2u);
  EXPECT_NE(result.misses[0].find("cell_fall upper: late - mean 2.9 and upper - pair control-variate mean -2.7 differ by "
                                  "5.6"),
            std::string::npos)
      << result.misses[0];
  EXPECT_NE(result.misses[1].find("cell_fall lower: mean - early 2.6 and pair control-variate mean - lower -2.95 differ "
                                  "by 5.55"),
            std::string::npos)
      << result.misses[1];

  // The early and late libraries exchanged
  LibraryView early = load("late", "early"), late = load("early", "late");
  result = racorr::app::check_tail(load_mean(), &early, &late, runs_of(kReference + kPair),
                                   tails_of(tail_row("cell_fall", "upper", "25.45") + tail_row("cell_fall", "lower", "19.8")));
  ASSERT_EQ(result.misses.size(), 2u);
  EXPECT_NE(result.misses[0].find("upper: late - mean -2.6 and upper - pair control-variate mean 2.95"), std::string::npos)
      << result.misses[0];
  EXPECT_NE(result.misses[1].find("lower: mean - early -2.9 and pair control-variate mean - lower 2.7"), std::string::npos)
      << result.misses[1];
}

TEST(VerifyTail, WorstIsPickedInEitherOrder) {
  // cell_fall is 1/3 (late) and 2/3 (early) of its limit, and cell_rise 0.8 (late, 0.06 of 0.075)
  // and 0.2 (early, 0.015 of 0.075).
  const std::string fall = tail_row("cell_fall", "upper", "25.45") + tail_row("cell_fall", "lower", "19.8");
  const std::string rise = tail_row("cell_rise", "lower", "9.065") + tail_row("cell_rise", "upper", "11.61");
  for (const std::string& rows : {fall + rise, rise + fall}) {
    for (const std::string& runs : {kReference + kPair + kRiseRuns, kRiseRuns + kPair + kReference}) {
      CheckResult result = judged(runs, rows);
      EXPECT_EQ(result.checked, 2u);
      EXPECT_TRUE(result.misses.empty()) << result.misses.front();
      EXPECT_NEAR(result.worst, 0.8, 1e-9);
      EXPECT_EQ(result.worst_where, "INVx1_ASAP7_75t_L pin Y related_pin A when \"\" cell_rise (late)");
    }
  }

  // The other way round: cell_rise 0.2 late and 0.8 early, so cell_fall's early 2/3 is not the worst.
  const std::string turned = tail_row("cell_rise", "upper", "11.565") + tail_row("cell_rise", "lower", "8.99");
  for (const std::string& rows : {fall + turned, turned + fall}) {
    CheckResult result = judged(kReference + kPair + kRiseRuns, rows);
    EXPECT_NEAR(result.worst, 0.8, 1e-9);
    EXPECT_EQ(result.worst_where, "INVx1_ASAP7_75t_L pin Y related_pin A when \"\" cell_rise (early)");
  }
}

// The figures of NOR2xp33 (L) A to Y fall_transition at ff_0p77v_0c, 80 ps and 1.44 fF, from the
// run of the CI sample at 1e9fb06 with the pair at every corner, carried on the case's cell_fall:
// the run at +3 sigma along u put late 0.313 ps above the mean, where the pair's upper point lies
// 0.599 ps above its mean, 14.84 times 15 % of the 0.128 ps cell sigma.
TEST(VerifyTail, LateInsideTheThreeSigmaPointMisses) {
  LibraryView mean = load_mean(), early = load("early", "early"), late = load("late", "late");
  mean.groups.at(kArc).tables.at("cell_fall").values[0][0] = 37.4652;
  late.groups.at(kArc).tables.at("cell_fall").values[0][0] = 37.7782;
  const std::string runs = "reference,11,Y,A,,cell_fall,200,0,37.3957,37.4616,0.124437,37.4621,0.00529166,0.128352,"
                           "37.4652,0.0713729,37.7782\n"
                           "pair,12,Y,A,,cell_fall,200,0,37.3957,37.4493,0.124184,37.4579,0.00465217,0.131689,"
                           "37.4652,0.0713729,37.7782\n";
  CheckResult result = racorr::app::check_tail(mean, nullptr, &late, runs_of(runs),
                                               tails_of(tail_row("cell_fall", "upper", "38.0567", "0", "2.55505")));
  ASSERT_EQ(result.misses.size(), 1u);
  EXPECT_NE(result.misses[0].find("late - mean 0.313 and upper - pair control-variate mean 0.5988 differ by 0.2858 "
                                  "against 0.15 sigma 0.01925"),
            std::string::npos)
      << result.misses[0];
  EXPECT_NEAR(result.worst, 0.2858 / (0.15 * 0.128352), 0.01);
}

TEST(VerifyTail, MissingTailFileOrPairFails) {
  LibraryView early = load("early", "early"), late = load("late", "late");
  TailFile absent = racorr::app::read_tail(RACORR_SOURCE_DIR "/tests/cases/verify/absent.tail.csv", kArc.cell);
  EXPECT_FALSE(absent.found);
  CheckResult result =
      racorr::app::check_tail(load_mean(), &early, &late, runs_of(kReference + kPair), {{kArc.cell, absent}});
  EXPECT_EQ(result.misses, std::vector<std::string>{"verify: miss: tail: " + kMeanPath + ": cell INVx1_ASAP7_75t_L has "
                                                    "pair rows in mc.csv and no tail file " RACORR_SOURCE_DIR
                                                    "/tests/cases/verify/absent.tail.csv"});
  EXPECT_EQ(racorr::app::check_tail(load_mean(), &early, &late, runs_of(kReference + kPair), {}).misses.size(), 1u);

  // A corner without the pair leaves every early and late table of the cell unjudged, which fails.
  result = racorr::app::check_tail(load_mean(), &early, &late, runs_of(kReference), {{kArc.cell, absent}});
  EXPECT_EQ(result.misses, std::vector<std::string>{"verify: miss: tail: " + kMeanPath + ": cell INVx1_ASAP7_75t_L has "
                                                    "tables in " + late.path + " and " + early.path + " and no pair row "
                                                    "in mc.csv, so they are not judged against the distribution they "
                                                    "bound"});
  EXPECT_EQ(result.checked, 0u);
  result = racorr::app::check_tail(load_mean(), nullptr, &late, runs_of(kReference), {{kArc.cell, absent}});
  ASSERT_EQ(result.misses.size(), 1u);
  EXPECT_NE(result.misses[0].find("has tables in " + late.path + " and no pair row"), std::string::npos);

  // With neither view there is nothing to judge, and a tail file that is there is not read.
  result = racorr::app::check_tail(load_mean(), nullptr, nullptr, runs_of(kReference),
                                   tails_of(""));
  EXPECT_TRUE(result.misses.empty()) << result.misses.front();
  EXPECT_EQ(result.checked, 0u);
  ASSERT_FALSE(result.notes.empty());
  EXPECT_EQ(result.notes.back(), "verify: note: tail.csv: mc.csv holds no pair row, so the tail file is not read");
}

TEST(VerifyTail, MissingSideFails) {
  CheckResult result = judged(kReference + kPair, tail_row("cell_fall", "upper", "25.45"));
  EXPECT_EQ(result.misses, std::vector<std::string>{"verify: miss: tail: " + kMeanPath + ": INVx1_ASAP7_75t_L pin Y "
                                                    "related_pin A when \"\" cell_fall: no lower row in tail.csv"});
}

TEST(VerifyTail, GarbledRowFails) {
  CheckResult result = judged(kReference + kPair, tail_row("cell_fall", "upper", "25.4S") + tail_row("cell_fall", "lower", "19.8"));
  EXPECT_EQ(result.misses,
            (std::vector<std::string>{"verify: miss: tail: tail.csv:2: quantile '25.4S' is not a finite number",
                                      "verify: miss: tail: " + kMeanPath + ": INVx1_ASAP7_75t_L pin Y related_pin A when "
                                      "\"\" cell_fall: no upper row in tail.csv"}));
}

TEST(VerifyTail, GarbledFormsAreNamed) {
  auto problem = [](const std::string& text) {
    std::istringstream stream(text);
    TailFile file = racorr::app::parse_tail(stream, "t.csv", kArc.cell);
    return file.problems.empty() ? std::string("(none)") : file.problems.front();
  };
  const std::string& header = kTailHeader;
  EXPECT_EQ(problem(""), "t.csv: empty file");
  EXPECT_EQ(problem("pin,related_pin,when,table,seed,side,dies,failed,quantile\n").substr(0, 16), "t.csv:1: header ");
  EXPECT_EQ(problem(header + "Y,A,,cell_fall,12,upper,100,0,40\n"), "t.csv:2: 9 fields where 10 are expected");
  EXPECT_EQ(problem(header + "Y,A,,cell_fal,12,upper,100,0,40,25\n"), "t.csv:2: 'cell_fal' is not a table kind");
  EXPECT_EQ(problem(header + "Y,,,cell_fall,12,upper,100,0,40,25\n"), "t.csv:2: pin or related_pin is empty");
  EXPECT_EQ(problem(header + "Y,A,,cell_fall,12,late,100,0,40,25\n"), "t.csv:2: side 'late' is neither upper nor lower");
  EXPECT_EQ(problem(header + "Y,A,,cell_fall,-12,upper,100,0,40,25\n"), "t.csv:2: seed '-12' is not a count");
  EXPECT_EQ(problem(header + "Y,A,,cell_fall,12,upper,0,0,40,25\n"), "t.csv:2: dies is 0");
  EXPECT_EQ(problem(header + "Y,A,,cell_fall,12,upper,100,101,,\n"), "t.csv:2: failed 101 is more than dies 100");
  EXPECT_EQ(problem(header + "Y,A,,cell_fall,12,upper,100,0,-1,25\n"), "t.csv:2: effective '-1' is negative");
  EXPECT_EQ(problem(header + "Y,A,,cell_fall,12,upper,100,0,100.1,25\n"), "t.csv:2: effective 100.1 is more than dies 100");
  EXPECT_EQ(problem(header + "Y,A,,cell_fall,12,upper,100,0,40,inf\n"), "t.csv:2: quantile 'inf' is not a finite number");
  EXPECT_EQ(problem(header + "Y,A,,cell_fall,12,upper,100,0,40,25\nY,A,,cell_fall,12,upper,100,0,41,26\n"),
            "t.csv:3: repeats line 2");
  EXPECT_EQ(problem(header + "\nY,A,\"(B, C)\",cell_fall,12,upper,100,0,100,25\nY,A,,cell_fall,12,lower,100,0,40,25\n\n"),
            "(none)");
}

TEST(VerifyTail, FailedDieFails) {
  // As char writes a side with failed dies: no effective count and no quantile
  CheckResult result = judged(kReference + kPair, tail_row("cell_fall", "upper", "25.45") +
                                                      tail_row("cell_fall", "lower", "", "1", ""));
  EXPECT_EQ(result.misses, std::vector<std::string>{"verify: miss: tail: tail.csv:3: INVx1_ASAP7_75t_L pin Y related_pin "
                                                    "A when \"\" cell_fall lower: 1 of 100 dies failed"});

  // A failed die misses even where the quantile is written and agrees.
  result = judged(kReference + kPair, tail_row("cell_fall", "upper", "25.45", "1") + tail_row("cell_fall", "lower", "19.8"));
  ASSERT_EQ(result.misses.size(), 1u);
  EXPECT_NE(result.misses[0].find("cell_fall upper: 1 of 100 dies failed"), std::string::npos) << result.misses[0];

  // No die failed, and the weights did not reach the tail.
  result = judged(kReference + kPair, tail_row("cell_fall", "upper", "", "0", "12.5") + tail_row("cell_fall", "lower", "19.8"));
  ASSERT_EQ(result.misses.size(), 1u);
  EXPECT_NE(result.misses[0].find("cell_fall upper: no quantile"), std::string::npos) << result.misses[0];
}

TEST(VerifyTail, RowOfAnotherSeedFails) {
  CheckResult result = judged(kReference + kPair, tail_row("cell_fall", "upper", "25.45", "0", "40", "11") +
                                                      tail_row("cell_fall", "lower", "19.8"));
  EXPECT_EQ(result.misses, std::vector<std::string>{"verify: miss: tail: tail.csv:2: INVx1_ASAP7_75t_L pin Y related_pin "
                                                    "A when \"\" cell_fall upper: seed 11, where the pair row (mc.csv:3) "
                                                    "holds seed 12"});
}

TEST(VerifyTail, RowOfATableWithoutAPairRowFails) {
  CheckResult result = judged(kReference + kPair, tail_row("cell_fall", "upper", "25.45") +
                                                      tail_row("cell_fall", "lower", "19.8") +
                                                      tail_row("cell_rise", "upper", "11.55"));
  EXPECT_EQ(result.misses, std::vector<std::string>{"verify: miss: tail: tail.csv:4: INVx1_ASAP7_75t_L pin Y related_pin "
                                                    "A when \"\" cell_rise: no pair row in mc.csv"});
}

TEST(VerifyTail, TableWithoutSpreadPassesWhereTheQuantilesAreTypical) {
  // model_sigma 0 and typical 22
  const std::string runs = "reference,11,Y,A,,cell_fall,200,0,22,22,0,22,0,,22,0,22\n"
                           "pair,12,Y,A,,cell_fall,200,0,22,22,0,22,0,,22,0,22\n";
  CheckResult result = judged(runs, tail_row("cell_fall", "upper", "22") + tail_row("cell_fall", "lower", "22.00004"));
  EXPECT_TRUE(result.misses.empty()) << result.misses.front();
  EXPECT_EQ(result.checked, 1u);

  result = judged(runs, tail_row("cell_fall", "upper", "22.0002") + tail_row("cell_fall", "lower", "22"));
  EXPECT_EQ(result.misses, std::vector<std::string>{"verify: miss: tail: tail.csv:2: INVx1_ASAP7_75t_L pin Y related_pin "
                                                    "A when \"\" cell_fall upper: no spread, and the quantile 22.0002 "
                                                    "differs from typical 22"});
}

TEST(VerifyTail, PlainSigmaStandsInForAnEmptyCvSigma) {
  // plain_sigma 1 with cv_sigma empty gives the same limit of 0.15 ps.
  const std::string reference = "reference,11,Y,A,,cell_fall,200,0,22,22.4,1,22.4,0.02,,22.4,1,25.3\n";
  CheckResult result = judged(reference + kPair, tail_row("cell_fall", "upper", "25.45") + tail_row("cell_fall", "lower", "19.8"));
  EXPECT_TRUE(result.misses.empty()) << result.misses.front();
  EXPECT_NEAR(result.worst, 2.0 / 3, 1e-9);

  // plain_sigma 0.5 halves it.
  result = judged("reference,11,Y,A,,cell_fall,200,0,22,22.4,0.5,22.4,0.02,,22.4,1,25.3\n" + kPair,
                  tail_row("cell_fall", "upper", "25.45") + tail_row("cell_fall", "lower", "19.8"));
  EXPECT_NEAR(result.worst, 4.0 / 3, 1e-9);
  EXPECT_EQ(result.misses.size(), 1u);
}

TEST(VerifyTail, MeanOfTheReferenceSeedWhereTheMeanLibraryLeavesTheGroupOut) {
  // With cv_mean 22.3 in place of the mean entry 22.4, late - mean is 3 against 2.95 (1/3) and
  // mean - early 2.5 against 2.7 (4/3).
  const std::string reference = "reference,11,Y,A,,cell_fall,200,0,22,22.3,1,22.3,0.02,1,22.4,1,25.3\n";
  const std::string tails = tail_row("cell_fall", "upper", "25.45") + tail_row("cell_fall", "lower", "19.8");
  EXPECT_TRUE(judged(reference + kPair, tails).misses.empty());
  LibraryView early = load("early", "early"), late = load("late", "late"), mean = load_mean();
  mean.groups.clear();
  CheckResult result = racorr::app::check_tail(mean, &early, &late, runs_of(reference + kPair), tails_of(tails));
  EXPECT_NEAR(result.worst, 0.2 / 0.15, 1e-9);
  ASSERT_EQ(result.misses.size(), 1u);
  EXPECT_NE(result.misses[0].find("lower: mean - early 2.5 and pair control-variate mean - lower 2.7"), std::string::npos)
      << result.misses[0];
}

TEST(VerifyTail, SideLeftOutOfItsViewIsANote) {
  // A table that char left out of a view for its tail is judged by the left-out check instead.
  LibraryView early = load("early", "early"), late = load("late", "late");
  late.groups.clear();
  CheckResult result = racorr::app::check_tail(load_mean(), &early, &late, runs_of(kReference + kPair),
                                               tails_of(tail_row("cell_fall", "upper", "", "3", "") +
                                                        tail_row("cell_fall", "lower", "19.8")));
  EXPECT_TRUE(result.misses.empty()) << result.misses.front();
  EXPECT_EQ(result.notes, std::vector<std::string>{"verify: note: case/lib/L/late/tt_0p70v_25c.lib: INVx1_ASAP7_75t_L "
                                                   "pin Y related_pin A when \"\" cell_fall is left out, so its upper "
                                                   "tail is not judged"});

  result = racorr::app::check_tail(load_mean(), &early, nullptr, runs_of(kReference + kPair),
                                   tails_of(tail_row("cell_fall", "lower", "19.8")));
  EXPECT_TRUE(result.misses.empty()) << result.misses.front();
  EXPECT_EQ(result.notes, std::vector<std::string>{"verify: note: " + kMeanPath + ": no late library read from "
                                                   "case/lib/L/late/tt_0p70v_25c.lib, so the upper tails are not judged"});
}
