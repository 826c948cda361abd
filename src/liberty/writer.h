#pragma once

#include <string>
#include <vector>

#include "kit/kit.h"
#include "model/table.h"

namespace racorr::liberty {

struct TimingData {
  kit::TimingGroup group;
  bool has_rise = false, has_fall = false;
  model::Table cell_rise, rise_transition, cell_fall, fall_transition;  // in library time units
  std::vector<std::pair<std::string, double>> attributes;  // user attributes, each declared in defines
};

struct PinData {
  std::string name;
  std::string direction;
  std::string function;
  double rise_capacitance = 0, fall_capacitance = 0;  // library load units
  double max_capacitance = 0;
  std::vector<TimingData> timing;
};

struct LeakageState {
  std::string when;
  double power = 0;  // library leakage units
};

struct CellData {
  std::string name;
  double area = 0;
  std::vector<PinData> pins;
  std::vector<LeakageState> leakage;
};

struct LibraryData {
  std::string name;
  std::string comment;
  kit::Header header;  // thresholds, derate and units of the shipped header
  double voltage = 0;
  double temperature = 0;
  std::vector<CellData> cells;
  std::vector<std::string> defines;  // float attributes of timing groups
};

// A table value as the library prints it (six significant digits).
std::string format_value(double value);

std::string write_library(const LibraryData& library);

}  // namespace racorr::liberty
