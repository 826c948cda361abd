#include "app/verify_checks.h"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <regex>
#include <sstream>
#include <tuple>

#include "liberty/reader.h"
#include "model/lattice.h"

namespace fs = std::filesystem;

namespace racorr::app {

const std::vector<std::string> kTableKinds = {"cell_rise", "rise_transition", "cell_fall", "fall_transition"};
const std::vector<std::string> kFitParameters = {"t0", "a", "mu", "sigma"};

namespace {

using csv::contains;
using csv::format;
using csv::join;
using csv::trim;

// One library time unit in picoseconds, from "1ps", "10ps", "1ns" and the like.
double picoseconds_of(const std::string& time_unit, const std::string& where) {
  static const std::regex pattern(R"(\s*([0-9]*\.?[0-9]+)\s*(fs|ps|ns|us)\s*)");
  std::smatch match;
  if (!std::regex_match(time_unit, match, pattern)) throw VerifyError(where + ": time_unit '" + time_unit + "' is not understood");
  double scale = match[2] == "fs" ? 1e-3 : match[2] == "ps" ? 1 : match[2] == "ns" ? 1e3 : 1e6;
  return std::stod(match[1]) * scale;
}

std::vector<double> axis_of(const liberty::Group& table, const liberty::Group& library, const std::string& name,
                            const std::string& where) {
  const liberty::Attribute* found = table.find(name);
  if (!found) {
    const liberty::Group* pattern = library.child("lu_table_template", table.name());
    if (pattern) found = pattern->find(name);
  }
  if (!found) throw VerifyError(where + ": no " + name);
  return liberty::parse_numbers(join(found->values, ","), where + " " + name);
}

model::Table table_of(const liberty::Group& group, const liberty::Group& library, const std::string& where) {
  model::Table table(axis_of(group, library, "index_1", where), axis_of(group, library, "index_2", where));
  const liberty::Attribute* values = group.find("values");
  if (!values) throw VerifyError(where + ": no values");
  table.values.clear();
  for (const auto& row : values->values) table.values.push_back(liberty::parse_numbers(row, where + " values"));
  try {
    table.check();
  } catch (const std::invalid_argument& error) {
    throw VerifyError(where + ": " + error.what());
  }
  return table;
}

}  // namespace

std::string fit_attribute(const std::string& table, const std::string& parameter) {
  return "racorr_" + table + "_" + parameter;
}

// ARCS AND LIBRARIES

bool Arc::operator<(const Arc& other) const {
  return std::tie(cell, pin, related_pin, when) < std::tie(other.cell, other.pin, other.related_pin, other.when);
}

bool Arc::operator==(const Arc& other) const {
  return std::tie(cell, pin, related_pin, when) == std::tie(other.cell, other.pin, other.related_pin, other.when);
}

std::string Arc::label() const {
  return cell + " pin " + pin + " related_pin " + related_pin + " when \"" + when + "\"";
}

const TimingTables* LibraryView::find(const Arc& arc) const {
  auto found = groups.find(arc);
  return found == groups.end() ? nullptr : &found->second;
}

bool LibraryView::has_cell(const std::string& name) const { return contains(cells, name); }

LibraryView parse_library(std::istream& input, const std::string& path) {
  liberty::Group library = liberty::parse(input, path);
  if (library.type != "library") throw VerifyError(path + ": the top group is " + library.type + ", not library");

  LibraryView view;
  view.path = path;
  fs::path location(path);
  view.corner = location.stem().string();
  view.view = location.parent_path().filename().string();
  if (view.view.rfind(kAgedPrefix, 0) == 0) {
    view.aged = true;
    view.view = view.view.substr(std::string(kAgedPrefix).size());
  }
  view.flavour = location.parent_path().parent_path().filename().string();

  // HEADER
  view.supply = library.number("nom_voltage");
  for (const auto& attribute : library.attributes) {
    if (attribute.name != "voltage_map" || attribute.values.size() != 2 || trim(attribute.values[0]) != "VDD") continue;
    double mapped = liberty::parse_numbers(attribute.values[1], path + ":" + std::to_string(attribute.line) + " voltage_map").front();
    if (std::abs(mapped - view.supply) > 1e-9)
      throw VerifyError(path + ":" + std::to_string(attribute.line) + ": voltage_map VDD " + format(mapped) +
                        " differs from nom_voltage " + format(view.supply));
  }
  view.picoseconds = picoseconds_of(library.value("time_unit", "1ps"), path);
  for (const auto& attribute : library.attributes)
    if (attribute.name == "define" && attribute.values.size() == 3 && trim(attribute.values[1]) == "timing" &&
        trim(attribute.values[2]) == "float")
      view.defines.insert(trim(attribute.values[0]));

  // TIMING GROUPS
  for (const liberty::Group* cell : library.children("cell")) {
    view.cells.push_back(cell->name());
    for (const liberty::Group* pin : cell->children("pin")) {
      for (const liberty::Group* timing : pin->children("timing")) {
        TimingTables group;
        group.arc = {cell->name(), pin->name(), timing->value("related_pin"), timing->value("when")};
        group.line = timing->line;
        std::string where = path + ":" + std::to_string(timing->line) + ": " + group.arc.label();
        for (const auto& kind : kTableKinds) {
          std::vector<const liberty::Group*> tables = timing->children(kind);
          if (tables.size() > 1) throw VerifyError(where + ": " + std::to_string(tables.size()) + " " + kind + " tables");
          if (tables.size() == 1) group.tables[kind] = table_of(*tables.front(), library, where + " " + kind);
        }
        for (const auto& attribute : timing->attributes) {
          if (attribute.name.rfind("racorr_", 0) != 0) continue;
          std::vector<double> values = liberty::parse_numbers(join(attribute.values, ","), where + " " + attribute.name);
          if (values.size() != 1 || !std::isfinite(values.front()))
            throw VerifyError(where + ": " + attribute.name + " is not one finite number");
          group.attributes[attribute.name] = values.front();
        }
        if (view.groups.count(group.arc))
          throw VerifyError(where + ": the library holds this timing group twice (line " +
                            std::to_string(view.groups[group.arc].line) + ")");
        view.groups[group.arc] = std::move(group);
      }
    }
  }
  return view;
}

LibraryView read_library(const std::string& path) {
  std::istringstream text(liberty::read_text(path));
  return parse_library(text, path);
}

std::string typical_path(const std::string& statistical_path) { return view_path(statistical_path, "typical"); }

std::string view_path(const std::string& library_path, const std::string& view) {
  fs::path path(library_path);
  bool aged = path.parent_path().filename().string().rfind(kAgedPrefix, 0) == 0;
  return (path.parent_path().parent_path() / ((aged ? kAgedPrefix : "") + view) / path.filename()).string();
}

std::string model_file_path(const std::string& build, const std::string& flavour, const std::string& corner,
                            const std::string& name) {
  return (fs::path(build) / "model" / flavour / corner / name).string();
}

double print_precision(double value) {
  double size = std::abs(value);
  if (size == 0 || !std::isfinite(size)) return 0;
  int exponent = static_cast<int>(std::floor(std::log10(size)));
  if (size >= std::pow(10.0, exponent + 1)) ++exponent;
  if (size < std::pow(10.0, exponent)) --exponent;
  return 0.5 * std::pow(10.0, exponent - 5);
}

std::pair<size_t, size_t> reference_point(const model::Table& table) {
  try {
    return {model::reference_index(table.index_1.size()), model::reference_index(table.index_2.size())};
  } catch (const std::exception& error) {
    throw VerifyError("no reference point on axes of " + std::to_string(table.index_1.size()) + " by " +
                      std::to_string(table.index_2.size()) + " points: " + error.what());
  }
}

// SHARED STEPS

std::string entry(const std::string& kind, size_t i, size_t j) {
  return kind + "[" + std::to_string(i) + "][" + std::to_string(j) + "]";
}

bool same_axes(const model::Table& one, const model::Table& other) {
  return one.index_1 == other.index_1 && one.index_2 == other.index_2;
}

std::string place(double slew, double load) { return " at slew " + format(slew) + ", load " + format(load); }

bool same_value(double one, double other) {
  return std::abs(one - other) <= print_precision(one) + print_precision(other) + 1e-12 * std::abs(other);
}

bool early_view(const LibraryView& library) {
  if (library.view != "early" && library.view != "late")
    throw VerifyError(library.path + ": view '" + library.view + "' is neither early nor late");
  return library.view == "early";
}

bool no_typical(const LibraryView* typical, const std::string& head, const std::string& expected_path,
                CheckResult& result) {
  if (typical) return false;
  result.misses.push_back(head + "no typical library read from " + expected_path);
  return true;
}

void compare_units(const LibraryView& typical, const LibraryView& library, const std::string& head,
                   CheckResult& result) {
  if (std::abs(typical.supply - library.supply) > 1e-9)
    result.misses.push_back(head + "nom_voltage " + format(library.supply) + " differs from " + format(typical.supply) +
                            " of the typical library");
  if (typical.picoseconds != library.picoseconds)
    result.misses.push_back(head + "time unit differs from the typical library's");
}

const TimingTables* typical_group(const LibraryView& typical, const Arc& arc, const std::string& head,
                                  CheckResult& result) {
  const TimingTables* base = typical.find(arc);
  if (!base) result.misses.push_back(head + arc.label() + ": not in the typical library");
  return base;
}

std::pair<const model::Table*, const model::Table*> typical_tables(const TimingTables& group, const TimingTables& base,
                                                                   const std::string& kind, const std::string& where,
                                                                   CheckResult& result) {
  auto mine = group.tables.find(kind);
  auto reference = base.tables.find(kind);
  bool here = mine != group.tables.end(), there = reference != base.tables.end();
  if (here && there && same_axes(mine->second, reference->second)) return {&mine->second, &reference->second};
  if (here && there)
    result.misses.push_back(where + ": axes differ from the typical library's");
  else if (here)
    result.misses.push_back(where + ": not in the typical library");
  else if (there)
    result.misses.push_back(where + ": in the typical library but not in this one");
  return {nullptr, nullptr};
}

// FILE READING

namespace csv {

std::string format(double value, int digits) {
  char text[64];
  std::snprintf(text, sizeof text, "%.*g", digits, value);
  return text;
}

std::string trim(const std::string& text) {
  size_t first = text.find_first_not_of(" \t\r\n");
  if (first == std::string::npos) return {};
  size_t last = text.find_last_not_of(" \t\r\n");
  return text.substr(first, last - first + 1);
}

std::string join(const std::vector<std::string>& items, const std::string& separator) {
  std::string text;
  for (size_t k = 0; k < items.size(); ++k) text += (k ? separator : "") + items[k];
  return text;
}

bool contains(const std::vector<std::string>& items, const std::string& item) {
  return std::find(items.begin(), items.end(), item) != items.end();
}

std::vector<std::string> split(const std::string& line, std::string& problem) {
  std::vector<std::string> fields;
  std::string field;
  size_t k = 0;
  while (true) {
    field.clear();
    if (k < line.size() && line[k] == '"') {
      ++k;
      while (true) {
        if (k >= line.size()) {
          problem = "a quoted field is not closed";
          return {};
        }
        if (line[k] == '"') {
          if (k + 1 < line.size() && line[k + 1] == '"') {
            field += '"';
            k += 2;
            continue;
          }
          ++k;
          break;
        }
        field += line[k++];
      }
      if (k < line.size() && line[k] != ',') {
        problem = "text after a closing quote";
        return {};
      }
    } else {
      while (k < line.size() && line[k] != ',') field += line[k++];
    }
    fields.push_back(field);
    if (k >= line.size()) break;
    ++k;
  }
  return fields;
}

bool parse_number(const std::string& text, double& value) {
  if (text.empty()) return false;
  errno = 0;
  char* end = nullptr;
  value = std::strtod(text.c_str(), &end);
  return end == text.c_str() + text.size() && errno == 0 && std::isfinite(value);
}

// Rows that no check reads may hold inf or nan, for example the weights of a point without spread.
bool parse_any_number(const std::string& text, double& value) {
  if (text.empty()) return false;
  char* end = nullptr;
  value = std::strtod(text.c_str(), &end);
  return end == text.c_str() + text.size();
}

bool read_header(std::istream& input, const std::string& path, const std::string& header,
                 std::vector<std::string>& problems) {
  std::string line;
  if (!std::getline(input, line)) {
    problems.push_back(path + ": empty file");
    return false;
  }
  if (!line.empty() && line.back() == '\r') line.pop_back();
  if (line != header) {
    problems.push_back(path + ":1: header is '" + line + "' where '" + header + "' is expected");
    return false;
  }
  return true;
}

double RowReader::number(size_t k) {
  double value = 0;
  if (good() && !parse_number(trim(fields_[k]), value)) fail(k, "is not a finite number");
  return value;
}

std::optional<double> RowReader::optional_number(size_t k) {
  if (trim(fields_[k]).empty()) return std::nullopt;
  return number(k);
}

double RowReader::not_negative(size_t k) {
  double value = number(k);
  if (good() && value < 0) fail(k, "is negative");
  return value;
}

size_t RowReader::count(size_t k) {
  std::string digits = trim(fields_[k]);
  if (!good()) return 0;
  if (digits.empty() || digits.find_first_not_of("0123456789") != std::string::npos || digits.size() > 18) {
    fail(k, "is not a count");
    return 0;
  }
  return static_cast<size_t>(std::stoull(digits));
}

void RowReader::problem(const std::string& text) {
  if (good()) problem_ = where_ + text;
}

void RowReader::fail(size_t k, const std::string& reason) { problem(columns_[k] + " '" + fields_[k] + "' " + reason); }

void check_arc_fields(RowReader& reader, const Arc& arc, const std::string& table) {
  if (arc.pin.empty() || arc.related_pin.empty()) reader.problem("pin or related_pin is empty");
  if (!contains(kTableKinds, table)) reader.problem("'" + table + "' is not a table kind");
}

}  // namespace csv

}  // namespace racorr::app
