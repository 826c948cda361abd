#pragma once

#include <stdexcept>
#include <sys/types.h>

namespace racorr::sim {

struct Interrupted : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// SIGINT and SIGTERM are taken by a thread of their own from here on, so that a stop kills the
// running ngspice sessions and lets the run report what it finished. Call before any thread starts.
void watch_interrupts();

bool stop_requested();
void request_stop();  // as a signal does; for tests
int stop_signal();    // the signal that stopped the run, 0 if none

// ngspice sessions that a stop must kill.
void add_child(pid_t child);
void remove_child(pid_t child);

}  // namespace racorr::sim
