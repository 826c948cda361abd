#pragma once

#include <deque>
#include <map>
#include <string>
#include <vector>

#include "app/aging_plan.h"
#include "app/char_options.h"
#include "app/characterise.h"
#include "app/report_files.h"
#include "app/run_report.h"
#include "kit/kit.h"
#include "sim/device_sweep.h"

namespace racorr::app {

struct Job {
  const kit::Cell* cell;
  kit::Corner corner;
  double cost = 0;
  TypicalResult result;
  const AgedCell* aged = nullptr;  // the aged run of the cell and corner; null for the fresh one
};

// Fresh and aged outputs of a flavour and corner go to their own folders and libraries.
std::string prefix(bool aged);

// The order of the jobs, the costliest first: a session grows with its devices (two runs each at
// every lattice point) and its timing groups, and with the delays of a low supply.
double job_cost(size_t timing_groups, size_t devices, double vdd);

// One flavour's corners, each written as soon as its last job ends.
struct FlavourRun {
  std::map<kit::Process, kit::Header> headers;
  std::vector<kit::Corner> corners;
  std::map<std::string, int> outstanding;  // jobs not ended, by prefix and corner
  std::map<std::string, std::string> libraries;  // written library path, by prefix and corner
  std::map<std::string, std::string> mean_libraries;
  std::vector<std::string> written_cells, aged_cells;
  sim::DeviceSigma sigma;
};

// The files of a run: libraries, corners files, the aged netlists and the view rows. Libraries of a
// corner are written when its last job ends, so a run that is stopped keeps every corner it
// finished and a rerun takes the rest from the cache.
class RunOutput {
 public:
  RunOutput(const CharOptions& options, const Settings& settings, std::vector<Job>& jobs,
            std::map<std::string, FlavourRun>& flavours, RunReport& report);

  void corner(const std::string& code, const kit::Corner& corner, bool aged);
  void corners_file(const std::string& code);
  // The rows of a job in views.tsv or aged_views.tsv, kept by cell and corner over runs.
  void views_rows(const Job& job);
  const std::vector<std::string>& written() const { return written_; }

 private:
  void save_corners(const std::string& path, const std::string& text);

  const CharOptions& options;
  const Settings& settings;
  std::vector<Job>& jobs;
  std::map<std::string, FlavourRun>& flavours;
  RunReport* report;
  KeyedTable views_, aged_views_;
  std::vector<std::string> written_;
};

// The shifts and lifetimes of the aged corners, and at every aged cell and corner the fresh model
// read at the aged effective shift beside the aged runs.
void write_aging_reports(const std::string& folder, const std::vector<Job>& jobs, const std::deque<AgedCell>& aged,
                         const std::vector<CornerLifetime>& lifetimes, std::map<std::string, FlavourRun>& flavours);


// The end of a run: pairs finished, taken whole from the cache, left out with their first reason
// and not reached, and the libraries written.
std::string run_summary(const std::vector<Job>& jobs, const std::vector<const Job*>& finished,
                        const std::vector<std::string>& written, bool stopped);

}  // namespace racorr::app
