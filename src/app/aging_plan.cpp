#include "app/aging_plan.h"

#include <sstream>

#include "aging/duty.h"
#include "kit/netlist.h"
#include "sim/deck.h"

namespace racorr::app {

std::map<std::string, double> AgedCell::gate_shifts() const {
  std::map<std::string, double> shifts;
  for (const auto& device : devices)
    if (device.shift != 0) shifts[device.name] = device.shift;
  return shifts;
}

double kelvin(const kit::Corner& corner) { return corner.temperature + 273.15; }

double stress_seconds(const AgingOptions& options) { return options.years * aging::kSecondsPerYear; }

AgedCell plan_aged_cell(const kit::Kit& kit, const kit::Cell& cell, const kit::Corner& corner,
                        const aging::NbtiParameters& parameters, const AgingOptions& options) {
  AgedCell aged;
  aged.cell = cell.name;
  aged.flavour = cell.flavour;
  aged.corner = corner.name;
  kit::CellNetlist netlist = kit::extract_cell(kit.netlist_path(kit::find_flavour(cell.flavour)), cell.name);
  aging::DutyFactors duty = aging::duty_factors(netlist, cell.inputs(), "VDD", "VSS", options.signal_probability);

  // SHIFTS
  // The stress voltage is the corner supply, because a PMOS whose gate is low sees the whole
  // supply across its gate.
  double seconds = stress_seconds(options);
  double dc = aging::dc_shift(parameters, seconds, corner.vdd, kelvin(corner));
  std::vector<double> shifts;
  for (size_t k = 0; k < netlist.devices.size(); ++k) {
    const kit::Device& device = netlist.devices[k];
    AgedDevice item;
    item.name = device.name;
    item.polarity = device.polarity;
    item.fins = device.fins;
    item.gate_net = duty.gate_net[k];
    item.duty = duty.device[k];
    if (device.polarity == 'p') {
      item.dc_shift = dc;
      item.shift = aging::aged_shift(parameters, seconds, corner.vdd, kelvin(corner), item.duty);
    }
    shifts.push_back(item.shift);
    aged.devices.push_back(item);
  }
  aged.netlist = kit::with_gate_shifts(netlist, shifts);
  return aged;
}

CornerLifetime corner_lifetime(const std::string& flavour, const kit::Corner& corner,
                               const aging::NbtiParameters& parameters, const AgingOptions& options) {
  CornerLifetime lifetime;
  lifetime.flavour = flavour;
  lifetime.corner = corner;
  lifetime.dc_shift = aging::dc_shift(parameters, stress_seconds(options), corner.vdd, kelvin(corner));
  lifetime.seconds = aging::dc_lifetime(parameters, corner.vdd, kelvin(corner));
  return lifetime;
}

std::string aged_devices_tsv(const std::vector<AgedCell>& cells) {
  std::ostringstream out;
  out << "flavour\tcell\tcorner\tdevice\tpolarity\tfins\tgate_net\tduty\tdc_shift_mv\tshift_mv\n";
  for (const auto& cell : cells)
    for (const auto& device : cell.devices)
      out << cell.flavour << "\t" << cell.cell << "\t" << cell.corner << "\t" << device.name << "\t"
          << (device.polarity == 'p' ? "pmos" : "nmos") << "\t" << device.fins << "\t" << device.gate_net << "\t"
          << sim::number(device.duty) << "\t" << sim::number(device.dc_shift * 1e3) << "\t"
          << sim::number(device.shift * 1e3) << "\n";
  return out.str();
}

std::string lifetimes_tsv(const std::vector<CornerLifetime>& lifetimes) {
  std::ostringstream out;
  out << "flavour\tcorner\tvdd\ttemperature\tdc_shift_mv\tlifetime_s\tlifetime_years\n";
  for (const auto& item : lifetimes)
    out << item.flavour << "\t" << item.corner.name << "\t" << sim::number(item.corner.vdd) << "\t"
        << sim::number(item.corner.temperature) << "\t" << sim::number(item.dc_shift * 1e3) << "\t"
        << sim::number(item.seconds) << "\t" << sim::number(item.seconds / aging::kSecondsPerYear) << "\n";
  return out.str();
}

}  // namespace racorr::app
