#include "app/verify_checks.h"

#include <fcntl.h>
#include <sys/wait.h>
#include <unistd.h>

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <regex>
#include <sstream>
#include <tuple>

#include "app/statistical.h"
#include "app/verify_views.h"
#include "liberty/reader.h"
#include "model/lattice.h"
#include "model/monte_carlo.h"

namespace fs = std::filesystem;

namespace racorr::app {

const std::vector<std::string> kTableKinds = {"cell_rise", "rise_transition", "cell_fall", "fall_transition"};
const std::vector<std::string> kFitParameters = {"t0", "a", "mu", "sigma"};

namespace {

using csv::contains;
using csv::format;
using csv::join;
using csv::read_file;
using csv::read_rows;
using csv::RowReader;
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

std::string entry(const std::string& kind, size_t i, size_t j) {
  return kind + "[" + std::to_string(i) + "][" + std::to_string(j) + "]";
}

bool same_axes(const model::Table& one, const model::Table& other) {
  return one.index_1 == other.index_1 && one.index_2 == other.index_2;
}

// TOOL RUNS

bool on_path(const std::string& name) {
  const char* path = std::getenv("PATH");
  if (!path) return false;
  std::stringstream folders(path);
  std::string folder;
  while (std::getline(folders, folder, ':')) {
    if (folder.empty()) folder = ".";
    std::string candidate = folder + "/" + name;
    if (access(candidate.c_str(), X_OK) == 0 && fs::is_regular_file(candidate)) return true;
  }
  return false;
}

struct ToolRun {
  int status = 0;
  std::vector<std::string> lines;
};

// Runs command with stdout and stderr in log.
ToolRun run_tool(const std::vector<std::string>& command, const std::string& log) {
  std::vector<char*> argv;
  for (const auto& word : command) argv.push_back(const_cast<char*>(word.c_str()));
  argv.push_back(nullptr);
  pid_t child = fork();
  if (child < 0) throw VerifyError("fork failed for " + command.front());
  if (child == 0) {
    int out = open(log.c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
    if (out < 0) _exit(126);
    dup2(out, 1);
    dup2(out, 2);
    int null = open("/dev/null", O_RDONLY);
    if (null >= 0) dup2(null, 0);
    // Yosys's abc can hang where TERM is unset and TMPDIR is long.
    setenv("TMPDIR", "/tmp", 1);
    execvp(argv[0], argv.data());
    _exit(127);
  }
  int status = 0;
  if (waitpid(child, &status, 0) < 0) throw VerifyError("wait failed for " + command.front());
  ToolRun run;
  run.status = WIFEXITED(status) ? WEXITSTATUS(status) : 128 + WTERMSIG(status);
  std::ifstream text(log);
  std::string line;
  while (std::getline(text, line)) run.lines.push_back(line);
  return run;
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

// ORDERING

CheckResult check_ordering(const LibraryView* typical, const LibraryView& library, const LibraryView* other,
                           const std::string& expected_typical_path) {
  if (library.view != "early" && library.view != "late")
    throw VerifyError(library.path + ": view '" + library.view + "' is neither early nor late");
  bool early = library.view == "early";
  CheckResult result;
  std::string head = "verify: miss: ordering: " + library.path + ": ";
  if (!typical) {
    result.misses.push_back(head + "no typical library read from " + expected_typical_path);
    return result;
  }
  if (std::abs(typical->supply - library.supply) > 1e-9)
    result.misses.push_back(head + "nom_voltage " + format(library.supply) + " differs from " + format(typical->supply) +
                            " of the typical library");
  if (typical->picoseconds != library.picoseconds)
    result.misses.push_back(head + "time unit differs from the typical library's");

  // CELLS AND GROUPS
  for (const auto& cell : library.cells)
    if (!typical->has_cell(cell)) result.misses.push_back(head + "cell " + cell + " is not in the typical library");

  // ENTRIES
  for (const auto& [arc, group] : library.groups) {
    const TimingTables* base = typical->find(arc);
    if (!base) {
      result.misses.push_back(head + arc.label() + ": not in the typical library");
      continue;
    }
    const TimingTables* opposite = other ? other->find(arc) : nullptr;
    for (const auto& kind : kTableKinds) {
      auto mine = group.tables.find(kind);
      auto reference = base->tables.find(kind);
      bool here = mine != group.tables.end(), there = reference != base->tables.end();
      if (!here && !there) continue;
      if (!there) {
        result.misses.push_back(head + arc.label() + " " + kind + ": not in the typical library");
        continue;
      }
      if (!here) {
        result.misses.push_back(head + arc.label() + " " + kind + ": in the typical library but not in this one");
        continue;
      }
      const model::Table& table = mine->second;
      const model::Table& middle = reference->second;
      if (!same_axes(table, middle)) {
        result.misses.push_back(head + arc.label() + " " + kind + ": axes differ from the typical library's");
        continue;
      }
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
  if (library.view != "early" && library.view != "late")
    throw VerifyError(library.path + ": view '" + library.view + "' is neither early nor late");
  bool late = library.view == "late";
  CheckResult result;
  std::string head = "verify: miss: reference entry: " + library.path + ": ";
  if (!typical) {
    result.misses.push_back(head + "no typical library read from " + expected_typical_path);
    return result;
  }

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

// LEFT OUT

PendingList parse_pending(std::istream& input, const std::string& path) {
  PendingList list;
  list.path = path;
  list.read = true;
  std::string line;
  while (std::getline(input, line)) {
    std::istringstream words(line);
    std::string key;
    if (!(words >> key) || key.front() == '#') continue;
    list.keys.insert(key);
  }
  return list;
}

PendingList read_pending(const std::string& path) {
  PendingList list;
  list.path = path;
  std::error_code error;
  if (!fs::is_regular_file(path, error)) return list;
  std::ifstream input(path);
  if (!input) return list;
  list = parse_pending(input, path);
  if (input.bad()) list.read = false;
  return list;
}

std::string pending_key(const std::string& cell, const std::string& corner) {
  return "project:views:" + cell + "/" + corner;
}

CheckResult check_left_out(const LibraryView* typical, const LibraryView& library, const PendingList& pending,
                           const std::string& expected_typical_path) {
  CheckResult result;
  std::string head = "verify: miss: left out: " + library.path + ": ";
  if (!typical) {
    result.misses.push_back(head + "no typical library read from " + expected_typical_path);
    return result;
  }

  auto judge = [&](const std::string& cell, const std::string& what, size_t groups) {
    std::string key = pending_key(cell, (library.aged ? kAgedPrefix : "") + library.corner);
    result.checked += groups;
    if (pending.read && pending.keys.count(key)) {
      result.notes.push_back("verify: note: " + library.path + ": " + what + " of the typical library is left out");
      return;
    }
    result.unlisted += groups;
    result.misses.push_back(head + what + " is not on " + pending.path + " (key " + key + ")");
  };
  for (const auto& cell : typical->cells) {
    if (library.has_cell(cell)) continue;
    size_t groups = 0;
    for (const auto& [arc, group] : typical->groups)
      if (arc.cell == cell) ++groups;
    judge(cell, "cell " + cell, groups);
  }
  for (const auto& [arc, group] : typical->groups)
    if (library.has_cell(arc.cell) && !library.find(arc)) judge(arc.cell, arc.label(), 1);
  return result;
}

// PLAY-BACK

double playback_error(double written, double run, double picoseconds) {
  return std::abs(written - run) / std::max(0.05 * std::abs(run), 2.0 / picoseconds);
}

// MEAN VIEW


namespace {

const char* kMonteCarloHeader =
    "role,seed,pin,related_pin,when,table,samples,failed,typical,plain_mean,plain_sigma,cv_mean,cv_mean_error,"
    "cv_sigma,model_mean,model_sigma,late";
const char* kMeanCheckHeader = "pin,related_pin,when,table,point,slew,load,samples,failed,plain_mean,cv_mean,cv_mean_error";
const char* kMeanPlaybackHeader = "pin,related_pin,when,table,point,slew,load,typical,model_mean";
const std::vector<std::string> kRoles = {"reference", "pair"};

void check_arc_fields(RowReader& reader, const Arc& arc, const std::string& table) {
  if (arc.pin.empty() || arc.related_pin.empty()) reader.problem("pin or related_pin is empty");
  if (!contains(kTableKinds, table)) reader.problem("'" + table + "' is not a table kind");
}

void check_counts(RowReader& reader, size_t samples, size_t failed) {
  if (samples == 0) reader.problem("samples is 0");
  if (failed > samples)
    reader.problem("failed " + std::to_string(failed) + " is more than samples " + std::to_string(samples));
}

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
  if (!typical) {
    result.misses.push_back(head + "no typical library read from " + expected_typical_path);
    return result;
  }
  if (std::abs(typical->supply - mean.supply) > 1e-9)
    result.misses.push_back(head + "nom_voltage " + format(mean.supply) + " differs from " + format(typical->supply) +
                            " of the typical library");
  if (typical->picoseconds != mean.picoseconds) result.misses.push_back(head + "time unit differs from the typical library's");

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
    const TimingTables* base = typical->find(arc);
    if (!base) {
      result.misses.push_back(head + arc.label() + ": not in the typical library");
      continue;
    }
    std::vector<std::string> attributes;
    for (const auto& [name, number] : group.attributes) attributes.push_back(name);
    if (!attributes.empty())
      result.misses.push_back(head + arc.label() + ": holds " + join(attributes, ", ") +
                              ", which belong to the early and late views");

    const TimingTables* lower = bounds["early"] ? bounds["early"]->find(arc) : nullptr;
    const TimingTables* upper = bounds["late"] ? bounds["late"]->find(arc) : nullptr;
    for (const auto& kind : kTableKinds) {
      auto mine = group.tables.find(kind);
      auto reference = base->tables.find(kind);
      bool here = mine != group.tables.end(), there = reference != base->tables.end();
      if (!here && !there) continue;
      if (!there) {
        result.misses.push_back(head + arc.label() + " " + kind + ": not in the typical library");
        continue;
      }
      if (!here) {
        result.misses.push_back(head + arc.label() + " " + kind + ": in the typical library but not in this one");
        continue;
      }
      const model::Table& table = mine->second;
      if (!same_axes(table, reference->second)) {
        result.misses.push_back(head + arc.label() + " " + kind + ": axes differ from the typical library's");
        continue;
      }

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

// MONTE CARLO FILES

std::string monte_carlo_path(const std::string& build, const std::string& flavour, const std::string& corner,
                             const std::string& cell) {
  return (fs::path(build) / "model" / flavour / corner / (cell + ".mc.csv")).string();
}

std::string mean_check_path(const std::string& build, const std::string& flavour, const std::string& corner,
                            const std::string& cell) {
  return (fs::path(build) / "model" / flavour / corner / (cell + ".meancheck.csv")).string();
}

MonteCarloFile parse_monte_carlo(std::istream& input, const std::string& path, const std::string& cell) {
  MonteCarloFile file;
  file.path = path;
  file.found = true;
  std::map<std::tuple<std::string, Arc, std::string>, int> seen;  // line of each role, group and table
  read_rows(input, path, kMonteCarloHeader, file.problems, [&](RowReader& reader, int number) {
    MonteCarloRow row;
    row.line = number;
    row.role = reader.text(0);
    row.arc = {cell, reader.text(2), reader.text(3), reader.text(4)};
    row.table = reader.text(5);
    if (!contains(kRoles, row.role)) reader.problem("'" + row.role + "' is not a role (reference or pair)");
    check_arc_fields(reader, row.arc, row.table);
    row.seed = static_cast<long long>(reader.count(1));
    row.samples = reader.count(6);
    row.failed = reader.count(7);
    row.typical = reader.number(8);
    row.plain_mean = reader.number(9);
    row.plain_sigma = reader.not_negative(10);
    row.cv_mean = reader.number(11);
    row.cv_mean_error = reader.not_negative(12);
    row.cv_sigma = reader.optional_number(13);
    if (row.cv_sigma && !(*row.cv_sigma > 0) && reader.good())
      reader.problem("cv_sigma '" + reader.text(13) + "' is not positive, where an estimate that is not is left empty");
    row.model_mean = reader.number(14);
    row.model_sigma = reader.not_negative(15);
    row.late = reader.optional_number(16);
    check_counts(reader, row.samples, row.failed);
    if (!reader.good()) return;
    auto key = std::make_tuple(row.role, row.arc, row.table);
    if (seen.count(key)) {
      reader.problem("repeats line " + std::to_string(seen[key]));
      return;
    }
    seen[key] = number;
    file.rows.push_back(row);
  });
  return file;
}

MonteCarloFile read_monte_carlo(const std::string& path, const std::string& cell) {
  return read_file<MonteCarloFile>(path, cell, parse_monte_carlo);
}

MeanCheckFile parse_mean_check(std::istream& input, const std::string& path, const std::string& cell) {
  MeanCheckFile file;
  file.path = path;
  file.found = true;
  std::map<std::tuple<Arc, std::string, std::string>, int> seen;  // line of each group, table and point
  read_rows(input, path, kMeanCheckHeader, file.problems, [&](RowReader& reader, int number) {
    MeanCheckRow row;
    row.line = number;
    row.arc = {cell, reader.text(0), reader.text(1), reader.text(2)};
    row.table = reader.text(3);
    row.point = reader.text(4);
    check_arc_fields(reader, row.arc, row.table);
    if (!contains(kMeanCheckPointNames, row.point)) reader.problem("'" + row.point + "' is not a mean check point");
    row.slew = reader.number(5);
    row.load = reader.number(6);
    row.samples = reader.count(7);
    row.failed = reader.count(8);
    row.plain_mean = reader.number(9);
    row.cv_mean = reader.number(10);
    row.cv_mean_error = reader.not_negative(11);
    check_counts(reader, row.samples, row.failed);
    if (!reader.good()) return;
    auto key = std::make_tuple(row.arc, row.table, row.point);
    if (seen.count(key)) {
      reader.problem("repeats line " + std::to_string(seen[key]));
      return;
    }
    seen[key] = number;
    file.rows.push_back(row);
  });
  return file;
}

MeanCheckFile read_mean_check(const std::string& path, const std::string& cell) {
  return read_file<MeanCheckFile>(path, cell, parse_mean_check);
}

// MEAN FILES

using PointKey = std::tuple<Arc, std::string, std::string>;  // group, table, point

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

// Every table of the cell's groups in the mean library needs a row at each of its play-back points
// that is named in points.
void require_points(const LibraryView& mean, const std::string& cell, const std::set<PointKey>& seen,
                    const std::vector<std::string>& points, const std::string& head, const std::string& path,
                    CheckResult& result) {
  for (const auto& [arc, group] : mean.groups) {
    if (arc.cell != cell) continue;
    for (const auto& [kind, table] : group.tables) {
      std::string name = head + mean.path + ": " + arc.label() + " " + kind + ": ";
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

// MEAN PLAY-BACK

std::string mean_playback_path(const std::string& build, const std::string& flavour, const std::string& corner,
                               const std::string& cell) {
  return (fs::path(build) / "model" / flavour / corner / (cell + ".meanplayback.csv")).string();
}

MeanPlaybackFile parse_mean_playback(std::istream& input, const std::string& path, const std::string& cell) {
  MeanPlaybackFile file;
  file.path = path;
  file.found = true;
  std::map<std::tuple<Arc, std::string, std::string>, int> seen;
  read_rows(input, path, kMeanPlaybackHeader, file.problems, [&](RowReader& reader, int number) {
    MeanPlaybackRow row;
    row.line = number;
    row.arc = {cell, reader.text(0), reader.text(1), reader.text(2)};
    row.table = reader.text(3);
    row.point = reader.text(4);
    check_arc_fields(reader, row.arc, row.table);
    if (!contains(kPlaybackPointNames, row.point)) reader.problem("'" + row.point + "' is not a play-back point");
    row.slew = reader.number(5);
    row.load = reader.number(6);
    row.typical = reader.number(7);
    row.model_mean = reader.number(8);
    if (!reader.good()) return;
    auto key = std::make_tuple(row.arc, row.table, row.point);
    if (seen.count(key)) {
      reader.problem("repeats line " + std::to_string(seen[key]));
      return;
    }
    seen[key] = number;
    file.rows.push_back(row);
  });
  return file;
}

MeanPlaybackFile read_mean_playback(const std::string& path, const std::string& cell) {
  return read_file<MeanPlaybackFile>(path, cell, parse_mean_playback);
}

CheckResult check_mean_playback(const LibraryView& mean, const std::map<std::string, MeanPlaybackFile>& files,
                                const LibraryView* typical) {
  CheckResult result;
  std::string head = "verify: miss: mean play-back: ";
  for (const auto& cell : mean.cells) {
    auto found = files.find(cell);
    if (found == files.end() || !found->second.found) {
      result.misses.push_back(head + mean.path + ": cell " + cell + " has no mean play-back file" +
                              (found == files.end() ? std::string() : " " + found->second.path));
      continue;
    }
    const MeanPlaybackFile& file = found->second;
    for (const auto& problem : file.problems) result.misses.push_back(head + problem);

    std::set<PointKey> seen;
    std::set<Arc> left_out;
    for (const auto& row : file.rows) {
      const model::Table* table = mean_table_of(row, mean, typical, file.path, head, "mean play-back rows", left_out, result);
      if (!table) continue;
      seen.insert({row.arc, row.table, row.point});

      // JUDGEMENT
      ++result.checked;
      double written = table->at(row.slew, row.load);
      double error = playback_error(written, row.model_mean, mean.picoseconds);
      std::string name = row.arc.label() + " " + row.table + " " + row.point;
      if (error > result.worst) {
        result.worst = error;
        result.worst_where = name;
      }
      if (error > 1)
        result.misses.push_back(head + mean.path + ": " + name + " at slew " + format(row.slew) + ", load " +
                                format(row.load) + ": written " + format(written) + ", model mean " +
                                format(row.model_mean) + ", error " + format(error, 4) + " of the bound");
    }

    require_points(mean, cell, seen, kPlaybackPointNames, head, file.path, result);
  }
  return result;
}

// MEAN CHECK POINTS

CheckResult check_mean_points(const LibraryView& mean, const std::map<std::string, MeanCheckFile>& files,
                              const LibraryView* typical) {
  CheckResult result;
  std::string head = "verify: miss: mean check: ";

  for (const auto& cell : mean.cells) {
    auto found = files.find(cell);
    if (found == files.end() || !found->second.found) {
      result.misses.push_back(head + mean.path + ": cell " + cell + " has no mean check file" +
                              (found == files.end() ? std::string() : " " + found->second.path));
      continue;
    }
    const MeanCheckFile& file = found->second;
    for (const auto& problem : file.problems) result.misses.push_back(head + problem);

    std::set<PointKey> seen;
    std::set<Arc> left_out;
    for (const auto& row : file.rows) {
      const model::Table* table = mean_table_of(row, mean, typical, file.path, head, "mean check rows", left_out, result);
      if (!table) continue;
      seen.insert({row.arc, row.table, row.point});

      // JUDGEMENT
      ++result.checked;
      if (result.checked == 1 || row.samples < result.least_samples) result.least_samples = row.samples;
      if (row.samples > result.largest_samples) result.largest_samples = row.samples;
      double written = table->at(row.slew, row.load);
      double error = playback_error(written, row.cv_mean, mean.picoseconds);
      double bound = std::max(0.05 * std::abs(row.cv_mean), 2.0 / mean.picoseconds);
      std::string name = row.arc.label() + " " + row.table + " " + row.point;
      std::string at = " at slew " + format(row.slew) + ", load " + format(row.load);
      if (error > result.worst) {
        result.worst = error;
        result.worst_where = name;
      }
      if (error > 1)
        result.misses.push_back(head + mean.path + ": " + name + at + ": written " + format(written) +
                                ", control-variate mean " + format(row.cv_mean) + ", error " + format(error, 4) +
                                " of the bound");
      if (row.samples < kMeanCheckPilot || row.samples > kMeanCheckLimit)
        result.misses.push_back(head + mean.path + ": " + name + at + ": " + std::to_string(row.samples) +
                                " samples, outside the " + std::to_string(kMeanCheckPilot) + " to " +
                                std::to_string(kMeanCheckLimit) + " of a mean check point");
      if (row.cv_mean_error > bound / 4)
        result.misses.push_back(head + mean.path + ": " + name + at + ": undecided, standard error " +
                                format(row.cv_mean_error, 4) + " above a quarter of the bound " + format(bound / 4, 4) +
                                " after " + std::to_string(row.samples) + " samples");
    }

    require_points(mean, cell, seen, kMeanCheckPointNames, head, file.path, result);
  }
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
    auto run = runs.find(cell);
    if (run == runs.end() || !run->second.found) {
      result.misses.push_back(head + mean.path + ": cell " + cell + " has no Monte Carlo file" +
                              (run == runs.end() ? std::string() : " " + run->second.path));
    } else {
      const MonteCarloFile& file = run->second;
      for (const auto& problem : file.problems) result.misses.push_back(head + problem);
      std::set<std::pair<Arc, std::string>> covered;
      for (const auto& row : file.rows) {
        if (row.role != "reference") continue;
        covered.insert({row.arc, row.table});
        judge(file.path, row.line, row.arc.label() + " " + row.table + " reference", row.failed, row.samples);
      }
      for (const auto& [arc, group] : mean.groups) {
        if (arc.cell != cell) continue;
        for (const auto& [kind, table] : group.tables)
          if (!covered.count({arc, kind}))
            result.misses.push_back(head + mean.path + ": " + arc.label() + " " + kind + ": no reference row in " +
                                    file.path);
      }
    }

    // MEAN CHECK RUNS
    auto check = checks.find(cell);
    if (check == checks.end() || !check->second.found) {
      result.misses.push_back(head + mean.path + ": cell " + cell + " has no mean check file" +
                              (check == checks.end() ? std::string() : " " + check->second.path));
      continue;
    }
    for (const auto& problem : check->second.problems) result.misses.push_back(head + problem);
    for (const auto& row : check->second.rows)
      judge(check->second.path, row.line, row.arc.label() + " " + row.table + " " + row.point, row.failed, row.samples);
  }
  return result;
}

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
    auto found = runs.find(cell);
    if (found == runs.end() || !found->second.found) {
      result.misses.push_back(head + mean.path + ": cell " + cell + " has no Monte Carlo file" +
                              (found == runs.end() ? std::string() : " " + found->second.path));
      continue;
    }
    const MonteCarloFile& file = found->second;
    for (const auto& problem : file.problems) result.misses.push_back(head + problem);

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

// TOOLS

CheckResult check_opensta(const std::string& library, const std::string& folder) {
  CheckResult result;
  result.checked = 1;
  std::string head = "verify: miss: opensta: " + library + ": ";
  if (!on_path("sta")) {
    result.misses.push_back("verify: miss: opensta: sta is not on PATH");
    result.summary = "not run";
    return result;
  }
  if (!fs::is_regular_file(library)) {
    result.misses.push_back(head + "no such file");
    result.summary = "not run";
    return result;
  }

  std::string script = (fs::path(folder) / "read_liberty.tcl").string();
  std::ofstream(script) << "read_liberty {" << fs::absolute(library).string() << "}\n";
  ToolRun run = run_tool({"sta", "-no_init", "-no_splash", "-exit", script}, (fs::path(folder) / "sta.log").string());
  for (const auto& line : run.lines)
    if (line.find("Warning") != std::string::npos || line.find("Error") != std::string::npos)
      result.misses.push_back(head + line);
  if (run.status != 0) result.misses.push_back(head + "sta exited with status " + std::to_string(run.status));
  result.summary = result.misses.empty() ? "read with no warning" : "not read cleanly";
  return result;
}

CheckResult check_yosys(const std::string& design, const std::string& library, const std::string& folder) {
  CheckResult result;
  result.checked = 1;
  result.summary = "not mapped";
  std::string head = "verify: miss: yosys: " + library + ": ";
  if (!on_path("yosys")) {
    result.misses.push_back("verify: miss: yosys: yosys is not on PATH");
    return result;
  }
  if (!fs::is_regular_file(design)) {
    result.misses.push_back(head + "design " + design + " does not exist");
    return result;
  }
  if (!fs::is_regular_file(library)) {
    result.misses.push_back(head + "no such file");
    return result;
  }

  std::string liberty = fs::absolute(library).string();
  std::string script = "read_verilog " + fs::absolute(design).string() + "; synth -top " + fs::path(design).stem().string() +
                       "; abc -liberty " + liberty + "; opt_clean; stat -liberty " + liberty;
  ToolRun run = run_tool({"yosys", "-p", script}, (fs::path(folder) / "yosys.log").string());
  if (run.status != 0) {
    int shown = 0;
    for (const auto& line : run.lines)
      if ((line.find("ERROR") != std::string::npos || line.find("error") != std::string::npos) && shown++ < 5)
        result.misses.push_back(head + line);
    result.misses.push_back(head + "yosys exited with status " + std::to_string(run.status));
    return result;
  }

  // abc's scorr prints this note on every combinational design, and it is the only line let through.
  static const std::regex warning("ERROR|^Warning|Warning:");
  for (const auto& line : run.lines)
    if (std::regex_search(line, warning) && line.find("ABC: Warning: The network is combinational") == std::string::npos)
      result.misses.push_back(head + line);
  if (!result.misses.empty()) return result;

  static const std::regex total(R"(^ +([0-9]+) +([0-9.]+) +cells$)");
  static const std::regex used(R"(^ +([0-9]+) +[0-9.]+ +([A-Za-z0-9]+_ASAP7_75t_[A-Z]+)$)");
  std::string count;
  std::map<std::string, std::string> cells;
  std::smatch match;
  for (const auto& line : run.lines) {
    if (std::regex_match(line, match, total)) count = match[1].str() + " cells, area " + match[2].str();
    if (std::regex_match(line, match, used)) cells[match[2].str()] = match[1].str();
  }
  if (count.empty()) {
    result.misses.push_back(head + "no cell count in the stat report");
    return result;
  }
  std::vector<std::string> listed;
  for (const auto& [name, number] : cells) listed.push_back(name + " " + number);
  result.summary = count + (listed.empty() ? "" : " (" + join(listed, ", ") + ")");
  return result;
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

}  // namespace csv

}  // namespace racorr::app
