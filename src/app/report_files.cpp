#include "app/report_files.h"

#include <unistd.h>

#include <algorithm>
#include <filesystem>
#include <fstream>
#include <sstream>

namespace fs = std::filesystem;

namespace racorr::app {

void write_atomically(const std::string& path, const std::string& text) {
  fs::create_directories(fs::path(path).parent_path().empty() ? fs::path(".") : fs::path(path).parent_path());
  std::string temporary = path + ".tmp" + std::to_string(getpid());
  {
    std::ofstream out(temporary, std::ios::trunc);
    out << text;
    out.flush();
    if (!out) throw ReportError("cannot write " + temporary);
  }
  std::error_code error;
  fs::rename(temporary, path, error);
  if (error) throw ReportError("cannot rename " + temporary + " to " + path + ": " + error.message());
}

std::vector<std::string> tab_fields(const std::string& line) {
  std::vector<std::string> fields;
  std::string field;
  std::istringstream stream(line);
  while (std::getline(stream, field, '\t')) fields.push_back(field);
  if (!line.empty() && line.back() == '\t') fields.push_back("");
  return fields;
}

KeyedTable::KeyedTable(std::string path, std::string header, size_t first_key, size_t second_key)
    : path_(std::move(path)), header_(std::move(header)), first_key_(first_key), second_key_(second_key) {
  while (!header_.empty() && header_.back() == '\n') header_.pop_back();
}

void KeyedTable::load() {
  rows_.clear();
  std::ifstream input(path_);
  if (!input) return;
  std::string line;
  int number = 1;
  if (!std::getline(input, line) || line != header_)
    throw ReportError(path_ + ":1: the header is not that of this racorr; move the file away to start a new report");
  size_t columns = tab_fields(header_).size();
  while (std::getline(input, line)) {
    ++number;
    if (line.empty()) continue;
    std::vector<std::string> fields = tab_fields(line);
    if (fields.size() != columns)
      throw ReportError(path_ + ":" + std::to_string(number) + ": " + std::to_string(fields.size()) +
                        " fields where the header has " + std::to_string(columns));
    std::pair<std::string, std::string> key{fields[first_key_], fields[second_key_]};
    auto found = std::find_if(rows_.begin(), rows_.end(), [&](const auto& row) { return row.first == key; });
    if (found == rows_.end())
      rows_.push_back({key, {line}});
    else
      found->second.push_back(line);
  }
}

void KeyedTable::put(const std::string& first, const std::string& second, const std::vector<std::string>& lines) {
  std::pair<std::string, std::string> key{first, second};
  auto found = std::find_if(rows_.begin(), rows_.end(), [&](const auto& row) { return row.first == key; });
  if (found == rows_.end())
    rows_.push_back({key, lines});
  else
    found->second = lines;
}

void KeyedTable::forget(const std::string& first, const std::string& second) {
  std::pair<std::string, std::string> key{first, second};
  rows_.erase(std::remove_if(rows_.begin(), rows_.end(), [&](const auto& row) { return row.first == key; }),
              rows_.end());
}

void KeyedTable::save() const {
  std::ostringstream text;
  text << header_ << "\n";
  for (const auto& row : rows_)
    for (const auto& line : row.second) text << line << "\n";
  write_atomically(path_, text.str());
}

}  // namespace racorr::app
