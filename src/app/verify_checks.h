#pragma once

#include <filesystem>
#include <fstream>
#include <istream>
#include <map>
#include <optional>
#include <set>
#include <stdexcept>
#include <string>
#include <type_traits>
#include <utility>
#include <vector>

#include "model/table.h"

namespace racorr::app {

struct VerifyError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// TABLES AND FIT ATTRIBUTES

extern const std::vector<std::string> kTableKinds;     // cell_rise, rise_transition, cell_fall, fall_transition
extern const std::vector<std::string> kFitParameters;  // t0, a, mu, sigma
// mid_reference, mid_last, mid_slow_light, offgrid_inner, offgrid_last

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
  std::string flavour, view, corner;  // view without the aged_ prefix of an aged library's folder
  bool aged = false;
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

// The library of another view at the same flavour and corner, aged where library_path is.
std::string typical_path(const std::string& statistical_path);
std::string view_path(const std::string& library_path, const std::string& view);
std::string model_file_path(const std::string& build, const std::string& flavour, const std::string& corner,
                            const std::string& name);  // <build>/model/<flavour>/<corner>/<name>
constexpr const char* kAgedPrefix = "aged_";  // of the view folders and pending keys of aged libraries

// Half a unit of the sixth significant digit, the rounding of a value written with %.6g.
double print_precision(double value);

// The reference point of a table, (reference_index(slews), reference_index(loads)) as row and
// column. Throws VerifyError where an axis has fewer than two points.
std::pair<size_t, size_t> reference_point(const model::Table& table);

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

// SHARED STEPS

std::string entry(const std::string& kind, size_t i, size_t j);  // cell_rise[1][2]
bool same_axes(const model::Table& one, const model::Table& other);
std::string place(double slew, double load);  // " at slew 10, load 1"
bool same_value(double one, double other);    // within the print precision of both

bool early_view(const LibraryView& library);  // throws VerifyError where the view is neither early nor late

// Each adds its misses to result, every one beginning with head (or where).
bool no_typical(const LibraryView* typical, const std::string& head, const std::string& expected_path,
                CheckResult& result);  // true where typical is null
void compare_units(const LibraryView& typical, const LibraryView& library, const std::string& head,
                   CheckResult& result);  // nom_voltage and time unit
const TimingTables* typical_group(const LibraryView& typical, const Arc& arc, const std::string& head,
                                  CheckResult& result);  // null where the typical library lacks the group

// The table of kind in group and in base, the typical library's group, where both hold it on the
// same axes, and two nulls otherwise. A table that only one of them holds is a miss, as are axes
// that differ.
std::pair<const model::Table*, const model::Table*> typical_tables(const TimingTables& group, const TimingTables& base,
                                                                   const std::string& kind, const std::string& where,
                                                                   CheckResult& result);

// The file of cell, whose problems are added as misses. A cell without a file that was found is a
// miss naming what (play-back file), and gives null.
template <typename File>
const File* cell_file(const std::map<std::string, File>& files, const std::string& cell, const std::string& library_path,
                      const std::string& head, const std::string& what, CheckResult& result) {
  auto found = files.find(cell);
  if (found == files.end() || !found->second.found) {
    result.misses.push_back(head + library_path + ": cell " + cell + " has no " + what +
                            (found == files.end() ? std::string() : " " + found->second.path));
    return nullptr;
  }
  for (const auto& problem : found->second.problems) result.misses.push_back(head + problem);
  return &found->second;
}

// ORDERING
// Early below typical below late at every entry. Equality passes only where the table's sigma
// attribute is 0. other is the opposite view of the same flavour and corner, printed for context.
CheckResult check_ordering(const LibraryView* typical, const LibraryView& library, const LibraryView* other,
                           const std::string& expected_typical_path);

// REFERENCE ENTRY
// The entry at the reference point against typical + a/(Vgs - mu -+ 3 sigma) - a/(Vgs - mu), late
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
// where an aged library's corner is aged_<corner>

// Every cell and timing group of the typical library that library leaves out must have a row of
// its cell and corner on the pending list. Those listed are notes and the others misses. checked
// counts the groups left out, cells left out whole included, and unlisted those without a row.
CheckResult check_left_out(const LibraryView* typical, const LibraryView& library, const PendingList& pending,
                           const std::string& expected_typical_path);

// PLAY-BACK

// |written - run| / max(5 % of |run|, 2 ps), a miss above 1.
double playback_error(double written, double run, double picoseconds);

// MEAN VIEW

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
// table of the library needs a row at each of its play-back points that kMeanCheckPointNames names. A
// row of a group that the library leaves out is a note where the typical library holds the group,
// and a miss otherwise.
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

// The written mean table at each play-back point against the model mean there, with the
// play-back bound. Every table of the library needs a row at each of its points, and a row of a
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

// FILE READING
// The readers of the files under <build>/model share these.

namespace csv {

std::string format(double value, int digits = 6);  // %.*g
std::string trim(const std::string& text);
std::string join(const std::vector<std::string>& items, const std::string& separator);
bool contains(const std::vector<std::string>& items, const std::string& item);

// One line split at its commas. A field in double quotes may hold commas and doubled quotes. A
// line that is not well formed gives no fields and sets problem.
std::vector<std::string> split(const std::string& line, std::string& problem);

bool parse_number(const std::string& text, double& value);      // finite only
bool parse_any_number(const std::string& text, double& value);  // inf and nan pass

// The first line; false, with the problem, where it is missing or not the header expected.
bool read_header(std::istream& input, const std::string& path, const std::string& header,
                 std::vector<std::string>& problems);

// Reads the fields of one row by column, keeping the first problem. Later reads of a row with a
// problem give zero and add nothing.
class RowReader {
 public:
  RowReader(const std::vector<std::string>& fields, const std::vector<std::string>& columns, std::string where)
      : fields_(fields), columns_(columns), where_(std::move(where)) {}

  const std::string& text(size_t k) const { return fields_[k]; }
  double number(size_t k);
  std::optional<double> optional_number(size_t k);
  double not_negative(size_t k);
  size_t count(size_t k);  // digits only, so a count or a seed
  void problem(const std::string& text);
  bool good() const { return problem_.empty(); }
  const std::string& first_problem() const { return problem_; }

 private:
  void fail(size_t k, const std::string& reason);

  const std::vector<std::string>& fields_;
  const std::vector<std::string>& columns_;
  std::string where_;
  std::string problem_;
};

void check_arc_fields(RowReader& reader, const Arc& arc, const std::string& table);  // pins given, a table kind

// Reads the group, table, point, slew and load of a row that begins with them, point being one of
// points, which are named point_kind in a problem.
template <typename Row>
void read_point_fields(RowReader& reader, Row& row, const std::string& cell, const std::vector<std::string>& points,
                       const std::string& point_kind) {
  row.arc = {cell, reader.text(0), reader.text(1), reader.text(2)};
  row.table = reader.text(3);
  row.point = reader.text(4);
  check_arc_fields(reader, row.arc, row.table);
  if (!contains(points, row.point)) reader.problem("'" + row.point + "' is not a " + point_kind);
  row.slew = reader.number(5);
  row.load = reader.number(6);
}

// Calls read_line(fields, where, number) on each line after the first that is not blank, split at
// its commas. where is "<path>:<number>: ", and a line that does not split goes to problems.
template <typename ReadLine>
void read_lines(std::istream& input, const std::string& path, std::vector<std::string>& problems, ReadLine read_line) {
  std::string line;
  int number = 1;
  while (std::getline(input, line)) {
    ++number;
    if (!line.empty() && line.back() == '\r') line.pop_back();
    if (trim(line).empty()) continue;
    std::string where = path + ":" + std::to_string(number) + ": ";
    std::string problem;
    std::vector<std::string> fields = split(line, problem);
    if (!problem.empty()) {
      problems.push_back(where + problem);
      continue;
    }
    read_line(fields, where, number);
  }
}

// The rows after the header, each split and of the header's width. A row that is not goes to
// problems. Returns false where the header is missing or not the one expected.
template <typename ReadRow>
bool read_rows(std::istream& input, const std::string& path, const std::string& header,
               std::vector<std::string>& problems, ReadRow read_row) {
  if (!read_header(input, path, header, problems)) return false;
  std::string ignored;
  std::vector<std::string> columns = split(header, ignored);
  read_lines(input, path, problems, [&](const std::vector<std::string>& fields, const std::string& where, int number) {
    if (fields.size() != columns.size()) {
      problems.push_back(where + std::to_string(fields.size()) + (fields.size() == 1 ? " field" : " fields") +
                         " where " + std::to_string(columns.size()) + " are expected");
      return;
    }
    RowReader reader(fields, columns, where);
    read_row(reader, number);
    if (!reader.good()) problems.push_back(reader.first_problem());
  });
  return true;
}

// A file found at path, before its rows are read.
template <typename File>
File found_file(const std::string& path) {
  File file;
  file.path = path;
  file.found = true;
  return file;
}

// The rows of a file found at path, each read by read_row(reader, row), which gives the row's key.
// A row that reads well and has the key of an earlier row is a problem naming that row's line.
template <typename File, typename ReadRow>
File parse_rows(std::istream& input, const std::string& path, const std::string& header, ReadRow read_row) {
  using Row = typename decltype(File::rows)::value_type;
  using Key = std::invoke_result_t<ReadRow&, RowReader&, Row&>;
  File file = found_file<File>(path);
  std::map<Key, int> seen;  // line of each key
  read_rows(input, path, header, file.problems, [&](RowReader& reader, int number) {
    Row row;
    row.line = number;
    Key key = read_row(reader, row);
    if (!reader.good()) return;
    auto earlier = seen.find(key);
    if (earlier != seen.end()) {
      reader.problem("repeats line " + std::to_string(earlier->second));
      return;
    }
    seen[key] = number;
    file.rows.push_back(row);
  });
  return file;
}

// A file that is absent is not found, and one that cannot be opened is found with that problem.
template <typename File, typename Parse>
File read_file(const std::string& path, const std::string& cell, Parse parse) {
  File file;
  file.path = path;
  if (!std::filesystem::exists(path)) return file;
  std::ifstream input(path);
  if (!input) {
    file.found = true;
    file.problems.push_back(path + ": cannot open");
    return file;
  }
  return parse(input, path, cell);
}

}  // namespace csv

}  // namespace racorr::app
