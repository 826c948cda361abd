#include <gtest/gtest.h>

#include "support.h"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <map>
#include <memory>
#include <set>
#include <regex>
#include <sstream>

#include "app/characterise.h"
#include "app/statistical.h"
#include "kit/kit.h"
#include "kit/netlist.h"
#include "liberty/reader.h"
#include "liberty/writer.h"
#include "model/lattice.h"
#include "sim/device_sweep.h"

namespace fs = std::filesystem;

namespace {

using racorr::app::bound_share;
using racorr::app::playback_points;
using racorr::support::message_of;

// PLAY-BACK POINTS

TEST(StatisticalPoints, PlaybackPointsOnTheKitGrid) {
  std::vector<double> slews = {5, 10, 20, 40, 80, 160, 320}, loads = {0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08};
  auto points = playback_points(slews, loads);
  // On seven points the corner's diagonal neighbour (5, 1) is the centre of the last lattice cell,
  // so it is not repeated.
  ASSERT_EQ(points.size(), 5u);
  // The lattice is 0 2 4 6 on both axes and the reference point (2, 2), so the cell beside it has
  // its centre at (3, 3).
  EXPECT_EQ(points[0].name, "mid_reference");
  EXPECT_DOUBLE_EQ(points[0].slew, 40);
  EXPECT_DOUBLE_EQ(points[0].load, 5.76);
  EXPECT_EQ(points[1].name, "mid_last");
  EXPECT_DOUBLE_EQ(points[1].slew, 160);
  EXPECT_DOUBLE_EQ(points[1].load, 23.04);
  EXPECT_EQ(points[2].name, "mid_slow_light");
  EXPECT_DOUBLE_EQ(points[2].slew, 160);
  EXPECT_DOUBLE_EQ(points[2].load, 1.44);
  EXPECT_EQ(points[3].name, "offgrid_inner");
  EXPECT_DOUBLE_EQ(points[3].slew, 30);
  EXPECT_DOUBLE_EQ(points[3].load, 4.32);
  EXPECT_DOUBLE_EQ(points[3].row, 2.5);
  EXPECT_DOUBLE_EQ(points[3].column, 2.5);
  EXPECT_EQ(points[4].name, "offgrid_last");
  EXPECT_DOUBLE_EQ(points[4].slew, 240);
  EXPECT_DOUBLE_EQ(points[4].load, 34.56);
  EXPECT_DOUBLE_EQ(points[4].row, 5.5);
  std::vector<std::string> names(racorr::app::kMeanCheckPointNames);
  for (const auto& name : names)
    EXPECT_TRUE(std::any_of(points.begin(), points.end(), [&](const auto& point) { return point.name == name; })) << name;
}

// The three mid points lie midway between lattice points in both axes, and next_to_corner, where
// it is not one of them, is the diagonal neighbour of the slowest-slew, lightest-load corner; none
// is a lattice point, on slew axes of 7 to 15 points.
TEST(StatisticalPoints, PlaybackGridPointsLieOffTheLattice) {
  std::vector<double> loads = {0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08};
  for (size_t n : {7, 8, 9, 10, 11, 12, 15}) {
    std::vector<double> slews;
    for (size_t i = 0; i < n; ++i) slews.push_back(5 * std::pow(2.0, double(i)));
    auto rows = racorr::model::lattice_indices(n), columns = racorr::model::lattice_indices(7);
    auto points = playback_points(slews, loads);
    EXPECT_EQ(points.size(), n % 2 ? 5u : 6u) << n;
    for (const auto& point : points) {
      if (point.name.rfind("offgrid", 0) == 0) continue;
      size_t i = std::find(slews.begin(), slews.end(), point.slew) - slews.begin();
      size_t j = std::find(loads.begin(), loads.end(), point.load) - loads.begin();
      ASSERT_LT(i, n) << point.name;
      ASSERT_LT(j, 7u) << point.name;
      bool on_row = std::count(rows.begin(), rows.end(), i), on_column = std::count(columns.begin(), columns.end(), j);
      EXPECT_FALSE(on_row && on_column) << n << " slews: " << point.name << " is a lattice point";
      if (point.name == "next_to_corner") {
        EXPECT_EQ(i, n - 2) << n;
        EXPECT_EQ(j, 1u) << n;
        continue;
      }
      EXPECT_TRUE(std::count(rows.begin(), rows.end(), i - 1) && std::count(rows.begin(), rows.end(), i + 1))
          << n << " slews: " << point.name;
      EXPECT_TRUE(std::count(columns.begin(), columns.end(), j - 1) && std::count(columns.begin(), columns.end(), j + 1))
          << n << " slews: " << point.name;
    }
  }
  // Eight slews: the last lattice interval (6 to 7) has no midpoint, so mid_last and
  // mid_slow_light take the last cell that has one, and next_to_corner sits on lattice row 6.
  std::vector<double> eight = {5, 10, 20, 40, 80, 160, 320, 640};
  auto points = playback_points(eight, loads);
  ASSERT_EQ(points.size(), 6u);
  EXPECT_DOUBLE_EQ(points[1].slew, 160);
  EXPECT_DOUBLE_EQ(points[2].slew, 160);
  EXPECT_EQ(points[3].name, "next_to_corner");
  EXPECT_DOUBLE_EQ(points[3].slew, 320);
  EXPECT_DOUBLE_EQ(points[3].load, 1.44);
  EXPECT_DOUBLE_EQ(points[5].slew, 480);
  EXPECT_THROW(playback_points({5, 10}, loads), std::invalid_argument);
}

// WORST PICK

TEST(StatisticalWorst, LargestInEitherOrder) {
  EXPECT_EQ(racorr::app::worst_index({0.4, 1.3}), 1u);
  EXPECT_EQ(racorr::app::worst_index({1.3, 0.4}), 0u);
  EXPECT_EQ(racorr::app::worst_index({0.2, 0.9, 0.5}), 1u);
  EXPECT_EQ(racorr::app::worst_index({0.7, 0.7}), 0u);
}

TEST(StatisticalWorst, EmptyOrNotANumberFails) {
  EXPECT_THROW(racorr::app::worst_index({}), std::invalid_argument);
  EXPECT_THROW(racorr::app::worst_index({0.5, std::nan("")}), std::invalid_argument);
}

// BOUND

TEST(StatisticalBound, JustInsideAndPastFivePercent) {
  EXPECT_LT(bound_share(104.9, 100, 1e-12), 1);
  EXPECT_GT(bound_share(105.1, 100, 1e-12), 1);
  EXPECT_LT(bound_share(95.1, 100, 1e-12), 1);
  EXPECT_GT(bound_share(94.9, 100, 1e-12), 1);
}

TEST(StatisticalBound, JustInsideAndPastTwoPicoseconds) {
  EXPECT_LT(bound_share(11.9, 10, 1e-12), 1);
  EXPECT_GT(bound_share(12.1, 10, 1e-12), 1);
  EXPECT_GT(bound_share(-12.1, -10, 1e-12), 1);
  // The same 2 ps in a library whose time unit is 1 ns.
  EXPECT_LT(bound_share(0.0119, 0.010, 1e-9), 1);
  EXPECT_GT(bound_share(0.0121, 0.010, 1e-9), 1);
}

TEST(StatisticalBound, AttributeNamesAreUniqueAndComplete) {
  auto names = racorr::app::model_attribute_names();
  ASSERT_EQ(names.size(), 16u);
  std::set<std::string> unique(names.begin(), names.end());
  EXPECT_EQ(unique.size(), 16u);
  EXPECT_TRUE(unique.count("racorr_cell_rise_t0"));
  EXPECT_TRUE(unique.count("racorr_fall_transition_sigma"));
}

// LIBERTY ATTRIBUTES

racorr::liberty::LibraryData attribute_library() {
  racorr::liberty::LibraryData library;
  library.name = "racorr_attribute_test";
  library.header.time_unit = "1ps";
  library.header.capacitive_load_unit = "1,ff";
  library.voltage = 0.7;
  library.temperature = 25;
  racorr::liberty::CellData cell;
  cell.name = "INVx1_ASAP7_75t_R";
  cell.leakage.push_back({"(A)", 1});
  racorr::liberty::PinData y{"Y", "output", "(!A)", 0, 0, 46.08, {}};
  racorr::liberty::TimingData timing;
  timing.group.related_pin = "A";
  timing.group.timing_sense = "negative_unate";
  timing.group.timing_type = "combinational";
  timing.has_rise = true;
  timing.cell_rise = racorr::model::Table({5, 10}, {0.72, 1.44});
  timing.cell_rise.values = {{1, 2}, {3, 4}};
  timing.rise_transition = timing.cell_rise;
  timing.attributes.push_back({"racorr_cell_rise_a", 19.50123456789});
  y.timing.push_back(timing);
  cell.pins.push_back(y);
  library.cells.push_back(cell);
  return library;
}

TEST(StatisticalLiberty, DeclaredAttributeReadsBackWithTenDigits) {
  auto library = attribute_library();
  library.defines = racorr::app::model_attribute_names();
  std::string text = racorr::liberty::write_library(library);
  EXPECT_NE(text.find("define (racorr_cell_rise_a, timing, float);"), std::string::npos);
  std::istringstream input(text);
  racorr::liberty::Group root = racorr::liberty::parse(input, "attribute test");
  const auto* timing = root.children("cell").front()->children("pin").front()->children("timing").front();
  EXPECT_EQ(timing->value("racorr_cell_rise_a"), "19.50123457");
}

TEST(StatisticalLiberty, UndeclaredAttributeFails) {
  EXPECT_PRED_FORMAT2(testing::IsSubstring, "racorr_cell_rise_a", message_of<std::invalid_argument>([] {
                        racorr::liberty::write_library(attribute_library());
                      }));
}

// MEAN CHECK SUMMARY

TEST(StatisticalMeanSummary, WorstErrorAndCountsInEitherOrder) {
  for (bool reversed : {false, true}) {
    racorr::app::ViewSummary summary;
    std::vector<std::pair<double, size_t>> points = {{0.4, 25}, {0.9, 120}, {0.2, 50}};
    if (reversed) std::reverse(points.begin(), points.end());
    for (const auto& [error, samples] : points) racorr::app::record_mean_check(summary, error, samples);
    EXPECT_DOUBLE_EQ(summary.mean_check_error, 0.9);
    EXPECT_EQ(summary.mean_check_least, 25u);
    EXPECT_EQ(summary.mean_check_most, 120u);
    racorr::app::ViewSummary playback;
    for (double error : {reversed ? 1.3 : 0.7, reversed ? 0.7 : 1.3}) racorr::app::record_mean_playback(playback, error);
    EXPECT_DOUBLE_EQ(playback.mean_playback_error, 1.3);
  }
}

// GATE SOURCES

TEST(StatisticalDeck, EachWindowCarriesItsOwnShift) {
  std::string folder = racorr::support::temp_folder("shifts");
  racorr::kit::Kit kit = racorr::kit::Kit::open("asap7");
  racorr::kit::Cell cell = kit.cell("INVx1_ASAP7_75t_R");
  racorr::kit::Header header = kit.header(racorr::kit::find_flavour("R"), racorr::kit::Process::TT);
  racorr::kit::Corner corner{"tt_0p70v_25c", racorr::kit::Process::TT, 0.7, 25, 1, true};
  racorr::sim::Settings settings = racorr::support::settings_in(folder);
  racorr::sim::Limits limits;
  racorr::sim::CornerReport report;
  racorr::sim::ArcSession session(kit, cell, corner, header, settings, limits, report);
  ASSERT_EQ(session.devices().size(), 2u);
  ASSERT_EQ(session.sequences().front().last, 2u);

  racorr::sim::PointSpec spec{"t", 20e-12, 5.76e-15, 0, 100e-12, 1e-12};
  std::string typical = session.transient(spec);
  EXPECT_EQ(typical.find("alter @"), std::string::npos);
  EXPECT_NE(typical.find("reset\noption method=gear\n"), std::string::npos) << typical;

  // Device 0 steps to +10 mV after the start and to -5 mV at the second window; device 1 stays at 0 V.
  spec.shifts = {{0.01, 0}, {-0.005, 0}};
  std::string shifted = session.transient(spec);
  std::string source = session.devices()[0].gate_source;
  for (auto& c : source) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  EXPECT_NE(shifted.find("alter @v.x0." + source + "[pwl] = [ 0 0 0.5p 0.01 100p 0.01 101p -0.005 ]"), std::string::npos)
      << shifted;
  EXPECT_EQ(shifted.find("[pwl]", shifted.find("[pwl]") + 1), std::string::npos) << shifted;

  spec.shifts = {{0.01, 0}};
  EXPECT_PRED_FORMAT2(testing::IsSubstring, "1 shift rows for 2 edge windows",
                      message_of<std::invalid_argument>([&] { session.transient(spec); }));
  spec.shifts = {{0.01}, {0.01}};
  EXPECT_PRED_FORMAT2(testing::IsSubstring, "1 values for 2 devices",
                      message_of<std::invalid_argument>([&] { session.transient(spec); }));
  fs::remove_all(folder);
}

// DIES

// Sample i is the same die at every corner, and another instance path is another die.
TEST(StatisticalDeck, ASampleIsOneDieAtEveryCorner) {
  std::string folder = racorr::support::temp_folder("dies");
  racorr::kit::Kit kit = racorr::kit::Kit::open("asap7");
  racorr::kit::Cell cell = kit.cell("NOR3xp33_ASAP7_75t_L");
  const auto& flavour = racorr::kit::find_flavour("L");
  racorr::sim::Settings settings = racorr::support::settings_in(folder);
  racorr::sim::Limits limits;
  racorr::sim::CornerReport report;
  racorr::kit::Corner nominal{"tt_0p70v_25c", racorr::kit::Process::TT, 0.7, 25, 1, true};
  racorr::kit::Corner slow{"ss_0p63v_100c", racorr::kit::Process::SS, 0.63, 100, 1, true};
  racorr::sim::ArcSession first(kit, cell, nominal, kit.header(flavour, racorr::kit::Process::TT), settings, limits, report);
  racorr::sim::ArcSession second(kit, cell, slow, kit.header(flavour, racorr::kit::Process::SS), settings, limits, report);
  std::vector<double> sigmas;
  for (const auto& device : first.devices()) sigmas.push_back(device.polarity == 'p' ? 0.02 : 0.015);
  size_t windows = first.sequences().front().last;
  racorr::sim::PointSpec at_nominal{"p3x3o0", 40e-12, 2.88e-15, 0, 1e-9, 1e-12};
  racorr::sim::PointSpec at_slow{"p3x3o0", 80e-12, 5.76e-15, 0, 2e-9, 2e-12};

  auto one = racorr::app::sample_spec(at_nominal, cell.name, first.devices(), sigmas, 11, "X0", 17, windows);
  auto other = racorr::app::sample_spec(at_slow, cell.name, second.devices(), sigmas, 11, "X0", 17, windows);
  ASSERT_EQ(one.shifts.size(), windows);
  EXPECT_EQ(one.shifts, other.shifts);
  EXPECT_EQ(one.shifts.front(), one.shifts.back());
  auto alters = [](const std::string& text) {
    std::string lines;
    std::istringstream stream(text);
    for (std::string line; std::getline(stream, line);)
      if (line.rfind("alter @", 0) == 0) lines += line.substr(0, line.find("[pwl]")) + line.substr(line.rfind(' ', line.size() - 3)) + "\n";
    return lines;
  };
  EXPECT_FALSE(alters(first.transient(one)).empty());
  EXPECT_EQ(alters(first.transient(one)), alters(second.transient(other)));

  auto next_stage = racorr::app::sample_spec(at_nominal, cell.name, first.devices(), sigmas, 11, "X1", 17, windows);
  for (size_t k = 0; k < sigmas.size(); ++k) EXPECT_NE(one.shifts[0][k], next_stage.shifts[0][k]) << k;
  auto next_sample = racorr::app::sample_spec(at_nominal, cell.name, first.devices(), sigmas, 11, "X0", 18, windows);
  EXPECT_NE(one.shifts[0], next_sample.shifts[0]);
  EXPECT_NE(one.tag, next_sample.tag);
  fs::remove_all(folder);
}

// INVERTER AT TT 0.70 V 25 C

class StatisticalInverter : public testing::Test {
 protected:
  static void SetUpTestSuite() {
    try {
      folder_ = racorr::support::temp_folder("statistical");
      kit_ = std::make_unique<racorr::kit::Kit>(racorr::kit::Kit::open("asap7"));
      cell_ = std::make_unique<racorr::kit::Cell>(kit_->cell("INVx1_ASAP7_75t_R"));
      const auto& flavour = racorr::kit::find_flavour("R");
      header_ = kit_->header(flavour, racorr::kit::Process::TT);
      racorr::sim::Settings settings = racorr::support::settings_in(folder_);
      sigma_ = racorr::sim::extract_sigma(*kit_, flavour, 0.7, settings);
      racorr::kit::Corner corner{"tt_0p70v_25c", racorr::kit::Process::TT, 0.7, 25, 1, true};
      monte_carlo_.samples = 20;
      monte_carlo_.check_pilot = 10;
      monte_carlo_.check_limit = 40;
      result_ = racorr::app::characterise_typical(*kit_, *cell_, corner, header_, settings, {}, &sigma_, &monte_carlo_);
      // The same run with the seed pair and its tail dies, which takes the rest from the cache.
      monte_carlo_.pair = true;
      paired_ = racorr::app::characterise_typical(*kit_, *cell_, corner, header_, settings, {}, &sigma_, &monte_carlo_);
    } catch (const std::exception& error) {
      error_ = error.what();
    }
  }

  static void TearDownTestSuite() {
    fs::remove_all(folder_);
    cell_.reset();
    kit_.reset();
  }

  void SetUp() override { ASSERT_TRUE(error_.empty()) << error_; }

  static const racorr::liberty::TimingData& timing(const racorr::liberty::CellData& cell) {
    for (const auto& pin : cell.pins)
      if (pin.name == "Y" && !pin.timing.empty()) return pin.timing.front();
    throw std::runtime_error("no timing group on Y");
  }

  static double attribute(const racorr::liberty::TimingData& timing, const std::string& name) {
    for (const auto& [key, value] : timing.attributes)
      if (key == name) return value;
    throw std::runtime_error("no attribute " + name);
  }

  static racorr::kit::CellNetlist netlist() {
    return racorr::kit::extract_cell(kit_->netlist_path(racorr::kit::find_flavour("R")), "INVx1_ASAP7_75t_R");
  }

  // A hand deck of the inverter with each gate source at its shift, one device a value in the
  // netlist's order: the delay of A falling to Y rising (rise) or A rising to Y falling, in ps.
  static double hand_delay(const std::vector<double>& shifts, bool rise, double slew, double load) {
    racorr::kit::CellNetlist cell = netlist();
    std::string folder = folder_ + "/hand";
    fs::create_directories(folder);
    std::string text = cell.text;
    for (size_t k = 0; k < shifts.size(); ++k) {
      std::regex source_line("\n(" + cell.devices[k].gate_source + " \\S+ \\S+) 0\n");
      if (!std::regex_search(text, source_line)) throw std::runtime_error("no source line " + cell.devices[k].gate_source);
      text = std::regex_replace(text, source_line, "\n$1 " + std::to_string(shifts[k]) + "\n");
    }
    std::ofstream(folder + "/cell.sp") << text;
    std::ofstream(folder + "/.spiceinit") << "set num_threads=1\nosdi " << kit_->osdi_path() << "\n";
    std::string ports;
    for (const auto& port : cell.ports) ports += " " + port;
    double ramp = slew / 0.8 * header_.slew_derate;  // full ramp of a 10 to 90 % slew
    std::string from = rise ? "0.7" : "0", to = rise ? "0" : "0.7";
    std::ofstream(folder + "/hand.sp") << "* INVx1 with its gate sources set, by hand\n"
                                       << ".include " << kit_->model_path(racorr::kit::Process::TT) << "\n"
                                       << ".include cell.sp\n.temp 25\nVDD VDD 0 0.7\nVSS VSS 0 0\n"
                                       << "VA A 0 PWL(0 " << from << " 300p " << from << " " << 300 + ramp << "p " << to
                                       << ")\nX0" << ports << " INVx1_ASAP7_75t_R\nCL Y 0 " << load << "f\n"
                                       << ".control\noption method=gear\ntran 0.1p 1n 0 0.1p\n"
                                       << "meas tran hand_delay trig v(A) val=0.35 " << (rise ? "fall" : "rise")
                                       << "=1 targ v(Y) val=0.35 " << (rise ? "rise" : "fall") << "=1\nquit\n.endc\n.end\n";
    int status = std::system(("cd '" + folder + "' && ngspice -b hand.sp > hand.log 2>&1").c_str());
    std::ifstream log_file(folder + "/hand.log");
    std::string log((std::istreambuf_iterator<char>(log_file)), std::istreambuf_iterator<char>());
    std::smatch match;
    if (status != 0 || !std::regex_search(log, match, std::regex(R"(hand_delay\s*=\s*([-+0-9.eE]+))")))
      throw std::runtime_error("the hand deck failed: " + log);
    return std::stod(match[1].str()) / 1e-12;
  }

  static std::string folder_, error_;
  static std::unique_ptr<racorr::kit::Kit> kit_;
  static std::unique_ptr<racorr::kit::Cell> cell_;
  static racorr::kit::Header header_;
  static racorr::sim::DeviceSigma sigma_;
  static racorr::app::TypicalResult result_, paired_;
  static racorr::app::MonteCarloSettings monte_carlo_;
};

std::string StatisticalInverter::folder_, StatisticalInverter::error_;
std::unique_ptr<racorr::kit::Kit> StatisticalInverter::kit_;
std::unique_ptr<racorr::kit::Cell> StatisticalInverter::cell_;
racorr::kit::Header StatisticalInverter::header_;
racorr::sim::DeviceSigma StatisticalInverter::sigma_;
racorr::app::TypicalResult StatisticalInverter::result_, StatisticalInverter::paired_;
racorr::app::MonteCarloSettings StatisticalInverter::monte_carlo_;

TEST_F(StatisticalInverter, BothViewsAreWrittenWithEveryAttribute) {
  ASSERT_TRUE(result_.complete);
  ASSERT_TRUE(result_.statistics.complete);
  for (const auto& line : result_.statistics.left_out) EXPECT_EQ(line.rfind("mean: ", 0), 0u) << line;
  EXPECT_EQ(timing(result_.statistics.late).attributes.size(), 16u);
  EXPECT_EQ(timing(result_.statistics.early).attributes.size(), 16u);
  EXPECT_NE(result_.statistics.model_csv.find("cdf,Y,A,,cell_rise,"), std::string::npos);
  // Eight slews at 0.70 V, so six play-back points for each of the four tables.
  EXPECT_EQ(std::count(result_.statistics.playback_csv.begin(), result_.statistics.playback_csv.end(), '\n'), 25);
  EXPECT_TRUE(result_.statistics.tail_csv.empty());
}

// Every entry of each table of mid lies strictly between those of low and high.
void expect_between(const racorr::liberty::TimingData& low, const racorr::liberty::TimingData& mid,
                    const racorr::liberty::TimingData& high) {
  auto check = [](const racorr::model::Table& below, const racorr::model::Table& middle, const racorr::model::Table& above) {
    ASSERT_FALSE(middle.values.empty());
    for (size_t i = 0; i < middle.values.size(); ++i)
      for (size_t j = 0; j < middle.values[i].size(); ++j) {
        EXPECT_LT(below.values[i][j], middle.values[i][j]) << i << " " << j;
        EXPECT_LT(middle.values[i][j], above.values[i][j]) << i << " " << j;
      }
  };
  check(low.cell_rise, mid.cell_rise, high.cell_rise);
  check(low.cell_fall, mid.cell_fall, high.cell_fall);
  check(low.rise_transition, mid.rise_transition, high.rise_transition);
  check(low.fall_transition, mid.fall_transition, high.fall_transition);
}

TEST_F(StatisticalInverter, EarlyBelowTypicalBelowLateAtEveryEntry) {
  expect_between(timing(result_.statistics.early), timing(result_.cell), timing(result_.statistics.late));
}

// The reference entry of the late table against the written typical entry plus the addition from
// the attributes, A / (Vgs - mu - 3 sigma) - A / (Vgs - mu).
TEST_F(StatisticalInverter, ReferenceEntryFollowsTheAttributes) {
  const auto& typical = timing(result_.cell);
  const auto& late = timing(result_.statistics.late);
  const auto& early = timing(result_.statistics.early);
  size_t i = racorr::model::reference_index(typical.cell_rise.index_1.size());
  size_t j = racorr::model::reference_index(typical.cell_rise.index_2.size());
  double a = attribute(late, "racorr_cell_rise_a"), mu = attribute(late, "racorr_cell_rise_mu");
  double sigma = attribute(late, "racorr_cell_rise_sigma");
  EXPECT_NEAR(late.cell_rise.values[i][j], typical.cell_rise.values[i][j] + a / (0.7 - mu - 3 * sigma) - a / (0.7 - mu), 1e-9);
  EXPECT_NEAR(early.cell_rise.values[i][j], typical.cell_rise.values[i][j] + a / (0.7 - mu + 3 * sigma) - a / (0.7 - mu), 1e-9);
}

// A second simulation: the inverter's rise is set by its PMOS (weight above 0.99 at the
// reference point), so a hand deck with that PMOS alone 3 sigma slower must give the late rise
// delay at the reference entry. A factor of 2 in sigma or the fall edge in its place is several
// picoseconds off.
TEST_F(StatisticalInverter, LateRiseMatchesAHandDeckAtThreeSigma) {
  const auto& typical = timing(result_.cell);
  const auto& late = timing(result_.statistics.late);
  size_t i = racorr::model::reference_index(typical.cell_rise.index_1.size());
  size_t j = racorr::model::reference_index(typical.cell_rise.index_2.size());
  std::vector<double> shifts;
  for (const auto& device : netlist().devices) shifts.push_back(device.polarity == 'p' ? 3 * sigma_.of('p', device.fins) : 0);
  double hand = hand_delay(shifts, true, typical.cell_rise.index_1[i], typical.cell_rise.index_2[j]);
  double written = late.cell_rise.values[i][j], base = typical.cell_rise.values[i][j];
  EXPECT_GT(written - base, 1.0) << "the late addition is too small to tell a factor of 2";
  EXPECT_NEAR(written, hand, std::max(0.02 * hand, 0.5)) << "typical " << base << " ps";
}

// The same at a grid point between lattice points, (1, 1), which runs its own sensitivities: its
// runs lie along its own direction, so the hand deck with the PMOS alone at 3 sigma holds there too.
TEST_F(StatisticalInverter, OffLatticeLateRiseMatchesAHandDeckAtThreeSigma) {
  const auto& typical = timing(result_.cell);
  const auto& late = timing(result_.statistics.late);
  std::string where = racorr::liberty::format_value(typical.cell_rise.index_1[1]) + "," +
                      racorr::liberty::format_value(typical.cell_rise.index_2[1]) + ",";
  EXPECT_NE(result_.statistics.model_csv.find("sensitivity,Y,A,,cell_rise," + where), std::string::npos);
  EXPECT_EQ(result_.statistics.model_csv.find("borrowed_direction"), std::string::npos);
  std::vector<double> shifts;
  for (const auto& device : netlist().devices) shifts.push_back(device.polarity == 'p' ? 3 * sigma_.of('p', device.fins) : 0);
  double hand = hand_delay(shifts, true, typical.cell_rise.index_1[1], typical.cell_rise.index_2[1]);
  double written = late.cell_rise.values[1][1], base = typical.cell_rise.values[1][1];
  EXPECT_GT(written - base, 1.0) << "the late addition is too small to tell a factor of 2";
  EXPECT_NEAR(written, hand, std::max(0.02 * hand, 0.5)) << "typical " << base << " ps";
}

// A mean table is written only where it lies strictly between early and late at every entry;
// otherwise it is left out with the entry that crossed.
TEST_F(StatisticalInverter, MeanViewLiesBetweenEarlyAndLate) {
  ASSERT_TRUE(result_.statistics.has_mean);
  const racorr::liberty::CellData& mean = result_.statistics.mean;
  bool written = std::any_of(mean.pins.begin(), mean.pins.end(), [](const auto& pin) { return !pin.timing.empty(); });
  if (written) {
    EXPECT_TRUE(timing(mean).attributes.empty());
    expect_between(timing(result_.statistics.early), timing(mean), timing(result_.statistics.late));
    return;
  }
  size_t crossed = 0;
  for (const auto& line : result_.statistics.left_out)
    if (line.rfind("mean: ", 0) == 0) {
      EXPECT_NE(line.find("is not below late"), std::string::npos) << line;
      ++crossed;
    }
  EXPECT_GT(crossed, 0u);
}

// Two estimates of one mean: the sensitivities' second-order model and the control-variate
// Monte Carlo mean of the samples agree at nominal supply, where the delay is nearly quadratic.
// The sigmas are compared where the model sigma is above 0.1 ps, because the fall slew at the
// reference point (80 ps, 2.88 fF) moves by about 0.03 ps a sigma, near the resolution of the runs.
TEST_F(StatisticalInverter, ModelMeanAgreesWithTheControlVariateMean) {
  size_t summaries = 0;
  for (const auto& summary : paired_.statistics.summaries) {
    ASSERT_TRUE(summary.has_samples) << summary.arc;
    ASSERT_TRUE(summary.has_cv_sigma) << summary.arc;
    ASSERT_TRUE(summary.has_pair) << summary.arc;
    EXPECT_EQ(summary.samples, 20u);
    EXPECT_NEAR(summary.cv_mean, summary.model_mean, std::max(0.005 * summary.model_mean, 0.05)) << summary.arc;
    if (summary.model_sigma > 0.1) {
      EXPECT_NEAR(summary.cv_sigma, summary.model_sigma, 0.1 * summary.model_sigma) << summary.arc;
      EXPECT_NEAR(summary.pair_cv_sigma, summary.cv_sigma, 0.15 * summary.cv_sigma) << summary.arc;
    }
    EXPECT_GE(summary.mean_check_least, 10u);
    EXPECT_LE(summary.mean_check_most, 40u);
    EXPECT_TRUE(summary.mean_problem.empty() || summary.mean_problem.rfind("the mean entry at", 0) == 0)
        << summary.arc << ": " << summary.mean_problem;
    ++summaries;
  }
  EXPECT_EQ(summaries, 4u);
  EXPECT_EQ(std::count(paired_.statistics.mean_check_csv.begin(), paired_.statistics.mean_check_csv.end(), '\n'), 17);
  EXPECT_EQ(std::count(paired_.statistics.monte_carlo_csv.begin(), paired_.statistics.monte_carlo_csv.end(), '\n'), 9);
}

// A second simulation of the tail figures: the inverter's rise delay is set by its PMOS, so the
// weighted 3-sigma points of the pair seed's tail dies lie near hand decks with that PMOS alone
// 3 sigma slower and faster. A swapped side or a factor of 2 in the weights is a sigma or more off.
TEST_F(StatisticalInverter, TailPointsMatchHandDecksAtThreeSigma) {
  ASSERT_EQ(std::count(paired_.statistics.tail_csv.begin(), paired_.statistics.tail_csv.end(), '\n'), 9);
  const auto& typical = timing(result_.cell);
  size_t i = racorr::model::reference_index(typical.cell_rise.index_1.size());
  size_t j = racorr::model::reference_index(typical.cell_rise.index_2.size());
  const racorr::app::ViewSummary* rise = nullptr;
  for (const auto& summary : paired_.statistics.summaries)
    if (summary.arc == "Y A cell_rise") rise = &summary;
  ASSERT_NE(rise, nullptr);
  ASSERT_TRUE(rise->has_tail);
  for (double s : {3.0, -3.0}) {
    std::vector<double> shifts;
    for (const auto& device : netlist().devices) shifts.push_back(device.polarity == 'p' ? s * sigma_.of('p', device.fins) : 0);
    double hand = hand_delay(shifts, true, typical.cell_rise.index_1[i], typical.cell_rise.index_2[j]);
    double tail = s > 0 ? rise->tail_upper : rise->tail_lower;
    EXPECT_NEAR(tail, hand, 0.3 * rise->cv_sigma) << "s = " << s;
  }
}

// Where the pair seed leaves a table out, only its tail check does, and it says by how much.
TEST_F(StatisticalInverter, PairLeavesOutOnlyByItsTailCheck) {
  for (const auto& line : paired_.statistics.left_out)
    EXPECT_NE(line.find(": pair tail: "), std::string::npos) << line;
  for (const auto& summary : paired_.statistics.summaries) EXPECT_TRUE(summary.has_tail) << summary.arc;
}

TEST_F(StatisticalInverter, HistogramsHoldEverySample) {
  std::istringstream rows(paired_.statistics.histogram_csv);
  std::string line;
  std::getline(rows, line);
  ASSERT_EQ(line, "role,seed,pin,related_pin,when,table,bin,low,high,count");
  std::map<std::string, long> counts;
  while (std::getline(rows, line)) {
    std::vector<std::string> fields;
    std::istringstream cells(line);
    for (std::string field; std::getline(cells, field, ',');) fields.push_back(field);
    if (line.back() == ',') fields.push_back("");
    ASSERT_EQ(fields.size(), 10u) << line;
    counts[fields[0] + " " + fields[1] + " " + fields[5]] += std::stol(fields[9]);
  }
  EXPECT_EQ(counts.size(), 8u);
  for (const auto& [key, count] : counts) EXPECT_EQ(count, 20) << key;
}

// A second simulation of one die: a hand deck with both gate sources at the shifts of the sample
// gives the delay that the sample's run recorded. The sample is the one of the first 20 whose
// shift on the edge's own device is largest, so a swapped device or a sign or factor of 2 on the
// shift is picoseconds off.
TEST_F(StatisticalInverter, SampleMatchesAHandDeck) {
  const auto& typical = timing(result_.cell);
  size_t i = racorr::model::reference_index(typical.cell_rise.index_1.size());
  size_t j = racorr::model::reference_index(typical.cell_rise.index_2.size());
  racorr::kit::CellNetlist cell = netlist();
  ASSERT_EQ(cell.devices.size(), 2u);
  auto shifts_of = [&](size_t sample) {
    std::vector<double> shifts;
    for (const auto& device : cell.devices)
      shifts.push_back(racorr::model::device_shift(11, "X0", "INVx1_ASAP7_75t_R", device.name, sample,
                                                   sigma_.of(device.polarity, device.fins)));
    return shifts;
  };
  auto recorded = [&](size_t sample, const std::string& table) {
    std::istringstream rows(result_.statistics.samples_csv);
    std::string prefix = "reference,11," + std::to_string(sample) + ",Y,A,," + table + ",";
    for (std::string line; std::getline(rows, line);)
      if (line.rfind(prefix, 0) == 0) return std::stod(line.substr(prefix.size()));
    throw std::runtime_error("no sample row " + prefix);
  };
  for (bool rise : {true, false}) {
    size_t device = cell.devices[0].polarity == (rise ? 'p' : 'n') ? 0 : 1, chosen = 0;
    for (size_t sample = 1; sample < 20; ++sample)
      if (std::abs(shifts_of(sample)[device]) > std::abs(shifts_of(chosen)[device])) chosen = sample;
    std::string table = rise ? "cell_rise" : "cell_fall";
    double base = rise ? typical.cell_rise.values[i][j] : typical.cell_fall.values[i][j];
    double from_deck = hand_delay(shifts_of(chosen), rise, typical.cell_rise.index_1[i], typical.cell_rise.index_2[j]);
    double from_run = recorded(chosen, table);
    EXPECT_GT(std::abs(from_deck - base), 1.0) << table << ": the sample is too close to typical to tell a sign";
    EXPECT_NEAR(from_run, from_deck, std::max(0.02 * from_deck, 0.5)) << table << " sample " << chosen;
  }
}

}  // namespace
