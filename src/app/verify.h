#pragma once

#include <ostream>
#include <string>
#include <vector>

namespace racorr::app {

struct VerifyOptions {
  std::string build = "build";
  std::string design = "tests/cases/yosys/small_adder.v";
  std::string pending = "signoff/pending";  // every table left out of a view stands here
  bool tools = true;  // OpenSTA and Yosys, off only in the unit tests
  bool help = false;
  std::string help_text;
};

// Throws OptionError naming the option.
VerifyOptions parse_verify_options(const std::vector<std::string>& arguments);

// Checks every early, late and mean library under <build>/lib, prints to out and writes
// <build>/report/verify.md. Gives 0 where nothing misses and 1 otherwise, and throws where no
// library is found.
int verify(const VerifyOptions& options, std::ostream& out);

}  // namespace racorr::app
