#pragma once

#include <istream>
#include <map>
#include <optional>
#include <set>
#include <string>
#include <tuple>
#include <vector>

#include "app/verify_checks.h"

namespace racorr::app {

// PLAY-BACK POINTS

struct NamedPoint {
  std::string name;
  double slew = 0, load = 0;  // library units
  bool on_grid = false;
  size_t row = 0, column = 0;  // grid indices, on the grid only
};

// The play-back points of a table on these axes, in the order of kPlaybackPointNames, less any point
// that repeats an earlier one. Throws VerifyError where an axis has fewer than three points.
std::vector<NamedPoint> playback_places(const std::vector<double>& slews, const std::vector<double>& loads);

using PointKey = std::tuple<Arc, std::string, std::string>;  // group, table, point

// Every table of the cell's groups in library needs a row in seen at each of its play-back points
// that points names. A miss names the file at path.
void require_points(const LibraryView& library, const std::string& cell, const std::set<PointKey>& seen,
                    const std::vector<std::string>& points, const std::string& head, const std::string& path,
                    CheckResult& result);

// PLAY-BACK

struct PlaybackRow {
  int line = 0;
  Arc arc;
  std::string table, point;
  double slew = 0, load = 0;  // library units
  double minus3 = 0, zero = 0, plus3 = 0;
  double angle = 0;  // degrees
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

// The written table at each row against the run at -3 sigma (early) or +3 sigma (late), with the
// play-back bound. Every table of the library needs a row at each of its play-back points, and a
// row must stand where its point lies. files holds the play-back file of each cell, by cell name.
// A row whose timing group the library leaves out is a note where the typical library holds the
// group, and a miss otherwise.
CheckResult check_playback(const LibraryView& library, const std::map<std::string, PlaybackFile>& files,
                           const LibraryView* typical);

// GRID POINTS

// The point rows of one grid point of one table in a model file, by key. Times are in library
// units and sigma in volts.
struct ModelPoint {
  int line = 0;  // first point row
  Arc arc;
  std::string table;
  double slew = 0, load = 0;
  std::map<std::string, double> values;

  std::optional<double> value(const std::string& key) const;
};

struct ModelFile {
  std::string path;
  bool found = false;
  std::vector<std::pair<std::string, double>> devices;  // device and its sigma (V), in file order
  std::vector<ModelPoint> points;                       // in the order of their first point rows
  std::vector<std::string> problems;                    // garbled rows and a bad header, each naming its line
};

ModelFile parse_model(std::istream& input, const std::string& path, const std::string& cell);
ModelFile read_model(const std::string& path, const std::string& cell);  // found is false where absent
std::string model_path(const std::string& build, const std::string& flavour, const std::string& corner,
                       const std::string& cell);

// The written entry at every grid point of every table against the entry that the point's rows
// give (no spread: typical; inside the model: typical + run - ramp_delay; outside it: typical +
// the parabola's 3-sigma quantile - ramp_delay), to the print precision of every value that goes
// into it, and the point's typical against the typical library's entry. files holds the model
// file of each cell, by cell name. A point of a timing group that the library leaves out is a
// note. worst is the largest error as a share of its print precision.
CheckResult check_grid_points(const LibraryView& library, const std::map<std::string, ModelFile>& files,
                              const LibraryView* typical);

}  // namespace racorr::app
