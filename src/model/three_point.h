#pragma once

#include "model/alpha_fit.h"

namespace racorr::model {

// Share of a standard normal below -3, and above +3.
constexpr double kLowerTail = 0.0013498980316301;

// The alpha = 1 model through three runs along a point's direction, at x = -3 sigma, 0 and
// +3 sigma (T' at each, seconds). With d1 = zero - minus, d2 = plus - zero and r = d2 / d1, the
// pole lies at Vgs - mu = 3 sigma (r + 1) / (r - 1). Both branches of the pole are held by the
// fit's bend, and |r - 1| below 1e-6 is the straight line. Where d1 and d2 are not both positive
// the point is outside the model, and its early and late values are the quantiles of the
// parabola through the three runs over a standard normal s.
struct ThreePoint {
  enum class Kind { alpha, linear, parabola };
  Kind kind = Kind::linear;
  double minus = 0, zero = 0, plus = 0;  // T', seconds
  double sigma = 0;                      // effective sigma, volts
  AlphaFit fit;                          // alpha and linear only; bend 0 for linear

  bool outside() const { return kind == Kind::parabola; }
  // T' at the lower and upper 3-sigma points: the runs themselves inside the model, the
  // parabola's kLowerTail and 1 - kLowerTail quantiles outside it.
  double early() const;
  double late() const;
  // The model at s sigmas: the fit inside the model, the parabola outside it.
  double at_sigmas(double s) const;
};

// Throws FitError where a value is not finite or sigma is not positive.
ThreePoint three_point(double minus, double zero, double plus, double sigma);

// The parabola T(s) = zero + b s + c s^2 through (-3, minus), (0, zero), (+3, plus), with s
// standard normal: its CDF in closed form, and the value below which `probability` of s falls,
// found by bisection on that CDF. A straight or flat triple is handled as its limit.
double parabola_cdf(double minus, double zero, double plus, double value);
double parabola_quantile(double minus, double zero, double plus, double probability);

// The 3-sigma points of a point outside the model, from the runs along u (minus, plus), T' with no
// shift and one side's turned run. Each is the farther from zero of the quantiles of the parabola
// along u and of the parabola through the turned run and the other side's run along u. A turn
// moves an entry out and never in, where a parabola with its vertex inside would move it in.
double outside_early(double minus, double zero, double plus, double turned_minus);
double outside_late(double minus, double zero, double plus, double turned_plus);

}  // namespace racorr::model
