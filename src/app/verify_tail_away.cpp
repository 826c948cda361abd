#include "app/verify_tail_away.h"

#include <algorithm>
#include <cmath>
#include <limits>
#include <tuple>
#include <utility>

#include "model/lattice.h"

namespace racorr::app {

namespace {

using csv::format;

const char* kTailAwayHeader =
    "pin,related_pin,when,table,point,slew,load,seed,side,dies,failed,effective,quantile,cv_mean,sigma";
const char* kAwayPoint = "mid_last";

struct Side {
  const char* name;  // upper or lower
  const char* view;  // late or early
  const LibraryView* library;
};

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
    double share = off == 0 ? 0 : limit > 0 ? off / limit : std::numeric_limits<double>::infinity();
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
    row.side = reader.text(8);
    auto key = std::make_tuple(row.arc, row.table, row.side);
    if (row.side != "upper" && row.side != "lower") reader.problem("side '" + row.side + "' is neither upper nor lower");
    row.seed = static_cast<long long>(reader.count(7));
    row.dies = reader.count(9);
    row.failed = reader.count(10);
    if (!csv::trim(reader.text(11)).empty()) row.effective = reader.not_negative(11);
    row.quantile = reader.optional_number(12);
    row.cv_mean = reader.optional_number(13);
    if (!csv::trim(reader.text(14)).empty()) row.sigma = reader.not_negative(14);
    if (!reader.good()) return key;
    if (row.dies == 0) reader.problem("dies is 0");
    if (row.failed > row.dies)
      reader.problem("failed " + std::to_string(row.failed) + " is more than dies " + std::to_string(row.dies));
    double dies = static_cast<double>(row.dies);
    if (row.effective && *row.effective > dies + print_precision(dies))
      reader.problem("effective " + format(*row.effective) + " is more than dies " + std::to_string(row.dies));
    return key;
  });
}

TailAwayFile read_tail_away(const std::string& path, const std::string& cell) {
  return csv::read_file<TailAwayFile>(path, cell, parse_tail_away);
}

CheckResult check_tail_away(const LibraryView& mean, const LibraryView* typical, const LibraryView* early,
                            const LibraryView* late, const std::map<std::string, MonteCarloFile>& runs,
                            const std::map<std::string, TailAwayFile>& tails) {
  CheckResult result;
  std::string head = "verify: miss: tail away: ";
  const std::vector<Side> sides = {{"upper", "late", late}, {"lower", "early", early}};
  for (const auto& side : sides)
    if (!side.library)
      result.notes.push_back("verify: note: " + mean.path + ": no " + side.view + " library read from " +
                             view_path(mean.path, side.view) + ", so the " + side.name + " tails at " + kAwayPoint +
                             " are not judged");
  double least_effective = std::numeric_limits<double>::infinity();

  for (const auto& cell : mean.cells) {
    // The seed pair check names a missing or garbled mc file, and the tail check a cell without
    // the pair.
    auto run = runs.find(cell);
    if (run == runs.end() || !run->second.found) continue;
    const MonteCarloFile& runs_file = run->second;
    std::map<std::pair<Arc, std::string>, const MonteCarloRow*> pair;
    for (const auto& row : runs_file.rows)
      if (row.role == "pair") pair[{row.arc, row.table}] = &row;

    auto tail = tails.find(cell);
    bool found = tail != tails.end() && tail->second.found;
    if (pair.empty()) {
      if (found)
        result.notes.push_back("verify: note: " + tail->second.path + ": " + runs_file.path +
                               " holds no pair row, so the tail away file is not read");
      continue;
    }
    if (!found) {
      result.misses.push_back(head + mean.path + ": cell " + cell + " has pair rows in " + runs_file.path +
                              " and no tail away file" + (tail == tails.end() ? std::string() : " " + tail->second.path));
      continue;
    }
    const TailAwayFile& file = tail->second;
    for (const auto& problem : file.problems) result.misses.push_back(head + problem);

    std::map<std::tuple<Arc, std::string, std::string>, const TailAwayRow*> rows;
    for (const auto& row : file.rows) {
      rows[{row.arc, row.table, row.side}] = &row;
      if (!pair.count({row.arc, row.table}))
        result.misses.push_back(head + file.path + ":" + std::to_string(row.line) + ": " + row.arc.label() + " " +
                                row.table + ": no pair row in " + runs_file.path);
    }

    for (const auto& [key, pair_row] : pair) {
      const auto& [arc, kind] = key;
      std::string name = arc.label() + " " + kind;
      ++result.checked;
      const model::Table* typical_table = table_of(typical, arc, kind);
      const model::Table* mean_table = table_of(&mean, arc, kind);

      for (const auto& side : sides) {
        // A side is judged where its view holds the table, since char leaves a table out where its
        // tail is undecided or misses.
        if (!side.library) continue;
        const model::Table* table = table_of(side.library, arc, kind);
        if (!table) {
          result.notes.push_back("verify: note: " + side.library->path + ": " + name + " is left out, so its " +
                                 side.name + " tail at " + kAwayPoint + " is not judged");
          continue;
        }
        auto found_row = rows.find({arc, kind, side.name});
        if (found_row == rows.end()) {
          result.misses.push_back(head + mean.path + ": " + name + ": no " + side.name + " row in " + file.path);
          continue;
        }
        const TailAwayRow& row = *found_row->second;
        std::string where = head + file.path + ":" + std::to_string(row.line) + ": " + name + " " + side.name + ": ";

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
        if (row.failed > 0) {
          result.misses.push_back(where + std::to_string(row.failed) + " of " + std::to_string(row.dies) +
                                  " dies failed");
          continue;
        }
        if (!row.quantile) {
          result.misses.push_back(where + "no quantile, so the weight of the dies does not reach the tail");
          continue;
        }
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
          for (const auto& other : sides) {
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
