#pragma once

#include <map>
#include <string>
#include <vector>

#include "aging/nbti.h"
#include "app/char_options.h"
#include "kit/kit.h"
#include "kit/supply.h"

namespace racorr::app {

// One device of a cell at an aged corner. NMOS devices carry no aging shift.
struct AgedDevice {
  std::string name;  // N3
  char polarity = 'n';
  int fins = 0;
  std::string gate_net;
  double duty = 0;      // probability that the gate is low
  double dc_shift = 0;  // volts, DC stress for the whole time
  double shift = 0;     // volts, after recovery; 0 for NMOS
};

struct AgedCell {
  std::string cell, flavour, corner;
  std::vector<AgedDevice> devices;
  std::string netlist;  // the extracted cell with every aged gate source at its shift

  std::map<std::string, double> gate_shifts() const;  // every shift that is not 0, by device name
};

struct CornerLifetime {
  std::string flavour;
  kit::Corner corner;
  double dc_shift = 0;  // volts after the aging time
  double seconds = 0;   // to a 50 mV DC shift
};

double kelvin(const kit::Corner& corner);
double stress_seconds(const AgingOptions& options);

AgedCell plan_aged_cell(const kit::Kit& kit, const kit::Cell& cell, const kit::Corner& corner,
                        const aging::NbtiParameters& parameters, const AgingOptions& options);
CornerLifetime corner_lifetime(const std::string& flavour, const kit::Corner& corner,
                               const aging::NbtiParameters& parameters, const AgingOptions& options);

// One row a device, with a header line.
std::string aged_devices_tsv(const std::vector<AgedCell>& cells);
std::string lifetimes_tsv(const std::vector<CornerLifetime>& lifetimes);

}  // namespace racorr::app
