#pragma once

#include <map>
#include <string>
#include <utility>
#include <vector>

#include "kit/kit.h"
#include "kit/netlist.h"
#include "kit/supply.h"
#include "sim/cache.h"
#include "sim/ngspice.h"
#include "sim/stimulus.h"

namespace racorr::sim {

struct Settings {
  std::string decks_dir = "decks";
  std::string build_dir = "build";
  std::string cache_dir = "build/cache";
  // Aged runs: the DC value of each named device's gate source, volts, to which every shift of a
  // run is added. The runs go to their own folders under <build>/run/<variant>.
  std::map<std::string, double> gate_shifts{};
  std::string variant{};
};

// Fixed counts and bounds of the method. Retries, doublings and halvings are counts, so no run
// ends on a time-out.
struct Limits {
  int window_doublings = 12;          // scout runs
  int slew_extensions = 8;            // doubling points past the last kit slew
  int retry_rungs = 2;                // looser abstol with twice the window, then half the step
  int step_scale_halvings = 4;        // then no scaling at all
  double settle_band = 0.1;           // share of the supply
  double step_tolerance_share = 0.1;  // of max(2 ps, 5 %) against the 1 ps run
  double step_scale_cap = 16;         // largest step as a multiple of the rule's step, smallest as a fraction
  double smallest_step = 0.5e-12;     // seconds
  double leakage_ceiling = 1e-3;      // amps; a larger supply current at an operating point did not converge

  // The output level at the window end is read this share of a window early, so the reading
  // never falls on the next edge's first step.
  double end_reading_share = 1e-3;
  double scout_margin = 50e-12;  // seconds added to the slowest ramp for the first scout window
  int scout_steps = 500;         // maximum steps a scout window
  // Windows are sized for at least this response, because a light load at FF can settle in
  // under a picosecond and a window that short leaves the ramp no room.
  double least_response = 10e-12;
  int rule_steps = 20;          // a step candidate of the rule must fit this often into the window
  double charge_slew = 20e-12;  // the slew row whose input charge gives the pin capacitance
  // The pool starts no session below this free memory, unless none is running.
  long memory_reserve_kilobytes = 4L << 20;
};

struct CornerReport {
  std::string cell;
  std::string corner;
  double max_step = 0;        // seconds, from the timestep rule
  double step_scale_cap = 1;  // slower points take up to this multiple of max_step
  double seconds = 0;         // ngspice sessions run now
  double cached_seconds = 0;  // recorded with the cached sessions
  long peak_kilobytes = 0;    // of every session, run now or cached
  int sessions = 0;
  int cached_sessions = 0;
  int untimed_sessions = 0;  // cached before their cost was recorded
  std::vector<double> slew_axis;  // library units, after extension
  std::vector<std::string> failures;
  std::vector<std::string> notes;
};

// Gear from the start, because trapezoidal integration crept forward in femtosecond steps for
// over 20 minutes in MAJx2 at SS 0.555 V without ever stopping, where Gear ends in 17 s.
constexpr const char* kFirstMethod = "gear";

struct EdgeResult {
  bool ok = false;
  double delay = 0, slew = 0, charge = 0;  // seconds, seconds, coulombs
  std::string problem;
};

// One transient: one slew and load on one sequence's output.
struct PointSpec {
  std::string tag;
  double slew = 0;  // seconds, the table index
  double load = 0;  // farads
  size_t sequence = 0;
  double window = 0;
  double max_step = 0;
  std::string method = kFirstMethod;
  bool charge = false;
  size_t edge_limit = 0;  // measure only the sequence's first edges, and stop there; 0 for all
  // Gate source values in volts, shifts[window][device], a row for each edge window of the
  // sequence; empty leaves every source at 0 V.
  std::vector<std::vector<double>> shifts{};
};

std::string point_tag(size_t slew_index, size_t load_index, size_t sequence);
long long time_point_limit(double stop, double max_step);  // of one transient, by count
std::string measure_name(const std::string& tag, size_t edge);  // m_<tag>_e<edge>
bool all_ok(const std::vector<EdgeResult>& results);

// Every delay and slew of the trial within share * max(2 ps, 5 %) of the base run.
bool steps_agree(const std::vector<EdgeResult>& base, const std::vector<EdgeResult>& trial, double share);

// The rule's step scaled by a point's response against the rule's point: from 1/step_scale_cap
// up to `cap` times, and never below smallest_step unless the rule's own step is.
double scaled_step(double rule_step, double response_ratio, double cap, const Limits& limits);

// The decks of one cell at one corner: its netlist, input sources, loads and measurements, run
// as one sequence of edges an output.
class ArcSession {
 public:
  struct Sequence {
    size_t output = 0;           // index into outputs()
    size_t first = 0, last = 0;  // edges
    std::map<std::string, std::string> waveforms;
  };

  ArcSession(const kit::Kit& kit, const kit::Cell& cell, const kit::Corner& corner, const kit::Header& header,
             const Settings& settings, const Limits& limits, CornerReport& report);

  double vdd() const { return corner_.vdd; }
  double ramp(double slew) const;  // full ramp of a 10 to 90 % slew, with the library's derate

  const std::vector<std::string>& outputs() const { return outputs_; }
  const std::vector<Edge>& edges() const { return edges_; }
  const std::vector<Sequence>& sequences() const { return sequences_; }
  const std::vector<kit::Device>& devices() const { return netlist_.devices; }
  const std::vector<double>& base_shifts() const { return base_shifts_; }  // volts, [device]
  const std::string& folder() const { return folder_; }
  // Groups timed from another output, which keep the cell out of the library.
  const std::vector<std::string>& unbuilt() const { return unbuilt_; }

  std::pair<size_t, size_t> measured(const PointSpec& spec) const;
  std::string transient(const PointSpec& spec) const;
  std::vector<EdgeResult> read(const PointSpec& spec, const Measurements& found) const;

  // Runs the specs, from the cache where the deck was run before. A single-output cell runs them
  // in one deck, every other cell in one deck an output, because the input waveforms of an
  // output are written into its deck.
  Measurements session(const std::string& name, const std::vector<PointSpec>& specs, bool leakage);

  std::string deck_path(const std::string& name) const { return folder_ + "/" + name + ".sp"; }

  // One output's deck and its cache key, as session() runs them.
  std::string output_deck(size_t output, const std::vector<PointSpec>& specs, bool leakage) const;
  std::string session_key(const std::string& deck) const;

 private:
  Measurements output_session(const std::string& name, size_t output, const std::vector<PointSpec>& specs,
                              bool leakage);
  std::string leakage_block() const;
  std::string shift_changes(const PointSpec& spec, size_t windows) const;
  const std::string& point_template() const;

  const kit::Kit& kit_;
  const kit::Cell& cell_;
  const kit::Corner& corner_;
  const kit::Header& header_;
  const Settings& settings_;
  const Limits& limits_;
  CornerReport& report_;
  Cache cache_;
  std::string folder_, model_file_;
  std::string netlist_file_;  // absolute, for the key; the deck names it relative to the run folder
  kit::CellNetlist netlist_;
  std::vector<double> base_shifts_;
  std::vector<std::string> outputs_;
  std::vector<Edge> edges_;
  std::vector<Sequence> sequences_;
  std::vector<std::string> unbuilt_;
  mutable std::string point_text_;
};

}  // namespace racorr::sim
