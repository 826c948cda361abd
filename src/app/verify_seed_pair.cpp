#include "app/verify_checks.h"

#include <algorithm>
#include <cmath>

namespace racorr::app {

namespace {

using csv::format;
using csv::join;

}  // namespace

// SEED PAIR

CheckResult check_seed_pair(const LibraryView& mean, const std::map<std::string, MonteCarloFile>& runs) {
  CheckResult result;
  std::string head = "verify: miss: seed pair: ";
  bool paired = false;
  // The pair runs for every cell at a corner of --pair-corners, so one cell with pair rows asks
  // them of every other cell of that library.
  bool corner_paired = false;
  for (const auto& cell : mean.cells) {
    auto found = runs.find(cell);
    if (found == runs.end()) continue;
    for (const auto& row : found->second.rows) corner_paired = corner_paired || row.role == "pair";
  }

  for (const auto& cell : mean.cells) {
    const MonteCarloFile* found = cell_file(runs, cell, mean.path, head, "Monte Carlo file", result);
    if (!found) continue;
    const MonteCarloFile& file = *found;

    std::map<std::pair<Arc, std::string>, const MonteCarloRow*> reference, pair;
    for (const auto& row : file.rows) (row.role == "pair" ? pair : reference)[{row.arc, row.table}] = &row;
    if (pair.empty()) {
      if (corner_paired)
        result.misses.push_back(head + file.path + ": no pair row, where other cells of " + mean.path + " hold them");
      continue;
    }
    paired = true;
    for (const auto& [key, row] : pair)
      if (!reference.count(key))
        result.misses.push_back(head + file.path + ":" + std::to_string(row->line) + ": " + key.first.label() + " " +
                                key.second + ": a pair row and no reference row");

    for (const auto& [key, first] : reference) {
      std::string name = key.first.label() + " " + key.second;
      std::string where = head + file.path + ":" + std::to_string(first->line) + ": " + name + ": ";
      auto match = pair.find(key);
      if (match == pair.end()) {
        result.misses.push_back(where + "a reference row and no pair row, where the file holds pair rows");
        continue;
      }
      const MonteCarloRow& second = *match->second;
      std::string seeds = " (seed " + std::to_string(first->seed) + ") and ";
      std::string line = " (seed " + std::to_string(second.seed) + ", line " + std::to_string(second.line) + ")";
      ++result.checked;

      if (second.seed == first->seed) {
        result.misses.push_back(where + "the pair row (line " + std::to_string(second.line) + ") holds the reference seed " +
                                std::to_string(first->seed));
        continue;
      }

      // The late value comes from the fit, not the samples, so it must not differ between seeds.
      bool late_agrees = first->late.has_value() == second.late.has_value() &&
                         (!first->late || std::abs(*first->late - *second.late) <=
                                              print_precision(*first->late) + print_precision(*second.late));
      if (!late_agrees) {
        result.misses.push_back(where + "late " + (first->late ? format(*first->late) : "empty") + seeds +
                                (second.late ? format(*second.late) : "empty") + line + " differ");
        continue;
      }

      double difference = std::abs(second.cv_mean - first->cv_mean);
      if (first->model_sigma == 0) {
        if (difference <= print_precision(first->cv_mean) + print_precision(second.cv_mean)) {
          result.notes.push_back("verify: note: " + file.path + ":" + std::to_string(first->line) + ": " + name +
                                 " has no spread, and both control-variate means are " + format(first->cv_mean));
        } else {
          result.misses.push_back(where + "no spread, and control-variate means " + format(first->cv_mean) + seeds +
                                  format(second.cv_mean) + line + " differ");
        }
        continue;
      }
      if (!first->cv_sigma || !second.cv_sigma) {
        result.misses.push_back(where + "no control-variate sigma in the " +
                                (!first->cv_sigma ? std::string("reference row") : "pair row (line " +
                                                                                      std::to_string(second.line) + ")"));
        continue;
      }

      // JUDGEMENT
      double sigma = *first->cv_sigma;
      double limit = 0.15 * sigma;
      double sigma_difference = std::abs(*second.cv_sigma - sigma);
      double share = std::max(sigma_difference, difference) / limit;
      if (share > result.worst) {
        result.worst = share;
        result.worst_where = name;
      }
      std::string against = " against 0.15 sigma " + format(limit, 4);
      if (sigma_difference > limit)
        result.misses.push_back(where + "control-variate sigma " + format(sigma) + seeds + format(*second.cv_sigma) +
                                line + " differ by " + format(sigma_difference, 4) + against);
      if (difference > limit) {
        std::string figure = first->late ? "late - control-variate mean " : "control-variate mean (no late value) ";
        double one = first->late ? *first->late - first->cv_mean : first->cv_mean;
        double other = first->late ? *first->late - second.cv_mean : second.cv_mean;
        result.misses.push_back(where + figure + format(one) + seeds + format(other) + line + " differ by " +
                                format(difference, 4) + against);
      }
    }
  }
  if (!paired) result.notes.push_back("verify: note: " + mean.path + ": no seed pair at this corner");
  return result;
}

CheckResult check_pair_present(size_t mean_libraries, const std::vector<std::string>& pair_corners) {
  CheckResult result;
  result.checked = pair_corners.size();
  result.summary = pair_corners.empty() ? "none" : join(pair_corners, ", ");
  if (mean_libraries > 0 && pair_corners.empty())
    result.misses.push_back("verify: miss: seed pair: no seed pair in the build, which holds " +
                            std::to_string(mean_libraries) + (mean_libraries == 1 ? " mean library" : " mean libraries"));
  return result;
}

}  // namespace racorr::app
