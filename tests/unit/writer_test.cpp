#include <gtest/gtest.h>

#include "support.h"

#include <sys/wait.h>

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <toml++/toml.hpp>

#include "app/signoff_corners.h"
#include "liberty/reader.h"
#include "liberty/writer.h"

namespace fs = std::filesystem;

namespace {

using racorr::liberty::CellData;
using racorr::liberty::Group;
using racorr::liberty::LibraryData;
using racorr::model::Table;

Table make_table(double base) {
  Table table({5, 10, 20}, {0.72, 1.44});
  table.values = {{base + 1.25, base + 2.5}, {base + 3.125, base + 4.75}, {base + 6.0625, base + 8.375}};
  return table;
}

LibraryData make_library() {
  LibraryData library;
  library.name = "racorr_writer_test";
  library.comment = "writer test";
  racorr::kit::Header& header = library.header;
  header.input_threshold_rise = header.input_threshold_fall = 50;
  header.output_threshold_rise = header.output_threshold_fall = 50;
  header.slew_lower_rise = header.slew_lower_fall = 10;
  header.slew_upper_rise = header.slew_upper_fall = 90;
  header.slew_derate = 1;
  header.nom_process = 1;
  header.time_unit = "1ps";
  header.voltage_unit = "1V";
  header.current_unit = "1mA";
  header.leakage_power_unit = "1pW";
  header.pulling_resistance_unit = "1kohm";
  header.capacitive_load_unit = "1,ff";
  library.voltage = 0.285;
  library.temperature = 25;

  CellData cell;
  cell.name = "AND2x2_RACORR";
  cell.area = 0.08748;
  racorr::liberty::PinData a{"A", "input", "", 0.5, 0.7, 0, {}};
  racorr::liberty::PinData b{"B", "input", "", 0.625, 0.5, 0, {}};
  racorr::liberty::PinData y{"Y", "output", "(A * B)", 0, 0, 23.04, {}};
  racorr::liberty::TimingData timing;
  timing.group.related_pin = "A";
  timing.group.timing_sense = "positive_unate";
  timing.group.timing_type = "combinational";
  timing.group.when = "B";
  timing.has_rise = timing.has_fall = true;
  timing.cell_rise = make_table(10);
  timing.rise_transition = make_table(20);
  timing.cell_fall = make_table(30);
  timing.fall_transition = make_table(40);
  timing.cell_rise.values[1][0] = 13.7654321;
  y.timing.push_back(timing);
  cell.pins = {a, b, y};
  cell.leakage = {{"(!A * !B)", 10}, {"(!A * B)", 20}, {"(A * !B)", 30}, {"(A * B)", 100}};
  library.cells.push_back(cell);
  return library;
}

Group parse_text(const std::string& text) {
  std::istringstream input(text);
  return racorr::liberty::parse(input, "written");
}

void expect_same_numbers(const std::vector<double>& read, const std::vector<double>& written,
                         const std::string& where) {
  ASSERT_EQ(read.size(), written.size()) << where;
  for (size_t i = 0; i < read.size(); ++i)
    EXPECT_NEAR(read[i], written[i], 5e-6 * std::abs(written[i])) << where << " " << i;
}

void expect_table(const Group& timing, const std::string& kind, const Table& written) {
  std::vector<const Group*> found = timing.children(kind);
  ASSERT_EQ(found.size(), 1u) << kind;
  const Group& table = *found.front();
  expect_same_numbers(racorr::liberty::parse_numbers(table.find("index_1")->values.at(0), kind), written.index_1, kind);
  expect_same_numbers(racorr::liberty::parse_numbers(table.find("index_2")->values.at(0), kind), written.index_2, kind);
  const racorr::liberty::Attribute* values = table.find("values");
  ASSERT_NE(values, nullptr) << kind;
  ASSERT_EQ(values->values.size(), written.values.size()) << kind;
  for (size_t i = 0; i < written.values.size(); ++i)
    expect_same_numbers(racorr::liberty::parse_numbers(values->values[i], kind), written.values[i], kind);
}

std::string make_temp_folder() { return racorr::support::temp_folder("writer"); }

struct ToolRun {
  int exit_code = -1;
  std::string output;
};

ToolRun run_tool(const std::string& command) {
  ToolRun run;
  FILE* pipe = popen((command + " 2>&1").c_str(), "r");
  if (!pipe) return run;
  char buffer[4096];
  size_t count;
  while ((count = fread(buffer, 1, sizeof buffer, pipe)) > 0) run.output.append(buffer, count);
  int status = pclose(pipe);
  run.exit_code = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
  return run;
}

// WRITE AND READ BACK

TEST(Writer, HeaderReadsBack) {
  Group library = parse_text(write_library(make_library()));
  EXPECT_EQ(library.type, "library");
  EXPECT_EQ(library.name(), "racorr_writer_test");
  EXPECT_DOUBLE_EQ(library.number("nom_voltage"), 0.285);
  EXPECT_DOUBLE_EQ(library.number("nom_temperature"), 25);
  EXPECT_DOUBLE_EQ(library.number("nom_process"), 1);
  EXPECT_EQ(library.value("time_unit"), "1ps");
  EXPECT_EQ(library.value("leakage_power_unit"), "1pW");
  const racorr::liberty::Attribute* load = library.find("capacitive_load_unit");
  ASSERT_NE(load, nullptr);
  EXPECT_EQ(load->values, (std::vector<std::string>{"1", "ff"}));
}

TEST(Writer, SupplyReadsBack) {
  Group library = parse_text(write_library(make_library()));
  bool found_vdd = false;
  for (const auto& attribute : library.attributes) {
    if (attribute.name != "voltage_map" || attribute.values.at(0) != "VDD") continue;
    found_vdd = true;
    ASSERT_EQ(attribute.values.size(), 2u);
    EXPECT_DOUBLE_EQ(std::stod(attribute.values[1]), 0.285);
  }
  EXPECT_TRUE(found_vdd);

  std::vector<const Group*> conditions = library.children("operating_conditions");
  ASSERT_EQ(conditions.size(), 1u);
  EXPECT_DOUBLE_EQ(conditions.front()->number("voltage"), 0.285);
  EXPECT_DOUBLE_EQ(conditions.front()->number("temperature"), 25);
  EXPECT_DOUBLE_EQ(conditions.front()->number("process"), 1);
  EXPECT_EQ(library.value("default_operating_conditions"), conditions.front()->name());
}

TEST(Writer, ThresholdsReadBack) {
  Group library = parse_text(write_library(make_library()));
  for (const char* name : {"input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
                           "output_threshold_pct_fall"})
    EXPECT_DOUBLE_EQ(library.number(name), 50) << name;
  EXPECT_DOUBLE_EQ(library.number("slew_lower_threshold_pct_rise"), 10);
  EXPECT_DOUBLE_EQ(library.number("slew_lower_threshold_pct_fall"), 10);
  EXPECT_DOUBLE_EQ(library.number("slew_upper_threshold_pct_rise"), 90);
  EXPECT_DOUBLE_EQ(library.number("slew_upper_threshold_pct_fall"), 90);
  EXPECT_DOUBLE_EQ(library.number("slew_derate_from_library"), 1);
}

TEST(Writer, TablesReadBack) {
  LibraryData data = make_library();
  Group library = parse_text(write_library(data));
  const Group* cell = library.child("cell", "AND2x2_RACORR");
  ASSERT_NE(cell, nullptr);
  const Group* pin = cell->child("pin", "Y");
  ASSERT_NE(pin, nullptr);
  std::vector<const Group*> timing = pin->children("timing");
  ASSERT_EQ(timing.size(), 1u);
  const racorr::liberty::TimingData& written = data.cells[0].pins[2].timing[0];
  expect_table(*timing.front(), "cell_rise", written.cell_rise);
  expect_table(*timing.front(), "rise_transition", written.rise_transition);
  expect_table(*timing.front(), "cell_fall", written.cell_fall);
  expect_table(*timing.front(), "fall_transition", written.fall_transition);
}

TEST(Writer, TimingGroupReadsBack) {
  Group library = parse_text(write_library(make_library()));
  const Group* pin = library.child("cell", "AND2x2_RACORR")->child("pin", "Y");
  ASSERT_NE(pin, nullptr);
  EXPECT_EQ(pin->value("direction"), "output");
  EXPECT_EQ(pin->value("function"), "(A * B)");
  EXPECT_DOUBLE_EQ(pin->number("max_capacitance"), 23.04);
  const Group& timing = *pin->children("timing").at(0);
  EXPECT_EQ(timing.value("related_pin"), "A");
  EXPECT_EQ(timing.value("timing_sense"), "positive_unate");
  EXPECT_EQ(timing.value("timing_type"), "combinational");
  EXPECT_EQ(timing.value("when"), "B");
  EXPECT_EQ(timing.value("sdf_cond"), "B");
}

TEST(Writer, TemplateMatchesTable) {
  LibraryData data = make_library();
  Group library = parse_text(write_library(data));
  const Group& timing = *library.child("cell", "AND2x2_RACORR")->child("pin", "Y")->children("timing").at(0);
  for (const char* kind : {"cell_rise", "rise_transition", "cell_fall", "fall_transition"}) {
    const Group& table = *timing.children(kind).at(0);
    const Group* entry = library.child("lu_table_template", table.name());
    ASSERT_NE(entry, nullptr) << kind << " names " << table.name();
    EXPECT_EQ(entry->value("variable_1"), "input_net_transition");
    EXPECT_EQ(entry->value("variable_2"), "total_output_net_capacitance");
    expect_same_numbers(racorr::liberty::parse_numbers(entry->find("index_1")->values.at(0), kind), {5, 10, 20}, kind);
    expect_same_numbers(racorr::liberty::parse_numbers(entry->find("index_2")->values.at(0), kind), {0.72, 1.44}, kind);
  }
}

TEST(Writer, LeakageIsTheMeanOfTheStates) {
  Group library = parse_text(write_library(make_library()));
  const Group* cell = library.child("cell", "AND2x2_RACORR");
  ASSERT_NE(cell, nullptr);
  EXPECT_NEAR(cell->number("cell_leakage_power"), (10 + 20 + 30 + 100) / 4.0, 1e-9);
  std::vector<const Group*> states = cell->children("leakage_power");
  ASSERT_EQ(states.size(), 4u);
  EXPECT_EQ(states[3]->value("when"), "(A * B)");
  EXPECT_DOUBLE_EQ(states[3]->number("value"), 100);
  EXPECT_EQ(states[3]->value("related_pg_pin"), "VDD");
}

TEST(Writer, CapacitanceIsTheMeanOfRiseAndFall) {
  Group library = parse_text(write_library(make_library()));
  const Group* cell = library.child("cell", "AND2x2_RACORR");
  const Group* a = cell->child("pin", "A");
  const Group* b = cell->child("pin", "B");
  ASSERT_NE(a, nullptr);
  ASSERT_NE(b, nullptr);
  EXPECT_NEAR(a->number("capacitance"), 0.6, 1e-12);
  EXPECT_NEAR(a->number("rise_capacitance"), 0.5, 1e-12);
  EXPECT_NEAR(a->number("fall_capacitance"), 0.7, 1e-12);
  EXPECT_NEAR(b->number("capacitance"), 0.5625, 1e-12);
  EXPECT_NEAR(b->number("rise_capacitance"), 0.625, 1e-12);
  EXPECT_NEAR(b->number("fall_capacitance"), 0.5, 1e-12);
}

// REFUSALS

TEST(Writer, NanValueThrows) {
  LibraryData library = make_library();
  library.cells[0].pins[2].timing[0].fall_transition.values[2][1] = std::nan("");
  EXPECT_THROW(write_library(library), std::invalid_argument);
}

TEST(Writer, MissingLeakageThrows) {
  LibraryData library = make_library();
  library.cells[0].leakage.clear();
  EXPECT_THROW(write_library(library), std::invalid_argument);
}

TEST(Writer, GarbledTextFailsToParse) {
  std::string text = write_library(make_library());
  std::string cut = text.substr(0, text.size() / 2);
  EXPECT_THROW(parse_text(cut), racorr::liberty::ParseError);
}

// OTHER READERS

TEST(Writer, OpenStaReadsWithoutWarning) {
  std::string folder = make_temp_folder();
  std::string lib = folder + "/written.lib", script = folder + "/read.tcl";
  std::ofstream(lib) << write_library(make_library());
  std::ofstream(script) << "read_liberty " << lib << "\nexit\n";
  ToolRun run = run_tool("sta -no_init -no_splash -exit " + script);
  EXPECT_EQ(run.exit_code, 0) << run.output;
  std::istringstream lines(run.output);
  std::string line;
  while (std::getline(lines, line)) {
    EXPECT_EQ(line.find("Warning"), std::string::npos) << line;
    EXPECT_EQ(line.find("Error"), std::string::npos) << line;
  }
  fs::remove_all(folder);
}

TEST(Writer, YosysReadsIt) {
  std::string folder = make_temp_folder();
  std::string lib = folder + "/written.lib";
  std::ofstream(lib) << write_library(make_library());
  ToolRun run = run_tool("yosys -q -p \"read_liberty -lib " + lib + "\"");
  EXPECT_EQ(run.exit_code, 0) << run.output;
  EXPECT_EQ(run.output.find("ERROR"), std::string::npos) << run.output;
  fs::remove_all(folder);
}

// SIGNOFF CORNERS

TEST(Writer, SignoffCornersListsCellsAndCorners) {
  using racorr::kit::Corner;
  using racorr::kit::Process;
  std::vector<racorr::app::CornerLibrary> libraries = {
      {Corner{"tt_0p70v_25c", Process::TT, 0.7, 25, 1, true}, "build/lib/L/tt_0p70v_25c.lib"},
      {Corner{"tt_0p45v_100c", Process::TT, 0.45, 100, 2, false}, "build/lib/L/tt_0p45v_100c.lib"},
  };
  std::string text = racorr::app::signoff_corners("L", libraries, {"INVx1_ASAP7_75t_L", "NOR3xp33_ASAP7_75t_L"});

  std::string first = text.substr(0, text.find('\n'));
  EXPECT_EQ(first.rfind("#", 0), 0u) << first;
  EXPECT_NE(first.find("racorr char"), std::string::npos) << first;

  toml::table parsed = toml::parse(text);
  toml::array* cells = parsed["library"]["cells"].as_array();
  ASSERT_NE(cells, nullptr);
  ASSERT_EQ(cells->size(), 2u);
  EXPECT_EQ(cells->get(0)->value<std::string>(), "INVx1_ASAP7_75t_L");
  EXPECT_EQ(cells->get(1)->value<std::string>(), "NOR3xp33_ASAP7_75t_L");

  toml::array* corners = parsed["corner"].as_array();
  ASSERT_NE(corners, nullptr);
  ASSERT_EQ(corners->size(), 2u);
  for (size_t i = 0; i < 2; ++i) {
    toml::table& corner = *corners->get(i)->as_table();
    EXPECT_EQ(corner["name"].value<std::string>(), libraries[i].corner.name);
    EXPECT_EQ(corner["process"].value<std::string>(), "tt");
    EXPECT_DOUBLE_EQ(corner["vdd"].value<double>().value_or(-1), libraries[i].corner.vdd);
    EXPECT_DOUBLE_EQ(corner["temp"].value<double>().value_or(-1), libraries[i].corner.temperature);
    toml::array* lib = corner["lib"].as_array();
    ASSERT_NE(lib, nullptr);
    ASSERT_EQ(lib->size(), 1u);
    EXPECT_EQ(lib->get(0)->value<std::string>(), libraries[i].lib_path);
  }
}

}  // namespace
