#include <gtest/gtest.h>

#include "support.h"

#include <filesystem>
#include <fstream>
#include <iterator>

#include "app/char_options.h"
#include "app/verbs.h"

namespace fs = std::filesystem;

namespace {

using racorr::app::CharOptions;
using racorr::app::OptionError;
using racorr::app::parse_char_options;
using racorr::support::message_of;

CharOptions parse(std::vector<std::string> extra) {
  std::vector<std::string> arguments = {"--cells", "cells/ci.txt"};
  arguments.insert(arguments.end(), extra.begin(), extra.end());
  return parse_char_options(arguments, 4);
}

std::string refusal(std::vector<std::string> extra) {
  return message_of<OptionError>([&] { parse(extra); });
}

// ACCEPTED

TEST(CharOptions, DefaultsAndLimitsAccepted) {
  CharOptions options = parse({});
  EXPECT_EQ(options.jobs, 4);
  EXPECT_EQ(options.signoff_dir, "build/signoff");
  EXPECT_EQ(options.seed, 11);
  options = parse({"--temp", "-40,125", "--seed", "0", "--jobs", "1", "--vdd-steps", "2", "--build", "b"});
  EXPECT_EQ(options.temperatures, (std::vector<double>{-40, 125}));
  EXPECT_EQ(options.vdd_steps, 2);
  EXPECT_EQ(options.signoff_dir, "b/signoff");
  EXPECT_EQ(parse({"--signoff-dir", "signoff"}).signoff_dir, "signoff");
}

TEST(CharOptions, CacheDefaultsUnderTheBuildFolder) {
  EXPECT_EQ(parse({}).cache, "build/cache");
  EXPECT_EQ(parse({"--build", "b"}).cache, "b/cache");
  CharOptions options = parse({"--build", "build/fault-views", "--cache", "build/cache"});
  EXPECT_EQ(options.build, "build/fault-views");
  EXPECT_EQ(options.cache, "build/cache");
}

// REFUSED JUST PAST EACH LIMIT

TEST(CharOptions, TemperatureJustOutsideTheRangeFails) {
  EXPECT_PRED_FORMAT2(testing::IsSubstring, "125.5 C lies outside", refusal({"--temp", "25,125.5"}));
  EXPECT_PRED_FORMAT2(testing::IsSubstring, "-40.5 C lies outside", refusal({"--temp", "-40.5"}));
  EXPECT_PRED_FORMAT2(testing::IsSubstring, "1e9", refusal({"--temp", "1e9"}));
}

TEST(CharOptions, GarbledTemperatureFails) {
  EXPECT_PRED_FORMAT2(testing::IsSubstring, "'25C' is not a temperature", refusal({"--temp", "25C,75"}));
  EXPECT_PRED_FORMAT2(testing::IsSubstring, "no temperature", refusal({"--temp", ","}));
}

TEST(CharOptions, NegativeSeedFails) {
  EXPECT_PRED_FORMAT2(testing::IsSubstring, "--seed: -1 is negative", refusal({"--seed", "-1"}));
  EXPECT_PRED_FORMAT2(testing::IsSubstring, "'11x' is not an integer", refusal({"--seed", "11x"}));
}

TEST(CharOptions, EmptyCacheFails) {
  EXPECT_PRED_FORMAT2(testing::IsSubstring, "--cache: no folder given", refusal({"--cache", ""}));
  EXPECT_PRED_FORMAT2(testing::IsSubstring, "--cache: no folder given", refusal({"--build", "b", "--cache", ""}));
  EXPECT_PRED_FORMAT2(testing::IsSubstring, "'--cache'", refusal({"--cache="}));
  EXPECT_PRED_FORMAT2(testing::IsSubstring, "'--cache'", refusal({"--cache"}));
}

TEST(CharOptions, NoJobFails) {
  EXPECT_PRED_FORMAT2(testing::IsSubstring, "--jobs: 0 is less than 1", refusal({"--jobs", "0"}));
}

TEST(CharOptions, SupplyStepsJustPastTheLimitsFail) {
  EXPECT_PRED_FORMAT2(testing::IsSubstring, "--vdd-steps: 1 is not from 2", refusal({"--vdd-steps", "1"}));
  EXPECT_PRED_FORMAT2(testing::IsSubstring, "--vdd-steps: 51 is not from 2", refusal({"--vdd-steps", "51"}));
}

TEST(CharOptions, UnknownFlavourViewAndOptionFail) {
  EXPECT_PRED_FORMAT2(testing::IsSubstring, "--flavours", refusal({"--flavours", "R,XL"}));
  EXPECT_PRED_FORMAT2(testing::IsSubstring, "'fast' is not typical", refusal({"--views", "typical,fast"}));
  EXPECT_PRED_FORMAT2(testing::IsSubstring, "unrecognised", refusal({"--speed", "2"}));
  EXPECT_PRED_FORMAT2(testing::IsSubstring, "--cells",
                      message_of<OptionError>([] { parse_char_options({"--jobs", "2"}, 4); }));
}

TEST(CharOptions, EveryViewIsBuilt) {
  CharOptions options = parse({"--views", "typical,early,late,mean"});
  EXPECT_TRUE(options.typical);
  EXPECT_TRUE(options.early);
  EXPECT_TRUE(options.late);
  EXPECT_TRUE(options.mean);
  CharOptions typical = parse({"--views", "typical"});
  EXPECT_FALSE(typical.early);
  EXPECT_FALSE(typical.late);
  EXPECT_FALSE(typical.mean);
}

TEST(CharOptions, SeedsDefaultApartAndEqualSeedsFail) {
  CharOptions options = parse({"--views", "typical,mean", "--pair-corners", "tt_0p285v_25c,tt_0p335v_25c"});
  EXPECT_EQ(options.seed, 11);
  EXPECT_EQ(options.pair_seed, 12);
  EXPECT_EQ(options.check_seed, 13);
  EXPECT_EQ(options.pair_corners, (std::set<std::string>{"tt_0p285v_25c", "tt_0p335v_25c"}));
  EXPECT_PRED_FORMAT2(testing::IsSubstring, "--pair-seed: 11 is --seed too", refusal({"--pair-seed", "11"}));
  EXPECT_PRED_FORMAT2(testing::IsSubstring, "--check-seed: 11 is --seed too", refusal({"--check-seed", "11"}));
  EXPECT_PRED_FORMAT2(testing::IsSubstring, "--check-seed: 12 is --pair-seed too", refusal({"--check-seed", "12"}));
  EXPECT_PRED_FORMAT2(testing::IsSubstring, "--pair-seed: -1 is negative", refusal({"--pair-seed", "-1"}));
  EXPECT_PRED_FORMAT2(testing::IsSubstring, "--check-seed: '1e3' is not an integer", refusal({"--check-seed", "1e3"}));
}

TEST(CharOptions, MeanViewNeedsTwoSamplesAndThePairNeedsTheMeanView) {
  EXPECT_EQ(parse({"--views", "typical,mean", "--mc", "2"}).samples, 2);
  EXPECT_PRED_FORMAT2(testing::IsSubstring, "--mc: the mean view needs two or more samples",
                      refusal({"--views", "typical,mean", "--mc", "1"}));
  EXPECT_EQ(parse({"--views", "typical", "--mc", "0"}).samples, 0);
  EXPECT_PRED_FORMAT2(testing::IsSubstring, "--pair-corners: the seed pair is run with the mean view",
                      refusal({"--views", "typical,early,late", "--pair-corners", "tt_0p285v_25c"}));
}

TEST(CharOptions, EarlyWithoutTypicalFails) {
  EXPECT_PRED_FORMAT2(testing::IsSubstring, "typical must be listed", refusal({"--views", "early"}));
  EXPECT_PRED_FORMAT2(testing::IsSubstring, "typical must be listed", refusal({"--views", "late,mean"}));
}

// CELL LIST AGAINST FLAVOURS

TEST(CharOptions, CellOutsideTheFlavoursFailsNamingTheLine) {
  std::string folder = racorr::support::temp_folder("flavours");
  std::string list = std::string(RACORR_SOURCE_DIR) + "/tests/cases/cell_list/other_flavour.txt";
  std::string message = message_of<OptionError>([&] {
    racorr::app::run_char({"--cells", list, "--flavours", "L", "--build", folder + "/build"});
  });
  EXPECT_PRED_FORMAT2(testing::IsSubstring, list + ":3: INVx1_ASAP7_75t_R is of flavour R", message);
  EXPECT_FALSE(fs::exists(folder + "/build")) << "nothing may be written before the options are checked";
  fs::remove_all(folder);
}

}  // namespace

// LEAVE-OUT FILE AGAINST THE GRID

TEST(CharOptions, LeaveOutPairOutsideTheGridFailsNamingTheLine) {
  std::string folder = racorr::support::temp_folder("leave_out");
  std::string list = std::string(RACORR_SOURCE_DIR) + "/tests/cases/cells_nor3.txt";
  std::string file = std::string(RACORR_SOURCE_DIR) + "/tests/cases/leave_out/outside_grid.txt";
  std::string message = message_of<OptionError>([&] {
    racorr::app::run_char({"--cells", list, "--flavours", "L", "--leave-out", file, "--list-corners", "--build",
                           folder + "/build", "--decks", std::string(RACORR_SOURCE_DIR) + "/decks"});
  });
  EXPECT_PRED_FORMAT2(testing::IsSubstring, file + ":2: NOR3xp33_ASAP7_75t_L at tt_0p69v_25c", message);
  fs::remove_all(folder);
}

// A corner listing writes no report, so it never truncates the report of a run in the same folder.
TEST(CharOptions, ListingCornersKeepsTheReport) {
  std::string folder = racorr::support::temp_folder("listing");
  fs::create_directories(folder + "/build/report");
  std::ofstream(folder + "/build/report/char.md") << "a run's report\n";
  std::string list = std::string(RACORR_SOURCE_DIR) + "/tests/cases/cells_nor3.txt";
  testing::internal::CaptureStdout();
  int status = racorr::app::run_char({"--cells", list, "--flavours", "L", "--list-corners", "--build", folder + "/build",
                                      "--decks", std::string(RACORR_SOURCE_DIR) + "/decks"});
  std::string listing = testing::internal::GetCapturedStdout();
  EXPECT_EQ(status, 0);
  EXPECT_NE(listing.find("L tt_0p70v_25c (kit)"), std::string::npos) << listing;
  std::ifstream report(folder + "/build/report/char.md");
  std::string text((std::istreambuf_iterator<char>(report)), std::istreambuf_iterator<char>());
  EXPECT_EQ(text, "a run's report\n");
  EXPECT_FALSE(fs::exists(folder + "/build/report/char.tsv"));
  fs::remove_all(folder);
}

// AGING OPTIONS

namespace {

CharOptions parse_age(std::vector<std::string> extra) {
  std::vector<std::string> arguments = {"--cells", "cells/ci.txt", "--params", "tests/cases/aging/nbti.toml"};
  arguments.insert(arguments.end(), extra.begin(), extra.end());
  return parse_char_options(arguments, 4, true);
}

std::string age_refusal(std::vector<std::string> extra) {
  return message_of<OptionError>([&] { parse_age(extra); });
}

}  // namespace

TEST(AgeOptions, DefaultsAndLimitsAccepted) {
  CharOptions options = parse_age({});
  EXPECT_TRUE(options.aging.on);
  EXPECT_EQ(options.aging.years, 10);
  EXPECT_EQ(options.aging.signal_probability, 0.5);
  EXPECT_TRUE(options.aging.corners.empty());
  options = parse_age({"--years", "0", "--signal-prob", "0", "--aged-corners", "tt_0p70v_25c", "--aged-flavours", "L"});
  EXPECT_EQ(options.aging.years, 0);
  EXPECT_EQ(options.aging.signal_probability, 0);
  EXPECT_EQ(options.aging.corners, (std::set<std::string>{"tt_0p70v_25c"}));
  EXPECT_EQ(parse_age({"--signal-prob", "1"}).aging.signal_probability, 1);
  EXPECT_FALSE(parse({}).aging.on);
}

TEST(AgeOptions, JustPastEachLimitFails) {
  EXPECT_PRED_FORMAT2(testing::IsSubstring, "--years", age_refusal({"--years", "-1e-9"}));
  EXPECT_PRED_FORMAT2(testing::IsSubstring, "--signal-prob", age_refusal({"--signal-prob", "-1e-9"}));
  EXPECT_PRED_FORMAT2(testing::IsSubstring, "--signal-prob", age_refusal({"--signal-prob", "1.000000001"}));
  EXPECT_PRED_FORMAT2(testing::IsSubstring, "--years: '10y' is not a number", age_refusal({"--years", "10y"}));
  EXPECT_PRED_FORMAT2(testing::IsSubstring, "--aged-flavours: SL", age_refusal({"--flavours", "L,R", "--aged-flavours", "SL"}));
}

TEST(AgeOptions, ParamsAreRequiredAndUnknownToChar) {
  std::string message =
      message_of<OptionError>([] { parse_char_options({"--cells", "cells/ci.txt"}, 4, true); });
  EXPECT_PRED_FORMAT2(testing::IsSubstring, "--params", message);
  EXPECT_NE(refusal({"--params", "tests/cases/aging/nbti.toml"}), "(no throw)");
}

// A bad constants file stops racorr age before any sweep or report is written.
TEST(AgeOptions, BadParamsFileWritesNothing) {
  std::string folder = racorr::support::temp_folder("age_params");
  std::string bad = folder + "/nbti.toml";
  std::ofstream(bad) << "dVt0 = 0.03\nA = 2.0\nEa = 0.1\nB = 0.5\n";
  std::string list = std::string(RACORR_SOURCE_DIR) + "/tests/cases/cells_nor3.txt";
  std::string message = message_of<std::exception>([&] {
    racorr::app::run_age({"--params", bad, "--cells", list, "--flavours", "L", "--build", folder + "/build"});
  });
  EXPECT_PRED_FORMAT2(testing::IsSubstring, "beta", message);
  EXPECT_PRED_FORMAT2(testing::IsSubstring, bad, message);
  EXPECT_FALSE(fs::exists(folder + "/build")) << "nothing may be written before the constants are read";
  fs::remove_all(folder);
}

TEST(AgeOptions, AgedCornerOutsideTheRunFails) {
  std::string folder = racorr::support::temp_folder("age_corner");
  std::string list = std::string(RACORR_SOURCE_DIR) + "/tests/cases/cells_nor3.txt";
  std::string message = message_of<OptionError>([&] {
    racorr::app::run_age({"--params", std::string(RACORR_SOURCE_DIR) + "/tests/cases/aging/nbti.toml", "--cells", list,
                          "--flavours", "L", "--corners", "tt_0p70v_25c", "--aged-corners", "ff_0p77v_0c", "--build",
                          folder + "/build", "--decks", std::string(RACORR_SOURCE_DIR) + "/decks", "--views", "typical"});
  });
  EXPECT_PRED_FORMAT2(testing::IsSubstring, "--aged-corners: ff_0p77v_0c is not a corner of this run", message);
  fs::remove_all(folder);
}

// REPEATED VALUES

TEST(CharOptions, RepeatedValueFailsNamingTheOption) {
  EXPECT_EQ(refusal({"--temp", "25,75,25"}), "--temp: 25 C is given twice");
  EXPECT_EQ(refusal({"--temp", "25,25.0"}), "--temp: 25.0 C is given twice");
  EXPECT_EQ(refusal({"--temp", "-0,0"}), "--temp: 0 C is given twice");
  EXPECT_EQ(refusal({"--flavours", "L,R,L"}), "--flavours: L is given twice");
  EXPECT_EQ(refusal({"--corners", "tt_0p70v_25c,tt_0p70v_25c"}), "--corners: tt_0p70v_25c is given twice");
  EXPECT_EQ(refusal({"--views", "typical,mean", "--pair-corners", "tt_0p285v_25c,tt_0p285v_25c"}),
            "--pair-corners: tt_0p285v_25c is given twice");
  EXPECT_EQ(age_refusal({"--aged-corners", "ff_0p77v_0c,tt_0p70v_25c,ff_0p77v_0c"}),
            "--aged-corners: ff_0p77v_0c is given twice");
  EXPECT_EQ(age_refusal({"--flavours", "L,R", "--aged-flavours", "R,R"}), "--aged-flavours: R is given twice");
}

TEST(CharOptions, SameListsWithoutTheRepeatPass) {
  EXPECT_EQ(parse({"--temp", "25,75,26"}).temperatures, (std::vector<double>{25, 75, 26}));
  EXPECT_EQ(parse({"--temp", "25,25.5"}).temperatures, (std::vector<double>{25, 25.5}));
  EXPECT_EQ(parse({"--flavours", "L,R,SL"}).flavours, (std::vector<std::string>{"L", "R", "SL"}));
  EXPECT_EQ(parse({"--corners", "tt_0p70v_25c,tt_0p70v_75c"}).corners,
            (std::set<std::string>{"tt_0p70v_25c", "tt_0p70v_75c"}));
  EXPECT_EQ(parse({"--views", "typical,mean", "--pair-corners", "tt_0p285v_25c,tt_0p290v_25c"}).pair_corners,
            (std::set<std::string>{"tt_0p285v_25c", "tt_0p290v_25c"}));
  CharOptions options = parse_age({"--flavours", "L,R", "--aged-corners", "ff_0p77v_0c,tt_0p70v_25c",
                                   "--aged-flavours", "R,L"});
  EXPECT_EQ(options.aging.corners, (std::set<std::string>{"ff_0p77v_0c", "tt_0p70v_25c"}));
  EXPECT_EQ(options.aging.flavours, (std::set<std::string>{"L", "R"}));
}

// DEFAULT TEMPLATES

// The test binary has no share/racorr beside it, so the defaults come from the source tree.
TEST(CharOptions, DefaultDecksComeFromTheSourceTreeInAnotherFolder) {
  ASSERT_FALSE(fs::exists(racorr::app::default_decks().installed))
      << "templates are installed beside the test binary, so the source tree cannot be checked";
  std::string folder = racorr::support::temp_folder("decks_default");
  std::string decks = std::string(RACORR_SOURCE_DIR) + "/decks";
  {
    racorr::support::WorkingFolder guard(folder);
    EXPECT_EQ(parse({}).decks, decks);
    EXPECT_EQ(parse_age({}).decks, decks);
    EXPECT_PRED_FORMAT2(testing::IsSubstring, "(=" + decks + ")", parse({"--help"}).help_text);
  }
  fs::remove_all(folder);
}

TEST(CharOptions, GivenDecksAreKeptAsGiven) {
  std::string folder = racorr::support::temp_folder("decks_given");
  {
    racorr::support::WorkingFolder guard(folder);
    EXPECT_EQ(parse({"--decks", "decks"}).decks, "decks");
    EXPECT_EQ(parse({"--decks", "../other/decks"}).decks, "../other/decks");
  }
  fs::remove_all(folder);
}

TEST(CharOptions, DefaultPathTakesTheInstalledOneFirst) {
  std::string folder = racorr::support::temp_folder("default_path");
  racorr::app::DefaultPath path{folder + "/share/racorr/decks", folder + "/source/decks"};
  EXPECT_EQ(path.found(), "");
  fs::create_directories(path.source);
  EXPECT_EQ(path.take("--decks"), path.source);
  fs::create_directories(path.installed);
  EXPECT_EQ(path.take("--decks"), path.installed);
  fs::remove_all(path.source);
  EXPECT_EQ(path.take("--decks"), path.installed);
  fs::remove_all(folder);
}

TEST(CharOptions, NoDefaultFoundFailsNamingBothPlaces) {
  std::string folder = racorr::support::temp_folder("default_missing");
  racorr::app::DefaultPath path{folder + "/share/racorr/decks", folder + "/source/decks"};
  EXPECT_EQ(message_of<OptionError>([&] { path.take("--decks"); }),
            "--decks: neither " + path.installed + " nor " + path.source + " exists");
  fs::remove_all(folder);
}
