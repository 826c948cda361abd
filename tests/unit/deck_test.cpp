#include <gtest/gtest.h>

#include "support.h"

#include <map>
#include <string>

#include "sim/deck.h"

namespace sim = racorr::sim;
using racorr::support::message_of;

// FILL

TEST(Deck, FillReplacesEveryKey) {
  std::string text = "VDD vdd 0 {{vdd}}\nC1 y 0 {{load}}\n.temp {{temperature}}\nVIN a 0 {{vdd}}\n";
  std::string filled = sim::fill(text, {{"vdd", "0.7"}, {"load", "2.88f"}, {"temperature", "25"}}, "point.sp");
  EXPECT_EQ(filled, "VDD vdd 0 0.7\nC1 y 0 2.88f\n.temp 25\nVIN a 0 0.7\n");
  EXPECT_EQ(sim::fill("no keys\n", {}, "plain.sp"), "no keys\n");
}

TEST(Deck, MissingValueThrowsNamingKeyAndSource) {
  std::string message = message_of<sim::DeckError>([] { sim::fill("C1 y 0 {{load}}\n", {}, "point.sp"); });
  EXPECT_PRED_FORMAT2(testing::IsSubstring, "point.sp", message);
  EXPECT_PRED_FORMAT2(testing::IsSubstring, "{{load}}", message);
}

TEST(Deck, UnusedValueThrows) {
  std::string message = message_of<sim::DeckError>([] {
    sim::fill("C1 y 0 {{load}}\n", {{"load", "1f"}, {"slew", "5p"}}, "point.sp");
  });
  EXPECT_PRED_FORMAT2(testing::IsSubstring, "point.sp", message);
  EXPECT_PRED_FORMAT2(testing::IsSubstring, "'slew'", message);
}

TEST(Deck, UnclosedBracesThrow) {
  std::string message = message_of<sim::DeckError>([] { sim::fill("C1 y 0 {{load\n", {{"load", "1f"}}, "point.sp"); });
  EXPECT_PRED_FORMAT2(testing::IsSubstring, "point.sp", message);
  EXPECT_PRED_FORMAT2(testing::IsSubstring, "not closed", message);
}

// NUMBERS

TEST(Deck, EngineeringNumbers) {
  EXPECT_EQ(sim::ps(12.5e-12), "12.5p");
  EXPECT_EQ(sim::ps(1e-9), "1000p");
  EXPECT_EQ(sim::ff(2.88e-15), "2.88f");
  EXPECT_EQ(sim::ff(0.36e-15), "0.36f");
  EXPECT_EQ(sim::number(-0.7), "-0.7");
}

// TEMPLATES

TEST(Deck, ReadTemplate) {
  std::string decks = std::string(RACORR_SOURCE_DIR) + "/decks";
  EXPECT_NE(sim::read_template(decks, "threshold.sp").find("{{vds}}"), std::string::npos);
  EXPECT_PRED_FORMAT2(testing::IsSubstring, decks + "/absent.sp",
                      message_of<sim::DeckError>([&] { sim::read_template(decks, "absent.sp"); }));
}
