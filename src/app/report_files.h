#pragma once

#include <functional>
#include <map>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

namespace racorr::app {

struct ReportError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// Writes text to a temporary file beside path and renames it into place, so a reader or a stop
// never sees half a file.
void write_atomically(const std::string& path, const std::string& text);

// A tab-separated report keyed by two columns (cell and corner). Rows of earlier runs are read
// from the file and kept unless this run writes a row with the same key.
class KeyedTable {
 public:
  KeyedTable(std::string path, std::string header, size_t first_key = 1, size_t second_key = 2);

  // Every row of the file, whose header must be this one; throws ReportError naming the file and
  // line otherwise. A missing file holds no row.
  void load();
  // Replaces every earlier row of the key, or adds it.
  void put(const std::string& first, const std::string& second, const std::vector<std::string>& lines);
  void forget(const std::string& first, const std::string& second);  // earlier rows of the key
  void save() const;

  const std::vector<std::pair<std::pair<std::string, std::string>, std::vector<std::string>>>& rows() const {
    return rows_;
  }
  const std::string& path() const { return path_; }

 private:
  std::string path_, header_;
  size_t first_key_, second_key_;
  std::vector<std::pair<std::pair<std::string, std::string>, std::vector<std::string>>> rows_;  // in order
};

std::vector<std::string> tab_fields(const std::string& line);

}  // namespace racorr::app
