#include "app/verify_checks.h"

#include <algorithm>
#include <cmath>
#include <set>
#include <tuple>

#include "app/statistical.h"
#include "app/verify_views.h"
#include "model/monte_carlo.h"

namespace racorr::app {

namespace {

using csv::format;
using csv::join;

std::string spread_of(const TimingTables* group, const std::string& kind) {
  if (!group) return "-";
  auto sigma = group->attributes.find(fit_attribute(kind, "sigma"));
  return sigma == group->attributes.end() ? "no sigma written" : format(sigma->second, 10);
}

bool no_spread(const TimingTables* group, const std::string& kind) {
  if (!group) return false;
  auto sigma = group->attributes.find(fit_attribute(kind, "sigma"));
  return sigma != group->attributes.end() && sigma->second == 0;
}

std::string samples_range(const CheckResult& result) {
  if (result.checked == 0) return "no rows";
  return "samples " + std::to_string(result.least_samples) + " to " + std::to_string(result.largest_samples);
}

}  // namespace

// MEAN ORDERING

CheckResult check_mean_ordering(const LibraryView* typical, const LibraryView& mean, const LibraryView* early,
                                const LibraryView* late, const std::string& expected_typical_path) {
  CheckResult result;
  std::string head = "verify: miss: mean ordering: " + mean.path + ": ";
  if (no_typical(typical, head, expected_typical_path, result)) return result;
  compare_units(*typical, mean, head, result);

  // BOUNDS
  // A bound in another time unit would compare numbers of different sizes, so it is not used.
  std::map<std::string, const LibraryView*> bounds = {{"early", early}, {"late", late}};
  for (auto& [view, bound] : bounds) {
    if (!bound) {
      result.notes.push_back("verify: note: " + mean.path + ": no " + view + " library read from " +
                             view_path(mean.path, view) + ", so the mean entries are not bounded " +
                             (view == "early" ? "below" : "above"));
    } else if (bound->picoseconds != mean.picoseconds) {
      result.misses.push_back(head + "time unit differs from the " + view + " library's");
      bound = nullptr;
    }
  }

  for (const auto& cell : mean.cells)
    if (!typical->has_cell(cell)) result.misses.push_back(head + "cell " + cell + " is not in the typical library");

  // ENTRIES
  for (const auto& [arc, group] : mean.groups) {
    const TimingTables* base = typical_group(*typical, arc, head, result);
    if (!base) continue;
    std::vector<std::string> attributes;
    for (const auto& [name, number] : group.attributes) attributes.push_back(name);
    if (!attributes.empty())
      result.misses.push_back(head + arc.label() + ": holds " + join(attributes, ", ") +
                              ", which belong to the early and late views");

    const TimingTables* lower = bounds["early"] ? bounds["early"]->find(arc) : nullptr;
    const TimingTables* upper = bounds["late"] ? bounds["late"]->find(arc) : nullptr;
    for (const auto& kind : kTableKinds) {
      const model::Table* mine = typical_tables(group, *base, kind, head + arc.label() + " " + kind, result).first;
      if (!mine) continue;
      const model::Table& table = *mine;

      auto bound_table = [&](const TimingTables* holder, const std::string& view) -> const model::Table* {
        if (!holder) return nullptr;
        auto found = holder->tables.find(kind);
        if (found == holder->tables.end()) return nullptr;
        if (!same_axes(found->second, table)) {
          result.misses.push_back(head + arc.label() + " " + kind + ": axes differ from the " + view + " library's");
          return nullptr;
        }
        return &found->second;
      };
      const model::Table* below = bound_table(lower, "early");
      const model::Table* above = bound_table(upper, "late");
      if (!below && !above) continue;
      bool flat_below = no_spread(lower, kind), flat_above = no_spread(upper, kind);

      for (size_t i = 0; i < table.index_1.size(); ++i) {
        for (size_t j = 0; j < table.index_2.size(); ++j) {
          ++result.checked;
          double value = table.values[i][j];
          bool good_below = !below || value > below->values[i][j] || (flat_below && value == below->values[i][j]);
          bool good_above = !above || value < above->values[i][j] || (flat_above && value == above->values[i][j]);
          if (good_below && good_above) continue;
          result.misses.push_back(head + arc.label() + " " + entry(kind, i, j) + ": early " +
                                  (below ? format(below->values[i][j]) : "-") + ", mean " + format(value) + ", late " +
                                  (above ? format(above->values[i][j]) : "-") + " (early sigma " +
                                  spread_of(lower, kind) + ", late sigma " + spread_of(upper, kind) + ")");
        }
      }
    }
  }
  return result;
}

// MEAN FILES

// The mean table that a row reads. A row of a group that the mean library leaves out is a note,
// once a group, where the typical library holds it, and a miss otherwise, as is an absent table.
template <typename Row>
const model::Table* mean_table_of(const Row& row, const LibraryView& mean, const LibraryView* typical,
                                  const std::string& path, const std::string& head, const std::string& rows,
                                  std::set<Arc>& left_out, CheckResult& result) {
  std::string where = head + path + ":" + std::to_string(row.line) + ": ";
  const TimingTables* group = mean.find(row.arc);
  if (!group) {
    if (typical && typical->find(row.arc)) {
      if (left_out.insert(row.arc).second)
        result.notes.push_back("verify: note: " + path + ": " + row.arc.label() + " is left out of " + mean.path +
                               ", so its " + rows + " are not judged there");
    } else {
      result.misses.push_back(where + row.arc.label() + " is not a timing group of " + mean.path);
    }
    return nullptr;
  }
  auto table = group->tables.find(row.table);
  if (table == group->tables.end()) {
    result.misses.push_back(where + row.arc.label() + " holds no " + row.table + " in " + mean.path);
    return nullptr;
  }
  return &table->second;
}

// Hands judge(row, written, name) every row of a cell's file that reads a table of the mean
// library, with the written entry there, and keeps the worst error it gives. Every table then
// needs a row at each of its play-back points that points names.
template <typename File, typename Judge>
void check_mean_rows(const LibraryView& mean, const std::map<std::string, File>& files, const LibraryView* typical,
                     const std::string& head, const std::string& what, const std::string& rows,
                     const std::vector<std::string>& points, CheckResult& result, Judge judge) {
  for (const auto& cell : mean.cells) {
    const File* file = cell_file(files, cell, mean.path, head, what, result);
    if (!file) continue;

    std::set<PointKey> seen;
    std::set<Arc> left_out;
    for (const auto& row : file->rows) {
      const model::Table* table = mean_table_of(row, mean, typical, file->path, head, rows, left_out, result);
      if (!table) continue;
      seen.insert({row.arc, row.table, row.point});

      // JUDGEMENT
      ++result.checked;
      std::string name = row.arc.label() + " " + row.table + " " + row.point;
      double error = judge(row, table->at(row.slew, row.load), name);
      if (error > result.worst) {
        result.worst = error;
        result.worst_where = name;
      }
    }

    require_points(mean, cell, seen, points, head, file->path, result);
  }
}

// MEAN PLAY-BACK

CheckResult check_mean_playback(const LibraryView& mean, const std::map<std::string, MeanPlaybackFile>& files,
                                const LibraryView* typical) {
  CheckResult result;
  std::string head = "verify: miss: mean play-back: ";
  auto judge = [&](const MeanPlaybackRow& row, double written, const std::string& name) {
    double error = playback_error(written, row.model_mean, mean.picoseconds);
    if (error > 1)
      result.misses.push_back(head + mean.path + ": " + name + place(row.slew, row.load) + ": written " +
                              format(written) + ", model mean " + format(row.model_mean) + ", error " +
                              format(error, 4) + " of the bound");
    return error;
  };
  check_mean_rows(mean, files, typical, head, "mean play-back file", "mean play-back rows", kPlaybackPointNames, result,
                  judge);
  return result;
}

// MEAN CHECK POINTS

CheckResult check_mean_points(const LibraryView& mean, const std::map<std::string, MeanCheckFile>& files,
                              const LibraryView* typical) {
  CheckResult result;
  std::string head = "verify: miss: mean check: ";
  auto judge = [&](const MeanCheckRow& row, double written, const std::string& name) {
    if (result.checked == 1 || row.samples < result.least_samples) result.least_samples = row.samples;
    if (row.samples > result.largest_samples) result.largest_samples = row.samples;
    double error = playback_error(written, row.cv_mean, mean.picoseconds);
    double bound = std::max(0.05 * std::abs(row.cv_mean), 2.0 / mean.picoseconds);
    std::string where = head + mean.path + ": " + name + place(row.slew, row.load) + ": ";
    if (error > 1)
      result.misses.push_back(where + "written " + format(written) + ", control-variate mean " + format(row.cv_mean) +
                              ", error " + format(error, 4) + " of the bound");
    if (row.samples < kMeanCheckPilot || row.samples > kMeanCheckLimit)
      result.misses.push_back(where + std::to_string(row.samples) + " samples, outside the " +
                              std::to_string(kMeanCheckPilot) + " to " + std::to_string(kMeanCheckLimit) +
                              " of a mean check point");
    if (row.cv_mean_error > bound / 4)
      result.misses.push_back(where + "undecided, standard error " + format(row.cv_mean_error, 4) +
                              " above a quarter of the bound " + format(bound / 4, 4) + " after " +
                              std::to_string(row.samples) + " samples");
    return error;
  };
  check_mean_rows(mean, files, typical, head, "mean check file", "mean check rows", kMeanCheckPointNames, result, judge);
  result.summary = samples_range(result);
  return result;
}

// FAILED SAMPLES

CheckResult check_failed_samples(const LibraryView& mean, const std::map<std::string, MonteCarloFile>& runs,
                                 const std::map<std::string, MeanCheckFile>& checks) {
  CheckResult result;
  std::string head = "verify: miss: failed samples: ";
  auto judge = [&](const std::string& path, int line, const std::string& name, size_t failed, size_t samples) {
    ++result.checked;
    double share = 200.0 * static_cast<double>(failed) / static_cast<double>(samples);
    if (share > result.worst) {
      result.worst = share;
      result.worst_where = name;
    }
    if (!model::failures_within_limit(failed, samples))
      result.misses.push_back(head + path + ":" + std::to_string(line) + ": " + name + ": " + std::to_string(failed) +
                              " of " + std::to_string(samples) + " samples failed, more than 1 in 200");
  };

  for (const auto& cell : mean.cells) {
    // REFERENCE RUNS
    if (const MonteCarloFile* file = cell_file(runs, cell, mean.path, head, "Monte Carlo file", result)) {
      std::set<std::pair<Arc, std::string>> covered;
      for (const auto& row : file->rows) {
        if (row.role != "reference") continue;
        covered.insert({row.arc, row.table});
        judge(file->path, row.line, row.arc.label() + " " + row.table + " reference", row.failed, row.samples);
      }
      for (const auto& [arc, group] : mean.groups) {
        if (arc.cell != cell) continue;
        for (const auto& [kind, table] : group.tables)
          if (!covered.count({arc, kind}))
            result.misses.push_back(head + mean.path + ": " + arc.label() + " " + kind + ": no reference row in " +
                                    file->path);
      }
    }

    // MEAN CHECK RUNS
    const MeanCheckFile* check = cell_file(checks, cell, mean.path, head, "mean check file", result);
    if (!check) continue;
    for (const auto& row : check->rows)
      judge(check->path, row.line, row.arc.label() + " " + row.table + " " + row.point, row.failed, row.samples);
  }
  return result;
}

}  // namespace racorr::app
