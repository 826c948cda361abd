#include "sim/deck.h"

#include <cstdio>
#include <fstream>
#include <set>
#include <sstream>

namespace racorr::sim {

std::string read_template(const std::string& decks_dir, const std::string& name) {
  std::string path = decks_dir + "/" + name;
  std::ifstream input(path);
  if (!input) throw DeckError("deck template " + path + ": cannot open");
  std::ostringstream buffer;
  buffer << input.rdbuf();
  return buffer.str();
}

std::string fill(const std::string& text, const std::map<std::string, std::string>& values, const std::string& source) {
  std::string out;
  std::set<std::string> used;
  size_t pos = 0;
  while (true) {
    size_t open = text.find("{{", pos);
    if (open == std::string::npos) {
      out += text.substr(pos);
      break;
    }
    size_t close = text.find("}}", open + 2);
    if (close == std::string::npos) throw DeckError(source + ": '{{' is not closed");
    std::string key = text.substr(open + 2, close - open - 2);
    auto found = values.find(key);
    if (found == values.end()) throw DeckError(source + ": no value for {{" + key + "}}");
    used.insert(key);
    out += text.substr(pos, open - pos);
    out += found->second;
    pos = close + 2;
  }
  for (const auto& [key, value] : values)
    if (!used.count(key)) throw DeckError(source + ": value '" + key + "' has no place in the template");
  return out;
}

std::string number(double value) {
  char buffer[64];
  std::snprintf(buffer, sizeof buffer, "%.9g", value);
  return buffer;
}

std::string ps(double seconds) { return number(seconds * 1e12) + "p"; }

std::string ff(double farads) { return number(farads * 1e15) + "f"; }

}  // namespace racorr::sim
