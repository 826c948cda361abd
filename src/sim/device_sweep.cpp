#include "sim/device_sweep.h"

#include <cmath>
#include <map>
#include <stdexcept>

#include "kit/netlist.h"
#include "sim/deck.h"
#include "sim/ngspice.h"

namespace racorr::sim {

namespace {

// The device decks sweep one NMOS and one PMOS of the flavour at TT, 25 C, with the kit's gate length.
Session device_sweep(const kit::Kit& kit, const kit::Flavour& flavour, const Settings& settings,
                          const std::string& name, std::map<std::string, std::string> values) {
  values["nmos"] = "nmos_" + flavour.model_suffix;
  values["pmos"] = "pmos_" + flavour.model_suffix;
  values["model_file"] = kit.model_path(kit::Process::TT);
  values["temperature"] = "25";
  values["length"] = "2e-08";
  std::string deck = fill(read_template(settings.decks_dir, name + ".sp"), values, name + ".sp");
  return run_ngspice(settings.build_dir + "/run/" + flavour.code + "/" + name, name + ".sp", deck, kit.osdi_path());
}

}  // namespace

double constant_current_crossing(const std::vector<double>& gate, const std::vector<double>& current, double target) {
  if (gate.size() != current.size() || gate.size() < 2) throw kit::KitError("threshold sweep: bad sweep data");
  for (size_t i = 1; i < gate.size(); ++i) {
    if (current[i - 1] < target && current[i] >= target) {
      double share = (target - current[i - 1]) / (current[i] - current[i - 1]);
      return gate[i - 1] + share * (gate[i] - gate[i - 1]);
    }
  }
  throw kit::KitError("threshold sweep: drain current never reaches the target");
}

FlavourThreshold extract_threshold(const kit::Kit& kit, const kit::Flavour& flavour, double nominal,
                                   const Settings& settings) {
  Session run =
      device_sweep(kit, flavour, settings, "threshold", {{"vds", number(nominal)}, {"current", "1e-07"}});
  auto value = [&](const char* name) {
    auto found = run.measurements.values.find(name);
    if (run.exit_code != 0 || found == run.measurements.values.end())
      throw kit::KitError("threshold sweep of flavour " + flavour.code + " gave no " + name + " (" + run.log_path + ")");
    return std::abs(found->second);
  };
  FlavourThreshold result;
  result.nmos = value("m_vtn");
  result.pmos = value("m_vtp");
  return result;
}

double DeviceSigma::of(char polarity, int fins) const {
  if (fins <= 0 || reference_fins <= 0) throw std::invalid_argument("device sigma: fins must be positive");
  double reference = polarity == 'n' ? nmos : polarity == 'p' ? pmos : -1;
  if (reference < 0) throw std::invalid_argument(std::string("device sigma: polarity '") + polarity + "' is not n or p");
  return reference * std::sqrt(static_cast<double>(reference_fins) / fins);
}

DeviceSigma extract_sigma(const kit::Kit& kit, const kit::Flavour& flavour, double nominal, const Settings& settings) {
  DeviceSigma sigma;
  sigma.reference_fins = kit::widest_device_fins(kit.netlist_path(flavour));
  Session run = device_sweep(kit, flavour, settings, "sigma",
                                  {{"vdd", number(nominal)},
                                   {"fins", std::to_string(sigma.reference_fins)},
                                   {"loss", "0.1"}});
  auto shift = [&](const char* name) {
    auto found = run.measurements.values.find(name);
    if (run.exit_code != 0 || found == run.measurements.values.end() || !(found->second > 0))
      throw kit::KitError("sigma sweep of flavour " + flavour.code + " gave no " + name + " (" + run.log_path + ")");
    return found->second / 3;
  };
  sigma.nmos = shift("m_shift_n");
  sigma.pmos = shift("m_shift_p");
  return sigma;
}

}  // namespace racorr::sim
