#pragma once

#include <cstddef>
#include <vector>

namespace racorr::model {

// Every second index of an axis of n points, the last always included (7 gives 0 2 4 6, 8 gives
// 0 2 4 6 7). Throws std::invalid_argument below two points.
std::vector<size_t> lattice_indices(size_t n);

// The lattice index nearest the middle, (n - 1) / 2, the lower at a tie.
size_t reference_index(size_t n);

// Grid indices that lie midway between two lattice indices (7 gives 1 3 5, 8 gives 1 3 5).
std::vector<size_t> midway_indices(size_t n);

// Position of a value on an axis in index space: i + (value - axis[i]) / (axis[i+1] - axis[i])
// in the interval that holds it. Throws std::invalid_argument outside [front, back].
double fractional_index(const std::vector<double>& axis, double value);

// A vector known at the lattice points, interpolated bilinearly in index space.
class LatticeField {
 public:
  LatticeField(std::vector<size_t> rows, std::vector<size_t> columns, size_t width);
  const std::vector<size_t>& rows() const { return rows_; }
  const std::vector<size_t>& columns() const { return columns_; }
  // a and b count lattice rows and columns, not grid indices.
  void set(size_t a, size_t b, std::vector<double> value);
  bool has(size_t a, size_t b) const;
  // row and column are grid indices, whole or fractional, within the lattice. A corner whose
  // weight is 0 needs no value; a corner that carries weight and has none throws FitError naming
  // its grid indices.
  std::vector<double> at(double row, double column) const;

 private:
  std::vector<size_t> rows_, columns_;
  size_t width_;
  std::vector<std::vector<std::vector<double>>> values_;
  std::vector<std::vector<bool>> set_;
};

// The vector scaled to unit length; a zero vector stays zero.
std::vector<double> normalised(const std::vector<double>& vector);

// Angle between two vectors in degrees, 0 to 180; 0 where either is zero.
double angle_degrees(const std::vector<double>& one, const std::vector<double>& other);

}  // namespace racorr::model
