#include "kit/cell_list.h"

#include <cctype>
#include <fstream>
#include <regex>
#include <set>
#include <sstream>

#include "kit/kit.h"

namespace racorr::kit {

std::vector<CellEntry> read_cell_list(const std::string& path) {
  std::ifstream input(path);
  if (!input) throw KitError("cell list " + path + ": cannot open");
  std::vector<CellEntry> entries;
  std::set<std::string> seen;
  std::string line;
  int number = 0;
  static const std::regex name_pattern("[A-Za-z][A-Za-z0-9_]*");
  while (std::getline(input, line)) {
    ++number;
    size_t hash = line.find('#');
    if (hash != std::string::npos) line.erase(hash);
    std::istringstream words(line);
    std::string name, extra;
    if (!(words >> name)) continue;
    std::string where = path + ":" + std::to_string(number);
    if (words >> extra) throw KitError(where + ": one cell name a line, found '" + extra + "' after " + name);
    if (!std::regex_match(name, name_pattern)) throw KitError(where + ": '" + name + "' is not a cell name");
    if (!seen.insert(name).second) throw KitError(where + ": " + name + " is listed twice");
    entries.push_back({name, number});
  }
  if (entries.empty()) throw KitError("cell list " + path + " holds no cell");
  return entries;
}

std::vector<LeaveOut> read_leave_out(const std::string& path) {
  std::ifstream input(path);
  if (!input) throw KitError("leave-out file " + path + ": cannot open");
  std::vector<LeaveOut> entries;
  std::set<std::pair<std::string, std::string>> seen;
  std::string line;
  for (int number = 1; std::getline(input, line); ++number) {
    size_t hash = line.find('#');
    if (hash != std::string::npos) line.erase(hash);
    std::istringstream words(line);
    LeaveOut entry;
    entry.line = number;
    if (!(words >> entry.cell)) continue;
    std::string where = path + ":" + std::to_string(number);
    if (!(words >> entry.corner) || !std::getline(words >> std::ws, entry.reason) || entry.reason.empty())
      throw KitError(where + ": expected 'CELL CORNER reason'");
    while (!entry.reason.empty() && std::isspace(static_cast<unsigned char>(entry.reason.back()))) entry.reason.pop_back();
    if (!seen.insert({entry.cell, entry.corner}).second)
      throw KitError(where + ": " + entry.cell + " at " + entry.corner + " is named twice");
    entries.push_back(entry);
  }
  return entries;
}

}  // namespace racorr::kit
