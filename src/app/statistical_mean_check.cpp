#include <algorithm>
#include <sstream>

#include "app/statistical_steps.h"
#include "sim/deck.h"

namespace racorr::app::statistical {

namespace {

std::string where(const PlaybackPoint& point) {
  return point.name + " (" + sim::number(point.slew) + ", " + sim::number(point.load) + ")";
}

// The edge of each table at a play-back point and its own sensitivities there.
struct CheckTable {
  bool usable = false;
  std::string tag, problem;
  size_t edge = 0;
};

CheckTable check_table(const Context& context, const Playback& playback, size_t p, const ArcTable& table) {
  CheckTable item;
  item.tag = playback_tag(p, table.sequence);
  const std::vector<EdgeResult>& zero_run = playback.zero.at(item.tag);
  for (size_t e : table.members)
    if (!zero_run[e].ok && item.problem.empty()) item.problem = "the run with no shift failed: " + zero_run[e].problem;
  if (!item.problem.empty()) return item;
  item.edge = context.picked(table, zero_run);
  const EdgeSpread& spread = playback.spreads.at(item.tag)[table.slew][item.edge];
  item.problem = spread.problem;
  item.usable = spread.problem.empty();
  return item;
}

}  // namespace

// MEAN CHECK
// A pilot of samples on the check seed at each check point, then as many as the worst standard
// error asks for. The mean play-back then compares the written mean table at every play-back point
// with the typical run plus the mean addition of that point's own sensitivities, with no seed.
void mean_checks(Context& context, const Playback& playback, const MonteCarloSettings& settings, ViewTables& views,
                 MonteCarloRun& out) {
  auto number = [&](double seconds) { return liberty::format_value(seconds / context.unit); };
  std::vector<std::vector<std::string>> check_problem(context.tables.size());
  std::ostringstream mean_check_csv, mean_playback_csv;
  mean_check_csv << "pin,related_pin,when,table,point,slew,load,samples,failed,plain_mean,cv_mean,cv_mean_error\n";
  for (const std::string& point_name : kMeanCheckPointNames) {
    size_t p = std::find_if(playback.points.begin(), playback.points.end(),
                            [&](const PlaybackPoint& point) { return point.name == point_name; }) -
               playback.points.begin();
    if (p == playback.points.size()) throw std::logic_error("no play-back point " + point_name + " for the mean check");
    const PlaybackPoint& point = playback.points[p];
    std::vector<PointSpec> bases;
    for (const auto& base : playback.bases)
      for (size_t k = 0; k < context.sequences; ++k)
        if (base.tag == playback_tag(p, k)) bases.push_back(base);
    Runs results;
    std::vector<bool> sample_failed;
    size_t count = std::min(settings.check_pilot, settings.check_limit);
    run_samples(context, bases, settings.check_seed, 0, count, "mean_check_" + point_name, results, sample_failed);
    std::vector<CheckTable> check;
    for (const auto& table : context.tables) check.push_back(check_table(context, playback, p, table));
    auto statistics_of = [&](size_t t, size_t samples) {
      const CheckTable& item = check[t];
      const EdgeSpread& spread = playback.spreads.at(item.tag)[context.tables[t].slew][item.edge];
      return table_samples(context, item.tag, item.edge, context.tables[t].slew, spread, nullptr, 0, settings.check_seed,
                           samples, results, sample_failed);
    };

    // SIZING
    // The standard error of a heavy tail is itself noisy, so the count is sized again after each
    // round of samples until every table is within its target or the limit is reached.
    for (int round = 1; round <= settings.check_rounds; ++round) {
      std::vector<double> errors, targets;
      for (size_t t = 0; t < context.tables.size(); ++t) {
        if (!check[t].usable) continue;
        TableSamples samples = statistics_of(t, count);
        if (!samples.ok) continue;
        errors.push_back(samples.statistics.cv_mean_error);
        targets.push_back(std::max(0.05 * std::abs(samples.statistics.cv_mean), 2e-12) / 4);
      }
      size_t wanted = model::sized_count(errors, targets, count, settings.check_limit);
      if (wanted <= count) break;
      run_samples(context, bases, settings.check_seed, count, wanted,
                  "mean_check_" + point_name + "_round" + std::to_string(round), results, sample_failed);
      count = wanted;
    }

    // JUDGEMENT
    size_t bad = std::count(sample_failed.begin(), sample_failed.end(), true);
    auto& kept = out.check_statistics[point_name];
    kept.assign(context.tables.size(), std::nullopt);
    for (size_t t = 0; t < context.tables.size(); ++t) {
      const ArcTable& table = context.tables[t];
      if (!check[t].usable) {
        check_problem[t].push_back("the mean check at " + where(point) + " has no control variate: " + check[t].problem);
        continue;
      }
      TableSamples samples = statistics_of(t, count);
      if (!samples.ok) {
        check_problem[t].push_back("the mean check at " + where(point) + " has fewer than two good samples");
        continue;
      }
      const model::SampleStatistics& statistics = samples.statistics;
      if (model::failures_within_limit(bad, count)) {
        const EdgeSpread& spread = playback.spreads.at(check[t].tag)[table.slew][check[t].edge];
        kept[t] = model::sample_statistics(samples.values, samples.variates, samples.variates,
                                           quadratic_variance(spread, context.device_sigma));
      }
      mean_check_csv << context.arc_fields(table) << "," << point_name << "," << liberty::format_value(point.slew) << ","
                     << liberty::format_value(point.load) << "," << count << "," << bad << ","
                     << number(statistics.plain_mean) << "," << number(statistics.cv_mean) << ","
                     << number(statistics.cv_mean_error) << "\n";
      record_mean_check(out.summary[t], -1, count);
      double bound = std::max(0.05 * std::abs(statistics.cv_mean), 2e-12);
      if (!model::failures_within_limit(bad, count)) {
        check_problem[t].push_back(std::to_string(bad) + " of " + std::to_string(count) + " mean-check samples at " +
                                   where(point) + " failed, more than 1 in 200");
        continue;
      }
      if (statistics.cv_mean_error > bound / 4) {
        check_problem[t].push_back("the mean check at " + where(point) + " is undecided: its standard error is " +
                                   sim::number(statistics.cv_mean_error / bound) + " of the bound at " +
                                   std::to_string(count) + " samples");
        continue;
      }
      if (views.mean[t].values.empty()) continue;
      double written = views.mean[t].at(point.slew, point.load);
      double error = bound_share(written, statistics.cv_mean / context.unit, context.unit);
      record_mean_check(out.summary[t], error, count);
      if (error > 1)
        check_problem[t].push_back("mean check at " + where(point) + ": " + sim::number(written) + " against " +
                                   sim::number(statistics.cv_mean / context.unit) + " (" + sim::number(error) +
                                   " of the bound, " + std::to_string(count) + " samples)");
    }
  }

  // MEAN PLAY-BACK
  mean_playback_csv << "pin,related_pin,when,table,point,slew,load,typical,model_mean\n";
  for (size_t t = 0; t < context.tables.size(); ++t) {
    const ArcTable& table = context.tables[t];
    for (size_t p = 0; p < playback.points.size(); ++p) {
      const PlaybackPoint& point = playback.points[p];
      CheckTable item = check_table(context, playback, p, table);
      if (!item.usable) {
        check_problem[t].push_back("the mean play-back at " + where(point) + " has no sensitivities: " + item.problem);
        continue;
      }
      const EdgeSpread& spread = playback.spreads.at(item.tag)[table.slew][item.edge];
      double typical = value_of(playback.zero.at(item.tag)[item.edge], table.slew);
      double model_mean = typical + mean_addition(context, spread);
      mean_playback_csv << context.arc_fields(table) << "," << point.name << "," << liberty::format_value(point.slew)
                        << "," << liberty::format_value(point.load) << "," << number(typical) << ","
                        << number(model_mean) << "\n";
      if (views.mean[t].values.empty()) continue;
      double written = views.mean[t].at(point.slew, point.load);
      double error = bound_share(written, model_mean / context.unit, context.unit);
      record_mean_playback(out.summary[t], error);
      if (error > 1)
        check_problem[t].push_back("mean play-back at " + where(point) + ": " + sim::number(written) + " against " +
                                   sim::number(model_mean / context.unit) + " (" + sim::number(error) +
                                   " of the bound)");
    }
  }
  for (size_t t = 0; t < context.tables.size(); ++t)
    if (views.mean_problem[t].empty() && !check_problem[t].empty()) views.mean_problem[t] = check_problem[t].front();
  out.mean_check_csv = mean_check_csv.str();
  out.mean_playback_csv = mean_playback_csv.str();
}

}  // namespace racorr::app::statistical
