#pragma once

#include <string>
#include <vector>

#include "kit/kit.h"
#include "sim/arc_session.h"

namespace racorr::sim {

// Gate voltage at which the drain current first reaches target, by linear interpolation.
double constant_current_crossing(const std::vector<double>& gate, const std::vector<double>& current, double target);

struct FlavourThreshold {
  double nmos = 0, pmos = 0;  // magnitudes, volts
  double threshold() const { return nmos > pmos ? nmos : pmos; }
};

// Constant-current rule (100 nA a fin) on one-fin devices at |Vds| = nominal, 25 C, TT.
FlavourThreshold extract_threshold(const kit::Kit& kit, const kit::Flavour& flavour, double nominal,
                                   const Settings& settings);

// One sigma of the local threshold shift of the kit's widest device (NBTI-Aware Statistical Circuit
// Delay Assessment, section "Effect of NBTI Aging On Statistical Circuit Delay": it loses 10 % of
// its saturation current at 3 sigma). Narrower devices scale by the square root of the fin ratio.
struct DeviceSigma {
  double nmos = 0, pmos = 0;  // volts, at the reference fins
  int reference_fins = 0;
  double of(char polarity, int fins) const;
};

DeviceSigma extract_sigma(const kit::Kit& kit, const kit::Flavour& flavour, double nominal, const Settings& settings);

}  // namespace racorr::sim
