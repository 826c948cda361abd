#include <gtest/gtest.h>

#include "support.h"

#include <signal.h>
#include <sys/wait.h>
#include <unistd.h>

#include <chrono>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <regex>
#include <string>

#include "kit/kit.h"
#include "sim/ngspice.h"

namespace fs = std::filesystem;
namespace sim = racorr::sim;

namespace {

using racorr::support::message_of;

const char* kCapturedLog = R"(Circuit: nor3 arcs

Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
i(vdd) = -5e-10
m_a_d               =  2.040228e-11 targ=  1.3e-10 trig=  1.1e-10

 meas tran m_b_q integ i(va) from=300p to=500p failed!
m_c = failed
)";

}  // namespace

// LOG PARSING

TEST(Ngspice, ParsesValuesAndFailures) {
  sim::Measurements result = sim::parse_measurements(kCapturedLog, "arcs.sp.log");
  ASSERT_EQ(result.values.size(), 1u);
  EXPECT_DOUBLE_EQ(result.values.at("m_a_d"), 2.040228e-11);
  EXPECT_EQ(result.failed, (std::set<std::string>{"m_b_q", "m_c"}));
}

// A delay whose transitions complete is a value whatever its sign: a slow ramp into a light load
// can switch the output before the input reaches its threshold (DR-20).
TEST(Ngspice, NegativeResultIsAValue) {
  sim::Measurements result = sim::parse_measurements(
      "m_p3x0o0sdn3_e0_d       = -2.282416e-11 targ=  1.101e-10 trig=  1.329e-10\n", "sweep.sp.log");
  ASSERT_EQ(result.values.count("m_p3x0o0sdn3_e0_d"), 1u);
  EXPECT_DOUBLE_EQ(result.values.at("m_p3x0o0sdn3_e0_d"), -2.282416e-11);
  EXPECT_TRUE(result.failed.empty());
}

TEST(Ngspice, OtherLinesIgnored) {
  sim::Measurements result =
      sim::parse_measurements("i(vdd) = -5e-10\nDoing analysis at TEMP = 25\nvalue = 3\n", "arcs.sp.log");
  EXPECT_TRUE(result.values.empty());
  EXPECT_TRUE(result.failed.empty());
}

TEST(Ngspice, NameReportedTwiceThrowsNamingSourceAndLine) {
  std::string log = "m_a_d = 1e-11\ni(vdd) = 0\nm_a_d = 2e-11\n";
  std::string message = message_of<sim::SimulationError>([&] { sim::parse_measurements(log, "arcs.sp.log"); });
  EXPECT_PRED_FORMAT2(testing::IsSubstring, "arcs.sp.log:3:", message);
  EXPECT_PRED_FORMAT2(testing::IsSubstring, "m_a_d", message);
}

// REAL RUN

TEST(Ngspice, RcDelayMatchesHandValue) {
  const char* pdk_root = std::getenv("PDK_ROOT");
  ASSERT_NE(pdk_root, nullptr);
  std::string osdi = std::string(pdk_root) + "/asap7/models/osdi/bsimcmg.osdi";
  fs::path folder = fs::path(testing::TempDir()) / "racorr_ngspice_rc";
  fs::remove_all(folder);

  double resistance = 1e3, capacitance = 1e-12;
  std::string deck =
      "racorr rc delay\n"
      "VIN in 0 PWL(0 0 10p 0 11p 1)\n"
      "R1 in out 1k\n"
      "C1 out 0 1p\n"
      ".control\n"
      "tran 0.5p 5n\n"
      "meas tran m_delay trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1\n"
      "quit\n"
      ".endc\n"
      ".end\n";
  sim::Session session = sim::run_ngspice(folder.string(), "rc.sp", deck, osdi);
  EXPECT_EQ(session.exit_code, 0);
  EXPECT_TRUE(session.errors.empty());
  ASSERT_EQ(session.measurements.values.count("m_delay"), 1u);

  double hand = resistance * capacitance * std::log(2.0);
  EXPECT_NEAR(session.measurements.values.at("m_delay"), hand, 0.02 * hand);
}

// VERSION

TEST(Ngspice, VersionHasAReleaseNumber) {
  std::string version = sim::ngspice_version();
  EXPECT_TRUE(std::regex_match(version, std::regex("ngspice-[0-9][0-9A-Za-z.+-]*"))) << version;
}

// A stand-in ngspice, alone on PATH, prints a banner without a version. The threadsafe style
// starts the child as a new process, so a version cached by an earlier test is not returned.
TEST(Ngspice, GarbledVersionOutputThrows) {
  fs::path folder = fs::path(testing::TempDir()) / "racorr_ngspice_version";
  fs::remove_all(folder);
  fs::create_directories(folder);
  std::ofstream(folder / "ngspice") << "#!/bin/sh\n: > " << (folder / "ran").string()
                                    << "\necho '** NGSPICE : Circuit level simulation program'\n";
  fs::permissions(folder / "ngspice", fs::perms::owner_all);

  std::string style = GTEST_FLAG_GET(death_test_style);
  GTEST_FLAG_SET(death_test_style, "threadsafe");
  EXPECT_EXIT(
      {
        setenv("PATH", folder.c_str(), 1);
        std::cerr << message_of<sim::SimulationError>([] { sim::ngspice_version(); });
        std::exit(0);
      },
      testing::ExitedWithCode(0), "no version found");
  GTEST_FLAG_SET(death_test_style, style);
  EXPECT_TRUE(fs::exists(folder / "ran"));
  fs::remove_all(folder);
}

// SESSION LIFETIME

namespace {

// Processes named ngspice whose working folder is folder.
int ngspice_in(const std::string& folder) {
  int count = 0;
  for (const auto& entry : fs::directory_iterator("/proc")) {
    std::string pid = entry.path().filename().string();
    if (pid.find_first_not_of("0123456789") != std::string::npos) continue;
    std::ifstream comm(entry.path() / "comm");
    std::string name;
    std::getline(comm, name);
    std::error_code error;
    fs::path cwd = fs::read_symlink(entry.path() / "cwd", error);
    if (!error && name == "ngspice" && cwd == fs::path(folder)) ++count;
  }
  return count;
}

}  // namespace

// A runner that is killed takes its ngspice session with it, so a stopped run leaves no session
// behind on the machine.
TEST(Ngspice, SessionEndsWithItsRunner) {
  std::string folder = fs::canonical(racorr::support::temp_folder("lifetime")).string();
  std::string osdi = racorr::kit::Kit::open("asap7").osdi_path();
  std::string deck = "* a control loop that runs for minutes\nV1 a 0 1\nR1 a 0 1k\n.control\nlet i = 0\n"
                     "while i < 1e9\nlet i = i + 1\nend\nquit\n.endc\n.end\n";
  pid_t runner = fork();
  ASSERT_GE(runner, 0);
  if (runner == 0) {
    try {
      sim::run_ngspice(folder, "spin.sp", deck, osdi);
    } catch (...) {
    }
    _exit(0);
  }
  auto deadline = std::chrono::steady_clock::now() + std::chrono::seconds(20);
  while (ngspice_in(folder) == 0 && std::chrono::steady_clock::now() < deadline) usleep(100000);
  ASSERT_EQ(ngspice_in(folder), 1) << "the session never started";
  kill(runner, SIGKILL);
  waitpid(runner, nullptr, 0);
  deadline = std::chrono::steady_clock::now() + std::chrono::seconds(10);
  while (ngspice_in(folder) > 0 && std::chrono::steady_clock::now() < deadline) usleep(100000);
  EXPECT_EQ(ngspice_in(folder), 0) << "ngspice outlived its runner";
  fs::remove_all(folder);
}

