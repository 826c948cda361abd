#include <gtest/gtest.h>

#include "support.h"

#include <filesystem>

#include "kit/kit.h"
#include "sim/arc_session.h"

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
  EXPECT_NE(con.waveforms.at("A"), sn.waveforms.at("A"));
  fs::remove_all(folder);
}

}  // namespace
