#pragma once

#include <istream>
#include <map>
#include <set>
#include <stdexcept>
#include <string>
#include <vector>

#include "model/table.h"

namespace racorr::app {

struct VerifyError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// TABLES AND FIT ATTRIBUTES

extern const std::vector<std::string> kTableKinds;     // cell_rise, rise_transition, cell_fall, fall_transition
extern const std::vector<std::string> kFitParameters;  // t0, a, mu, sigma
extern const std::vector<std::string> kPlaybackPoints;

std::string fit_attribute(const std::string& table, const std::string& parameter);  // racorr_cell_rise_t0

// A timing group, named by its cell, output pin, related pin and condition.
struct Arc {
  std::string cell, pin, related_pin, when;

  bool operator<(const Arc& other) const;
  bool operator==(const Arc& other) const;
  std::string label() const;  // INVx1_ASAP7_75t_L pin Y related_pin A when ""
};

struct TimingTables {
  Arc arc;
  int line = 0;
  std::map<std::string, model::Table> tables;  // by kind, library units
  std::map<std::string, double> attributes;    // racorr_* values, by attribute name
};

// One written library as the checks read it. Flavour, view and corner come from the path
// (<build>/lib/<flavour>/<view>/<corner>.lib).
struct LibraryView {
  std::string path;
  std::string flavour, view, corner;
  double supply = 0;       // nom_voltage, V
  double picoseconds = 1;  // one library time unit
  std::set<std::string> defines;  // names declared by define (NAME, timing, float)
  std::vector<std::string> cells;
  std::map<Arc, TimingTables> groups;

  const TimingTables* find(const Arc& arc) const;
  bool has_cell(const std::string& name) const;
};

// Both throw liberty::ParseError or VerifyError naming the file.
LibraryView read_library(const std::string& path);
LibraryView parse_library(std::istream& input, const std::string& path);

std::string typical_path(const std::string& statistical_path);  // same flavour and corner

// Half a unit of the sixth significant digit, the rounding of a value written with %.6g.
double print_precision(double value);

// RESULTS

struct CheckResult {
  size_t checked = 0;               // entries, tables or rows, by check
  std::vector<std::string> misses;  // whole lines, each beginning "verify: miss: "
  std::vector<std::string> notes;
  double worst = -1;                // play-back error as a share of its bound, -1 before any row
  std::string worst_where;
  std::string summary;              // figures of the tool checks
};

// ORDERING
// Early below typical below late at every entry. Equality passes only where the table's sigma
// attribute is 0. other is the opposite view of the same flavour and corner, printed for context.
CheckResult check_ordering(const LibraryView* typical, const LibraryView& library, const LibraryView* other,
                           const std::string& expected_typical_path);

// REFERENCE ENTRY
// The entry at ((n-1)/2, (m-1)/2) against typical + a/(Vgs - mu -+ 3 sigma) - a/(Vgs - mu), late
// taking the minus sign, within the print precision of both written values and 1e-9 relative.
double reference_addition(double a, double mu, double sigma, double supply, bool late);
CheckResult check_reference(const LibraryView* typical, const LibraryView& library,
                            const std::string& expected_typical_path);

// PLAY-BACK

struct PlaybackRow {
  int line = 0;
  Arc arc;
  std::string table, point;
  double slew = 0, load = 0;  // library units
  double minus3 = 0, zero = 0, plus3 = 0;
};

struct PlaybackFile {
  std::string path;
  bool found = false;
  std::vector<PlaybackRow> rows;
  std::vector<std::string> problems;  // garbled rows and a bad header, each naming its line
};

PlaybackFile parse_playback(std::istream& input, const std::string& path, const std::string& cell);
PlaybackFile read_playback(const std::string& path, const std::string& cell);  // found is false where absent
std::string playback_path(const std::string& build, const std::string& flavour, const std::string& corner,
                          const std::string& cell);

// |written - run| / max(5 % of |run|, 2 ps), a miss above 1.
double playback_error(double written, double run, double picoseconds);

// files holds the play-back file of each cell, by cell name. A row whose timing group the library
// leaves out is a note where the typical library holds the group, and a miss otherwise.
CheckResult check_playback(const LibraryView& library, const std::map<std::string, PlaybackFile>& files,
                           const LibraryView* typical);

// TOOLS
// Each runs in folder and fails where the tool is not on PATH.
CheckResult check_opensta(const std::string& library, const std::string& folder);
CheckResult check_yosys(const std::string& design, const std::string& library, const std::string& folder);

}  // namespace racorr::app
