#pragma once

#include <string>
#include <vector>

namespace racorr::app {

int run_char(const std::vector<std::string>& arguments);
int run_age(const std::vector<std::string>& arguments);
int run_verify(const std::vector<std::string>& arguments);

}  // namespace racorr::app
