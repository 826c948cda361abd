#pragma once

#include <string>
#include <vector>

#include "kit/netlist.h"

namespace racorr::aging {

struct DutyFactors {
  std::vector<double> device;         // probability that the gate is low, in the order of netlist.devices
  std::vector<std::string> gate_net;  // logical net of the gate, the port name where it reaches one
};

// Duty factors from a switch-level evaluation of the cell over every input vector. Each input is
// high with signal_probability, independently of the others.
DutyFactors duty_factors(const kit::CellNetlist& netlist, const std::vector<std::string>& inputs,
                         const std::string& power, const std::string& ground, double signal_probability);

}  // namespace racorr::aging
