#include "kit/supply.h"

#include <cmath>
#include <cstdio>
#include <stdexcept>

namespace racorr::kit {

std::string corner_name(Process process, double vdd, double temperature) {
  char buffer[32];
  std::snprintf(buffer, sizeof buffer, "%.3f", vdd);
  std::string volts = buffer;
  while (volts.size() > 4 && volts.back() == '0') volts.pop_back();
  for (auto& c : volts)
    if (c == '.') c = 'p';
  long degrees = std::lround(temperature);
  if (std::abs(temperature - degrees) > 1e-9) throw KitError("temperature " + std::to_string(temperature) + " is not whole degrees");
  std::string temp = degrees < 0 ? "m" + std::to_string(-degrees) : std::to_string(degrees);
  return process_name(process) + "_" + volts + "v_" + temp + "c";
}

double round_to(double value, double step) { return std::round(value / step) * step; }

std::vector<double> supply_grid(double nominal, double threshold, int steps) {
  if (steps < 2) throw KitError("--vdd-steps must be at least 2, got " + std::to_string(steps));
  if (!(threshold > 0) || !(threshold < nominal))
    throw KitError("threshold " + std::to_string(threshold) + " V is not between 0 and the nominal supply");
  std::vector<double> grid;
  for (int i = 0; i < steps; ++i) {
    double vdd = nominal - (nominal - threshold) * i / (steps - 1);
    grid.push_back(round_to(vdd, 0.005));
  }
  for (size_t i = 1; i < grid.size(); ++i)
    if (!(grid[i] < grid[i - 1] - 1e-9))
      throw KitError("supply steps collapse at 5 mV rounding; ask for fewer than " + std::to_string(steps));
  return grid;
}

double constant_current_crossing(const std::vector<double>& gate, const std::vector<double>& current, double target) {
  if (gate.size() != current.size() || gate.size() < 2) throw KitError("threshold sweep: bad sweep data");
  for (size_t i = 1; i < gate.size(); ++i) {
    if (current[i - 1] < target && current[i] >= target) {
      double share = (target - current[i - 1]) / (current[i] - current[i - 1]);
      return gate[i - 1] + share * (gate[i] - gate[i - 1]);
    }
  }
  throw KitError("threshold sweep: drain current never reaches the target");
}

std::vector<Corner> corner_grid(const std::vector<ProcessNominal>& nominals, double threshold, int steps,
                                const std::vector<double>& temperatures) {
  if (temperatures.empty()) throw KitError("no temperature given");
  std::vector<Corner> corners;
  for (const auto& nominal : nominals) {
    std::vector<double> grid = supply_grid(nominal.vdd, threshold, steps);
    for (double temperature : temperatures)
      for (size_t i = 0; i < grid.size(); ++i)
        corners.push_back({corner_name(nominal.process, grid[i], temperature), nominal.process, grid[i], temperature,
                           static_cast<int>(i) + 1, false});
  }
  for (const auto& nominal : nominals) {
    std::string name = corner_name(nominal.process, round_to(nominal.vdd, 0.005), nominal.temperature);
    bool present = false;
    for (auto& corner : corners)
      if (corner.name == name) present = corner.kit_corner = true;
    if (!present)
      corners.push_back({name, nominal.process, round_to(nominal.vdd, 0.005), nominal.temperature, 0, true});
  }
  return corners;
}

}  // namespace racorr::kit
