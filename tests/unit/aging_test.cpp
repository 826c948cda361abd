#include <gtest/gtest.h>

#include "support.h"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>
#include <utility>
#include <vector>

#include "aging/duty.h"
#include "aging/nbti.h"
#include "kit/netlist.h"

namespace aging = racorr::aging;
namespace kit = racorr::kit;

namespace {

using racorr::support::message_of;

const std::string kExample = RACORR_SOURCE_DIR "/tests/cases/aging/nbti.toml";

std::string kit_netlist(const std::string& flavour) {
  const char* pdk_root = std::getenv("PDK_ROOT");
  return std::string(pdk_root ? pdk_root : "") + "/asap7/netlist/asap7sc7p5t_28_" + flavour + ".sp";
}

std::string example_text() {
  std::ifstream input(kExample);
  std::ostringstream text;
  text << input.rdbuf();
  return text.str();
}

// The example with the line of key left out, or replaced by replacement.
std::string example_with(const std::string& key, const std::string& replacement) {
  std::istringstream input(example_text());
  std::string text, line;
  while (std::getline(input, line)) {
    if (line.rfind(key + " ", 0) == 0) {
      if (!replacement.empty()) text += replacement + "\n";
      continue;
    }
    text += line + "\n";
  }
  return text;
}

std::string parse_message(const std::string& text) {
  return message_of<aging::AgingError>([&] { aging::parse_nbti(text, "bad_nbti.toml"); });
}

void expect_names(const std::string& message, const std::vector<std::string>& words) {
  for (const auto& word : words) EXPECT_PRED_FORMAT2(testing::IsSubstring, word, message);
}

const aging::NbtiParameters& example() {
  static const aging::NbtiParameters parameters = aging::read_nbti(kExample);
  return parameters;
}

size_t device_index(const kit::CellNetlist& netlist, const std::string& name) {
  for (size_t i = 0; i < netlist.devices.size(); ++i)
    if (netlist.devices[i].name == name) return i;
  ADD_FAILURE() << "no device " << name << " in " << netlist.cell;
  return 0;
}

std::string replaced(std::string text, const std::string& from, const std::string& to) {
  size_t at = text.find(from);
  EXPECT_NE(at, std::string::npos) << from;
  if (at != std::string::npos) text.replace(at, from.size(), to);
  return text;
}

// A hand-written inverter whose PMOS and NMOS gates are the nets given.
kit::CellNetlist tiny_inverter(const std::string& pmos_gate, const std::string& nmos_gate) {
  kit::CellNetlist netlist;
  netlist.cell = "TINY";
  netlist.ports = {"VSS", "VDD", "A", "B", "Y"};
  netlist.devices = {{"N0", "VTN0", 'n', "nmos_lvt", 1, 2e-8}, {"N1", "VTN1", 'p', "pmos_lvt", 1, 2e-8}};
  netlist.text = ".subckt TINY VSS VDD A B Y\n"
                 "VTN0 " + nmos_gate + " g_N0 0\n"
                 "N0 Y g_N0 VSS VSS nmos_lvt L=2e-08 nfin=1\n"
                 "VTN1 g_N1 " + pmos_gate + " 0\n"
                 "N1 Y g_N1 VDD VDD pmos_lvt L=2e-08 nfin=1\n"
                 ".ends\n";
  return netlist;
}

}  // namespace

// DC SHIFT AND LIFETIME

// Example file at 0.70 V, 298.15 K and 10 years (3.156e8 s):
//   kT = 8.617333262e-5 * 298.15 = 0.0256925791 eV, Ea/kT = 3.89217445, exp(-Ea/kT) = 0.0204009370
//   exp(A Vgs) = exp(1.4) = 4.05519997
//   prefactor = 0.0278 * 4.05519997 * 0.0204009370 = 2.29989063e-3 V
//   t^n = 3.156e8^0.1666666667 = 26.0929290
//   dVt = 2.29989063e-3 * 26.0929290 = 0.0600108830 V
//   lifetime = (0.05 / 2.29989063e-3)^(1 / 0.1666666667) = 1.05578848e8 s = 3.345 years
// Taking 10 years as 10 s gives 2.29989063e-3 * 10^0.1666666667 = 3.3758e-3 V, 17.78 times less.
TEST(Nbti, DcShiftMatchesHandCalculation) {
  double seconds = 10 * aging::kSecondsPerYear;
  double shift = aging::dc_shift(example(), seconds, 0.70, 298.15);
  EXPECT_NEAR(shift, 0.0600108830226, 1e-9 * 0.0600108830226);
  EXPECT_NEAR(shift / aging::dc_shift(example(), 10, 0.70, 298.15), 17.78, 0.01);
}

TEST(Nbti, DcLifetimeMatchesHandCalculation) {
  double lifetime = aging::dc_lifetime(example(), 0.70, 298.15);
  EXPECT_NEAR(lifetime, 1.0557884765e8, 1e-9 * 1.0557884765e8);
  EXPECT_NEAR(aging::dc_shift(example(), lifetime, 0.70, 298.15), aging::kLifetimeShift, 1e-12);
}

TEST(Nbti, ShiftGrowsWithTemperatureAndSupply) {
  double seconds = 10 * aging::kSecondsPerYear;
  double cool = aging::dc_shift(example(), seconds, 0.70, 298.15);
  double hot = aging::dc_shift(example(), seconds, 0.70, 398.15);
  EXPECT_GT(hot, cool);
  EXPECT_LT(cool, hot);
  double low = aging::dc_shift(example(), seconds, 0.285, 298.15);
  EXPECT_GT(cool, low);
  EXPECT_LT(low, cool);
}

TEST(Nbti, BadStressConditionsThrow) {
  expect_names(message_of<aging::AgingError>([] { aging::dc_shift(example(), -1, 0.70, 298.15); }), {"-1"});
  expect_names(message_of<aging::AgingError>([] { aging::dc_shift(example(), 1, 0.70, 0); }), {"temperature"});
  expect_names(message_of<aging::AgingError>([] { aging::dc_lifetime(example(), NAN, 298.15); }), {"Vgs"});
}

// RECOVERY

TEST(Nbti, RecoveryLimitsAndFormula) {
  const aging::NbtiParameters& parameters = example();
  EXPECT_EQ(aging::recovery(parameters, 1), 1.0);
  EXPECT_EQ(aging::recovery(parameters, 0), 0.0);

  // r = 1 / (1 + 0.5 xi^0.5), xi = 1/DF - 1
  double near_one = 1 - 1e-9, near_zero = 1e-9;
  EXPECT_DOUBLE_EQ(aging::recovery(parameters, near_one), 1 / (1 + 0.5 * std::sqrt(1 / near_one - 1)));
  EXPECT_DOUBLE_EQ(aging::recovery(parameters, near_zero), 1 / (1 + 0.5 * std::sqrt(1 / near_zero - 1)));
  EXPECT_NEAR(aging::recovery(parameters, near_one), 0.99998419, 1e-8);
  EXPECT_NEAR(aging::recovery(parameters, near_zero), 6.3241553e-5, 1e-12);
  EXPECT_DOUBLE_EQ(aging::recovery(parameters, 0.5), 2.0 / 3);

  expect_names(message_of<aging::AgingError>([&] { aging::recovery(parameters, -1e-12); }), {"-1e-12"});
  expect_names(message_of<aging::AgingError>([&] { aging::recovery(parameters, 1 + 1e-12); }), {"1.000000000001"});
  EXPECT_THROW(aging::recovery(parameters, NAN), aging::AgingError);
}

// At 0.70 V, 298.15 K, 10 years and DF 0.5: 0.0600108830 V * 2/3 = 0.0400072553 V.
TEST(Nbti, AgedShiftIsDcShiftTimesRecovery) {
  double seconds = 10 * aging::kSecondsPerYear;
  double aged = aging::aged_shift(example(), seconds, 0.70, 298.15, 0.5);
  EXPECT_DOUBLE_EQ(aged, aging::dc_shift(example(), seconds, 0.70, 298.15) * aging::recovery(example(), 0.5));
  EXPECT_NEAR(aged, 0.0400072553484, 1e-9 * 0.04);
}

// NBTI.TOML

TEST(Nbti, ExampleParses) {
  const aging::NbtiParameters& parameters = example();
  EXPECT_DOUBLE_EQ(parameters.dvt0, 0.0278);
  EXPECT_DOUBLE_EQ(parameters.a, 2.0);
  EXPECT_DOUBLE_EQ(parameters.ea, 0.1);
  EXPECT_DOUBLE_EQ(parameters.b, 0.5);
  EXPECT_DOUBLE_EQ(parameters.beta, 0.5);
  EXPECT_DOUBLE_EQ(parameters.n, 0.1666666667);
}

TEST(Nbti, OptionalExponentAndIntegers) {
  aging::NbtiParameters parameters = aging::parse_nbti(example_with("n", ""), "no_n.toml");
  EXPECT_EQ(parameters.n, 1.0 / 6);
  EXPECT_EQ(aging::parse_nbti(example_with("A", "A = 2"), "integer.toml").a, 2.0);
}

TEST(Nbti, MissingKeysThrowNamingKeyAndSource) {
  for (const std::string key : {"dVt0", "A", "Ea", "B", "beta"})
    expect_names(parse_message(example_with(key, "")), {"bad_nbti.toml", "missing key " + key});
}

TEST(Nbti, BadValuesThrowNamingKeyAndSource) {
  expect_names(parse_message(example_text() + "Vgs = 0.7\n"), {"bad_nbti.toml", "Vgs"});
  expect_names(parse_message(example_with("dVt0", "dvt0 = 0.0278")), {"bad_nbti.toml", "dvt0"});
  expect_names(parse_message(example_with("A", "A = \"2.0\"")), {"bad_nbti.toml", "A is not a number"});
  expect_names(parse_message(example_with("Ea", "Ea = inf")), {"bad_nbti.toml", "Ea"});
  expect_names(parse_message(example_with("dVt0", "dVt0 = 0")), {"bad_nbti.toml", "dVt0"});
  expect_names(parse_message(example_with("dVt0", "dVt0 = -1e-3")), {"bad_nbti.toml", "dVt0"});
  expect_names(parse_message(example_with("n", "n = 0")), {"bad_nbti.toml", "n = 0"});
  expect_names(parse_message(example_with("B", "B = -0.1")), {"bad_nbti.toml", "B = -0.1"});
  expect_names(parse_message(example_with("beta", "beta = -0.1")), {"bad_nbti.toml", "beta"});
  EXPECT_EQ(aging::parse_nbti(example_with("B", "B = 0"), "zero_b.toml").b, 0.0);
}

TEST(Nbti, GarbledAndAbsentFilesThrowNamingPathAndLine) {
  std::string folder = racorr::support::temp_folder("nbti");
  std::string garbled = folder + "/garbled.toml";
  std::ofstream(garbled) << "dVt0 = 0.0278\nA = 2.0\n[nbti\nEa = 0.1\n";
  expect_names(message_of<aging::AgingError>([&] { aging::read_nbti(garbled); }), {garbled + ":3:"});

  std::string absent = folder + "/absent.toml";
  expect_names(message_of<aging::AgingError>([&] { aging::read_nbti(absent); }), {absent});
  std::filesystem::remove_all(folder);
}

// OPTION CHECKS

TEST(Nbti, SignalProbabilityAndYearsLimits) {
  expect_names(message_of<aging::AgingError>([] { aging::check_signal_probability(-1e-9); }),
               {"--signal-prob", "outside 0 to 1"});
  EXPECT_NO_THROW(aging::check_signal_probability(0));
  EXPECT_NO_THROW(aging::check_signal_probability(1));
  expect_names(message_of<aging::AgingError>([] { aging::check_signal_probability(1 + 1e-9); }),
               {"--signal-prob", "outside 0 to 1"});
  expect_names(message_of<aging::AgingError>([] { aging::check_years(-1e-9); }), {"--years", "negative"});
  EXPECT_NO_THROW(aging::check_years(0));
}

// DUTY FACTORS

// Every PMOS gate of NOR3 is an input. P(A low) over the 8 vectors, p = 0.3:
//   the four with A = 0 weigh 0.7 * (0.7 * 0.7 + 0.7 * 0.3 + 0.3 * 0.7 + 0.3 * 0.3) = 0.7 * 1 = 0.7,
// so each PMOS has DF = 1 - p = 0.7, likewise for B and C.
TEST(Duty, Nor3PmosGatesAreInputs) {
  kit::CellNetlist netlist = kit::extract_cell(kit_netlist("L"), "NOR3xp33_ASAP7_75t_L");
  aging::DutyFactors duty = aging::duty_factors(netlist, {"A", "B", "C"}, "VDD", "VSS", 0.3);
  ASSERT_EQ(duty.device.size(), netlist.devices.size());
  std::vector<std::string> pmos_nets;
  for (size_t i = 0; i < netlist.devices.size(); ++i) {
    EXPECT_EQ(duty.device[i], 0.7) << netlist.devices[i].name;
    if (netlist.devices[i].polarity == 'p') pmos_nets.push_back(duty.gate_net[i]);
  }
  EXPECT_EQ(pmos_nets, (std::vector<std::string>{"A", "B", "C"}));
  EXPECT_NE(netlist.text.find("VTN3 N_M3_g_N3 N_M3_g 0"), std::string::npos);
  EXPECT_EQ(duty.gate_net[device_index(netlist, "N3")], "A");
}

// HB1 is two inverters. The second stage's gate net (N_M1_g, N_M3_g) is low exactly when A is high:
//   A = 0, weight 0.7: the net is high;  A = 1, weight 0.3: the net is low.
// So the output PMOS N3 has DF = 0.3 and the input PMOS N2 (gate A) has DF = 0.7.
TEST(Duty, Hb1SecondStageFollowsInternalNet) {
  kit::CellNetlist netlist = kit::extract_cell(kit_netlist("L"), "HB1xp67_ASAP7_75t_L");
  aging::DutyFactors duty = aging::duty_factors(netlist, {"A"}, "VDD", "VSS", 0.3);
  size_t input_pmos = device_index(netlist, "N2"), output_pmos = device_index(netlist, "N3");
  ASSERT_EQ(netlist.devices[input_pmos].polarity, 'p');
  ASSERT_EQ(netlist.devices[output_pmos].polarity, 'p');
  EXPECT_EQ(duty.device[input_pmos], 0.7);
  EXPECT_EQ(duty.gate_net[input_pmos], "A");
  EXPECT_DOUBLE_EQ(duty.device[output_pmos], 0.3);
  EXPECT_NE(duty.gate_net[output_pmos], "A");
  EXPECT_EQ(duty.gate_net[output_pmos].find("_N3"), std::string::npos) << duty.gate_net[output_pmos];
  EXPECT_EQ(duty.gate_net[output_pmos], duty.gate_net[device_index(netlist, "N1")]);
}

// NAND2: each PMOS gate is an input, P(low) = 0.7 * (0.7 + 0.3) = 0.7 over the 4 vectors.
TEST(Duty, Nand2PmosBothSeventyPercent) {
  kit::CellNetlist netlist = kit::extract_cell(kit_netlist("L"), "NAND2xp5_ASAP7_75t_L");
  aging::DutyFactors duty = aging::duty_factors(netlist, {"A", "B"}, "VDD", "VSS", 0.3);
  size_t pmos = 0;
  for (size_t i = 0; i < netlist.devices.size(); ++i) {
    if (netlist.devices[i].polarity != 'p') continue;
    ++pmos;
    EXPECT_EQ(duty.device[i], 0.7) << netlist.devices[i].name;
  }
  EXPECT_EQ(pmos, 2u);
}

// Single-stage cells of both flavours: every PMOS gate is an input, so DF = 1 - p = 0.7.
TEST(Duty, SingleStageCellsOfBothFlavours) {
  for (const std::string flavour : {"L", "R"}) {
    for (const auto& [cell, inputs] : std::vector<std::pair<std::string, std::vector<std::string>>>{
             {"NAND2xp5", {"A", "B"}}, {"NOR2xp33", {"A", "B"}}, {"INVx1", {"A"}}}) {
      kit::CellNetlist netlist = kit::extract_cell(kit_netlist(flavour), cell + "_ASAP7_75t_" + flavour);
      aging::DutyFactors duty = aging::duty_factors(netlist, inputs, "VDD", "VSS", 0.3);
      for (size_t i = 0; i < netlist.devices.size(); ++i) {
        EXPECT_EQ(duty.device[i], 0.7) << netlist.cell << " " << netlist.devices[i].name;
        EXPECT_NE(std::find(inputs.begin(), inputs.end(), duty.gate_net[i]), inputs.end()) << netlist.cell;
      }
    }
  }
}

TEST(Duty, MissingParasiticSubcircuitThrowsNamingIt) {
  kit::CellNetlist netlist = kit::extract_cell(kit_netlist("L"), "NOR3xp33_ASAP7_75t_L");
  const std::string name = "PM_NOR3xp33_ASAP7_75t_L%B";
  size_t begin = netlist.text.find(".subckt " + name);
  ASSERT_NE(begin, std::string::npos);
  size_t end = netlist.text.find(".ends", begin);
  netlist.text.erase(begin, end + 5 - begin);
  expect_names(message_of<aging::AgingError>([&] { aging::duty_factors(netlist, {"A", "B", "C"}, "VDD", "VSS", 0.3); }),
               {name});
}

TEST(Duty, PortCountMismatchThrowsNamingInstance) {
  kit::CellNetlist netlist = kit::extract_cell(kit_netlist("L"), "NOR3xp33_ASAP7_75t_L");
  netlist.text = replaced(netlist.text, "N_M5_s N_8_1 PM_NOR3xp33_ASAP7_75t_L%8", "N_M5_s PM_NOR3xp33_ASAP7_75t_L%8");
  expect_names(message_of<aging::AgingError>([&] { aging::duty_factors(netlist, {"A", "B", "C"}, "VDD", "VSS", 0.3); }),
               {"x_PM_NOR3xp33_ASAP7_75t_L%8"});
}

TEST(Duty, BadArgumentsThrowNamingThem) {
  kit::CellNetlist netlist = kit::extract_cell(kit_netlist("L"), "NOR3xp33_ASAP7_75t_L");
  auto message = [&](std::vector<std::string> inputs, double probability) {
    return message_of<aging::AgingError>([&] { aging::duty_factors(netlist, inputs, "VDD", "VSS", probability); });
  };
  expect_names(message({"A", "B", "D"}, 0.3), {"input D"});
  expect_names(message({"A", "B", "C"}, 1 + 1e-9), {"signal probability 1.000000001"});
  expect_names(message({"A", "B", "C"}, -1e-9), {"signal probability -1e-09"});
  EXPECT_NO_THROW(message({"A", "B", "C"}, 0));
  EXPECT_NO_THROW(message({"A", "B", "C"}, 1));
  expect_names(message(std::vector<std::string>(17, "A"), 0.3), {"17 inputs"});
}

TEST(Duty, ContentionAndFloatingGatesThrow) {
  expect_names(message_of<aging::AgingError>(
                   [] { aging::duty_factors(tiny_inverter("A", "B"), {"A", "B"}, "VDD", "VSS", 0.5); }),
               {"TINY: Y is driven both high and low at A=0 B=1"});
  expect_names(message_of<aging::AgingError>(
                   [] { aging::duty_factors(tiny_inverter("A", "B"), {"A"}, "VDD", "VSS", 0.5); }),
               {"N0", "(B)", "no level at A=0"});
  aging::DutyFactors inverter = aging::duty_factors(tiny_inverter("A", "A"), {"A"}, "VDD", "VSS", 0.25);
  EXPECT_EQ(inverter.device, (std::vector<double>{0.75, 0.75}));
}
