#include <gtest/gtest.h>

#include "support.h"

#include <filesystem>
#include <fstream>
#include <optional>
#include <sstream>

#include "app/build_lock.h"
#include "app/char_options.h"
#include "app/char_output.h"
#include "app/report_files.h"
#include "app/run_report.h"
#include "app/signoff_corners.h"
#include "app/verbs.h"
#include "sim/cache.h"

namespace fs = std::filesystem;

namespace {

using racorr::support::message_of;

std::string text_of(const std::string& path) {
  std::ifstream input(path);
  std::ostringstream text;
  text << input.rdbuf();
  return text.str();
}

class ScopedPath {
 public:
  explicit ScopedPath(const std::string& value) {
    if (const char* old = std::getenv("PATH")) saved_ = old;
    setenv("PATH", value.c_str(), 1);
  }
  ~ScopedPath() {
    if (saved_) setenv("PATH", saved_->c_str(), 1);
  }

 private:
  std::optional<std::string> saved_;
};

const std::string kCells = RACORR_SOURCE_DIR "/tests/cases/cells_nor3.txt";
const std::string kDecks = RACORR_SOURCE_DIR "/decks";

// BUILD LOCK

TEST(BuildLock, SecondHolderIsRefusedWithTheFirstOnesProcess) {
  std::string folder = racorr::support::temp_folder("lock");
  {
    racorr::app::BuildLock first(folder + "/build", "racorr char --cells a.txt");
    std::string message =
        message_of<racorr::app::BuildInUse>([&] { racorr::app::BuildLock second(folder + "/build", "racorr verify"); });
    EXPECT_PRED_FORMAT2(testing::IsSubstring, "is in use by process " + std::to_string(getpid()), message);
    EXPECT_PRED_FORMAT2(testing::IsSubstring, "racorr char --cells a.txt", message);
  }
  racorr::app::BuildLock again(folder + "/build", "racorr verify");  // released with the first
  fs::remove_all(folder);
}

// A second run on a folder in use stops before any sweep and leaves the first run's report alone.
TEST(BuildLock, RunOnAFolderInUseWritesNothing) {
  std::string folder = racorr::support::temp_folder("lock_run");
  fs::create_directories(folder + "/build/report");
  std::ofstream(folder + "/build/report/char.md") << "the first run's report\n";
  racorr::app::BuildLock first(folder + "/build", "racorr char");
  std::string message = message_of<racorr::app::BuildInUse>([&] {
    racorr::app::run_char({"--cells", kCells, "--flavours", "L", "--build", folder + "/build", "--decks", kDecks});
  });
  EXPECT_PRED_FORMAT2(testing::IsSubstring, "in use by process", message);
  EXPECT_EQ(text_of(folder + "/build/report/char.md"), "the first run's report\n");
  EXPECT_FALSE(fs::exists(folder + "/build/run"));
  fs::remove_all(folder);
}

// INPUTS CHECKED FIRST

TEST(RunInputs, MissingTemplateFolderWritesNothing) {
  std::string folder = racorr::support::temp_folder("no_decks");
  std::string message = message_of<racorr::app::OptionError>([&] {
    racorr::app::run_char({"--cells", kCells, "--flavours", "L", "--build", folder + "/build", "--decks", "/nonexistent"});
  });
  EXPECT_PRED_FORMAT2(testing::IsSubstring, "--decks: deck template /nonexistent/arcs.sp: cannot open", message);
  EXPECT_FALSE(fs::exists(folder + "/build"));
  fs::remove_all(folder);
}

TEST(RunInputs, NoNgspiceOnPathWritesNothing) {
  std::string folder = racorr::support::temp_folder("no_ngspice");
  fs::create_directories(folder + "/empty");
  std::string message;
  {
    ScopedPath path(folder + "/empty");
    message = message_of<racorr::app::OptionError>([&] {
      racorr::app::run_char({"--cells", kCells, "--flavours", "L", "--build", folder + "/build", "--decks", kDecks});
    });
  }
  EXPECT_EQ(message, "ngspice is not on PATH, and every run needs it");
  EXPECT_FALSE(fs::exists(folder + "/build"));
  fs::remove_all(folder);
}

TEST(RunInputs, ListingHonoursCorners) {
  std::string folder = racorr::support::temp_folder("listing_corners");
  testing::internal::CaptureStdout();
  int status = racorr::app::run_char({"--cells", kCells, "--flavours", "L", "--list-corners", "--corners",
                                      "tt_0p70v_25c,ff_0p77v_0c", "--build", folder + "/build", "--decks", kDecks});
  std::string listing = testing::internal::GetCapturedStdout();
  EXPECT_EQ(status, 0);
  EXPECT_EQ(listing, "L tt_0p70v_25c (kit)\nL ff_0p77v_0c (kit)\n");
  std::string message = message_of<racorr::app::OptionError>([&] {
    racorr::app::run_char({"--cells", kCells, "--flavours", "L", "--list-corners", "--corners", "tt_0p69v_25c",
                           "--build", folder + "/build", "--decks", kDecks});
  });
  EXPECT_PRED_FORMAT2(testing::IsSubstring, "--corners: tt_0p69v_25c is not in the corner grid", message);
  fs::remove_all(folder);
}

// REPORTS KEPT OVER RUNS

racorr::app::TypicalResult result(bool complete, double seconds) {
  racorr::app::TypicalResult item;
  item.complete = complete;
  item.report.seconds = seconds;
  item.report.sessions = 1;
  item.report.slew_axis = {5, 10};
  return item;
}

TEST(RunReport, LaterRunOnFewerCornersKeepsTheEarlierRows) {
  std::string folder = racorr::support::temp_folder("report_merge");
  {
    racorr::app::RunReport first(folder, {"--corners", "a,b"});
    first.row("INVx1", "a", result(true, 1));
    first.row("INVx1", "b", result(true, 2));
  }
  {
    racorr::app::RunReport second(folder, {"--corners", "a"});
    EXPECT_EQ(second.earlier_rows(), 2u);
    second.row("INVx1", "a", result(false, 3));
  }
  std::string table = text_of(folder + "/char.tsv");
  EXPECT_NE(table.find("INVx1\ta\tleft_out\t"), std::string::npos) << table;
  EXPECT_NE(table.find("INVx1\tb\twritten\t"), std::string::npos) << table;
  EXPECT_EQ(table.find("INVx1\ta\twritten\t"), std::string::npos) << table;
  std::string markdown = text_of(folder + "/char.md");
  EXPECT_NE(markdown.find("Command: racorr char --corners a\n"), std::string::npos) << markdown;
  EXPECT_NE(markdown.find("1 rows are kept from earlier runs"), std::string::npos) << markdown;
  EXPECT_NE(markdown.find("| INVx1 | b | written |"), std::string::npos) << markdown;
  for (const auto& entry : fs::directory_iterator(folder))
    EXPECT_EQ(entry.path().string().find(".tmp"), std::string::npos) << entry.path();
  fs::remove_all(folder);
}

TEST(RunReport, GarbledEarlierTableIsAnErrorNamingIt) {
  std::string folder = racorr::support::temp_folder("report_garbled");
  { racorr::app::RunReport first(folder, {}); }
  std::ofstream(folder + "/char.tsv", std::ios::app) << "INVx1\ta\twritten\n";
  std::string message = message_of<racorr::app::ReportError>([&] { racorr::app::RunReport second(folder, {}); });
  EXPECT_PRED_FORMAT2(testing::IsSubstring, folder + "/char.tsv:2: 3 fields where the header has 12", message);
  std::ofstream(folder + "/char.tsv") << "cell\tcorner\n";
  message = message_of<racorr::app::ReportError>([&] { racorr::app::RunReport third(folder, {}); });
  EXPECT_PRED_FORMAT2(testing::IsSubstring, folder + "/char.tsv:1: the header", message);
  fs::remove_all(folder);
}

// CORNERS FILES KEPT OVER RUNS

const char* const kEarlier =
    "# Written by racorr char for flavour R; rerun it rather than editing this file.\n\n"
    "[library]\ncells = [\"INVx1_ASAP7_75t_R\", \"HB1xp67_ASAP7_75t_R\"]\n\n"
    "[[corner]]\nname = \"tt_0p70v_25c\"\nprocess = \"tt\"\nvdd = 0.7\ntemp = 25\nlib = [\"lib/tt.lib\"]\n\n"
    "[[corner]]\nname = \"ff_0p77v_0c\"\nprocess = \"ff\"\nvdd = 0.77\ntemp = 0\nlib = [\"lib/ff.lib\"]\n\n"
    "[[corner]]\nname = \"ss_0p63v_100c\"\nprocess = \"ss\"\nvdd = 0.63\ntemp = 100\nlib = [\"lib/ss.lib\"]\n";

const char* const kWritten =
    "# Written by racorr char for flavour R; rerun it rather than editing this file.\n\n"
    "[library]\ncells = [\"INVx1_ASAP7_75t_R\"]\n\n"
    "[[corner]]\nname = \"tt_0p70v_25c\"\nprocess = \"tt\"\nvdd = 0.7\ntemp = 25\nlib = [\"lib/tt2.lib\"]\n";

TEST(MergeCorners, SameFileIsUnchanged) {
  EXPECT_EQ(racorr::app::merge_corners(kEarlier, kEarlier, "x", [](const std::string&) { return true; }), kEarlier);
}

TEST(MergeCorners, EarlierCornersWithTheirLibrariesAreKept) {
  auto exists = [](const std::string& lib) { return lib != "lib/ss.lib"; };
  std::string merged = racorr::app::merge_corners(kWritten, kEarlier, "x", exists);
  EXPECT_NE(merged.find("cells = [\"INVx1_ASAP7_75t_R\", \"HB1xp67_ASAP7_75t_R\"]\n"), std::string::npos) << merged;
  EXPECT_NE(merged.find("lib = [\"lib/tt2.lib\"]"), std::string::npos) << merged;
  EXPECT_EQ(merged.find("lib = [\"lib/tt.lib\"]"), std::string::npos) << merged;
  EXPECT_NE(merged.find("name = \"ff_0p77v_0c\""), std::string::npos) << merged;
  EXPECT_EQ(merged.find("name = \"ss_0p63v_100c\""), std::string::npos) << merged;
  EXPECT_LT(merged.find("tt_0p70v_25c"), merged.find("ff_0p77v_0c"));
}

TEST(MergeCorners, CornerWithoutLibIsAnErrorNamingTheFile) {
  std::string garbled = "[library]\ncells = [\"A\"]\n\n[[corner]]\nname = \"tt_0p70v_25c\"\n";
  std::string message = message_of<std::runtime_error>(
      [&] { racorr::app::merge_corners(kWritten, garbled, "signoff/corners_R.toml", [](const std::string&) { return true; }); });
  EXPECT_PRED_FORMAT2(testing::IsSubstring, "signoff/corners_R.toml", message);
}

// SUMMARY

TEST(RunSummary, NamesLeftOutPairsWithTheirReasons) {
  racorr::kit::Cell cell;
  cell.name = "INVx1_ASAP7_75t_R";
  std::vector<racorr::app::Job> jobs(3);
  for (auto& job : jobs) job.cell = &cell;
  jobs[0].corner.name = "tt_0p70v_25c";
  jobs[0].result = result(true, 1);
  jobs[1].corner.name = "ss_0p245v_25c";
  jobs[1].result = result(false, 1);
  jobs[1].result.report.failures = {"slew axis: 8 doubling points past 320 do not cover the largest output slew 84412.3"};
  jobs[2].corner.name = "ff_0p77v_0c";
  std::string text = racorr::app::run_summary(jobs, {&jobs[0], &jobs[1]}, {"build/lib/R/typical/tt_0p70v_25c.lib"}, true);
  EXPECT_NE(text.find("3 cell and corner pairs, 1 finished and written, 1 finished and left out, 1 not finished before "
                      "the stop; 0 taken whole from the cache"),
            std::string::npos) << text;
  EXPECT_NE(text.find("- left out: INVx1_ASAP7_75t_R at ss_0p245v_25c: slew axis: 8 doubling points"), std::string::npos)
      << text;
  EXPECT_NE(text.find("libraries written: 1\n- build/lib/R/typical/tt_0p70v_25c.lib"), std::string::npos) << text;
}

}  // namespace

namespace {

// A cells list whose last name has no closing quote must stop the merge, not loop over it.
TEST(MergeCorners, UnclosedCellsListIsAnErrorNamingTheFile) {
  std::string garbled = "[library]\ncells = [\"A\", \"B]\n";
  std::string message = racorr::support::message_of<std::runtime_error>(
      [&] { racorr::app::merge_corners(kWritten, garbled, "signoff/corners_R.toml", [](const std::string&) { return true; }); });
  EXPECT_PRED_FORMAT2(testing::IsSubstring, "signoff/corners_R.toml: the cells list is not closed", message);
}

TEST(MergeCorners, AgedFileKeepsItsNetlistAndReasons) {
  racorr::kit::Corner corner{"tt_0p70v_25c", racorr::kit::Process::TT, 0.7, 25, 1, true};
  std::string aged = racorr::app::aged_signoff_corners("L", {{corner, "build/lib/L/aged_typical/tt_0p70v_25c.lib"}},
                                                       {"INVx1_ASAP7_75t_L"}, "build/aged/L/{corner}/{cell}.sp", "aged");
  EXPECT_NE(aged.find("# Written by racorr age for flavour L"), std::string::npos) << aged;
  EXPECT_NE(aged.find("cells = [\"INVx1_ASAP7_75t_L\"]\nnetlist = \"build/aged/L/{corner}/{cell}.sp\"\n"),
            std::string::npos) << aged;
  EXPECT_NE(aged.find("lib = [\"build/lib/L/aged_typical/tt_0p70v_25c.lib\"]\nunlike_kit = \"aged\"\n"),
            std::string::npos) << aged;
  EXPECT_EQ(racorr::app::merge_corners(aged, aged, "x", [](const std::string&) { return true; }), aged);
}

// JOB ORDER
// Session seconds of the CI run at 9ba989d: NOR3xp33 (L) at tt_0p70v_25c took 539 s and at
// ff_0p77v_0c 577 s, NOR2xp33 (L) at tt_0p285v_25c 831 s and INVx1 (L) there 56 s.

TEST(JobCost, OrdersTheSessionsOfTheCiRun) {
  using racorr::app::job_cost;
  double nor3_nominal = job_cost(3, 6, 0.70), nor3_fast = job_cost(3, 6, 0.77);
  double nor2_low = job_cost(2, 4, 0.285), inverter_low = job_cost(1, 2, 0.285);
  EXPECT_GT(nor2_low, nor3_nominal);
  EXPECT_LT(nor3_nominal, nor2_low);
  EXPECT_GT(nor3_fast, inverter_low);
  EXPECT_LT(inverter_low, nor3_fast);
}

TEST(JobCost, SupplyBelowFiftyMillivoltsCountsAsFifty) {
  using racorr::app::job_cost;
  EXPECT_EQ(job_cost(1, 2, 0.01), job_cost(1, 2, 0.05));
  EXPECT_EQ(job_cost(1, 2, 0.0), 40.0);
  EXPECT_GT(job_cost(1, 2, 0.049), job_cost(1, 2, 0.051));
}

}  // namespace
