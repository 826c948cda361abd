#include <gtest/gtest.h>

#include "support.h"

#include <filesystem>
#include <fstream>
#include <string>

#include "sim/cache.h"

namespace fs = std::filesystem;
namespace sim = racorr::sim;

namespace {

using racorr::support::message_of;

std::string fresh_folder(const std::string& name) { return racorr::support::temp_folder("cache_" + name); }

void write(const std::string& path, const std::string& text) { std::ofstream(path) << text; }

}  // namespace

// DIGEST

TEST(Cache, Sha256KnownDigest) {
  EXPECT_EQ(sim::sha256_hex("abc"), "ba7816bf8f01cfea414140de5dae2223b00361a396177a9cb410ff61f20015ad");
}

TEST(Cache, DeckKeyFollowsIncludedFilesAndVersion) {
  std::string folder = fresh_folder("key");
  std::string model = folder + "/model.pm";
  std::string osdi = folder + "/model.osdi";
  write(model, ".model nmos_lvt nmos level=72\n");
  write(osdi, "osdi stand-in\n");

  std::string deck = ".include model.pm\n.end\n";
  std::string first = sim::deck_key(deck, {model}, osdi, "ngspice-45");
  EXPECT_EQ(first.size(), 64u);
  EXPECT_EQ(sim::deck_key(deck, {model}, osdi, "ngspice-45"), first);
  EXPECT_NE(sim::deck_key(deck, {model}, osdi, "ngspice-44"), first);
  EXPECT_NE(sim::deck_key(deck + "* changed\n", {model}, osdi, "ngspice-45"), first);

  write(model, ".model nmos_lvt nmos level=72 tox=1n\n");
  EXPECT_NE(sim::deck_key(deck, {model}, osdi, "ngspice-45"), first);
}

// STORE AND LOAD

TEST(Cache, StoreThenLoadRoundTrips) {
  sim::Cache cache(fresh_folder("round_trip"));
  sim::Measurements stored;
  stored.values = {{"m_a_d", 1.0 / 3.0 * 1e-10}, {"m_b_s", -2.5e-11}};
  stored.failed = {"m_c_q"};
  cache.store("abc123", stored);

  std::optional<sim::Measurements> loaded = cache.load("abc123");
  ASSERT_TRUE(loaded.has_value());
  EXPECT_EQ(loaded->values, stored.values);
  EXPECT_EQ(loaded->failed, stored.failed);
  EXPECT_FALSE(fs::exists(cache.path("abc123") + ".part"));
}

TEST(Cache, AbsentKeyGivesNothing) {
  sim::Cache cache(fresh_folder("absent"));
  EXPECT_FALSE(cache.load("0123abcd").has_value());
}

// GARBLED ENTRIES

TEST(Cache, GarbledLineThrowsNamingFile) {
  sim::Cache cache(fresh_folder("garbled"));
  write(cache.path("bad"), "racorr-cache 1\nvalue m_a_d\nend\n");
  EXPECT_PRED_FORMAT2(testing::IsSubstring, cache.path("bad"),
                      message_of<sim::SimulationError>([&] { cache.load("bad"); }));
  write(cache.path("header"), "racorr-cache 2\nend\n");
  EXPECT_PRED_FORMAT2(testing::IsSubstring, cache.path("header"),
                      message_of<sim::SimulationError>([&] { cache.load("header"); }));
}

TEST(Cache, MissingEndLineThrows) {
  sim::Cache cache(fresh_folder("truncated"));
  write(cache.path("cut"), "racorr-cache 1\nvalue m_a_d 1e-11\n");
  std::string message = message_of<sim::SimulationError>([&] { cache.load("cut"); });
  EXPECT_PRED_FORMAT2(testing::IsSubstring, cache.path("cut"), message);
  EXPECT_PRED_FORMAT2(testing::IsSubstring, "no end line", message);
}

// SESSION COST

TEST(Cache, CostOfTheRunIsKeptWithItsEntry) {
  sim::Cache cache(fresh_folder("cost"));
  sim::Measurements stored;
  stored.values = {{"m_a_d", 1e-11}};
  cache.store("timed", stored, {12.5, 65536});
  cache.store("untimed", stored);
  sim::SessionCost cost;
  ASSERT_TRUE(cache.load("timed", &cost).has_value());
  EXPECT_DOUBLE_EQ(cost.seconds, 12.5);
  EXPECT_EQ(cost.peak_kilobytes, 65536);
  sim::SessionCost none;
  ASSERT_TRUE(cache.load("untimed", &none).has_value());
  EXPECT_FALSE(none.known());
}

TEST(Cache, GarbledCostThrowsNamingFile) {
  sim::Cache cache(fresh_folder("garbled_cost"));
  write(cache.path("cost"), "racorr-cache 1\nvalue m_a_d 1e-11\ncost fast 10\nend\n");
  EXPECT_PRED_FORMAT2(testing::IsSubstring, cache.path("cost"),
                      message_of<sim::SimulationError>([&] { cache.load("cost"); }));
  write(cache.path("negative"), "racorr-cache 1\nvalue m_a_d 1e-11\ncost -1 10\nend\n");
  EXPECT_PRED_FORMAT2(testing::IsSubstring, "garbled",
                      message_of<sim::SimulationError>([&] { cache.load("negative"); }));
}
