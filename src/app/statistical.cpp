#include "app/statistical.h"

#include <algorithm>
#include <cmath>

#include "app/statistical_steps.h"

namespace racorr::app {

sim::PointSpec sample_spec(const sim::PointSpec& base, const std::string& cell, const std::vector<kit::Device>& devices,
                      const std::vector<double>& device_sigmas, long long seed, const std::string& path, size_t sample,
                      size_t windows) {
  if (devices.size() != device_sigmas.size()) throw std::invalid_argument("a die needs one sigma a device");
  sim::PointSpec spec = base;
  spec.tag = base.tag + "r" + std::to_string(seed) + "s" + std::to_string(sample);
  spec.charge = false;
  std::vector<double> shifts;
  for (size_t k = 0; k < devices.size(); ++k)
    shifts.push_back(model::device_shift(seed, path, cell, devices[k].name, sample, device_sigmas[k]));
  spec.shifts.assign(windows, shifts);
  return spec;
}

void record_mean_check(ViewSummary& summary, double error, size_t samples) {
  summary.mean_check_least = summary.mean_check_least ? std::min(summary.mean_check_least, samples) : samples;
  summary.mean_check_most = std::max(summary.mean_check_most, samples);
  summary.mean_check_error = std::max(summary.mean_check_error, error);
}

void record_mean_playback(ViewSummary& summary, double error) {
  summary.mean_playback_error = std::max(summary.mean_playback_error, error);
}

size_t worst_index(const std::vector<double>& values) {
  if (values.empty()) throw std::invalid_argument("no value to pick the worst of");
  size_t worst = 0;
  for (size_t i = 0; i < values.size(); ++i) {
    if (std::isnan(values[i])) throw std::invalid_argument("value " + std::to_string(i) + " is not a number");
    if (values[i] > values[worst]) worst = i;
  }
  return worst;
}

double bound_share(double written, double run, double seconds_per_unit) {
  return std::abs(written - run) / std::max(0.05 * std::abs(run), 2e-12 / seconds_per_unit);
}

std::vector<std::string> model_attribute_names() {
  std::vector<std::string> names;
  for (const char* kind : {"cell_rise", "rise_transition", "cell_fall", "fall_transition"})
    for (const char* parameter : {"t0", "a", "mu", "sigma"})
      names.push_back(std::string("racorr_") + kind + "_" + parameter);
  return names;
}

// THE STATISTICAL VIEWS
StatisticalResult characterise_statistics(const GridRun& grid, const sim::DeviceSigma& sigma,
                                          const sim::Limits& limits, const MonteCarloSettings* monte_carlo) {
  using namespace statistical;
  Context context(grid, sigma, limits);
  StatisticalResult result;

  Lattice lattice = lattice_sensitivities(context);
  GridModels models = shifted_runs(context, lattice);
  ReferenceSweep sweep = reference_sweep(context, lattice, models);
  ViewTables views = early_late_tables(context, lattice, models);
  Playback playback = run_playback(context, lattice);
  PlaybackJudgement judgement = judge_playback(context, playback, views);

  MonteCarloRun monte_carlo_run;
  monte_carlo_run.summary.resize(context.tables.size());
  if (monte_carlo) {
    add_mean_tables(context, lattice, models, views);
    Surrogates surrogates = reference_surrogates(context, lattice, models, sweep);
    reference_monte_carlo(context, lattice, models, surrogates, *monte_carlo, views, monte_carlo_run);
    mean_checks(context, playback, *monte_carlo, views, monte_carlo_run);
    if (monte_carlo->pair) {
      pair_tails(context, lattice, models, sweep, *monte_carlo, views, monte_carlo_run);
      away_tails(context, playback, models, *monte_carlo, views, monte_carlo_run);
    }
    order_mean(context, views);
  }

  assemble_views(context, lattice, models, views, monte_carlo != nullptr, result);
  result.model_csv = model_file(context, lattice, models, sweep);
  result.playback_csv = playback.csv;
  result.samples_csv = monte_carlo_run.samples_csv;
  result.monte_carlo_csv = monte_carlo_run.monte_carlo_csv;
  result.histogram_csv = monte_carlo_run.histogram_csv;
  result.tail_csv = monte_carlo_run.tail_csv;
  result.tail_away_csv = monte_carlo_run.tail_away_csv;
  result.mean_check_csv = monte_carlo_run.mean_check_csv;
  result.mean_playback_csv = monte_carlo_run.mean_playback_csv;
  result.lattice_rows = lattice.rows;
  result.lattice_columns = lattice.columns;
  result.devices = context.device_count;
  result.device_sigma = context.device_sigma;
  result.transients = context.runner.transients();

  // SUMMARY
  const std::vector<GridEntry>& reference = models.at({lattice.reference_row, lattice.reference_column});
  for (size_t t = 0; t < context.tables.size(); ++t) {
    ViewSummary summary = monte_carlo_run.summary[t];
    const GridEntry& entry = reference[t];
    summary.arc = context.tables[t].name;
    summary.has_spread = entry.direction.spread();
    if (entry.model && entry.model->kind == model::ThreePoint::Kind::alpha) {
      summary.t0 = entry.model->fit.t0() / context.unit;
      summary.a = entry.model->fit.a() / context.unit;
      summary.mu = entry.model->fit.mu(context.vdd);
      summary.sigma = entry.model->sigma;
      summary.headroom = context.vdd - summary.mu - 3 * summary.sigma;
      summary.alpha = true;
    }
    summary.unit = entry.direction.unit;
    const model::Table& typical = context.typical(context.tables[t]);
    summary.reference_slew = typical.index_1[lattice.reference_row];
    summary.reference_load = typical.index_2[lattice.reference_column];
    summary.reference_value[0] = typical.values[lattice.reference_row][lattice.reference_column];
    summary.view_tables[0] = typical;
    for (int side : {kEarly, kLate}) {
      const auto& values = views.side[t][side].values;
      summary.reference_value[1 + side] = values.size() > lattice.reference_row
                                              ? values[lattice.reference_row][lattice.reference_column]
                                              : std::nan("");
      if (views.problem[t][side].empty()) summary.view_tables[1 + side] = views.side[t][side];
    }
    summary.quality = sweep.quality[t];
    for (const auto& [point, entries] : models) {
      ++summary.grid_points;
      if (entries[t].model && entries[t].model->outside()) ++summary.outside_model;
    }
    for (int side : {kEarly, kLate}) {
      summary.playback_error[side] = judgement.error[t][side];
      summary.playback_point[side] = judgement.point[t][side];
      summary.problem[side] = views.problem[t][side];
    }
    summary.angle = judgement.angle[t];
    summary.mean_problem = monte_carlo ? views.mean_problem[t] : "";
    result.summaries.push_back(summary);
  }
  result.complete = true;
  return result;
}

}  // namespace racorr::app
