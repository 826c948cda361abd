#include "app/verify_checks.h"
#include "sim/ngspice.h"

#include <fcntl.h>
#include <sys/wait.h>
#include <unistd.h>

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <optional>
#include <regex>
#include <sstream>

namespace fs = std::filesystem;

namespace racorr::app {

namespace {

using csv::join;

// TOOL RUNS


struct ToolRun {
  int status = 0;
  std::vector<std::string> lines;
};

// Runs command with stdout and stderr in log.
ToolRun run_tool(const std::vector<std::string>& command, const std::string& log) {
  std::vector<char*> argv;
  for (const auto& word : command) argv.push_back(const_cast<char*>(word.c_str()));
  argv.push_back(nullptr);
  pid_t child = fork();
  if (child < 0) throw VerifyError("fork failed for " + command.front());
  if (child == 0) {
    int out = open(log.c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
    if (out < 0) _exit(126);
    dup2(out, 1);
    dup2(out, 2);
    int null = open("/dev/null", O_RDONLY);
    if (null >= 0) dup2(null, 0);
    // Yosys's abc can hang where TERM is unset and TMPDIR is long.
    setenv("TMPDIR", "/tmp", 1);
    execvp(argv[0], argv.data());
    _exit(127);
  }
  int status = 0;
  if (waitpid(child, &status, 0) < 0) throw VerifyError("wait failed for " + command.front());
  ToolRun run;
  run.status = WIFEXITED(status) ? WEXITSTATUS(status) : 128 + WTERMSIG(status);
  std::ifstream text(log);
  std::string line;
  while (std::getline(text, line)) run.lines.push_back(line);
  return run;
}

// ABC gives its reason for stopping on the line before "** cmd error", ahead of the "ERROR:" line
// of Yosys, so that reason is taken where it is there. A front end puts the file and line before
// "ERROR:".
std::optional<std::string> first_error(const std::vector<std::string>& lines) {
  for (size_t k = 0; k < lines.size(); ++k) {
    const std::string& line = lines[k];
    if (line.rfind("ERROR:", 0) == 0 || line.find(": ERROR:") != std::string::npos) return line;
    if (line.rfind("** cmd error", 0) != 0 || k == 0) continue;
    const std::string& cause = lines[k - 1];
    if (!csv::trim(cause).empty() && cause.rfind("Warning", 0) != 0) return cause;
  }
  return std::nullopt;
}

}  // namespace

// LEFT OUT

PendingList parse_pending(std::istream& input, const std::string& path) {
  PendingList list;
  list.path = path;
  list.read = true;
  std::string line;
  while (std::getline(input, line)) {
    std::istringstream words(line);
    std::string key;
    if (!(words >> key) || key.front() == '#') continue;
    list.keys.insert(key);
  }
  return list;
}

PendingList read_pending(const std::string& path) {
  PendingList list;
  list.path = path;
  std::error_code error;
  if (!fs::is_regular_file(path, error)) return list;
  std::ifstream input(path);
  if (!input) return list;
  list = parse_pending(input, path);
  if (input.bad()) list.read = false;
  return list;
}

std::string pending_key(const std::string& cell, const std::string& corner) {
  return "project:views:" + cell + "/" + corner;
}

CheckResult check_left_out(const LibraryView* typical, const LibraryView& library, const PendingList& pending,
                           const std::string& expected_typical_path) {
  CheckResult result;
  std::string head = "verify: miss: left out: " + library.path + ": ";
  if (!typical) {
    result.misses.push_back(head + "no typical library read from " + expected_typical_path);
    return result;
  }

  auto judge = [&](const std::string& cell, const std::string& what, size_t groups) {
    std::string key = pending_key(cell, (library.aged ? kAgedPrefix : "") + library.corner);
    result.checked += groups;
    if (pending.read && pending.keys.count(key)) {
      result.notes.push_back("verify: note: " + library.path + ": " + what + " of the typical library is left out");
      return;
    }
    result.unlisted += groups;
    result.misses.push_back(head + what + " is not on " + pending.path + " (key " + key + ")");
  };
  for (const auto& cell : typical->cells) {
    if (library.has_cell(cell)) continue;
    size_t groups = 0;
    for (const auto& [arc, group] : typical->groups)
      if (arc.cell == cell) ++groups;
    judge(cell, "cell " + cell, groups);
  }
  for (const auto& [arc, group] : typical->groups)
    if (library.has_cell(arc.cell) && !library.find(arc)) judge(arc.cell, arc.label(), 1);
  return result;
}

// TOOLS

CheckResult check_opensta(const std::string& library, const std::string& folder) {
  CheckResult result;
  result.checked = 1;
  std::string head = "verify: miss: opensta: " + library + ": ";
  if (!sim::on_path("sta")) {
    result.misses.push_back("verify: miss: opensta: sta is not on PATH");
    result.summary = "not run";
    return result;
  }
  if (!fs::is_regular_file(library)) {
    result.misses.push_back(head + "no such file");
    result.summary = "not run";
    return result;
  }

  std::string script = (fs::path(folder) / "read_liberty.tcl").string();
  std::ofstream(script) << "read_liberty {" << fs::absolute(library).string() << "}\n";
  ToolRun run = run_tool({"sta", "-no_init", "-no_splash", "-exit", script}, (fs::path(folder) / "sta.log").string());
  for (const auto& line : run.lines)
    if (line.find("Warning") != std::string::npos || line.find("Error") != std::string::npos)
      result.misses.push_back(head + line);
  if (run.status != 0) result.misses.push_back(head + "sta exited with status " + std::to_string(run.status));
  result.summary = result.misses.empty() ? "read with no warning" : "not read cleanly";
  return result;
}

CheckResult check_yosys(const std::string& design, const std::string& library, const std::string& folder) {
  CheckResult result;
  result.checked = 1;
  result.summary = "not mapped";
  std::string head = "verify: miss: yosys: " + library + ": ";
  if (!sim::on_path("yosys")) {
    result.misses.push_back("verify: miss: yosys: yosys is not on PATH");
    return result;
  }
  if (!fs::is_regular_file(design)) {
    result.misses.push_back(head + "design " + design + " does not exist");
    return result;
  }
  if (!fs::is_regular_file(library)) {
    result.misses.push_back(head + "no such file");
    return result;
  }

  std::string liberty = fs::absolute(library).string();
  std::string script = "read_verilog " + fs::absolute(design).string() + "; synth -top " + fs::path(design).stem().string() +
                       "; abc -liberty " + liberty + "; opt_clean; stat -liberty " + liberty;
  ToolRun run = run_tool({"yosys", "-p", script}, (fs::path(folder) / "yosys.log").string());
  if (run.status != 0) {
    std::optional<std::string> cause = first_error(run.lines);
    if (cause) result.misses.push_back(head + *cause);
    int shown = 0;
    for (const auto& line : run.lines)
      if ((line.find("ERROR") != std::string::npos || line.find("error") != std::string::npos) && line != cause &&
          shown++ < 5)
        result.misses.push_back(head + line);
    result.misses.push_back(head + "yosys exited with status " + std::to_string(run.status));
    return result;
  }

  // abc's scorr prints this note on every combinational design, and it is the only line let through.
  static const std::regex warning("ERROR|^Warning|Warning:");
  for (const auto& line : run.lines)
    if (std::regex_search(line, warning) && line.find("ABC: Warning: The network is combinational") == std::string::npos)
      result.misses.push_back(head + line);
  if (!result.misses.empty()) return result;

  static const std::regex total(R"(^ +([0-9]+) +([0-9.]+) +cells$)");
  static const std::regex used(R"(^ +([0-9]+) +[0-9.]+ +([A-Za-z0-9]+_ASAP7_75t_[A-Z]+)$)");
  std::string count;
  std::map<std::string, std::string> cells;
  std::smatch match;
  for (const auto& line : run.lines) {
    if (std::regex_match(line, match, total)) count = match[1].str() + " cells, area " + match[2].str();
    if (std::regex_match(line, match, used)) cells[match[2].str()] = match[1].str();
  }
  if (count.empty()) {
    result.misses.push_back(head + "no cell count in the stat report");
    return result;
  }
  std::vector<std::string> listed;
  for (const auto& [name, number] : cells) listed.push_back(name + " " + number);
  result.summary = count + (listed.empty() ? "" : " (" + join(listed, ", ") + ")");
  return result;
}

}  // namespace racorr::app
