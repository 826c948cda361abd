#include "sim/interrupt.h"

#include <pthread.h>
#include <signal.h>

#include <atomic>
#include <mutex>
#include <set>
#include <thread>

namespace racorr::sim {

namespace {

std::atomic<bool> stopping{false};
std::atomic<int> stopped_by{0};
std::mutex children_lock;
std::set<pid_t> children;

void kill_children() {
  std::lock_guard<std::mutex> guard(children_lock);
  for (pid_t child : children) kill(child, SIGKILL);
}

}  // namespace

void watch_interrupts() {
  static std::once_flag started;
  std::call_once(started, [] {
    sigset_t signals;
    sigemptyset(&signals);
    sigaddset(&signals, SIGINT);
    sigaddset(&signals, SIGTERM);
    pthread_sigmask(SIG_BLOCK, &signals, nullptr);
    std::thread([signals] {
      int signal = 0;
      while (sigwait(&signals, &signal) == 0) {
        stopped_by = signal;
        stopping = true;
        kill_children();
      }
    }).detach();
  });
}

bool stop_requested() { return stopping; }

void request_stop() {
  stopping = true;
  kill_children();
}

int stop_signal() { return stopped_by; }

void add_child(pid_t child) {
  std::lock_guard<std::mutex> guard(children_lock);
  children.insert(child);
  if (stopping) kill(child, SIGKILL);
}

void remove_child(pid_t child) {
  std::lock_guard<std::mutex> guard(children_lock);
  children.erase(child);
}

}  // namespace racorr::sim
