#pragma once

#include <functional>
#include <string>
#include <vector>

namespace racorr::sim {

struct Job {
  std::string name;
  double cost = 0;  // the order of the jobs: the largest start first
  std::function<void()> work;
};

struct JobFailure {
  std::string name;
  std::string message;
};

long available_memory_kilobytes();

// Runs every job on at most `workers` threads, longest first, and holds back a new job while
// less than `reserve_kilobytes` of memory is free and another job is running.
std::vector<JobFailure> run_pool(std::vector<Job> jobs, int workers, long reserve_kilobytes);

}  // namespace racorr::sim
