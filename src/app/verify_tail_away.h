#pragma once

#include <istream>
#include <map>
#include <optional>
#include <string>
#include <vector>

#include "app/verify_checks.h"

namespace racorr::app {

// One row of <cell>.tail_away.csv: the check seed's importance-sampled 3-sigma point of one side
// of a table at mid_last, with the control-variate mean and plain sigma of its mean check there.
// Slew, load and times are in library units.
struct TailAwayRow {
  int line = 0;
  Arc arc;
  std::string table, point, side;  // point is mid_last, side upper or lower
  double slew = 0, load = 0;
  long long seed = 0;
  size_t dies = 0, failed = 0;
  std::optional<double> effective;  // empty where the side is undecided
  std::optional<double> quantile;   // empty where the side is undecided
  std::optional<double> cv_mean;    // empty where the point had no statistics
  std::optional<double> sigma;      // empty where the point had no statistics
};

struct TailAwayFile {
  std::string path;
  bool found = false;
  std::vector<TailAwayRow> rows;
  std::vector<std::string> problems;  // garbled rows and a bad header, each naming its line
};

TailAwayFile parse_tail_away(std::istream& input, const std::string& path, const std::string& cell);
TailAwayFile read_tail_away(const std::string& path, const std::string& cell);  // found is false where absent
std::string tail_away_path(const std::string& build, const std::string& flavour, const std::string& corner,
                           const std::string& cell);  // <cell>.tail_away.csv

// At every table with a pair row in the cell's mc file, the late and early entries at mid_last
// against the check seed's weighted 3-sigma points there:
//   late:  |(late - mean) - (upper - cv_mean)| <= 0.15 sigma
//   early: |(mean - early) - (cv_mean - lower)| <= 0.15 sigma
// with cv_mean and sigma from the row. The worse of two means counts: the mean library's entry
// where it holds the table, and cv_mean. A table without spread (its early and late entries equal
// typical there) passes where the quantile equals typical to print precision. A side is judged
// where its view holds the table, and there a failed die, an empty quantile, cv_mean or sigma, a
// row away from mid_last, an absent row and an absent file miss. A view that leaves the table out
// is a note. worst is the larger error as a share of 0.15 sigma, and summary the least effective
// count of the rows judged. typical may be null, since the mean ordering check already misses
// there.
CheckResult check_tail_away(const LibraryView& mean, const LibraryView* typical, const LibraryView* early,
                            const LibraryView* late, const std::map<std::string, MonteCarloFile>& runs,
                            const std::map<std::string, TailAwayFile>& tails);

}  // namespace racorr::app
