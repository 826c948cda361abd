#include <gtest/gtest.h>

#include "support.h"

#include <cstdlib>
#include <filesystem>
#include <sstream>
#include <string>

#include "liberty/reader.h"

namespace liberty = racorr::liberty;

namespace {

using racorr::support::message_of;

liberty::Group parse_text(const std::string& text, const std::string& source = "inline.lib") {
  std::istringstream stream(text);
  return liberty::parse(stream, source);
}

const char* kSmallLibrary = R"lib(/* header comment
   over two lines */
library (small) {
  comment : "";
  nom_voltage : 0.7;
  capacitive_load_unit (1,ff);
  lu_table_template (delay_7) {
    variable_1 : input_net_transition;
    index_1 ("1, 2");
  }
  cell (INVx1) {
    area : 0.04374;
    pin (Y) {
      direction : output;
      function : "(!A)";
      timing () {
        related_pin : "A";
        cell_rise (delay_7) {
          values ("1.5, 2.5", \
                  "3.5, 4.5");
        }
      }
    }
  }
}
)lib";

}  // namespace

// PARSE

TEST(LibertyReader, LibraryGroupAndSimpleAttributes) {
  liberty::Group library = parse_text(kSmallLibrary);
  EXPECT_EQ(library.type, "library");
  EXPECT_EQ(library.name(), "small");
  EXPECT_EQ(library.line, 3);
  EXPECT_DOUBLE_EQ(library.number("nom_voltage"), 0.7);

  const liberty::Attribute* comment = library.find("comment");
  ASSERT_NE(comment, nullptr);
  ASSERT_EQ(comment->values.size(), 1u);
  EXPECT_EQ(comment->values[0], "");
  EXPECT_FALSE(comment->complex);
  EXPECT_EQ(comment->line, 4);
}

TEST(LibertyReader, ComplexAttributes) {
  liberty::Group library = parse_text(kSmallLibrary);
  const liberty::Attribute* load = library.find("capacitive_load_unit");
  ASSERT_NE(load, nullptr);
  EXPECT_TRUE(load->complex);
  EXPECT_EQ(load->values, (std::vector<std::string>{"1", "ff"}));

  const liberty::Group* table = library.child("lu_table_template", "delay_7");
  ASSERT_NE(table, nullptr);
  EXPECT_EQ(table->value("variable_1"), "input_net_transition");
  ASSERT_NE(table->find("index_1"), nullptr);
  EXPECT_EQ(table->find("index_1")->values, (std::vector<std::string>{"1, 2"}));
}

TEST(LibertyReader, NestedGroupsAndContinuation) {
  liberty::Group library = parse_text(kSmallLibrary);
  const liberty::Group* cell = library.child("cell", "INVx1");
  ASSERT_NE(cell, nullptr);
  EXPECT_DOUBLE_EQ(cell->number("area"), 0.04374);

  const liberty::Group* pin = cell->child("pin", "Y");
  ASSERT_NE(pin, nullptr);
  EXPECT_EQ(pin->value("function"), "(!A)");
  ASSERT_EQ(pin->children("timing").size(), 1u);

  const liberty::Group* timing = pin->children("timing").front();
  EXPECT_TRUE(timing->names.empty());
  EXPECT_EQ(timing->value("related_pin"), "A");
  ASSERT_EQ(timing->children("cell_rise").size(), 1u);

  const liberty::Group* rise = timing->children("cell_rise").front();
  ASSERT_NE(rise->find("values"), nullptr);
  EXPECT_EQ(rise->find("values")->values, (std::vector<std::string>{"1.5, 2.5", "3.5, 4.5"}));
  EXPECT_EQ(rise->line, 18);
}

TEST(LibertyReader, SimpleAttributeContinuation) {
  liberty::Group library = parse_text("library (small) {\n  nom_voltage : \\\n    0.7;\n}\n");
  EXPECT_DOUBLE_EQ(library.number("nom_voltage"), 0.7);
}

// NUMBERS

TEST(LibertyReader, ParseNumbers) {
  EXPECT_EQ(liberty::parse_numbers("5, 10, 20", "here"), (std::vector<double>{5, 10, 20}));
  EXPECT_EQ(liberty::parse_numbers(" -1.5e-3 ", "here"), (std::vector<double>{-1.5e-3}));

  EXPECT_PRED_FORMAT2(testing::IsSubstring, "'x' is not a number",
                      message_of<liberty::ParseError>([] { liberty::parse_numbers("1, x", "index_1 at line 7"); }));
  EXPECT_PRED_FORMAT2(testing::IsSubstring, "index_1 at line 7",
                      message_of<liberty::ParseError>([] { liberty::parse_numbers("1, x", "index_1 at line 7"); }));
  EXPECT_PRED_FORMAT2(testing::IsSubstring, "index_2",
                      message_of<liberty::ParseError>([] { liberty::parse_numbers("", "index_2"); }));
  EXPECT_THROW(liberty::parse_numbers("1,,2", "here"), liberty::ParseError);
}

// GARBLED INPUT

TEST(LibertyReader, UnterminatedGroupNamesSourceAndLine) {
  std::string message = message_of<liberty::ParseError>(
      [] { parse_text("library (small) {\n  cell (INVx1) {\n    area : 1;\n", "garbled.lib"); });
  EXPECT_PRED_FORMAT2(testing::IsSubstring, "garbled.lib:2:", message);
  EXPECT_PRED_FORMAT2(testing::IsSubstring, "not closed", message);
}

TEST(LibertyReader, UnterminatedStringNamesSourceAndLine) {
  std::string message = message_of<liberty::ParseError>(
      [] { parse_text("library (small) {\n  date : 1;\n  comment : \"open;\n}\n", "garbled.lib"); });
  EXPECT_PRED_FORMAT2(testing::IsSubstring, "garbled.lib:3:", message);
  EXPECT_PRED_FORMAT2(testing::IsSubstring, "unterminated string", message);
}

TEST(LibertyReader, GarbledFileNamesFileAndLine) {
  std::string path = std::string(RACORR_SOURCE_DIR) + "/tests/cases/liberty/garbled.lib";
  std::string message = message_of<liberty::ParseError>([&] { liberty::read_file(path); });
  EXPECT_PRED_FORMAT2(testing::IsSubstring, path + ":4:", message);
}

TEST(LibertyReader, MissingFileNamesPath) {
  std::string path = std::string(RACORR_SOURCE_DIR) + "/tests/cases/liberty/absent.lib";
  EXPECT_PRED_FORMAT2(testing::IsSubstring, path, message_of<liberty::ParseError>([&] { liberty::read_file(path); }));
}

// GZIP

// small_cut.lib.gz holds the first 94 of the 188 bytes of a gzip of small.lib, made with
//   gzip -9n < small.lib | head -c 94 > small_cut.lib.gz
TEST(LibertyReader, TruncatedGzipNamesFile) {
  std::string folder = std::string(RACORR_SOURCE_DIR) + "/tests/cases/liberty/";
  ASSERT_EQ(liberty::read_file(folder + "small.lib").name(), "small");

  std::string path = folder + "small_cut.lib.gz";
  EXPECT_PRED_FORMAT2(testing::IsSubstring, path + ": read error",
                      message_of<liberty::ParseError>([&] { liberty::read_text(path); }));
  EXPECT_PRED_FORMAT2(testing::IsSubstring, path + ": read error",
                      message_of<liberty::ParseError>([&] { liberty::read_file(path); }));
}

// SHIPPED KIT

TEST(LibertyReader, ReadsShippedGzipLibrary) {
  const char* flow_home = std::getenv("FLOW_HOME");
  ASSERT_NE(flow_home, nullptr);
  std::string path;
  for (const auto& entry : std::filesystem::directory_iterator(std::string(flow_home) + "/platforms/asap7/lib/NLDM")) {
    std::string file = entry.path().filename().string();
    if (file.rfind("asap7sc7p5t_SIMPLE_LVT_TT_nldm_", 0) == 0 && file.size() > 7 &&
        file.compare(file.size() - 7, 7, ".lib.gz") == 0)
      path = entry.path().string();
  }
  ASSERT_FALSE(path.empty());

  liberty::Group library = liberty::read_file(path);
  EXPECT_EQ(library.type, "library");
  const liberty::Group* cell = library.child("cell", "NOR3xp33_ASAP7_75t_L");
  ASSERT_NE(cell, nullptr);
  EXPECT_NE(cell->child("pin", "Y"), nullptr);
}
