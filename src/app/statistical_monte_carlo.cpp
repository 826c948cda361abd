#include <algorithm>
#include <sstream>

#include "app/statistical_steps.h"
#include "sim/deck.h"

namespace racorr::app::statistical {

// SAMPLES

std::vector<double> die(const Context& context, long long seed, size_t sample) {
  std::vector<double> shifts;
  const auto& devices = context.run.devices();
  for (size_t k = 0; k < context.device_count; ++k)
    shifts.push_back(
        model::device_shift(seed, "X0", context.grid.cell.name, devices[k].name, sample, context.device_sigma[k]));
  return shifts;
}

// Sample i of a point is failed where any of its transients failed after the ladder.
double quadratic_variance(const EdgeSpread& spread, const std::vector<double>& device_sigma) {
  if (spread.first.size() != device_sigma.size() || spread.second.size() != device_sigma.size())
    throw std::invalid_argument("the variance of the quadratic variate needs B_k and D_k of every device");
  double variance = 0;
  for (size_t k = 0; k < device_sigma.size(); ++k) {
    double square = device_sigma[k] * device_sigma[k];
    variance += spread.first[k] * spread.first[k] * square + spread.second[k] * spread.second[k] * square * square / 2;
  }
  return variance;
}

void run_samples(Context& context, const std::vector<PointSpec>& bases, long long seed, size_t first, size_t last,
                 const std::string& name, Runs& results, std::vector<bool>& sample_failed) {
  std::vector<PointSpec> specs;
  std::map<std::string, size_t> sample_of;
  for (size_t i = first; i < last; ++i)
    for (const auto& base : bases) {
      specs.push_back(sample_spec(base, context.grid.cell.name, context.run.devices(), context.device_sigma, seed, "X0",
                                  i, context.windows(base.sequence)));
      sample_of[specs.back().tag] = i;
    }
  Runs found = context.runner(name, specs, context.failed);
  sample_failed.resize(last, false);
  for (const auto& spec : specs) {
    results[spec.tag] = found.at(spec.tag);
    if (context.failed.count(spec.tag)) sample_failed[sample_of.at(spec.tag)] = true;
  }
}

// The statistics of one table over the good samples of a point, with the edge and spread of that
// point; a null surrogate gives no cell sigma.
TableSamples table_samples(const Context& context, const std::string& base_tag, size_t edge, bool slew,
                           const EdgeSpread& spread, const model::Surrogate* surrogate, double surrogate_variance,
                           long long seed, size_t count, const Runs& results, const std::vector<bool>& sample_failed) {
  TableSamples samples;
  for (size_t i = 0; i < count; ++i) {
    if (sample_failed[i]) continue;
    std::vector<double> shifts = die(context, seed, i), standard(context.device_count);
    double x = 0;
    for (size_t k = 0; k < context.device_count; ++k) {
      x += spread.shift.weights.empty() ? 0 : spread.shift.weights[k] * shifts[k];
      standard[k] = shifts[k] / context.device_sigma[k];
    }
    const EdgeResult& result = results.at(base_tag + "r" + std::to_string(seed) + "s" + std::to_string(i))[edge];
    samples.values.push_back(value_of(result, slew));
    samples.shifts.push_back(x);
    samples.variates.push_back(model::quadratic_variate(spread.first, spread.second, context.device_sigma, shifts));
    samples.responses.push_back(surrogate ? surrogate->at(standard) : 0);
  }
  if (samples.values.size() < 2) return samples;
  samples.statistics =
      model::sample_statistics(samples.values, samples.variates, samples.responses, surrogate ? surrogate_variance : 0);
  samples.ok = true;
  return samples;
}

// REFERENCE AND PAIR SEEDS
void reference_monte_carlo(Context& context, const Lattice& lattice, const GridModels& models,
                           const Surrogates& surrogates, const MonteCarloSettings& settings, ViewTables& views,
                           MonteCarloRun& out) {
  const GridRun& grid = context.grid;
  const size_t row = lattice.reference_row, column = lattice.reference_column;
  std::vector<PointSpec> bases;
  for (size_t k = 0; k < context.sequences; ++k) bases.push_back(grid.used.at(sim::point_tag(row, column, k)));
  const std::vector<GridEntry>& reference = models.at({row, column});
  auto number = [&](double seconds) { return liberty::format_value(seconds / context.unit); };

  std::ostringstream samples_csv, monte_carlo_csv, histogram_csv;
  samples_csv << "role,seed,sample,pin,related_pin,when,table,value,shift,variate,response\n";
  monte_carlo_csv << "role,seed,pin,related_pin,when,table,samples,failed,typical,plain_mean,plain_sigma,cv_mean,"
                     "cv_mean_error,cv_sigma,model_mean,model_sigma,late\n";
  histogram_csv << "role,seed,pin,related_pin,when,table,bin,low,high,count\n";
  std::vector<std::pair<std::string, long long>> roles = {{"reference", settings.seed}};
  if (settings.pair) roles.push_back({"pair", settings.pair_seed});
  for (const auto& [role, seed] : roles) {
    Runs results;
    std::vector<bool> sample_failed;
    run_samples(context, bases, seed, 0, settings.samples, "monte_carlo_" + role, results, sample_failed);
    size_t bad = std::count(sample_failed.begin(), sample_failed.end(), true);
    for (size_t t = 0; t < context.tables.size(); ++t) {
      const ArcTable& table = context.tables[t];
      const GridEntry& entry = reference[t];
      std::string base_tag = sim::point_tag(row, column, table.sequence);
      const EdgeSpread& spread = lattice.spreads.at(base_tag)[table.slew][entry.edge];
      if (!spread.problem.empty()) continue;
      const model::Surrogate* surrogate = surrogates.of[t] ? &*surrogates.of[t] : nullptr;
      TableSamples samples = table_samples(context, base_tag, entry.edge, table.slew, spread, surrogate,
                                           surrogates.variance[t], seed, settings.samples, results, sample_failed);
      if (!samples.ok) continue;
      const model::SampleStatistics& statistics = samples.statistics;
      bool no_spread = !spread.shift.has_spread();
      bool has_cv_sigma = statistics.has_cv_sigma && (no_spread || surrogate);
      bool has_late = no_spread || (entry.model && entry.problem[kLate].empty());
      double late = entry.value + entry.addition[kLate];
      double model_mean = entry.value + mean_addition(context, spread);
      ViewSummary& summary = out.summary[t];
      if (role == "reference") {
        summary.has_samples = true;
        summary.samples = settings.samples;
        summary.failed = bad;
        summary.plain_mean = statistics.plain_mean / context.unit;
        summary.plain_sigma = statistics.plain_sigma / context.unit;
        summary.cv_mean = statistics.cv_mean / context.unit;
        summary.cv_mean_error = statistics.cv_mean_error / context.unit;
        summary.has_cv_sigma = has_cv_sigma;
        summary.cv_sigma = has_cv_sigma ? statistics.cv_sigma / context.unit : 0;
        summary.model_mean = model_mean / context.unit;
        summary.model_sigma = spread.shift.spread / context.unit;
        summary.has_late = has_late;
        summary.late = late / context.unit;
      } else {
        summary.has_pair = true;
        summary.pair_cv_mean = statistics.cv_mean / context.unit;
        summary.has_pair_cv_sigma = has_cv_sigma;
        summary.pair_cv_sigma = has_cv_sigma ? statistics.cv_sigma / context.unit : 0;
      }

      // FILES
      std::string head = role + "," + std::to_string(seed) + ",";
      std::string arc = context.arc_fields(table);
      monte_carlo_csv << head << arc << "," << settings.samples << "," << bad << "," << number(entry.value) << ","
                      << number(statistics.plain_mean) << "," << number(statistics.plain_sigma) << ","
                      << number(statistics.cv_mean) << "," << number(statistics.cv_mean_error) << ","
                      << (has_cv_sigma ? number(statistics.cv_sigma) : "") << "," << number(model_mean) << ","
                      << number(spread.shift.spread) << "," << (has_late ? number(late) : "") << "\n";
      size_t n = 0;
      for (size_t i = 0; i < settings.samples; ++i) {
        if (sample_failed[i]) continue;
        samples_csv << head << i << "," << arc << "," << number(samples.values[n]) << ","
                    << liberty::format_value(samples.shifts[n]) << "," << number(samples.variates[n]) << ","
                    << number(samples.responses[n]) << "\n";
        ++n;
      }
      model::Histogram bins = model::histogram(samples.values, surrogates.histogram_edges[t]);
      histogram_csv << head << arc << ",below,," << number(bins.edges.front()) << "," << bins.below << "\n";
      for (size_t b = 0; b < bins.counts.size(); ++b)
        histogram_csv << head << arc << "," << b << "," << number(bins.edges[b]) << "," << number(bins.edges[b + 1])
                      << "," << bins.counts[b] << "\n";
      histogram_csv << head << arc << ",above," << number(bins.edges.back()) << ",," << bins.above << "\n";
    }
    if (role == "reference" && !model::failures_within_limit(bad, settings.samples))
      for (size_t t = 0; t < context.tables.size(); ++t)
        if (views.mean_problem[t].empty())
          views.mean_problem[t] = std::to_string(bad) + " of " + std::to_string(settings.samples) +
                                  " samples at the reference point failed, more than 1 in 200" +
                                  context.runner.problem(bases.front().tag + "r" + std::to_string(seed) + "s0");
  }
  out.samples_csv = samples_csv.str();
  out.monte_carlo_csv = monte_carlo_csv.str();
  out.histogram_csv = histogram_csv.str();
}

}  // namespace racorr::app::statistical
