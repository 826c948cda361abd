#include "aging/nbti.h"

#include <charconv>
#include <cmath>
#include <fstream>
#include <sstream>

#include <toml++/toml.hpp>

namespace racorr::aging {

namespace {

// Shortest text that reads back as the same double, so a value just past a limit shows as such.
std::string number_text(double value) {
  char text[32];
  auto result = std::to_chars(text, text + sizeof text, value);
  return std::string(text, result.ptr);
}

double number_of(const toml::node& node, const std::string& key, const std::string& source) {
  double value = 0;
  if (const auto* floating = node.as_floating_point())
    value = floating->get();
  else if (const auto* integer = node.as_integer())
    value = static_cast<double>(integer->get());
  else
    throw AgingError(source + ": " + key + " is not a number");
  if (!std::isfinite(value)) throw AgingError(source + ": " + key + " is not finite");
  return value;
}

// -Ea makes the shift grow with temperature; a negative Ea gives the +Ea/kT form of the delay paper.
double stress_factor(const NbtiParameters& parameters, double vgs, double kelvin) {
  if (!std::isfinite(vgs)) throw AgingError("Vgs " + number_text(vgs) + " is not finite");
  if (!(kelvin > 0) || !std::isfinite(kelvin))
    throw AgingError("temperature " + number_text(kelvin) + " K must be positive and finite");
  return parameters.dvt0 * std::exp(parameters.a * vgs) * std::exp(-parameters.ea / (kBoltzmann * kelvin));
}

}  // namespace

// READING

NbtiParameters parse_nbti(const std::string& text, const std::string& source) {
  toml::table table;
  try {
    table = toml::parse(text, source);
  } catch (const toml::parse_error& error) {
    throw AgingError(source + ":" + std::to_string(error.source().begin.line) + ": " +
                     std::string(error.description()));
  }

  NbtiParameters parameters;
  struct Field {
    const char* key;
    double* value;
    bool required;
    bool seen;
  };
  Field fields[] = {{"dVt0", &parameters.dvt0, true, false}, {"A", &parameters.a, true, false},
                    {"Ea", &parameters.ea, true, false},     {"B", &parameters.b, true, false},
                    {"beta", &parameters.beta, true, false}, {"n", &parameters.n, false, false}};
  for (const auto& [name, node] : table) {
    std::string key(name.str());
    Field* match = nullptr;
    for (auto& field : fields)
      if (key == field.key) match = &field;
    if (!match) throw AgingError(source + ": unknown key " + key + " (expected dVt0, A, Ea, B, beta, n)");
    *match->value = number_of(node, key, source);
    match->seen = true;
  }
  for (const auto& field : fields)
    if (field.required && !field.seen) throw AgingError(source + ": missing key " + field.key);

  // LIMITS
  if (!(parameters.dvt0 > 0))
    throw AgingError(source + ": dVt0 = " + number_text(parameters.dvt0) + " must be positive");
  if (!(parameters.n > 0)) throw AgingError(source + ": n = " + number_text(parameters.n) + " must be positive");
  if (parameters.b < 0) throw AgingError(source + ": B = " + number_text(parameters.b) + " is negative");
  if (parameters.beta < 0)
    throw AgingError(source + ": beta = " + number_text(parameters.beta) + " is negative");
  return parameters;
}

NbtiParameters read_nbti(const std::string& path) {
  std::ifstream input(path);
  if (!input) throw AgingError(path + ": cannot open");
  std::ostringstream text;
  text << input.rdbuf();
  return parse_nbti(text.str(), path);
}

// SHIFT AND RECOVERY

double dc_shift(const NbtiParameters& parameters, double seconds, double vgs, double kelvin) {
  if (!(seconds >= 0) || !std::isfinite(seconds))
    throw AgingError("stress time " + number_text(seconds) + " s is negative or not finite");
  return stress_factor(parameters, vgs, kelvin) * std::pow(seconds, parameters.n);
}

double recovery(const NbtiParameters& parameters, double duty) {
  if (!(duty >= 0 && duty <= 1))
    throw AgingError("duty factor " + number_text(duty) + " is outside 0 to 1");
  if (duty == 1) return 1;
  if (duty == 0) return 0;
  double xi = 1 / duty - 1;
  return 1 / (1 + parameters.b * std::pow(xi, parameters.beta));
}

double aged_shift(const NbtiParameters& parameters, double seconds, double vgs, double kelvin, double duty) {
  return dc_shift(parameters, seconds, vgs, kelvin) * recovery(parameters, duty);
}

double dc_lifetime(const NbtiParameters& parameters, double vgs, double kelvin) {
  return std::pow(kLifetimeShift / stress_factor(parameters, vgs, kelvin), 1 / parameters.n);
}

// OPTION CHECKS

void check_signal_probability(double probability) {
  if (!(probability >= 0 && probability <= 1))
    throw AgingError("--signal-prob: " + number_text(probability) + " is outside 0 to 1");
}

void check_years(double years) {
  if (!(years >= 0)) throw AgingError("--years: " + number_text(years) + " is negative");
  if (!std::isfinite(years)) throw AgingError("--years: " + number_text(years) + " is not finite");
}

}  // namespace racorr::aging
