#include "model/three_point.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>
#include <string>
#include <utility>

namespace racorr::model {

namespace {

const double kRoot2 = std::sqrt(2.0);

// Share of a standard normal below and above x. Both are taken from erfc, so neither tail
// loses its digits to a subtraction from 1.
double below(double x) { return 0.5 * std::erfc(-x / kRoot2); }
double above(double x) { return 0.5 * std::erfc(x / kRoot2); }

// Share of a standard normal between first <= second.
double between(double first, double second) {
  if (first >= 0) return above(first) - above(second);
  if (second <= 0) return below(second) - below(first);
  return 1 - (below(first) + above(second));
}

struct Parabola {
  double zero, b, c;  // T(s) = zero + b s + c s^2
  double at(double s) const { return zero + b * s + c * s * s; }
};

Parabola parabola(double minus, double zero, double plus) {
  if (!std::isfinite(minus) || !std::isfinite(zero) || !std::isfinite(plus))
    throw std::invalid_argument("parabola: a run is not finite");
  return {zero, (plus - minus) / 6, (plus + minus - 2 * zero) / 18};
}

}  // namespace

// THREE-POINT MODEL

ThreePoint three_point(double minus, double zero, double plus, double sigma) {
  if (!std::isfinite(minus) || !std::isfinite(zero) || !std::isfinite(plus))
    throw FitError("three-point model: a run is not finite (" + std::to_string(minus) + ", " + std::to_string(zero) +
                   ", " + std::to_string(plus) + ")");
  if (!(sigma > 0) || !std::isfinite(sigma))
    throw FitError("three-point model: the effective sigma " + std::to_string(sigma) + " is not positive");

  ThreePoint point;
  point.minus = minus;
  point.zero = zero;
  point.plus = plus;
  point.sigma = sigma;

  const double h = 3 * sigma;
  const double d1 = zero - minus, d2 = plus - zero;
  if (!(d1 > 0 && d2 > 0)) {
    point.kind = ThreePoint::Kind::parabola;
    return point;
  }

  // r - 1 and the bend are taken from the differences rather than from r itself, because r
  // overflows where d1 is tiny beside d2.
  point.fit.delay = zero;
  if (std::abs(d2 - d1) < 1e-6 * d1) {
    point.kind = ThreePoint::Kind::linear;
    point.fit.slope = (plus - minus) / (2 * h);
    return point;
  }
  point.kind = ThreePoint::Kind::alpha;
  point.fit.bend = (d2 - d1) / ((d2 + d1) * h);
  point.fit.slope = d2 * (1 - point.fit.bend * h) / h;
  return point;
}

double ThreePoint::early() const {
  return outside() ? parabola_quantile(minus, zero, plus, kLowerTail) : minus;
}

double ThreePoint::late() const {
  return outside() ? parabola_quantile(minus, zero, plus, 1 - kLowerTail) : plus;
}

double ThreePoint::at_sigmas(double s) const {
  if (outside()) return parabola(minus, zero, plus).at(s);
  return fit.at(s * sigma);
}

// PARABOLA OVER A STANDARD NORMAL

double parabola_cdf(double minus, double zero, double plus, double value) {
  const Parabola curve = parabola(minus, zero, plus);
  if (std::isnan(value)) throw std::invalid_argument("parabola CDF: the value is not a number");
  if (std::isinf(value)) return value > 0 ? 1 : 0;

  // Straight or flat
  if (curve.c == 0) {
    if (curve.b > 0) return below((value - zero) / curve.b);
    if (curve.b < 0) return above((value - zero) / curve.b);
    return value >= zero ? 1 : 0;
  }

  // Roots of c s^2 + b s + (zero - value). The root of larger size comes from q, the other from
  // the product of the roots, to avoid the cancellation of the school formula where c is small
  // beside b.
  const double constant = zero - value;
  const double discriminant = curve.b * curve.b - 4 * curve.c * constant;
  const bool upward = curve.c > 0;
  if (!(discriminant > 0)) return upward ? 0 : 1;
  const double q = -0.5 * (curve.b + std::copysign(std::sqrt(discriminant), curve.b));
  if (q == 0) return upward ? 0 : 1;
  double first = q / curve.c, second = constant / q;
  if (first > second) std::swap(first, second);

  if (upward) return between(first, second);
  return below(first) + above(second);
}

double parabola_quantile(double minus, double zero, double plus, double probability) {
  if (!(probability > 0 && probability < 1))
    throw std::invalid_argument("parabola quantile: the probability " + std::to_string(probability) +
                                " does not lie strictly between 0 and 1");
  const Parabola curve = parabola(minus, zero, plus);

  // Bracket over |s| <= 40, past which the normal tails underflow to 0. Widening the range by
  // its own width leaves the CDF exactly 0 at the lower end and 1 at the upper end.
  const double reach = 40;
  double low = std::min(curve.at(-reach), curve.at(reach));
  double high = std::max(curve.at(-reach), curve.at(reach));
  if (curve.c != 0) {
    const double vertex = -curve.b / (2 * curve.c);
    if (std::abs(vertex) < reach) {
      low = std::min(low, curve.at(vertex));
      high = std::max(high, curve.at(vertex));
    }
  }
  const double width = high - low;
  if (width == 0) return zero;
  low -= width;
  high += width;

  // Bisection
  while (true) {
    const double middle = low + (high - low) / 2;
    if (middle <= low || middle >= high) break;
    if (parabola_cdf(minus, zero, plus, middle) >= probability)
      high = middle;
    else
      low = middle;
  }
  return high;
}

double outside_early(double minus, double zero, double plus, double turned_minus) {
  return std::min(parabola_quantile(minus, zero, plus, kLowerTail), parabola_quantile(turned_minus, zero, plus, kLowerTail));
}

double outside_late(double minus, double zero, double plus, double turned_plus) {
  return std::max(parabola_quantile(minus, zero, plus, 1 - kLowerTail),
                  parabola_quantile(minus, zero, turned_plus, 1 - kLowerTail));
}

}  // namespace racorr::model
