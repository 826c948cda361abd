#pragma once

#include <fstream>
#include <string>
#include <vector>

#include "app/characterise.h"
#include "kit/kit.h"
#include "kit/supply.h"
#include "sim/device_sweep.h"

namespace racorr::app {

// build/report/char.md for people and char.tsv for tools/run_report.py. Every line is flushed as
// it is written, so a run that is stopped keeps what it finished.
class RunReport {
 public:
  RunReport(const std::string& folder, const std::vector<std::string>& arguments);

  void flavour(const std::string& code, const sim::FlavourThreshold& threshold, const sim::DeviceSigma& sigma,
               size_t corners);
  void left_out(const std::string& cell, const std::string& corner, const std::string& reason);
  void unbuilt(const std::string& cell, const std::string& reason);  // at every corner
  void row(const std::string& cell, const std::string& corner, const TypicalResult& result);
  // Failures and notes of every job, then crashes of the pool.
  void close(const std::vector<std::pair<std::string, const TypicalResult*>>& results,
             const std::vector<std::string>& crashes);

  std::string path() const { return markdown_path_; }

 private:
  void table_header();

  std::string markdown_path_;
  std::ofstream markdown_, table_;
  bool rows_started_ = false;
};

// build/report/arcs.tsv: every timing group of the kit's cells, for the run report's arc types.
void write_arc_list(const std::string& path, const std::vector<kit::Cell>& cells);

}  // namespace racorr::app
