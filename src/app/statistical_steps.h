#pragma once

#include <array>
#include <functional>
#include <map>
#include <optional>
#include <set>
#include <string>
#include <utility>
#include <vector>

#include "app/statistical.h"
#include "model/lattice.h"
#include "model/three_point.h"

namespace racorr::app::statistical {

using sim::EdgeResult;
using sim::PointSpec;
using Runs = std::map<std::string, std::vector<EdgeResult>>;  // by spec tag
using GridPoint = std::pair<size_t, size_t>;

enum Side { kEarly = 0, kLate = 1 };
extern const char* const kSideNames[2];

std::string csv_text(const std::string& text);
double value_of(const EdgeResult& edge, bool slew);

// One table of one timing group: the delay or the slew of its rise or fall.
struct ArcTable {
  size_t pin = 0, timing = 0, sequence = 0;
  bool rising = true, slew = false;
  std::vector<size_t> members;  // edges of the sequence, counted from its first
  std::string kind, name;
};

// RUNNER
// The specs in one session, failed points again through the ladder of the typical run, then with
// the window doubled where an output has not settled.
class Runner {
 public:
  Runner(sim::ArcSession& run, const sim::Limits& limits) : run_(run), limits_(limits) {}
  size_t transients() const { return transients_; }
  std::string problem(const std::string& tag) const;  // ": <reason>" of a failed spec, or empty
  Runs operator()(const std::string& name, std::vector<PointSpec> pending, std::set<std::string>& failed);

 private:
  sim::ArcSession& run_;
  const sim::Limits& limits_;
  size_t transients_ = 0;
  std::map<std::string, std::string> problems_;
};

// What every step of the method reads.
struct Context {
  Context(const GridRun& grid, const sim::DeviceSigma& sigma, const sim::Limits& limits);

  const GridRun& grid;
  sim::ArcSession& run;
  double unit = 1, load_unit = 1, vdd = 0;  // seconds and farads per library unit, volts
  std::vector<double> device_sigma;
  size_t device_count = 0, sequences = 0;
  Runner runner;
  std::vector<ArcTable> tables;
  std::set<std::string> failed;

  double offset(double slew_seconds) const;  // ramp start to the input threshold
  double ramp_offset(const ArcTable& table, double slew_seconds) const { return table.slew ? 0 : offset(slew_seconds); }
  size_t windows(size_t sequence) const;
  size_t picked(const ArcTable& table, const std::vector<EdgeResult>& edges) const;  // slowest side state
  const model::Table& typical(const ArcTable& table) const;
  std::string arc_fields(const ArcTable& table) const;  // pin,related_pin,when,table
};

// LATTICE SENSITIVITIES AND DIRECTIONS

// B_k and D_k of one quantity of one edge at one point.
struct EdgeSpread {
  std::vector<double> first, second;  // seconds per volt and per volt squared
  model::EffectiveShift shift;
  std::string problem;  // why the edge has no sensitivities here; empty where it has
};
using Spreads = std::vector<std::vector<EdgeSpread>>;  // [slew][edge]

// Device k at plus and minus its sigma in every window, two transients a device.
void add_sensitivity_specs(const Context& context, const PointSpec& base, std::vector<PointSpec>& specs);
Spreads spreads_of(const Context& context, const PointSpec& base, const std::vector<EdgeResult>& centre,
                   const Runs& found);

// A unit vector u in device sigmas and the effective sigma; device k takes s u_k sigma_k.
struct Direction {
  std::vector<double> unit;
  double sigma = 0;      // volts
  std::string problem;   // empty where the direction is known
  bool spread() const { return sigma > 0; }
  std::vector<double> shifts(double s, const std::vector<double>& device_sigma) const;
};
Direction own_direction(const EdgeSpread& spread, const std::vector<double>& device_sigma);

struct EdgeTurn {
  double turn[2] = {0, 0};                  // seconds: early <= 0, late >= 0
  std::array<std::vector<double>, 2> unit;      // each side's turned direction, device sigmas
  std::array<std::vector<double>, 2> gradient;  // at -3 u and +3 u, seconds a device sigma
  std::string problem;                      // why the edge has no turn here
};

struct Lattice {
  std::vector<size_t> rows, columns;  // grid indices
  size_t reference_row = 0, reference_column = 0;
  std::map<std::string, Spreads> spreads;  // by the typical point tag of every grid point
  // u and sigma of each [sequence][slew][edge], u_1 .. u_K then sigma at each lattice point.
  std::vector<std::array<std::vector<model::LatticeField>, 2>> fields;
  // The same at every grid point: its own, or where its own sensitivities failed, the lattice's.
  std::vector<std::array<std::vector<model::LatticeField>, 2>> grid_fields;
  std::set<std::array<size_t, 5>> borrowed;  // [sequence, slew, edge, row, column] on the lattice's direction
  std::map<std::string, std::string> problems;  // lattice point tag and quantity, why it has no direction
  // Each side's turn as a share of T', early then late, of each [sequence][slew][edge].
  std::vector<std::array<std::vector<model::LatticeField>, 2>> turns;
  std::map<std::string, std::vector<std::vector<EdgeTurn>>> point_turns;  // by lattice point tag, [slew][edge]
  std::map<std::array<size_t, 5>, std::string> turn_problems;  // [sequence, slew, edge, row, column] by grid index

  // At a grid point its own; between grid points interpolated in index space and normalised again.
  Direction direction(double row, double column, size_t sequence, bool slew, size_t edge) const;
  // The turn's shares at a grid point; empty with the reason where a lattice point has none.
  std::optional<std::array<double, 2>> turn_share(double row, double column, size_t sequence, bool slew, size_t edge,
                                                  std::string& problem) const;
};
Lattice lattice_sensitivities(Context& context);

// SHIFTED RUNS AND THE MODEL AT EVERY GRID POINT

// Runs along the directions of one point: for each s, one transient on the delay directions and
// one on the slew directions ("<base>d<step>", "<base>t<step>"), every edge window carrying its
// own vector.
std::string step_tag(double s);  // n3, p3, p5
void add_directed_specs(const Context& context, const PointSpec& base,
                        const std::array<std::vector<Direction>, 2>& directions, const std::vector<double>& steps,
                        std::vector<PointSpec>& specs);

struct GridEntry {
  size_t edge = 0;
  double value = 0, scale = 0;  // typical table value and T', seconds
  Direction direction;
  std::optional<model::ThreePoint> model;  // empty without spread or where a run failed
  double along[2] = {0, 0};                // T' of the runs at -3 and +3 sigma along u, seconds
  double turn[2] = {0, 0};                 // seconds, signed
  double addition[2] = {0, 0};             // seconds, signed
  std::string problem[2];                  // why this point has no entry in early, late
};
using GridModels = std::map<GridPoint, std::vector<GridEntry>>;  // [table] at each grid point

// TURN OFF THE DIRECTION
// At a point with its runs at -3 and +3 sigma along u: each device at one sigma past +3 u
// (probes, 2 K transients), the gradient there, and one run at each side's turned point (4
// transients). The turn of a side is how far its turned run lies outside its run along u.
struct TurnedUnits {
  std::vector<double> upper, lower;                    // unit vectors in device sigmas; zero where the gradient is
  std::vector<double> upper_gradient, lower_gradient;  // seconds a device sigma
};
// B_k and D_k at zero shift, T(3 u + e_k) - T(3 u) of each device, and T' at -3 u, 0 and +3 u.
TurnedUnits turned_units(const std::vector<double>& first, const std::vector<double>& second,
                         const std::vector<double>& differences, const std::vector<double>& device_sigma,
                         const std::array<double, 3>& runs);
// The turned run's value past the run along u on that side (late above, early below), else 0.
double outer_part(double turned, double along, int side);
std::string turn_tag(const std::string& base, bool slew, int side);  // "<base>dp3v", "<base>tn3v"

using Turns = std::vector<std::vector<EdgeTurn>>;  // [slew][edge]
using TurnedDirections = std::array<std::array<std::vector<Direction>, 2>, 2>;  // [slew][side][edge]
struct TurnPoint {
  PointSpec base;
  std::array<std::vector<Direction>, 2> directions;  // u of the runs along the direction
  Spreads spreads;                                   // B_k and D_k at zero shift
  std::vector<EdgeResult> centre;                    // the run with no shift
};
// `along` holds each point's runs at -3 and +3 sigma along u.
std::map<std::string, Turns> run_turns(Context& context, const std::vector<TurnPoint>& points, const Runs& along,
                                       const std::string& name);

GridModels shifted_runs(Context& context, Lattice& lattice);
// The model of one grid entry from its runs along u, its turns, T' and typical: the three-point
// model through the turned runs, each side's addition, and the reason a side has no entry
// (`where` names the point in it; unit is the library's time unit in seconds).
void model_entry(GridEntry& entry, const std::string& where, double unit);

// The reference point along its own directions at s = -4, -2, -1, +1, +2, +4 and +5, joined with
// the three runs of the model; quality is the model's worst residual at s = -2, -1, +1, +2 in
// units of the bound, -1 where it has none.
struct ReferenceSweep {
  std::vector<std::map<double, double>> nodes;  // [table]: s to T', seconds
  std::vector<double> quality;
};
ReferenceSweep reference_sweep(Context& context, const Lattice& lattice, const GridModels& models);

// TABLES
struct ViewTables {
  std::vector<std::array<model::Table, 2>> side;  // [table][early, late]
  std::vector<std::array<std::string, 2>> problem;
  std::vector<model::Table> mean;
  std::vector<std::string> mean_problem;
};
ViewTables early_late_tables(const Context& context, const Lattice& lattice, const GridModels& models);
double mean_addition(const Context& context, const EdgeSpread& spread);
void add_mean_tables(const Context& context, const Lattice& lattice, const GridModels& models, ViewTables& views);
void order_mean(const Context& context, ViewTables& views);
void assemble_views(const Context& context, const Lattice& lattice, const GridModels& models, const ViewTables& views,
                    bool with_mean, StatisticalResult& result);

// PLAY-BACK
struct PlaybackValue {
  bool ok = false;
  size_t edge = 0;
  double zero = 0, run[2] = {0, 0};  // library units
  double angle = 0;                  // degrees, own against interpolated direction
  std::string problem;
};
struct Playback {
  std::vector<PlaybackPoint> points;
  std::vector<PointSpec> bases;          // a point's base of each sequence, "b<point>o<sequence>"
  Runs zero;                             // runs with no shift and the sensitivities
  std::map<std::string, Spreads> spreads;  // by base tag
  std::map<std::string, std::array<std::vector<Direction>, 2>> own;  // by base tag, [slew][edge]
  Runs along;                            // -3 and +3 sigma along the own directions
  std::map<std::string, Turns> turns;    // the own turn, by base tag
  std::vector<std::vector<PlaybackValue>> values;  // [table][point]
  std::string csv;
};
Playback run_playback(Context& context, const Lattice& lattice);
std::string playback_tag(size_t point, size_t sequence);

// Worst play-back of each side, and the point that gave it; misses leave the side out.
struct PlaybackJudgement {
  std::vector<std::array<double, 2>> error;
  std::vector<std::array<std::string, 2>> point;
  std::vector<double> angle;  // largest over the points
};
PlaybackJudgement judge_playback(const Context& context, const Playback& playback, ViewTables& views);

// MONTE CARLO
struct MonteCarloRun {
  std::vector<ViewSummary> summary;  // [table], Monte Carlo figures only
  std::string samples_csv, monte_carlo_csv, histogram_csv, tail_csv, tail_away_csv, mean_check_csv, mean_playback_csv;
  // The check seed's statistics at each mean check point, by point name, [table], the quadratic
  // variate serving as the control variate of the sigma too; empty where a table has none.
  std::map<std::string, std::vector<std::optional<model::SampleStatistics>>> check_statistics;
};

// Surrogates of the cell sigma at the reference point: the sweep along the direction and each device
// alone at -3 to +5 of its own sigma.
struct Surrogates {
  std::vector<std::optional<model::Surrogate>> of;  // [table]
  std::vector<double> variance;
  std::vector<std::vector<double>> histogram_edges;
};
Surrogates reference_surrogates(Context& context, const Lattice& lattice, const GridModels& models,
                                const ReferenceSweep& sweep);

// Samples of one die set: its values, effective shifts, variates and surrogate responses.
struct TableSamples {
  std::vector<double> values, shifts, variates, responses;
  model::SampleStatistics statistics;
  bool ok = false;
};
std::vector<double> die(const Context& context, long long seed, size_t sample);
// Variance of sum_k B_k dVt_k + sum_k D_k (dVt_k^2 - sigma_k^2) / 2 over independent normal shifts.
double quadratic_variance(const EdgeSpread& spread, const std::vector<double>& device_sigma);
void run_samples(Context& context, const std::vector<PointSpec>& bases, long long seed, size_t first, size_t last,
                 const std::string& name, Runs& results, std::vector<bool>& sample_failed);
TableSamples table_samples(const Context& context, const std::string& base_tag, size_t edge, bool slew,
                           const EdgeSpread& spread, const model::Surrogate* surrogate, double surrogate_variance,
                           long long seed, size_t count, const Runs& results, const std::vector<bool>& sample_failed);

void reference_monte_carlo(Context& context, const Lattice& lattice, const GridModels& models,
                           const Surrogates& surrogates, const MonteCarloSettings& settings, ViewTables& views,
                           MonteCarloRun& out);

// Importance-sampled dies of the pair seed around -3 and +3 sigma, and the written late and early
// reference entries against their weighted 3-sigma points.
void pair_tails(Context& context, const Lattice& lattice, const GridModels& models, const ReferenceSweep& sweep,
                const MonteCarloSettings& settings, ViewTables& views, MonteCarloRun& out);

// Importance-sampled dies of the check seed around the own -3 and +3 sigma points at the play-back
// point mid_last, and the written late and early entries there against their weighted 3-sigma
// points. Needs the play-back and the mean check at that point.
void away_tails(Context& context, const Playback& playback, const GridModels& models,
                const MonteCarloSettings& settings, ViewTables& views, MonteCarloRun& out);

// TAIL DIES
constexpr size_t kTailDies = 100;  // a side, half on the delay and half on the slew directions
// One die of one side and sequence: its stream sample, the half of the mixture that centres it
// (0 on the delay directions, 1 on the slew directions) and its spec's tag.
struct Die {
  size_t sample = 0;
  int half = 0;
  std::string tag;
};
using EdgeCentres = std::vector<std::array<std::vector<double>, 2>>;  // [edge][delay, slew], device sigmas
struct TailDies {
  long long seed = 0;
  std::array<std::vector<EdgeCentres>, 2> centres;    // [side][sequence]
  std::array<std::vector<std::vector<Die>>, 2> dies;  // [side][sequence]
  Runs found;
};
// The unit vector, in device sigmas, on which the dies of a side, sequence, quantity and edge are
// centred at 3 sigma.
using CentreOf = std::function<std::vector<double>(int side, size_t sequence, bool slew, size_t edge)>;
TailDies run_tail_dies(Context& context, const std::vector<PointSpec>& bases, const CentreOf& centre_of,
                       long long seed, const std::string& name);

// The weighted 3-sigma point of one side of one table, with the sweep along u (nodes s to T') and
// the gradient across u as control variate; undecided names why there is none.
struct SideQuantile {
  double quantile = 0, effective = 0;  // library units
  size_t failed = 0;
  std::string undecided;
};
SideQuantile side_quantile(const Context& context, const TailDies& tails, int side, const ArcTable& table,
                           const GridEntry& entry, const std::vector<double>& unit, const std::vector<double>& across,
                           const std::map<double, double>& nodes);
// The part of a side's gradient across u, where the side's turn moved it outward; zero elsewhere.
std::vector<double> trusted_across(const EdgeTurn& turn, int side, const std::vector<double>& unit);

// The written late minus mean (or mean minus early) against the pair's weighted point, in shares of
// 15 % of sigma, every figure at its written precision. Both means must hold, because the output
// can still leave the mean group out by its ordering, and racorr verify then takes the
// control-variate mean.
struct TailFigures {
  double entry = 0;                // the written late or early entry
  std::optional<double> mean_entry;  // the mean entry, where the mean view holds the table
  double cv_mean = 0, pair_cv_mean = 0, quantile = 0, sigma = 0;
  bool upper = true;
};
struct TailShare {
  double share = 0;
  double mean = 0;  // the mean that gave it, as written
};
TailShare tail_share(const TailFigures& figures);
// One side of a table against its weighted point; a table with no spread must read typical there.
struct TailJudgement {
  double share = 0;
  std::string text;  // "late minus mean <written> against <weighted>"
};
TailJudgement judge_tail(double value, double typical, std::optional<double> mean_entry, double cv_mean,
                         double paired_mean, double quantile, double sigma, bool spread, int side);

void mean_checks(Context& context, const Playback& playback, const MonteCarloSettings& settings, ViewTables& views,
                 MonteCarloRun& out);

// MODEL FILE
std::string model_file(const Context& context, const Lattice& lattice, const GridModels& models,
                       const ReferenceSweep& sweep);

}  // namespace racorr::app::statistical
