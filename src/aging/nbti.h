#pragma once

#include <stdexcept>
#include <string>

namespace racorr::aging {

struct AgingError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

constexpr double kSecondsPerYear = 3.156e7;
constexpr double kBoltzmann = 8.617333262e-5;  // eV/K
constexpr double kLifetimeShift = 0.05;         // V, the DC shift that ends the DC lifetime

struct NbtiParameters {
  double dvt0 = 0;     // V
  double a = 0;        // 1/V
  double ea = 0;       // eV
  double b = 0;        // recovery scale
  double beta = 0;     // recovery dispersion
  double n = 1.0 / 6;  // time exponent
};

// Keys dVt0, A, Ea, B, beta and the optional n; source names the input in every error.
NbtiParameters parse_nbti(const std::string& text, const std::string& source);
NbtiParameters read_nbti(const std::string& path);

double dc_shift(const NbtiParameters& parameters, double seconds, double vgs, double kelvin);

// r = 1 / (1 + B xi^beta) with xi = 1/DF - 1. DF 1 is DC stress (r = 1) and DF 0 no stress (r = 0).
double recovery(const NbtiParameters& parameters, double duty);

double aged_shift(const NbtiParameters& parameters, double seconds, double vgs, double kelvin, double duty);

// Seconds of DC stress until the shift reaches kLifetimeShift.
double dc_lifetime(const NbtiParameters& parameters, double vgs, double kelvin);

void check_signal_probability(double probability);
void check_years(double years);

}  // namespace racorr::aging
