#include "app/verify_views.h"

#include <algorithm>
#include <array>
#include <cmath>
#include <limits>
#include <set>
#include <tuple>

#include "model/three_point.h"

namespace racorr::app {

namespace {

using csv::contains;
using csv::format;
using csv::join;
using csv::parse_any_number;
using csv::parse_number;
using csv::read_file;
using csv::trim;

const char* kModelHeader = "record,pin,related_pin,when,table,slew,load,key,value";
const std::vector<std::string> kModelRecords = {"device", "point", "sensitivity", "sweep", "quality", "pdf", "cdf"};
const std::vector<std::string> kPointKeys = {"typical", "ramp_delay", "sigma", "minus3", "plus3", "linear",
                                             "outside_model", "t0", "a", "mu", "early_addition", "late_addition",
                                             "turn_minus3", "turn_plus3", "borrowed_direction"};
const std::vector<std::string> kJudgedKeys = {"typical", "ramp_delay", "sigma", "minus3", "plus3", "linear",
                                              "outside_model", "turn_minus3", "turn_plus3"};
const std::vector<std::string> kSensitivityKeys = {"_b", "_d", "_weight", "_u"};
const std::vector<std::string> kSweepKeys = {"s-4", "s-3", "s-2", "s-1", "s0", "s1", "s2", "s3", "s4", "s5"};

// The index of the axis value that prints as value does, with %.6g.
std::optional<size_t> axis_slot(const std::vector<double>& axis, double value) {
  for (size_t k = 0; k < axis.size(); ++k)
    if (format(axis[k]) == format(value)) return k;
  return std::nullopt;
}

// True where key is <device>_b, _d, _weight or _u of one of devices (MN0_weight of MN0).
bool sensitivity_key(const std::string& key, const std::set<std::string>& devices) {
  for (const auto& suffix : kSensitivityKeys)
    if (key.size() > suffix.size() && key.compare(key.size() - suffix.size(), suffix.size(), suffix) == 0 &&
        devices.count(key.substr(0, key.size() - suffix.size())))
      return true;
  return false;
}

}  // namespace

// GRID POINTS

std::optional<double> ModelPoint::value(const std::string& key) const {
  auto found = values.find(key);
  if (found == values.end()) return std::nullopt;
  return found->second;
}

std::string model_path(const std::string& build, const std::string& flavour, const std::string& corner,
                       const std::string& cell) {
  return model_file_path(build, flavour, corner, cell + ".csv");
}

ModelFile parse_model(std::istream& input, const std::string& path, const std::string& cell) {
  ModelFile file = csv::found_file<ModelFile>(path);
  if (!csv::read_header(input, path, kModelHeader, file.problems)) return file;

  std::set<std::string> devices;
  int first_table_row = 0;
  std::map<std::tuple<std::string, Arc, std::string, std::string, std::string, std::string>, int> keys;
  std::map<std::tuple<Arc, std::string, std::string, std::string>, size_t> points;
  csv::read_lines(input, path, file.problems, [&](const std::vector<std::string>& fields, const std::string& where,
                                                  int number) {
    auto fail = [&](const std::string& text) { file.problems.push_back(where + text); };
    if (fields.size() != 9) {
      fail(std::to_string(fields.size()) + " fields where 9 are expected");
      return;
    }
    const std::string& record = fields[0];
    const std::string& key = fields[7];
    std::string value_text = trim(fields[8]);
    double value = 0;
    if (!contains(kModelRecords, record)) {
      fail("'" + record + "' is not a record kind");
      return;
    }

    // DEVICES
    if (record == "device") {
      bool bare = std::all_of(fields.begin() + 1, fields.begin() + 7, [](const std::string& field) { return trim(field).empty(); });
      std::string device = key.size() > 6 && key.compare(key.size() - 6, 6, "_sigma") == 0 ? key.substr(0, key.size() - 6) : "";
      auto earlier = keys.find({record, Arc{}, "", "", "", key});
      if (!bare)
        fail("a device row holds a pin, related_pin, when, table, slew or load");
      else if (first_table_row)
        fail("a device row after the first row of a table (line " + std::to_string(first_table_row) + ")");
      else if (device.empty())
        fail("device key '" + key + "' is not <device>_sigma");
      else if (earlier != keys.end())
        fail("device " + key + " repeats line " + std::to_string(earlier->second));
      else if (!parse_number(value_text, value) || value < 0)
        fail("device " + key + " '" + fields[8] + "' is not a finite number of volts at least 0");
      else {
        keys[{record, Arc{}, "", "", "", key}] = number;
        devices.insert(device);
        file.devices.push_back({device, value});
      }
      return;
    }
    if (!first_table_row) first_table_row = number;

    // TABLE ROWS
    Arc arc = {cell, fields[1], fields[2], fields[3]};
    const std::string& table = fields[4];
    double slew = 0, load = 0;
    if (arc.pin.empty() || arc.related_pin.empty()) {
      fail("pin or related_pin is empty");
      return;
    }
    if (!contains(kTableKinds, table)) {
      fail("'" + table + "' is not a table kind");
      return;
    }
    if (!parse_number(trim(fields[5]), slew)) {
      fail("slew '" + fields[5] + "' is not a finite number");
      return;
    }
    if (!parse_number(trim(fields[6]), load)) {
      fail("load '" + fields[6] + "' is not a finite number");
      return;
    }
    std::string name = record + " " + key;
    double level = 0;
    bool known = record == "point"         ? contains(kPointKeys, key)
                 : record == "sensitivity" ? sensitivity_key(key, devices)
                 : record == "sweep"       ? contains(kSweepKeys, key)
                 : record == "quality"     ? key == "residual"
                                           : parse_number(trim(key), level);
    if (!known) {
      fail(record == "sensitivity" ? "'" + key + "' is not <device>_b, _d, _weight or _u of a device row"
                                   : "'" + key + "' is not a key of a " + record + " row");
      return;
    }
    bool judged = record == "point" && contains(kJudgedKeys, key);
    if (!(judged ? parse_number(value_text, value) : parse_any_number(value_text, value))) {
      fail(name + " '" + fields[8] + "' is not a" + (judged ? " finite" : "") + " number");
      return;
    }
    if (record == "point" && (key == "linear" || key == "outside_model") && value != 0 && value != 1) {
      fail(name + " '" + fields[8] + "' is neither 0 nor 1");
      return;
    }
    if (record == "point" && ((key == "turn_minus3" && value > 0) || (key == "turn_plus3" && value < 0))) {
      fail(name + " '" + fields[8] + "' lies inside the run along the direction");
      return;
    }
    if (record == "point" && key == "sigma" && value < 0) {
      fail(name + " '" + fields[8] + "' is negative");
      return;
    }
    // Table values as keys are compared as numbers, so 1.5 and 1.50 are one key.
    std::string same_key = record == "pdf" || record == "cdf" ? format(level, 10) : key;
    auto slot = std::make_tuple(record, arc, table, format(slew), format(load), same_key);
    auto earlier = keys.find(slot);
    if (earlier != keys.end()) {
      fail(name + " repeats line " + std::to_string(earlier->second));
      return;
    }
    keys[slot] = number;
    if (record != "point") return;

    auto point_key = std::make_tuple(arc, table, format(slew), format(load));
    auto found = points.find(point_key);
    if (found == points.end()) {
      found = points.emplace(point_key, file.points.size()).first;
      file.points.push_back({number, arc, table, slew, load, {}});
    }
    file.points[found->second].values[key] = value;
  });
  return file;
}

ModelFile read_model(const std::string& path, const std::string& cell) {
  return read_file<ModelFile>(path, cell, parse_model);
}

namespace {

struct ExpectedEntry {
  double entry = 0;
  double tolerance = 0;  // print precision of the values that go into the entry
  std::string rule;
};

// The entry that a point's rows give for one view. Each value of the model file is taken as good
// to its sixth significant digit, like the library's, and its share of the tolerance is how far
// its rounding moves the entry.
ExpectedEntry expected_entry(const ModelPoint& point, bool early, double picoseconds) {
  double typical = *point.value("typical"), ramp = *point.value("ramp_delay");
  ExpectedEntry result;
  result.tolerance = print_precision(typical);
  if (*point.value("sigma") == 0) {
    result.entry = typical;
    result.rule = "no spread, typical";
    return result;
  }
  // Inside the model the entry is this side's turned run. Outside it each side takes the farther
  // of the parabola along u and the parabola through its own turned run, as char does.
  bool outside = *point.value("outside_model") != 0;
  double unit = picoseconds * 1e-12;
  auto entry_of = [&](const std::array<double, 5>& values) {
    auto [minus, ramp, plus, turn_minus, turn_plus] = values;
    if (!outside) return (early ? minus : plus) - ramp;
    double along_minus = (minus - turn_minus) * unit, along_plus = (plus - turn_plus) * unit;
    double point = early ? model::outside_early(along_minus, ramp * unit, along_plus, minus * unit)
                         : model::outside_late(along_minus, ramp * unit, along_plus, plus * unit);
    return point / unit - ramp;
  };
  std::array<double, 5> values = {*point.value("minus3"), ramp, *point.value("plus3"), *point.value("turn_minus3"),
                                  *point.value("turn_plus3")};
  if (!outside)
    result.rule = early ? "typical + minus3 - ramp_delay" : "typical + plus3 - ramp_delay";
  else
    result.rule = std::string("typical + the farther ") + (early ? "lower" : "upper") +
                  " 3-sigma quantile of the parabolas along u and through this side's turned run - ramp_delay";
  double nominal = entry_of(values);
  result.entry = typical + nominal;
  for (size_t k = 0; k < values.size(); ++k) {
    std::array<double, 5> rounded = values;
    rounded[k] += print_precision(values[k]);
    result.tolerance += std::abs(entry_of(rounded) - nominal);
  }
  return result;
}

}  // namespace

CheckResult check_grid_points(const LibraryView& library, const std::map<std::string, ModelFile>& files,
                              const LibraryView* typical) {
  bool early = early_view(library);
  CheckResult result;
  std::string head = "verify: miss: grid point: ";
  if (!typical)
    result.notes.push_back("verify: note: " + library.path + ": no typical library, so the typical values of the "
                           "model files are not compared with it");

  for (const auto& cell : library.cells) {
    const ModelFile* found = cell_file(files, cell, library.path, head, "model file", result);
    if (!found) continue;
    const ModelFile& file = *found;

    // PLACES
    // A point of a group left out of this view still has its place checked against the typical library.
    std::map<std::tuple<Arc, std::string, size_t, size_t>, const ModelPoint*> grid;
    std::set<Arc> left_out;
    for (const auto& point : file.points) {
      std::string where = head + file.path + ":" + std::to_string(point.line) + ": ";
      std::string name = point.arc.label() + " " + point.table;
      const TimingTables* group = library.find(point.arc);
      const TimingTables* base = typical ? typical->find(point.arc) : nullptr;
      if (!group && !base) {
        result.misses.push_back(where + point.arc.label() + " is not a timing group of " + library.path);
        continue;
      }
      const LibraryView& holder = group ? library : *typical;
      const TimingTables& tables = group ? *group : *base;
      auto table = tables.tables.find(point.table);
      if (table == tables.tables.end()) {
        result.misses.push_back(where + point.arc.label() + " holds no " + point.table + " in " + holder.path);
        continue;
      }
      std::optional<size_t> row = axis_slot(table->second.index_1, point.slew);
      std::optional<size_t> column = axis_slot(table->second.index_2, point.load);
      if (!row)
        result.misses.push_back(where + name + ": slew " + format(point.slew) + " is not on index_1 of " + holder.path);
      if (!column)
        result.misses.push_back(where + name + ": load " + format(point.load) + " is not on index_2 of " + holder.path);
      if (!row || !column) continue;
      if (!group) {
        if (left_out.insert(point.arc).second)
          result.notes.push_back("verify: note: " + file.path + ": " + point.arc.label() + " is left out of " +
                                 library.path + ", so its grid points are not judged there");
        continue;
      }
      grid[{point.arc, point.table, *row, *column}] = &point;
    }

    // ENTRIES
    for (const auto& [arc, group] : library.groups) {
      if (arc.cell != cell) continue;
      const TimingTables* base_group = typical ? typical->find(arc) : nullptr;
      for (const auto& [kind, table] : group.tables) {
        const model::Table* base = nullptr;
        if (base_group && base_group->tables.count(kind) && base_group->tables.at(kind).index_1 == table.index_1 &&
            base_group->tables.at(kind).index_2 == table.index_2)
          base = &base_group->tables.at(kind);
        std::vector<std::string> absent;
        for (size_t i = 0; i < table.index_1.size(); ++i) {
          for (size_t j = 0; j < table.index_2.size(); ++j) {
            auto slot = grid.find({arc, kind, i, j});
            if (slot == grid.end()) {
              absent.push_back(entry(kind, i, j));
              continue;
            }
            const ModelPoint& point = *slot->second;
            std::string name = arc.label() + " " + kind + place(point.slew, point.load);
            std::string where = head + file.path + ":" + std::to_string(point.line) + ": " + name + ": ";

            // ROWS
            std::vector<std::string> needed = {"typical", "ramp_delay", "sigma"};
            if (point.value("sigma").value_or(0) > 0)
              needed.insert(needed.end(), {"minus3", "plus3", "turn_minus3", "turn_plus3", "outside_model"});
            std::vector<std::string> missing;
            for (const auto& key : needed)
              if (!point.value(key)) missing.push_back(key);
            if (!missing.empty()) {
              result.misses.push_back(where + "no point " + join(missing, ", "));
              continue;
            }
            double model_typical = *point.value("typical");
            if (base && !same_value(model_typical, base->values[i][j]))
              result.misses.push_back(where + "typical " + format(model_typical) + " differs from " +
                                      format(base->values[i][j]) + " in " + typical->path);

            // JUDGEMENT
            ExpectedEntry expected;
            try {
              expected = expected_entry(point, early, library.picoseconds);
            } catch (const std::exception& error) {
              result.misses.push_back(where + error.what());
              continue;
            }
            ++result.checked;
            double written = table.values[i][j];
            double tolerance = expected.tolerance + print_precision(written) +
                               1e-9 * std::max(std::abs(expected.entry), std::abs(written));
            double off = std::abs(written - expected.entry);
            double error = off == 0 ? 0 : tolerance > 0 ? off / tolerance : std::numeric_limits<double>::infinity();
            if (error > result.worst) {
              result.worst = error;
              result.worst_where = name + " (" + library.view + ")";
            }
            if (error > 1)
              result.misses.push_back(head + library.path + ": " + name + ": written " + format(written) + ", " +
                                      expected.rule + " " + format(expected.entry, 10) + ", off by " + format(off, 4) +
                                      " against " + format(tolerance, 4));
          }
        }
        if (!absent.empty())
          result.misses.push_back(head + library.path + ": " + arc.label() + " " + kind + ": no point rows for " +
                                  join(absent, ", ") + " in " + file.path);
      }
    }
  }
  return result;
}

}  // namespace racorr::app
