#pragma once

#include <stdexcept>
#include <vector>

namespace racorr::model {

// A two-axis NLDM table: index_1 is the input slew, index_2 the output load.
struct Table {
  std::vector<double> index_1;
  std::vector<double> index_2;
  std::vector<std::vector<double>> values;  // values[i][j] at index_1[i], index_2[j]

  Table() = default;
  Table(std::vector<double> slews, std::vector<double> loads);

  void check() const;  // axes rising, shape matching, every value finite
  // Bilinear between grid points and linear beyond the last, as static timing reads it.
  double at(double slew, double load) const;
};

// Interval i with axis[i] <= value < axis[i+1], clamped to the first and last interval.
size_t find_interval(const std::vector<double>& axis, double value);

}  // namespace racorr::model
