#include <gtest/gtest.h>

#include "support.h"

#include <filesystem>
#include <fstream>
#include <string>
#include <vector>

#include "app/characterise.h"
#include "sim/device_sweep.h"
#include "kit/kit.h"
#include "kit/supply.h"

namespace fs = std::filesystem;
namespace kit = racorr::kit;
namespace app = racorr::app;
namespace sim = racorr::sim;

namespace {

using racorr::support::message_of;

const kit::Corner* find_corner(const std::vector<kit::Corner>& corners, const std::string& name) {
  for (const auto& corner : corners)
    if (corner.name == name) return &corner;
  return nullptr;
}

}  // namespace

// SUPPLY GRID

TEST(Supply, GridMatchesHandCalculation) {
  std::vector<double> grid = kit::supply_grid(0.70, 0.1784552, 6);
  std::vector<double> expected = {0.700, 0.595, 0.490, 0.385, 0.285, 0.180};
  ASSERT_EQ(grid.size(), expected.size());
  for (size_t i = 0; i < grid.size(); ++i) EXPECT_NEAR(grid[i], expected[i], 1e-9) << "step " << i;
}

TEST(Supply, GridLimits) {
  EXPECT_PRED_FORMAT2(testing::IsSubstring, "at least 2",
                      message_of<kit::KitError>([] { kit::supply_grid(0.70, 0.18, 1); }));
  std::vector<double> two = kit::supply_grid(0.70, 0.18, 2);
  ASSERT_EQ(two.size(), 2u);
  EXPECT_NEAR(two[0], 0.70, 1e-9);
  EXPECT_NEAR(two[1], 0.18, 1e-9);

  EXPECT_THROW(kit::supply_grid(0.70, 0.70, 6), kit::KitError);
  EXPECT_THROW(kit::supply_grid(0.70, 0.75, 6), kit::KitError);
  EXPECT_THROW(kit::supply_grid(0.70, 0.0, 6), kit::KitError);
  EXPECT_EQ(kit::supply_grid(0.70, 0.69, 2).size(), 2u);
  EXPECT_PRED_FORMAT2(testing::IsSubstring, "collapse",
                      message_of<kit::KitError>([] { kit::supply_grid(0.70, 0.69, 6); }));
}

// CORNER NAMES

TEST(Supply, CornerNames) {
  EXPECT_EQ(kit::corner_name(kit::Process::TT, 0.70, 25), "tt_0p70v_25c");
  EXPECT_EQ(kit::corner_name(kit::Process::TT, 0.285, 25), "tt_0p285v_25c");
  EXPECT_EQ(kit::corner_name(kit::Process::SS, 0.63, -40), "ss_0p63v_m40c");
  EXPECT_EQ(kit::corner_name(kit::Process::FF, 0.77, 0), "ff_0p77v_0c");
  EXPECT_THROW(kit::corner_name(kit::Process::TT, 0.70, 25.5), kit::KitError);
}

// THRESHOLD

TEST(Supply, ConstantCurrentCrossing) {
  std::vector<double> gate = {0, 0.1, 0.2, 0.3};
  std::vector<double> current = {0, 50e-9, 150e-9, 300e-9};
  EXPECT_NEAR(sim::constant_current_crossing(gate, current, 100e-9), 0.15, 1e-12);
  EXPECT_NEAR(sim::constant_current_crossing(gate, current, 300e-9), 0.3, 1e-12);
  EXPECT_NEAR(sim::constant_current_crossing({0, 0.1, 0.2, 0.3}, {0, 200e-9, 50e-9, 150e-9}, 100e-9), 0.05, 1e-12);
  EXPECT_NEAR(sim::constant_current_crossing({0, 0.1, 0.2, 0.3}, {0, 50e-9, 50e-9, 150e-9}, 100e-9), 0.25, 1e-12);
  EXPECT_PRED_FORMAT2(testing::IsSubstring, "never reaches",
                      message_of<kit::KitError>([&] { sim::constant_current_crossing(gate, current, 400e-9); }));
}

TEST(Supply, FlavourThresholdTakesGreater) {
  EXPECT_DOUBLE_EQ((sim::FlavourThreshold{0.20, 0.15}.threshold()), 0.20);
  EXPECT_DOUBLE_EQ((sim::FlavourThreshold{0.15, 0.20}.threshold()), 0.20);
}

TEST(Supply, ThresholdDeckAgreesWithSweep) {
  fs::path build = fs::path(testing::TempDir()) / "racorr_supply_threshold";
  fs::remove_all(build);
  app::Settings settings;
  settings.build_dir = build.string();
  settings.cache_dir = (build / "cache").string();
  settings.decks_dir = std::string(RACORR_SOURCE_DIR) + "/decks";
  kit::Kit asap7 = kit::Kit::open("asap7");
  sim::FlavourThreshold threshold = sim::extract_threshold(asap7, kit::find_flavour("L"), 0.7, settings);

  // NMOS sweep
  std::ifstream nmos_sweep(build / "run/L/threshold/sweep_n.txt");
  ASSERT_TRUE(nmos_sweep) << "no sweep_n.txt";
  std::vector<double> gate, current;
  double volts, amperes;
  while (nmos_sweep >> volts >> amperes) {
    gate.push_back(volts);
    current.push_back(amperes);
  }
  ASSERT_GT(gate.size(), 100u);
  EXPECT_NEAR(threshold.nmos, sim::constant_current_crossing(gate, current, 100e-9), 1e-3);
  EXPECT_GT(threshold.nmos, 0.1);
  EXPECT_LT(threshold.nmos, 0.3);

  // PMOS sweep
  std::ifstream pmos_sweep(build / "run/L/threshold/sweep_p.txt");
  ASSERT_TRUE(pmos_sweep) << "no sweep_p.txt";
  gate.clear();
  current.clear();
  double scale, repeated_scale;
  while (pmos_sweep >> scale >> volts >> repeated_scale >> amperes) {
    gate.push_back(volts);
    current.push_back(amperes);
  }
  ASSERT_GT(gate.size(), 100u);
  EXPECT_NEAR(threshold.pmos, sim::constant_current_crossing(gate, current, 100e-9), 1e-3);
  EXPECT_GT(threshold.pmos, 0.1);
  EXPECT_LT(threshold.pmos, 0.3);
}

// CORNER GRID

TEST(Supply, CornerGridAddsShippedCorners) {
  std::vector<kit::ProcessNominal> nominals = {
      {kit::Process::TT, 0.70, 25}, {kit::Process::FF, 0.77, 0}, {kit::Process::SS, 0.63, 100}};
  std::vector<kit::Corner> corners = kit::corner_grid(nominals, 0.18, 6, {25});
  ASSERT_EQ(corners.size(), 20u);

  const kit::Corner* typical = find_corner(corners, "tt_0p70v_25c");
  ASSERT_NE(typical, nullptr);
  EXPECT_TRUE(typical->kit_corner);
  EXPECT_EQ(typical->step, 1);

  for (const char* name : {"ff_0p77v_0c", "ss_0p63v_100c"}) {
    const kit::Corner* shipped = find_corner(corners, name);
    ASSERT_NE(shipped, nullptr) << name;
    EXPECT_TRUE(shipped->kit_corner) << name;
    EXPECT_EQ(shipped->step, 0) << name;
  }
  for (const char* name : {"ff_0p77v_25c", "ss_0p63v_25c"}) {
    const kit::Corner* grid_point = find_corner(corners, name);
    ASSERT_NE(grid_point, nullptr) << name;
    EXPECT_FALSE(grid_point->kit_corner) << name;
  }

  const kit::Corner* lowest = find_corner(corners, "ss_0p18v_25c");
  ASSERT_NE(lowest, nullptr);
  EXPECT_EQ(lowest->step, 6);
  EXPECT_THROW(kit::corner_grid(nominals, 0.18, 6, {}), kit::KitError);
}
