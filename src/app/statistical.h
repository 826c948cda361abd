#pragma once

#include <functional>
#include <map>
#include <string>
#include <vector>

#include "kit/kit.h"
#include "liberty/writer.h"
#include "model/alpha_fit.h"
#include "model/monte_carlo.h"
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

// Play-back points of a grid, in library units: three grid points midway between lattice points
// in both axes (the lattice cell beside the reference point, the last lattice cell and the cell at
// the slowest slew and lightest load), the diagonal neighbour of the slowest-slew, lightest-load
// corner where it is none of these, an off-grid point beside the reference point and one in the
// last interval of both axes. row and column are their grid indices, fractional off the grid.
struct PlaybackPoint {
  std::string name;
  double slew = 0, load = 0;
  double row = 0, column = 0;
};
std::vector<PlaybackPoint> playback_points(const std::vector<double>& slews, const std::vector<double>& loads);

// Names of the play-back points in their order, and of those on which the mean view is also
// checked by Monte Carlo.
extern const std::vector<std::string> kPlaybackPointNames;
extern const std::vector<std::string> kMeanCheckPointNames;

// Index of the largest value, the first at a tie; throws std::invalid_argument on an empty list or
// a value that is not a number.
size_t worst_index(const std::vector<double>& values);

// Error of a written value against its run as a share of max(5 %, 2 ps); above 1 misses.
double bound_share(double written, double run, double seconds_per_unit);

// Seeds and counts of the Monte Carlo runs of a cell and corner.
struct MonteCarloSettings {
  size_t samples = 200;  // at the reference point
  long long seed = 11, pair_seed = 12, check_seed = 13;
  bool pair = false;  // run the second seed at this corner
  size_t check_pilot = 25, check_limit = 200;
  int check_rounds = 4;  // sizings of a check point from its standard error
};

// Sample `sample` of one die at a point: every window of the sequence carries the same shifts.
sim::PointSpec sample_spec(const sim::PointSpec& base, const std::string& cell, const std::vector<kit::Device>& devices,
                           const std::vector<double>& device_sigmas, long long seed, const std::string& path,
                           size_t sample, size_t windows);

// User attributes of a timing group, declared with define in the early and late libraries.
std::vector<std::string> model_attribute_names();

// One table of one timing group at the reference point, for the run report.
struct ViewSummary {
  std::string arc;  // "Y A cell_rise", with the when in brackets
  bool has_spread = false;
  double t0 = 0, a = 0, mu = 0, sigma = 0;  // library time unit, volts times time unit, volts, volts
  double headroom = 0;                      // Vgs - mu - 3 sigma, volts
  bool alpha = false;                       // t0, a and mu hold the alpha = 1 model
  std::vector<double> unit;                 // the reference point's own direction, [device]
  double reference_slew = 0, reference_load = 0;  // library units
  double reference_value[3] = {0, 0, 0};    // typical, early and late at the reference point, library units
  model::Table view_tables[3];              // typical, early and late; no values where a side is left out
  double quality = -1;                      // model residual at the reference sweep, share of the bound
  size_t outside_model = 0, grid_points = 0;  // grid points outside the alpha = 1 model, and all of them
  double playback_error[2] = {0, 0};        // worst over the play-back points
  std::string playback_point[2];            // the point that gave it
  double angle = 0;                         // degrees, largest over the play-back points
  std::string problem[2];                   // why the arc is left out of early, late; empty where written

  // Monte Carlo at the reference point, library time units; a figure without its flag has no value.
  bool has_samples = false, has_cv_sigma = false, has_late = false;
  size_t samples = 0, failed = 0;
  double plain_mean = 0, plain_sigma = 0, cv_mean = 0, cv_mean_error = 0, cv_sigma = 0;
  double model_mean = 0, model_sigma = 0, late = 0;
  bool has_pair = false, has_pair_cv_sigma = false;
  double pair_cv_mean = 0, pair_cv_sigma = 0;
  bool has_tail = false;
  double tail_upper = 0, tail_lower = 0;           // weighted 3-sigma points of the pair seed
  double tail_error[2] = {0, 0};                   // early, late, share of 15 % of sigma
  double tail_effective = 0;                       // least effective count of the two sides
  bool has_away = false;                           // the tail check at mid_last ran
  double away_error[2] = {0, 0};                   // early, late, share of 15 % of sigma
  double away_point[2] = {0, 0};                   // the check seed's weighted lower and upper points there
  double mean_check_error = 0;                     // worst over the check points, share of the bound
  double mean_playback_error = 0;                  // worst over the play-back points
  size_t mean_check_least = 0, mean_check_most = 0;  // samples a check point
  std::string mean_problem;                        // why the table is left out of the mean view
};

// Folds one check point into a table's summary: the worst error, and the least and largest sample
// counts. An error below 0 records the count only.
void record_mean_check(ViewSummary& summary, double error, size_t samples);
void record_mean_playback(ViewSummary& summary, double error);

struct StatisticalResult {
  bool complete = false;     // every run needed was made
  liberty::CellData early, late, mean;
  bool has_mean = false;
  std::string model_csv;     // t0, A, mu, sigma, sensitivities, sweep, PDF and CDF
  std::string playback_csv;  // the ngspice values at the play-back points
  std::string samples_csv, monte_carlo_csv, histogram_csv, tail_csv, tail_away_csv, mean_check_csv, mean_playback_csv;
  std::vector<ViewSummary> summaries;
  std::vector<std::string> left_out;  // "late: Y A cell_rise: reason", each a pending row
  std::vector<size_t> lattice_rows, lattice_columns;  // grid indices of the sensitivity lattice
  size_t devices = 0;
  std::vector<double> device_sigma;  // volts, [device]
  size_t transients = 0;  // transients of the views, retries included, run or cached
};

// Sensitivities at the lattice, runs at -3 and +3 sigma and the alpha = 1 model at every grid
// point, the early and late tables and their play-back. With Monte Carlo settings, the samples at
// the reference point, the seed pair with its importance-sampled tails, and the mean view with its
// check too.
StatisticalResult characterise_statistics(const GridRun& grid, const sim::DeviceSigma& sigma,
                                          const sim::Limits& limits, const MonteCarloSettings* monte_carlo = nullptr);

}  // namespace racorr::app
