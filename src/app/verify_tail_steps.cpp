#include "app/verify_tail_steps.h"

#include <algorithm>
#include <limits>

namespace racorr::app {

std::vector<TailSide> tail_sides(const LibraryView* early, const LibraryView* late) {
  return {{"upper", "late", late}, {"lower", "early", early}};
}

void note_absent_views(const TailCheck& check, const LibraryView& mean, CheckResult& result) {
  for (const auto& side : check.sides)
    if (!side.library)
      result.notes.push_back("verify: note: " + mean.path + ": no " + side.view + " library read from " +
                             view_path(mean.path, side.view) + ", so the " + side.name + " tails" + check.at +
                             " are not judged");
}

void note_left_out(const TailCheck& check, const TailSide& side, const std::string& name, CheckResult& result) {
  result.notes.push_back("verify: note: " + side.library->path + ": " + name + " is left out, so its " + side.name +
                         " tail" + check.at + " is not judged");
}

void check_dies(csv::RowReader& reader, size_t dies, size_t failed, const std::optional<double>& effective) {
  if (dies == 0) reader.problem("dies is 0");
  if (failed > dies) reader.problem("failed " + std::to_string(failed) + " is more than dies " + std::to_string(dies));
  double count = static_cast<double>(dies);
  if (effective && *effective > count + print_precision(count))
    reader.problem("effective " + csv::format(*effective) + " is more than dies " + std::to_string(dies));
}

double limit_share(double off, double limit) {
  return off == 0 ? 0 : limit > 0 ? off / limit : std::numeric_limits<double>::infinity();
}

std::string tail_where(const TailCheck& check, const std::string& path, int line, const std::string& name,
                       const TailSide& side) {
  return check.head() + path + ":" + std::to_string(line) + ": " + name + " " + side.name + ": ";
}

std::string views_holding(const std::vector<TailSide>& sides, const std::string& cell) {
  std::string held;
  for (const auto& side : sides) {
    if (!side.library) continue;
    bool holds = std::any_of(side.library->groups.begin(), side.library->groups.end(),
                             [&](const auto& group) { return group.first.cell == cell && !group.second.tables.empty(); });
    if (holds) held += std::string(held.empty() ? "" : " and ") + side.library->path;
  }
  return held;
}

}  // namespace racorr::app
