#include <algorithm>
#include <cmath>
#include <sstream>

#include "app/statistical_steps.h"
#include "sim/deck.h"

namespace racorr::app::statistical {

namespace {

const char* const kAwayPoint = "mid_last";
const std::vector<double> kAwaySteps = {-4, -2, -1, 1, 2, 4, 5};

}  // namespace

// TAILS AWAY FROM THE REFERENCE POINT
// The check seed's dies at mid_last, a grid point midway between lattice points in both axes, each
// side centred on the point's own turned direction where its own turn is not 0. The control variate
// is the point's own sweep along its own direction, and the mean and sigma are the control-variate
// figures of the mean check's samples there.
void away_tails(Context& context, const Playback& playback, const GridModels& models,
                const MonteCarloSettings& settings, ViewTables& views, MonteCarloRun& out) {
  size_t p = std::find_if(playback.points.begin(), playback.points.end(),
                          [](const PlaybackPoint& point) { return point.name == kAwayPoint; }) -
             playback.points.begin();
  if (p == playback.points.size()) throw std::logic_error(std::string("no play-back point ") + kAwayPoint);
  const PlaybackPoint& point = playback.points[p];
  const GridPoint grid_point{size_t(point.row), size_t(point.column)};
  std::vector<PointSpec> bases;
  for (size_t k = 0; k < context.sequences; ++k)
    bases.push_back(*std::find_if(playback.bases.begin(), playback.bases.end(),
                                  [&](const PointSpec& base) { return base.tag == playback_tag(p, k); }));

  // OWN SWEEP
  std::vector<PointSpec> specs;
  for (const auto& base : bases) add_directed_specs(context, base, playback.own.at(base.tag), kAwaySteps, specs);
  Runs swept = context.runner("sweep_away", specs, context.failed);

  auto centre_of = [&](int side, size_t sequence, bool slew, size_t edge) {
    const std::string& tag = bases[sequence].tag;
    const EdgeTurn& turn = playback.turns.at(tag)[slew][edge];
    return turn.problem.empty() && turn.turn[side] != 0 ? turn.unit[side] : playback.own.at(tag)[slew][edge].unit;
  };
  TailDies tails = run_tail_dies(context, bases, centre_of, settings.check_seed, "tail_away");

  // CHECK
  std::ostringstream csv;
  csv << "pin,related_pin,when,table,point,slew,load,seed,side,dies,failed,effective,quantile,cv_mean,sigma\n";
  const auto& statistics = out.check_statistics.at(kAwayPoint);
  const std::vector<GridEntry>& entries = models.at(grid_point);
  for (size_t t = 0; t < context.tables.size(); ++t) {
    const ArcTable& table = context.tables[t];
    const GridEntry& entry = entries[t];
    ViewSummary& summary = out.summary[t];
    const PlaybackValue& value = playback.values[t][p];
    std::string undecided;
    if (!value.ok) undecided = "the play-back at " + point.name + " failed" + value.problem;
    if (undecided.empty() && value.edge != entry.edge) undecided = "the play-back picked another edge than the grid";
    if (undecided.empty() && !statistics[t]) undecided = "the mean check at " + point.name + " has no statistics";
    SideQuantile sides[2];
    double cv_mean = 0, sigma = 0;
    bool ran = undecided.empty();
    if (ran) {
      const std::string tag = bases[table.sequence].tag, prefix = tag + (table.slew ? "t" : "d");
      const Direction& own = playback.own.at(tag)[table.slew][entry.edge];
      std::vector<double> unit = own.unit;
      unit.resize(context.device_count, 0.0);
      // Own nodes in T', the play-back's runs at -3, 0 and +3 among them.
      double offset = entry.scale - entry.value;
      std::map<double, double> nodes;
      nodes[-3] = value_of(playback.along.at(prefix + "n3")[entry.edge], table.slew) + offset;
      nodes[0] = value_of(playback.zero.at(tag)[entry.edge], table.slew) + offset;
      nodes[3] = value_of(playback.along.at(prefix + "p3")[entry.edge], table.slew) + offset;
      for (double s : kAwaySteps) {
        const EdgeResult& run = swept.at(prefix + step_tag(s))[entry.edge];
        if (run.ok) nodes[s] = value_of(run, table.slew) + offset;
      }
      const EdgeTurn& turn = playback.turns.at(tag)[table.slew][entry.edge];
      cv_mean = statistics[t]->cv_mean / context.unit;
      sigma = (statistics[t]->has_cv_sigma ? statistics[t]->cv_sigma : statistics[t]->plain_sigma) / context.unit;
      for (int s = 0; s < 2; ++s) {
        GridEntry own_entry = entry;
        own_entry.direction = own;
        sides[s] = side_quantile(context, tails, s, table, own_entry, unit, trusted_across(turn, s, unit), nodes);
        if (undecided.empty()) undecided = sides[s].undecided;
      }
    }
    for (int s = 0; s < 2; ++s) {
      bool decided = ran && sides[s].undecided.empty();
      csv << context.arc_fields(table) << "," << point.name << "," << liberty::format_value(point.slew) << ","
          << liberty::format_value(point.load) << "," << tails.seed << "," << (s ? "upper" : "lower") << ","
          << kTailDies << "," << sides[s].failed << ","
          << (decided ? liberty::format_value(sides[s].effective) : "") << ","
          << (decided ? liberty::format_value(sides[s].quantile) : "") << ","
          << (ran ? liberty::format_value(cv_mean) : "") << "," << (ran ? liberty::format_value(sigma) : "") << "\n";
    }
    if (undecided.empty() && entry.direction.spread() && !(sigma > 0)) undecided = "the check seed has no sigma";
    if (!undecided.empty()) {
      for (int side : {kEarly, kLate})
        if (views.problem[t][side].empty())
          views.problem[t][side] = "tail at " + point.name + " undecided: " + undecided;
      continue;
    }

    double typical = entry.value / context.unit;
    std::optional<double> mean_entry;
    if (!views.mean[t].values.empty() && views.mean_problem[t].empty())
      mean_entry = views.mean[t].values[grid_point.first][grid_point.second];
    summary.has_away = true;
    for (int side : {kEarly, kLate}) {
      double written = typical + entry.addition[side] / context.unit;
      TailJudgement judged = judge_tail(written, typical, mean_entry, cv_mean, cv_mean, sides[side].quantile, sigma,
                                        entry.direction.spread(), side);
      summary.away_error[side] = judged.share;
      summary.away_point[side] = sides[side].quantile;
      if (judged.share > 1 && views.problem[t][side].empty())
        views.problem[t][side] = "tail at " + point.name + " (" + sim::number(point.slew) + ", " +
                                 sim::number(point.load) + "): " + judged.text + " of the check seed (" +
                                 sim::number(judged.share) + " of 15 % of sigma " + sim::number(sigma) + ")";
    }
  }
  out.tail_away_csv = csv.str();
}

}  // namespace racorr::app::statistical
