#pragma once

#include <map>
#include <optional>
#include <string>
#include <tuple>
#include <utility>
#include <vector>

#include "app/verify_checks.h"

namespace racorr::app {

// SIDES AND CHECK

struct TailSide {
  const char* name;  // upper or lower
  const char* view;  // late or early
  const LibraryView* library;
};

std::vector<TailSide> tail_sides(const LibraryView* early, const LibraryView* late);  // upper, then lower

struct TailCheck {
  std::string what;  // tail or tail away
  std::string at;    // empty, or " at mid_last" after the tails a note names
  std::vector<TailSide> sides;
  bool needs_pair = false;  // a cell with tables in a view misses without pair rows

  std::string head() const { return "verify: miss: " + what + ": "; }
};

void note_absent_views(const TailCheck& check, const LibraryView& mean, CheckResult& result);
void note_left_out(const TailCheck& check, const TailSide& side, const std::string& name, CheckResult& result);

// ROWS

// Reads the seed, side, dies, failed, effective and quantile columns that begin at column first.
template <typename Row>
void read_tail_fields(csv::RowReader& reader, Row& row, size_t first) {
  // The side is checked before the seed is read, so a row with both wrong names its side.
  row.side = reader.text(first + 1);
  if (row.side != "upper" && row.side != "lower") reader.problem("side '" + row.side + "' is neither upper nor lower");
  row.seed = static_cast<long long>(reader.count(first));
  row.dies = reader.count(first + 2);
  row.failed = reader.count(first + 3);
  if (!csv::trim(reader.text(first + 4)).empty()) row.effective = reader.not_negative(first + 4);
  row.quantile = reader.optional_number(first + 5);
}

// Problems of the die counts of a row that reads well.
void check_dies(csv::RowReader& reader, size_t dies, size_t failed, const std::optional<double>& effective);

// The error as a share of limit, infinite where limit is 0 and the error is not.
double limit_share(double off, double limit);

std::string tail_where(const TailCheck& check, const std::string& path, int line, const std::string& name,
                       const TailSide& side);  // <head><path>:<line>: <name> <side>:

// False, with a miss at where, where a die failed or the quantile is empty.
template <typename Row>
bool dies_judged(const Row& row, const std::string& where, CheckResult& result) {
  if (row.failed > 0) {
    result.misses.push_back(where + std::to_string(row.failed) + " of " + std::to_string(row.dies) + " dies failed");
    return false;
  }
  if (!row.quantile) {
    result.misses.push_back(where + "no quantile, so the weight of the dies does not reach the tail");
    return false;
  }
  return true;
}

// CELLS

using RunRows = std::map<std::pair<Arc, std::string>, const MonteCarloRow*>;  // by arc and table

template <typename File>
struct TailCell {
  using Row = typename decltype(File::rows)::value_type;

  const MonteCarloFile* runs = nullptr;
  const File* file = nullptr;
  RunRows reference, pair;
  std::map<std::tuple<Arc, std::string, std::string>, const Row*> rows;  // by arc, table and side

  // The row of side at a table, null with a miss where the tail file lacks it.
  const Row* side_row(const TailCheck& check, const LibraryView& mean, const Arc& arc, const std::string& kind,
                      const TailSide& side, CheckResult& result) const {
    auto found = rows.find({arc, kind, side.name});
    if (found != rows.end()) return found->second;
    result.misses.push_back(check.head() + mean.path + ": " + arc.label() + " " + kind + ": no " + side.name +
                            " row in " + file->path);
    return nullptr;
  }
};

// The library paths of the views that hold tables of cell, joined by " and ", empty where none does.
std::string views_holding(const std::vector<TailSide>& sides, const std::string& cell);

// The mc and tail rows of cell, with the tail file's problems and its rows without a pair row
// added as misses. Gives none where the cell is not judged: the mc file is absent (the seed pair
// check names it), it holds no pair row, or the tail file is absent.
template <typename File>
std::optional<TailCell<File>> tail_cell(const TailCheck& check, const LibraryView& mean, const std::string& cell,
                                        const std::map<std::string, MonteCarloFile>& runs,
                                        const std::map<std::string, File>& tails, CheckResult& result) {
  auto run = runs.find(cell);
  if (run == runs.end() || !run->second.found) return std::nullopt;
  TailCell<File> rows;
  rows.runs = &run->second;
  for (const auto& row : rows.runs->rows)
    (row.role == "pair" ? rows.pair : rows.reference)[{row.arc, row.table}] = &row;

  // TAIL FILE
  std::string head = check.head();
  auto tail = tails.find(cell);
  bool found = tail != tails.end() && tail->second.found;
  if (rows.pair.empty()) {
    // Where every early and late table is judged against the tails, a cell that a view holds asks
    // for the pair at its corner.
    std::string held = check.needs_pair ? views_holding(check.sides, cell) : std::string();
    if (!held.empty())
      result.misses.push_back(head + mean.path + ": cell " + cell + " has tables in " + held + " and no pair row in " +
                              rows.runs->path + ", so they are not judged against the distribution they bound");
    else if (found)
      result.notes.push_back("verify: note: " + tail->second.path + ": " + rows.runs->path +
                             " holds no pair row, so the " + check.what + " file is not read");
    return std::nullopt;
  }
  if (!found) {
    result.misses.push_back(head + mean.path + ": cell " + cell + " has pair rows in " + rows.runs->path + " and no " +
                            check.what + " file" + (tail == tails.end() ? std::string() : " " + tail->second.path));
    return std::nullopt;
  }
  rows.file = &tail->second;
  for (const auto& problem : rows.file->problems) result.misses.push_back(head + problem);

  // TAIL ROWS
  for (const auto& row : rows.file->rows) {
    rows.rows[{row.arc, row.table, row.side}] = &row;
    if (!rows.pair.count({row.arc, row.table}))
      result.misses.push_back(head + rows.file->path + ":" + std::to_string(row.line) + ": " + row.arc.label() + " " +
                              row.table + ": no pair row in " + rows.runs->path);
  }
  return rows;
}

}  // namespace racorr::app
