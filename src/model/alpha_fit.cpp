#include "model/alpha_fit.h"

#include "model/table.h"

#include <Eigen/Dense>

#include <algorithm>
#include <cmath>
#include <limits>
#include <string>

namespace racorr::model {

namespace {

void check_finite(const std::vector<double>& values, const char* what) {
  for (double value : values)
    if (!std::isfinite(value)) throw FitError(std::string(what) + " holds a value that is not finite");
}

struct LinearPart {
  double delay = 0, slope = 0, squares = 0;
};

// Least squares of d + p g(x) with g(x) = x / (1 - k x), for one bend k.
LinearPart solve_linear(const std::vector<double>& shifts, const std::vector<double>& delays, double bend) {
  Eigen::MatrixXd basis(shifts.size(), 2);
  Eigen::VectorXd target(shifts.size());
  for (size_t i = 0; i < shifts.size(); ++i) {
    basis(i, 0) = 1;
    basis(i, 1) = shifts[i] / (1 - bend * shifts[i]);
    target(i) = delays[i];
  }
  Eigen::Vector2d solution = basis.colPivHouseholderQr().solve(target);
  LinearPart part{solution(0), solution(1), (basis * solution - target).squaredNorm()};
  return part;
}

}  // namespace

std::vector<double> EffectiveShift::direction(double s, const std::vector<double>& device_sigmas,
                                              const std::vector<double>& sensitivities) const {
  if (device_sigmas.size() != sensitivities.size()) throw FitError("direction: one sigma a sensitivity is needed");
  std::vector<double> shifts(sensitivities.size(), 0.0);
  if (!has_spread()) return shifts;
  for (size_t k = 0; k < shifts.size(); ++k)
    shifts[k] = s * sensitivities[k] * device_sigmas[k] * device_sigmas[k] / spread;
  return shifts;
}

EffectiveShift effective_shift(const std::vector<double>& sensitivities, const std::vector<double>& device_sigmas) {
  if (sensitivities.size() != device_sigmas.size() || sensitivities.empty())
    throw FitError("effective shift: " + std::to_string(sensitivities.size()) + " sensitivities for " +
                   std::to_string(device_sigmas.size()) + " device sigmas");
  check_finite(sensitivities, "sensitivities");
  check_finite(device_sigmas, "device sigmas");
  EffectiveShift result;
  double total = 0, squares = 0;
  for (size_t k = 0; k < sensitivities.size(); ++k) {
    if (!(device_sigmas[k] >= 0)) throw FitError("effective shift: a device sigma is negative");
    total += std::abs(sensitivities[k]);
    squares += sensitivities[k] * sensitivities[k] * device_sigmas[k] * device_sigmas[k];
  }
  result.weights.assign(sensitivities.size(), 0.0);
  if (total == 0) return result;
  for (size_t k = 0; k < sensitivities.size(); ++k) result.weights[k] = sensitivities[k] / total;
  result.spread = std::sqrt(squares);
  result.sigma = result.spread / total;
  return result;
}

double AlphaFit::at(double shift) const {
  double denominator = 1 - bend * shift;
  if (!(denominator > 0)) throw FitError("the model has its pole within a shift of " + std::to_string(shift) + " V");
  return delay + slope * shift / denominator;
}

double AlphaFit::t0() const {
  if (linear()) throw FitError("a linear response has no pole, so t0 is not defined");
  return delay - slope / bend;
}

double AlphaFit::a() const {
  if (linear()) throw FitError("a linear response has no pole, so A is not defined");
  return slope / (bend * bend);
}

double AlphaFit::mu(double vgs) const {
  if (linear()) throw FitError("a linear response has no pole, so mu is not defined");
  return vgs - 1 / bend;
}

namespace {

// The bend lies between 1/lowest and 1/highest, so every sweep point stays on the near side of
// the pole. A coarse scan in a share of either limit finds the basin, and a golden section
// refines it. Gives the bend.
template <class Squares>
double search_bend(const std::vector<double>& shifts, Squares squares) {
  double lowest = *std::min_element(shifts.begin(), shifts.end());
  double highest = *std::max_element(shifts.begin(), shifts.end());
  if (!(lowest < 0 && highest > 0)) throw FitError("fit: the sweep must hold shifts of both signs");
  const double closest = 0.999;  // share of the way to a limit
  auto bend_at = [&](double share) { return share >= 0 ? share / highest : -share / lowest; };
  const int scan = 400;
  double best = 0, best_squares = squares(bend_at(0));
  for (int i = -scan; i <= scan; ++i) {
    double share = closest * std::copysign(1 - std::pow(1 - std::abs(i) / double(scan), 2), i);
    double value = squares(bend_at(share));
    if (value < best_squares) {
      best = share;
      best_squares = value;
    }
  }
  double step = 2.0 / scan;
  double left = std::max(-closest, best - step), right = std::min(closest, best + step);
  const double golden = (std::sqrt(5.0) - 1) / 2;
  for (int i = 0; i < 100; ++i) {
    double first = right - golden * (right - left), second = left + golden * (right - left);
    if (squares(bend_at(first)) < squares(bend_at(second)))
      right = second;
    else
      left = first;
  }
  double share = (left + right) / 2;
  if (squares(bend_at(share)) > best_squares) share = best;
  return std::abs(share) < 1e-12 ? 0 : bend_at(share);
}

void check_sweep(const std::vector<double>& shifts, const std::vector<double>& delays) {
  if (shifts.size() != delays.size() || shifts.size() < 3)
    throw FitError("fit: " + std::to_string(shifts.size()) + " shifts and " + std::to_string(delays.size()) +
                   " delays, where at least three pairs are needed");
  check_finite(shifts, "shifts");
  check_finite(delays, "delays");
}

}  // namespace

AlphaFit fit_alpha(const std::vector<double>& shifts, const std::vector<double>& delays) {
  check_sweep(shifts, delays);
  AlphaFit fit;
  fit.bend = search_bend(shifts, [&](double bend) { return solve_linear(shifts, delays, bend).squares; });
  LinearPart part = solve_linear(shifts, delays, fit.bend);
  fit.delay = part.delay;
  fit.slope = part.slope;
  fit.residual = std::sqrt(part.squares / shifts.size());
  return fit;
}

AlphaFit fit_alpha_anchored(const std::vector<double>& shifts, const std::vector<double>& delays,
                            const std::vector<double>& bounds) {
  check_sweep(shifts, delays);
  if (bounds.size() != shifts.size()) throw FitError("fit: one bound a sweep point is needed");
  check_finite(bounds, "bounds");
  size_t anchor = shifts.size();
  for (size_t i = 0; i < shifts.size(); ++i) {
    if (!(bounds[i] > 0)) throw FitError("fit: a bound is not positive");
    if (shifts[i] == 0) {
      if (anchor != shifts.size()) throw FitError("fit: the sweep holds two points at zero shift");
      anchor = i;
    }
  }
  if (anchor == shifts.size()) throw FitError("fit: the sweep holds no point at zero shift");
  const double delay = delays[anchor];

  // Slope for one bend by weighted least squares, each residual in units of its own bound.
  auto solve = [&](double bend, double* squares) {
    Eigen::VectorXd basis(shifts.size()), target(shifts.size());
    for (size_t i = 0; i < shifts.size(); ++i) {
      basis(i) = shifts[i] / (1 - bend * shifts[i]) / bounds[i];
      target(i) = (delays[i] - delay) / bounds[i];
    }
    double slope = basis.squaredNorm() > 0 ? basis.dot(target) / basis.squaredNorm() : 0;
    if (squares) *squares = (basis * slope - target).squaredNorm();
    return slope;
  };
  AlphaFit fit;
  fit.delay = delay;
  fit.bend = search_bend(shifts, [&](double bend) {
    double squares = 0;
    solve(bend, &squares);
    return squares;
  });
  fit.slope = solve(fit.bend, nullptr);
  double squares = 0;
  for (size_t i = 0; i < shifts.size(); ++i) squares += std::pow(fit.at(shifts[i]) - delays[i], 2);
  fit.residual = std::sqrt(squares / shifts.size());
  return fit;
}

double late_addition(const AlphaFit& fit, double sigma) { return fit.at(3 * sigma) - fit.delay; }

double early_addition(const AlphaFit& fit, double sigma) { return fit.at(-3 * sigma) - fit.delay; }

double side_error(const AlphaFit& fit, double sigma, double sigmas, double run, double offset) {
  return std::abs(fit.at(sigmas * sigma) - run) / std::max(0.05 * std::abs(run - offset), 2e-12);
}

double fit_point_error(const AlphaFit& fit, double sigma, double run_early, double run_late, double offset) {
  return std::max(side_error(fit, sigma, -3, run_early, offset), side_error(fit, sigma, 3, run_late, offset));
}

namespace {

// The shift at which the fit gives `delay`, or infinity past the fit's asymptote.
double shift_of(const AlphaFit& fit, double sigma, double delay) {
  if (!(fit.slope > 0)) throw FitError("the fit's slope is not positive, so its delay does not rise with the shift");
  if (!(sigma > 0)) throw FitError("the effective sigma is not positive");
  double rise = delay - fit.delay;
  double denominator = fit.slope + fit.bend * rise;
  if (!(denominator > 0)) return std::numeric_limits<double>::infinity();
  return rise / denominator;
}

}  // namespace

double delay_cdf(const AlphaFit& fit, double sigma, double aged, double delay) {
  double shift = shift_of(fit, sigma, delay);
  if (std::isinf(shift)) return 1;
  return 0.5 * (1 + std::erf((shift - aged) / (sigma * std::sqrt(2.0))));
}

double delay_pdf(const AlphaFit& fit, double sigma, double aged, double delay) {
  double shift = shift_of(fit, sigma, delay);
  if (std::isinf(shift)) return 0;
  double denominator = fit.slope + fit.bend * (delay - fit.delay);
  double z = (shift - aged) / sigma;
  return std::exp(-0.5 * z * z) / (sigma * std::sqrt(2 * M_PI)) * fit.slope / (denominator * denominator);
}

double delay_quantile(const AlphaFit& fit, double sigma, double aged, double sigmas) {
  if (!(sigma > 0)) throw FitError("the effective sigma is not positive");
  return fit.at(aged + sigmas * sigma);
}

std::vector<std::vector<double>> spread_additions(const std::vector<size_t>& fit_rows,
                                                  const std::vector<size_t>& fit_columns,
                                                  const std::vector<std::vector<double>>& shares,
                                                  const std::vector<std::vector<double>>& ramp_delays) {
  Table table(std::vector<double>(fit_rows.begin(), fit_rows.end()),
              std::vector<double>(fit_columns.begin(), fit_columns.end()));
  table.values = shares;
  try {
    table.check();
  } catch (const std::invalid_argument& error) {
    throw FitError(std::string("shares at the fit points: ") + error.what());
  }
  if (ramp_delays.empty() || fit_rows.back() >= ramp_delays.size() || fit_columns.back() >= ramp_delays.front().size() ||
      fit_rows.front() != 0 || fit_columns.front() != 0 || fit_rows.back() + 1 != ramp_delays.size() ||
      fit_columns.back() + 1 != ramp_delays.front().size())
    throw FitError("the fit points must hold the first and last row and column of the grid");
  std::vector<std::vector<double>> additions(ramp_delays.size());
  for (size_t i = 0; i < ramp_delays.size(); ++i) {
    if (ramp_delays[i].size() != ramp_delays.front().size()) throw FitError("the grid's rows differ in length");
    for (size_t j = 0; j < ramp_delays[i].size(); ++j) {
      if (!(ramp_delays[i][j] > 0)) throw FitError("a delay from the ramp start is not positive");
      additions[i].push_back(table.at(double(i), double(j)) * ramp_delays[i][j]);
    }
  }
  return additions;
}

}  // namespace racorr::model
