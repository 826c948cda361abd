#include <iostream>
#include <string>
#include <vector>

#include "app/verbs.h"

namespace {

int not_built(const std::string& verb) {
  std::cerr << "racorr " << verb << ": this verb is not built yet (signoff/pending lists it)\n";
  return 2;
}

}  // namespace

int main(int argc, char** argv) {
  std::vector<std::string> arguments(argv + 1, argv + argc);
  if (arguments.empty() || arguments[0] == "--help" || arguments[0] == "help") {
    std::cout << "usage: racorr char|age|fallout|path|verify [options]\n";
    return arguments.empty() ? 2 : 0;
  }
  std::string verb = arguments[0];
  arguments.erase(arguments.begin());
  try {
    if (verb == "char") return racorr::app::run_char(arguments);
    if (verb == "age" || verb == "fallout" || verb == "path" || verb == "verify") return not_built(verb);
    std::cerr << "racorr: unknown verb '" << verb << "'\n";
    return 2;
  } catch (const std::exception& error) {
    std::cerr << "racorr " << verb << ": " << error.what() << "\n";
    return 1;
  }
}
