#pragma once

#include <map>
#include <set>
#include <stdexcept>
#include <string>
#include <vector>

namespace racorr::sim {

struct SimulationError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

struct Measurements {
  std::map<std::string, double> values;
  std::set<std::string> failed;  // named by ngspice as failed, or not numeric
};

// Reads ngspice's own result lines "m_name = value ..." from a log. A name seen twice is an error.
Measurements parse_measurements(const std::string& log_text, const std::string& source);

struct Session {
  Measurements measurements;
  std::vector<std::string> errors;  // ngspice "Error" lines
  int exit_code = 0;
  double seconds = 0;
  long peak_kilobytes = 0;
  std::string log_path;
};

// Runs "ngspice -b deck" in folder, whose .spiceinit loads the OSDI model and sets one thread.
Session run_ngspice(const std::string& folder, const std::string& deck_name, const std::string& deck_text,
                    const std::string& osdi_path);

std::string ngspice_version();

// An executable file of that name in a folder of PATH.
bool on_path(const std::string& name);

}  // namespace racorr::sim
