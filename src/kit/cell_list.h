#pragma once

#include <string>
#include <vector>

namespace racorr::kit {

struct CellEntry {
  std::string name;
  int line = 0;
};

// One full cell name a line; '#' starts a comment. The error names the file and line.
std::vector<CellEntry> read_cell_list(const std::string& path);

struct LeaveOut {
  std::string cell;
  std::string corner;
  std::string reason;
  int line = 0;
};

// One "CELL CORNER reason" a line; '#' starts a comment. A line without a reason, or a pair
// named twice, is an error that names the file and line.
std::vector<LeaveOut> read_leave_out(const std::string& path);

}  // namespace racorr::kit
