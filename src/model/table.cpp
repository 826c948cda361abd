#include "model/table.h"

#include <cmath>
#include <string>

namespace racorr::model {

Table::Table(std::vector<double> slews, std::vector<double> loads)
    : index_1(std::move(slews)), index_2(std::move(loads)),
      values(index_1.size(), std::vector<double>(index_2.size(), std::nan(""))) {}

void Table::check() const {
  if (index_1.size() < 2 || index_2.size() < 2) throw std::invalid_argument("table needs two points on each axis");
  for (const auto* axis : {&index_1, &index_2})
    for (size_t i = 1; i < axis->size(); ++i)
      if (!((*axis)[i] > (*axis)[i - 1])) throw std::invalid_argument("table axis does not rise at point " + std::to_string(i));
  if (values.size() != index_1.size()) throw std::invalid_argument("table rows do not match index_1");
  for (size_t i = 0; i < values.size(); ++i) {
    if (values[i].size() != index_2.size()) throw std::invalid_argument("table row " + std::to_string(i) + " does not match index_2");
    for (double value : values[i])
      if (!std::isfinite(value)) throw std::invalid_argument("table row " + std::to_string(i) + " holds a value that is not finite");
  }
}

size_t find_interval(const std::vector<double>& axis, double value) {
  if (axis.size() < 2) throw std::invalid_argument("axis needs two points");
  size_t i = 0;
  while (i + 2 < axis.size() && value >= axis[i + 1]) ++i;
  return i;
}

double Table::at(double slew, double load) const {
  size_t i = find_interval(index_1, slew);
  size_t j = find_interval(index_2, load);
  double u = (slew - index_1[i]) / (index_1[i + 1] - index_1[i]);
  double v = (load - index_2[j]) / (index_2[j + 1] - index_2[j]);
  return (1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j] + (1 - u) * v * values[i][j + 1] +
         u * v * values[i + 1][j + 1];
}

}  // namespace racorr::model
