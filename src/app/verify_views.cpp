#include "app/verify_views.h"

#include <algorithm>
#include <cmath>
#include <set>
#include <tuple>

#include "app/statistical.h"

namespace racorr::app {

namespace {

using csv::contains;
using csv::format;
using csv::join;
using csv::read_file;

const char* kPlaybackHeader = "pin,related_pin,when,table,point,slew,load,minus3,zero,plus3,angle";

std::vector<NamedPoint> points_or_none(const model::Table& table) {
  try {
    return playback_places(table.index_1, table.index_2);
  } catch (const VerifyError&) {
    return {};
  }
}

}  // namespace

// ORDERING

CheckResult check_ordering(const LibraryView* typical, const LibraryView& library, const LibraryView* other,
                           const std::string& expected_typical_path) {
  bool early = early_view(library);
  CheckResult result;
  std::string head = "verify: miss: ordering: " + library.path + ": ";
  if (no_typical(typical, head, expected_typical_path, result)) return result;
  compare_units(*typical, library, head, result);

  // CELLS AND GROUPS
  for (const auto& cell : library.cells)
    if (!typical->has_cell(cell)) result.misses.push_back(head + "cell " + cell + " is not in the typical library");

  // ENTRIES
  for (const auto& [arc, group] : library.groups) {
    const TimingTables* base = typical_group(*typical, arc, head, result);
    if (!base) continue;
    const TimingTables* opposite = other ? other->find(arc) : nullptr;
    for (const auto& kind : kTableKinds) {
      auto [mine, reference] = typical_tables(group, *base, kind, head + arc.label() + " " + kind, result);
      if (!mine) continue;
      const model::Table& table = *mine;
      const model::Table& middle = *reference;
      const model::Table* third = nullptr;
      if (opposite) {
        auto found = opposite->tables.find(kind);
        if (found != opposite->tables.end() && same_axes(found->second, table)) third = &found->second;
      }
      auto sigma = group.attributes.find(fit_attribute(kind, "sigma"));
      bool no_spread = sigma != group.attributes.end() && sigma->second == 0;
      std::string spread = sigma == group.attributes.end() ? "no sigma written" : "sigma " + format(sigma->second, 10);

      for (size_t i = 0; i < table.index_1.size(); ++i) {
        for (size_t j = 0; j < table.index_2.size(); ++j) {
          ++result.checked;
          double value = table.values[i][j], centre = middle.values[i][j];
          bool ordered = early ? value < centre : value > centre;
          if (ordered || (no_spread && value == centre)) continue;
          std::string opposite_value = third ? format(third->values[i][j]) : "-";
          std::string early_value = early ? format(value) : opposite_value;
          std::string late_value = early ? opposite_value : format(value);
          result.misses.push_back(head + arc.label() + " " + entry(kind, i, j) + ": early " + early_value + ", typical " +
                                  format(centre) + ", late " + late_value + " (" + spread + ")");
        }
      }
    }
  }
  return result;
}

// REFERENCE ENTRY

double reference_addition(double a, double mu, double sigma, double supply, bool late) {
  if (sigma == 0) return 0;
  double base = supply - mu;
  double shifted = late ? base - 3 * sigma : base + 3 * sigma;
  // The model holds only where the pole stays outside the 3-sigma range on that side.
  if (base == 0 || shifted == 0 || (base > 0) != (shifted > 0))
    throw VerifyError(std::string("Vgs - mu is ") + format(base, 10) + " V and Vgs - mu " + (late ? "- " : "+ ") +
                      "3 sigma is " + format(shifted, 10) + " V, so the pole lies within 3 sigma");
  return a / shifted - a / base;
}

CheckResult check_reference(const LibraryView* typical, const LibraryView& library,
                            const std::string& expected_typical_path) {
  bool late = !early_view(library);
  CheckResult result;
  std::string head = "verify: miss: reference entry: " + library.path + ": ";
  if (no_typical(typical, head, expected_typical_path, result)) return result;

  std::vector<std::string> undeclared;
  for (const auto& kind : kTableKinds)
    for (const auto& parameter : kFitParameters)
      if (!library.defines.count(fit_attribute(kind, parameter))) undeclared.push_back(fit_attribute(kind, parameter));
  if (!undeclared.empty())
    result.misses.push_back(head + "no define (NAME, timing, float) for " + join(undeclared, ", "));

  for (const auto& [arc, group] : library.groups) {
    const TimingTables* base = typical->find(arc);
    for (const auto& [kind, table] : group.tables) {
      ++result.checked;
      std::string where = head + arc.label() + " " + kind;
      std::vector<std::string> absent;
      std::map<std::string, double> fit;
      for (const auto& parameter : kFitParameters) {
        auto found = group.attributes.find(fit_attribute(kind, parameter));
        if (found == group.attributes.end())
          absent.push_back(fit_attribute(kind, parameter));
        else
          fit[parameter] = found->second;
      }
      if (!absent.empty()) {
        result.misses.push_back(where + ": no " + join(absent, ", "));
        continue;
      }
      const model::Table* middle = nullptr;
      if (base && base->tables.count(kind)) middle = &base->tables.at(kind);
      if (!middle) {
        result.misses.push_back(where + ": not in the typical library");
        continue;
      }
      if (!same_axes(table, *middle)) {
        result.misses.push_back(where + ": axes differ from the typical library's");
        continue;
      }

      double addition = 0;
      size_t i = 0, j = 0;
      try {
        std::tie(i, j) = reference_point(table);
        addition = reference_addition(fit["a"], fit["mu"], fit["sigma"], library.supply, late);
      } catch (const VerifyError& error) {
        result.misses.push_back(where + ": " + error.what());
        continue;
      }
      double centre = middle->values[i][j], written = table.values[i][j];
      double expected = centre + addition;
      double tolerance =
          print_precision(centre) + print_precision(written) + 1e-9 * std::max(std::abs(expected), std::abs(written));
      if (std::abs(written - expected) > tolerance)
        result.misses.push_back(head + arc.label() + " " + entry(kind, i, j) + ": expected " + format(expected, 10) +
                                " (typical " + format(centre) + ", addition " + format(addition, 10) + "), written " +
                                format(written) + ", off by " + format(std::abs(written - expected), 4) + " against " +
                                format(tolerance, 4));
    }
  }
  return result;
}

// PLAY-BACK POINTS

std::vector<NamedPoint> playback_places(const std::vector<double>& slews, const std::vector<double>& loads) {
  size_t n = slews.size(), m = loads.size();
  if (n < 3 || m < 3)
    throw VerifyError("no play-back points on axes of " + std::to_string(n) + " by " + std::to_string(m) +
                      " points, where each axis needs three");
  std::vector<NamedPoint> places;
  try {
    for (const auto& point : playback_points(slews, loads)) {
      bool on_grid = point.row == std::floor(point.row) && point.column == std::floor(point.column);
      places.push_back({point.name, point.slew, point.load, on_grid, on_grid ? size_t(point.row) : 0,
                        on_grid ? size_t(point.column) : 0});
    }
  } catch (const std::invalid_argument& error) {
    throw VerifyError(std::string("no play-back points: ") + error.what());
  }
  return places;
}

// PLAY-BACK

void require_points(const LibraryView& library, const std::string& cell, const std::set<PointKey>& seen,
                    const std::vector<std::string>& points, const std::string& head, const std::string& path,
                    CheckResult& result) {
  for (const auto& [arc, group] : library.groups) {
    if (arc.cell != cell) continue;
    for (const auto& [kind, table] : group.tables) {
      std::string name = head + library.path + ": " + arc.label() + " " + kind + ": ";
      std::vector<std::string> absent;
      try {
        for (const auto& point : playback_places(table.index_1, table.index_2))
          if (contains(points, point.name) && !seen.count(std::make_tuple(arc, kind, point.name)))
            absent.push_back(point.name);
      } catch (const VerifyError& error) {
        result.misses.push_back(name + error.what());
        continue;
      }
      if (!absent.empty()) result.misses.push_back(name + "no row for " + join(absent, ", ") + " in " + path);
    }
  }
}

double playback_error(double written, double run, double picoseconds) {
  return std::abs(written - run) / std::max(0.05 * std::abs(run), 2.0 / picoseconds);
}

std::string playback_path(const std::string& build, const std::string& flavour, const std::string& corner,
                          const std::string& cell) {
  return model_file_path(build, flavour, corner, cell + ".playback.csv");
}

PlaybackFile parse_playback(std::istream& input, const std::string& path, const std::string& cell) {
  PlaybackFile file = csv::found_file<PlaybackFile>(path);
  csv::read_rows(input, path, kPlaybackHeader, file.problems, [&](csv::RowReader& reader, int number) {
    PlaybackRow row;
    row.line = number;
    csv::read_point_fields(reader, row, cell, kPlaybackPointNames, "play-back point");
    row.minus3 = reader.number(7);
    row.zero = reader.number(8);
    row.plus3 = reader.number(9);
    row.angle = reader.not_negative(10);
    if (reader.good() && row.angle > 180) reader.problem("angle '" + reader.text(10) + "' is above 180 degrees");
    if (reader.good()) file.rows.push_back(row);
  });
  return file;
}

PlaybackFile read_playback(const std::string& path, const std::string& cell) {
  return read_file<PlaybackFile>(path, cell, parse_playback);
}

CheckResult check_playback(const LibraryView& library, const std::map<std::string, PlaybackFile>& files,
                           const LibraryView* typical) {
  bool early = early_view(library);
  CheckResult result;
  std::string head = "verify: miss: play-back: ";

  for (const auto& cell : library.cells) {
    const PlaybackFile* found = cell_file(files, cell, library.path, head, "play-back file", result);
    if (!found) continue;
    const PlaybackFile& file = *found;

    std::map<PointKey, int> seen;  // line of each group, table and point
    std::set<Arc> left_out;
    for (const auto& row : file.rows) {
      std::string where = head + file.path + ":" + std::to_string(row.line) + ": ";
      const TimingTables* group = library.find(row.arc);
      if (!group) {
        if (typical && typical->find(row.arc)) {
          if (left_out.insert(row.arc).second)
            result.notes.push_back("verify: note: " + file.path + ": " + row.arc.label() + " is left out of " +
                                   library.path + ", so its rows are not checked there");
        } else {
          result.misses.push_back(where + row.arc.label() + " is not a timing group of " + library.path);
        }
        continue;
      }
      auto table = group->tables.find(row.table);
      if (table == group->tables.end()) {
        result.misses.push_back(where + row.arc.label() + " holds no " + row.table + " in " + library.path);
        continue;
      }
      auto key = std::make_tuple(row.arc, row.table, row.point);
      if (seen.count(key)) {
        result.misses.push_back(where + "repeats line " + std::to_string(seen[key]));
        continue;
      }
      seen[key] = row.line;
      std::string name = row.arc.label() + " " + row.table + " " + row.point;

      // PLACE
      std::vector<NamedPoint> points = points_or_none(table->second);
      auto point = std::find_if(points.begin(), points.end(), [&](const NamedPoint& item) { return item.name == row.point; });
      if (!points.empty() && point == points.end())
        result.misses.push_back(where + name + ": the table has no such point, because it repeats an earlier one");
      else if (point != points.end() && !(same_value(row.slew, point->slew) && same_value(row.load, point->load)))
        result.misses.push_back(where + name + place(row.slew, row.load) + ": the point lies" +
                                place(point->slew, point->load));

      // JUDGEMENT
      ++result.checked;
      double written = table->second.at(row.slew, row.load);
      double run = early ? row.minus3 : row.plus3;
      double error = playback_error(written, run, library.picoseconds);
      if (error > result.worst) {
        result.worst = error;
        result.worst_where = name + " (" + library.view + ")";
      }
      if (error > 1)
        result.misses.push_back(head + library.path + ": " + name + place(row.slew, row.load) + ": written " +
                                format(written) + ", run " + format(run) + ", error " + format(error, 4) +
                                " of the bound");
    }

    std::set<PointKey> played;
    for (const auto& [key, line] : seen) played.insert(key);
    require_points(library, cell, played, kPlaybackPointNames, head, file.path, result);
  }
  return result;
}

}  // namespace racorr::app
