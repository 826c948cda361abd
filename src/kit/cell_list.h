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

}  // namespace racorr::kit
