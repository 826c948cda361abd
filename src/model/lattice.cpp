#include "model/lattice.h"

#include "model/alpha_fit.h"
#include "model/table.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>
#include <string>

namespace racorr::model {

namespace {

void check_rising(const std::vector<size_t>& indices, const char* what) {
  if (indices.size() < 2) throw std::invalid_argument(std::string("lattice: fewer than two ") + what);
  for (size_t i = 1; i < indices.size(); ++i)
    if (!(indices[i] > indices[i - 1]))
      throw std::invalid_argument(std::string("lattice: the ") + what + " do not rise at entry " + std::to_string(i));
}

std::vector<double> as_axis(const std::vector<size_t>& indices) {
  return std::vector<double>(indices.begin(), indices.end());
}

}  // namespace

// LATTICE INDICES

std::vector<size_t> lattice_indices(size_t n) {
  if (n < 2) throw std::invalid_argument("lattice: an axis of " + std::to_string(n) + " points is too short");
  std::vector<size_t> indices;
  for (size_t i = 0; i < n; i += 2) indices.push_back(i);
  if (indices.back() != n - 1) indices.push_back(n - 1);
  return indices;
}

size_t reference_index(size_t n) {
  // Distances are doubled so the middle (n - 1) / 2 stays whole.
  size_t best = 0, best_distance = n + 1;
  for (size_t index : lattice_indices(n)) {
    size_t twice = 2 * index;
    size_t distance = twice > n - 1 ? twice - (n - 1) : (n - 1) - twice;
    if (distance < best_distance) {
      best = index;
      best_distance = distance;
    }
  }
  return best;
}

std::vector<size_t> midway_indices(size_t n) {
  const std::vector<size_t> lattice = lattice_indices(n);
  auto on_lattice = [&](size_t i) { return std::binary_search(lattice.begin(), lattice.end(), i); };
  std::vector<size_t> indices;
  for (size_t i = 1; i + 1 < n; ++i)
    if (on_lattice(i - 1) && on_lattice(i + 1)) indices.push_back(i);
  return indices;
}

double fractional_index(const std::vector<double>& axis, double value) {
  if (axis.size() < 2) throw std::invalid_argument("fractional index: the axis needs two points");
  for (size_t i = 1; i < axis.size(); ++i)
    if (!(axis[i] > axis[i - 1]))
      throw std::invalid_argument("fractional index: the axis does not rise at point " + std::to_string(i));
  if (!(value >= axis.front() && value <= axis.back()))
    throw std::invalid_argument("fractional index: " + std::to_string(value) + " lies outside the axis " +
                                std::to_string(axis.front()) + " to " + std::to_string(axis.back()));
  size_t i = find_interval(axis, value);
  return i + (value - axis[i]) / (axis[i + 1] - axis[i]);
}

// LATTICE FIELD

LatticeField::LatticeField(std::vector<size_t> rows, std::vector<size_t> columns, size_t width)
    : rows_(std::move(rows)), columns_(std::move(columns)), width_(width) {
  check_rising(rows_, "rows");
  check_rising(columns_, "columns");
  if (width_ == 0) throw std::invalid_argument("lattice: a field needs vectors of one entry or more");
  values_.assign(rows_.size(), std::vector<std::vector<double>>(columns_.size()));
  set_.assign(rows_.size(), std::vector<bool>(columns_.size(), false));
}

void LatticeField::set(size_t a, size_t b, std::vector<double> value) {
  if (a >= rows_.size() || b >= columns_.size())
    throw std::invalid_argument("lattice: no lattice point " + std::to_string(a) + ", " + std::to_string(b));
  if (value.size() != width_)
    throw std::invalid_argument("lattice: a vector of " + std::to_string(value.size()) + " entries where " +
                                std::to_string(width_) + " are needed");
  for (double entry : value)
    if (!std::isfinite(entry))
      throw std::invalid_argument("lattice: the vector at row " + std::to_string(rows_[a]) + ", column " +
                                  std::to_string(columns_[b]) + " holds a value that is not finite");
  values_[a][b] = std::move(value);
  set_[a][b] = true;
}

bool LatticeField::has(size_t a, size_t b) const {
  if (a >= rows_.size() || b >= columns_.size())
    throw std::invalid_argument("lattice: no lattice point " + std::to_string(a) + ", " + std::to_string(b));
  return set_[a][b];
}

std::vector<double> LatticeField::at(double row, double column) const {
  if (!(row >= rows_.front() && row <= rows_.back() && column >= columns_.front() && column <= columns_.back()))
    throw std::invalid_argument("lattice: the point " + std::to_string(row) + ", " + std::to_string(column) +
                                " lies outside the lattice");
  const std::vector<double> row_axis = as_axis(rows_), column_axis = as_axis(columns_);
  const size_t a = find_interval(row_axis, row), b = find_interval(column_axis, column);
  const double u = (row - row_axis[a]) / (row_axis[a + 1] - row_axis[a]);
  const double v = (column - column_axis[b]) / (column_axis[b + 1] - column_axis[b]);

  struct Corner {
    size_t a, b;
    double weight;
  };
  const Corner corners[] = {
      {a, b, (1 - u) * (1 - v)}, {a + 1, b, u * (1 - v)}, {a, b + 1, (1 - u) * v}, {a + 1, b + 1, u * v}};
  std::vector<double> result(width_, 0.0);
  for (const Corner& corner : corners) {
    if (corner.weight == 0) continue;
    if (!set_[corner.a][corner.b])
      throw FitError("lattice: no vector at row " + std::to_string(rows_[corner.a]) + ", column " +
                     std::to_string(columns_[corner.b]) + ", which the point " + std::to_string(row) + ", " +
                     std::to_string(column) + " needs");
    for (size_t k = 0; k < width_; ++k) result[k] += corner.weight * values_[corner.a][corner.b][k];
  }
  return result;
}

// VECTORS

std::vector<double> normalised(const std::vector<double>& vector) {
  // Scaled by the largest entry first, so the squares neither overflow nor underflow.
  double largest = 0;
  for (double entry : vector) {
    if (!std::isfinite(entry)) throw std::invalid_argument("normalised: the vector holds a value that is not finite");
    largest = std::max(largest, std::abs(entry));
  }
  std::vector<double> result(vector.size(), 0.0);
  if (largest == 0) return result;
  double squares = 0;
  for (double entry : vector) squares += (entry / largest) * (entry / largest);
  const double length = std::sqrt(squares);
  for (size_t k = 0; k < vector.size(); ++k) result[k] = vector[k] / largest / length;
  return result;
}

double angle_degrees(const std::vector<double>& one, const std::vector<double>& other) {
  if (one.size() != other.size())
    throw std::invalid_argument("angle: vectors of " + std::to_string(one.size()) + " and " +
                                std::to_string(other.size()) + " entries");
  const std::vector<double> first = normalised(one), second = normalised(other);
  double difference = 0, sum = 0, first_length = 0, second_length = 0;
  for (size_t k = 0; k < first.size(); ++k) {
    difference += (first[k] - second[k]) * (first[k] - second[k]);
    sum += (first[k] + second[k]) * (first[k] + second[k]);
    first_length += first[k] * first[k];
    second_length += second[k] * second[k];
  }
  if (first_length == 0 || second_length == 0) return 0;

  // Half-angle form rather than acos of the dot product, which loses small angles.
  return 2 * std::atan2(std::sqrt(difference), std::sqrt(sum)) * 180 / M_PI;
}

}  // namespace racorr::model
