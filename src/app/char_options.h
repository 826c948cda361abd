#pragma once

#include <set>
#include <stdexcept>
#include <string>
#include <vector>

namespace racorr::app {

struct OptionError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// The options that racorr age adds to those of racorr char.
struct AgingOptions {
  bool on = false;
  std::string params;  // nbti.toml
  double years = 10;
  double signal_probability = 0.5;
  std::set<std::string> corners, flavours;  // aged; empty for every corner and flavour of the run
};

// The options of racorr char, every one checked before any simulation starts.
struct CharOptions {
  std::string kit = "asap7";
  std::string cells;
  std::vector<std::string> flavours = {"R", "L", "SL"};
  int vdd_steps = 6;
  std::vector<double> temperatures = {25, 75, 125};
  int samples = 200;
  long long seed = 11;
  long long pair_seed = 12, check_seed = 13;
  std::set<std::string> pair_corners;
  int jobs = 1;
  std::set<std::string> corners;  // empty for every corner of the grid
  bool typical = true;
  bool mean = false, early = false, late = false;
  bool list_corners = false;
  std::string leave_out;
  std::string decks;  // installed templates, else the source tree's decks
  std::string build = "build";
  std::string cache = "build/cache";  // <build>/cache unless given
  std::string signoff_dir;  // where corners_<flavour>.toml goes; <build>/signoff unless given
  AgingOptions aging;
  bool help = false;
  std::string help_text;
};

// Bounds of the options. The model cards state no temperature range of their own (tnom = 25 C),
// so racorr holds temperatures to the usual range of a characterised library.
constexpr double kLowestTemperature = -40;   // C
constexpr double kHighestTemperature = 125;  // C
constexpr int kMostSupplySteps = 50;

// Throws OptionError naming the option and the value.
// With age, also the aging options, of which --params is required.
CharOptions parse_char_options(const std::vector<std::string>& arguments, int default_jobs, bool age = false);

// A default file or folder, looked for in the installed share/racorr first and in the source tree
// second, so racorr runs from any working folder.
struct DefaultPath {
  std::string installed, source;

  std::string found() const;                        // the first that exists, or empty
  std::string take(const std::string& option) const;  // found(), else OptionError naming both
};

DefaultPath default_decks();
DefaultPath default_design();
DefaultPath default_pending();  // the pending list of the installed share/racorr or the source tree

double parse_temperature(const std::string& text);  // whole text a number within the range
long long parse_seed(const std::string& text, const std::string& option);  // a non-negative integer
double parse_number(const std::string& text, const std::string& option);   // whole text a finite number

}  // namespace racorr::app
