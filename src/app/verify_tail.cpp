#include "app/verify_tail.h"

#include <algorithm>
#include <cmath>
#include <limits>
#include <optional>
#include <tuple>

namespace racorr::app {

namespace {

using csv::format;

const char* kTailHeader = "pin,related_pin,when,table,seed,side,dies,failed,effective,quantile";

struct Side {
  const char* name;  // upper or lower
  const char* view;  // late or early
  const LibraryView* library;
};

// The entry at the reference point of a table of library, or none where the library is absent or
// does not hold it.
std::optional<double> reference_entry(const LibraryView* library, const Arc& arc, const std::string& kind) {
  if (!library) return std::nullopt;
  const TimingTables* group = library->find(arc);
  if (!group || !group->tables.count(kind)) return std::nullopt;
  const model::Table& table = group->tables.at(kind);
  auto [i, j] = reference_point(table);
  return table.values[i][j];
}

}  // namespace

std::string tail_path(const std::string& build, const std::string& flavour, const std::string& corner,
                      const std::string& cell) {
  return model_file_path(build, flavour, corner, cell + ".tail.csv");
}

TailFile parse_tail(std::istream& input, const std::string& path, const std::string& cell) {
  return csv::parse_rows<TailFile>(input, path, kTailHeader, [&](csv::RowReader& reader, TailRow& row) {
    row.arc = {cell, reader.text(0), reader.text(1), reader.text(2)};
    row.table = reader.text(3);
    row.side = reader.text(5);
    auto key = std::make_tuple(row.arc, row.table, row.side);
    csv::check_arc_fields(reader, row.arc, row.table);
    if (row.side != "upper" && row.side != "lower") reader.problem("side '" + row.side + "' is neither upper nor lower");
    row.seed = static_cast<long long>(reader.count(4));
    row.dies = reader.count(6);
    row.failed = reader.count(7);
    if (!csv::trim(reader.text(8)).empty()) row.effective = reader.not_negative(8);
    row.quantile = reader.optional_number(9);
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

TailFile read_tail(const std::string& path, const std::string& cell) {
  return csv::read_file<TailFile>(path, cell, parse_tail);
}

CheckResult check_tail(const LibraryView& mean, const LibraryView* early, const LibraryView* late,
                       const std::map<std::string, MonteCarloFile>& runs, const std::map<std::string, TailFile>& tails) {
  CheckResult result;
  std::string head = "verify: miss: tail: ";
  const std::vector<Side> sides = {{"upper", "late", late}, {"lower", "early", early}};
  for (const auto& side : sides)
    if (!side.library)
      result.notes.push_back("verify: note: " + mean.path + ": no " + side.view + " library read from " +
                             view_path(mean.path, side.view) + ", so the " + side.name + " tails are not judged");
  double least_effective = std::numeric_limits<double>::infinity();

  for (const auto& cell : mean.cells) {
    // The seed pair check names a missing or garbled mc file.
    auto run = runs.find(cell);
    if (run == runs.end() || !run->second.found) continue;
    const MonteCarloFile& runs_file = run->second;
    std::map<std::pair<Arc, std::string>, const MonteCarloRow*> reference, pair;
    for (const auto& row : runs_file.rows) (row.role == "pair" ? pair : reference)[{row.arc, row.table}] = &row;

    auto tail = tails.find(cell);
    bool found = tail != tails.end() && tail->second.found;
    if (pair.empty()) {
      // Every early and late table is judged against the tails, so a cell that a view holds asks
      // for the pair at its corner.
      std::string held;
      for (const auto& side : sides) {
        if (!side.library) continue;
        bool holds = std::any_of(side.library->groups.begin(), side.library->groups.end(),
                                 [&](const auto& group) { return group.first.cell == cell && !group.second.tables.empty(); });
        if (holds) held += std::string(held.empty() ? "" : " and ") + side.library->path;
      }
      if (!held.empty())
        result.misses.push_back(head + mean.path + ": cell " + cell + " has tables in " + held + " and no pair row in " +
                                runs_file.path + ", so they are not judged against the distribution they bound");
      else if (found)
        result.notes.push_back("verify: note: " + tail->second.path + ": " + runs_file.path +
                               " holds no pair row, so the tail file is not read");
      continue;
    }
    if (!found) {
      result.misses.push_back(head + mean.path + ": cell " + cell + " has pair rows in " + runs_file.path +
                              " and no tail file" + (tail == tails.end() ? std::string() : " " + tail->second.path));
      continue;
    }
    const TailFile& file = tail->second;
    for (const auto& problem : file.problems) result.misses.push_back(head + problem);

    std::map<std::tuple<Arc, std::string, std::string>, const TailRow*> rows;
    for (const auto& row : file.rows) {
      rows[{row.arc, row.table, row.side}] = &row;
      if (!pair.count({row.arc, row.table}))
        result.misses.push_back(head + file.path + ":" + std::to_string(row.line) + ": " + row.arc.label() + " " +
                                row.table + ": no pair row in " + runs_file.path);
    }

    for (const auto& [key, second] : pair) {
      // The seed pair check names a pair row without its reference row.
      auto first = reference.find(key);
      if (first == reference.end()) continue;
      const MonteCarloRow& base = *first->second;
      const auto& [arc, kind] = key;
      std::string name = arc.label() + " " + kind;
      ++result.checked;

      double mean_ref = base.cv_mean;
      try {
        mean_ref = reference_entry(&mean, arc, kind).value_or(base.cv_mean);
      } catch (const VerifyError& error) {
        result.misses.push_back(head + mean.path + ": " + name + ": " + error.what());
        continue;
      }
      double sigma = base.cv_sigma.value_or(base.plain_sigma);
      double limit = 0.15 * sigma;

      for (const auto& side : sides) {
        // A side is judged where its view holds the table, since char leaves a table out where it
        // misses.
        if (!side.library) continue;
        std::optional<double> entry;
        try {
          entry = reference_entry(side.library, arc, kind);
        } catch (const VerifyError& error) {
          result.misses.push_back(head + side.library->path + ": " + name + ": " + error.what());
          continue;
        }
        if (!entry) {
          result.notes.push_back("verify: note: " + side.library->path + ": " + name + " is left out, so its " +
                                 side.name + " tail is not judged");
          continue;
        }
        auto found_row = rows.find({arc, kind, side.name});
        if (found_row == rows.end()) {
          result.misses.push_back(head + mean.path + ": " + name + ": no " + side.name + " row in " + file.path);
          continue;
        }
        const TailRow& row = *found_row->second;
        std::string where = head + file.path + ":" + std::to_string(row.line) + ": " + name + " " + side.name + ": ";
        if (row.seed != second->seed) {
          result.misses.push_back(where + "seed " + std::to_string(row.seed) + ", where the pair row (" +
                                  runs_file.path + ":" + std::to_string(second->line) + ") holds seed " +
                                  std::to_string(second->seed));
          continue;
        }
        if (row.failed > 0) {
          result.misses.push_back(where + std::to_string(row.failed) + " of " + std::to_string(row.dies) +
                                  " dies failed");
          continue;
        }
        if (!row.quantile) {
          result.misses.push_back(where + "no quantile, so the weight of the dies does not reach the tail");
          continue;
        }
        if (row.effective) least_effective = std::min(least_effective, *row.effective);

        // NO SPREAD
        if (base.model_sigma == 0) {
          if (std::abs(*row.quantile - base.typical) > print_precision(*row.quantile) + print_precision(base.typical))
            result.misses.push_back(where + "no spread, and the quantile " + format(*row.quantile) +
                                    " differs from typical " + format(base.typical));
          continue;
        }

        // JUDGEMENT
        bool upper = side.view == std::string("late");
        double written = upper ? *entry - mean_ref : mean_ref - *entry;
        double sampled = upper ? *row.quantile - second->cv_mean : second->cv_mean - *row.quantile;
        double off = std::abs(written - sampled);
        double share = off == 0 ? 0 : limit > 0 ? off / limit : std::numeric_limits<double>::infinity();
        if (share > result.worst) {
          result.worst = share;
          result.worst_where = name + " (" + side.view + ")";
        }
        if (share > 1)
          result.misses.push_back(where + (upper ? "late - mean " : "mean - early ") + format(written) +
                                  (upper ? " and upper - pair control-variate mean " :
                                           " and pair control-variate mean - lower ") +
                                  format(sampled) + " differ by " + format(off, 4) + " against 0.15 sigma " +
                                  format(limit, 4));
      }
    }
  }
  if (std::isfinite(least_effective)) result.summary = format(least_effective, 4);
  return result;
}

}  // namespace racorr::app
