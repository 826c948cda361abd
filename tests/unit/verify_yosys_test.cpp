#include <gtest/gtest.h>

#include "support.h"

#include <stdlib.h>

#include <algorithm>
#include <filesystem>
#include <fstream>
#include <string>
#include <vector>

#include "app/verify_checks.h"

namespace fs = std::filesystem;

using racorr::app::CheckResult;
using racorr::support::temp_folder;

namespace {

const std::string kDesign = RACORR_SOURCE_DIR "/tests/cases/yosys/small_adder.v";
const std::string kLibrary = RACORR_SOURCE_DIR "/tests/cases/verify/good/lib/L/late/tt_0p70v_25c.lib";
const std::string kLogs = RACORR_SOURCE_DIR "/tests/cases/verify/";
const std::string kHead = "verify: miss: yosys: " + kLibrary + ": ";

// A yosys ahead of the real one on PATH, which prints a recorded log and exits with the status
// given. PATH is restored when the guard goes, so a failed assertion cannot leave it behind.
class RecordedYosys {
 public:
  RecordedYosys(const std::string& log, int status) : folder_(temp_folder("verify_recorded_yosys")) {
    std::string tool = folder_ + "/yosys";
    std::ofstream(tool) << "#!/bin/sh\n" << (log.empty() ? "" : "cat '" + kLogs + log + "'\n") << "exit " << status << "\n";
    fs::permissions(tool, fs::perms::owner_all);
    saved_ = getenv("PATH") ? getenv("PATH") : "";
    setenv("PATH", (folder_ + ":" + saved_).c_str(), 1);
  }
  ~RecordedYosys() {
    setenv("PATH", saved_.c_str(), 1);
    fs::remove_all(folder_);
  }
  RecordedYosys(const RecordedYosys&) = delete;
  RecordedYosys& operator=(const RecordedYosys&) = delete;

  CheckResult run() const { return racorr::app::check_yosys(kDesign, kLibrary, folder_); }

 private:
  std::string folder_, saved_;
};

size_t count_of(const std::vector<std::string>& lines, const std::string& line) {
  return static_cast<size_t>(std::count(lines.begin(), lines.end(), line));
}

}  // namespace

// RECORDED LOGS

TEST(VerifyYosysLog, ReasonOfAbcComesFirst) {
  CheckResult result = RecordedYosys("yosys_two_cells.txt", 1).run();
  ASSERT_GE(result.misses.size(), 2u);
  EXPECT_EQ(result.misses.front(), kHead + "Library with only 2 cell classes cannot be used.");
  EXPECT_EQ(count_of(result.misses, kHead + "ERROR: ABC script did not complete successfully"), 1u);
  EXPECT_EQ(result.misses.back(), kHead + "yosys exited with status 1");
  EXPECT_EQ(result.summary, "not mapped");
}

TEST(VerifyYosysLog, ErrorOfAFrontEndComesFirstAndOnce) {
  CheckResult result = RecordedYosys("yosys_syntax_error.txt", 1).run();
  std::string error = kHead + "small_adder.v:2: ERROR: syntax error, unexpected ';'";
  EXPECT_EQ(result.misses, (std::vector<std::string>{error, kHead + "yosys exited with status 1"}));
}

TEST(VerifyYosysLog, LogWithoutAnErrorLineNamesTheExitStatus) {
  CheckResult result = RecordedYosys("yosys_cut_short.txt", 134).run();
  EXPECT_EQ(result.misses, std::vector<std::string>{kHead + "yosys exited with status 134"});
}

TEST(VerifyYosysLog, EmptyLogNamesTheExitStatus) {
  CheckResult result = RecordedYosys("", 1).run();
  EXPECT_EQ(result.misses, std::vector<std::string>{kHead + "yosys exited with status 1"});
}
