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

}  // namespace racorr::app
