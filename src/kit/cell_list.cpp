#include "kit/cell_list.h"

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

}  // namespace racorr::kit
