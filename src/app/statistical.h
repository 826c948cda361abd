#pragma once

#include <functional>
#include <map>
#include <string>
#include <vector>

#include "kit/kit.h"
#include "liberty/writer.h"
#include "model/alpha_fit.h"
#include "model/table.h"
#include "sim/arc_session.h"
#include "sim/device_sweep.h"

namespace racorr::app {

// What the typical run of one cell and corner leaves for the statistical views.
struct GridRun {
  sim::ArcSession& run;
  const kit::Cell& cell;
  const kit::Corner& corner;
  const kit::Header& header;
  std::vector<double> slews, loads;                   // library units, the slew axis extended
  std::function<double(double, double)> window_for;  // seconds, from slew and load in seconds and farads
  std::function<double(double, double)> step_for;
  std::map<std::string, sim::PointSpec> used;                      // the spec each grid point passed with
  std::map<std::string, std::vector<sim::EdgeResult>> results;     // by point tag
  const liberty::CellData& typical;
};

// First, middle and last index of an axis of n points; the middle one is the reference.
std::vector<size_t> fit_indices(size_t n);

// Play-back points of a grid, in library units: eight unseen grid points at the midpoints of the fit
// intervals, an off-grid point, an off-grid point in the last interval of both axes, and the grid
// point next to the slowest-slew, lightest-load corner.
struct PlaybackPoint {
  std::string name;
  double slew = 0, load = 0;
};
std::vector<PlaybackPoint> playback_points(const std::vector<double>& slews, const std::vector<double>& loads);

// Error of a written value against its run as a share of max(5 %, 2 ps); above 1 misses.
double bound_share(double written, double run, double seconds_per_unit);

// User attributes of a timing group, declared with define in the early and late libraries.
std::vector<std::string> model_attribute_names();

// One table of one timing group at the reference point, for the run report.
struct ViewSummary {
  std::string arc;  // "Y A cell_rise", with the when in brackets
  bool has_spread = false;
  double t0 = 0, a = 0, mu = 0, sigma = 0;  // library time unit, volts times time unit, volts, volts
  double headroom = 0;                      // Vgs - mu - 3 sigma, volts
  double fit_error[2] = {0, 0};             // worst over the fit points, early and late, share of the bound
  double playback_error[2] = {0, 0};        // worst over the play-back points
  std::string problem[2];                   // why the arc is left out of early, late; empty where written
};

struct StatisticalResult {
  bool complete = false;     // every run needed was made
  liberty::CellData early, late;
  std::string model_csv;     // t0, A, mu, sigma, sensitivities, sweep, PDF and CDF
  std::string playback_csv;  // the ngspice values at the play-back points
  std::vector<ViewSummary> summaries;
  std::vector<std::string> left_out;  // "late: Y A cell_rise: reason", each a pending row
  std::vector<size_t> fit_rows, fit_columns;  // grid indices of the fit points
  size_t devices = 0;
  size_t transients = 0;  // shifted and play-back transients, retries included, run or cached
};

// Sensitivities, sweeps and the alpha = 1 fit at every fit point, the early and late tables,
// and the play-back of both at the five points of every arc.
StatisticalResult characterise_statistics(const GridRun& grid, const sim::DeviceSigma& sigma,
                                          const sim::Limits& limits);

}  // namespace racorr::app
