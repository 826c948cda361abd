#include "app/signoff_corners.h"

#include <algorithm>
#include <sstream>
#include <stdexcept>

#include "sim/deck.h"

namespace racorr::app {

namespace {

// The text of a corners file; extra lines go into [library] and into every [[corner]].
std::string corners_text(const std::string& verb, const std::string& flavour, const std::vector<CornerLibrary>& libraries,
                         const std::vector<std::string>& cells, const std::string& library_lines,
                         const std::string& corner_lines) {
  std::ostringstream out;
  out << "# Written by racorr " << verb << " for flavour " << flavour << "; rerun it rather than editing this file.\n\n";
  out << "[library]\ncells = [";
  for (size_t i = 0; i < cells.size(); ++i) out << (i ? ", " : "") << "\"" << cells[i] << "\"";
  out << "]\n" << library_lines;
  for (const auto& item : libraries) {
    out << "\n[[corner]]\n"
        << "name = \"" << item.corner.name << (item.view == "typical" ? "" : "_" + item.view) << "\"\n"
        << "process = \"" << kit::process_name(item.corner.process) << "\"\n"
        << "vdd = " << sim::number(item.corner.vdd) << "\n"
        << "temp = " << sim::number(item.corner.temperature) << "\n"
        << "lib = [\"" << item.lib_path << "\"]\n"
        << corner_lines;
  }
  return out.str();
}

}  // namespace

std::string signoff_corners(const std::string& flavour, const std::vector<CornerLibrary>& libraries,
                            const std::vector<std::string>& cells) {
  return corners_text("char", flavour, libraries, cells, "", "");
}

std::string aged_signoff_corners(const std::string& flavour, const std::vector<CornerLibrary>& libraries,
                                 const std::vector<std::string>& cells, const std::string& netlist,
                                 const std::string& unlike_kit) {
  return corners_text("age", flavour, libraries, cells, "netlist = \"" + netlist + "\"\n",
                      "unlike_kit = \"" + unlike_kit + "\"\n");
}

namespace {

struct CornersText {
  std::vector<std::string> head, library;  // lines before [library], and of the [library] table
  std::vector<std::string> cells;
  std::vector<std::pair<std::string, std::string>> corners;  // name and block text
  std::vector<std::string> libs;                              // lib path of each corner
};

std::string quoted(const std::string& line) {
  size_t open = line.find('"'), close = line.find('"', open + 1);
  return open == std::string::npos || close == std::string::npos ? "" : line.substr(open + 1, close - open - 1);
}

CornersText parse_corners(const std::string& text, const std::string& path) {
  CornersText parsed;
  std::istringstream input(text);
  std::string line, block, name, lib;
  enum { kHead, kLibrary, kCorner } part = kHead;
  auto end_block = [&]() {
    if (part != kCorner) return;
    if (name.empty() || lib.empty()) throw std::runtime_error(path + ": a [[corner]] has no name or no lib");
    parsed.corners.push_back({name, block});
    parsed.libs.push_back(lib);
    block.clear();
    name.clear();
    lib.clear();
  };
  while (std::getline(input, line)) {
    if (line == "[library]") {
      end_block();
      part = kLibrary;
      continue;
    }
    if (line == "[[corner]]") {
      end_block();
      part = kCorner;
      block = line + "\n";
      continue;
    }
    if (part == kHead) parsed.head.push_back(line);
    if (part == kLibrary && !line.empty()) {
      if (line.rfind("cells = [", 0) == 0) {
        std::string list = line.substr(9);
        for (size_t open = list.find('"'); open != std::string::npos;) {
          size_t close = list.find('"', open + 1);
          if (close == std::string::npos) throw std::runtime_error(path + ": the cells list is not closed: " + line);
          parsed.cells.push_back(list.substr(open + 1, close - open - 1));
          open = list.find('"', close + 1);
        }
      } else {
        parsed.library.push_back(line);
      }
    }
    if (part == kCorner && !line.empty()) {
      block += line + "\n";
      if (line.rfind("name = ", 0) == 0) name = quoted(line);
      if (line.rfind("lib = ", 0) == 0) lib = quoted(line);
    }
  }
  end_block();
  return parsed;
}

}  // namespace

std::string merge_corners(const std::string& written, const std::string& earlier, const std::string& earlier_path,
                          const std::function<bool(const std::string&)>& exists) {
  CornersText now = parse_corners(written, "the corners file written now");
  CornersText before = parse_corners(earlier, earlier_path);
  std::vector<std::string> cells = now.cells;
  std::vector<std::pair<std::string, std::string>> corners = now.corners;
  for (size_t k = 0; k < before.corners.size(); ++k) {
    bool rewritten = std::any_of(now.corners.begin(), now.corners.end(),
                                 [&](const auto& corner) { return corner.first == before.corners[k].first; });
    if (rewritten || !exists(before.libs[k])) continue;
    corners.push_back(before.corners[k]);
    for (const auto& cell : before.cells)
      if (std::find(cells.begin(), cells.end(), cell) == cells.end()) cells.push_back(cell);
  }
  std::ostringstream out;
  for (const auto& line : now.head) out << line << "\n";
  out << "[library]\ncells = [";
  for (size_t i = 0; i < cells.size(); ++i) out << (i ? ", " : "") << "\"" << cells[i] << "\"";
  out << "]\n";
  for (const auto& line : now.library) out << line << "\n";
  for (const auto& corner : corners) out << "\n" << corner.second;
  return out.str();
}

}  // namespace racorr::app
