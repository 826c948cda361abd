#pragma once

#include <cstddef>
#include <string>
#include <vector>

namespace racorr::model {

// Shift of one device in one sample, volts: one draw of normal(0, sigma) from an mt19937_64 of its
// own, keyed by seed, instance path, cell, device and sample. The corner is not in the key, so
// sample i is the same die at every corner.
double device_shift(long long seed, const std::string& path, const std::string& cell, const std::string& device,
                    size_t sample, double sigma);

// Quadratic control variate of one sample, zero mean over the dies:
// Q = sum_k B_k dVt_k + sum_k D_k (dVt_k^2 - sigma_k^2) / 2.
double quadratic_variate(const std::vector<double>& first, const std::vector<double>& second,
                         const std::vector<double>& device_sigmas, const std::vector<double>& shifts);

// The sweep along the most probable direction against s = x / sigma. Delays from the ramp start
// (T') are joined by straight lines in log T', and continued past the ends by the end segments,
// because near threshold T' grows by a factor per sigma; the table value is T' less `offset`.
// A straight join in T' itself is the linear form.
class SweepResponse {
 public:
  enum class Join { logarithmic, linear };
  SweepResponse(std::vector<double> steps, std::vector<double> ramp_delays, double offset = 0,
                Join join = Join::logarithmic);  // steps in s, rising, on whole numbers
  double at(double s) const;
  double variance() const;  // over a standard normal s, by quadrature
  double mean() const;
  // The value below which `probability` of g(x) + spread y falls, x and y independent standard
  // normals, by quadrature over x and bisection. Throws std::invalid_argument where the
  // probability is not strictly between 0 and 1 or the spread is not a positive finite number.
  double quantile_with_spread(double spread, double probability) const;

 private:
  std::vector<double> steps_, values_;
  double offset_;
  Join join_;
};

// A surrogate of a delay over the standard normal shifts z_k of the devices: the sweep g along the
// most probable direction u (a unit vector in z), plus for each device the change of its own
// response f_k between the die's z_k and the z_k that the direction gives it at the die's
// s = u . z. On the direction it is the sweep, and for a delay that is a sum of one-device terms
// it is exact.
class Surrogate {
 public:
  Surrogate(SweepResponse direction, std::vector<SweepResponse> devices, std::vector<double> unit_direction);
  double at(const std::vector<double>& z) const;
  // Over independent standard normal z: the sweep's variance by quadrature plus the change that h
  // makes to it, from `draws` draws of a fixed stream of its own, so the figure is the same for
  // every seed of the samples.
  double variance(size_t draws = 200000) const;

 private:
  SweepResponse direction_;
  std::vector<SweepResponse> devices_;
  std::vector<double> unit_;
};

struct SampleStatistics {
  size_t count = 0;
  double plain_mean = 0, plain_sigma = 0;
  double cv_mean = 0, cv_mean_error = 0;  // control-variate mean and its standard error
  bool has_cv_sigma = false;
  double cv_sigma = 0;
};

// Plain and control-variate statistics of the values T_i, with Q_i the quadratic variate and g_i
// the sweep response of each sample and `response_variance` the exact variance of g.
SampleStatistics sample_statistics(const std::vector<double>& values, const std::vector<double>& variates,
                                   const std::vector<double>& responses, double response_variance);

// Failed samples are tolerated up to 1 in 200 of the samples.
bool failures_within_limit(size_t failed, size_t samples);

// Samples needed to bring a standard error measured on `measured` samples to `target`, at least
// `measured` and at most `limit`.
size_t sized_count(double standard_error, double target, size_t measured, size_t limit);
// The largest count over the tables of a point, each with its own standard error and target.
size_t sized_count(const std::vector<double>& standard_errors, const std::vector<double>& targets, size_t measured,
                   size_t limit);

// Histogram edges fixed before any sample: the response at s = -6 to +6 in steps of 1/4, or, where
// that does not rise, the typical value plus -6 to +6 model sigmas in the same steps. A model sigma
// of 0 gives one bin at the typical value.
std::vector<double> histogram_edges(const SweepResponse* response, double typical, double model_sigma);

// Values in [edge n, edge n + 1) count in bin n, and those outside the edges below and above.
struct Histogram {
  std::vector<double> edges;
  std::vector<size_t> counts;
  size_t below = 0, above = 0;
};
Histogram histogram(const std::vector<double>& values, const std::vector<double>& edges);

}  // namespace racorr::model
