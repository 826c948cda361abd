#include "app/verify_tail.h"

#include <algorithm>
#include <cmath>
#include <limits>
#include <optional>
#include <tuple>

#include "app/verify_tail_steps.h"

namespace racorr::app {

namespace {

using csv::format;

const char* kTailHeader = "pin,related_pin,when,table,seed,side,dies,failed,effective,quantile";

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
    csv::check_arc_fields(reader, row.arc, row.table);
    read_tail_fields(reader, row, 4);
    if (reader.good()) check_dies(reader, row.dies, row.failed, row.effective);
    return std::make_tuple(row.arc, row.table, row.side);
  });
}

TailFile read_tail(const std::string& path, const std::string& cell) {
  return csv::read_file<TailFile>(path, cell, parse_tail);
}

CheckResult check_tail(const LibraryView& mean, const LibraryView* early, const LibraryView* late,
                       const std::map<std::string, MonteCarloFile>& runs, const std::map<std::string, TailFile>& tails) {
  CheckResult result;
  const TailCheck check{"tail", "", tail_sides(early, late), true};
  std::string head = check.head();
  note_absent_views(check, mean, result);
  double least_effective = std::numeric_limits<double>::infinity();

  for (const auto& cell : mean.cells) {
    auto rows = tail_cell(check, mean, cell, runs, tails, result);
    if (!rows) continue;
    const MonteCarloFile& runs_file = *rows->runs;
    const TailFile& file = *rows->file;

    for (const auto& [key, second] : rows->pair) {
      // The seed pair check names a pair row without its reference row.
      auto first = rows->reference.find(key);
      if (first == rows->reference.end()) continue;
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

      for (const auto& side : check.sides) {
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
          note_left_out(check, side, name, result);
          continue;
        }
        const TailRow* found_row = rows->side_row(check, mean, arc, kind, side, result);
        if (!found_row) continue;
        const TailRow& row = *found_row;
        std::string where = tail_where(check, file.path, row.line, name, side);
        if (row.seed != second->seed) {
          result.misses.push_back(where + "seed " + std::to_string(row.seed) + ", where the pair row (" +
                                  runs_file.path + ":" + std::to_string(second->line) + ") holds seed " +
                                  std::to_string(second->seed));
          continue;
        }
        if (!dies_judged(row, where, result)) continue;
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
        double share = limit_share(off, limit);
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
