#include <gtest/gtest.h>

#include "support.h"

#include <filesystem>
#include <fstream>

#include "kit/kit.h"
#include "sim/arc_session.h"
#include "sim/cache.h"

namespace fs = std::filesystem;

namespace {

using racorr::sim::EdgeResult;
using racorr::sim::Limits;
using racorr::sim::scaled_step;
using racorr::sim::steps_agree;

std::vector<EdgeResult> edges(double delay, double slew) { return {{true, delay, slew, 0, ""}}; }

// STEP RULE AGREEMENT

TEST(ArcSession, StepsAgreeJustInsideTheTenthOfTwoPicoseconds) {
  EXPECT_TRUE(steps_agree(edges(10e-12, 30e-12), edges(10.19e-12, 30e-12), 0.1));
  EXPECT_FALSE(steps_agree(edges(10e-12, 30e-12), edges(10.21e-12, 30e-12), 0.1));
  EXPECT_FALSE(steps_agree(edges(10e-12, 30e-12), edges(9.79e-12, 30e-12), 0.1));
  EXPECT_TRUE(steps_agree(edges(10e-12, 30e-12), edges(10e-12, 30.19e-12), 0.1));
  EXPECT_FALSE(steps_agree(edges(10e-12, 30e-12), edges(10e-12, 30.21e-12), 0.1));
}

TEST(ArcSession, StepsAgreeJustInsideTheTenthOfFivePercent) {
  EXPECT_TRUE(steps_agree(edges(100e-12, 300e-12), edges(100.49e-12, 301.49e-12), 0.1));
  EXPECT_FALSE(steps_agree(edges(100e-12, 300e-12), edges(100.51e-12, 300e-12), 0.1));
  EXPECT_FALSE(steps_agree(edges(100e-12, 300e-12), edges(100e-12, 301.51e-12), 0.1));
  EXPECT_TRUE(steps_agree(edges(-100e-12, 300e-12), edges(-100.49e-12, 300e-12), 0.1));
  EXPECT_FALSE(steps_agree(edges(-100e-12, 300e-12), edges(-100.51e-12, 300e-12), 0.1));
}

TEST(ArcSession, FailedOrMissingEdgesNeverAgree) {
  std::vector<EdgeResult> failed = edges(10e-12, 30e-12);
  failed[0].ok = false;
  EXPECT_FALSE(steps_agree(failed, edges(10e-12, 30e-12), 0.1));
  EXPECT_FALSE(steps_agree(edges(10e-12, 30e-12), failed, 0.1));
  EXPECT_FALSE(steps_agree(edges(10e-12, 30e-12), {}, 0.1));
}

// STEP SCALING

TEST(ArcSession, ScaledStepFollowsTheResponseRatio) {
  Limits limits;
  EXPECT_DOUBLE_EQ(scaled_step(10e-12, 2, 16, limits), 20e-12);
  EXPECT_DOUBLE_EQ(scaled_step(10e-12, 0.5, 16, limits), 5e-12);
}

TEST(ArcSession, ScaledStepJustPastTheCap) {
  Limits limits;
  EXPECT_DOUBLE_EQ(scaled_step(10e-12, 15.9, 16, limits), 159e-12);
  EXPECT_DOUBLE_EQ(scaled_step(10e-12, 16.1, 16, limits), 160e-12);
  EXPECT_DOUBLE_EQ(scaled_step(10e-12, 4.1, 4, limits), 40e-12);
}

TEST(ArcSession, ScaledStepJustPastTheSixteenth) {
  Limits limits;
  EXPECT_DOUBLE_EQ(scaled_step(16e-12, 1.0 / 15.9, 16, limits), 16e-12 / 15.9);
  EXPECT_DOUBLE_EQ(scaled_step(16e-12, 1.0 / 16.1, 16, limits), 1e-12);
}

TEST(ArcSession, ScaledStepJustPastTheSmallestStep) {
  Limits limits;
  EXPECT_DOUBLE_EQ(scaled_step(8.16e-12, 1.0 / 16, 16, limits), 0.51e-12);
  EXPECT_DOUBLE_EQ(scaled_step(7.84e-12, 1.0 / 16, 16, limits), 0.5e-12);
  // A rule step already below the smallest step is kept.
  EXPECT_DOUBLE_EQ(scaled_step(0.4e-12, 1.0 / 16, 16, limits), 0.4e-12);
}

// NAMES

TEST(ArcSession, MeasureAndPointNames) {
  EXPECT_EQ(racorr::sim::point_tag(3, 4, 1), "p3x4o1");
  EXPECT_EQ(racorr::sim::measure_name("p3x4o1", 12), "m_p3x4o1_e12");
}

// SEQUENCES

TEST(ArcSession, EachOutputRunsItsOwnSequence) {
  std::string folder = racorr::support::temp_folder("sequences");
  racorr::kit::Kit kit = racorr::kit::Kit::open("asap7");
  racorr::kit::Cell cell = kit.cell("FAx1_ASAP7_75t_SL");
  racorr::kit::Header header = kit.header(racorr::kit::find_flavour("SL"), racorr::kit::Process::TT);
  racorr::kit::Corner corner{"tt_0p70v_25c", racorr::kit::Process::TT, 0.7, 25, 1, true};
  racorr::sim::Settings settings;
  settings.build_dir = folder;
  settings.cache_dir = folder + "/cache";
  Limits limits;
  racorr::sim::CornerReport report;
  racorr::sim::ArcSession session(kit, cell, corner, header, settings, limits, report);

  ASSERT_EQ(session.outputs(), (std::vector<std::string>{"CON", "SN"}));
  ASSERT_EQ(session.sequences().size(), 2u);
  const auto& con = session.sequences()[0];
  const auto& sn = session.sequences()[1];
  EXPECT_EQ(con.last - con.first, 24u);
  EXPECT_EQ(sn.first, con.last);
  EXPECT_EQ(sn.last - sn.first, 48u);
  EXPECT_EQ(session.unbuilt().size(), 7u);
  for (const auto& edge : session.edges()) EXPECT_NE(edge.related, "CON");

  // The SN transient starts its first edge in the first window, carries only the SN load, and
  // stops after its own 48 windows.
  racorr::sim::PointSpec spec{"t", 20e-12, 5.76e-15, 1, 1e-9, 1e-12};
  std::string text = session.transient(spec);
  EXPECT_NE(text.find("alterparam load_CON=0\n"), std::string::npos) << text.substr(0, 400);
  EXPECT_NE(text.find("alterparam load_SN=5.76f"), std::string::npos) << text.substr(0, 400);
  EXPECT_NE(text.find("m_t_e24_v0 find v(SN) at=500p"), std::string::npos) << text.substr(0, 2000);
  EXPECT_NE(text.find(" 48000p 0 "), std::string::npos) << text.substr(0, 400);
  // 48 ns at 1 ps a step is 48000 time points, and the transient stops after 20 times that.
  EXPECT_NE(text.find("stop after 960000\ntran "), std::string::npos) << text.substr(0, 400);
  EXPECT_NE(text.find("delete all\ndestroy all"), std::string::npos);
  EXPECT_NE(con.waveforms.at("A"), sn.waveforms.at("A"));
  fs::remove_all(folder);
}

// CACHE ACROSS BUILD FOLDERS

// INVx1 (R) at TT 0.70 V 25 C in a build folder of its own.
struct InverterSession {
  InverterSession(const racorr::kit::Kit& kit, const std::string& build)
      : cell(kit.cell("INVx1_ASAP7_75t_R")),
        header(kit.header(racorr::kit::find_flavour("R"), racorr::kit::Process::TT)),
        settings(racorr::support::settings_in(build)),
        session(kit, cell, corner, header, settings, limits, report) {}

  std::string netlist_file() const { return (fs::path(session.deck_path("any")).parent_path() / "cell.sp").string(); }

  racorr::kit::Cell cell;
  racorr::kit::Header header;
  racorr::kit::Corner corner{"tt_0p70v_25c", racorr::kit::Process::TT, 0.7, 25, 1, true};
  racorr::sim::Settings settings;
  Limits limits;
  racorr::sim::CornerReport report;
  racorr::sim::ArcSession session;
};

// One 20 ps point at 1.44 fF, both edges of A.
const std::vector<racorr::sim::PointSpec> kInverterPoint = {{"p0x0o0", 20e-12, 1.44e-15, 0, 200e-12, 1e-12}};

TEST(ArcSession, BuildCopiedToAnotherPathReadsTheCache) {
  std::string folder = racorr::support::temp_folder("copied_build");
  racorr::kit::Kit kit = racorr::kit::Kit::open("asap7");
  InverterSession original(kit, folder + "/project/build");
  racorr::sim::Measurements run = original.session.session("copied", kInverterPoint, false);
  ASSERT_EQ(original.report.sessions, 1);
  std::vector<EdgeResult> results = original.session.read(kInverterPoint[0], run);
  ASSERT_EQ(results.size(), 2u);
  EXPECT_TRUE(racorr::sim::all_ok(results)) << results[0].problem << "; " << results[1].problem;

  // The copy lies deeper under another root, as signoff's copies do, and holds the original's cache.
  fs::create_directories(folder + "/elsewhere/project/build");
  fs::copy(folder + "/project/build/cache", folder + "/elsewhere/project/build/cache", fs::copy_options::recursive);
  InverterSession copy(kit, folder + "/elsewhere/project/build");

  std::string deck = original.session.output_deck(0, kInverterPoint, false);
  EXPECT_EQ(copy.session.output_deck(0, kInverterPoint, false), deck);
  EXPECT_NE(deck.find("\n.include cell.sp\n"), std::string::npos) << deck.substr(0, 300);
  EXPECT_EQ(deck.find(folder), std::string::npos) << deck.substr(0, 300);
  EXPECT_EQ(copy.session.session_key(deck), original.session.session_key(deck));

  racorr::sim::Measurements cached = copy.session.session("copied", kInverterPoint, false);
  EXPECT_EQ(copy.report.sessions, 0);
  EXPECT_EQ(copy.report.cached_sessions, 1);
  EXPECT_EQ(cached.values, run.values);
  EXPECT_EQ(cached.failed, run.failed);
  fs::remove_all(folder);
}

// A fault in the extraction leaves the deck text as it was, so only the hashed netlist keeps it
// from reading the clean build's entry.
TEST(ArcSession, ChangedNetlistChangesTheKey) {
  std::string folder = racorr::support::temp_folder("changed_netlist");
  racorr::kit::Kit kit = racorr::kit::Kit::open("asap7");
  InverterSession inverter(kit, folder + "/build");
  std::string deck = inverter.session.output_deck(0, kInverterPoint, false);
  std::string key = inverter.session.session_key(deck);

  std::string text = racorr::sim::file_text(inverter.netlist_file());
  size_t length = text.find("L=2e-08");
  ASSERT_NE(length, std::string::npos) << text;
  text.replace(length, 7, "L=4e-08");
  std::ofstream(inverter.netlist_file()) << text;
  EXPECT_EQ(inverter.session.output_deck(0, kInverterPoint, false), deck);
  EXPECT_NE(inverter.session.session_key(deck), key);
  fs::remove_all(folder);
}

}  // namespace

// TIME POINT LIMIT
// A stop time that is not a whole number of max steps rounds up, and a missing step fails.

TEST(TimePointLimit, TwentyTimesTheStepsOfTheStopTime) {
  EXPECT_EQ(racorr::sim::time_point_limit(13717.5579e-12, 3.03587283e-12), 20 * 4519);
  EXPECT_EQ(racorr::sim::time_point_limit(10e-12, 1e-12), 200);
  EXPECT_EQ(racorr::sim::time_point_limit(10.001e-12, 1e-12), 220);
  EXPECT_THROW(racorr::sim::time_point_limit(10e-12, 0), std::invalid_argument);
  EXPECT_THROW(racorr::sim::time_point_limit(0, 1e-12), std::invalid_argument);
}
