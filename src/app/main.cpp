#include <csignal>
#include <iostream>
#include <string>
#include <vector>

#include "app/char_options.h"
#include "app/verbs.h"
#include "sim/interrupt.h"

namespace {

const char* kUsage =
    "usage: racorr VERB [options]    racorr VERB --help    racorr --version\n"
    "\n"
    "  char      typical Liberty of a cell list over supplies, temperatures and the kit corners\n"
    "  age       the views of char, and the same views again with NBTI-aged PMOS thresholds\n"
    "  fallout   aged fall-out against the fresh late point (not built yet)\n"
    "  path      cell chains timed in OpenSTA against chain Monte Carlo (not built yet)\n"
    "  verify    checks of the early and late views (ordering, reference entry, play-back, OpenSTA, Yosys)\n"
    "\n"
    "The kit is read from $PDK_ROOT/asap7 and the flow platform from $FLOW_HOME/platforms/asap7.\n";

int not_built(const std::string& verb) {
  std::cerr << "racorr " << verb << ": this verb is not built yet (signoff/pending lists it)\n";
  return 2;
}

}  // namespace

int main(int argc, char** argv) {
  std::vector<std::string> arguments(argv + 1, argv + argc);
  if (arguments.empty()) {
    std::cerr << kUsage;
    return 2;
  }
  std::string verb = arguments[0];
  arguments.erase(arguments.begin());
  if (verb == "--help" || verb == "-h" || verb == "help") {
    if (verb == "help" && !arguments.empty()) {
      verb = arguments[0];
      arguments = {"--help"};
    } else {
      std::cout << kUsage;
      return 0;
    }
  }
  if (verb == "--version") {
    std::cout << "racorr " << RACORR_VERSION << "\n";
    return 0;
  }
  try {
    if (verb == "char") return racorr::app::run_char(arguments);
    if (verb == "verify") return racorr::app::run_verify(arguments);
    if (verb == "age") return racorr::app::run_age(arguments);
    if (verb == "fallout" || verb == "path") return not_built(verb);
    std::cerr << "racorr: unknown verb '" << verb << "'\n\n" << kUsage;
    return 2;
  } catch (const racorr::sim::Interrupted&) {
    // A stop during the sweeps that come before the first pair.
    std::cerr << "racorr " << verb << ": interrupted before any pair finished, the same command resumes\n";
    return 128 + (racorr::sim::stop_signal() ? racorr::sim::stop_signal() : SIGINT);
  } catch (const racorr::app::OptionError& error) {
    std::cerr << "racorr " << verb << ": " << error.what() << "\n(racorr " << verb << " --help lists the options)\n";
    return 2;
  } catch (const std::exception& error) {
    std::cerr << "racorr " << verb << ": " << error.what() << "\n";
    return 1;
  }
}
