#pragma once

#include <string>
#include <vector>

#include "app/statistical.h"

namespace racorr::app {

// The aged shift vector seen along a fresh direction: sigma times the sum of u_k d_k / sigma_k,
// the first document's dVt_eff = sum w_k dVt_k. Throws std::invalid_argument on unequal lengths
// or a device sigma that is not positive.
double effective_shift(const std::vector<double>& unit, double sigma, const std::vector<double>& device_sigma,
                       const std::vector<double>& shifts);

// The fresh typical entry plus a / (Vgs - mu - shift) - a / (Vgs - mu). Not a number where the
// shift reaches the model's pole.
double closed_form_value(double typical, double a, double mu, double vgs, double shift);

// One table of one arc at the reference point: the aged runs beside the fresh model read at the
// aged effective shift (at it for the typical entry, 3 sigma past it for the late entry).
struct ClosedFormRow {
  std::string arc;
  double fresh_typical = 0, aged_typical = 0;  // library units
  double aged_late = 0;                        // not a number where the aged late table is left out
  std::string aged_late_problem;
  double late_playback = 0;                    // worst play-back of the aged late table, share of the bound
  std::string late_playback_point;
  double shift = 0;                            // volts, the effective shift
  std::string problem;                         // why there is no closed form; empty where there is
  double closed_typical = 0, closed_late = 0;  // library units
  double typical_error = 0, late_error = 0;    // closed form against the aged runs, signed share of the bound
};

double entry_at(const model::Table& table, double slew, double load);  // not a number off the grid

// Fresh and aged summaries are matched by arc, and the aged entries are read at the fresh
// reference point; an arc the aged run lacks is an error.
std::vector<ClosedFormRow> closed_form_rows(const StatisticalResult& fresh, const StatisticalResult& aged,
                                            const std::vector<double>& aged_shifts, double vgs,
                                            double seconds_per_unit);

std::string closed_form_header();
std::string closed_form_lines(const std::string& flavour, const std::string& cell, const std::string& corner,
                              const std::vector<ClosedFormRow>& rows);

}  // namespace racorr::app
