#pragma once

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

}  // namespace racorr::app
