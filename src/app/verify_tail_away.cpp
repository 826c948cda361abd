#include "app/verify_tail_away.h"

#include <algorithm>
#include <cmath>
#include <limits>
#include <tuple>
#include <utility>

#include "app/verify_tail_steps.h"
#include "model/lattice.h"

namespace racorr::app {

namespace {

using csv::format;

const char* kTailAwayHeader =
    "pin,related_pin,when,table,point,slew,load,seed,side,dies,failed,effective,quantile,cv_mean,sigma";
const char* kAwayPoint = "mid_last";

const model::Table* table_of(const LibraryView* library, const Arc& arc, const std::string& kind) {
  if (!library) return nullptr;
  const TimingTables* group = library->find(arc);
  if (!group) return nullptr;
  auto found = group->tables.find(kind);
  return found == group->tables.end() ? nullptr : &found->second;
}

// The entry at a grid point given in library units, none where the point is off the grid.
std::optional<double> grid_entry(const model::Table* table, double slew, double load) {
  if (!table) return std::nullopt;
  auto index = [](const std::vector<double>& axis, double value) -> std::optional<size_t> {
    for (size_t i = 0; i < axis.size(); ++i)
      if (same_value(axis[i], value)) return i;
    return std::nullopt;
  };
  auto row = index(table->index_1, slew), column = index(table->index_2, load);
  if (!row || !column) return std::nullopt;
  return table->values.at(*row).at(*column);
}

// The last row and column midway between lattice rows and columns, none on an axis too short for
// a lattice with a point between.
std::optional<std::pair<double, double>> mid_last(const model::Table& table) {
  if (table.index_1.size() < 3 || table.index_2.size() < 3) return std::nullopt;
  std::vector<size_t> rows = model::midway_indices(table.index_1.size());
  std::vector<size_t> columns = model::midway_indices(table.index_2.size());
  if (rows.empty() || columns.empty()) return std::nullopt;
  return std::make_pair(table.index_1[rows.back()], table.index_2[columns.back()]);
}

// The worse of the two means as a share of 0.15 sigma, with the figures that gave it
struct Judged {
  double share = -1, written = 0, sampled = 0, off = 0;
  bool library_mean = false;  // the mean library's entry, not cv_mean
};

Judged judge(bool upper, double entry, double quantile, double cv_mean, std::optional<double> mean_entry,
             double limit) {
  std::vector<std::pair<double, bool>> means = {{cv_mean, false}};
  if (mean_entry) means.push_back({*mean_entry, true});
  Judged worst;
  for (const auto& [mean, library] : means) {
    double written = upper ? entry - mean : mean - entry;
    double sampled = upper ? quantile - cv_mean : cv_mean - quantile;
    double off = std::abs(written - sampled);
    double share = limit_share(off, limit);
    if (share > worst.share) worst = {share, written, sampled, off, library};
  }
  return worst;
}

}  // namespace

std::string tail_away_path(const std::string& build, const std::string& flavour, const std::string& corner,
                           const std::string& cell) {
  return model_file_path(build, flavour, corner, cell + ".tail_away.csv");
}

TailAwayFile parse_tail_away(std::istream& input, const std::string& path, const std::string& cell) {
  return csv::parse_rows<TailAwayFile>(input, path, kTailAwayHeader, [&](csv::RowReader& reader, TailAwayRow& row) {
    csv::read_point_fields(reader, row, cell, {kAwayPoint}, "tail point");
    read_tail_fields(reader, row, 7);
    row.cv_mean = reader.optional_number(13);
    if (!csv::trim(reader.text(14)).empty()) row.sigma = reader.not_negative(14);
    if (reader.good()) check_dies(reader, row.dies, row.failed, row.effective);
    return std::make_tuple(row.arc, row.table, row.side);
  });
}

TailAwayFile read_tail_away(const std::string& path, const std::string& cell) {
  return csv::read_file<TailAwayFile>(path, cell, parse_tail_away);
}

CheckResult check_tail_away(const LibraryView& mean, const LibraryView* typical, const LibraryView* early,
                            const LibraryView* late, const std::map<std::string, MonteCarloFile>& runs,
                            const std::map<std::string, TailAwayFile>& tails) {
  CheckResult result;
  const TailCheck check{"tail away", std::string(" at ") + kAwayPoint, tail_sides(early, late), false};
  note_absent_views(check, mean, result);
  double least_effective = std::numeric_limits<double>::infinity();

  for (const auto& cell : mean.cells) {
    // The tail check names a cell without the pair.
    auto rows = tail_cell(check, mean, cell, runs, tails, result);
    if (!rows) continue;
    const TailAwayFile& file = *rows->file;

    for (const auto& [key, pair_row] : rows->pair) {
      const auto& [arc, kind] = key;
      std::string name = arc.label() + " " + kind;
      ++result.checked;
      const model::Table* typical_table = table_of(typical, arc, kind);
      const model::Table* mean_table = table_of(&mean, arc, kind);

      for (const auto& side : check.sides) {
        // A side is judged where its view holds the table, since char leaves a table out where its
        // tail is undecided or misses.
        if (!side.library) continue;
        const model::Table* table = table_of(side.library, arc, kind);
        if (!table) {
          note_left_out(check, side, name, result);
          continue;
        }
        const TailAwayRow* found_row = rows->side_row(check, mean, arc, kind, side, result);
        if (!found_row) continue;
        const TailAwayRow& row = *found_row;
        std::string where = tail_where(check, file.path, row.line, name, side);

        // POINT
        auto point = mid_last(*table);
        if (!point) {
          result.misses.push_back(where + "axes of " + std::to_string(table->index_1.size()) + " by " +
                                  std::to_string(table->index_2.size()) + " points in " + side.library->path +
                                  " have no " + kAwayPoint);
          continue;
        }
        if (!same_value(row.slew, point->first) || !same_value(row.load, point->second)) {
          result.misses.push_back(where + "slew " + format(row.slew) + ", load " + format(row.load) + " is not " +
                                  kAwayPoint + place(point->first, point->second) + " in " + side.library->path);
          continue;
        }
        double entry = *grid_entry(table, point->first, point->second);

        // DIES AND STATISTICS
        if (!dies_judged(row, where, result)) continue;
        if (!row.cv_mean || !row.sigma) {
          result.misses.push_back(where + "no " + (row.cv_mean ? "sigma" : "control-variate mean") +
                                  ", so the mean check at " + kAwayPoint + " has no statistics");
          continue;
        }
        if (row.effective) least_effective = std::min(least_effective, *row.effective);

        // NO SPREAD
        // Without a typical library the pair row's model sigma tells the spread, and the entry
        // stands for typical. The mean ordering check misses on the absent library.
        std::optional<double> typical_entry = grid_entry(typical_table, point->first, point->second);
        bool spread = pair_row->model_sigma != 0;
        if (typical_entry) {
          spread = false;
          for (const auto& other : check.sides) {
            auto held = grid_entry(table_of(other.library, arc, kind), point->first, point->second);
            if (held && *held != *typical_entry) spread = true;
          }
        }
        if (!spread) {
          double centre = typical_entry.value_or(entry);
          if (!same_value(*row.quantile, centre))
            result.misses.push_back(where + "no spread, and the quantile " + format(*row.quantile) +
                                    " differs from typical " + format(centre));
          continue;
        }

        // JUDGEMENT
        bool upper = side.view == std::string("late");
        double limit = 0.15 * *row.sigma;
        Judged judged = judge(upper, entry, *row.quantile, *row.cv_mean,
                              grid_entry(mean_table, point->first, point->second), limit);
        if (judged.share > result.worst) {
          result.worst = judged.share;
          result.worst_where = name + " (" + side.view + ")" + place(point->first, point->second);
        }
        if (judged.share > 1) {
          std::string mean_name = judged.library_mean ? "mean entry" : "control-variate mean";
          result.misses.push_back(where + (upper ? "late - " + mean_name : mean_name + " - early") + " " +
                                  format(judged.written) +
                                  (upper ? " and upper - control-variate mean " : " and control-variate mean - lower ") +
                                  format(judged.sampled) + " differ by " + format(judged.off, 4) +
                                  " against 0.15 sigma " + format(limit, 4));
        }
      }
    }
  }
  if (std::isfinite(least_effective)) result.summary = format(least_effective, 4);
  return result;
}

}  // namespace racorr::app
