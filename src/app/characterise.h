#pragma once

#include <string>
#include <vector>

#include "kit/kit.h"
#include "kit/netlist.h"
#include "kit/supply.h"
#include "liberty/writer.h"
#include "sim/ngspice.h"
#include "sim/stimulus.h"

namespace racorr::app {

struct Settings {
  std::string decks_dir = "decks";
  std::string build_dir = "build";
  std::string cache_dir = "build/cache";
};

// Fixed counts of the method; none of them is a time.
struct Limits {
  int window_doublings = 12;        // scout runs
  int slew_extensions = 8;          // doubling points past the last kit slew
  int retry_rungs = 2;              // looser abstol with twice the window, then half the step
  double settle_band = 0.1;         // share of the supply
  double step_tolerance_share = 0.1;  // of max(2 ps, 5 %) against the 1 ps run
  double step_scale_cap = 16;         // largest step as a multiple of the rule's step, smallest as a fraction
  double smallest_step = 0.5e-12;     // seconds
  double leakage_ceiling = 1e-3;      // amps; a larger supply current at an operating point did not converge
  int step_scale_halvings = 4;        // then no scaling at all
};

// A leakage reading is taken only below the ceiling, because ngspice prints a value even where
// its operating point did not converge (4.9e50 pW was once read for INVx1).
bool leakage_plausible(double amps, double ceiling);

// Doubling points past the last slew index until one covers the largest output slew (same
// unit); more than `limit` points is an error.
std::vector<double> slew_extension(double last_index, double largest_slew, int limit);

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

struct CornerReport {
  std::string cell;
  std::string corner;
  double max_step = 0;        // seconds, from the timestep rule
  double step_scale_cap = 1;  // slower points take up to this multiple of max_step
  double seconds = 0;
  long peak_kilobytes = 0;
  int sessions = 0;
  int cached_sessions = 0;
  std::vector<double> slew_axis;  // library units, after extension
  std::vector<std::string> failures;
  std::vector<std::string> notes;
};

struct TypicalResult {
  bool complete = false;
  liberty::CellData cell;
  CornerReport report;
};

TypicalResult characterise_typical(const kit::Kit& kit, const kit::Cell& cell, const kit::Corner& corner,
                                   const kit::Header& header, const Settings& settings, const Limits& limits = {});

}  // namespace racorr::app
