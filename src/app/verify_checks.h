#pragma once

#include <istream>
#include <map>
#include <optional>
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
std::string view_path(const std::string& library_path, const std::string& view);  // same flavour and corner

// Half a unit of the sixth significant digit, the rounding of a value written with %.6g.
double print_precision(double value);

// RESULTS

struct CheckResult {
  size_t checked = 0;               // entries, tables or rows, by check
  std::vector<std::string> misses;  // whole lines, each beginning "verify: miss: "
  std::vector<std::string> notes;
  double worst = -1;                // largest error as a share of its limit, -1 before any row
  std::string worst_where;
  std::string summary;              // figures of the tool and mean checks
  size_t unlisted = 0;              // groups left out and not on the pending list
  size_t least_samples = 0, largest_samples = 0;  // mean check rows, 0 before any row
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

// LEFT OUT

// Keys of the pending list. A row is a line whose first word is its key, and empty lines and
// lines beginning with # are not rows.
struct PendingList {
  std::string path;
  bool read = false;
  std::set<std::string> keys;
};

PendingList parse_pending(std::istream& input, const std::string& path);
PendingList read_pending(const std::string& path);  // read is false where the file cannot be read
std::string pending_key(const std::string& cell, const std::string& corner);  // project:views:<cell>/<corner>

// Every cell and timing group of the typical library that library leaves out must have a row of
// its cell and corner on the pending list. Those listed are notes and the others misses. checked
// counts the groups left out, cells left out whole included, and unlisted those without a row.
CheckResult check_left_out(const LibraryView* typical, const LibraryView& library, const PendingList& pending,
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

// FIT POINTS

// The rows of one fit point of one table in a model file, values in library units.
struct FitPointRows {
  int line = 0;  // first row of the point
  Arc arc;
  std::string table;
  double slew = 0, load = 0;
  std::optional<double> typical, ramp_delay, minus3, plus3;
  bool swept = false;  // any sweep row
};

struct ModelFile {
  std::string path;
  bool found = false;
  std::vector<FitPointRows> points;   // in the order of their first rows
  std::vector<std::string> problems;  // garbled rows and a bad header, each naming its line
};

ModelFile parse_model(std::istream& input, const std::string& path, const std::string& cell);
ModelFile read_model(const std::string& path, const std::string& cell);  // found is false where absent
std::string model_path(const std::string& build, const std::string& flavour, const std::string& corner,
                       const std::string& cell);

// The written entry at each fit point against the run at -3 sigma (early) or +3 sigma (late),
// which is the sweep's T' less the ramp offset (ramp_delay - typical), with the play-back bound.
// files holds the model file of each cell, by cell name. A point of a timing group that the
// library leaves out, or a point without sweep rows, is a note.
CheckResult check_fit_points(const LibraryView& library, const std::map<std::string, ModelFile>& files,
                             const LibraryView* typical);

// MEAN VIEW

extern const std::vector<std::string> kMeanCheckPoints;  // unseen1, unseen2, offgrid1, offgrid_last
constexpr size_t kMeanCheckPilot = 25, kMeanCheckLimit = 200;  // samples a mean check point runs

// Early below mean below late at every entry, where the early and late libraries of the flavour
// and corner hold the timing group. Equality passes only where that view's sigma attribute of the
// table is 0. An early or late library that is absent is a note, and a missing typical library a
// miss. The mean library must match the typical library's cells, groups and axes, and carries no
// racorr_ attribute.
CheckResult check_mean_ordering(const LibraryView* typical, const LibraryView& mean, const LibraryView* early,
                                const LibraryView* late, const std::string& expected_typical_path);

// One row of <cell>.mc.csv, times in library units.
struct MonteCarloRow {
  int line = 0;
  std::string role;  // reference or pair
  long long seed = 0;
  Arc arc;
  std::string table;
  size_t samples = 0, failed = 0;  // samples that ran, and those of them that failed
  double typical = 0, plain_mean = 0, plain_sigma = 0, cv_mean = 0, cv_mean_error = 0;
  std::optional<double> cv_sigma;  // empty where the estimate is not positive
  double model_mean = 0, model_sigma = 0;
  std::optional<double> late;      // empty where the late fit has no value at the reference point
};

struct MonteCarloFile {
  std::string path;
  bool found = false;
  std::vector<MonteCarloRow> rows;
  std::vector<std::string> problems;  // garbled rows and a bad header, each naming its line
};

MonteCarloFile parse_monte_carlo(std::istream& input, const std::string& path, const std::string& cell);
MonteCarloFile read_monte_carlo(const std::string& path, const std::string& cell);  // found is false where absent
std::string monte_carlo_path(const std::string& build, const std::string& flavour, const std::string& corner,
                             const std::string& cell);  // <cell>.mc.csv

// One row of <cell>.meancheck.csv, slew and load and times in library units.
struct MeanCheckRow {
  int line = 0;
  Arc arc;
  std::string table, point;
  double slew = 0, load = 0;
  size_t samples = 0, failed = 0;
  double plain_mean = 0, cv_mean = 0, cv_mean_error = 0;
};

struct MeanCheckFile {
  std::string path;
  bool found = false;
  std::vector<MeanCheckRow> rows;
  std::vector<std::string> problems;
};

MeanCheckFile parse_mean_check(std::istream& input, const std::string& path, const std::string& cell);
MeanCheckFile read_mean_check(const std::string& path, const std::string& cell);  // found is false where absent
std::string mean_check_path(const std::string& build, const std::string& flavour, const std::string& corner,
                            const std::string& cell);

// The written mean table at each check point against its control-variate mean, with the play-back
// bound. A row whose standard error is above a quarter of the bound is undecided and misses. Every
// table of the library needs a row at each of the four points. A row of a group that the library
// leaves out is a note where the typical library holds the group, and a miss otherwise.
CheckResult check_mean_points(const LibraryView& mean, const std::map<std::string, MeanCheckFile>& files,
                              const LibraryView* typical);

// One row of <cell>.meanplayback.csv: the typical run at a play-back point and the model mean of
// that point's own sensitivities, slew and load and times in library units.
struct MeanPlaybackRow {
  int line = 0;
  Arc arc;
  std::string table, point;
  double slew = 0, load = 0, typical = 0, model_mean = 0;
};

struct MeanPlaybackFile {
  std::string path;
  bool found = false;
  std::vector<MeanPlaybackRow> rows;
  std::vector<std::string> problems;
};

MeanPlaybackFile parse_mean_playback(std::istream& input, const std::string& path, const std::string& cell);
MeanPlaybackFile read_mean_playback(const std::string& path, const std::string& cell);  // found is false where absent
std::string mean_playback_path(const std::string& build, const std::string& flavour, const std::string& corner,
                               const std::string& cell);

// The written mean table at each of the eleven play-back points against the model mean there,
// with the play-back bound. Every table of the library needs a row at each point, and a row of a
// group that the library leaves out is a note where the typical library holds the group.
CheckResult check_mean_playback(const LibraryView& mean, const std::map<std::string, MeanPlaybackFile>& files,
                                const LibraryView* typical);

// No reference row of a cell's mc file and no row of its mean check file may have more than 1 in
// 200 of its samples failed. Every table of the library needs a reference row. worst is the
// largest failed share as a share of that limit.
CheckResult check_failed_samples(const LibraryView& mean, const std::map<std::string, MonteCarloFile>& runs,
                                 const std::map<std::string, MeanCheckFile>& checks);

// The reference and pair rows of each table, where a cell's mc file holds pair rows, must agree
// in control-variate sigma and in late minus control-variate mean within 15 % of the reference
// sigma, and run on different seeds with the same late value. A table without spread passes with
// a note where both means agree to print precision. worst is the larger difference as a share of
// that limit.
CheckResult check_seed_pair(const LibraryView& mean, const std::map<std::string, MonteCarloFile>& runs);

// The build fails where it holds a mean library and no seed pair. pair_corners names each
// <flavour>/<corner> with a pair row.
CheckResult check_pair_present(size_t mean_libraries, const std::vector<std::string>& pair_corners);

// TOOLS
// Each runs in folder and fails where the tool is not on PATH.
CheckResult check_opensta(const std::string& library, const std::string& folder);
CheckResult check_yosys(const std::string& design, const std::string& library, const std::string& folder);

}  // namespace racorr::app
