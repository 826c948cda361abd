#include "app/char_files.h"

#include <filesystem>
#include <fstream>

#include "sim/deck.h"

namespace fs = std::filesystem;

namespace racorr::app {

void write_model_files(const std::string& folder, const std::string& cell, const StatisticalResult& statistics) {
  fs::create_directories(folder);
  std::ofstream(folder + "/" + cell + ".csv") << statistics.model_csv;
  std::ofstream(folder + "/" + cell + ".playback.csv") << statistics.playback_csv;
  if (!statistics.has_mean) return;
  std::ofstream(folder + "/" + cell + ".samples.csv") << statistics.samples_csv;
  std::ofstream(folder + "/" + cell + ".mc.csv") << statistics.monte_carlo_csv;
  std::ofstream(folder + "/" + cell + ".histogram.csv") << statistics.histogram_csv;
  std::ofstream(folder + "/" + cell + ".meancheck.csv") << statistics.mean_check_csv;
  std::ofstream(folder + "/" + cell + ".meanplayback.csv") << statistics.mean_playback_csv;
  if (!statistics.tail_csv.empty()) std::ofstream(folder + "/" + cell + ".tail.csv") << statistics.tail_csv;
  if (!statistics.tail_away_csv.empty())
    std::ofstream(folder + "/" + cell + ".tail_away.csv") << statistics.tail_away_csv;
}

std::string views_header() {
  return "flavour\tcell\tcorner\tarc\tspread\tt0\ta\tmu\tsigma\theadroom\tquality\toutside_model\tgrid_points\t"
         "playback_early\tplayback_late\tplayback_point_early\tplayback_point_late\tangle\tearly\tlate\t"
         "ngspice_seconds\tpeak_mb\tdevices\ttransients\tlattice\tsamples\tfailed\tplain_mean\tplain_sigma\tcv_mean\t"
         "cv_mean_error\tcv_sigma\tmodel_mean\tmodel_sigma\tlate_value\tpair_cv_mean\tpair_cv_sigma\ttail_upper\t"
         "tail_lower\ttail_late_error\ttail_early_error\ttail_effective\taway_upper\taway_lower\taway_late_error\t"
         "away_early_error\tmean_check\tmean_check_samples\t"
         "mean_playback\tmean\n";
}

void views_report(std::ostream& out, const std::string& flavour, const std::string& cell, const std::string& corner,
                  const TypicalResult& result) {
  const CornerReport& cost = result.report;
  const StatisticalResult& statistics = result.statistics;
  auto optional = [](bool has, double value) { return has ? sim::number(value) : std::string("none"); };
  auto text = [](const std::string& value) { return value.empty() ? std::string("none") : value; };
  for (const auto& item : statistics.summaries) {
    out << flavour << "\t" << cell << "\t" << corner << "\t" << item.arc << "\t"
        << (item.has_spread ? "yes" : "no") << "\t" << item.t0 << "\t" << item.a << "\t" << item.mu << "\t"
        << item.sigma << "\t" << item.headroom << "\t" << optional(item.quality >= 0, item.quality) << "\t"
        << item.outside_model << "\t" << item.grid_points << "\t" << item.playback_error[0] << "\t"
        << item.playback_error[1] << "\t" << text(item.playback_point[0]) << "\t" << text(item.playback_point[1])
        << "\t" << item.angle;
    for (int side : {0, 1}) out << "\t" << (item.problem[side].empty() ? "written" : "left out: " + item.problem[side]);
    out << "\t" << cost.seconds + cost.cached_seconds << "\t" << cost.peak_kilobytes / 1024.0 << "\t"
        << statistics.devices << "\t" << statistics.transients << "\t" << statistics.lattice_rows.size() << "x"
        << statistics.lattice_columns.size();
    if (!item.has_samples) {
      out << "\tnone\tnone\tnone\tnone\tnone\tnone\tnone\tnone\tnone\tnone\tnone\tnone";
    } else {
      out << "\t" << item.samples << "\t" << item.failed << "\t" << item.plain_mean << "\t" << item.plain_sigma << "\t"
          << item.cv_mean << "\t" << item.cv_mean_error << "\t" << optional(item.has_cv_sigma, item.cv_sigma) << "\t"
          << item.model_mean << "\t" << item.model_sigma << "\t" << optional(item.has_late, item.late) << "\t"
          << optional(item.has_pair, item.pair_cv_mean) << "\t" << optional(item.has_pair_cv_sigma, item.pair_cv_sigma);
    }
    out << "\t" << optional(item.has_tail, item.tail_upper) << "\t" << optional(item.has_tail, item.tail_lower) << "\t"
        << optional(item.has_tail, item.tail_error[1]) << "\t" << optional(item.has_tail, item.tail_error[0]) << "\t"
        << optional(item.has_tail, item.tail_effective) << "\t" << optional(item.has_away, item.away_point[1]) << "\t"
        << optional(item.has_away, item.away_point[0]) << "\t" << optional(item.has_away, item.away_error[1]) << "\t"
        << optional(item.has_away, item.away_error[0]);
    if (!item.has_samples)
      out << "\tnone\tnone\tnone";
    else
      out << "\t" << item.mean_check_error << "\t" << item.mean_check_least << "-" << item.mean_check_most << "\t"
          << item.mean_playback_error;
    out << "\t" << (!statistics.has_mean ? "not asked" : item.mean_problem.empty() ? "written" : "left out: " + item.mean_problem)
        << "\n";
  }
}

}  // namespace racorr::app
