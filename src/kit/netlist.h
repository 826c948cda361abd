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

// The netlist text with each gate source at its device's value, volts, in the order of devices.
// Throws KitError where the count differs or a source line is not found.
std::string with_gate_shifts(const CellNetlist& netlist, const std::vector<double>& shifts);

// Helpers of the netlist readers: the text in lower case, and its words split at white space.
std::string lowercase(std::string text);
std::vector<std::string> split_words(const std::string& line);

// The most fins on any device line of the kit netlist.
int widest_device_fins(const std::string& netlist_path);

}  // namespace racorr::kit
