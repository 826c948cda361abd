#pragma once

#include <stdexcept>
#include <vector>

namespace racorr::model {

struct FitError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// Effective threshold shift of an arc from its per-device sensitivities B_k (seconds per volt) and
// device sigmas: x = sum_k w_k dVt_k with w_k = B_k / sum_j |B_j|, so a positive x always slows the
// arc and x stays finite where NMOS and PMOS terms cancel.
struct EffectiveShift {
  std::vector<double> weights;
  double sigma = 0;   // volts, S / sum |B_j|, never above the largest device sigma
  double spread = 0;  // S = sqrt(sum B_k^2 sigma_k^2), seconds
  bool has_spread() const { return spread > 0; }
  // Shift of device k at s sigmas along the most probable direction: s B_k sigma_k^2 / S.
  std::vector<double> direction(double s, const std::vector<double>& device_sigmas,
                                const std::vector<double>& sensitivities) const;
};

EffectiveShift effective_shift(const std::vector<double>& sensitivities, const std::vector<double>& device_sigmas);

// NBTI-Aware Statistical Circuit Delay Assessment, equation 11 with an offset for the part of the
// delay spent on the input ramp: T(x) = t0 + A / (Vgs - mu - x). It is held as
// T(x) = d + p x / (1 - k x), with d, p and k the delay, slope and half the curvature over the
// slope at x = 0, which stays well conditioned where the response is nearly linear (k near 0).
// three_point takes the model exactly through three runs of a point.
struct AlphaFit {
  double delay = 0;      // d, seconds
  double slope = 0;      // p, seconds per volt
  double bend = 0;       // k = 1 / (Vgs - mu), per volt

  double at(double shift) const;  // T(x); throws where x lies on or past the pole
  bool linear() const { return bend == 0; }
  // The document's parameters; defined only where bend is not 0.
  double t0() const;
  double a() const;
  double mu(double vgs) const;
};

// The closed-form distribution of the delay, NBTI-Aware Statistical Circuit Delay Assessment,
// equations 14 and 15 with T - t0 in place of T: the shift x is normal with mean `aged` (0 when
// fresh) and the fit's sigma, and T(x) rises with x. Both throw where the fit's slope is not
// positive, because the effective shift is defined to slow the arc.
double delay_cdf(const AlphaFit& fit, double sigma, double aged, double delay);
double delay_pdf(const AlphaFit& fit, double sigma, double aged, double delay);
double delay_quantile(const AlphaFit& fit, double sigma, double aged, double sigmas);  // T(aged + sigmas sigma)

// An addition known at the lattice points (rows and columns of the grid, in index order) as a share of
// T', the delay from the start of the input ramp, is interpolated bilinearly in index space and
// multiplied by T' at every grid point, so a delay near or below zero keeps a finite addition.
std::vector<std::vector<double>> spread_additions(const std::vector<size_t>& fit_rows,
                                                  const std::vector<size_t>& fit_columns,
                                                  const std::vector<std::vector<double>>& shares,
                                                  const std::vector<std::vector<double>>& ramp_delays);

}  // namespace racorr::model
