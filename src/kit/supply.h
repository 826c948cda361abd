#pragma once

#include <string>
#include <vector>

#include "kit/kit.h"

namespace racorr::kit {

struct Corner {
  std::string name;  // tt_0p70v_25c
  Process process = Process::TT;
  double vdd = 0;
  double temperature = 25;
  int step = 0;            // 1 is the nominal supply, counting down; 0 for a kit corner
  bool kit_corner = false;  // one of the shipped PVT points
};

std::string corner_name(Process process, double vdd, double temperature);

double round_to(double value, double step);

// N supplies evenly spaced from nominal down to the threshold, both included, rounded to 5 mV.
std::vector<double> supply_grid(double nominal, double threshold, int steps);

struct ProcessNominal {
  Process process;
  double vdd;          // nom_voltage of the shipped header
  double temperature;  // nom_temperature of the shipped header
};

// Every process's grid at every temperature, then each shipped PVT point (FF 0.77 V 0 C,
// SS 0.63 V 100 C) that the grid does not hold already.
std::vector<Corner> corner_grid(const std::vector<ProcessNominal>& nominals, double threshold, int steps,
                                const std::vector<double>& temperatures);

}  // namespace racorr::kit
