#include <gtest/gtest.h>

#include "support.h"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <memory>
#include <regex>
#include <sstream>

#include "app/characterise.h"
#include "kit/netlist.h"
#include "kit/supply.h"
#include "liberty/reader.h"
#include "sim/deck.h"

namespace fs = std::filesystem;

namespace {

using racorr::app::Settings;
using racorr::app::TypicalResult;
using racorr::kit::Corner;
using racorr::kit::Process;
using racorr::support::message_of;

const char* kCell = "NOR3xp33_ASAP7_75t_L";

std::string make_temp_folder(const std::string& name) { return racorr::support::temp_folder(name); }

Settings make_settings(const std::string& folder) { return racorr::support::settings_in(folder); }

std::string read_text(const std::string& path) {
  std::ifstream input(path);
  std::ostringstream text;
  text << input.rdbuf();
  return text.str();
}

// CELLS THAT ARE NOT WRITTEN

TEST(Characterise, OutputRelatedGroupsKeepTheCellOut) {
  std::string folder = make_temp_folder("fa");
  racorr::kit::Kit kit = racorr::kit::Kit::open("asap7");
  racorr::kit::Cell cell = kit.cell("FAx1_ASAP7_75t_SL");
  racorr::kit::Header header = kit.header(racorr::kit::find_flavour("SL"), Process::TT);
  Corner corner{"tt_0p70v_25c", Process::TT, 0.7, 25, 1, true};
  TypicalResult result = racorr::app::characterise_typical(kit, cell, corner, header, make_settings(folder));
  EXPECT_FALSE(result.complete);
  ASSERT_FALSE(result.report.failures.empty());
  EXPECT_NE(result.report.failures.front().find("SN from CON"), std::string::npos) << result.report.failures.front();
  EXPECT_EQ(result.report.sessions, 0);
  fs::remove_all(folder);
}

// The cell's netlist and a .spiceinit that loads the OSDI model, in a new folder, and the opening
// lines of a hand deck at TT 0.70 V 25 C: the cell and A on a straight ramp whose 10-90 % time is
// 20 ps (a full ramp of 25 ps) from 100 ps.
std::string hand_deck_head(const racorr::kit::Kit& kit, const std::string& folder, const std::string& flavour,
                           const std::string& cell, const std::string& title) {
  fs::create_directories(folder);
  racorr::kit::CellNetlist netlist = racorr::kit::extract_cell(kit.netlist_path(racorr::kit::find_flavour(flavour)), cell);
  std::ofstream(folder + "/cell.sp") << netlist.text;
  std::ofstream(folder + "/.spiceinit") << "set num_threads=1\nosdi " << kit.osdi_path() << "\n";
  std::string ports;
  for (const auto& port : netlist.ports) ports += " " + port;
  return "* " + title + "\n.include " + kit.model_path(Process::TT) + "\n.include cell.sp\n.temp 25\n" +
         "VDD VDD 0 0.7\nVSS VSS 0 0\nVA A 0 PWL(0 0 100p 0 125p 0.7)\nX0" + ports + " " + cell + "\n";
}

// The reason the cell is kept out: SN waits for CON, so an SN table taken with CON unloaded, the
// only one that OpenSTA reads without a warning, is early whenever CON carries a load.
double full_adder_sum_delay(const racorr::kit::Kit& kit, const std::string& folder, const std::string& carry_load) {
  std::string head = hand_deck_head(kit, folder, "SL", "FAx1_ASAP7_75t_SL", "FAx1 A rise to SN with B high and CI low");
  std::ofstream(folder + "/sum.sp") << head
                                    << "VB B 0 0.7\n"
                                    << "VCI CI 0 0\n"
                                    << "CCON CON 0 " << carry_load << "\n"
                                    << "CSN SN 0 0.72f\n"
                                    << ".control\n"
                                    << "option method=gear\n"
                                    << "tran 1p 1n 0 1p\n"
                                    << "meas tran sum_delay trig v(A) val=0.35 rise=1 targ v(SN) val=0.35 cross=1\n"
                                    << "quit\n"
                                    << ".endc\n"
                                    << ".end\n";
  int status = std::system(("cd '" + folder + "' && ngspice -b sum.sp > sum.log 2>&1").c_str());
  std::string log = read_text(folder + "/sum.log");
  std::smatch match;
  if (status != 0 || !std::regex_search(log, match, std::regex(R"(sum_delay\s*=\s*([-+0-9.eE]+))")))
    throw std::runtime_error("FAx1 sum run failed: " + log.substr(0, 400));
  return std::stod(match[1].str());
}

TEST(Characterise, FullAdderSumWaitsForTheCarryLoad) {
  std::string folder = make_temp_folder("fa_sum");
  racorr::kit::Kit kit = racorr::kit::Kit::open("asap7");
  double unloaded = full_adder_sum_delay(kit, folder + "/unloaded", "0");
  double loaded = full_adder_sum_delay(kit, folder + "/loaded", "46.08f");
  std::cout << "FAx1 A rise to SN at TT 0.70 V 25 C, 20 ps, SN 0.72 fF: " << unloaded * 1e12 << " ps with CON unloaded, "
            << loaded * 1e12 << " ps with CON at 46.08 fF\n";
  EXPECT_GT(unloaded, 0);
  EXPECT_GT(loaded, 4 * unloaded);
  fs::remove_all(folder);
}

// TYPICAL CORNER

// One characterisation of NOR3 at the nominal corner takes over half a minute, so the suite
// runs it once and every test below reads the shared result.
class CharacteriseNor3 : public ::testing::Test {
 protected:
  static void SetUpTestSuite() {
    folder_ = make_temp_folder("nor3");
    try {
      kit_ = std::make_unique<racorr::kit::Kit>(racorr::kit::Kit::open("asap7"));
      racorr::kit::Cell cell = kit_->cell(kCell);
      racorr::kit::Header header = kit_->header(racorr::kit::find_flavour("L"), Process::TT);
      Corner corner{"tt_0p70v_25c", Process::TT, 0.7, 25, 1, true};
      result_ = racorr::app::characterise_typical(*kit_, cell, corner, header, make_settings(folder_));
    } catch (const std::exception& error) {
      error_ = error.what();
    }
  }

  static void TearDownTestSuite() {
    fs::remove_all(folder_);
    kit_.reset();
  }

  void SetUp() override { ASSERT_TRUE(error_.empty()) << error_; }

  static const racorr::liberty::PinData& output() {
    for (const auto& pin : result_.cell.pins)
      if (pin.name == "Y") return pin;
    throw std::runtime_error("no pin Y in the result");
  }

  static const racorr::liberty::TimingData& timing_of(const std::string& related) {
    for (const auto& timing : output().timing)
      if (timing.group.related_pin == related) return timing;
    throw std::runtime_error("no timing group for " + related);
  }

  static std::string folder_;
  static std::string error_;
  static std::unique_ptr<racorr::kit::Kit> kit_;
  static TypicalResult result_;
};

std::string CharacteriseNor3::folder_;
std::string CharacteriseNor3::error_;
std::unique_ptr<racorr::kit::Kit> CharacteriseNor3::kit_;
TypicalResult CharacteriseNor3::result_;

TEST_F(CharacteriseNor3, ResultIsComplete) {
  std::string failures;
  for (const auto& failure : result_.report.failures) failures += failure + "\n";
  ASSERT_TRUE(result_.complete) << failures;
  EXPECT_TRUE(result_.report.failures.empty()) << failures;
  EXPECT_EQ(result_.cell.name, kCell);
  ASSERT_EQ(result_.cell.pins.size(), 4u);
  ASSERT_EQ(output().timing.size(), 3u);
  for (const auto& timing : output().timing) {
    EXPECT_TRUE(timing.has_rise) << timing.group.related_pin;
    EXPECT_TRUE(timing.has_fall) << timing.group.related_pin;
  }
}

// NOR3xp33 rises in about 490 ps at 23.04 fF even at nominal supply, past the kit's last
// slew index of 320 ps
TEST_F(CharacteriseNor3, SlewAxisCoversTheLargestOutputSlew) {
  ASSERT_TRUE(result_.complete);
  double largest = 0, last = 0;
  for (const auto& timing : output().timing)
    for (const auto* table : {&timing.rise_transition, &timing.fall_transition}) {
      last = table->index_1.back();
      for (const auto& row : table->values)
        for (double value : row) largest = std::max(largest, value);
    }
  EXPECT_GT(largest, 320);
  EXPECT_GE(last, largest);
  EXPECT_EQ(result_.report.slew_axis.back(), last);
}

TEST_F(CharacteriseNor3, EveryTableEntryIsFinite) {
  ASSERT_TRUE(result_.complete);
  for (const auto& timing : output().timing)
    for (const auto* table : {&timing.cell_rise, &timing.rise_transition, &timing.cell_fall, &timing.fall_transition}) {
      EXPECT_NO_THROW(table->check()) << timing.group.related_pin;
      EXPECT_GE(table->index_1.size(), 7u);
      EXPECT_EQ(table->index_2.size(), 7u);
      for (const auto& row : table->values)
        for (double value : row) {
          EXPECT_TRUE(std::isfinite(value)) << timing.group.related_pin;
          EXPECT_GT(value, 0) << timing.group.related_pin;
        }
    }
  for (const auto& pin : result_.cell.pins) {
    if (pin.direction != "input") continue;
    EXPECT_GT(pin.rise_capacitance, 0) << pin.name;
    EXPECT_GT(pin.fall_capacitance, 0) << pin.name;
    EXPECT_LT(pin.rise_capacitance, 5) << pin.name;
  }
}

TEST_F(CharacteriseNor3, RiseExceedsFallAtTheLargestLoad) {
  ASSERT_TRUE(result_.complete);
  for (const auto& timing : output().timing)
    for (size_t i = 0; i < timing.cell_rise.values.size(); ++i) {
      EXPECT_GT(timing.cell_rise.values[i].back(), timing.cell_fall.values[i].back())
          << timing.group.related_pin << " row " << i;
      EXPECT_GT(timing.rise_transition.values[i].back(), timing.fall_transition.values[i].back())
          << timing.group.related_pin << " row " << i;
    }
}

TEST_F(CharacteriseNor3, LeakageLargestWithAllInputsLow) {
  ASSERT_TRUE(result_.complete);
  const auto& leakage = result_.cell.leakage;
  ASSERT_EQ(leakage.size(), 8u);
  auto largest = std::max_element(leakage.begin(), leakage.end(),
                                  [](const auto& left, const auto& right) { return left.power < right.power; });
  EXPECT_EQ(largest->when, "(!A * !B * !C)");
  for (const auto& state : leakage) {
    EXPECT_GT(state.power, 0) << state.when;
    if (&state == &*largest) continue;
    EXPECT_LT(state.power, largest->power) << state.when;
  }
}

TEST_F(CharacteriseNor3, MaxStepIsACandidate) {
  ASSERT_TRUE(result_.complete);
  const std::vector<double> steps = {1e-12, 2e-12, 5e-12, 10e-12, 20e-12};
  double step = result_.report.max_step;
  auto matches = [&](double candidate) { return std::abs(step - candidate) < 1e-18; };
  EXPECT_TRUE(std::any_of(steps.begin(), steps.end(), matches)) << step;
  EXPECT_LE(step, 20e-12 * (1 + 1e-9));
}

TEST_F(CharacteriseNor3, CellMissingFromTheNetlistFails) {
  racorr::kit::Cell cell = kit_->cell(kCell);
  cell.name = "NOR3xp99_ASAP7_75t_L";
  racorr::kit::Header header = kit_->header(racorr::kit::find_flavour("L"), Process::TT);
  Corner corner{"tt_0p70v_25c", Process::TT, 0.7, 25, 1, true};
  Settings settings = make_settings(folder_ + "/missing");
  std::string message = message_of<racorr::kit::KitError>(
      [&] { racorr::app::characterise_typical(*kit_, cell, corner, header, settings); });
  EXPECT_PRED_FORMAT2(testing::IsSubstring, "no subcircuit NOR3xp99_ASAP7_75t_L", message);
}

// HAND DECK

struct HandRun {
  std::map<std::string, double> values;
  std::string log;
};

// A rising with B and C low and 2.88 fF on Y, then the operating point with every input low.
HandRun run_hand_deck(const racorr::kit::Kit& kit, const std::string& folder) {
  std::string head = hand_deck_head(kit, folder, "L", kCell, "NOR3 A fall by hand");
  std::ofstream(folder + "/hand.sp") << head
                                     << "VB B 0 0\n"
                                     << "VC C 0 0\n"
                                     << "CL Y 0 2.88f\n"
                                     << ".control\n"
                                     << "tran 0.1p 600p\n"
                                     << "meas tran hand_delay trig v(A) val=0.35 rise=1 targ v(Y) val=0.35 fall=1\n"
                                     << "meas tran hand_slew trig v(Y) val=0.63 fall=1 targ v(Y) val=0.07 fall=1\n"
                                     << "op\n"
                                     << "let hand_leakage = -i(VDD)\n"
                                     << "print hand_leakage\n"
                                     << "quit\n"
                                     << ".endc\n"
                                     << ".end\n";
  HandRun run;
  int status = std::system(("cd '" + folder + "' && ngspice -b hand.sp > hand.log 2>&1").c_str());
  run.log = read_text(folder + "/hand.log");
  if (status != 0) return run;
  for (const char* name : {"hand_delay", "hand_slew", "hand_leakage"}) {
    std::smatch match;
    if (std::regex_search(run.log, match, std::regex(std::string(name) + R"(\s*=\s*([-+0-9.eE]+))")))
      run.values[name] = std::stod(match[1].str());
  }
  return run;
}

TEST_F(CharacteriseNor3, FallDelayAndSlewMatchAHandDeck) {
  ASSERT_TRUE(result_.complete);
  const racorr::liberty::TimingData& timing = timing_of("A");
  ASSERT_DOUBLE_EQ(timing.cell_fall.index_1.at(2), 20);
  ASSERT_DOUBLE_EQ(timing.cell_fall.index_2.at(3), 2.88);
  HandRun hand = run_hand_deck(*kit_, folder_ + "/hand");
  ASSERT_EQ(hand.values.count("hand_delay"), 1u) << hand.log;
  ASSERT_EQ(hand.values.count("hand_slew"), 1u) << hand.log;

  double delay = hand.values["hand_delay"] / 1e-12, slew = hand.values["hand_slew"] / 1e-12;
  EXPECT_GT(delay, 1);
  EXPECT_NEAR(timing.cell_fall.values[2][3], delay, std::max(0.02 * delay, 0.3)) << "hand " << delay << " ps";
  EXPECT_NEAR(timing.fall_transition.values[2][3], slew, std::max(0.02 * slew, 0.3)) << "hand " << slew << " ps";

  ASSERT_EQ(hand.values.count("hand_leakage"), 1u) << hand.log;
  double leakage = hand.values["hand_leakage"] * 0.7 / 1e-12;
  const racorr::liberty::LeakageState& low = result_.cell.leakage.at(0);
  ASSERT_EQ(low.when, "(!A * !B * !C)");
  EXPECT_NEAR(low.power, leakage, 0.02 * leakage) << "hand " << leakage << " pW";
}

TEST_F(CharacteriseNor3, CapacitanceNearTheShippedLiberty) {
  ASSERT_TRUE(result_.complete);
  racorr::liberty::Group shipped =
      racorr::liberty::read_file(kit_->liberty_path("SIMPLE", racorr::kit::find_flavour("L"), Process::TT));
  const racorr::liberty::Group* cell = shipped.child("cell", kCell);
  ASSERT_NE(cell, nullptr);
  for (const auto& pin : result_.cell.pins) {
    if (pin.direction != "input") continue;
    const racorr::liberty::Group* reference = cell->child("pin", pin.name);
    ASSERT_NE(reference, nullptr) << pin.name;
    double rise = reference->number("rise_capacitance"), fall = reference->number("fall_capacitance");
    EXPECT_NEAR(pin.rise_capacitance, rise, 0.25 * rise) << pin.name;
    EXPECT_NEAR(pin.fall_capacitance, fall, 0.25 * fall) << pin.name;
  }
}

}  // namespace

// LEAKAGE READING

TEST(LeakagePlausible, JustPastTheCeilingFails) {
  EXPECT_TRUE(racorr::app::leakage_plausible(0.999e-3, 1e-3));
  EXPECT_TRUE(racorr::app::leakage_plausible(-0.999e-3, 1e-3));
  EXPECT_FALSE(racorr::app::leakage_plausible(1.001e-3, 1e-3));
  EXPECT_FALSE(racorr::app::leakage_plausible(-1.001e-3, 1e-3));
  EXPECT_FALSE(racorr::app::leakage_plausible(7e38, 1e-3));
  EXPECT_FALSE(racorr::app::leakage_plausible(std::nan(""), 1e-3));
}

// SLEW AXIS EXTENSION

TEST(SlewExtension, AxisThatCoversNeedsNoPoint) {
  EXPECT_TRUE(racorr::app::slew_extension(320, 320, 8).empty());
  EXPECT_TRUE(racorr::app::slew_extension(320, 100, 8).empty());
}

TEST(SlewExtension, JustPastTheLastPointDoubles) {
  EXPECT_EQ(racorr::app::slew_extension(320, 320.5, 8), (std::vector<double>{640}));
  EXPECT_EQ(racorr::app::slew_extension(320, 641, 8), (std::vector<double>{640, 1280}));
}

TEST(SlewExtension, JustPastTheLimitFails) {
  EXPECT_EQ(racorr::app::slew_extension(320, 641, 2).size(), 2u);
  EXPECT_THROW(racorr::app::slew_extension(320, 641, 1), std::runtime_error);
  EXPECT_THROW(racorr::app::slew_extension(320, 320.5, 0), std::runtime_error);
}

TEST(SlewExtension, GarbledAxisFails) {
  EXPECT_THROW(racorr::app::slew_extension(0, 10, 8), std::invalid_argument);
}
