#pragma once

#include <functional>
#include <string>
#include <vector>

#include "kit/supply.h"

namespace racorr::app {

struct CornerLibrary {
  kit::Corner corner;
  std::string lib_path;  // relative to the project root
  std::string view = "typical";  // other views are corners of their own, named <corner>_<view>
};

// The corners and cells of one flavour, as an include for signoff/racorr.toml.
std::string signoff_corners(const std::string& flavour, const std::vector<CornerLibrary>& libraries,
                            const std::vector<std::string>& cells);

// The aged typical corners of one flavour, as an include for signoff/aged.toml: signoff simulates
// each cell's aged netlist (netlist, with {corner} and {cell}) and compares no corner with the kit.
std::string aged_signoff_corners(const std::string& flavour, const std::vector<CornerLibrary>& libraries,
                                 const std::vector<std::string>& cells, const std::string& netlist,
                                 const std::string& unlike_kit);

// A corners file written now, merged with the one an earlier run left: its corners that this run
// did not write are kept where their library still exists (exists answers for a path), after this
// run's own, and its cells join this run's. Throws std::runtime_error naming the earlier file
// where a corner of it has no name or lib line.
std::string merge_corners(const std::string& written, const std::string& earlier, const std::string& earlier_path,
                          const std::function<bool(const std::string&)>& exists);

}  // namespace racorr::app
