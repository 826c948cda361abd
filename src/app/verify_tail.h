#pragma once

#include <istream>
#include <map>
#include <optional>
#include <string>
#include <vector>

#include "app/verify_checks.h"

namespace racorr::app {

// One row of <cell>.tail.csv: the importance-sampled 3-sigma point of one side of a table at the
// pair seed, in library units.
struct TailRow {
  int line = 0;
  Arc arc;
  std::string table, side;  // side is upper or lower
  long long seed = 0;
  size_t dies = 0, failed = 0;
  std::optional<double> effective;  // (sum w)^2 / sum w^2, empty where a die failed
  std::optional<double> quantile;   // empty where a die failed or the weights do not reach the tail
};

struct TailFile {
  std::string path;
  bool found = false;
  std::vector<TailRow> rows;
  std::vector<std::string> problems;  // garbled rows and a bad header, each naming its line
};

TailFile parse_tail(std::istream& input, const std::string& path, const std::string& cell);
TailFile read_tail(const std::string& path, const std::string& cell);  // found is false where absent
std::string tail_path(const std::string& build, const std::string& flavour, const std::string& corner,
                      const std::string& cell);  // <cell>.tail.csv

// At every table with a pair row in the cell's mc file, the late and early entries at the reference
// point against the pair seed's weighted 3-sigma points:
//   late:  |(late_ref - mean_ref) - (upper - pair cv_mean)| <= 0.15 sigma
//   early: |(mean_ref - early_ref) - (pair cv_mean - lower)| <= 0.15 sigma
// mean_ref is the mean library's entry where it holds the table, else the reference row's
// cv_mean, and sigma is the reference row's cv_sigma, or its plain_sigma where that is empty. A
// table without spread (model_sigma 0) passes where both quantiles equal the reference row's
// typical to print precision. A side is judged where its view holds the table, and there a failed
// die, a row at another seed than the pair row's, an empty quantile and an absent row miss, as
// does an absent tail file. A view that leaves the table out is a note. worst is the larger error
// as a share of 0.15 sigma, and summary the least effective count of the rows judged.
CheckResult check_tail(const LibraryView& mean, const LibraryView* early, const LibraryView* late,
                       const std::map<std::string, MonteCarloFile>& runs, const std::map<std::string, TailFile>& tails);

}  // namespace racorr::app
