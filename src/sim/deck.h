#pragma once

#include <map>
#include <stdexcept>
#include <string>

namespace racorr::sim {

struct DeckError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

std::string read_template(const std::string& decks_dir, const std::string& name);

// Replaces every {{key}}; a key with no value, or a value no key asks for, is an error.
std::string fill(const std::string& text, const std::map<std::string, std::string>& values, const std::string& source);

// Seconds to an ngspice number in picoseconds ("12.5p"), femtofarads likewise.
std::string ps(double seconds);
std::string ff(double farads);
std::string number(double value);

}  // namespace racorr::sim
