#include "sim/ngspice.h"

#include "sim/interrupt.h"

#include <fcntl.h>
#include <sys/resource.h>
#include <sys/prctl.h>
#include <sys/wait.h>
#include <unistd.h>

#include <chrono>
#include <csignal>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <regex>
#include <sstream>

namespace fs = std::filesystem;

namespace racorr::sim {

Measurements parse_measurements(const std::string& log_text, const std::string& source) {
  static const std::regex value_line(R"(^\s*(m_[A-Za-z0-9_]+)\s*=\s*(\S+).*$)");
  static const std::regex failed_line(R"(^\s*meas\s+\S+\s+(m_[A-Za-z0-9_]+)\s.*failed!\s*$)", std::regex::icase);
  Measurements result;
  std::istringstream stream(log_text);
  std::string line;
  int number = 0;
  while (std::getline(stream, line)) {
    ++number;
    if (!line.empty() && line.back() == '\r') line.pop_back();
    std::smatch match;
    if (std::regex_match(line, match, failed_line)) {
      result.failed.insert(match[1].str());
      continue;
    }
    if (!std::regex_match(line, match, value_line)) continue;
    std::string name = match[1].str();
    if (result.values.count(name) || result.failed.count(name))
      throw SimulationError(source + ":" + std::to_string(number) + ": " + name + " is reported twice");
    std::string text = match[2].str();
    char* end = nullptr;
    double value = std::strtod(text.c_str(), &end);
    if (end == text.c_str() || *end != '\0' || !std::isfinite(value))
      result.failed.insert(name);
    else
      result.values[name] = value;
  }
  for (const auto& name : result.failed) result.values.erase(name);
  return result;
}

Session run_ngspice(const std::string& folder, const std::string& deck_name, const std::string& deck_text,
                    const std::string& osdi_path) {
  fs::create_directories(folder);
  {
    std::ofstream init(folder + "/.spiceinit");
    init << "set num_threads=1\n"
         << "osdi " << osdi_path << "\n";
    std::ofstream deck(folder + "/" + deck_name);
    deck << deck_text;
    if (!init || !deck) throw SimulationError(folder + ": cannot write the deck");
  }
  if (stop_requested()) throw Interrupted("stopped before " + folder + "/" + deck_name);
  Session session;
  session.log_path = folder + "/" + deck_name + ".log";
  auto start = std::chrono::steady_clock::now();
  pid_t parent = getpid();
  pid_t child = fork();
  if (child < 0) throw SimulationError("fork failed for " + folder);
  if (child == 0) {
    // A session ends with racorr, so a stopped run leaves no ngspice behind.
    if (prctl(PR_SET_PDEATHSIG, SIGKILL) != 0 || getppid() != parent) _exit(125);
    // The run takes SIGINT and SIGTERM on a thread of its own; ngspice gets them back.
    sigset_t none;
    sigemptyset(&none);
    sigprocmask(SIG_SETMASK, &none, nullptr);
    if (chdir(folder.c_str()) != 0) _exit(126);
    int log = open((deck_name + ".log").c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
    if (log < 0) _exit(126);
    dup2(log, 1);
    dup2(log, 2);
    int null = open("/dev/null", O_RDONLY);
    if (null >= 0) dup2(null, 0);
    setenv("OMP_NUM_THREADS", "1", 1);
    execlp("ngspice", "ngspice", "-b", deck_name.c_str(), static_cast<char*>(nullptr));
    _exit(127);
  }
  add_child(child);
  int status = 0;
  struct rusage usage {};
  pid_t waited = wait4(child, &status, 0, &usage);
  remove_child(child);
  if (waited < 0) throw SimulationError("wait failed for " + folder);
  // A session killed by a stop is no result, so it never reaches the cache.
  if (stop_requested()) throw Interrupted("stopped in " + folder + "/" + deck_name);
  session.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
  session.peak_kilobytes = usage.ru_maxrss;
  session.exit_code = WIFEXITED(status) ? WEXITSTATUS(status) : 128 + WTERMSIG(status);
  if (session.exit_code == 127) throw SimulationError("ngspice is not on PATH");

  std::ifstream log(session.log_path);
  std::ostringstream buffer;
  buffer << log.rdbuf();
  std::string text = buffer.str();
  session.measurements = parse_measurements(text, session.log_path);
  std::istringstream lines(text);
  std::string line;
  while (std::getline(lines, line))
    if (line.rfind("Error", 0) == 0 || line.find("error:") != std::string::npos) session.errors.push_back(line);
  return session;
}

bool on_path(const std::string& name) {
  const char* path = std::getenv("PATH");
  if (!path) return false;
  std::stringstream folders(path);
  std::string folder;
  while (std::getline(folders, folder, ':')) {
    if (folder.empty()) folder = ".";
    std::string candidate = folder + "/" + name;
    if (access(candidate.c_str(), X_OK) == 0 && fs::is_regular_file(candidate)) return true;
  }
  return false;
}

std::string ngspice_version() {
  static std::string cached;
  if (!cached.empty()) return cached;
  FILE* pipe = popen("ngspice --version 2>&1", "r");
  if (!pipe) throw SimulationError("cannot run ngspice --version");
  std::string text;
  char buffer[256];
  while (fgets(buffer, sizeof buffer, pipe)) text += buffer;
  int status = pclose(pipe);
  std::smatch match;
  static const std::regex version(R"(ngspice-([0-9A-Za-z.+-]+))");
  if (status != 0 || !std::regex_search(text, match, version)) throw SimulationError("ngspice --version: no version found");
  cached = match[0].str();
  return cached;
}

}  // namespace racorr::sim
