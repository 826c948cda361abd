#include <gtest/gtest.h>

#include "support.h"

#include <algorithm>
#include <filesystem>
#include <fstream>
#include <vector>

#include "kit/kit.h"
#include "kit/netlist.h"
#include "sim/deck.h"
#include "sim/device_sweep.h"

namespace fs = std::filesystem;

namespace {

using racorr::sim::FlavourThreshold;
using racorr::sim::Settings;
using racorr::support::message_of;

std::string make_temp_folder(const std::string& name) { return racorr::support::temp_folder(name); }

Settings make_settings(const std::string& folder) { return racorr::support::settings_in(folder); }

// THRESHOLD

TEST(DeviceSweep, ThresholdPicksTheLargerInBothOrders) {
  EXPECT_DOUBLE_EQ((FlavourThreshold{0.2, 0.1}.threshold()), 0.2);
  EXPECT_DOUBLE_EQ((FlavourThreshold{0.1, 0.2}.threshold()), 0.2);
  EXPECT_DOUBLE_EQ((FlavourThreshold{0.15, 0.15}.threshold()), 0.15);
}

TEST(DeviceSweep, ExtractThresholdOfFlavourL) {
  std::string folder = make_temp_folder("threshold");
  racorr::kit::Kit kit = racorr::kit::Kit::open("asap7");
  FlavourThreshold found =
      racorr::sim::extract_threshold(kit, racorr::kit::find_flavour("L"), 0.7, make_settings(folder));
  EXPECT_GT(found.nmos, 0.1);
  EXPECT_LT(found.nmos, 0.3);
  EXPECT_GT(found.pmos, 0.1);
  EXPECT_LT(found.pmos, 0.3);
  EXPECT_DOUBLE_EQ(found.threshold(), std::max(found.nmos, found.pmos));
  fs::remove_all(folder);
}

TEST(DeviceSweep, ExtractThresholdWithoutDecksFails) {
  std::string folder = make_temp_folder("threshold");
  racorr::kit::Kit kit = racorr::kit::Kit::open("asap7");
  Settings settings = make_settings(folder);
  settings.decks_dir = folder + "/missing";
  std::string message = message_of<racorr::sim::DeckError>(
      [&] { racorr::sim::extract_threshold(kit, racorr::kit::find_flavour("L"), 0.7, settings); });
  EXPECT_PRED_FORMAT2(testing::IsSubstring, settings.decks_dir + "/threshold.sp", message);
  EXPECT_PRED_FORMAT2(testing::IsSubstring, "cannot open", message);
  fs::remove_all(folder);
}

// DEVICE SIGMA

TEST(DeviceSigma, ScalesBySquareRootOfFinRatio) {
  racorr::sim::DeviceSigma sigma{0.015, 0.012, 3};
  EXPECT_DOUBLE_EQ(sigma.of('n', 3), 0.015);
  EXPECT_NEAR(sigma.of('n', 1), 0.015 * 1.7320508, 1e-7);
  EXPECT_NEAR(sigma.of('p', 2), 0.012 * 1.2247449, 1e-7);
  EXPECT_THROW(sigma.of('x', 3), std::invalid_argument);
  EXPECT_THROW(sigma.of('n', 0), std::invalid_argument);
}

TEST(DeviceSigma, ReferenceIsTheWidestKitDevice) {
  racorr::kit::Kit kit = racorr::kit::Kit::open("asap7");
  for (const char* code : {"R", "L", "SL"})
    EXPECT_EQ(racorr::kit::widest_device_fins(kit.netlist_path(racorr::kit::find_flavour(code))), 3) << code;
  EXPECT_THROW(racorr::kit::widest_device_fins("missing.sp"), racorr::kit::KitError);
}

// The sweep file is read a second way: the 10 % loss crossing interpolated here must match
// ngspice's own measurement, and the cell list plays no part in either.
TEST(DeviceSigma, SweepAgreesWithItsOwnDataAndDoesNotDependOnTheCellList) {
  std::string first = make_temp_folder("sigma"), second = make_temp_folder("sigma");
  racorr::kit::Kit kit = racorr::kit::Kit::open("asap7");
  const racorr::kit::Flavour& flavour = racorr::kit::find_flavour("L");
  racorr::sim::DeviceSigma sigma = racorr::sim::extract_sigma(kit, flavour, 0.7, make_settings(first));
  racorr::sim::DeviceSigma again = racorr::sim::extract_sigma(kit, flavour, 0.7, make_settings(second));
  EXPECT_DOUBLE_EQ(sigma.nmos, again.nmos);
  EXPECT_DOUBLE_EQ(sigma.pmos, again.pmos);
  EXPECT_GT(sigma.nmos, 0.005);
  EXPECT_LT(sigma.nmos, 0.03);

  for (const auto& [file, value] : {std::make_pair("sigma_n.txt", sigma.nmos), std::make_pair("sigma_p.txt", sigma.pmos)}) {
    std::ifstream input(first + "/run/L/sigma/" + file);
    ASSERT_TRUE(input) << file;
    std::vector<double> shift, lost;
    double a, b;
    while (input >> a >> b) {
      shift.push_back(a);
      lost.push_back(b);
    }
    double crossing = racorr::sim::constant_current_crossing(shift, lost, 0.1);
    EXPECT_NEAR(crossing / 3, value, 1e-4) << file;
  }
  fs::remove_all(first);
  fs::remove_all(second);
}

}  // namespace
