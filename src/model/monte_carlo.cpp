#include "model/monte_carlo.h"

#include <algorithm>
#include <cmath>
#include <limits>
#include <stdexcept>

#include <boost/random/mersenne_twister.hpp>
#include <boost/random/normal_distribution.hpp>

#include "sim/cache.h"

namespace racorr::model {

double device_shift(long long seed, const std::string& path, const std::string& cell, const std::string& device,
                    size_t sample, double sigma) {
  if (path.empty() || cell.empty() || device.empty())
    throw std::invalid_argument("a shift needs an instance path, a cell and a device name");
  std::string key = "racorr shift\n" + std::to_string(seed) + "\n" + path + "\n" + cell + "\n" + device + "\n" +
                    std::to_string(sample);
  uint64_t engine_seed = std::stoull(sim::sha256_hex(key).substr(0, 16), nullptr, 16);
  boost::random::mt19937_64 engine(engine_seed);
  boost::random::normal_distribution<double> normal(0.0, 1.0);
  return sigma * normal(engine);
}

double quadratic_variate(const std::vector<double>& first, const std::vector<double>& second,
                         const std::vector<double>& device_sigmas, const std::vector<double>& shifts) {
  if (first.size() != shifts.size() || second.size() != shifts.size() || device_sigmas.size() != shifts.size())
    throw std::invalid_argument("the control variate needs one sensitivity and sigma a device");
  double sum = 0;
  for (size_t k = 0; k < shifts.size(); ++k)
    sum += first[k] * shifts[k] + second[k] * (shifts[k] * shifts[k] - device_sigmas[k] * device_sigmas[k]) / 2;
  return sum;
}

SweepResponse::SweepResponse(std::vector<double> steps, std::vector<double> ramp_delays, double offset, Join join)
    : steps_(std::move(steps)), values_(std::move(ramp_delays)), offset_(offset), join_(join) {
  if (steps_.size() < 2 || steps_.size() != values_.size())
    throw std::invalid_argument("a sweep response needs two or more points, one value each");
  for (size_t n = 0; n < steps_.size(); ++n) {
    if (n && !(steps_[n] > steps_[n - 1])) throw std::invalid_argument("the steps of a sweep response must rise");
    if (steps_[n] != std::round(steps_[n]) || std::abs(steps_[n]) > 12)
      throw std::invalid_argument("the steps of a sweep response must be whole numbers of sigma within 12");
  }
  if (!std::isfinite(offset_)) throw std::invalid_argument("a sweep response has an offset that is not finite");
  for (double& value : values_) {
    if (!std::isfinite(value)) throw std::invalid_argument("a sweep response holds a value that is not finite");
    if (join_ == Join::logarithmic) {
      if (!(value > 0)) throw std::invalid_argument("a logarithmic sweep response needs delays from the ramp start above 0");
      value = std::log(value);
    }
  }
}

double SweepResponse::at(double s) const {
  size_t n = 1;
  while (n + 1 < steps_.size() && s > steps_[n]) ++n;
  double share = (s - steps_[n - 1]) / (steps_[n] - steps_[n - 1]);
  double joined = values_[n - 1] + share * (values_[n] - values_[n - 1]);
  return (join_ == Join::logarithmic ? std::exp(joined) : joined) - offset_;
}

namespace {

// Eight-point Gauss-Legendre rule on [-1, 1].
const double kNodes[] = {-0.9602898564975363, -0.7966664774136267, -0.5255324099163290, -0.1834346424956498,
                         0.1834346424956498,  0.5255324099163290,  0.7966664774136267,  0.9602898564975363};
const double kWeights[] = {0.1012285362903763, 0.2223810344533745, 0.3137066458778873, 0.3626837833783620,
                           0.3626837833783620, 0.3137066458778873, 0.2223810344533745, 0.1012285362903763};

// Integral of f(s) times the standard normal density, on unit intervals from -12 to 12. The
// sweep's steps are whole numbers, so the rule never spans a kink, and past 12 the density is
// below 1e-31.
template <typename F>
double normal_integral(F f) {
  const double density = 1 / std::sqrt(2 * M_PI);
  double sum = 0;
  for (int left = -12; left < 12; ++left)
    for (int n = 0; n < 8; ++n) {
      double s = left + 0.5 + 0.5 * kNodes[n];
      sum += 0.5 * kWeights[n] * f(s) * density * std::exp(-0.5 * s * s);
    }
  return sum;
}

double mean_of(const std::vector<double>& values) {
  double sum = 0;
  for (double value : values) sum += value;
  return sum / values.size();
}

double covariance(const std::vector<double>& a, const std::vector<double>& b) {
  double mean_a = mean_of(a), mean_b = mean_of(b), sum = 0;
  for (size_t i = 0; i < a.size(); ++i) sum += (a[i] - mean_a) * (b[i] - mean_b);
  return sum / (a.size() - 1);
}

}  // namespace

double SweepResponse::mean() const {
  return normal_integral([&](double s) { return at(s); });
}

double SweepResponse::variance() const {
  double mean_value = mean();
  return normal_integral([&](double s) { return (at(s) - mean_value) * (at(s) - mean_value); });
}

double SweepResponse::quantile_with_spread(double spread, double probability) const {
  if (!(probability > 0 && probability < 1))
    throw std::invalid_argument("the probability " + std::to_string(probability) + " does not lie strictly between 0 and 1");
  if (!(spread > 0) || !std::isfinite(spread))
    throw std::invalid_argument("the spread " + std::to_string(spread) + " is not a positive finite number");

  // SIMPSON NODES
  // A step of 1/250 sigma resolves the normal CDF of the spread wherever g moves by less than
  // about 40 spreads a sigma.
  const int intervals = 6000;
  const double low = -12, step = 24.0 / intervals;
  std::vector<double> values(intervals + 1), weights(intervals + 1);
  double least = std::numeric_limits<double>::infinity(), most = -least;
  for (int n = 0; n <= intervals; ++n) {
    double x = low + n * step;
    values[n] = at(x);
    least = std::min(least, values[n]);
    most = std::max(most, values[n]);
    double simpson = n == 0 || n == intervals ? 1 : n % 2 ? 4 : 2;
    weights[n] = simpson * step / 3 * std::exp(-0.5 * x * x) / std::sqrt(2 * M_PI);
  }
  auto share_below = [&](double t) {
    double sum = 0;
    for (int n = 0; n <= intervals; ++n) sum += weights[n] * 0.5 * std::erfc(-(t - values[n]) / (spread * M_SQRT2));
    return sum;
  };

  // BISECTION
  double below = least - 12 * spread, above = most + 12 * spread;
  const double resolution = 1e-10 * (above - below);
  for (int round = 0; round < 200 && above - below > resolution; ++round) {
    double middle = 0.5 * (below + above);
    (share_below(middle) < probability ? below : above) = middle;
  }
  return 0.5 * (below + above);
}

Surrogate::Surrogate(SweepResponse direction, std::vector<SweepResponse> devices, std::vector<double> unit_direction)
    : direction_(std::move(direction)), devices_(std::move(devices)), unit_(std::move(unit_direction)) {
  if (devices_.size() != unit_.size() || devices_.empty())
    throw std::invalid_argument("a surrogate needs one device response and one direction component a device");
  double length = 0;
  for (double component : unit_) {
    if (!std::isfinite(component)) throw std::invalid_argument("a surrogate direction holds a value that is not finite");
    length += component * component;
  }
  if (std::abs(length - 1) > 1e-6) throw std::invalid_argument("a surrogate direction must have unit length");
}

double Surrogate::at(const std::vector<double>& z) const {
  if (z.size() != unit_.size()) throw std::invalid_argument("a surrogate needs one shift a device");
  double s = 0;
  for (size_t k = 0; k < z.size(); ++k) s += unit_[k] * z[k];
  double value = direction_.at(s);
  for (size_t k = 0; k < z.size(); ++k) value += devices_[k].at(z[k]) - devices_[k].at(unit_[k] * s);
  return value;
}

double Surrogate::variance(size_t draws) const {
  if (draws < 2) throw std::invalid_argument("a surrogate variance needs two or more draws");
  boost::random::mt19937_64 engine(0);
  boost::random::normal_distribution<double> normal(0.0, 1.0);
  std::vector<double> z(unit_.size());
  // The draws give the variance of h less that of the sweep on the same draws, and quadrature
  // gives the sweep's own, so the error of the draws falls on the off-direction part alone.
  // Welford's update keeps the sums exact enough over 200,000 draws.
  double mean = 0, squares = 0, along_mean = 0, along_squares = 0;
  for (size_t n = 1; n <= draws; ++n) {
    double s = 0;
    for (size_t k = 0; k < z.size(); ++k) {
      z[k] = normal(engine);
      s += unit_[k] * z[k];
    }
    double value = at(z), along = direction_.at(s);
    double step = value - mean, along_step = along - along_mean;
    mean += step / n;
    squares += step * (value - mean);
    along_mean += along_step / n;
    along_squares += along_step * (along - along_mean);
  }
  return direction_.variance() + (squares - along_squares) / (draws - 1);
}

SampleStatistics sample_statistics(const std::vector<double>& values, const std::vector<double>& variates,
                                   const std::vector<double>& responses, double response_variance) {
  if (values.size() < 2) throw std::invalid_argument("statistics need two or more samples");
  if (variates.size() != values.size() || responses.size() != values.size())
    throw std::invalid_argument("statistics need one control variate and one response a sample");
  for (size_t i = 0; i < values.size(); ++i)
    if (!std::isfinite(values[i]) || !std::isfinite(variates[i]) || !std::isfinite(responses[i]))
      throw std::invalid_argument("sample " + std::to_string(i) + " holds a value that is not finite");
  SampleStatistics result;
  result.count = values.size();
  result.plain_mean = mean_of(values);
  result.plain_sigma = std::sqrt(covariance(values, values));
  std::vector<double> residual;
  for (size_t i = 0; i < values.size(); ++i) residual.push_back(values[i] - variates[i]);
  result.cv_mean = mean_of(residual);
  result.cv_mean_error = std::sqrt(covariance(residual, residual) / values.size());
  double variance = covariance(values, values) - covariance(responses, responses) + response_variance;
  if (variance > 0) {
    result.has_cv_sigma = true;
    result.cv_sigma = std::sqrt(variance);
  }
  return result;
}

bool failures_within_limit(size_t failed, size_t samples) { return failed * 200 <= samples; }

size_t sized_count(double standard_error, double target, size_t measured, size_t limit) {
  if (!(target > 0)) throw std::invalid_argument("a sample count needs a positive target error");
  if (measured > limit) throw std::invalid_argument("more samples measured than the limit allows");
  double wanted = std::ceil(measured * (standard_error / target) * (standard_error / target));
  if (!(wanted < static_cast<double>(limit))) return limit;
  return std::max(measured, static_cast<size_t>(wanted));
}

size_t sized_count(const std::vector<double>& standard_errors, const std::vector<double>& targets, size_t measured,
                   size_t limit) {
  if (standard_errors.size() != targets.size()) throw std::invalid_argument("a sample count needs a target an error");
  size_t count = measured;
  for (size_t n = 0; n < targets.size(); ++n) count = std::max(count, sized_count(standard_errors[n], targets[n], measured, limit));
  return count;
}

std::vector<double> histogram_edges(const SweepResponse* response, double typical, double model_sigma) {
  if (!std::isfinite(typical) || !(model_sigma >= 0)) throw std::invalid_argument("histogram edges need a finite typical value and sigma");
  if (model_sigma == 0) return {typical, typical};
  std::vector<double> edges;
  if (response) {
    for (int n = -24; n <= 24; ++n) edges.push_back(response->at(n / 4.0));
    bool rising = true;
    for (size_t n = 1; n < edges.size(); ++n) rising = rising && edges[n] > edges[n - 1];
    if (rising) return edges;
    edges.clear();
  }
  for (int n = -24; n <= 24; ++n) edges.push_back(typical + n * model_sigma / 4);
  return edges;
}

Histogram histogram(const std::vector<double>& values, const std::vector<double>& edges) {
  if (edges.size() < 2) throw std::invalid_argument("a histogram needs two or more edges");
  for (size_t n = 1; n < edges.size(); ++n)
    if (!(edges[n] >= edges[n - 1])) throw std::invalid_argument("histogram edges must not fall");
  Histogram result;
  result.edges = edges;
  result.counts.assign(edges.size() - 1, 0);
  // One bin of no width, for an arc with no spread, holds the values equal to its edge.
  if (edges.size() == 2 && edges[0] == edges[1]) {
    for (double value : values) {
      if (value < edges[0]) ++result.below;
      else if (value > edges[0]) ++result.above;
      else ++result.counts[0];
    }
    return result;
  }
  for (double value : values)
    if (!std::isfinite(value)) throw std::invalid_argument("a histogram value is not finite");
  for (double value : values) {
    if (value < edges.front()) {
      ++result.below;
    } else if (value >= edges.back()) {
      ++result.above;
    } else {
      size_t bin = static_cast<size_t>(std::upper_bound(edges.begin(), edges.end(), value) - edges.begin()) - 1;
      ++result.counts[std::min(bin, result.counts.size() - 1)];
    }
  }
  return result;
}

}  // namespace racorr::model
