#pragma once

#include <string>
#include <vector>

#include "kit/kit.h"
#include "kit/supply.h"
#include "app/statistical.h"
#include "liberty/writer.h"
#include "sim/arc_session.h"
#include "sim/stimulus.h"

namespace racorr::app {

using sim::CornerReport;
using sim::Limits;
using sim::Settings;

// A leakage reading is taken only below the ceiling, because ngspice prints a value even where
// its operating point did not converge (4.9e50 pW was once read for INVx1).
bool leakage_plausible(double amps, double ceiling);

// Doubling points past the last slew index until one covers the largest output slew (same
// unit); more than `limit` points is an error.
std::vector<double> slew_extension(double last_index, double largest_slew, int limit);

struct TypicalResult {
  bool complete = false;
  liberty::CellData cell;
  CornerReport report;
  StatisticalResult statistics;  // made only where a device sigma is given
};

TypicalResult characterise_typical(const kit::Kit& kit, const kit::Cell& cell, const kit::Corner& corner,
                                   const kit::Header& header, const Settings& settings, const Limits& limits = {},
                                   const sim::DeviceSigma* sigma = nullptr,
                                   const MonteCarloSettings* monte_carlo = nullptr);

}  // namespace racorr::app
