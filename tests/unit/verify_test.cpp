#include <gtest/gtest.h>

#include "support.h"

#include <stdlib.h>

#include <filesystem>
#include <cstdio>
#include <fstream>
#include <regex>
#include <sstream>
#include <string>

#include "app/char_options.h"
#include "liberty/writer.h"
#include "app/verify.h"
#include "app/verify_checks.h"
#include "app/verify_views.h"
#include "liberty/reader.h"
#include "model/three_point.h"

namespace fs = std::filesystem;

using racorr::app::Arc;
using racorr::app::CheckResult;
using racorr::app::LibraryView;
using racorr::app::MeanCheckFile;
using racorr::app::ModelFile;
using racorr::app::ModelPoint;
using racorr::app::MonteCarloFile;
using racorr::app::MonteCarloRow;
using racorr::app::NamedPoint;
using racorr::app::OptionError;
using racorr::app::PendingList;
using racorr::app::PlaybackFile;
using racorr::app::PlaybackRow;
using racorr::app::VerifyError;
using racorr::app::VerifyOptions;
using racorr::support::message_of;
using racorr::support::temp_folder;

namespace {

// The case in tests/cases/verify/good holds INVx1_ASAP7_75t_L (L) at tt_0p70v_25c, one timing
// group Y from A, 3x3 tables on slews 5, 10, 20 ps and loads 0.5, 1, 2 fF. Early is 0.9 and late
// 1.15 times typical at every entry. The lattice of three points is 0 and 2, and of the two
// nearest the middle index 1 the lower is taken, so the reference point is [0][0]. Every table is
// fitted with mu = 0.325 V and sigma = 0.025 V at Vgs = 0.7 V, so Vgs - mu = 0.375 V,
// Vgs - mu - 3 sigma = 0.3 V and Vgs - mu + 3 sigma = 0.45 V. The late addition is
// a (1/0.3 - 1/0.375) = 2a/3 and the early one a (1/0.45 - 1/0.375) = -4a/9. a is chosen so that
// these are 0.15 and -0.1 of the typical reference entry:
//
//   table            typical [0][0]   a (ps V)   late addition   early addition   t0 = typical - a/0.375
//   cell_rise        10               2.25       +1.5            -1               4
//   rise_transition  6                1.35       +0.9            -0.6             2.4
//   cell_fall        22               4.95       +3.3            -2.2             8.8
//   fall_transition  17               3.825      +2.55           -1.7             6.8
//
// The play-back points of a 3x3 table are mid_reference at [1][1] (slew 10, load 1), offgrid_inner
// at slew 7.5, load 0.75 and offgrid_last at slew 15, load 1.5. mid_last and mid_slow_light both
// fall on [1][1] too, so they are dropped.
const std::string kCase = RACORR_SOURCE_DIR "/tests/cases/verify/";
const std::string kGood = kCase + "good/";
const std::string kLibraries = kGood + "lib/L/";
const std::string kPlayback = kGood + "model/L/tt_0p70v_25c/INVx1_ASAP7_75t_L.playback.csv";
const std::string kPending = kCase + "pending";

// The model file of the case, good/model/L/tt_0p70v_25c/INVx1_ASAP7_75t_L.csv, holds two devices
// and point rows at all nine grid points of each table, every point inside the model (outside_model
// 0). typical is the typical entry and ramp_delay adds the ramp offset, which is 0.625 of the slew
// for cell_rise and cell_fall (the full ramp is slew / 0.8, and the input crosses 50 % halfway) and
// 0 for the transitions. minus3 and plus3 are the early and late entries plus that offset, so the
// written entries follow from the rows exactly. For example cell_fall at slew 20, load 2 has
// typical 75, ramp_delay 87.5, minus3 67.5 + 12.5 = 80 and plus3 86.25 + 12.5 = 98.75. The
// sensitivity rows stand at the four lattice points, and the sweep, quality, pdf and cdf rows at
// the reference point; no check reads them.
const std::string kModel = kGood + "model/L/tt_0p70v_25c/INVx1_ASAP7_75t_L.csv";
const Arc kArc = {"INVx1_ASAP7_75t_L", "Y", "A", ""};

std::string text_of(const std::string& path) {
  std::ifstream file(path);
  std::ostringstream text;
  text << file.rdbuf();
  return text.str();
}

// The lines of text that do not begin with head.
std::string without(const std::string& text, const std::string& head) {
  std::istringstream lines(text);
  std::string kept;
  for (std::string line; std::getline(lines, line);)
    if (line.rfind(head, 0) != 0) kept += line + "\n";
  return kept;
}

// The case library of one view, read as if it stood at another view's path.
LibraryView load(const std::string& content_view, const std::string& path_view) {
  std::istringstream text(text_of(kLibraries + content_view + "/tt_0p70v_25c.lib"));
  return racorr::app::parse_library(text, "case/lib/L/" + path_view + "/tt_0p70v_25c.lib");
}

LibraryView load(const std::string& view) { return load(view, view); }

double& value(LibraryView& library, const std::string& kind, size_t i, size_t j) {
  return library.groups.at(kArc).tables.at(kind).values[i][j];
}

double& attribute(LibraryView& library, const std::string& kind, const std::string& parameter) {
  return library.groups.at(kArc).attributes.at(racorr::app::fit_attribute(kind, parameter));
}

std::map<std::string, PlaybackFile> case_files() {
  return {{kArc.cell, racorr::app::read_playback(kPlayback, kArc.cell)}};
}

std::map<std::string, ModelFile> case_models() { return {{kArc.cell, racorr::app::read_model(kModel, kArc.cell)}}; }

const std::string kModelHeader = "record,pin,related_pin,when,table,slew,load,key,value\n";

// One model file of the given rows for the case cell.
std::map<std::string, ModelFile> models_of(const std::string& rows) {
  std::istringstream text(kModelHeader + rows);
  return {{kArc.cell, racorr::app::parse_model(text, "model.csv", kArc.cell)}};
}

// The point rows of one grid point with spread, inside the model.
std::string point_rows(const std::string& table, const std::string& slew, const std::string& load, double typical,
                       double ramp_delay, double minus3, double plus3) {
  std::string head = "point,Y,A,," + table + "," + slew + "," + load + ",";
  auto row = [&](const std::string& key, double value) {
    char text[32];
    std::snprintf(text, sizeof text, "%.6g", value);
    return head + key + "," + text + "\n";
  };
  return row("typical", typical) + row("ramp_delay", ramp_delay) + row("sigma", 0.025) + row("minus3", minus3) +
         row("plus3", plus3) + row("turn_minus3", 0) + row("turn_plus3", 0) + row("linear", 0) + row("outside_model", 0);
}

// The case file's rows less those of one grid point of one table.
std::string case_rows_without(const std::string& table, const std::string& slew, const std::string& load) {
  std::istringstream lines(text_of(kModel));
  std::string kept, line;
  std::getline(lines, line);
  std::string where = "," + table + "," + slew + "," + load + ",";
  while (std::getline(lines, line))
    if (line.find(where) == std::string::npos) kept += line + "\n";
  return kept;
}

// The point rows of one grid point of one file.
ModelPoint& point_of(std::map<std::string, ModelFile>& files, const std::string& table, double slew, double load) {
  for (auto& point : files.at(kArc.cell).points)
    if (point.table == table && point.slew == slew && point.load == load) return point;
  throw std::runtime_error("no grid point " + table + " at " + std::to_string(slew) + ", " + std::to_string(load));
}

PendingList pending_of(const std::string& text) {
  std::istringstream stream(text);
  return racorr::app::parse_pending(stream, "p");
}

// One play-back file of the given rows for the case cell.
std::map<std::string, PlaybackFile> files_of(const std::string& rows) {
  std::istringstream text("pin,related_pin,when,table,point,slew,load,minus3,zero,plus3,angle\n" + rows);
  return {{kArc.cell, racorr::app::parse_playback(text, "rows.csv", kArc.cell)}};
}

bool begins(const std::string& text, const std::string& head) { return text.rfind(head, 0) == 0; }

// A copy of the good case under a new temporary folder, given as the build folder.
std::string copy_case(const std::string& name) {
  std::string folder = temp_folder("verify_" + name);
  fs::copy(kGood, folder, fs::copy_options::recursive);
  return folder;
}

struct Outcome {
  int status = -1;
  std::string output;
};

Outcome run_checks(const std::string& build, const std::string& pending = kPending) {
  VerifyOptions options;
  options.build = build;
  options.tools = false;
  options.pending = pending;
  std::ostringstream output;
  Outcome outcome;
  outcome.status = racorr::app::verify(options, output);
  outcome.output = output.str();
  return outcome;
}

}  // namespace

// LIBRARIES

TEST(VerifyLibrary, ReadsTheCaseLibrary) {
  LibraryView early = racorr::app::read_library(kLibraries + "early/tt_0p70v_25c.lib");
  EXPECT_EQ(early.flavour, "L");
  EXPECT_EQ(early.view, "early");
  EXPECT_EQ(early.corner, "tt_0p70v_25c");
  EXPECT_DOUBLE_EQ(early.supply, 0.7);
  EXPECT_DOUBLE_EQ(early.picoseconds, 1);
  EXPECT_EQ(early.defines.size(), 16u);
  EXPECT_EQ(early.cells, std::vector<std::string>{"INVx1_ASAP7_75t_L"});
  ASSERT_EQ(early.groups.size(), 1u);
  EXPECT_EQ(early.groups.at(kArc).tables.size(), 4u);
  EXPECT_DOUBLE_EQ(value(early, "cell_rise", 1, 1), 18);
  EXPECT_DOUBLE_EQ(value(early, "cell_fall", 2, 0), 32.4);
  EXPECT_DOUBLE_EQ(attribute(early, "cell_fall", "a"), 4.95);
  EXPECT_DOUBLE_EQ(attribute(early, "fall_transition", "t0"), 6.8);
}

TEST(VerifyLibrary, MissingLibraryThrowsNamingIt) {
  std::string path = kCase + "absent.lib";
  EXPECT_NE(message_of<racorr::liberty::ParseError>([&] { racorr::app::read_library(path); }).find(path),
            std::string::npos);
}

TEST(VerifyLibrary, SupplyDisagreeingWithVoltageMapThrows) {
  std::string text = text_of(kLibraries + "early/tt_0p70v_25c.lib");
  text.replace(text.find("voltage_map (VDD, 0.7)"), 22, "voltage_map (VDD, 0.65)");
  std::istringstream stream(text);
  std::string message = message_of<VerifyError>([&] { racorr::app::parse_library(stream, "case/lib/L/early/x.lib"); });
  EXPECT_NE(message.find("voltage_map VDD 0.65 differs from nom_voltage 0.7"), std::string::npos) << message;
}

TEST(VerifyLibrary, TimeUnitInNanoseconds) {
  std::string text = text_of(kLibraries + "late/tt_0p70v_25c.lib");
  text.replace(text.find("\"1ps\""), 5, "\"1ns\"");
  std::istringstream stream(text);
  EXPECT_DOUBLE_EQ(racorr::app::parse_library(stream, "case/lib/L/late/x.lib").picoseconds, 1000);
}

TEST(VerifyLibrary, TypicalPathOfTheSameFlavourAndCorner) {
  EXPECT_EQ(racorr::app::typical_path("build/lib/SL/late/ss_0p63v_100c.lib"), "build/lib/SL/typical/ss_0p63v_100c.lib");
}

TEST(VerifyLibrary, PrintPrecisionIsHalfTheSixthDigit) {
  EXPECT_DOUBLE_EQ(racorr::app::print_precision(20), 5e-5);
  EXPECT_DOUBLE_EQ(racorr::app::print_precision(23), 5e-5);
  EXPECT_DOUBLE_EQ(racorr::app::print_precision(9.99999), 5e-6);
  EXPECT_DOUBLE_EQ(racorr::app::print_precision(10), 5e-5);
  EXPECT_DOUBLE_EQ(racorr::app::print_precision(-0.0123456), 5e-8);
  EXPECT_DOUBLE_EQ(racorr::app::print_precision(123456), 0.5);
  EXPECT_DOUBLE_EQ(racorr::app::print_precision(1e6), 5);
  EXPECT_EQ(racorr::app::print_precision(0), 0);
}

// ORDERING

TEST(VerifyOrdering, CaseLibrariesPass) {
  LibraryView typical = load("typical"), early = load("early"), late = load("late");
  for (const LibraryView* library : {&early, &late}) {
    CheckResult result = racorr::app::check_ordering(&typical, *library, library == &early ? &late : &early, "t.lib");
    EXPECT_EQ(result.checked, 36u) << library->view;
    EXPECT_TRUE(result.misses.empty()) << result.misses.front();
    EXPECT_TRUE(result.notes.empty());
  }
}

TEST(VerifyOrdering, ExchangedLibrariesFailAtEveryEntry) {
  LibraryView typical = load("typical");
  LibraryView early = load("late", "early"), late = load("early", "late");
  CheckResult as_early = racorr::app::check_ordering(&typical, early, &late, "t.lib");
  CheckResult as_late = racorr::app::check_ordering(&typical, late, &early, "t.lib");
  EXPECT_EQ(as_early.misses.size(), 36u);
  EXPECT_EQ(as_late.misses.size(), 36u);
  EXPECT_EQ(as_early.misses.front(),
            "verify: miss: ordering: case/lib/L/early/tt_0p70v_25c.lib: INVx1_ASAP7_75t_L pin Y related_pin A when \"\" "
            "cell_rise[0][0]: early 11.5, typical 10, late 9 (sigma 0.025)");
  EXPECT_EQ(as_late.misses.back(),
            "verify: miss: ordering: case/lib/L/late/tt_0p70v_25c.lib: INVx1_ASAP7_75t_L pin Y related_pin A when \"\" "
            "fall_transition[2][2]: early 59.8, typical 52, late 46.8 (sigma 0.025)");
}

TEST(VerifyOrdering, OneEntryOutOfOrderInEitherView) {
  LibraryView typical = load("typical"), early = load("early"), late = load("late");
  value(early, "cell_fall", 2, 0) = 36.0001;  // typical 36
  CheckResult result = racorr::app::check_ordering(&typical, early, &late, "t.lib");
  ASSERT_EQ(result.misses.size(), 1u);
  EXPECT_NE(result.misses[0].find("cell_fall[2][0]: early 36.0001, typical 36, late 41.4"), std::string::npos)
      << result.misses[0];

  early = load("early");
  value(late, "rise_transition", 0, 2) = 11.9999;  // typical 12
  result = racorr::app::check_ordering(&typical, late, &early, "t.lib");
  ASSERT_EQ(result.misses.size(), 1u);
  EXPECT_NE(result.misses[0].find("rise_transition[0][2]: early 10.8, typical 12, late 11.9999"), std::string::npos)
      << result.misses[0];
}

TEST(VerifyOrdering, EqualToTypicalPassesOnlyWithoutSpread) {
  LibraryView typical = load("typical");
  for (const std::string view : {"early", "late"}) {
    LibraryView library = load(view);
    value(library, "cell_rise", 0, 1) = 14;  // typical 14
    attribute(library, "cell_rise", "sigma") = 0;
    EXPECT_TRUE(racorr::app::check_ordering(&typical, library, nullptr, "t.lib").misses.empty()) << view;

    attribute(library, "cell_rise", "sigma") = 0.025;
    CheckResult result = racorr::app::check_ordering(&typical, library, nullptr, "t.lib");
    ASSERT_EQ(result.misses.size(), 1u) << view;
    EXPECT_NE(result.misses[0].find("cell_rise[0][1]:"), std::string::npos) << result.misses[0];
    EXPECT_NE(result.misses[0].find("typical 14, late " + std::string(view == "late" ? "14" : "-")), std::string::npos)
        << result.misses[0];
  }
}

TEST(VerifyOrdering, SigmaZeroDoesNotExcuseTheWrongSide) {
  LibraryView typical = load("typical"), early = load("early");
  value(early, "cell_rise", 0, 1) = 14.5;  // typical 14
  attribute(early, "cell_rise", "sigma") = 0;
  EXPECT_EQ(racorr::app::check_ordering(&typical, early, nullptr, "t.lib").misses.size(), 1u);
}

TEST(VerifyOrdering, NoTypicalLibraryFails) {
  LibraryView early = load("early");
  CheckResult result = racorr::app::check_ordering(nullptr, early, nullptr, "build/lib/L/typical/tt_0p70v_25c.lib");
  ASSERT_EQ(result.misses.size(), 1u);
  EXPECT_EQ(result.misses[0], "verify: miss: ordering: case/lib/L/early/tt_0p70v_25c.lib: no typical library read from "
                              "build/lib/L/typical/tt_0p70v_25c.lib");
}

TEST(VerifyOrdering, GroupOutsideTypicalFails) {
  LibraryView typical = load("typical"), late = load("late");
  Arc other = kArc;
  other.when = "B";
  auto node = late.groups.extract(kArc);
  node.key() = other;
  late.groups.insert(std::move(node));
  CheckResult result = racorr::app::check_ordering(&typical, late, nullptr, "t.lib");
  ASSERT_EQ(result.misses.size(), 1u);
  EXPECT_EQ(result.misses[0], "verify: miss: ordering: case/lib/L/late/tt_0p70v_25c.lib: INVx1_ASAP7_75t_L pin Y "
                              "related_pin A when \"B\": not in the typical library");
  EXPECT_TRUE(result.notes.empty());  // the group left out is judged by check_left_out
}

TEST(VerifyOrdering, AxesThatDifferFail) {
  LibraryView typical = load("typical"), late = load("late");
  late.groups.at(kArc).tables.at("cell_fall").index_2[2] = 2.5;
  CheckResult result = racorr::app::check_ordering(&typical, late, nullptr, "t.lib");
  ASSERT_EQ(result.misses.size(), 1u);
  EXPECT_NE(result.misses[0].find("cell_fall: axes differ"), std::string::npos) << result.misses[0];
}

// LEFT OUT

TEST(VerifyLeftOut, PendingRowsAreFirstWords) {
  PendingList list = racorr::app::read_pending(kPending);
  EXPECT_TRUE(list.read);
  EXPECT_EQ(list.keys, (std::set<std::string>{"project:views:INVx1_ASAP7_75t_L/tt_0p70v_25c",
                                              "project:views:NAND2xp5_ASAP7_75t_L/tt_0p285v_25c", "project:verb:verify"}));
  EXPECT_EQ(racorr::app::pending_key("INVx1_ASAP7_75t_R", "tt_0p335v_25c"), "project:views:INVx1_ASAP7_75t_R/tt_0p335v_25c");
}

TEST(VerifyLeftOut, NothingLeftOutPasses) {
  LibraryView typical = load("typical");
  for (const std::string view : {"early", "late"}) {
    CheckResult result = racorr::app::check_left_out(&typical, load(view), pending_of(""), "t.lib");
    EXPECT_EQ(result.checked, 0u);
    EXPECT_TRUE(result.misses.empty()) << result.misses.front();
    EXPECT_TRUE(result.notes.empty());
  }
}

TEST(VerifyLeftOut, ListedGroupPasses) {
  LibraryView typical = load("typical"), late = load("late");
  late.groups.clear();
  CheckResult result = racorr::app::check_left_out(&typical, late, racorr::app::read_pending(kPending), "t.lib");
  EXPECT_EQ(result.checked, 1u);
  EXPECT_EQ(result.unlisted, 0u);
  EXPECT_TRUE(result.misses.empty()) << result.misses.front();
  EXPECT_EQ(result.notes, std::vector<std::string>{"verify: note: case/lib/L/late/tt_0p70v_25c.lib: INVx1_ASAP7_75t_L pin "
                                                   "Y related_pin A when \"\" of the typical library is left out"});
}

TEST(VerifyLeftOut, UnlistedGroupFails) {
  // The case list holds the corner only in a comment, and another cell at another corner.
  std::string text = text_of(kPending);
  text.replace(text.find("project:views:INVx1_ASAP7_75t_L/tt_0p70v_25c"), 14, "project:cells:");
  LibraryView typical = load("typical"), early = load("early");
  early.groups.clear();
  CheckResult result = racorr::app::check_left_out(&typical, early, pending_of(text), "t.lib");
  EXPECT_EQ(result.checked, 1u);
  EXPECT_EQ(result.unlisted, 1u);
  EXPECT_TRUE(result.notes.empty());
  EXPECT_EQ(result.misses, std::vector<std::string>{
                               "verify: miss: left out: case/lib/L/early/tt_0p70v_25c.lib: INVx1_ASAP7_75t_L pin Y "
                               "related_pin A when \"\" is not on p (key project:views:INVx1_ASAP7_75t_L/tt_0p70v_25c)"});
}

TEST(VerifyLeftOut, CellLeftOutWhole) {
  LibraryView typical = load("typical"), late = load("late");
  late.groups.clear();
  late.cells.clear();
  CheckResult listed = racorr::app::check_left_out(&typical, late, racorr::app::read_pending(kPending), "t.lib");
  EXPECT_TRUE(listed.misses.empty()) << listed.misses.front();
  EXPECT_EQ(listed.notes, std::vector<std::string>{"verify: note: case/lib/L/late/tt_0p70v_25c.lib: cell "
                                                   "INVx1_ASAP7_75t_L of the typical library is left out"});
  CheckResult unlisted = racorr::app::check_left_out(&typical, late, pending_of("# nothing\n"), "t.lib");
  EXPECT_EQ(unlisted.checked, 1u);
  EXPECT_EQ(unlisted.unlisted, 1u);
  EXPECT_EQ(unlisted.misses, std::vector<std::string>{
                                 "verify: miss: left out: case/lib/L/late/tt_0p70v_25c.lib: cell INVx1_ASAP7_75t_L is "
                                 "not on p (key project:views:INVx1_ASAP7_75t_L/tt_0p70v_25c)"});
}

TEST(VerifyLeftOut, UnreadablePendingFileFails) {
  std::string folder = temp_folder("verify_pending");
  for (const std::string& path : {folder + "/absent", folder}) {
    PendingList list = racorr::app::read_pending(path);
    EXPECT_FALSE(list.read) << path;
    LibraryView typical = load("typical"), late = load("late");
    late.groups.clear();
    EXPECT_EQ(racorr::app::check_left_out(&typical, late, list, "t.lib").misses.size(), 1u) << path;
  }
  fs::remove_all(folder);
}

TEST(VerifyLeftOut, NoTypicalLibraryFails) {
  CheckResult result = racorr::app::check_left_out(nullptr, load("late"), pending_of(""), "t.lib");
  EXPECT_EQ(result.misses, std::vector<std::string>{"verify: miss: left out: case/lib/L/late/tt_0p70v_25c.lib: no "
                                                    "typical library read from t.lib"});
}

// REFERENCE ENTRY

TEST(VerifyReference, AdditionsByHand) {
  EXPECT_NEAR(racorr::app::reference_addition(4.5, 0.325, 0.025, 0.7, true), 3, 1e-12);
  EXPECT_NEAR(racorr::app::reference_addition(4.5, 0.325, 0.025, 0.7, false), -2, 1e-12);
  EXPECT_NEAR(racorr::app::reference_addition(9, 0.325, 0.025, 0.7, true), 6, 1e-12);
  EXPECT_NEAR(racorr::app::reference_addition(9, 0.325, 0.025, 0.7, false), -4, 1e-12);
  EXPECT_EQ(racorr::app::reference_addition(9, 0.325, 0, 0.7, true), 0);
}

TEST(VerifyReference, PoleWithinThreeSigmaThrows) {
  // Vgs - mu = 0.06 V and 3 sigma = 0.075 V
  EXPECT_THROW(racorr::app::reference_addition(4.5, 0.64, 0.025, 0.7, true), VerifyError);
  EXPECT_NO_THROW(racorr::app::reference_addition(4.5, 0.64, 0.025, 0.7, false));
}

TEST(VerifyReference, CaseLibrariesPass) {
  LibraryView typical = load("typical");
  for (const std::string view : {"early", "late"}) {
    CheckResult result = racorr::app::check_reference(&typical, load(view), "t.lib");
    EXPECT_EQ(result.checked, 4u) << view;
    EXPECT_TRUE(result.misses.empty()) << result.misses.front();
  }
}

TEST(VerifyReference, ExchangedLibrariesFail) {
  LibraryView typical = load("typical");
  CheckResult as_late = racorr::app::check_reference(&typical, load("early", "late"), "t.lib");
  CheckResult as_early = racorr::app::check_reference(&typical, load("late", "early"), "t.lib");
  ASSERT_EQ(as_late.misses.size(), 4u);
  ASSERT_EQ(as_early.misses.size(), 4u);
  EXPECT_EQ(as_late.misses[0],
            "verify: miss: reference entry: case/lib/L/late/tt_0p70v_25c.lib: INVx1_ASAP7_75t_L pin Y related_pin A "
            "when \"\" cell_fall[0][0]: expected 25.3 (typical 22, addition 3.3), written 19.8, off by 5.5 against 0.0001");
  EXPECT_NE(as_early.misses[0].find("cell_fall[0][0]: expected 19.8 (typical 22, addition -2.2), written 25.3"),
            std::string::npos)
      << as_early.misses[0];
}

TEST(VerifyReference, JustInsideAndJustPastPrintPrecision) {
  // Typical 10 and late 11.5 are each good to 5e-5, so the bound is 1e-4 + 11.5e-9.
  LibraryView typical = load("typical"), late = load("late");
  value(late, "cell_rise", 0, 0) = 11.5 + 0.95e-4;
  EXPECT_TRUE(racorr::app::check_reference(&typical, late, "t.lib").misses.empty());
  value(late, "cell_rise", 0, 0) = 11.5 + 1.05e-4;
  CheckResult result = racorr::app::check_reference(&typical, late, "t.lib");
  ASSERT_EQ(result.misses.size(), 1u);
  EXPECT_NE(result.misses[0].find("cell_rise[0][0]: expected 11.5 (typical 10, addition 1.5), written 11.5001"),
            std::string::npos)
      << result.misses[0];

  // Early 9 is good to 5e-6, so the bound below it is 5.5e-5 + 9e-9.
  LibraryView early = load("early");
  value(early, "cell_rise", 0, 0) = 9 - 0.5e-4;
  EXPECT_TRUE(racorr::app::check_reference(&typical, early, "t.lib").misses.empty());
  value(early, "cell_rise", 0, 0) = 9 - 0.6e-4;
  EXPECT_EQ(racorr::app::check_reference(&typical, early, "t.lib").misses.size(), 1u);
}

TEST(VerifyReference, OnlyTheReferenceEntryIsCompared) {
  // [1][1] is the middle entry that the check read before the lattice.
  LibraryView typical = load("typical"), late = load("late");
  value(late, "cell_rise", 1, 1) = 50;
  value(late, "cell_rise", 2, 2) = 50;
  EXPECT_TRUE(racorr::app::check_reference(&typical, late, "t.lib").misses.empty());
}

TEST(VerifyReference, LatticePointNearestTheMiddleOfATableWhoseCornersDiffer) {
  // 8 slews and 5 loads: the lattices are 0 2 4 6 7 and 0 2 4, so the reference point is [4][2],
  // where the middle ((n-1)/2, (m-1)/2) would be [3][2]. Every entry differs from every other, and
  // the late addition is 0.15 of the typical reference entry, 0.15 x 23.48 = 3.522 ps.
  LibraryView typical = load("typical"), late = load("late");
  std::vector<double> slews = {5, 10, 20, 40, 80, 160, 320, 640}, loads = {0.5, 1, 2, 4, 8};
  auto typical_entry = [](size_t i, size_t j) { return 10 + 3.0 * i + 0.7 * j + 0.01 * i * j; };
  racorr::model::Table base(slews, loads), written(slews, loads);
  for (size_t i = 0; i < slews.size(); ++i)
    for (size_t j = 0; j < loads.size(); ++j) {
      base.values[i][j] = typical_entry(i, j);
      written.values[i][j] = 1.15 * typical_entry(i, j);
    }
  EXPECT_NE(base.values[0][0], base.values[7][4]);
  EXPECT_NE(base.values[0][4], base.values[7][0]);
  typical.groups.at(kArc).tables["cell_rise"] = base;
  late.groups.at(kArc).tables["cell_rise"] = written;
  EXPECT_EQ(racorr::app::reference_point(written), std::make_pair(size_t(4), size_t(2)));
  attribute(late, "cell_rise", "a") = 1.5 * 3.522;
  CheckResult result = racorr::app::check_reference(&typical, late, "t.lib");
  EXPECT_TRUE(result.misses.empty()) << result.misses.front();

  // An entry at the middle that agrees with the same addition is not read.
  late.groups.at(kArc).tables["cell_rise"].values[3][2] = typical_entry(3, 2) + 3.522;
  late.groups.at(kArc).tables["cell_rise"].values[4][2] += 0.001;
  result = racorr::app::check_reference(&typical, late, "t.lib");
  ASSERT_EQ(result.misses.size(), 1u);
  EXPECT_NE(result.misses[0].find("cell_rise[4][2]: expected 27.002 (typical 23.48, addition 3.522), written 27.003"),
            std::string::npos)
      << result.misses[0];
}

TEST(VerifyReference, MissingAttributeOrDefineFails) {
  LibraryView typical = load("typical"), late = load("late");
  late.groups.at(kArc).attributes.erase("racorr_cell_fall_mu");
  CheckResult result = racorr::app::check_reference(&typical, late, "t.lib");
  ASSERT_EQ(result.misses.size(), 1u);
  EXPECT_NE(result.misses[0].find("cell_fall: no racorr_cell_fall_mu"), std::string::npos) << result.misses[0];

  late = load("late");
  late.defines.erase("racorr_rise_transition_sigma");
  result = racorr::app::check_reference(&typical, late, "t.lib");
  ASSERT_EQ(result.misses.size(), 1u);
  EXPECT_NE(result.misses[0].find("no define (NAME, timing, float) for racorr_rise_transition_sigma"), std::string::npos)
      << result.misses[0];
}

TEST(VerifyReference, PoleFails) {
  LibraryView typical = load("typical"), late = load("late");
  attribute(late, "cell_rise", "mu") = 0.64;
  CheckResult result = racorr::app::check_reference(&typical, late, "t.lib");
  ASSERT_EQ(result.misses.size(), 1u);
  EXPECT_NE(result.misses[0].find("pole lies within 3 sigma"), std::string::npos) << result.misses[0];
}

// PLAY-BACK POINTS

namespace {

// The case library of one view with every table on the given axes. Typical entries are
// 10 + 3 i + 0.7 j, and the view's are scale times those.
LibraryView on_axes(const std::string& view, const std::vector<double>& slews, const std::vector<double>& loads,
                    double scale) {
  LibraryView library = load(view);
  for (auto& [kind, table] : library.groups.at(kArc).tables) {
    table = racorr::model::Table(slews, loads);
    for (size_t i = 0; i < slews.size(); ++i)
      for (size_t j = 0; j < loads.size(); ++j) table.values[i][j] = scale * (10 + 3.0 * i + 0.7 * j);
  }
  return library;
}

const std::vector<double> kSevenSlews = {5, 10, 20, 40, 80, 160, 320}, kSevenLoads = {0.5, 1, 2, 4, 8, 16, 32};
const std::vector<double> kEightSlews = {5, 10, 20, 40, 80, 160, 320, 640}, kEightLoads = {0.5, 1, 2, 4, 8, 16, 32, 64};

std::string names_of(const std::vector<NamedPoint>& points) {
  std::string names;
  for (const auto& point : points) names += (names.empty() ? "" : " ") + point.name;
  return names;
}

// A play-back row at each point of every table of library, with runs 1 % off its entries.
std::string rows_at_points(const LibraryView& library) {
  std::string rows;
  for (const auto& [kind, table] : library.groups.at(kArc).tables)
    for (const auto& point : racorr::app::playback_places(table.index_1, table.index_2)) {
      double run = 1.01 * table.at(point.slew, point.load);
      char text[160];
      std::snprintf(text, sizeof text, "Y,A,,%s,%s,%.6g,%.6g,%.6g,%.6g,%.6g,4\n", kind.c_str(), point.name.c_str(),
                    point.slew, point.load, run, run, run);
      rows += text;
    }
  return rows;
}

}  // namespace

TEST(VerifyPlaybackPoints, SevenBySeven) {
  // Lattice 0 2 4 6, reference index 2, midway indices 1 3 5
  std::vector<NamedPoint> points = racorr::app::playback_places(kSevenSlews, kSevenLoads);
  ASSERT_EQ(names_of(points), "mid_reference mid_last mid_slow_light offgrid_inner offgrid_last");
  EXPECT_TRUE(points[0].on_grid);
  EXPECT_EQ(std::make_pair(points[0].row, points[0].column), std::make_pair(size_t(3), size_t(3)));
  EXPECT_EQ(std::make_pair(points[1].row, points[1].column), std::make_pair(size_t(5), size_t(5)));
  EXPECT_EQ(std::make_pair(points[2].row, points[2].column), std::make_pair(size_t(5), size_t(1)));
  EXPECT_DOUBLE_EQ(points[2].slew, 160);
  EXPECT_DOUBLE_EQ(points[2].load, 1);
  EXPECT_FALSE(points[3].on_grid);
  EXPECT_DOUBLE_EQ(points[3].slew, 30);  // between slews[2] and slews[3]
  EXPECT_DOUBLE_EQ(points[3].load, 3);
  EXPECT_DOUBLE_EQ(points[4].slew, 240);
  EXPECT_DOUBLE_EQ(points[4].load, 24);
}

TEST(VerifyPlaybackPoints, RepeatsAreDropped) {
  // Eight points: lattice 0 2 4 6 7, reference index 4, midway indices 1 3 5, so mid_reference
  // and mid_last both fall on [5][5], and next_to_corner [6][1] is none of the others.
  std::vector<NamedPoint> points = racorr::app::playback_places(kEightSlews, kEightLoads);
  EXPECT_EQ(names_of(points), "mid_reference mid_slow_light next_to_corner offgrid_inner offgrid_last");
  EXPECT_DOUBLE_EQ(points[0].slew, 160);
  EXPECT_DOUBLE_EQ(points[2].slew, kEightSlews[6]);
  EXPECT_DOUBLE_EQ(points[3].slew, 120);  // between slews[4] and slews[5]

  // Three points: lattice 0 2, reference index 0, midway index 1
  points = racorr::app::playback_places({5, 10, 20}, {0.5, 1, 2});
  ASSERT_EQ(names_of(points), "mid_reference offgrid_inner offgrid_last");
  EXPECT_DOUBLE_EQ(points[0].slew, 10);
  EXPECT_DOUBLE_EQ(points[0].load, 1);
  EXPECT_DOUBLE_EQ(points[1].slew, 7.5);
  EXPECT_DOUBLE_EQ(points[1].load, 0.75);
  EXPECT_DOUBLE_EQ(points[2].slew, 15);
  EXPECT_DOUBLE_EQ(points[2].load, 1.5);

  // Seven slews and eight loads: mid_reference at [3][5] and mid_last at [5][5] differ.
  EXPECT_EQ(names_of(racorr::app::playback_places(kSevenSlews, kEightLoads)),
            "mid_reference mid_last mid_slow_light offgrid_inner offgrid_last");
}

TEST(VerifyPlaybackPoints, AxisOfTwoPointsThrows) {
  EXPECT_EQ(message_of<VerifyError>([] { racorr::app::playback_places({5, 10}, {0.5, 1, 2}); }),
            "no play-back points on axes of 2 by 3 points, where each axis needs three");
}

// PLAY-BACK

TEST(VerifyPlayback, ErrorAgainstFivePercentOrTwoPicoseconds) {
  EXPECT_NEAR(racorr::app::playback_error(104.999, 100, 1), 0.9998, 1e-12);
  EXPECT_NEAR(racorr::app::playback_error(105.001, 100, 1), 1.0002, 1e-12);
  EXPECT_NEAR(racorr::app::playback_error(94.999, 100, 1), 1.0002, 1e-12);
  // 5 % of 10 ps is 0.5 ps, so 2 ps bounds
  EXPECT_NEAR(racorr::app::playback_error(11.99, 10, 1), 0.995, 1e-12);
  EXPECT_NEAR(racorr::app::playback_error(12.01, 10, 1), 1.005, 1e-12);
  // 2 ps is 0.002 ns
  EXPECT_NEAR(racorr::app::playback_error(0.01201, 0.01, 1000), 1.005, 1e-9);
}

TEST(VerifyPlayback, ReadsTheCaseFile) {
  PlaybackFile file = racorr::app::read_playback(kPlayback, kArc.cell);
  ASSERT_TRUE(file.problems.empty()) << file.problems.front();
  ASSERT_EQ(file.rows.size(), 12u);
  const PlaybackRow& row = file.rows[8];
  EXPECT_EQ(row.line, 10);
  EXPECT_EQ(row.table, "cell_fall");
  EXPECT_EQ(row.point, "offgrid_last");
  EXPECT_DOUBLE_EQ(row.slew, 15);
  EXPECT_DOUBLE_EQ(row.minus3, 50.904);
  EXPECT_DOUBLE_EQ(row.angle, 8.4);
}

TEST(VerifyPlayback, CaseFilePasses) {
  for (const std::string view : {"early", "late"}) {
    LibraryView library = load(view);
    CheckResult result = racorr::app::check_playback(library, case_files(), nullptr);
    EXPECT_EQ(result.checked, 12u) << view;
    EXPECT_TRUE(result.misses.empty()) << result.misses.front();
    EXPECT_GT(result.worst, 0.05) << view;
    EXPECT_LT(result.worst, 0.5) << view;
  }
}

TEST(VerifyPlayback, OffGridInTheLastIntervalOfBothAxes) {
  // Slew 15 is 0.5 of [10, 20] and load 1.5 is 0.5 of [1, 2]. Late cell_fall:
  // at slew 10, 46 + 0.5 (65.55 - 46) = 55.775; at slew 20, 59.8 + 0.5 (86.25 - 59.8) = 73.025;
  // 55.775 + 0.5 (73.025 - 55.775) = 64.4. Early is 0.9 of typical 56, 50.4.
  auto files = files_of("Y,A,,cell_fall,offgrid_last,15,1.5,52,56,66,8.4\n");
  LibraryView late = load("late"), early = load("early");
  CheckResult result = racorr::app::check_playback(late, files, nullptr);
  EXPECT_NEAR(result.worst, (66 - 64.4) / (0.05 * 66), 1e-9);
  EXPECT_EQ(result.worst_where, "INVx1_ASAP7_75t_L pin Y related_pin A when \"\" cell_fall offgrid_last (late)");

  // 5 % of 52 ps is 2.6 ps
  result = racorr::app::check_playback(early, files, nullptr);
  EXPECT_NEAR(result.worst, (52 - 50.4) / 2.6, 1e-9);
  EXPECT_EQ(result.worst_where, "INVx1_ASAP7_75t_L pin Y related_pin A when \"\" cell_fall offgrid_last (early)");
}

TEST(VerifyPlayback, JustInsideAndJustPastFivePercent) {
  // Late cell_fall[1][1] is 46 ps: against a run of 48.42 ps the error is 2.42 of 2.421 ps, and
  // against 48.43 ps it is 2.43 of 2.4215 ps.
  LibraryView late = load("late");
  CheckResult inside =
      racorr::app::check_playback(late, files_of("Y,A,,cell_fall,mid_reference,10,1,0,0,48.42,2\n"), nullptr);
  EXPECT_NEAR(inside.worst, 2.42 / 2.421, 1e-9);
  EXPECT_EQ(inside.misses.size(), 4u);  // one for each table, naming its points without a row
  CheckResult past =
      racorr::app::check_playback(late, files_of("Y,A,,cell_fall,mid_reference,10,1,0,0,48.43,2\n"), nullptr);
  EXPECT_NEAR(past.worst, 2.43 / 2.4215, 1e-9);
  ASSERT_EQ(past.misses.size(), 5u);
  EXPECT_EQ(past.misses[0], "verify: miss: play-back: case/lib/L/late/tt_0p70v_25c.lib: INVx1_ASAP7_75t_L pin Y "
                            "related_pin A when \"\" cell_fall mid_reference at slew 10, load 1: written 46, run 48.43, "
                            "error 1.004 of the bound");
}

TEST(VerifyPlayback, JustPastTwoPicosecondsOnASmallValue) {
  // Early rise_transition at slew 7.5, load 0.75 is (5.4 + 7.2 + 6.3 + 9) / 4 = 6.975 ps, and 5 % of
  // the run is below 0.5 ps.
  LibraryView early = load("early");
  CheckResult inside =
      racorr::app::check_playback(early, files_of("Y,A,,rise_transition,offgrid_inner,7.5,0.75,8.925,0,0,2\n"), nullptr);
  EXPECT_NEAR(inside.worst, 1.95 / 2, 1e-9);
  CheckResult past =
      racorr::app::check_playback(early, files_of("Y,A,,rise_transition,offgrid_inner,7.5,0.75,9.025,0,0,2\n"), nullptr);
  EXPECT_NEAR(past.worst, 2.05 / 2, 1e-9);
  EXPECT_EQ(past.misses.size(), inside.misses.size() + 1);
}

TEST(VerifyPlayback, WorstIsPickedInEitherOrder) {
  // Late cell_rise[1][1] is 23 ps and cell_fall[1][1] 46 ps. A run of 22.5 ps misses by 0.5 of
  // 2 ps, and one of 44 ps by 2 of 2.2 ps (5 %).
  LibraryView late = load("late");
  const std::string small = "Y,A,,cell_rise,mid_reference,10,1,0,0,22.5,3\n";
  const std::string large = "Y,A,,cell_fall,mid_reference,10,1,0,0,44,3\n";
  for (const std::string& rows : {small + large, large + small}) {
    CheckResult result = racorr::app::check_playback(late, files_of(rows), nullptr);
    EXPECT_NEAR(result.worst, 2 / 2.2, 1e-12);
    EXPECT_EQ(result.worst_where, "INVx1_ASAP7_75t_L pin Y related_pin A when \"\" cell_fall mid_reference (late)");
  }
}

TEST(VerifyPlayback, FivePointsOnASevenBySevenTable) {
  LibraryView late = on_axes("late", kSevenSlews, kSevenLoads, 1.15);
  std::string rows = rows_at_points(late);
  CheckResult result = racorr::app::check_playback(late, files_of(rows), nullptr);
  EXPECT_EQ(result.checked, 20u);
  EXPECT_TRUE(result.misses.empty()) << result.misses.front();

  result = racorr::app::check_playback(late, files_of(without(rows, "Y,A,,cell_rise,mid_slow_light,")), nullptr);
  EXPECT_EQ(result.misses, std::vector<std::string>{"verify: miss: play-back: case/lib/L/late/tt_0p70v_25c.lib: "
                                                    "INVx1_ASAP7_75t_L pin Y related_pin A when \"\" cell_rise: no row "
                                                    "for mid_slow_light in rows.csv"});
}

TEST(VerifyPlayback, RowOfADroppedPointFails) {
  // mid_last repeats mid_reference on eight points a side, so the table has five points.
  LibraryView early = on_axes("early", kEightSlews, kEightLoads, 0.9);
  std::string rows = rows_at_points(early);
  CheckResult result = racorr::app::check_playback(early, files_of(rows), nullptr);
  EXPECT_EQ(result.checked, 20u);
  EXPECT_TRUE(result.misses.empty()) << result.misses.front();

  result = racorr::app::check_playback(early, files_of(rows + "Y,A,,cell_fall,mid_last,160,16,25.9,25.9,25.9,2\n"), nullptr);
  EXPECT_EQ(result.misses, std::vector<std::string>{"verify: miss: play-back: rows.csv:22: INVx1_ASAP7_75t_L pin Y "
                                                    "related_pin A when \"\" cell_fall mid_last: the table has no such "
                                                    "point, because it repeats an earlier one"});
}

TEST(VerifyPlayback, RowAwayFromItsPointFails) {
  std::string rows = text_of(kPlayback);
  rows = rows.substr(rows.find('\n') + 1);
  std::string moved = rows;
  moved.replace(moved.find("cell_rise,offgrid_inner,7.5,"), 28, "cell_rise,offgrid_inner,7.6,");
  CheckResult result = racorr::app::check_playback(load("late"), files_of(moved), nullptr);
  ASSERT_EQ(result.misses.size(), 1u);
  EXPECT_EQ(result.misses[0], "verify: miss: play-back: rows.csv:3: INVx1_ASAP7_75t_L pin Y related_pin A when \"\" "
                              "cell_rise offgrid_inner at slew 7.6, load 0.75: the point lies at slew 7.5, load 0.75");

  // Within print precision of 7.5 it stands at the point.
  moved = rows;
  moved.replace(moved.find("cell_rise,offgrid_inner,7.5,"), 28, "cell_rise,offgrid_inner,7.500004,");
  EXPECT_TRUE(racorr::app::check_playback(load("late"), files_of(moved), nullptr).misses.empty());
}

TEST(VerifyPlayback, MissingFileFails) {
  PlaybackFile absent = racorr::app::read_playback(kCase + "absent.playback.csv", kArc.cell);
  EXPECT_FALSE(absent.found);
  CheckResult result = racorr::app::check_playback(load("late"), {{kArc.cell, absent}}, nullptr);
  ASSERT_EQ(result.misses.size(), 1u);
  EXPECT_EQ(result.misses[0], "verify: miss: play-back: case/lib/L/late/tt_0p70v_25c.lib: cell INVx1_ASAP7_75t_L has "
                              "no play-back file " + kCase + "absent.playback.csv");
  EXPECT_EQ(racorr::app::check_playback(load("late"), {}, nullptr).misses.size(), 1u);
}

TEST(VerifyPlayback, GarbledRowFails) {
  std::string path = kCase + "garbled.playback.csv";
  PlaybackFile file = racorr::app::read_playback(path, kArc.cell);
  ASSERT_EQ(file.problems.size(), 1u);
  EXPECT_EQ(file.rows.size(), 11u);
  CheckResult result = racorr::app::check_playback(load("early"), {{kArc.cell, file}}, nullptr);
  ASSERT_EQ(result.misses.size(), 2u);
  EXPECT_EQ(result.misses[0], "verify: miss: play-back: " + path + ":10: minus3 '50.9x04' is not a finite number");
  EXPECT_NE(result.misses[1].find("cell_fall: no row for offgrid_last"), std::string::npos) << result.misses[1];
}

TEST(VerifyPlayback, GarbledFormsAreNamed) {
  auto problem = [](const std::string& text) {
    std::istringstream stream(text);
    PlaybackFile file = racorr::app::parse_playback(stream, "p.csv", kArc.cell);
    return file.problems.empty() ? std::string("(none)") : file.problems.front();
  };
  const std::string header = "pin,related_pin,when,table,point,slew,load,minus3,zero,plus3,angle\n";
  EXPECT_EQ(problem(""), "p.csv: empty file");
  EXPECT_EQ(problem("pin,related_pin,when,table,point,slew,load,minus3,zero,plus3\n").substr(0, 16), "p.csv:1: header ");
  EXPECT_EQ(problem(header + "Y,A,,cell_rise,mid_reference,5,0.5,1,2,3\n"), "p.csv:2: 10 fields where 11 are expected");
  EXPECT_EQ(problem(header + "Y,A,,cell_ris,mid_reference,5,0.5,1,2,3,4\n"), "p.csv:2: 'cell_ris' is not a table kind");
  EXPECT_EQ(problem(header + "Y,A,,cell_rise,unseen1,5,0.5,1,2,3,4\n"), "p.csv:2: 'unseen1' is not a play-back point");
  EXPECT_EQ(problem(header + ",A,,cell_rise,mid_reference,5,0.5,1,2,3,4\n"), "p.csv:2: pin or related_pin is empty");
  EXPECT_EQ(problem(header + "Y,A,\"B,1,cell_rise,mid_reference,5,0.5,1,2,3,4\n"), "p.csv:2: a quoted field is not closed");
  EXPECT_EQ(problem(header + "Y,A,,cell_rise,mid_reference,5,nan,1,2,3,4\n"), "p.csv:2: load 'nan' is not a finite number");
  EXPECT_EQ(problem(header + "Y,A,,cell_rise,mid_reference,5,0.5,1,2,3,\n"), "p.csv:2: angle '' is not a finite number");
  EXPECT_EQ(problem(header + "Y,A,,cell_rise,mid_reference,5,0.5,1,2,3,-1\n"), "p.csv:2: angle '-1' is negative");
  EXPECT_EQ(problem(header + "Y,A,,cell_rise,mid_reference,5,0.5,1,2,3,180.5\n"),
            "p.csv:2: angle '180.5' is above 180 degrees");
  EXPECT_EQ(problem(header + "\n\nY,A,,cell_rise,mid_reference,5,0.5,1,2,3,180\n"), "(none)");
}

TEST(VerifyPlayback, QuotedConditionHoldsItsComma) {
  std::istringstream stream(
      "pin,related_pin,when,table,point,slew,load,minus3,zero,plus3,angle\n"
      "Y,A,\"(B, \"\"C\"\")\",cell_rise,mid_reference,5,0.5,1,2,3,4\n");
  PlaybackFile file = racorr::app::parse_playback(stream, "p.csv", kArc.cell);
  ASSERT_EQ(file.rows.size(), 1u) << file.problems.front();
  EXPECT_EQ(file.rows[0].arc.when, "(B, \"C\")");
  EXPECT_DOUBLE_EQ(file.rows[0].plus3, 3);
  EXPECT_DOUBLE_EQ(file.rows[0].angle, 4);
}

TEST(VerifyPlayback, RowOfAnotherGroupFails) {
  CheckResult result =
      racorr::app::check_playback(load("late"), files_of("Y,B,,cell_rise,mid_reference,10,1,1,2,3,4\n"), nullptr);
  EXPECT_EQ(result.checked, 0u);
  EXPECT_EQ(result.misses[0], "verify: miss: play-back: rows.csv:2: INVx1_ASAP7_75t_L pin Y related_pin B when \"\" is "
                              "not a timing group of case/lib/L/late/tt_0p70v_25c.lib");
}

TEST(VerifyPlayback, RowOfAGroupLeftOutIsANote) {
  LibraryView typical = load("typical"), late = load("late");
  late.groups.clear();
  CheckResult result = racorr::app::check_playback(late, case_files(), &typical);
  EXPECT_TRUE(result.misses.empty()) << result.misses.front();
  EXPECT_EQ(result.notes.size(), 1u);
}

TEST(VerifyPlayback, RepeatedRowFails) {
  std::string rows = "Y,A,,cell_rise,offgrid_inner,7.5,0.75,13,14,16,2\n";
  CheckResult result = racorr::app::check_playback(load("late"), files_of(rows + rows), nullptr);
  EXPECT_EQ(result.checked, 1u);
  EXPECT_EQ(result.misses[0], "verify: miss: play-back: rows.csv:3: repeats line 2");
}

// GRID POINTS

TEST(VerifyGridPoints, ReadsTheCaseFile) {
  ModelFile file = racorr::app::read_model(kModel, kArc.cell);
  EXPECT_TRUE(file.found);
  EXPECT_TRUE(file.problems.empty()) << file.problems.front();
  EXPECT_EQ(file.devices, (std::vector<std::pair<std::string, double>>{{"MN0", 0.0212}, {"MP0", 0.0247}}));
  ASSERT_EQ(file.points.size(), 36u);
  std::map<std::string, ModelFile> files = case_models();
  const ModelPoint& point = point_of(files, "cell_fall", 20, 2);
  EXPECT_EQ(point.arc, kArc);
  EXPECT_EQ(point.line, 873);
  EXPECT_EQ(point.values.size(), 14u);
  EXPECT_DOUBLE_EQ(*point.value("typical"), 75);
  EXPECT_DOUBLE_EQ(*point.value("ramp_delay"), 87.5);
  EXPECT_DOUBLE_EQ(*point.value("minus3"), 80);
  EXPECT_DOUBLE_EQ(*point.value("plus3"), 98.75);
  EXPECT_DOUBLE_EQ(*point.value("sigma"), 0.025);
  EXPECT_DOUBLE_EQ(*point.value("outside_model"), 0);
  EXPECT_FALSE(point.value("s3"));
}

TEST(VerifyGridPoints, CaseFilePasses) {
  LibraryView typical = load("typical");
  for (const std::string view : {"early", "late"}) {
    CheckResult result = racorr::app::check_grid_points(load(view), case_models(), &typical);
    EXPECT_EQ(result.checked, 36u) << view;
    EXPECT_TRUE(result.misses.empty()) << result.misses.front();
    EXPECT_TRUE(result.notes.empty()) << result.notes.front();
    EXPECT_LT(result.worst, 1e-6) << view;
  }
}

TEST(VerifyGridPoints, JustInsideAndJustPastPrintPrecision) {
  // Late cell_fall[2][2] is typical 75 + plus3 98.75 - ramp_delay 87.5 = 86.25. The written entry
  // and the three values are each good to 5e-5, so the bound is 2e-4 + 86.25e-9.
  LibraryView typical = load("typical"), late = load("late");
  value(late, "cell_fall", 2, 2) = 86.25 + 1.95e-4;
  CheckResult inside = racorr::app::check_grid_points(late, case_models(), &typical);
  EXPECT_TRUE(inside.misses.empty()) << inside.misses.front();
  EXPECT_NEAR(inside.worst, 1.95e-4 / (2e-4 + 86.250195e-9), 1e-6);
  EXPECT_EQ(inside.worst_where, "INVx1_ASAP7_75t_L pin Y related_pin A when \"\" cell_fall at slew 20, load 2 (late)");

  value(late, "cell_fall", 2, 2) = 86.25 + 2.05e-4;
  CheckResult past = racorr::app::check_grid_points(late, case_models(), &typical);
  EXPECT_NEAR(past.worst, 2.05e-4 / (2e-4 + 86.250205e-9), 1e-6);
  EXPECT_EQ(past.misses, std::vector<std::string>{
                             "verify: miss: grid point: case/lib/L/late/tt_0p70v_25c.lib: INVx1_ASAP7_75t_L pin Y "
                             "related_pin A when \"\" cell_fall at slew 20, load 2: written 86.2502, typical + plus3 - "
                             "ramp_delay 86.25, off by 0.000205 against 0.0002001"});

  // Early cell_rise[0][0] is 10 + 12.125 - 13.125 = 9, and 9 is good to 5e-6, so the bound is
  // 1.55e-4 + 9e-9.
  LibraryView early = load("early");
  value(early, "cell_rise", 0, 0) = 9 - 1.5e-4;
  EXPECT_TRUE(racorr::app::check_grid_points(early, case_models(), &typical).misses.empty());
  value(early, "cell_rise", 0, 0) = 9 - 1.6e-4;
  CheckResult below = racorr::app::check_grid_points(early, case_models(), &typical);
  ASSERT_EQ(below.misses.size(), 1u);
  EXPECT_NE(below.misses[0].find("cell_rise at slew 5, load 0.5: written 8.99984, typical + minus3 - ramp_delay 9,"),
            std::string::npos)
      << below.misses[0];
}

TEST(VerifyGridPoints, WorstIsPickedInEitherOrder) {
  // Late cell_rise[1][1] (23) and cell_fall[1][1] (46) each have a bound of 2e-4 and a little, and
  // one lies 1e-4 and the other 1.5e-4 off.
  LibraryView typical = load("typical");
  for (bool rise_worse : {false, true}) {
    LibraryView late = load("late");
    value(late, "cell_rise", 1, 1) += rise_worse ? 1.5e-4 : 1e-4;
    value(late, "cell_fall", 1, 1) += rise_worse ? 1e-4 : 1.5e-4;
    CheckResult result = racorr::app::check_grid_points(late, case_models(), &typical);
    EXPECT_TRUE(result.misses.empty()) << result.misses.front();
    EXPECT_NEAR(result.worst, 0.75, 1e-3) << rise_worse;
    EXPECT_EQ(result.worst_where, std::string("INVx1_ASAP7_75t_L pin Y related_pin A when \"\" ") +
                                      (rise_worse ? "cell_rise" : "cell_fall") + " at slew 10, load 1 (late)");
  }
}

TEST(VerifyGridPoints, ExchangedLibrariesFail) {
  LibraryView typical = load("typical");
  CheckResult as_early = racorr::app::check_grid_points(load("late", "early"), case_models(), &typical);
  CheckResult as_late = racorr::app::check_grid_points(load("early", "late"), case_models(), &typical);
  EXPECT_EQ(as_early.checked, 36u);
  EXPECT_EQ(as_early.misses.size(), 36u);
  EXPECT_EQ(as_late.misses.size(), 36u);
  EXPECT_EQ(as_late.misses[0],
            "verify: miss: grid point: case/lib/L/late/tt_0p70v_25c.lib: INVx1_ASAP7_75t_L pin Y related_pin A when \"\" "
            "cell_fall at slew 5, load 0.5: written 19.8, typical + plus3 - ramp_delay 25.3, off by 5.5 against 0.0002");
}

TEST(VerifyGridPoints, PointWithoutSpread) {
  // cell_fall at slew 5, load 0.5 has typical 22, so both views must write 22 there.
  std::string rows = case_rows_without("cell_fall", "5", "0.5") +
                     "point,Y,A,,cell_fall,5,0.5,typical,22\npoint,Y,A,,cell_fall,5,0.5,ramp_delay,25.125\n"
                     "point,Y,A,,cell_fall,5,0.5,sigma,0\npoint,Y,A,,cell_fall,5,0.5,early_addition,0\n"
                     "point,Y,A,,cell_fall,5,0.5,late_addition,0\n";
  LibraryView typical = load("typical"), early = load("early"), late = load("late");
  CheckResult result = racorr::app::check_grid_points(early, models_of(rows), &typical);
  ASSERT_EQ(result.misses.size(), 1u);
  EXPECT_NE(result.misses[0].find("cell_fall at slew 5, load 0.5: written 19.8, no spread, typical 22, off by 2.2"),
            std::string::npos)
      << result.misses[0];

  value(early, "cell_fall", 0, 0) = 22;
  value(late, "cell_fall", 0, 0) = 22;
  for (const LibraryView* library : {&early, &late}) {
    result = racorr::app::check_grid_points(*library, models_of(rows), &typical);
    EXPECT_EQ(result.checked, 36u);
    EXPECT_TRUE(result.misses.empty()) << result.misses.front();
  }
}

TEST(VerifyGridPoints, ParabolaPointTakesItsQuantiles) {
  // cell_rise at slew 10, load 1 with minus3 = plus3 = ramp_delay + 9: the parabola is
  // T' = 26.25 + s^2, which lies outside the model. Its upper 3-sigma point is where |s| leaves
  // a share of kLowerTail above, s^2 = 3.20515^2 = 10.27302, and its lower one where |s| holds
  // that share, s^2 = 2.86e-6. The runs themselves would give 20 + 9 in both views.
  EXPECT_NEAR(racorr::model::parabola_quantile(35.25, 26.25, 35.25, 1 - racorr::model::kLowerTail), 36.523018, 1e-6);
  LibraryView typical = load("typical"), early = load("early"), late = load("late");
  std::map<std::string, ModelFile> files = case_models();
  ModelPoint& point = point_of(files, "cell_rise", 10, 1);
  point.values["minus3"] = 35.25;
  point.values["plus3"] = 35.25;
  point.values["outside_model"] = 1;
  value(late, "cell_rise", 1, 1) = 30.273;
  value(early, "cell_rise", 1, 1) = 20;
  for (const LibraryView* library : {&early, &late}) {
    CheckResult result = racorr::app::check_grid_points(*library, files, &typical);
    EXPECT_TRUE(result.misses.empty()) << result.misses.front();
    EXPECT_LT(result.worst, 0.5) << library->view;
  }

  // As if the runs held the model
  point.values["outside_model"] = 0;
  CheckResult result = racorr::app::check_grid_points(late, files, &typical);
  ASSERT_EQ(result.misses.size(), 1u);
  EXPECT_NE(result.misses[0].find("cell_rise at slew 10, load 1: written 30.273, typical + plus3 - ramp_delay 29,"),
            std::string::npos)
      << result.misses[0];

  point.values["outside_model"] = 1;
  value(late, "cell_rise", 1, 1) = 29;
  result = racorr::app::check_grid_points(late, files, &typical);
  ASSERT_EQ(result.misses.size(), 1u);
  EXPECT_NE(result.misses[0].find("written 29, typical + the farther upper 3-sigma quantile of the parabolas along u and "
                                    "through this side's turned run - ramp_delay 30.27301"),
            std::string::npos)
      << result.misses[0];

  // Each side takes the farther of the parabola along u and the parabola through its own turned
  // run. A turn of -1 on the lower side (turned run 35.25, run along u 36.25): the early entry
  // takes the parabola along u, whose vertex lies below the turned parabola's. Then a turn of +1
  // on the upper side (turned run 35.25, run along u 34.25): the late entry takes the turned
  // parabola, the early entry the parabola along u. Each case passes as written, and the early
  // view misses once the turn is taken away.
  auto quantile = [](double lower_run, double upper_run, double probability) {
    return racorr::model::parabola_quantile(lower_run, 26.25, upper_run, probability) - 26.25;
  };
  const double lower = racorr::model::kLowerTail, upper = 1 - racorr::model::kLowerTail;
  auto written_with_turn = [&](const std::string& key, double late_addition, double early_addition) {
    value(late, "cell_rise", 1, 1) = std::stod(racorr::liberty::format_value(20 + late_addition));
    value(early, "cell_rise", 1, 1) = std::stod(racorr::liberty::format_value(20 + early_addition));
    for (const LibraryView* library : {&early, &late}) {
      CheckResult passed = racorr::app::check_grid_points(*library, files, &typical);
      EXPECT_TRUE(passed.misses.empty()) << key << ": " << passed.misses.front();
    }
    point.values[key] = 0;
    EXPECT_EQ(racorr::app::check_grid_points(early, files, &typical).misses.size(), 1u) << key;
  };
  point.values["minus3"] = 35.25;
  point.values["turn_minus3"] = -1;
  EXPECT_LT(quantile(36.25, 35.25, lower), quantile(35.25, 35.25, lower) - 0.005);
  written_with_turn("turn_minus3", quantile(36.25, 35.25, upper), quantile(36.25, 35.25, lower));
  point.values["turn_plus3"] = 1;
  EXPECT_GT(quantile(35.25, 35.25, upper), quantile(35.25, 34.25, upper) + 0.05);
  EXPECT_LT(quantile(35.25, 34.25, lower), quantile(35.25, 35.25, lower) - 0.005);
  written_with_turn("turn_plus3", quantile(35.25, 35.25, upper), quantile(35.25, 34.25, lower));
}

TEST(VerifyGridPoints, TurnInsideTheRunAlongTheDirectionFails) {
  std::string head = "point,Y,A,,cell_rise,5,0.5,";
  for (const std::string& row : {head + "turn_plus3,-0.001\n", head + "turn_minus3,0.001\n"}) {
    std::map<std::string, ModelFile> files = models_of(row);
    const ModelFile& file = files.begin()->second;
    ASSERT_EQ(file.problems.size(), 1u) << row;
    EXPECT_NE(file.problems[0].find("lies inside the run along the direction"), std::string::npos) << file.problems[0];
  }
  std::map<std::string, ModelFile> files = models_of(head + "turn_plus3,0\n" + head + "turn_minus3,0\n");
  EXPECT_TRUE(files.begin()->second.problems.empty());
}

TEST(VerifyGridPoints, TypicalOtherThanTheTypicalLibraryFails) {
  // typical 10.001 with plus3 14.624 still gives the late entry 11.5.
  std::string rows = case_rows_without("cell_rise", "5", "0.5") +
                     point_rows("cell_rise", "5", "0.5", 10.001, 13.125, 12.124, 14.624);
  LibraryView typical = load("typical");
  CheckResult result = racorr::app::check_grid_points(load("late"), models_of(rows), &typical);
  ASSERT_EQ(result.misses.size(), 1u);
  EXPECT_NE(result.misses[0].find("cell_rise at slew 5, load 0.5: typical 10.001 differs from 10 in "
                                  "case/lib/L/typical/tt_0p70v_25c.lib"),
            std::string::npos)
      << result.misses[0];
  EXPECT_EQ(result.checked, 36u);

  // Without the typical library only the entries are judged.
  result = racorr::app::check_grid_points(load("late"), models_of(rows), nullptr);
  EXPECT_TRUE(result.misses.empty()) << result.misses.front();
  EXPECT_EQ(result.notes, std::vector<std::string>{"verify: note: case/lib/L/late/tt_0p70v_25c.lib: no typical library, "
                                                   "so the typical values of the model files are not compared with it"});
}

TEST(VerifyGridPoints, GridPointWithoutRowsFails) {
  LibraryView typical = load("typical");
  CheckResult result =
      racorr::app::check_grid_points(load("early"), models_of(case_rows_without("cell_rise", "10", "1")), &typical);
  EXPECT_EQ(result.checked, 35u);
  EXPECT_EQ(result.misses, std::vector<std::string>{"verify: miss: grid point: case/lib/L/early/tt_0p70v_25c.lib: "
                                                    "INVx1_ASAP7_75t_L pin Y related_pin A when \"\" cell_rise: no point "
                                                    "rows for cell_rise[1][1] in model.csv"});
}

TEST(VerifyGridPoints, MissingRowsOfAPointFail) {
  LibraryView typical = load("typical");
  std::string rows = case_rows_without("cell_rise", "10", "1") +
                     without(point_rows("cell_rise", "10", "1", 20, 26.25, 24.25, 29.25), "point,Y,A,,cell_rise,10,1,plus3,");
  CheckResult result = racorr::app::check_grid_points(load("early"), models_of(rows), &typical);
  EXPECT_EQ(result.checked, 35u);
  ASSERT_EQ(result.misses.size(), 1u);
  EXPECT_NE(result.misses[0].find("cell_rise at slew 10, load 1: no point plus3"), std::string::npos) << result.misses[0];

  // A point whose runs failed has only typical and ramp_delay.
  rows = case_rows_without("cell_rise", "10", "1") +
         "point,Y,A,,cell_rise,10,1,typical,20\npoint,Y,A,,cell_rise,10,1,ramp_delay,26.25\n";
  result = racorr::app::check_grid_points(load("late"), models_of(rows), &typical);
  ASSERT_EQ(result.misses.size(), 1u);
  EXPECT_NE(result.misses[0].find("cell_rise at slew 10, load 1: no point sigma"), std::string::npos) << result.misses[0];
}

TEST(VerifyGridPoints, MissingModelFileFails) {
  ModelFile absent = racorr::app::read_model(kCase + "absent.csv", kArc.cell);
  EXPECT_FALSE(absent.found);
  CheckResult result = racorr::app::check_grid_points(load("early"), {{kArc.cell, absent}}, nullptr);
  EXPECT_EQ(result.misses, std::vector<std::string>{"verify: miss: grid point: case/lib/L/early/tt_0p70v_25c.lib: cell "
                                                    "INVx1_ASAP7_75t_L has no model file " + kCase + "absent.csv"});
  EXPECT_EQ(racorr::app::check_grid_points(load("early"), {}, nullptr).misses.size(), 1u);
}

TEST(VerifyGridPoints, GarbledLineFails) {
  // Line 877 is the plus3 row of cell_fall at slew 20, load 2, whose rows begin on line 873.
  std::string path = kCase + "garbled.csv";
  ModelFile file = racorr::app::read_model(path, kArc.cell);
  EXPECT_EQ(file.points.size(), 36u);
  LibraryView typical = load("typical");
  for (const std::string view : {"early", "late"}) {
    CheckResult result = racorr::app::check_grid_points(load(view), {{kArc.cell, file}}, &typical);
    EXPECT_EQ(result.checked, 35u);
    EXPECT_EQ(result.misses,
              (std::vector<std::string>{"verify: miss: grid point: " + path + ":877: point plus3 '98.7x5' is not a "
                                        "finite number",
                                        "verify: miss: grid point: " + path + ":873: INVx1_ASAP7_75t_L pin Y related_pin "
                                        "A when \"\" cell_fall at slew 20, load 2: no point plus3"}));
  }
}

TEST(VerifyGridPoints, GarbledFormsAreNamed) {
  auto problem = [](const std::string& text) {
    std::istringstream stream(text);
    ModelFile file = racorr::app::parse_model(stream, "m.csv", kArc.cell);
    return file.problems.empty() ? std::string("(none)") : file.problems.front();
  };
  const std::string& header = kModelHeader;
  const std::string device = "device,,,,,,,MN0_sigma,0.02\n";
  EXPECT_EQ(problem(""), "m.csv: empty file");
  EXPECT_EQ(problem("pin,related_pin,when,table,point,slew,load,minus3,zero,plus3\n").substr(0, 16), "m.csv:1: header ");
  EXPECT_EQ(problem(header + "point,Y,A,,cell_rise,5,0.5,typical\n"), "m.csv:2: 8 fields where 9 are expected");
  EXPECT_EQ(problem(header + "fit,Y,A,,cell_rise,5,0.5,typical,10\n"), "m.csv:2: 'fit' is not a record kind");
  EXPECT_EQ(problem(header + "point,,A,,cell_rise,5,0.5,typical,10\n"), "m.csv:2: pin or related_pin is empty");
  EXPECT_EQ(problem(header + "point,Y,A,,cell_ris,5,0.5,typical,10\n"), "m.csv:2: 'cell_ris' is not a table kind");
  EXPECT_EQ(problem(header + "point,Y,A,,cell_rise,5p,0.5,typical,10\n"), "m.csv:2: slew '5p' is not a finite number");
  EXPECT_EQ(problem(header + "point,Y,A,,cell_rise,5,inf,typical,10\n"), "m.csv:2: load 'inf' is not a finite number");

  // Keys
  EXPECT_EQ(problem(header + "point,Y,A,,cell_rise,5,0.5,headroom,1\n"), "m.csv:2: 'headroom' is not a key of a point row");
  EXPECT_EQ(problem(header + "point,Y,A,,cell_rise,5,0.5,,10\n"), "m.csv:2: '' is not a key of a point row");
  EXPECT_EQ(problem(header + "sweep,Y,A,,cell_rise,5,0.5,s6,10\n"), "m.csv:2: 's6' is not a key of a sweep row");
  EXPECT_EQ(problem(header + "quality,Y,A,,cell_rise,5,0.5,rms,0.1\n"), "m.csv:2: 'rms' is not a key of a quality row");
  EXPECT_EQ(problem(header + "pdf,Y,A,,cell_rise,5,0.5,nine,0.1\n"), "m.csv:2: 'nine' is not a key of a pdf row");
  EXPECT_EQ(problem(header + device + "sensitivity,Y,A,,cell_rise,5,0.5,MN0_b,1\n"), "(none)");
  EXPECT_EQ(problem(header + device + "sensitivity,Y,A,,cell_rise,5,0.5,MP0_b,1\n"),
            "m.csv:3: 'MP0_b' is not <device>_b, _d, _weight or _u of a device row");
  EXPECT_EQ(problem(header + device + "sensitivity,Y,A,,cell_rise,5,0.5,MN0_c,1\n"),
            "m.csv:3: 'MN0_c' is not <device>_b, _d, _weight or _u of a device row");

  // Values
  EXPECT_EQ(problem(header + "point,Y,A,,cell_rise,5,0.5,typical,1O\n"), "m.csv:2: point typical '1O' is not a finite number");
  EXPECT_EQ(problem(header + "point,Y,A,,cell_rise,5,0.5,plus3,nan\n"), "m.csv:2: point plus3 'nan' is not a finite number");
  EXPECT_EQ(problem(header + "sweep,Y,A,,cell_rise,5,0.5,s3,-\n"), "m.csv:2: sweep s3 '-' is not a number");
  EXPECT_EQ(problem(header + device + "sensitivity,Y,A,,cell_rise,5,0.5,MN0_weight,nan\n\n"), "(none)");
  EXPECT_EQ(problem(header + "point,Y,A,,cell_rise,5,0.5,outside_model,2\n"),
            "m.csv:2: point outside_model '2' is neither 0 nor 1");
  EXPECT_EQ(problem(header + "point,Y,A,,cell_rise,5,0.5,sigma,-0.01\n"), "m.csv:2: point sigma '-0.01' is negative");

  // Repeats
  EXPECT_EQ(problem(header + "point,Y,A,,cell_rise,5,0.5,typical,10\npoint,Y,A,,cell_rise,5.0,0.50,typical,10\n"),
            "m.csv:3: point typical repeats line 2");
  EXPECT_EQ(problem(header + "cdf,Y,A,,cell_rise,5,0.5,9.5,0.1\ncdf,Y,A,,cell_rise,5,0.5,9.50,0.1\n"),
            "m.csv:3: cdf 9.50 repeats line 2");
  EXPECT_EQ(problem(header + "pdf,Y,A,,cell_rise,5,0.5,9.5,0.1\ncdf,Y,A,,cell_rise,5,0.5,9.5,0.1\n"), "(none)");

  // Devices
  EXPECT_EQ(problem(header + device + device), "m.csv:3: device MN0_sigma repeats line 2");
  EXPECT_EQ(problem(header + "device,Y,,,,,,MN0_sigma,0.02\n"),
            "m.csv:2: a device row holds a pin, related_pin, when, table, slew or load");
  EXPECT_EQ(problem(header + "device,,,,,,,MN0,0.02\n"), "m.csv:2: device key 'MN0' is not <device>_sigma");
  EXPECT_EQ(problem(header + "device,,,,,,,MN0_sigma,x\n"),
            "m.csv:2: device MN0_sigma 'x' is not a finite number of volts at least 0");
  EXPECT_EQ(problem(header + "point,Y,A,,cell_rise,5,0.5,typical,10\n" + device),
            "m.csv:3: a device row after the first row of a table (line 2)");
}

TEST(VerifyGridPoints, GridValueOffTheAxesFails) {
  // 7.5 ps lies between the slews 5 and 10.
  LibraryView early = load("early");
  std::string rows = text_of(kModel);
  rows = rows.substr(rows.find('\n') + 1) + point_rows("cell_rise", "7.5", "0.5", 11.5, 16.1875, 14.5875, 17.9875);
  CheckResult result = racorr::app::check_grid_points(early, models_of(rows), nullptr);
  EXPECT_EQ(result.checked, 36u);
  ASSERT_EQ(result.misses.size(), 1u);
  EXPECT_EQ(result.misses[0], "verify: miss: grid point: model.csv:1192: INVx1_ASAP7_75t_L pin Y related_pin A when \"\" "
                              "cell_rise: slew 7.5 is not on index_1 of case/lib/L/early/tt_0p70v_25c.lib");

  result = racorr::app::check_grid_points(early, models_of("point,Y,A,,fall_transition,20,3,typical,60\n"), nullptr);
  EXPECT_NE(result.misses[0].find("fall_transition: load 3 is not on index_2 of case/lib/L/early/tt_0p70v_25c.lib"),
            std::string::npos)
      << result.misses[0];
}

TEST(VerifyGridPoints, RowOfAnotherGroupFails) {
  CheckResult result =
      racorr::app::check_grid_points(load("late"), models_of("point,Y,B,,cell_rise,5,0.5,typical,10\n"), nullptr);
  EXPECT_EQ(result.misses[0], "verify: miss: grid point: model.csv:2: INVx1_ASAP7_75t_L pin Y related_pin B when \"\" is "
                              "not a timing group of case/lib/L/late/tt_0p70v_25c.lib");
}

TEST(VerifyGridPoints, GroupLeftOutIsANote) {
  LibraryView typical = load("typical"), late = load("late");
  late.groups.clear();
  CheckResult result = racorr::app::check_grid_points(late, case_models(), &typical);
  EXPECT_EQ(result.checked, 0u);
  EXPECT_TRUE(result.misses.empty()) << result.misses.front();
  EXPECT_EQ(result.notes, std::vector<std::string>{"verify: note: " + kModel + ": INVx1_ASAP7_75t_L pin Y related_pin A "
                                                   "when \"\" is left out of case/lib/L/late/tt_0p70v_25c.lib, so its "
                                                   "grid points are not judged there"});

  // Without the typical library the group is not known to be left out.
  EXPECT_EQ(racorr::app::check_grid_points(late, case_models(), nullptr).misses.size(), 36u);
}

// MEAN VIEW

namespace {

// The mean case library is the typical case library with every entry 1.02 times typical, which
// lies between early (0.9 times) and late (1.15 times). For example cell_fall [1][1] is 40.8 and
// [2][2] is 76.5, and rise_transition [0][0] is 6.12.
const std::string kMeanPath = "case/lib/L/mean/tt_0p70v_25c.lib";
const std::string kMonteCarloHeader =
    "role,seed,pin,related_pin,when,table,samples,failed,typical,plain_mean,plain_sigma,cv_mean,cv_mean_error,"
    "cv_sigma,model_mean,model_sigma,late\n";
const std::string kMeanCheckHeader =
    "pin,related_pin,when,table,point,slew,load,samples,failed,plain_mean,cv_mean,cv_mean_error\n";
const std::string kMeanPlaybackHeader = "pin,related_pin,when,table,point,slew,load,typical,model_mean\n";

std::string number_text(double value) {
  char text[32];
  std::snprintf(text, sizeof text, "%.10g", value);
  return text;
}

std::string mean_text() {
  static const std::regex row(R"row(^(\s*)"([0-9., ]+)"(.*)$)row");
  std::istringstream lines(text_of(kLibraries + "typical/tt_0p70v_25c.lib"));
  std::ostringstream result;
  std::string line;
  std::smatch match;
  while (std::getline(lines, line)) {
    if (std::regex_match(line, match, row)) {
      std::istringstream numbers(match[2].str());
      std::string number, scaled;
      while (std::getline(numbers, number, ','))
        scaled += (scaled.empty() ? "" : ", ") + number_text(1.02 * std::stod(number));
      line = match[1].str() + "\"" + scaled + "\"" + match[3].str();
    }
    result << line << "\n";
  }
  return result.str();
}

LibraryView load_mean() {
  std::istringstream text(mean_text());
  return racorr::app::parse_library(text, kMeanPath);
}

// Reference rows at seed 11 and pair rows at seed 12, at the reference entry [0][0], whose mean is
// 1.02 times typical. The differences are 1/3 of 0.15 sigma for cell_rise, rise_transition and
// fall_transition and 2/3 for cell_fall, whose reference row has 1 of 200 samples failed, the most
// allowed.
const std::string kReferenceRows =
    "reference,11,Y,A,,cell_rise,200,0,10,10.25,1.03,10.2,0.01,1,10.2,1,11.5\n"
    "reference,11,Y,A,,rise_transition,200,0,6,6.14,0.51,6.12,0.005,0.5,6.12,0.5,6.9\n"
    "reference,11,Y,A,,cell_fall,200,1,22,22.49,2.04,22.44,0.02,2,22.44,2,25.3\n"
    "reference,11,Y,A,,fall_transition,200,0,17,17.39,1.52,17.34,0.015,1.5,17.34,1.5,19.55\n";
const std::string kPairRows =
    "pair,12,Y,A,,cell_rise,200,0,10,10.3,1.06,10.25,0.01,1.05,10.2,1,11.5\n"
    "pair,12,Y,A,,rise_transition,200,0,6,6.1,0.49,6.095,0.005,0.475,6.12,0.5,6.9\n"
    "pair,12,Y,A,,cell_fall,200,0,22,22.59,2.22,22.54,0.02,2.2,22.44,2,25.3\n"
    "pair,12,Y,A,,fall_transition,200,0,17,17.32,1.44,17.265,0.015,1.425,17.34,1.5,19.55\n";

// The weighted 3-sigma points of the pair seed that go with those rows. Late - mean and
// upper - pair cv_mean, and mean - early and pair cv_mean - lower, differ by 1/3 of 0.15 sigma,
// except late cell_fall, which differs by 2/3: late 25.3 - mean 22.44 = 2.86 against
// upper 25.2 - 22.54 = 2.66.
const std::string kTailHeader = "pin,related_pin,when,table,seed,side,dies,failed,effective,quantile\n";
const std::string kTailRows =
    "Y,A,,cell_rise,12,lower,100,0,61.3,9\n"
    "Y,A,,cell_rise,12,upper,100,0,58.2,11.6\n"
    "Y,A,,rise_transition,12,lower,100,0,47.9,5.4\n"
    "Y,A,,rise_transition,12,upper,100,0,52.4,6.9\n"
    "Y,A,,cell_fall,12,lower,100,0,44.6,20\n"
    "Y,A,,cell_fall,12,upper,100,0,49.1,25.2\n"
    "Y,A,,fall_transition,12,lower,100,0,55,15.15\n"
    "Y,A,,fall_transition,12,upper,100,0,38.7,19.55\n";

std::map<std::string, MonteCarloFile> runs_of(const std::string& rows) {
  std::istringstream text(kMonteCarloHeader + rows);
  return {{kArc.cell, racorr::app::parse_monte_carlo(text, "mc.csv", kArc.cell)}};
}

std::map<std::string, MeanCheckFile> checks_of(const std::string& rows) {
  std::istringstream text(kMeanCheckHeader + rows);
  return {{kArc.cell, racorr::app::parse_mean_check(text, "check.csv", kArc.cell)}};
}

struct CheckPoint {
  std::string name;
  double slew, load;
  size_t samples;
};
// The mean check points of a 3x3 table, which are also all its play-back points (mid_last is dropped)
const std::vector<CheckPoint> kCheckPoints = {
    {"mid_reference", 10, 1, 25}, {"offgrid_inner", 7.5, 0.75, 100}, {"offgrid_last", 15, 1.5, 200}};

// Every table at its three points, with a control-variate mean 1 % above the written mean and a
// standard error of 0.1 ps.
std::string check_rows() {
  LibraryView mean = load_mean();
  std::string rows;
  for (const auto& kind : racorr::app::kTableKinds) {
    for (const auto& at : kCheckPoints) {
      double written = mean.groups.at(kArc).tables.at(kind).at(at.slew, at.load);
      rows += "Y,A,," + kind + "," + at.name + "," + number_text(at.slew) + "," + number_text(at.load) + "," +
              std::to_string(at.samples) + ",0," + number_text(1.01 * written) + "," + number_text(1.01 * written) +
              ",0.1\n";
    }
  }
  return rows;
}

// Every table at its three play-back points, with a model mean scaled from the written mean.
std::string playback_rows(double scale = 1.01) {
  LibraryView mean = load_mean();
  std::string rows;
  for (const auto& kind : racorr::app::kTableKinds)
    for (const auto& at : kCheckPoints) {
      double written = mean.groups.at(kArc).tables.at(kind).at(at.slew, at.load);
      rows += "Y,A,," + kind + "," + at.name + "," + number_text(at.slew) + "," + number_text(at.load) + "," +
              number_text(written) + "," + number_text(scale * written) + "\n";
    }
  return rows;
}

std::map<std::string, racorr::app::MeanPlaybackFile> playbacks_of(const std::string& rows) {
  std::istringstream text(kMeanPlaybackHeader + rows);
  return {{kArc.cell, racorr::app::parse_mean_playback(text, "playback.csv", kArc.cell)}};
}

// The case rows less those of the given table and points.
std::string check_rows_without(const std::string& table, const std::vector<std::string>& points) {
  std::string rows = check_rows();
  for (const auto& point : points) rows = without(rows, "Y,A,," + table + "," + point + ",");
  return rows;
}

// One row of a mean check file.
std::string check_row(const std::string& table, const std::string& point, double slew, double load, double cv_mean,
                      double error = 0.1, size_t samples = 100, size_t failed = 0) {
  return "Y,A,," + table + "," + point + "," + number_text(slew) + "," + number_text(load) + "," +
         std::to_string(samples) + "," + std::to_string(failed) + "," + number_text(cv_mean) + "," +
         number_text(cv_mean) + "," + number_text(error) + "\n";
}

// One row of a Monte Carlo file of the cell_fall table at a typical value of 40 ps.
std::string run_row(const std::string& role, long long seed, double cv_mean, const std::string& cv_sigma,
                    double model_sigma = 2, const std::string& late = "46", size_t samples = 200, size_t failed = 0) {
  return role + "," + std::to_string(seed) + ",Y,A,,cell_fall," + std::to_string(samples) + "," +
         std::to_string(failed) + ",40," + number_text(cv_mean) + ",2," + number_text(cv_mean) + ",0.02," + cv_sigma +
         ",40.8," + number_text(model_sigma) + "," + late + "\n";
}

}  // namespace

TEST(VerifyMeanLibrary, CaseLibraryIsReadAsTheMeanView) {
  LibraryView mean = load_mean();
  EXPECT_EQ(mean.view, "mean");
  EXPECT_EQ(racorr::app::view_path(mean.path, "late"), "case/lib/L/late/tt_0p70v_25c.lib");
  EXPECT_DOUBLE_EQ(mean.groups.at(kArc).tables.at("cell_fall").values[2][2], 76.5);
  EXPECT_TRUE(mean.groups.at(kArc).attributes.empty());
}

// MEAN ORDERING

TEST(VerifyMeanOrdering, CaseLibraryPasses) {
  LibraryView typical = load("typical"), early = load("early"), late = load("late"), mean = load_mean();
  CheckResult result = racorr::app::check_mean_ordering(&typical, mean, &early, &late, "t.lib");
  EXPECT_EQ(result.checked, 36u);
  EXPECT_TRUE(result.misses.empty()) << result.misses.front();
  EXPECT_TRUE(result.notes.empty()) << result.notes.front();
}

TEST(VerifyMeanOrdering, EqualToEarlyOrLatePassesOnlyWithoutSpread) {
  // Early cell_rise[0][1] is 12.6 and late 16.1, both at sigma 0.025.
  LibraryView typical = load("typical"), early = load("early"), late = load("late"), mean = load_mean();
  value(mean, "cell_rise", 0, 1) = 12.6;
  CheckResult result = racorr::app::check_mean_ordering(&typical, mean, &early, &late, "t.lib");
  EXPECT_EQ(result.misses, std::vector<std::string>{
                               "verify: miss: mean ordering: " + kMeanPath + ": INVx1_ASAP7_75t_L pin Y related_pin A "
                               "when \"\" cell_rise[0][1]: early 12.6, mean 12.6, late 16.1 (early sigma 0.025, late "
                               "sigma 0.025)"});
  attribute(early, "cell_rise", "sigma") = 0;
  EXPECT_TRUE(racorr::app::check_mean_ordering(&typical, mean, &early, &late, "t.lib").misses.empty());

  value(mean, "cell_rise", 0, 1) = 16.1;
  EXPECT_EQ(racorr::app::check_mean_ordering(&typical, mean, &early, &late, "t.lib").misses.size(), 1u);
  attribute(late, "cell_rise", "sigma") = 0;
  EXPECT_TRUE(racorr::app::check_mean_ordering(&typical, mean, &early, &late, "t.lib").misses.empty());
}

TEST(VerifyMeanOrdering, JustPastEitherBoundFails) {
  LibraryView typical = load("typical"), early = load("early"), late = load("late"), mean = load_mean();
  value(mean, "cell_fall", 2, 0) = 32.3999;  // early 32.4
  value(mean, "fall_transition", 0, 2) = 37.9501;  // late 37.95
  CheckResult result = racorr::app::check_mean_ordering(&typical, mean, &early, &late, "t.lib");
  ASSERT_EQ(result.misses.size(), 2u);
  EXPECT_NE(result.misses[0].find("cell_fall[2][0]: early 32.4, mean 32.3999, late 41.4"), std::string::npos)
      << result.misses[0];
  EXPECT_NE(result.misses[1].find("fall_transition[0][2]: early 29.7, mean 37.9501, late 37.95"), std::string::npos)
      << result.misses[1];

  value(mean, "cell_fall", 2, 0) = 32.4001;
  value(mean, "fall_transition", 0, 2) = 37.9499;
  EXPECT_TRUE(racorr::app::check_mean_ordering(&typical, mean, &early, &late, "t.lib").misses.empty());
}

TEST(VerifyMeanOrdering, MissingEarlyOrLateIsANote) {
  LibraryView typical = load("typical"), late = load("late"), mean = load_mean();
  value(mean, "cell_rise", 0, 0) = 8;  // below early 9, which is not there to show it
  CheckResult result = racorr::app::check_mean_ordering(&typical, mean, nullptr, &late, "t.lib");
  EXPECT_EQ(result.checked, 36u);
  EXPECT_TRUE(result.misses.empty()) << result.misses.front();
  EXPECT_EQ(result.notes, std::vector<std::string>{"verify: note: " + kMeanPath + ": no early library read from "
                                                   "case/lib/L/early/tt_0p70v_25c.lib, so the mean entries are not "
                                                   "bounded below"});

  value(mean, "cell_rise", 0, 0) = 11.5;  // late 11.5
  result = racorr::app::check_mean_ordering(&typical, mean, nullptr, &late, "t.lib");
  ASSERT_EQ(result.misses.size(), 1u);
  EXPECT_NE(result.misses[0].find("cell_rise[0][0]: early -, mean 11.5, late 11.5 (early sigma -, late sigma 0.025)"),
            std::string::npos)
      << result.misses[0];

  result = racorr::app::check_mean_ordering(&typical, load_mean(), nullptr, nullptr, "t.lib");
  EXPECT_EQ(result.checked, 0u);
  EXPECT_TRUE(result.misses.empty());
  EXPECT_EQ(result.notes.size(), 2u);
}

TEST(VerifyMeanOrdering, GroupLeftOutOfEarlyIsBoundedByLateOnly) {
  LibraryView typical = load("typical"), early = load("early"), late = load("late"), mean = load_mean();
  early.groups.clear();
  value(mean, "cell_rise", 0, 0) = 8;
  CheckResult result = racorr::app::check_mean_ordering(&typical, mean, &early, &late, "t.lib");
  EXPECT_EQ(result.checked, 36u);
  EXPECT_TRUE(result.misses.empty()) << result.misses.front();
}

TEST(VerifyMeanOrdering, NoTypicalLibraryFails) {
  LibraryView early = load("early"), late = load("late");
  CheckResult result = racorr::app::check_mean_ordering(nullptr, load_mean(), &early, &late,
                                                        "build/lib/L/typical/tt_0p70v_25c.lib");
  EXPECT_EQ(result.misses, std::vector<std::string>{"verify: miss: mean ordering: " + kMeanPath + ": no typical "
                                                    "library read from build/lib/L/typical/tt_0p70v_25c.lib"});
}

TEST(VerifyMeanOrdering, StructureOutsideTypicalFails) {
  LibraryView typical = load("typical"), early = load("early"), late = load("late");
  LibraryView mean = load_mean();
  mean.groups.at(kArc).tables.at("cell_fall").index_2[2] = 2.5;
  mean.groups.at(kArc).attributes["racorr_cell_rise_t0"] = 8;
  CheckResult result = racorr::app::check_mean_ordering(&typical, mean, &early, &late, "t.lib");
  ASSERT_EQ(result.misses.size(), 2u);
  EXPECT_NE(result.misses[0].find("when \"\": holds racorr_cell_rise_t0, which belong to the early and late views"),
            std::string::npos)
      << result.misses[0];
  EXPECT_NE(result.misses[1].find("cell_fall: axes differ from the typical library's"), std::string::npos)
      << result.misses[1];

  mean = load_mean();
  typical.groups.clear();
  result = racorr::app::check_mean_ordering(&typical, mean, &early, &late, "t.lib");
  ASSERT_EQ(result.misses.size(), 1u);
  EXPECT_NE(result.misses[0].find("when \"\": not in the typical library"), std::string::npos) << result.misses[0];
}

// MEAN LEFT OUT

TEST(VerifyMeanLeftOut, GroupLeftOutMustBeListed) {
  LibraryView typical = load("typical"), mean = load_mean();
  mean.groups.clear();
  CheckResult listed = racorr::app::check_left_out(&typical, mean, racorr::app::read_pending(kPending), "t.lib");
  EXPECT_TRUE(listed.misses.empty()) << listed.misses.front();
  EXPECT_EQ(listed.notes.size(), 1u);
  CheckResult unlisted = racorr::app::check_left_out(&typical, mean, pending_of("# nothing\n"), "t.lib");
  EXPECT_EQ(unlisted.misses, std::vector<std::string>{
                                 "verify: miss: left out: " + kMeanPath + ": INVx1_ASAP7_75t_L pin Y related_pin A "
                                 "when \"\" is not on p (key project:views:INVx1_ASAP7_75t_L/tt_0p70v_25c)"});
}

// MEAN CHECK POINTS

TEST(VerifyMeanPoints, CaseRowsPass) {
  LibraryView typical = load("typical");
  CheckResult result = racorr::app::check_mean_points(load_mean(), checks_of(check_rows()), &typical);
  EXPECT_EQ(result.checked, 12u);
  EXPECT_TRUE(result.misses.empty()) << result.misses.front();
  EXPECT_TRUE(result.notes.empty()) << result.notes.front();
  // 1 % of the mean against 5 % of 1.01 times it, wherever that is above 2 ps
  EXPECT_NEAR(result.worst, 0.01 / 0.0505, 1e-6);
  EXPECT_EQ(result.least_samples, 25u);
  EXPECT_EQ(result.largest_samples, 200u);
  EXPECT_EQ(result.summary, "samples 25 to 200");
}

TEST(VerifyMeanPoints, OffGridInTheLastIntervalOfBothAxes) {
  // Slew 15 is 0.5 of [10, 20] and load 1.5 is 0.5 of [1, 2]. The mean cell_fall entries around
  // that point are 40.8 and 58.14 at slew 10 and 53.04 and 76.5 at slew 20: at slew 10,
  // 40.8 + 0.5 (58.14 - 40.8) = 49.47; at slew 20, 53.04 + 0.5 (76.5 - 53.04) = 64.77; and
  // 49.47 + 0.5 (64.77 - 49.47) = 57.12. Against a control-variate mean of 54.3 ps the bound is
  // 2.715 ps and the error 2.82 ps.
  std::string rows = check_rows_without("cell_fall", {"offgrid_last"}) + check_row("cell_fall", "offgrid_last", 15, 1.5, 54.3);
  CheckResult result = racorr::app::check_mean_points(load_mean(), checks_of(rows), nullptr);
  EXPECT_NEAR(result.worst, 2.82 / 2.715, 1e-9);
  EXPECT_EQ(result.worst_where, "INVx1_ASAP7_75t_L pin Y related_pin A when \"\" cell_fall offgrid_last");
  EXPECT_EQ(result.misses, std::vector<std::string>{
                               "verify: miss: mean check: " + kMeanPath + ": INVx1_ASAP7_75t_L pin Y related_pin A "
                               "when \"\" cell_fall offgrid_last at slew 15, load 1.5: written 57.12, control-variate "
                               "mean 54.3, error 1.039 of the bound"});
}

TEST(VerifyMeanPoints, JustInsideAndJustPastFivePercent) {
  // At a control-variate mean of 42 ps the bound is 2.1 ps, so a written 39.921 is 0.99 of it and
  // 39.879 is 1.01.
  LibraryView mean = load_mean();
  auto files = checks_of(check_rows_without("cell_fall", {"mid_reference"}) + check_row("cell_fall", "mid_reference", 10, 1, 42));
  value(mean, "cell_fall", 1, 1) = 39.921;
  CheckResult inside = racorr::app::check_mean_points(mean, files, nullptr);
  EXPECT_NEAR(inside.worst, 0.99, 1e-9);
  EXPECT_TRUE(inside.misses.empty()) << inside.misses.front();

  value(mean, "cell_fall", 1, 1) = 39.879;
  CheckResult past = racorr::app::check_mean_points(mean, files, nullptr);
  EXPECT_NEAR(past.worst, 1.01, 1e-9);
  ASSERT_EQ(past.misses.size(), 1u);
  EXPECT_NE(past.misses[0].find("cell_fall mid_reference at slew 10, load 1: written 39.879, control-variate mean 42, "
                                "error 1.01 of the bound"),
            std::string::npos)
      << past.misses[0];
}

TEST(VerifyMeanPoints, JustInsideAndJustPastTwoPicoseconds) {
  // The mean rise_transition[1][1] is 10.2 ps, and 5 % of the control-variate mean is below 0.5 ps.
  LibraryView mean = load_mean();
  std::string rows = check_rows_without("rise_transition", {"mid_reference"});
  for (double run : {12.18, 8.22}) {
    auto files = checks_of(rows + check_row("rise_transition", "mid_reference", 10, 1, run));
    CheckResult inside = racorr::app::check_mean_points(mean, files, nullptr);
    EXPECT_NEAR(inside.worst, 0.99, 1e-9) << run;
    EXPECT_TRUE(inside.misses.empty()) << inside.misses.front();
  }
  for (double run : {12.22, 8.18}) {
    auto files = checks_of(rows + check_row("rise_transition", "mid_reference", 10, 1, run));
    CheckResult past = racorr::app::check_mean_points(mean, files, nullptr);
    EXPECT_NEAR(past.worst, 1.01, 1e-9) << run;
    EXPECT_EQ(past.misses.size(), 1u) << run;
  }
}

TEST(VerifyMeanPoints, StandardErrorAboveAQuarterOfTheBoundIsUndecided) {
  // At 42 ps the bound is 2.1 ps and its quarter 0.525 ps. At 8 ps the bound is 2 ps and its
  // quarter 0.5 ps.
  LibraryView mean = load_mean();
  std::string rows = without(check_rows_without("cell_fall", {"mid_reference"}), "Y,A,,rise_transition,offgrid_inner,");
  auto judged = [&](double error_5, double error_2) {
    return racorr::app::check_mean_points(
        mean, checks_of(rows + check_row("cell_fall", "mid_reference", 10, 1, 42, error_5) +
                        check_row("rise_transition", "offgrid_inner", 7.5, 0.75, 8, error_2)),
        nullptr);
  };
  CheckResult inside = judged(0.52, 0.49);
  EXPECT_TRUE(inside.misses.empty()) << inside.misses.front();
  EXPECT_EQ(inside.checked, 12u);

  CheckResult past = judged(0.53, 0.49);
  ASSERT_EQ(past.misses.size(), 1u);
  EXPECT_NE(past.misses[0].find("cell_fall mid_reference at slew 10, load 1: undecided, standard error 0.53 above a "
                                "quarter of the bound 0.525 after 100 samples"),
            std::string::npos)
      << past.misses[0];
  past = judged(0.52, 0.51);
  ASSERT_EQ(past.misses.size(), 1u);
  EXPECT_NE(past.misses[0].find("rise_transition offgrid_inner at slew 7.5, load 0.75: undecided, standard error 0.51 "
                                "above a quarter of the bound 0.5"),
            std::string::npos)
      << past.misses[0];
}

TEST(VerifyMeanPoints, WorstIsPickedInEitherOrder) {
  // Mean cell_rise[1][1] is 20.4 ps and cell_fall[1][1] 40.8 ps. A control-variate mean of 21.4 ps
  // is 1 off against 2 ps, and one of 43 ps 2.2 off against 2.15 ps.
  const std::string small = check_row("cell_rise", "mid_reference", 10, 1, 21.4);
  const std::string large = check_row("cell_fall", "mid_reference", 10, 1, 43);
  std::string rows = without(check_rows_without("cell_rise", {"mid_reference"}), "Y,A,,cell_fall,mid_reference,");
  for (bool swapped : {false, true}) {
    CheckResult result =
        racorr::app::check_mean_points(load_mean(), checks_of(rows + (swapped ? large + small : small + large)), nullptr);
    EXPECT_NEAR(result.worst, 2.2 / 2.15, 1e-9) << swapped;
    EXPECT_EQ(result.worst_where, "INVx1_ASAP7_75t_L pin Y related_pin A when \"\" cell_fall mid_reference") << swapped;
    EXPECT_EQ(result.misses.size(), 1u) << swapped;
  }
}

TEST(VerifyMeanPoints, LeastAndLargestSampleCountsInEitherOrder) {
  const std::string few = check_row("cell_rise", "mid_reference", 10, 1, 20.4, 0.1, 30);
  const std::string many = check_row("cell_rise", "offgrid_inner", 10, 1, 20.4, 0.1, 150);
  const std::string some = check_row("cell_rise", "offgrid_last", 10, 1, 20.4, 0.1, 80);
  for (const std::string& rows : {few + many + some, many + some + few, some + many + few}) {
    CheckResult result = racorr::app::check_mean_points(load_mean(), checks_of(rows), nullptr);
    EXPECT_EQ(result.checked, 3u);
    EXPECT_EQ(result.least_samples, 30u);
    EXPECT_EQ(result.largest_samples, 150u);
    EXPECT_EQ(result.summary, "samples 30 to 150");
  }
}

TEST(VerifyMeanPoints, MissingRowOrFileFails) {
  CheckResult result = racorr::app::check_mean_points(
      load_mean(), checks_of(check_rows_without("fall_transition", {"offgrid_inner"})), nullptr);
  EXPECT_EQ(result.checked, 11u);
  EXPECT_EQ(result.misses, std::vector<std::string>{"verify: miss: mean check: " + kMeanPath + ": INVx1_ASAP7_75t_L "
                                                    "pin Y related_pin A when \"\" fall_transition: no row for "
                                                    "offgrid_inner in check.csv"});

  MeanCheckFile absent = racorr::app::read_mean_check(kCase + "absent.meancheck.csv", kArc.cell);
  EXPECT_FALSE(absent.found);
  result = racorr::app::check_mean_points(load_mean(), {{kArc.cell, absent}}, nullptr);
  EXPECT_EQ(result.misses, std::vector<std::string>{"verify: miss: mean check: " + kMeanPath + ": cell "
                                                    "INVx1_ASAP7_75t_L has no mean check file " + kCase +
                                                    "absent.meancheck.csv"});
  EXPECT_EQ(result.summary, "no rows");
  EXPECT_EQ(racorr::app::check_mean_points(load_mean(), {}, nullptr).misses.size(), 1u);
}

TEST(VerifyMeanPoints, FourPointsOnASevenBySevenTable) {
  // mid_slow_light is played back but not checked by Monte Carlo.
  LibraryView mean = on_axes("typical", kSevenSlews, kSevenLoads, 1.02);
  mean.path = kMeanPath;
  mean.view = "mean";
  mean.groups.at(kArc).attributes.clear();
  CheckResult result = racorr::app::check_mean_points(mean, checks_of(""), nullptr);
  ASSERT_EQ(result.misses.size(), 4u);
  EXPECT_EQ(result.misses[0], "verify: miss: mean check: " + kMeanPath + ": INVx1_ASAP7_75t_L pin Y related_pin A when "
                              "\"\" cell_fall: no row for mid_reference, mid_last, offgrid_inner, offgrid_last in "
                              "check.csv");
  result = racorr::app::check_mean_playback(mean, playbacks_of(""), nullptr);
  ASSERT_EQ(result.misses.size(), 4u);
  EXPECT_NE(result.misses[0].find("cell_fall: no row for mid_reference, mid_last, mid_slow_light, offgrid_inner, "
                                  "offgrid_last in playback.csv"),
            std::string::npos)
      << result.misses[0];
}

TEST(VerifyMeanPoints, RowOfAGroupLeftOutIsANote) {
  LibraryView typical = load("typical"), mean = load_mean();
  mean.groups.clear();
  CheckResult result = racorr::app::check_mean_points(mean, checks_of(check_rows()), &typical);
  EXPECT_EQ(result.checked, 0u);
  EXPECT_TRUE(result.misses.empty()) << result.misses.front();
  EXPECT_EQ(result.notes, std::vector<std::string>{"verify: note: check.csv: INVx1_ASAP7_75t_L pin Y related_pin A when "
                                                   "\"\" is left out of " + kMeanPath + ", so its mean check rows are "
                                                   "not judged there"});

  // Without the typical library the group is not known to be left out.
  EXPECT_EQ(racorr::app::check_mean_points(mean, checks_of(check_rows()), nullptr).misses.size(), 12u);
}

TEST(VerifyMeanPoints, RowOfAnotherGroupFails) {
  CheckResult result = racorr::app::check_mean_points(
      load_mean(), checks_of(check_rows() + "Y,B,,cell_rise,mid_reference,10,1,100,0,10,10,0.1\n"), nullptr);
  EXPECT_EQ(result.misses, std::vector<std::string>{"verify: miss: mean check: check.csv:14: INVx1_ASAP7_75t_L pin Y "
                                                    "related_pin B when \"\" is not a timing group of " + kMeanPath});
}

TEST(VerifyMeanPoints, GarbledFormsAreNamed) {
  auto problem = [](const std::string& text) {
    std::istringstream stream(text);
    MeanCheckFile file = racorr::app::parse_mean_check(stream, "c.csv", kArc.cell);
    return file.problems.empty() ? std::string("(none)") : file.problems.front();
  };
  const std::string& header = kMeanCheckHeader;
  const std::string row = "Y,A,,cell_rise,mid_reference,";
  EXPECT_EQ(problem(""), "c.csv: empty file");
  EXPECT_EQ(problem("pin,related_pin,when,table,point,slew,load,minus3,zero,plus3\n").substr(0, 16), "c.csv:1: header ");
  EXPECT_EQ(problem(header + row + "5,0.5,100,0,10,10\n"), "c.csv:2: 11 fields where 12 are expected");
  EXPECT_EQ(problem(header + row + "5,0.5,100,0,10,10,0.1,\n"), "c.csv:2: 13 fields where 12 are expected");
  EXPECT_EQ(problem(header + "Y,A,,cell_rice,mid_reference,5,0.5,100,0,10,10,0.1\n"),
            "c.csv:2: 'cell_rice' is not a table kind");
  EXPECT_EQ(problem(header + "Y,A,,cell_rise,mid_slow_light,5,0.5,100,0,10,10,0.1\n"),
            "c.csv:2: 'mid_slow_light' is not a mean check point");
  EXPECT_EQ(problem(header + "Y,A,,cell_rise,unseen1,5,0.5,100,0,10,10,0.1\n"), "c.csv:2: 'unseen1' is not a mean check point");
  EXPECT_EQ(problem(header + ",A,,cell_rise,mid_reference,5,0.5,100,0,10,10,0.1\n"), "c.csv:2: pin or related_pin is empty");
  EXPECT_EQ(problem(header + row + "5ps,0.5,100,0,10,10,0.1\n"), "c.csv:2: slew '5ps' is not a finite number");
  EXPECT_EQ(problem(header + row + "5,0.5,100,0,10,,0.1\n"), "c.csv:2: cv_mean '' is not a finite number");
  EXPECT_EQ(problem(header + row + "5,0.5,100.5,0,10,10,0.1\n"), "c.csv:2: samples '100.5' is not a count");
  EXPECT_EQ(problem(header + row + "5,0.5,100,-1,10,10,0.1\n"), "c.csv:2: failed '-1' is not a count");
  EXPECT_EQ(problem(header + row + "5,0.5,100,101,10,10,0.1\n"), "c.csv:2: failed 101 is more than samples 100");
  EXPECT_EQ(problem(header + row + "5,0.5,0,0,10,10,0.1\n"), "c.csv:2: samples is 0");
  EXPECT_EQ(problem(header + row + "5,0.5,100,0,10,10,-0.1\n"), "c.csv:2: cv_mean_error '-0.1' is negative");
  EXPECT_EQ(problem(header + row + "5,0.5,100,0,10,10,nan\n"), "c.csv:2: cv_mean_error 'nan' is not a finite number");
  EXPECT_EQ(problem(header + row + "5,0.5,100,0,10,10,0.1\n" + row + "6,0.6,100,0,10,10,0.1\n"), "c.csv:3: repeats line 2");
  EXPECT_EQ(problem(header + "\nY,A,\"(B, C)\",cell_rise,mid_reference,5,0.5,100,0,10,10,0.1\n\n"), "(none)");
}

TEST(VerifyMeanPoints, GarbledLineFails) {
  std::string rows = check_rows();
  rows.replace(rows.find("cell_fall,mid_reference,10,1,25,0,"), 34, "cell_fall,mid_reference,10,1,25,O,");
  CheckResult result = racorr::app::check_mean_points(load_mean(), checks_of(rows), nullptr);
  ASSERT_EQ(result.misses.size(), 2u);
  EXPECT_EQ(result.misses[0], "verify: miss: mean check: check.csv:8: failed 'O' is not a count");
  EXPECT_NE(result.misses[1].find("cell_fall: no row for mid_reference in check.csv"), std::string::npos)
      << result.misses[1];
}

// FAILED SAMPLES

TEST(VerifyFailedSamples, CaseRowsPass) {
  CheckResult result = racorr::app::check_failed_samples(load_mean(), runs_of(kReferenceRows + kPairRows),
                                                         checks_of(check_rows()));
  EXPECT_EQ(result.checked, 16u);  // 4 reference rows and 12 mean check rows
  EXPECT_TRUE(result.misses.empty()) << result.misses.front();
  EXPECT_DOUBLE_EQ(result.worst, 1);
  EXPECT_EQ(result.worst_where, "INVx1_ASAP7_75t_L pin Y related_pin A when \"\" cell_fall reference");
}

TEST(VerifyFailedSamples, TwoOf200Fail) {
  std::string reference = kReferenceRows;
  reference.replace(reference.find("cell_fall,200,1,"), 16, "cell_fall,200,2,");
  CheckResult result = racorr::app::check_failed_samples(load_mean(), runs_of(reference), checks_of(check_rows()));
  EXPECT_EQ(result.misses, std::vector<std::string>{"verify: miss: failed samples: mc.csv:4: INVx1_ASAP7_75t_L pin Y "
                                                    "related_pin A when \"\" cell_fall reference: 2 of 200 samples "
                                                    "failed, more than 1 in 200"});
  EXPECT_DOUBLE_EQ(result.worst, 2);

  std::string rows = check_rows_without("cell_rise", {"offgrid_last"});
  for (size_t failed : {1u, 2u}) {
    std::string row = check_row("cell_rise", "offgrid_last", 15, 1.5, 28.815, 0.1, 200, failed);
    CheckResult checked = racorr::app::check_failed_samples(load_mean(), runs_of(kReferenceRows), checks_of(rows + row));
    EXPECT_EQ(checked.misses.size(), failed - 1) << failed;
    if (failed == 2) {
      EXPECT_EQ(checked.misses[0], "verify: miss: failed samples: check.csv:13: INVx1_ASAP7_75t_L pin Y related_pin A "
                                   "when \"\" cell_rise offgrid_last: 2 of 200 samples failed, more than 1 in 200");
    }
  }
}

TEST(VerifyFailedSamples, WorstIsPickedInEitherOrder) {
  // 1 of 400 is half the limit and 1 of 250 is 0.8 of it.
  const std::string half = check_row("cell_rise", "mid_reference", 10, 1, 20.4, 0.1, 400, 1);
  const std::string most = check_row("cell_fall", "mid_reference", 10, 1, 40.8, 0.1, 250, 1);
  std::string reference = kReferenceRows;
  reference.replace(reference.find("cell_fall,200,1,"), 16, "cell_fall,200,0,");
  for (const std::string& rows : {half + most, most + half}) {
    CheckResult result = racorr::app::check_failed_samples(load_mean(), runs_of(reference), checks_of(rows));
    EXPECT_TRUE(result.misses.empty()) << result.misses.front();
    EXPECT_DOUBLE_EQ(result.worst, 0.8);
    EXPECT_EQ(result.worst_where, "INVx1_ASAP7_75t_L pin Y related_pin A when \"\" cell_fall mid_reference");
  }
}

TEST(VerifyFailedSamples, MissingFilesAndRowsFail) {
  MonteCarloFile absent_runs = racorr::app::read_monte_carlo(kCase + "absent.mc.csv", kArc.cell);
  MeanCheckFile absent_checks = racorr::app::read_mean_check(kCase + "absent.meancheck.csv", kArc.cell);
  EXPECT_FALSE(absent_runs.found);
  CheckResult result = racorr::app::check_failed_samples(load_mean(), {{kArc.cell, absent_runs}},
                                                         {{kArc.cell, absent_checks}});
  EXPECT_EQ(result.misses,
            (std::vector<std::string>{"verify: miss: failed samples: " + kMeanPath + ": cell INVx1_ASAP7_75t_L has no "
                                      "Monte Carlo file " + kCase + "absent.mc.csv",
                                      "verify: miss: failed samples: " + kMeanPath + ": cell INVx1_ASAP7_75t_L has no "
                                      "mean check file " + kCase + "absent.meancheck.csv"}));
  EXPECT_EQ(racorr::app::check_failed_samples(load_mean(), {}, {}).misses.size(), 2u);

  // A table without a reference row, whose failed samples are not known
  std::string reference = without(kReferenceRows, "reference,11,Y,A,,rise_transition,");
  result = racorr::app::check_failed_samples(load_mean(), runs_of(reference + kPairRows), checks_of(check_rows()));
  EXPECT_EQ(result.misses, std::vector<std::string>{"verify: miss: failed samples: " + kMeanPath + ": INVx1_ASAP7_75t_L "
                                                    "pin Y related_pin A when \"\" rise_transition: no reference row in "
                                                    "mc.csv"});
}

TEST(VerifyFailedSamples, GarbledLinesFail) {
  std::string reference = kReferenceRows;
  reference.replace(reference.find("cell_rise,200,0,10,"), 19, "cell_rise,200,0,1O,");
  CheckResult result = racorr::app::check_failed_samples(load_mean(), runs_of(reference), checks_of("x\n"));
  ASSERT_EQ(result.misses.size(), 3u);
  EXPECT_EQ(result.misses[0], "verify: miss: failed samples: mc.csv:2: typical '1O' is not a finite number");
  EXPECT_NE(result.misses[1].find("cell_rise: no reference row in mc.csv"), std::string::npos) << result.misses[1];
  EXPECT_EQ(result.misses[2], "verify: miss: failed samples: check.csv:2: 1 field where 12 are expected");
}

// MONTE CARLO FILES

TEST(VerifyMonteCarloFile, ReadsTheRows) {
  std::map<std::string, MonteCarloFile> runs = runs_of(kReferenceRows + kPairRows +
                                                       "reference,11,Y,A,B,cell_rise,200,0,20,20.45,1.03,20.4,0.01,,20.4,1,\n");
  const MonteCarloFile& file = runs.at(kArc.cell);
  ASSERT_TRUE(file.problems.empty()) << file.problems.front();
  ASSERT_EQ(file.rows.size(), 9u);
  const MonteCarloRow& fall = file.rows[2];
  EXPECT_EQ(fall.line, 4);
  EXPECT_EQ(fall.role, "reference");
  EXPECT_EQ(fall.seed, 11);
  EXPECT_EQ(fall.arc, kArc);
  EXPECT_EQ(fall.table, "cell_fall");
  EXPECT_EQ(fall.samples, 200u);
  EXPECT_EQ(fall.failed, 1u);
  EXPECT_DOUBLE_EQ(fall.cv_mean, 22.44);
  EXPECT_DOUBLE_EQ(*fall.cv_sigma, 2);
  EXPECT_DOUBLE_EQ(*fall.late, 25.3);
  EXPECT_EQ(file.rows[4].role, "pair");
  EXPECT_EQ(file.rows[4].seed, 12);
  EXPECT_EQ(file.rows[8].arc.when, "B");
  EXPECT_FALSE(file.rows[8].cv_sigma);
  EXPECT_FALSE(file.rows[8].late);
}

TEST(VerifyMonteCarloFile, GarbledFormsAreNamed) {
  auto problem = [](const std::string& text) {
    std::istringstream stream(text);
    MonteCarloFile file = racorr::app::parse_monte_carlo(stream, "m.csv", kArc.cell);
    return file.problems.empty() ? std::string("(none)") : file.problems.front();
  };
  const std::string& header = kMonteCarloHeader;
  const std::string good = "reference,11,Y,A,,cell_rise,200,0,20,20.45,1.03,20.4,0.01,1,20.4,1,23\n";
  auto with = [&](const std::string& from, const std::string& to) {
    std::string row = good;
    row.replace(row.find(from), from.size(), to);
    return header + row;
  };
  EXPECT_EQ(problem(""), "m.csv: empty file");
  EXPECT_EQ(problem(kMeanCheckHeader + good).substr(0, 16), "m.csv:1: header ");
  EXPECT_EQ(problem(header + good), "(none)");
  EXPECT_EQ(problem(with(",23\n", "\n")), "m.csv:2: 16 fields where 17 are expected");
  EXPECT_EQ(problem(with("reference,", "typical,")), "m.csv:2: 'typical' is not a role (reference or pair)");
  EXPECT_EQ(problem(with("reference,11,", "reference,-11,")), "m.csv:2: seed '-11' is not a count");
  EXPECT_EQ(problem(with("cell_rise", "cell_rises")), "m.csv:2: 'cell_rises' is not a table kind");
  EXPECT_EQ(problem(with(",Y,A,", ",Y,,")), "m.csv:2: pin or related_pin is empty");
  EXPECT_EQ(problem(with(",200,0,", ",200,,")), "m.csv:2: failed '' is not a count");
  EXPECT_EQ(problem(with(",200,0,", ",2e2,0,")), "m.csv:2: samples '2e2' is not a count");
  EXPECT_EQ(problem(with(",200,0,", ",200,201,")), "m.csv:2: failed 201 is more than samples 200");
  EXPECT_EQ(problem(with(",20.45,", ",inf,")), "m.csv:2: plain_mean 'inf' is not a finite number");
  EXPECT_EQ(problem(with(",1.03,", ",-1.03,")), "m.csv:2: plain_sigma '-1.03' is negative");
  EXPECT_EQ(problem(with(",0.01,1,", ",0.01,0,")),
            "m.csv:2: cv_sigma '0' is not positive, where an estimate that is not is left empty");
  EXPECT_EQ(problem(with(",0.01,1,", ",0.01,x,")), "m.csv:2: cv_sigma 'x' is not a finite number");
  EXPECT_EQ(problem(with(",20.4,1,23", ",20.4,,23")), "m.csv:2: model_sigma '' is not a finite number");
  EXPECT_EQ(problem(with(",1,23\n", ",1,23ps\n")), "m.csv:2: late '23ps' is not a finite number");
  EXPECT_EQ(problem(header + good + good), "m.csv:3: repeats line 2");
  EXPECT_EQ(problem(header + good + "pair,12" + good.substr(12)), "(none)");
}

// SEED PAIR

TEST(VerifySeedPair, CaseRowsPass) {
  CheckResult result = racorr::app::check_seed_pair(load_mean(), runs_of(kReferenceRows + kPairRows));
  EXPECT_EQ(result.checked, 4u);
  EXPECT_TRUE(result.misses.empty()) << result.misses.front();
  EXPECT_TRUE(result.notes.empty()) << result.notes.front();
  EXPECT_NEAR(result.worst, 2.0 / 3, 1e-9);
  EXPECT_EQ(result.worst_where, "INVx1_ASAP7_75t_L pin Y related_pin A when \"\" cell_fall");
}

TEST(VerifySeedPair, SigmaJustInsideAndJustPastFifteenPercent) {
  // The reference sigma is 2 ps, so the limit is 0.3 ps.
  for (const std::string sigma : {"2.298", "1.702"}) {
    CheckResult inside = racorr::app::check_seed_pair(load_mean(), runs_of(run_row("reference", 11, 40.8, "2") +
                                                                            run_row("pair", 12, 40.8, sigma)));
    EXPECT_TRUE(inside.misses.empty()) << inside.misses.front();
    EXPECT_NEAR(inside.worst, 0.298 / 0.3, 1e-9) << sigma;
  }
  for (const std::string sigma : {"2.302", "1.698"}) {
    CheckResult past = racorr::app::check_seed_pair(load_mean(), runs_of(run_row("reference", 11, 40.8, "2") +
                                                                          run_row("pair", 12, 40.8, sigma)));
    EXPECT_NEAR(past.worst, 0.302 / 0.3, 1e-9) << sigma;
    ASSERT_EQ(past.misses.size(), 1u) << sigma;
    EXPECT_EQ(past.misses[0], "verify: miss: seed pair: mc.csv:2: INVx1_ASAP7_75t_L pin Y related_pin A when \"\" "
                              "cell_fall: control-variate sigma 2 (seed 11) and " + sigma + " (seed 12, line 3) differ "
                              "by 0.302 against 0.15 sigma 0.3");
  }
}

TEST(VerifySeedPair, MeanJustInsideAndJustPastFifteenPercent) {
  // Late minus the control-variate mean is 5.2 ps at seed 11.
  for (double mean : {41.098, 40.502}) {
    CheckResult inside = racorr::app::check_seed_pair(load_mean(), runs_of(run_row("reference", 11, 40.8, "2") +
                                                                            run_row("pair", 12, mean, "2")));
    EXPECT_TRUE(inside.misses.empty()) << inside.misses.front();
    EXPECT_NEAR(inside.worst, 0.298 / 0.3, 1e-9) << mean;
  }
  CheckResult past = racorr::app::check_seed_pair(load_mean(), runs_of(run_row("reference", 11, 40.8, "2") +
                                                                        run_row("pair", 12, 41.102, "2")));
  EXPECT_NEAR(past.worst, 0.302 / 0.3, 1e-9);
  EXPECT_EQ(past.misses, std::vector<std::string>{
                             "verify: miss: seed pair: mc.csv:2: INVx1_ASAP7_75t_L pin Y related_pin A when \"\" "
                             "cell_fall: late - control-variate mean 5.2 (seed 11) and 4.898 (seed 12, line 3) differ "
                             "by 0.302 against 0.15 sigma 0.3"});

  // Without a late value the means themselves are named.
  past = racorr::app::check_seed_pair(load_mean(), runs_of(run_row("reference", 11, 40.8, "2", 2, "") +
                                                            run_row("pair", 12, 40.498, "2", 2, "")));
  EXPECT_EQ(past.misses, std::vector<std::string>{
                             "verify: miss: seed pair: mc.csv:2: INVx1_ASAP7_75t_L pin Y related_pin A when \"\" "
                             "cell_fall: control-variate mean (no late value) 40.8 (seed 11) and 40.498 (seed 12, line "
                             "3) differ by 0.302 against 0.15 sigma 0.3"});
}

TEST(VerifySeedPair, WorstIsPickedInEitherOrder) {
  // cell_rise differs by 0.1 of its limit 0.15 ps and fall_transition by 0.2 of 0.225 ps.
  const std::string rise = "reference,11,Y,A,,cell_rise,200,0,20,20.4,1,20.4,0.01,1,20.4,1,23\n"
                           "pair,12,Y,A,,cell_rise,200,0,20,20.5,1,20.5,0.01,1,20.4,1,23\n";
  const std::string fall = "reference,11,Y,A,,fall_transition,200,0,30,30.6,1.5,30.6,0.01,1.5,30.6,1.5,34.5\n"
                           "pair,12,Y,A,,fall_transition,200,0,30,30.6,1.7,30.6,0.01,1.7,30.6,1.5,34.5\n";
  for (const std::string& rows : {rise + fall, fall + rise}) {
    CheckResult result = racorr::app::check_seed_pair(load_mean(), runs_of(rows));
    EXPECT_EQ(result.checked, 2u);
    EXPECT_NEAR(result.worst, 0.2 / 0.225, 1e-9);
    EXPECT_EQ(result.worst_where, "INVx1_ASAP7_75t_L pin Y related_pin A when \"\" fall_transition");
  }
}

TEST(VerifySeedPair, EmptySigmaFails) {
  CheckResult result = racorr::app::check_seed_pair(load_mean(), runs_of(run_row("reference", 11, 40.8, "") +
                                                                          run_row("pair", 12, 40.8, "2")));
  EXPECT_EQ(result.misses, std::vector<std::string>{"verify: miss: seed pair: mc.csv:2: INVx1_ASAP7_75t_L pin Y "
                                                    "related_pin A when \"\" cell_fall: no control-variate sigma in the "
                                                    "reference row"});
  result = racorr::app::check_seed_pair(load_mean(), runs_of(run_row("reference", 11, 40.8, "2") +
                                                             run_row("pair", 12, 40.8, "")));
  ASSERT_EQ(result.misses.size(), 1u);
  EXPECT_NE(result.misses[0].find("no control-variate sigma in the pair row (line 3)"), std::string::npos)
      << result.misses[0];
}

TEST(VerifySeedPair, NoSpreadPassesWithANoteWhereTheMeansAgree) {
  std::string reference = run_row("reference", 11, 40, "", 0);
  CheckResult result = racorr::app::check_seed_pair(load_mean(), runs_of(reference + run_row("pair", 12, 40.00004, "", 0)));
  EXPECT_TRUE(result.misses.empty()) << result.misses.front();
  EXPECT_EQ(result.notes, std::vector<std::string>{"verify: note: mc.csv:2: INVx1_ASAP7_75t_L pin Y related_pin A when "
                                                   "\"\" cell_fall has no spread, and both control-variate means are 40"});
  result = racorr::app::check_seed_pair(load_mean(), runs_of(reference + run_row("pair", 12, 40.0002, "", 0)));
  EXPECT_EQ(result.misses, std::vector<std::string>{"verify: miss: seed pair: mc.csv:2: INVx1_ASAP7_75t_L pin Y "
                                                    "related_pin A when \"\" cell_fall: no spread, and control-variate "
                                                    "means 40 (seed 11) and 40.0002 (seed 12, line 3) differ"});
}

TEST(VerifySeedPair, ReferenceWithoutPairFails) {
  CheckResult result =
      racorr::app::check_seed_pair(load_mean(), runs_of(kReferenceRows + without(kPairRows, "pair,12,Y,A,,cell_fall,")));
  EXPECT_EQ(result.checked, 3u);
  EXPECT_EQ(result.misses, std::vector<std::string>{"verify: miss: seed pair: mc.csv:4: INVx1_ASAP7_75t_L pin Y "
                                                    "related_pin A when \"\" cell_fall: a reference row and no pair row, "
                                                    "where the file holds pair rows"});

  result = racorr::app::check_seed_pair(load_mean(), runs_of(kPairRows));
  EXPECT_EQ(result.misses.size(), 4u);
  EXPECT_NE(result.misses[0].find("mc.csv:4: INVx1_ASAP7_75t_L pin Y related_pin A when \"\" cell_fall: a pair row and no "
                                  "reference row"),
            std::string::npos)
      << result.misses[0];
}

TEST(VerifySeedPair, CornerWithoutPairIsANote) {
  CheckResult result = racorr::app::check_seed_pair(load_mean(), runs_of(kReferenceRows));
  EXPECT_EQ(result.checked, 0u);
  EXPECT_TRUE(result.misses.empty()) << result.misses.front();
  EXPECT_EQ(result.notes, std::vector<std::string>{"verify: note: " + kMeanPath + ": no seed pair at this corner"});
}

TEST(VerifySeedPair, SameSeedOrAnotherLateFails) {
  CheckResult result = racorr::app::check_seed_pair(load_mean(), runs_of(run_row("reference", 11, 40.8, "2") +
                                                                          run_row("pair", 11, 40.8, "2")));
  EXPECT_EQ(result.misses, std::vector<std::string>{"verify: miss: seed pair: mc.csv:2: INVx1_ASAP7_75t_L pin Y "
                                                    "related_pin A when \"\" cell_fall: the pair row (line 3) holds the "
                                                    "reference seed 11"});
  result = racorr::app::check_seed_pair(load_mean(), runs_of(run_row("reference", 11, 40.8, "2") +
                                                             run_row("pair", 12, 40.8, "2", 2, "46.1")));
  ASSERT_EQ(result.misses.size(), 1u);
  EXPECT_NE(result.misses[0].find("cell_fall: late 46 (seed 11) and 46.1 (seed 12, line 3) differ"), std::string::npos)
      << result.misses[0];
  result = racorr::app::check_seed_pair(load_mean(), runs_of(run_row("reference", 11, 40.8, "2") +
                                                             run_row("pair", 12, 40.8, "2", 2, "")));
  ASSERT_EQ(result.misses.size(), 1u);
  EXPECT_NE(result.misses[0].find("cell_fall: late 46 (seed 11) and empty (seed 12, line 3) differ"), std::string::npos)
      << result.misses[0];
}

TEST(VerifySeedPair, MissingOrGarbledFileFails) {
  MonteCarloFile absent = racorr::app::read_monte_carlo(kCase + "absent.mc.csv", kArc.cell);
  CheckResult result = racorr::app::check_seed_pair(load_mean(), {{kArc.cell, absent}});
  EXPECT_EQ(result.misses, std::vector<std::string>{"verify: miss: seed pair: " + kMeanPath + ": cell INVx1_ASAP7_75t_L "
                                                    "has no Monte Carlo file " + kCase + "absent.mc.csv"});
  std::istringstream text("role,seed,pin\n");
  result = racorr::app::check_seed_pair(load_mean(),
                                        {{kArc.cell, racorr::app::parse_monte_carlo(text, "mc.csv", kArc.cell)}});
  ASSERT_FALSE(result.misses.empty());
  EXPECT_EQ(result.misses[0].substr(0, 40), "verify: miss: seed pair: mc.csv:1: heade");
}

TEST(VerifySeedPair, BuildWithMeanLibrariesNeedsAPair) {
  CheckResult none = racorr::app::check_pair_present(3, {});
  EXPECT_EQ(none.misses,
            std::vector<std::string>{"verify: miss: seed pair: no seed pair in the build, which holds 3 mean libraries"});
  CheckResult one = racorr::app::check_pair_present(3, {"L/tt_0p285v_25c"});
  EXPECT_TRUE(one.misses.empty());
  EXPECT_EQ(one.summary, "L/tt_0p285v_25c");
  EXPECT_TRUE(racorr::app::check_pair_present(0, {}).misses.empty());
}

// The pair runs for every cell at each corner of --pair-corners, so a cell without pair rows at a
// corner where another cell has them fails.
TEST(VerifySeedPair, CellWithoutPairAtAPairCornerFails) {
  LibraryView mean = load_mean();
  mean.cells.push_back("NAND2xp5_ASAP7_75t_L");
  std::map<std::string, MonteCarloFile> runs = runs_of(kReferenceRows + kPairRows);
  std::istringstream other(kMonteCarloHeader + "reference,11,Y,A,,cell_rise,200,0,20,20.45,1.03,20.4,0.01,1,20.4,1,23\n");
  runs["NAND2xp5_ASAP7_75t_L"] = racorr::app::parse_monte_carlo(other, "nand.csv", "NAND2xp5_ASAP7_75t_L");
  EXPECT_FALSE(racorr::app::check_seed_pair(mean, runs).misses.empty());
}

// Every mean check point runs a first 25 samples and at most 200, so a row outside that range
// fails even where its standard error is small.
TEST(VerifyMeanPoints, CountJustOutsideTheRangeFails) {
  for (size_t samples : {24, 201}) {
    std::string rows =
        check_rows_without("cell_rise", {"mid_reference"}) + check_row("cell_rise", "mid_reference", 10, 1, 20.4, 0.01, samples);
    CheckResult result = racorr::app::check_mean_points(load_mean(), checks_of(rows), nullptr);
    ASSERT_EQ(result.misses.size(), 1u) << samples;
    EXPECT_PRED_FORMAT2(testing::IsSubstring, "outside the 25 to 200", result.misses.front());
  }
  std::string rows =
      check_rows_without("cell_rise", {"mid_reference"}) + check_row("cell_rise", "mid_reference", 10, 1, 20.4, 0.01, 25);
  EXPECT_TRUE(racorr::app::check_mean_points(load_mean(), checks_of(rows), nullptr).misses.empty());
}

// MEAN PLAY-BACK

TEST(VerifyMeanPlayback, CaseRowsPass) {
  CheckResult result = racorr::app::check_mean_playback(load_mean(), playbacks_of(playback_rows()), nullptr);
  EXPECT_TRUE(result.misses.empty()) << result.misses.front();
  EXPECT_EQ(result.checked, 12u);
  EXPECT_NEAR(result.worst, 0.01 / 1.01 / 0.05, 0.02);
}

// The bound is 5 % of the model mean where that is above 2 ps: 1.0526 of the written mean is
// 0.999 of the bound and 1.0530 is 1.0007.
TEST(VerifyMeanPlayback, JustInsideAndJustPastFivePercent) {
  EXPECT_TRUE(racorr::app::check_mean_playback(load_mean(), playbacks_of(playback_rows(1.0526)), nullptr).misses.empty());
  CheckResult past = racorr::app::check_mean_playback(load_mean(), playbacks_of(playback_rows(1.0530)), nullptr);
  EXPECT_FALSE(past.misses.empty());
  EXPECT_GT(past.worst, 1.0);
}

TEST(VerifyMeanPlayback, WorstIsPickedInEitherOrder) {
  std::string low = "Y,A,,cell_rise,offgrid_inner,7.5,0.75,10,", high = "Y,A,,cell_fall,offgrid_last,15,1.5,10,";
  LibraryView mean = load_mean();
  double rise = mean.groups.at(kArc).tables.at("cell_rise").at(7.5, 0.75);
  double fall = mean.groups.at(kArc).tables.at("cell_fall").at(15, 1.5);
  std::string first = low + number_text(1.01 * rise) + "\n", second = high + number_text(1.03 * fall) + "\n";
  for (const std::string& rows : {first + second, second + first}) {
    CheckResult result = racorr::app::check_mean_playback(mean, playbacks_of(rows), nullptr);
    EXPECT_EQ(result.worst_where.find("cell_fall offgrid_last") != std::string::npos, true) << result.worst_where;
  }
}

TEST(VerifyMeanPlayback, MissingRowOrFileAndGarbledLinesFail) {
  std::string rows = without(playback_rows(), "Y,A,,cell_rise,offgrid_inner,");
  CheckResult missing = racorr::app::check_mean_playback(load_mean(), playbacks_of(rows), nullptr);
  ASSERT_EQ(missing.misses.size(), 1u);
  EXPECT_PRED_FORMAT2(testing::IsSubstring, "cell_rise: no row for offgrid_inner", missing.misses.front());
  std::map<std::string, racorr::app::MeanPlaybackFile> none;
  EXPECT_FALSE(racorr::app::check_mean_playback(load_mean(), none, nullptr).misses.empty());
  racorr::app::MeanPlaybackFile absent = racorr::app::read_mean_playback(kCase + "absent.meanplayback.csv", kArc.cell);
  EXPECT_FALSE(absent.found);
  for (const std::string line : {"Y,A,,cell_rise,unseen1,7.5,0.75,10,10\n", "Y,A,,cell_rise,mid_last,7.5,x,10,10\n",
                                  "Y,A,,cell_rise,mid_last,7.5,0.75,10\n"}) {
    auto files = playbacks_of(playback_rows() + line);
    EXPECT_FALSE(files.begin()->second.problems.empty()) << line;
    EXPECT_FALSE(racorr::app::check_mean_playback(load_mean(), files, nullptr).misses.empty()) << line;
  }
  std::istringstream bad_header("pin,related_pin,when,table,point,slew,load,typical\n");
  EXPECT_FALSE(racorr::app::parse_mean_playback(bad_header, "bad.csv", kArc.cell).problems.empty());
}

// TOOLS

TEST(VerifyTools, OpenstaReadsTheCaseLibrary) {
  std::string folder = temp_folder("verify_sta");
  CheckResult result = racorr::app::check_opensta(kLibraries + "late/tt_0p70v_25c.lib", folder);
  EXPECT_TRUE(result.misses.empty()) << result.misses.front();
  EXPECT_EQ(result.summary, "read with no warning");
  fs::remove_all(folder);
}

TEST(VerifyTools, OpenstaReadsTheMeanCaseLibrary) {
  std::string folder = temp_folder("verify_sta_mean");
  std::string library = folder + "/tt_0p70v_25c.lib";
  std::ofstream(library) << mean_text();
  CheckResult result = racorr::app::check_opensta(library, folder);
  EXPECT_TRUE(result.misses.empty()) << result.misses.front();
  EXPECT_EQ(result.summary, "read with no warning");
  fs::remove_all(folder);
}

TEST(VerifyTools, OpenstaGarbledLibraryFails) {
  std::string folder = temp_folder("verify_sta");
  std::string library = RACORR_SOURCE_DIR "/tests/cases/liberty/garbled.lib";
  CheckResult result = racorr::app::check_opensta(library, folder);
  ASSERT_FALSE(result.misses.empty());
  EXPECT_TRUE(begins(result.misses[0], "verify: miss: opensta: " + library + ": ")) << result.misses[0];
  fs::remove_all(folder);
}

TEST(VerifyTools, YosysMapsTheSample) {
  std::string folder = temp_folder("verify_yosys");
  CheckResult result = racorr::app::check_yosys(RACORR_SOURCE_DIR "/tests/cases/yosys/small_adder.v",
                                                RACORR_SOURCE_DIR "/doc/samples/R/typical/tt_0p70v_25c.lib", folder);
  EXPECT_TRUE(result.misses.empty()) << result.misses.front();
  EXPECT_NE(result.summary.find(" cells, area "), std::string::npos) << result.summary;
  EXPECT_NE(result.summary.find("NAND2xp5_ASAP7_75t_R "), std::string::npos) << result.summary;
  fs::remove_all(folder);
}

TEST(VerifyTools, YosysFailsOnALibraryOfOneCell) {
  std::string folder = temp_folder("verify_yosys");
  CheckResult result = racorr::app::check_yosys(RACORR_SOURCE_DIR "/tests/cases/yosys/small_adder.v",
                                                kLibraries + "late/tt_0p70v_25c.lib", folder);
  ASSERT_FALSE(result.misses.empty());
  EXPECT_TRUE(begins(result.misses.back(), "verify: miss: yosys: ")) << result.misses.back();
  fs::remove_all(folder);
}

TEST(VerifyTools, ToolsOffThePathFail) {
  std::string folder = temp_folder("verify_path");
  std::string saved = getenv("PATH") ? getenv("PATH") : "";
  setenv("PATH", folder.c_str(), 1);
  CheckResult sta = racorr::app::check_opensta(kLibraries + "late/tt_0p70v_25c.lib", folder);
  CheckResult yosys = racorr::app::check_yosys(RACORR_SOURCE_DIR "/tests/cases/yosys/small_adder.v",
                                               kLibraries + "late/tt_0p70v_25c.lib", folder);
  setenv("PATH", saved.c_str(), 1);
  EXPECT_EQ(sta.misses, std::vector<std::string>{"verify: miss: opensta: sta is not on PATH"});
  EXPECT_EQ(yosys.misses, std::vector<std::string>{"verify: miss: yosys: yosys is not on PATH"});
  fs::remove_all(folder);
}

// OPTIONS

TEST(VerifyCommandLine, DefaultsAndFlags) {
  VerifyOptions options = racorr::app::parse_verify_options({"--build", "elsewhere", "--no-tools"});
  EXPECT_EQ(options.build, "elsewhere");
  EXPECT_FALSE(options.tools);
  EXPECT_EQ(options.design, RACORR_SOURCE_DIR "/tests/cases/yosys/small_adder.v");
  EXPECT_EQ(options.pending, RACORR_SOURCE_DIR "/signoff/pending");
  EXPECT_EQ(racorr::app::parse_verify_options({"--no-tools", "--pending", "other/pending"}).pending, "other/pending");
  EXPECT_TRUE(racorr::app::parse_verify_options({"--help"}).help);
}

TEST(VerifyCommandLine, BadOptionsAreNamed) {
  EXPECT_NE(message_of<OptionError>([] { racorr::app::parse_verify_options({"--bild", "x"}); }).find("bild"),
            std::string::npos);
  EXPECT_NE(message_of<OptionError>([] { racorr::app::parse_verify_options({"--build"}); }).find("build"),
            std::string::npos);
  EXPECT_EQ(message_of<OptionError>([] { racorr::app::parse_verify_options({"--design", "absent.v"}); }),
            "--design: absent.v does not exist");
  EXPECT_EQ(message_of<OptionError>([] { racorr::app::parse_verify_options({"--no-tools", "--pending", ""}); }),
            "--pending: no file given");
  EXPECT_NE(message_of<OptionError>([] { racorr::app::parse_verify_options({"stray"}); }), "(no throw)");
}

// The test binary has no share/racorr beside it, so the default comes from the source tree.
TEST(VerifyCommandLine, DefaultDesignComesFromTheSourceTreeInAnotherFolder) {
  ASSERT_FALSE(fs::exists(racorr::app::default_design().installed))
      << "a design is installed beside the test binary, so the source tree cannot be checked";
  std::string folder = temp_folder("verify_design");
  std::string design = RACORR_SOURCE_DIR "/tests/cases/yosys/small_adder.v";
  {
    racorr::support::WorkingFolder guard(folder);
    EXPECT_EQ(racorr::app::parse_verify_options({}).design, design);
    EXPECT_PRED_FORMAT2(testing::IsSubstring, "(=" + design + ")",
                        racorr::app::parse_verify_options({"--help"}).help_text);
  }
  fs::remove_all(folder);
}

TEST(VerifyCommandLine, GivenDesignIsKeptAsGiven) {
  std::string folder = temp_folder("verify_given_design");
  fs::create_directories(folder + "/rtl");
  std::ofstream(folder + "/rtl/top.v") << "module top; endmodule\n";
  {
    racorr::support::WorkingFolder guard(folder);
    EXPECT_EQ(racorr::app::parse_verify_options({"--design", "rtl/top.v"}).design, "rtl/top.v");
    EXPECT_EQ(message_of<OptionError>([] { racorr::app::parse_verify_options({"--design", "small_adder.v"}); }),
              "--design: small_adder.v does not exist");
  }
  fs::remove_all(folder);
}

// WHOLE RUN

TEST(Verify, CaseBuildPasses) {
  std::string build = copy_case("pass");
  Outcome outcome = run_checks(build);
  EXPECT_EQ(outcome.status, 0) << outcome.output;
  EXPECT_NE(outcome.output.find("ordering: " + build + "/lib/L/early/tt_0p70v_25c.lib: 36 entries, 0 misses"),
            std::string::npos)
      << outcome.output;
  EXPECT_NE(outcome.output.find("reference entry: " + build + "/lib/L/late/tt_0p70v_25c.lib: 4 tables, 0 misses"),
            std::string::npos);
  EXPECT_NE(outcome.output.find("play-back: " + build + "/lib/L/late/tt_0p70v_25c.lib: 12 rows, worst "),
            std::string::npos);
  EXPECT_NE(outcome.output.find("left out: " + build + "/lib/L/early/tt_0p70v_25c.lib: 0 groups left out, 0 not listed\n"),
            std::string::npos);
  EXPECT_NE(outcome.output.find("grid point: " + build + "/lib/L/late/tt_0p70v_25c.lib: 36 points, worst "),
            std::string::npos);
  EXPECT_NE(outcome.output.find(" of print precision at INVx1_ASAP7_75t_L pin Y related_pin A when \"\" "),
            std::string::npos);
  EXPECT_NE(outcome.output.find("opensta: skipped (--no-tools)"), std::string::npos);
  EXPECT_NE(outcome.output.find("yosys: skipped (--no-tools)"), std::string::npos);
  EXPECT_TRUE(begins(outcome.output.substr(outcome.output.rfind("racorr verify:")), "racorr verify: pass (2 libraries)"));
  std::string report = text_of(build + "/report/verify.md");
  EXPECT_NE(report.find("## Play-back"), std::string::npos);
  EXPECT_NE(report.find("## Left out"), std::string::npos);
  EXPECT_NE(report.find("## Grid points"), std::string::npos);
  EXPECT_NE(report.find("--pending " + kPending), std::string::npos);
  EXPECT_NE(report.find("racorr verify: pass (2 libraries)"), std::string::npos);
  fs::remove_all(build);
}

TEST(Verify, ExchangedLibrariesFail) {
  std::string build = copy_case("exchanged");
  fs::rename(build + "/lib/L/early/tt_0p70v_25c.lib", build + "/lib/L/early/held.lib");
  fs::rename(build + "/lib/L/late/tt_0p70v_25c.lib", build + "/lib/L/early/tt_0p70v_25c.lib");
  fs::rename(build + "/lib/L/early/held.lib", build + "/lib/L/late/tt_0p70v_25c.lib");
  Outcome outcome = run_checks(build);
  EXPECT_EQ(outcome.status, 1);
  // 36 ordering, 4 reference, 11 play-back and 36 grid point misses in each library. The
  // rise_transition row at offgrid_inner stays within 2 ps of the other view (0.93 of the bound in
  // the early library and 0.92 in the late one).
  EXPECT_NE(outcome.output.find("ordering: " + build + "/lib/L/early/tt_0p70v_25c.lib: 36 entries, 36 misses"),
            std::string::npos)
      << outcome.output;
  EXPECT_NE(outcome.output.find("play-back: " + build + "/lib/L/early/tt_0p70v_25c.lib: 12 rows, worst "),
            std::string::npos);
  EXPECT_NE(outcome.output.find("grid point: " + build + "/lib/L/early/tt_0p70v_25c.lib: 36 points, worst "),
            std::string::npos);
  EXPECT_NE(outcome.output.find("racorr verify: 174 misses"), std::string::npos) << outcome.output;
  EXPECT_NE(outcome.output.find("verify: miss: reference entry: " + build + "/lib/L/early/tt_0p70v_25c.lib"),
            std::string::npos);
  fs::remove_all(build);
}

TEST(Verify, MissingLibraryFails) {
  std::string build = copy_case("missing");
  fs::remove(build + "/lib/L/late/tt_0p70v_25c.lib");
  Outcome outcome = run_checks(build);
  EXPECT_EQ(outcome.status, 1);
  EXPECT_NE(outcome.output.find("verify: miss: library: " + build + "/lib/L/early/tt_0p70v_25c.lib: no late library " +
                                build + "/lib/L/late/tt_0p70v_25c.lib"),
            std::string::npos)
      << outcome.output;
  EXPECT_NE(outcome.output.find("racorr verify: 1 miss\n"), std::string::npos) << outcome.output;
  fs::remove_all(build);
}

TEST(Verify, EarlyWithoutItsTypicalFails) {
  std::string build = copy_case("typical");
  fs::remove(build + "/lib/L/typical/tt_0p70v_25c.lib");
  Outcome outcome = run_checks(build);
  EXPECT_EQ(outcome.status, 1);
  EXPECT_NE(outcome.output.find("verify: miss: ordering: " + build + "/lib/L/early/tt_0p70v_25c.lib: no typical library"),
            std::string::npos)
      << outcome.output;
  // Ordering, left out and reference entry each miss in both libraries.
  EXPECT_NE(outcome.output.find("racorr verify: 6 misses"), std::string::npos) << outcome.output;
  fs::remove_all(build);
}

TEST(Verify, MissingPlaybackFileFails) {
  std::string build = copy_case("playback");
  fs::remove(build + "/model/L/tt_0p70v_25c/INVx1_ASAP7_75t_L.playback.csv");
  Outcome outcome = run_checks(build);
  EXPECT_EQ(outcome.status, 1);
  EXPECT_NE(outcome.output.find("cell INVx1_ASAP7_75t_L has no play-back file"), std::string::npos) << outcome.output;
  EXPECT_NE(outcome.output.find("racorr verify: 2 misses"), std::string::npos) << outcome.output;
  fs::remove_all(build);
}

TEST(Verify, GarbledRowFails) {
  std::string build = copy_case("garbled_row");
  fs::copy_file(kCase + "garbled.playback.csv", build + "/model/L/tt_0p70v_25c/INVx1_ASAP7_75t_L.playback.csv",
                fs::copy_options::overwrite_existing);
  Outcome outcome = run_checks(build);
  EXPECT_EQ(outcome.status, 1);
  EXPECT_NE(outcome.output.find("INVx1_ASAP7_75t_L.playback.csv:10: minus3 '50.9x04' is not a finite number"),
            std::string::npos)
      << outcome.output;
  fs::remove_all(build);
}

TEST(Verify, GarbledLibraryFails) {
  std::string build = copy_case("garbled_library");
  fs::copy_file(RACORR_SOURCE_DIR "/tests/cases/liberty/garbled.lib", build + "/lib/L/late/tt_0p70v_25c.lib",
                fs::copy_options::overwrite_existing);
  Outcome outcome = run_checks(build);
  EXPECT_EQ(outcome.status, 1);
  EXPECT_NE(outcome.output.find("verify: miss: library: " + build + "/lib/L/late/tt_0p70v_25c.lib:"), std::string::npos)
      << outcome.output;
  fs::remove_all(build);
}

TEST(Verify, NoLibraryIsAnError) {
  std::string build = temp_folder("verify_empty");
  VerifyOptions options;
  options.build = build;
  options.tools = false;
  std::ostringstream output;
  std::string message = message_of<VerifyError>([&] { racorr::app::verify(options, output); });
  EXPECT_NE(message.find("no early, late or mean library under " + build + "/lib"), std::string::npos) << message;
  fs::remove_all(build);
}

// The case build with the timing group taken out of the late library.
std::string case_without_late_group(const std::string& name) {
  std::string build = copy_case(name);
  std::string path = build + "/lib/L/late/tt_0p70v_25c.lib";
  std::string text = text_of(path);
  size_t begin = text.find("      timing () {");
  size_t end = text.find("\n      }\n", begin);
  text.erase(begin, end + 9 - begin);
  std::ofstream(path) << text;
  return build;
}

TEST(Verify, LeftOutGroupListedPasses) {
  std::string build = case_without_late_group("listed");
  Outcome outcome = run_checks(build);
  EXPECT_EQ(outcome.status, 0) << outcome.output;
  std::string late = build + "/lib/L/late/tt_0p70v_25c.lib";
  EXPECT_NE(outcome.output.find("left out: " + late + ": 1 group left out, 0 not listed\n"), std::string::npos)
      << outcome.output;
  EXPECT_NE(outcome.output.find("verify: note: " + late + ": INVx1_ASAP7_75t_L pin Y related_pin A when \"\" of the "
                                "typical library is left out"),
            std::string::npos);
  EXPECT_NE(outcome.output.find("grid point: " + late + ": 0 points, 0 misses"), std::string::npos);
  fs::remove_all(build);
}

TEST(Verify, LeftOutGroupNotListedFails) {
  std::string build = case_without_late_group("unlisted");
  std::string pending = build + "/pending";
  std::ofstream(pending) << "# nothing is listed\n";
  Outcome outcome = run_checks(build, pending);
  EXPECT_EQ(outcome.status, 1);
  std::string late = build + "/lib/L/late/tt_0p70v_25c.lib";
  EXPECT_NE(outcome.output.find("left out: " + late + ": 1 group left out, 1 not listed\n"), std::string::npos)
      << outcome.output;
  EXPECT_NE(outcome.output.find("verify: miss: left out: " + late + ": INVx1_ASAP7_75t_L pin Y related_pin A when \"\" "
                                "is not on " + pending + " (key project:views:INVx1_ASAP7_75t_L/tt_0p70v_25c)"),
            std::string::npos);
  EXPECT_NE(outcome.output.find("racorr verify: 1 miss\n"), std::string::npos) << outcome.output;
  fs::remove_all(build);
}

TEST(Verify, UnreadablePendingFileFails) {
  std::string build = copy_case("no_pending");
  Outcome outcome = run_checks(build, build + "/absent");
  EXPECT_EQ(outcome.status, 1);
  EXPECT_NE(outcome.output.find("verify: miss: left out: cannot read the pending list " + build + "/absent"),
            std::string::npos)
      << outcome.output;
  EXPECT_NE(outcome.output.find("racorr verify: 1 miss\n"), std::string::npos) << outcome.output;
  EXPECT_NE(text_of(build + "/report/verify.md").find("cannot read the pending list"), std::string::npos);
  fs::remove_all(build);
}

TEST(Verify, MissingModelFileFails) {
  std::string build = copy_case("model");
  fs::remove(build + "/model/L/tt_0p70v_25c/INVx1_ASAP7_75t_L.csv");
  Outcome outcome = run_checks(build);
  EXPECT_EQ(outcome.status, 1);
  EXPECT_NE(outcome.output.find("verify: miss: grid point: " + build + "/lib/L/late/tt_0p70v_25c.lib: cell "
                                "INVx1_ASAP7_75t_L has no model file " + build +
                                "/model/L/tt_0p70v_25c/INVx1_ASAP7_75t_L.csv"),
            std::string::npos)
      << outcome.output;
  EXPECT_NE(outcome.output.find("racorr verify: 2 misses"), std::string::npos) << outcome.output;
  fs::remove_all(build);
}

TEST(Verify, GarbledModelLineFails) {
  std::string build = copy_case("garbled_model");
  fs::copy_file(kCase + "garbled.csv", build + "/model/L/tt_0p70v_25c/INVx1_ASAP7_75t_L.csv",
                fs::copy_options::overwrite_existing);
  Outcome outcome = run_checks(build);
  EXPECT_EQ(outcome.status, 1);
  EXPECT_NE(outcome.output.find("INVx1_ASAP7_75t_L.csv:877: point plus3 '98.7x5' is not a finite number"),
            std::string::npos)
      << outcome.output;
  // The garbled row and the point it leaves without plus3, in each library
  EXPECT_NE(outcome.output.find("racorr verify: 4 misses"), std::string::npos) << outcome.output;
  EXPECT_NE(text_of(build + "/report/verify.md").find("## Grid points"), std::string::npos);
  fs::remove_all(build);
}

TEST(Verify, MissingModelRowFails) {
  std::string build = copy_case("model_row");
  std::string path = build + "/model/L/tt_0p70v_25c/INVx1_ASAP7_75t_L.csv";
  std::string text = text_of(path);
  const std::string row = "point,Y,A,,rise_transition,10,2,minus3,13.5\n";
  ASSERT_NE(text.find(row), std::string::npos);
  text.erase(text.find(row), row.size());
  std::ofstream(path) << text;
  Outcome outcome = run_checks(build);
  EXPECT_EQ(outcome.status, 1);
  for (const std::string view : {"early", "late"})
    EXPECT_NE(outcome.output.find("grid point: " + build + "/lib/L/" + view + "/tt_0p70v_25c.lib: 35 points, worst "),
              std::string::npos)
        << outcome.output;
  EXPECT_NE(outcome.output.find("verify: miss: grid point: " + path + ":"), std::string::npos);
  EXPECT_NE(outcome.output.find("rise_transition at slew 10, load 2: no point minus3\n"), std::string::npos);
  EXPECT_NE(outcome.output.find("racorr verify: 2 misses"), std::string::npos) << outcome.output;
  fs::remove_all(build);
}

// WHOLE RUN WITH THE MEAN VIEW

// A copy of the good case with the mean case library, its Monte Carlo file with a seed pair, the
// tail file of the pair seed and its mean check and mean play-back files.
std::string copy_mean_case(const std::string& name) {
  std::string build = copy_case(name);
  fs::create_directories(build + "/lib/L/mean");
  std::ofstream(build + "/lib/L/mean/tt_0p70v_25c.lib") << mean_text();
  std::string model = build + "/model/L/tt_0p70v_25c/INVx1_ASAP7_75t_L";
  std::ofstream(model + ".mc.csv") << kMonteCarloHeader << kReferenceRows << kPairRows;
  std::ofstream(model + ".tail.csv") << kTailHeader << kTailRows;
  std::ofstream(model + ".meancheck.csv") << kMeanCheckHeader << check_rows();
  std::ofstream(model + ".meanplayback.csv") << kMeanPlaybackHeader << playback_rows();
  return build;
}

TEST(Verify, MeanBuildPasses) {
  std::string build = copy_mean_case("mean");
  Outcome outcome = run_checks(build);
  EXPECT_EQ(outcome.status, 0) << outcome.output;
  std::string mean = build + "/lib/L/mean/tt_0p70v_25c.lib";
  std::string arc = "INVx1_ASAP7_75t_L pin Y related_pin A when \"\" ";
  for (const std::string& line : std::vector<std::string>{
           "libraries: 2 early and late libraries and 1 mean library under " + build + "/lib\n",
        "mean ordering: " + mean + ": 36 entries, 0 misses\n",
        "left out: " + mean + ": 0 groups left out, 0 not listed\n",
        "mean check: " + mean + ": 12 rows, worst 0.198 of the bound at " + arc, ", samples 25 to 200, 0 misses\n",
        "failed samples: " + mean + ": 16 rows, worst 1 of 1 in 200 at " + arc + "cell_fall reference, 0 misses\n",
        "seed pair: " + mean + ": 4 tables, worst 0.667 of 0.15 sigma at " + arc + "cell_fall, 0 misses\n",
        "tail: " + mean + ": 4 tables, worst 0.667 of 0.15 sigma at " + arc +
            "cell_fall (late), least effective count 38.7, 0 misses\n",
        "seed pair: build: corners with a pair: L/tt_0p70v_25c, 0 misses\n", "racorr verify: pass (3 libraries)"})
    EXPECT_NE(outcome.output.find(line), std::string::npos) << line << "\n" << outcome.output;
  EXPECT_EQ(outcome.output.find("\nplay-back: " + mean), std::string::npos);
  EXPECT_NE(outcome.output.find("mean play-back: " + mean + ": 12 rows"), std::string::npos) << outcome.output;

  std::string report = text_of(build + "/report/verify.md");
  for (const std::string& text : std::vector<std::string>{
           "## Mean ordering", "| " + mean + " | 36 | 0 |", "## Mean check points", "| 25 to 200 | 0 |", "## Failed samples",
        "## Seed pair\n\nCorners with a seed pair: L/tt_0p70v_25c.", "| " + mean + " | 4 | 0.667 |", "## Tail",
        "| 38.7 | 0 |"})
    EXPECT_NE(report.find(text), std::string::npos) << text << "\n" << report;
  EXPECT_EQ(report.find("No mean library"), std::string::npos);
  fs::remove_all(build);
}

TEST(Verify, MeanWithoutItsTypicalFails) {
  std::string build = copy_mean_case("mean_typical");
  fs::remove(build + "/lib/L/typical/tt_0p70v_25c.lib");
  Outcome outcome = run_checks(build);
  EXPECT_EQ(outcome.status, 1);
  EXPECT_NE(outcome.output.find("verify: miss: mean ordering: " + build + "/lib/L/mean/tt_0p70v_25c.lib: no typical "
                                "library read from " + build + "/lib/L/typical/tt_0p70v_25c.lib"),
            std::string::npos)
      << outcome.output;
  // Six in the early and late libraries (Verify.EarlyWithoutItsTypicalFails), and ordering and left
  // out in the mean library
  EXPECT_NE(outcome.output.find("racorr verify: 8 misses"), std::string::npos) << outcome.output;
  fs::remove_all(build);
}

TEST(Verify, MeanOnlyBuildPassesWithNotes) {
  std::string build = copy_mean_case("mean_only");
  fs::remove_all(build + "/lib/L/early");
  fs::remove_all(build + "/lib/L/late");
  Outcome outcome = run_checks(build);
  EXPECT_EQ(outcome.status, 0) << outcome.output;
  EXPECT_NE(outcome.output.find("verify: note: " + build + "/lib/L/mean/tt_0p70v_25c.lib: no late library read from " +
                                build + "/lib/L/late/tt_0p70v_25c.lib, so the mean entries are not bounded above"),
            std::string::npos)
      << outcome.output;
  EXPECT_NE(outcome.output.find("mean ordering: " + build + "/lib/L/mean/tt_0p70v_25c.lib: 0 entries, 0 misses"),
            std::string::npos);
  EXPECT_NE(outcome.output.find("racorr verify: pass (1 library)"), std::string::npos) << outcome.output;
  fs::remove_all(build);
}

TEST(Verify, MeanWithoutSeedPairFails) {
  std::string build = copy_mean_case("mean_pair");
  std::ofstream(build + "/model/L/tt_0p70v_25c/INVx1_ASAP7_75t_L.mc.csv") << kMonteCarloHeader << kReferenceRows;
  Outcome outcome = run_checks(build);
  EXPECT_EQ(outcome.status, 1);
  EXPECT_NE(outcome.output.find("verify: note: " + build + "/lib/L/mean/tt_0p70v_25c.lib: no seed pair at this corner"),
            std::string::npos)
      << outcome.output;
  EXPECT_NE(outcome.output.find("verify: miss: seed pair: no seed pair in the build, which holds 1 mean library\n"),
            std::string::npos);
  EXPECT_NE(outcome.output.find("verify: miss: tail: " + build + "/lib/L/mean/tt_0p70v_25c.lib: cell INVx1_ASAP7_75t_L "
                                "has tables in " + build + "/lib/L/late/tt_0p70v_25c.lib and " + build +
                                "/lib/L/early/tt_0p70v_25c.lib and no pair row in"),
            std::string::npos)
      << outcome.output;
  EXPECT_NE(outcome.output.find("racorr verify: 2 misses\n"), std::string::npos) << outcome.output;
  std::string report = text_of(build + "/report/verify.md");
  EXPECT_NE(report.find("Corners with a seed pair: none."), std::string::npos) << report;
  EXPECT_NE(report.find("- verify: miss: seed pair: no seed pair in the build"), std::string::npos) << report;
  fs::remove_all(build);
}

TEST(Verify, MissingTailFileFails) {
  std::string build = copy_mean_case("tail_file");
  std::string model = build + "/model/L/tt_0p70v_25c/INVx1_ASAP7_75t_L";
  fs::remove(model + ".tail.csv");
  Outcome outcome = run_checks(build);
  EXPECT_EQ(outcome.status, 1);
  EXPECT_NE(outcome.output.find("verify: miss: tail: " + build + "/lib/L/mean/tt_0p70v_25c.lib: cell INVx1_ASAP7_75t_L "
                                "has pair rows in " + model + ".mc.csv and no tail file " + model + ".tail.csv\n"),
            std::string::npos)
      << outcome.output;
  EXPECT_NE(outcome.output.find("racorr verify: 1 miss\n"), std::string::npos) << outcome.output;
  EXPECT_NE(text_of(build + "/report/verify.md").find("- verify: miss: tail: "), std::string::npos);
  fs::remove_all(build);
}

TEST(Verify, TailPastFifteenPercentFails) {
  // An upper point of 25.09 puts upper - pair cv_mean at 2.55 against late - mean 2.86, 0.31 apart
  // where 0.15 sigma is 0.3.
  std::string build = copy_mean_case("tail_past");
  std::string path = build + "/model/L/tt_0p70v_25c/INVx1_ASAP7_75t_L.tail.csv";
  std::string text = text_of(path);
  text.replace(text.find(",upper,100,0,49.1,25.2"), 22, ",upper,100,0,49.1,25.09");
  std::ofstream(path) << text;
  Outcome outcome = run_checks(build);
  EXPECT_EQ(outcome.status, 1);
  EXPECT_NE(outcome.output.find("verify: miss: tail: " + path + ":7: INVx1_ASAP7_75t_L pin Y related_pin A when \"\" "
                                "cell_fall upper: late - mean 2.86 and upper - pair control-variate mean 2.55 differ by "
                                "0.31 against 0.15 sigma 0.3\n"),
            std::string::npos)
      << outcome.output;
  EXPECT_NE(outcome.output.find("racorr verify: 1 miss\n"), std::string::npos) << outcome.output;
  fs::remove_all(build);
}

TEST(Verify, MissingMeanCheckFileFails) {
  std::string build = copy_mean_case("mean_check");
  std::string path = build + "/model/L/tt_0p70v_25c/INVx1_ASAP7_75t_L.meancheck.csv";
  fs::remove(path);
  Outcome outcome = run_checks(build);
  EXPECT_EQ(outcome.status, 1);
  EXPECT_NE(outcome.output.find("verify: miss: mean check: " + build + "/lib/L/mean/tt_0p70v_25c.lib: cell "
                                "INVx1_ASAP7_75t_L has no mean check file " + path),
            std::string::npos)
      << outcome.output;
  EXPECT_NE(outcome.output.find("racorr verify: 2 misses"), std::string::npos) << outcome.output;  // and failed samples
  fs::remove_all(build);
}

TEST(Verify, GarbledMonteCarloLineFails) {
  std::string build = copy_mean_case("mean_garbled");
  std::string path = build + "/model/L/tt_0p70v_25c/INVx1_ASAP7_75t_L.mc.csv";
  std::string text = text_of(path);
  text.replace(text.find("cell_fall,200,1,"), 16, "cell_fall,200,x,");
  std::ofstream(path) << text;
  Outcome outcome = run_checks(build);
  EXPECT_EQ(outcome.status, 1);
  EXPECT_NE(outcome.output.find("verify: miss: failed samples: " + path + ":4: failed 'x' is not a count"),
            std::string::npos)
      << outcome.output;
  EXPECT_NE(outcome.output.find("verify: miss: seed pair: " + path + ":4: failed 'x' is not a count"), std::string::npos);
  // Each check also misses the cell_fall reference row: no failed count, and a pair row without it.
  EXPECT_NE(outcome.output.find("racorr verify: 4 misses"), std::string::npos) << outcome.output;
  fs::remove_all(build);
}

TEST(Verify, MeanGroupLeftOutNotListedFails) {
  std::string build = copy_mean_case("mean_unlisted");
  std::string path = build + "/lib/L/mean/tt_0p70v_25c.lib";
  std::string text = text_of(path);
  size_t begin = text.find("      timing () {");
  size_t end = text.find("\n      }\n", begin);
  text.erase(begin, end + 9 - begin);
  std::ofstream(path) << text;
  std::string pending = build + "/pending";
  std::ofstream(pending) << "# nothing is listed\n";
  Outcome outcome = run_checks(build, pending);
  EXPECT_EQ(outcome.status, 1);
  EXPECT_NE(outcome.output.find("verify: miss: left out: " + path + ": INVx1_ASAP7_75t_L pin Y related_pin A when \"\" "
                                "is not on " + pending),
            std::string::npos)
      << outcome.output;
  EXPECT_NE(outcome.output.find("so its mean check rows are not judged there"), std::string::npos);
  EXPECT_NE(outcome.output.find("racorr verify: 1 miss\n"), std::string::npos) << outcome.output;
  fs::remove_all(build);
}

TEST(Verify, ToolsReadTheMeanLibrary) {
  std::string build = copy_mean_case("mean_tools");
  VerifyOptions options;
  options.build = build;
  options.pending = kPending;
  options.design = RACORR_SOURCE_DIR "/tests/cases/yosys/small_adder.v";
  std::ostringstream output;
  // Yosys cannot map the adder with a library of one inverter (VerifyTools.YosysFailsOnALibraryOfOneCell).
  EXPECT_EQ(racorr::app::verify(options, output), 1);
  std::string mean = build + "/lib/L/mean/tt_0p70v_25c.lib";
  EXPECT_NE(output.str().find("opensta: " + mean + ": read with no warning, 0 misses\n"), std::string::npos)
      << output.str();
  EXPECT_NE(output.str().find("verify: miss: yosys: " + mean + ": "), std::string::npos) << output.str();
  std::string report = text_of(build + "/report/verify.md");
  EXPECT_NE(report.find("| " + mean + " | read with no warning | 0 |"), std::string::npos) << report;
  fs::remove_all(build);
}

// AGED VIEWS

namespace {

// The mean case again as the aged views of the same flavour and corner, beside the fresh ones.
std::string copy_aged_case(const std::string& name) {
  std::string build = copy_mean_case(name);
  for (const char* view : {"typical", "early", "late", "mean"})
    fs::copy(build + "/lib/L/" + view, build + "/lib/L/aged_" + view, fs::copy_options::recursive);
  fs::create_directories(build + "/model/L/aged");
  fs::copy(build + "/model/L/tt_0p70v_25c", build + "/model/L/aged/tt_0p70v_25c", fs::copy_options::recursive);
  return build;
}

}  // namespace

TEST(VerifyAged, PathsAndKeysCarryTheAgedPrefix) {
  EXPECT_EQ(racorr::app::typical_path("build/lib/L/aged_late/tt_0p285v_25c.lib"),
            "build/lib/L/aged_typical/tt_0p285v_25c.lib");
  EXPECT_EQ(racorr::app::view_path("build/lib/L/aged_mean/tt_0p285v_25c.lib", "early"),
            "build/lib/L/aged_early/tt_0p285v_25c.lib");
  EXPECT_EQ(racorr::app::view_path("build/lib/L/mean/tt_0p285v_25c.lib", "early"), "build/lib/L/early/tt_0p285v_25c.lib");
}

TEST(VerifyAged, AgedBuildPasses) {
  std::string build = copy_aged_case("aged");
  Outcome outcome = run_checks(build);
  EXPECT_EQ(outcome.status, 0) << outcome.output;
  std::string late = build + "/lib/L/aged_late/tt_0p70v_25c.lib", mean = build + "/lib/L/aged_mean/tt_0p70v_25c.lib";
  for (const std::string& line : std::vector<std::string>{
           "libraries: 4 early and late libraries and 2 mean libraries under " + build + "/lib\n",
           "reference entry: " + late + ": 4 tables, 0 misses\n", "play-back: " + late + ": 12 rows, worst ",
           "grid point: " + late + ": 36 points, worst ", "mean check: " + mean + ": 12 rows, worst ",
           "tail: " + mean + ": 4 tables, worst ",
           "seed pair: build: corners with a pair: L/tt_0p70v_25c; aged: L/aged/tt_0p70v_25c, 0 misses\n",
           "racorr verify: pass (6 libraries)"})
    EXPECT_NE(outcome.output.find(line), std::string::npos) << line << "\n" << outcome.output;
  fs::remove_all(build);
}

TEST(VerifyAged, AgedViewsReadTheirOwnTypicalAndModels) {
  std::string build = copy_aged_case("aged_own");
  fs::remove(build + "/lib/L/aged_typical/tt_0p70v_25c.lib");
  fs::remove(build + "/model/L/aged/tt_0p70v_25c/INVx1_ASAP7_75t_L.playback.csv");
  Outcome outcome = run_checks(build);
  EXPECT_EQ(outcome.status, 1);
  EXPECT_NE(outcome.output.find("no typical library read from " + build + "/lib/L/aged_typical/tt_0p70v_25c.lib"),
            std::string::npos)
      << outcome.output;
  EXPECT_NE(outcome.output.find(build + "/model/L/aged/tt_0p70v_25c/INVx1_ASAP7_75t_L.playback.csv"),
            std::string::npos)
      << outcome.output;
  EXPECT_EQ(outcome.output.find("no typical library read from " + build + "/lib/L/typical/"), std::string::npos);
  fs::remove_all(build);
}

TEST(VerifyAged, AgedMeanWithoutItsOwnPairFails) {
  std::string build = copy_aged_case("aged_pair");
  std::ofstream(build + "/model/L/aged/tt_0p70v_25c/INVx1_ASAP7_75t_L.mc.csv") << kMonteCarloHeader << kReferenceRows;
  Outcome outcome = run_checks(build);
  EXPECT_EQ(outcome.status, 1);
  EXPECT_NE(outcome.output.find("verify: miss: seed pair: no seed pair in the build, which holds 1 mean library\n"),
            std::string::npos)
      << outcome.output;
  fs::remove_all(build);
}

// A group left out of an aged view is listed under aged_<corner>, and the fresh key does not cover it.
TEST(VerifyAged, LeftOutAgedGroupNeedsTheAgedKey) {
  std::string build = case_without_late_group("aged_left_out");
  for (const char* view : {"typical", "early", "late"})
    fs::rename(build + "/lib/L/" + view, build + "/lib/L/aged_" + view);
  fs::create_directories(build + "/model/L/aged");
  fs::rename(build + "/model/L/tt_0p70v_25c", build + "/model/L/aged/tt_0p70v_25c");
  std::string late = build + "/lib/L/aged_late/tt_0p70v_25c.lib";
  for (const std::string& key : {std::string("INVx1_ASAP7_75t_L/tt_0p70v_25c"), std::string("INVx1_ASAP7_75t_L/aged_tt_0p70v_25c")}) {
    std::string pending = build + "/pending";
    std::ofstream(pending) << "project:views:" << key << "  left out\n";
    Outcome outcome = run_checks(build, pending);
    bool aged_key = key.find("aged_") != std::string::npos;
    EXPECT_EQ(outcome.status, aged_key ? 0 : 1) << outcome.output;
    EXPECT_NE(outcome.output.find("left out: " + late + ": 1 group left out, " + (aged_key ? "0" : "1") + " not listed\n"),
              std::string::npos)
        << outcome.output;
    if (!aged_key) {
      EXPECT_NE(outcome.output.find("(key project:views:INVx1_ASAP7_75t_L/aged_tt_0p70v_25c)"), std::string::npos)
          << outcome.output;
    }
  }
  fs::remove_all(build);
}
