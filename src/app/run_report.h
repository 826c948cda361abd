#pragma once

#include <fstream>
#include <set>
#include <string>
#include <vector>

#include "app/characterise.h"
#include "app/report_files.h"
#include "kit/kit.h"
#include "kit/supply.h"
#include "sim/device_sweep.h"

namespace racorr::app {

// build/report/char.md for people and char.tsv for tools/run_report.py. Rows are kept by cell and
// corner over runs in the same build folder, and both files are written whole after every row, so
// a run that is stopped keeps what it finished and a later run on fewer corners keeps the others.
class RunReport {
 public:
  RunReport(const std::string& folder, const std::vector<std::string>& arguments, const std::string& verb = "char");

  void flavour(const std::string& code, const sim::FlavourThreshold& threshold, const sim::DeviceSigma& sigma,
               size_t corners);
  void left_out(const std::string& cell, const std::string& corner, const std::string& reason);
  void unbuilt(const std::string& cell, const std::string& reason);  // at every corner
  void row(const std::string& cell, const std::string& corner, const TypicalResult& result);
  // Failures and notes of every job, then crashes of the pool.
  void close(const std::vector<std::pair<std::string, const TypicalResult*>>& results,
             const std::vector<std::string>& crashes);

  std::string path() const { return markdown_path_; }
  size_t earlier_rows() const { return earlier_; }

 private:
  void save();

  std::string markdown_path_;
  std::string head_, tail_;
  KeyedTable table_;
  size_t earlier_ = 0;
  std::set<std::pair<std::string, std::string>> this_run_;
};

// build/report/arcs.tsv: every timing group of the kit's cells, for the run report's arc types.
void write_arc_list(const std::string& path, const std::vector<kit::Cell>& cells);

}  // namespace racorr::app
