#include <gtest/gtest.h>

#include <regex>
#include <sstream>
#include <stdexcept>

#include "kit/kit.h"
#include "sim/stimulus.h"

namespace {

using racorr::kit::Cell;
using racorr::kit::KitError;
using racorr::kit::Pin;
using racorr::kit::TimingGroup;
using racorr::sim::Edge;
using racorr::sim::input_waveforms;
using racorr::sim::plan_edges;
using racorr::sim::slowest;

TimingGroup group(const std::string& related, const std::string& sense, const std::string& when = "",
                  const std::string& type = "combinational") {
  TimingGroup timing;
  timing.related_pin = related;
  timing.timing_sense = sense;
  timing.timing_type = type;
  timing.when = when;
  return timing;
}

Cell make_cell(const std::string& name, const std::vector<std::string>& inputs, const std::string& function,
               const std::vector<TimingGroup>& timing) {
  Cell cell;
  cell.name = name;
  cell.flavour = "L";
  for (const auto& input : inputs) cell.pins.push_back(Pin{input, "input", "", {}});
  cell.pins.push_back(Pin{"Y", "output", function, timing});
  return cell;
}

Cell nor3() {
  return make_cell("NOR3", {"A", "B", "C"}, "(!A * !B * !C)",
                   {group("A", "negative_unate"), group("B", "negative_unate"), group("C", "negative_unate")});
}

Cell xor2() {
  return make_cell("XOR2", {"A", "B"}, "(A * !B) + (!A * B)", {group("A", "non_unate"), group("B", "non_unate")});
}

// PWL READING

struct Point {
  double time = 0;  // in windows, with ramp taken as a tenth of a window
  bool high = false;
};

// Reads "{k*win}", "{k.5*win}" and their "+ramp" forms as numbers of windows.
double window_time(const std::string& text) {
  if (text == "0") return 0;
  static const std::regex pattern(R"(\{([0-9]+(\.5)?)\*win(\+ramp)?\})");
  std::smatch match;
  if (!std::regex_match(text, match, pattern)) throw std::invalid_argument("time term '" + text + "'");
  return std::stod(match[1].str()) + (match[3].matched ? 0.1 : 0.0);
}

std::vector<Point> read_pwl(const std::string& text) {
  EXPECT_EQ(text.rfind("PWL(0 ", 0), 0u) << text;
  EXPECT_EQ(text.back(), ')') << text;
  std::istringstream words(text.substr(4, text.size() - 5));
  std::vector<Point> points;
  std::string time, level;
  while (words >> time >> level) {
    if (level != "0" && level != "{vdd}") throw std::invalid_argument("level term '" + level + "'");
    points.push_back({window_time(time), level == "{vdd}"});
  }
  return points;
}

bool level_at(const std::vector<Point>& points, double time) {
  bool high = points.front().high;
  for (const auto& point : points)
    if (point.time <= time) high = point.high;
  return high;
}

void expect_rising_times(const std::vector<Point>& points, const std::string& text) {
  for (size_t i = 1; i < points.size(); ++i) EXPECT_GT(points[i].time, points[i - 1].time) << text;
}

// PLAN EDGES

TEST(Stimulus, Nor3PlansOneRiseAndFallAPin) {
  std::vector<Edge> edges = plan_edges(nor3(), "Y");
  ASSERT_EQ(edges.size(), 6u);
  const std::vector<std::string> related = {"A", "A", "B", "B", "C", "C"};
  for (size_t k = 0; k < edges.size(); ++k) {
    EXPECT_EQ(edges[k].related, related[k]);
    EXPECT_EQ(edges[k].group, k / 2);
    EXPECT_EQ(edges[k].output, "Y");
    EXPECT_EQ(edges[k].related_rises, k % 2 == 0);
    EXPECT_NE(edges[k].output_rises, edges[k].related_rises);
    ASSERT_EQ(edges[k].side.size(), 2u);
    for (const auto& [name, level] : edges[k].side) {
      EXPECT_NE(name, edges[k].related);
      EXPECT_FALSE(level) << name;
    }
  }
}

TEST(Stimulus, Nor3Describe) {
  std::vector<Edge> edges = plan_edges(nor3(), "Y");
  ASSERT_EQ(edges.size(), 6u);
  EXPECT_EQ(describe(edges[0]), "A rise, B=0 C=0 -> Y fall");
  EXPECT_EQ(describe(edges[1]), "A fall, B=0 C=0 -> Y rise");
  EXPECT_EQ(describe(edges[3]), "B fall, A=0 C=0 -> Y rise");
  EXPECT_EQ(describe(edges[4]), "C rise, A=0 B=0 -> Y fall");
}

TEST(Stimulus, Nand2RiseWithOtherInputHighFallsOutput) {
  Cell cell = make_cell("NAND2", {"A", "B"}, "(!A + !B)", {group("A", "negative_unate"), group("B", "negative_unate")});
  std::vector<Edge> edges = plan_edges(cell, "Y");
  ASSERT_EQ(edges.size(), 4u);
  EXPECT_EQ(describe(edges[0]), "A rise, B=1 -> Y fall");
  EXPECT_TRUE(edges[0].side.at("B"));
  EXPECT_TRUE(edges[0].related_rises);
  EXPECT_FALSE(edges[0].output_rises);
  EXPECT_EQ(describe(edges[1]), "A fall, B=1 -> Y rise");
}

TEST(Stimulus, Xor2OutputDirectionFollowsSideState) {
  std::vector<Edge> edges = plan_edges(xor2(), "Y");
  ASSERT_EQ(edges.size(), 8u);
  for (const std::string pin : {"A", "B"}) {
    std::string other = pin == "A" ? "B" : "A";
    int count = 0, states_low = 0, states_high = 0;
    for (const auto& edge : edges) {
      if (edge.related != pin) continue;
      ++count;
      bool side = edge.side.at(other);
      (side ? states_high : states_low)++;
      EXPECT_EQ(edge.output_rises, side ? !edge.related_rises : edge.related_rises) << describe(edge);
    }
    EXPECT_EQ(count, 4) << pin;
    EXPECT_EQ(states_low, 2) << pin;
    EXPECT_EQ(states_high, 2) << pin;
  }
}

TEST(Stimulus, WhenRestrictsSideStates) {
  Cell cell = make_cell("XOR3", {"A", "B", "C"}, "(A ^ B ^ C)", {group("A", "non_unate", "(B * !C)")});
  std::vector<Edge> edges = plan_edges(cell, "Y");
  ASSERT_EQ(edges.size(), 2u);
  for (const auto& edge : edges) {
    EXPECT_TRUE(edge.side.at("B"));
    EXPECT_FALSE(edge.side.at("C"));
  }
  EXPECT_EQ(describe(edges[0]), "A rise, B=1 C=0 -> Y fall");
  EXPECT_EQ(describe(edges[1]), "A fall, B=1 C=0 -> Y rise");
}

TEST(Stimulus, SenseAgainstFunctionThrows) {
  Cell cell = make_cell("NOR3", {"A", "B", "C"}, "(!A * !B * !C)", {group("A", "positive_unate")});
  EXPECT_THROW(plan_edges(cell, "Y"), KitError);
}

TEST(Stimulus, UnsatisfiableWhenThrows) {
  Cell cell = make_cell("XOR3", {"A", "B", "C"}, "(A ^ B ^ C)", {group("A", "non_unate", "(B * !B)")});
  EXPECT_THROW(plan_edges(cell, "Y"), KitError);
}

TEST(Stimulus, InsensitiveRelatedPinThrows) {
  Cell cell = make_cell("AND2", {"A", "B"}, "(A)", {group("B", "positive_unate")});
  EXPECT_THROW(plan_edges(cell, "Y"), KitError);
}

TEST(Stimulus, RelatedPinNotAnInputThrows) {
  Cell output = make_cell("NOR3", {"A", "B", "C"}, "(!A * !B * !C)", {group("Y", "negative_unate")});
  EXPECT_THROW(plan_edges(output, "Y"), KitError);
  Cell missing = make_cell("NOR3", {"A", "B", "C"}, "(!A * !B * !C)", {group("D", "negative_unate")});
  EXPECT_THROW(plan_edges(missing, "Y"), KitError);
}

TEST(Stimulus, SequentialTimingTypeThrows) {
  Cell cell = make_cell("NOR3", {"A", "B", "C"}, "(!A * !B * !C)", {group("A", "negative_unate", "", "rising_edge")});
  EXPECT_THROW(plan_edges(cell, "Y"), KitError);
}

TEST(Stimulus, MissingOutputOrFunctionThrows) {
  EXPECT_THROW(plan_edges(nor3(), "Z"), KitError);
  Cell cell = make_cell("NOR3", {"A", "B", "C"}, "", {group("A", "negative_unate")});
  EXPECT_THROW(plan_edges(cell, "Y"), KitError);
}

TEST(Stimulus, GarbledFunctionOrWhenThrows) {
  Cell function = make_cell("NOR3", {"A", "B", "C"}, "(!A * !B *", {group("A", "negative_unate")});
  EXPECT_THROW(plan_edges(function, "Y"), std::runtime_error);
  Cell when = make_cell("XOR3", {"A", "B", "C"}, "(A ^ B ^ C)", {group("A", "non_unate", "(B * )")});
  EXPECT_THROW(plan_edges(when, "Y"), std::runtime_error);
}

// INPUT WAVEFORMS

TEST(Stimulus, Nor3WaveformTerms) {
  std::map<std::string, std::string> waveforms = input_waveforms(nor3(), plan_edges(nor3(), "Y"));
  ASSERT_EQ(waveforms.size(), 3u);
  const std::string& a = waveforms.at("A");
  EXPECT_NE(a.find("{0.5*win} 0 {0.5*win+ramp} {vdd}"), std::string::npos) << a;
  EXPECT_NE(a.find("{1.5*win} {vdd} {1.5*win+ramp} 0"), std::string::npos) << a;
  const std::string& b = waveforms.at("B");
  EXPECT_EQ(b.rfind("PWL(0 0 {2.5*win} 0 {2.5*win+ramp} {vdd}", 0), 0u) << b;
}

TEST(Stimulus, Nor3WaveformLevels) {
  std::map<std::string, std::string> waveforms = input_waveforms(nor3(), plan_edges(nor3(), "Y"));
  std::vector<Point> a = read_pwl(waveforms.at("A"));
  std::vector<Point> b = read_pwl(waveforms.at("B"));
  EXPECT_FALSE(level_at(a, 0.4));
  EXPECT_TRUE(level_at(a, 0.7));
  EXPECT_TRUE(level_at(a, 1.4));
  EXPECT_FALSE(level_at(a, 1.7));
  EXPECT_FALSE(level_at(a, 5.9));
  for (double time : {0.0, 0.5, 1.0, 1.5, 1.99, 2.4}) EXPECT_FALSE(level_at(b, time)) << time;
  for (const auto& point : b) {
    if (point.time >= 2.5) break;
    EXPECT_FALSE(point.high) << point.time;
  }
  EXPECT_TRUE(level_at(b, 2.7));
  EXPECT_FALSE(level_at(b, 3.7));
}

TEST(Stimulus, WaveformTimesRiseStrictly) {
  for (const Cell& cell : {nor3(), xor2()}) {
    std::map<std::string, std::string> waveforms = input_waveforms(cell, plan_edges(cell, "Y"));
    for (const auto& [input, text] : waveforms) {
      std::vector<Point> points = read_pwl(text);
      ASSERT_FALSE(points.empty()) << text;
      EXPECT_EQ(points.front().time, 0) << text;
      expect_rising_times(points, text);
    }
  }
}

TEST(Stimulus, WaveformsSetEveryEdgeState) {
  for (const Cell& cell : {nor3(), xor2()}) {
    std::vector<Edge> edges = plan_edges(cell, "Y");
    std::map<std::string, std::string> waveforms = input_waveforms(cell, edges);
    std::map<std::string, std::vector<Point>> points;
    for (const auto& [input, text] : waveforms) points[input] = read_pwl(text);
    for (size_t k = 0; k < edges.size(); ++k) {
      const Edge& edge = edges[k];
      double before = k + 0.3, after = k + 0.8;
      EXPECT_EQ(level_at(points.at(edge.related), before), !edge.related_rises) << describe(edge);
      EXPECT_EQ(level_at(points.at(edge.related), after), edge.related_rises) << describe(edge);
      for (const auto& [name, level] : edge.side) {
        EXPECT_EQ(level_at(points.at(name), before), level) << describe(edge) << " " << name;
        EXPECT_EQ(level_at(points.at(name), after), level) << describe(edge) << " " << name;
      }
    }
  }
}

TEST(Stimulus, WaveformsNeedEdges) {
  EXPECT_THROW(input_waveforms(nor3(), {}), std::invalid_argument);
}

// SLOWEST

TEST(Stimulus, SlowestPicksTheLargestInBothOrders) {
  EXPECT_EQ(slowest({1, 3}), 1u);
  EXPECT_EQ(slowest({3, 1}), 0u);
  EXPECT_EQ(slowest({2, 5, 4}), 1u);
  EXPECT_EQ(slowest({-3, -1}), 1u);
  EXPECT_EQ(slowest({7}), 0u);
}

TEST(Stimulus, SlowestTieGoesToTheFirst) {
  EXPECT_EQ(slowest({2, 2}), 0u);
  EXPECT_EQ(slowest({1, 4, 4}), 1u);
}

TEST(Stimulus, SlowestOfNothingThrows) {
  EXPECT_THROW(slowest({}), std::invalid_argument);
}

}  // namespace

TEST(Stimulus, GroupRelatedToAnotherOutputIsSkippedOnlyWhenAsked) {
  Cell cell = make_cell("HALF", {"A", "B"}, "(A ^ B)",
                        {group("A", "non_unate"), group("CO", "negative_unate", "(A * B)", "combinational_fall"),
                         group("B", "non_unate")});
  cell.pins.push_back(Pin{"CO", "output", "(A * B)", {group("A", "positive_unate"), group("B", "positive_unate")}});
  EXPECT_THROW(plan_edges(cell, "Y"), KitError);

  std::vector<size_t> skipped;
  std::vector<Edge> edges = plan_edges(cell, "Y", &skipped);
  EXPECT_EQ(skipped, (std::vector<size_t>{1}));
  EXPECT_EQ(edges.size(), 8u);
  for (const auto& edge : edges) EXPECT_NE(edge.group, 1u);
}
