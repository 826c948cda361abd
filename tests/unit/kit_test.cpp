#include <gtest/gtest.h>

#include "support.h"

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <optional>
#include <string>
#include <vector>

#include "kit/cell_list.h"
#include "kit/kit.h"

namespace fs = std::filesystem;
namespace kit = racorr::kit;

namespace {

using racorr::support::message_of;

std::string environment(const char* name) {
  const char* value = std::getenv(name);
  return value ? value : "";
}

const kit::Kit& asap7() {
  static const kit::Kit opened = kit::Kit::open("asap7");
  return opened;
}

std::string fresh_folder(const std::string& name) { return racorr::support::temp_folder("kit_" + name); }

std::string cell_list(const std::string& name) {
  return std::string(RACORR_SOURCE_DIR) + "/tests/cases/cell_list/" + name;
}

class ScopedVariable {
 public:
  ScopedVariable(const char* name, const std::string& value) : name_(name) {
    if (const char* old = std::getenv(name)) saved_ = old;
    setenv(name, value.c_str(), 1);
  }
  ~ScopedVariable() {
    if (saved_)
      setenv(name_, saved_->c_str(), 1);
    else
      unsetenv(name_);
  }

 private:
  const char* name_;
  std::optional<std::string> saved_;
};

}  // namespace

// OPEN

TEST(Kit, UnknownKitThrowsNamingIt) {
  std::string message =
      message_of<kit::KitError>([] { kit::Kit("nokit", environment("PDK_ROOT"), environment("FLOW_HOME")); });
  EXPECT_PRED_FORMAT2(testing::IsSubstring, "nokit", message);
}

TEST(Kit, EmptyPdkRootThrowsNamingIt) {
  std::string empty = fresh_folder("empty_pdk");
  {
    ScopedVariable pdk_root("PDK_ROOT", empty);
    EXPECT_PRED_FORMAT2(testing::IsSubstring, "PDK_ROOT", message_of<kit::KitError>([] { kit::Kit::open("asap7"); }));
  }
  {
    ScopedVariable pdk_root("PDK_ROOT", "");
    EXPECT_PRED_FORMAT2(testing::IsSubstring, "PDK_ROOT", message_of<kit::KitError>([] { kit::Kit::open("asap7"); }));
  }
  EXPECT_NO_THROW(kit::Kit::open("asap7"));
}

TEST(Kit, NewestLibertyDateWins) {
  for (bool newer_first : {true, false}) {
    std::string root = fresh_folder(newer_first ? "dated_newer_first" : "dated_older_first");
    fs::create_directories(root + "/pdk/asap7/netlist");
    std::string library_folder = root + "/flow/platforms/asap7/lib/NLDM";
    fs::create_directories(library_folder);
    std::vector<std::string> dates = {"211120", "201020"};
    if (!newer_first) std::swap(dates[0], dates[1]);
    for (const auto& date : dates) std::ofstream(library_folder + "/asap7sc7p5t_SIMPLE_LVT_TT_nldm_" + date + ".lib.gz");

    kit::Kit fake("asap7", root + "/pdk", root + "/flow");
    EXPECT_EQ(fs::path(fake.liberty_path("SIMPLE", kit::find_flavour("L"), kit::Process::TT)).filename(),
              "asap7sc7p5t_SIMPLE_LVT_TT_nldm_211120.lib.gz");
  }
}

// CELLS

TEST(Kit, Nor3FromShippedLiberty) {
  kit::Cell cell = asap7().cell("NOR3xp33_ASAP7_75t_L");
  EXPECT_EQ(cell.flavour, "L");
  EXPECT_EQ(cell.family, "SIMPLE");
  EXPECT_DOUBLE_EQ(cell.area, 0.0729);
  EXPECT_EQ(cell.inputs(), (std::vector<std::string>{"A", "B", "C"}));
  EXPECT_EQ(cell.outputs(), (std::vector<std::string>{"Y"}));

  const kit::Pin& output = cell.pin("Y");
  EXPECT_EQ(output.function, "(!A * !B * !C)");
  ASSERT_EQ(output.timing.size(), 3u);
  std::vector<std::string> related = {"A", "B", "C"};
  for (size_t i = 0; i < output.timing.size(); ++i) {
    const kit::TimingGroup& arc = output.timing[i];
    EXPECT_EQ(arc.related_pin, related[i]);
    EXPECT_EQ(arc.timing_sense, "negative_unate");
    EXPECT_EQ(arc.timing_type, "combinational");
    EXPECT_EQ(arc.slew_index, (std::vector<double>{5, 10, 20, 40, 80, 160, 320}));
    ASSERT_EQ(arc.load_index.size(), 7u);
    EXPECT_DOUBLE_EQ(arc.load_index.front(), 0.36);
    EXPECT_DOUBLE_EQ(arc.load_index.back(), 23.04);
  }
}

TEST(Kit, BadCellNamesThrow) {
  EXPECT_PRED_FORMAT2(testing::IsSubstring, "NOR9xp33_ASAP7_75t_L",
                      message_of<kit::KitError>([] { asap7().cell("NOR9xp33_ASAP7_75t_L"); }));
  EXPECT_PRED_FORMAT2(testing::IsSubstring, "flavour suffix 'X'",
                      message_of<kit::KitError>([] { asap7().cell("NOR3xp33_ASAP7_75t_X"); }));
  EXPECT_PRED_FORMAT2(testing::IsSubstring, "NOR3xp33' has no _ASAP7_75t_",
                      message_of<kit::KitError>([] { asap7().cell("NOR3xp33"); }));
}

// HEADERS

TEST(Kit, TypicalHeaderUnits) {
  kit::Header header = asap7().header(kit::find_flavour("L"), kit::Process::TT);
  EXPECT_DOUBLE_EQ(header.nom_voltage, 0.7);
  EXPECT_DOUBLE_EQ(header.nom_temperature, 25);
  EXPECT_DOUBLE_EQ(header.input_threshold_rise, 50);
  EXPECT_DOUBLE_EQ(header.output_threshold_fall, 50);
  EXPECT_DOUBLE_EQ(header.slew_lower_rise, 10);
  EXPECT_DOUBLE_EQ(header.slew_upper_fall, 90);
  EXPECT_DOUBLE_EQ(header.seconds_per_time_unit, 1e-12);
  EXPECT_DOUBLE_EQ(header.farads_per_load_unit, 1e-15);
  EXPECT_DOUBLE_EQ(header.watts_per_leakage_unit, 1e-12);
}

TEST(Kit, FastAndSlowHeaders) {
  kit::Header fast = asap7().header(kit::find_flavour("L"), kit::Process::FF);
  EXPECT_DOUBLE_EQ(fast.nom_voltage, 0.77);
  EXPECT_DOUBLE_EQ(fast.nom_temperature, 0);

  kit::Header slow = asap7().header(kit::find_flavour("L"), kit::Process::SS);
  EXPECT_DOUBLE_EQ(slow.nom_voltage, 0.63);
  EXPECT_DOUBLE_EQ(slow.nom_temperature, 100);
}

TEST(Kit, UnknownFlavourAndProcessThrow) {
  EXPECT_PRED_FORMAT2(testing::IsSubstring, "'X'", message_of<kit::KitError>([] { kit::find_flavour("X"); }));
  EXPECT_PRED_FORMAT2(testing::IsSubstring, "'xx'", message_of<kit::KitError>([] { kit::parse_process("xx"); }));
  EXPECT_EQ(kit::parse_process("SS"), kit::Process::SS);
  EXPECT_EQ(kit::find_flavour("SL").threshold_class, "SLVT");
}

// CELL LISTS

TEST(CellList, CommentsAndBlankLinesSkipped) {
  std::vector<kit::CellEntry> entries = kit::read_cell_list(cell_list("good.txt"));
  ASSERT_EQ(entries.size(), 2u);
  EXPECT_EQ(entries[0].name, "NOR3xp33_ASAP7_75t_L");
  EXPECT_EQ(entries[0].line, 2);
  EXPECT_EQ(entries[1].name, "INVx1_ASAP7_75t_L");
  EXPECT_EQ(entries[1].line, 4);
}

TEST(CellList, GarbledListsThrowNamingFileAndLine) {
  std::string two_words = cell_list("two_words.txt");
  EXPECT_PRED_FORMAT2(testing::IsSubstring, two_words + ":2:",
                      message_of<kit::KitError>([&] { kit::read_cell_list(two_words); }));
  std::string duplicate = cell_list("duplicate.txt");
  EXPECT_PRED_FORMAT2(testing::IsSubstring, duplicate + ":3:",
                      message_of<kit::KitError>([&] { kit::read_cell_list(duplicate); }));
  std::string bad_character = cell_list("bad_character.txt");
  EXPECT_PRED_FORMAT2(testing::IsSubstring, bad_character + ":1:",
                      message_of<kit::KitError>([&] { kit::read_cell_list(bad_character); }));
  std::string empty = cell_list("empty.txt");
  EXPECT_PRED_FORMAT2(testing::IsSubstring, empty, message_of<kit::KitError>([&] { kit::read_cell_list(empty); }));
  std::string absent = cell_list("absent.txt");
  EXPECT_PRED_FORMAT2(testing::IsSubstring, absent, message_of<kit::KitError>([&] { kit::read_cell_list(absent); }));
}

// LEAVE-OUT FILES

namespace {

std::string leave_out(const std::string& name) {
  return std::string(RACORR_SOURCE_DIR) + "/tests/cases/leave_out/" + name;
}

}  // namespace

TEST(LeaveOut, PairsWithReasonsAndComments) {
  std::vector<kit::LeaveOut> entries = kit::read_leave_out(leave_out("good.txt"));
  ASSERT_EQ(entries.size(), 2u);
  EXPECT_EQ(entries[0].cell, "FAx1_ASAP7_75t_SL");
  EXPECT_EQ(entries[0].corner, "tt_0p12v_125c");
  EXPECT_EQ(entries[0].reason, "SN does not settle within 10 % of its rail");
  EXPECT_EQ(entries[0].line, 2);
  EXPECT_EQ(entries[1].reason, "points failed after the retry ladder");
  EXPECT_EQ(entries[1].line, 4);
}

TEST(LeaveOut, GarbledFilesThrowNamingFileAndLine) {
  for (const auto& [name, line] : {std::make_pair("no_reason.txt", ":1:"), std::make_pair("no_corner.txt", ":1:"),
                                   std::make_pair("twice.txt", ":3:")}) {
    std::string path = leave_out(name);
    std::string message = message_of<kit::KitError>([&] { kit::read_leave_out(path); });
    EXPECT_PRED_FORMAT2(testing::IsSubstring, path + line, message);
  }
  std::string absent = leave_out("absent.txt");
  EXPECT_PRED_FORMAT2(testing::IsSubstring, absent, message_of<kit::KitError>([&] { kit::read_leave_out(absent); }));
}
