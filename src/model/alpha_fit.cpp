#include "model/alpha_fit.h"

#include "model/table.h"

#include <cmath>
#include <limits>
#include <string>

namespace racorr::model {

namespace {

void check_finite(const std::vector<double>& values, const char* what) {
  for (double value : values)
    if (!std::isfinite(value)) throw FitError(std::string(what) + " holds a value that is not finite");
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
    throw FitError(std::string("shares at the lattice points: ") + error.what());
  }
  if (ramp_delays.empty() || fit_rows.back() >= ramp_delays.size() || fit_columns.back() >= ramp_delays.front().size() ||
      fit_rows.front() != 0 || fit_columns.front() != 0 || fit_rows.back() + 1 != ramp_delays.size() ||
      fit_columns.back() + 1 != ramp_delays.front().size())
    throw FitError("the lattice points must hold the first and last row and column of the grid");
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
