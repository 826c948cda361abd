#include "sim/pool.h"

#include "sim/interrupt.h"

#include <algorithm>
#include <atomic>
#include <chrono>
#include <condition_variable>
#include <fstream>
#include <mutex>
#include <sstream>
#include <thread>

namespace racorr::sim {

long available_memory_kilobytes() {
  std::ifstream input("/proc/meminfo");
  std::string line;
  while (std::getline(input, line)) {
    std::istringstream words(line);
    std::string key;
    long value = 0;
    words >> key >> value;
    if (key == "MemAvailable:") return value;
  }
  return -1;
}

std::vector<JobFailure> run_pool(std::vector<Job> jobs, int workers, long reserve_kilobytes) {
  std::stable_sort(jobs.begin(), jobs.end(), [](const Job& a, const Job& b) { return a.cost > b.cost; });
  if (workers < 1) workers = 1;
  std::mutex lock;
  std::condition_variable changed;
  size_t next = 0;
  int running = 0;
  std::vector<JobFailure> failures;

  auto worker = [&]() {
    for (;;) {
      size_t index;
      {
        std::unique_lock<std::mutex> guard(lock);
        for (;;) {
          if (next >= jobs.size() || stop_requested()) return;
          long free_kb = available_memory_kilobytes();
          if (running == 0 || free_kb < 0 || free_kb >= reserve_kilobytes) break;
          changed.wait_for(guard, std::chrono::milliseconds(500));
        }
        index = next++;
        ++running;
      }
      try {
        jobs[index].work();
      } catch (const std::exception& error) {
        std::lock_guard<std::mutex> guard(lock);
        failures.push_back({jobs[index].name, error.what()});
      }
      {
        std::lock_guard<std::mutex> guard(lock);
        --running;
      }
      changed.notify_all();
    }
  };

  std::vector<std::thread> threads;
  for (int i = 0; i < workers; ++i) threads.emplace_back(worker);
  for (auto& thread : threads) thread.join();
  return failures;
}

}  // namespace racorr::sim
