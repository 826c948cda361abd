#include <gtest/gtest.h>

#include "support.h"

#include <algorithm>
#include <cstdlib>
#include <sstream>
#include <string>
#include <vector>

#include "kit/kit.h"
#include "kit/netlist.h"

namespace kit = racorr::kit;

namespace {

using racorr::support::message_of;

std::string kit_netlist() {
  const char* pdk_root = std::getenv("PDK_ROOT");
  return std::string(pdk_root ? pdk_root : "") + "/asap7/netlist/asap7sc7p5t_28_L.sp";
}

std::string case_netlist(const std::string& name) {
  return std::string(RACORR_SOURCE_DIR) + "/tests/cases/netlist/" + name;
}

std::vector<std::string> lines_of(const std::string& text) {
  std::vector<std::string> lines;
  std::istringstream stream(text);
  std::string line;
  while (std::getline(stream, line)) lines.push_back(line);
  return lines;
}

std::vector<std::string> words_of(const std::string& line) {
  std::vector<std::string> words;
  std::istringstream stream(line);
  std::string word;
  while (stream >> word) words.push_back(word);
  return words;
}

const kit::CellNetlist& nor3() {
  static const kit::CellNetlist extracted = kit::extract_cell(kit_netlist(), "NOR3xp33_ASAP7_75t_L");
  return extracted;
}

}  // namespace

// DEVICES

TEST(Netlist, Nor3Devices) {
  const kit::CellNetlist& netlist = nor3();
  ASSERT_EQ(netlist.devices.size(), 6u);
  for (size_t i = 0; i < netlist.devices.size(); ++i) {
    const kit::Device& device = netlist.devices[i];
    bool nmos = i < 3;
    EXPECT_EQ(device.name, "N" + std::to_string(i));
    EXPECT_EQ(device.gate_source, "VTN" + std::to_string(i));
    EXPECT_EQ(device.polarity, nmos ? 'n' : 'p');
    EXPECT_EQ(device.fins, nmos ? 2 : 3);
    EXPECT_EQ(device.model, nmos ? "nmos_lvt" : "pmos_lvt");
    EXPECT_DOUBLE_EQ(device.length, 2e-8);
  }
  EXPECT_EQ(netlist.ports, (std::vector<std::string>{"VSS", "VDD", "A", "B", "C", "Y"}));
}

TEST(Netlist, Nor3TextDropsWidthAndRenames) {
  const std::string& text = nor3().text;
  EXPECT_EQ(text.find(" W="), std::string::npos);
  EXPECT_NE(text.find("PM_NOR3xp33_ASAP7_75t_L%"), std::string::npos);
  for (const auto& line : lines_of(text)) EXPECT_NE(line.rfind("M", 0), 0u) << line;
}

// GATE SOURCES

TEST(Netlist, GateSourcesWeakenBothPolarities) {
  std::vector<std::string> lines = lines_of(nor3().text);
  for (const kit::Device& device : nor3().devices) {
    std::vector<std::string> words;
    for (const auto& line : lines)
      if (line.rfind(device.name + " ", 0) == 0) words = words_of(line);
    ASSERT_GE(words.size(), 6u) << device.name;
    std::string inner = words[2];
    std::string suffix = "_" + device.name;
    ASSERT_GT(inner.size(), suffix.size());
    ASSERT_EQ(inner.substr(inner.size() - suffix.size()), suffix) << device.name;
    std::string outer = inner.substr(0, inner.size() - suffix.size());

    std::string source = device.polarity == 'n' ? device.gate_source + " " + outer + " " + inner + " 0"
                                                : device.gate_source + " " + inner + " " + outer + " 0";
    EXPECT_NE(std::find(lines.begin(), lines.end(), source), lines.end()) << source;
  }

  EXPECT_NE(std::find(lines.begin(), lines.end(), "VTN0 N_M0_g N_M0_g_N0 0"), lines.end());
  EXPECT_NE(std::find(lines.begin(), lines.end(), "VTN3 N_M3_g_N3 N_M3_g 0"), lines.end());
}

// GARBLED INPUT

TEST(Netlist, MissingCellThrowsNamingIt) {
  EXPECT_PRED_FORMAT2(testing::IsSubstring, "NOR9xp33_ASAP7_75t_L",
                      message_of<kit::KitError>([] { kit::extract_cell(kit_netlist(), "NOR9xp33_ASAP7_75t_L"); }));
  std::string absent = case_netlist("absent.sp");
  EXPECT_PRED_FORMAT2(testing::IsSubstring, absent,
                      message_of<kit::KitError>([&] { kit::extract_cell(absent, "TINY"); }));
}

TEST(Netlist, GarbledNetlistsThrowNamingFileAndLine) {
  std::string short_device = case_netlist("short_device.sp");
  EXPECT_PRED_FORMAT2(testing::IsSubstring, short_device + ":3:",
                      message_of<kit::KitError>([&] { kit::extract_cell(short_device, "TINY"); }));
  std::string no_fins = case_netlist("no_fins.sp");
  EXPECT_PRED_FORMAT2(testing::IsSubstring, no_fins + ":4:",
                      message_of<kit::KitError>([&] { kit::extract_cell(no_fins, "TINY"); }));
  std::string unclosed = case_netlist("unclosed.sp");
  EXPECT_PRED_FORMAT2(testing::IsSubstring, unclosed,
                      message_of<kit::KitError>([&] { kit::extract_cell(unclosed, "TINY"); }));
}

TEST(Netlist, ContinuationLinesJoin) {
  kit::CellNetlist tiny = kit::extract_cell(case_netlist("continued.sp"), "TINY");
  ASSERT_EQ(tiny.devices.size(), 2u);
  EXPECT_EQ(tiny.devices[0].fins, 1);
  EXPECT_EQ(tiny.devices[1].fins, 2);
  EXPECT_EQ(tiny.ports, (std::vector<std::string>{"VSS", "VDD", "A", "Y"}));
}
