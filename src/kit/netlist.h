#pragma once

#include <string>
#include <vector>

namespace racorr::kit {

struct Device {
  std::string name;         // N0, after renaming from M0
  std::string gate_source;  // VTN0, in series with the gate
  char polarity = 'n';      // 'n' or 'p'
  std::string model;
  int fins = 0;
  double length = 0;
};

struct CellNetlist {
  std::string cell;
  std::vector<std::string> ports;
  std::vector<Device> devices;
  std::string text;  // the cell and its parasitic subcircuits, ready to include
};

// Pulls the cell and its PM_ subcircuits out of the kit netlist, renames M to N for the OSDI
// model, drops W (BSIM-CMG takes nfin) and puts a 0 V source in series with every gate.
// A positive source value always weakens its device.
CellNetlist extract_cell(const std::string& netlist_path, const std::string& cell);

// The most fins on any device line of the kit netlist.
int widest_device_fins(const std::string& netlist_path);

}  // namespace racorr::kit
