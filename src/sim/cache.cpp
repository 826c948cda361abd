#include "sim/cache.h"

#include <openssl/evp.h>

#include <cstdio>
#include <filesystem>
#include <fstream>
#include <sstream>

namespace fs = std::filesystem;

namespace racorr::sim {

std::string sha256_hex(const std::string& data) {
  unsigned char digest[EVP_MAX_MD_SIZE];
  unsigned int length = 0;
  if (!EVP_Digest(data.data(), data.size(), digest, &length, EVP_sha256(), nullptr))
    throw SimulationError("SHA-256 failed");
  std::string hex;
  char part[3];
  for (unsigned int i = 0; i < length; ++i) {
    std::snprintf(part, sizeof part, "%02x", digest[i]);
    hex += part;
  }
  return hex;
}

std::string file_text(const std::string& path) {
  std::ifstream input(path, std::ios::binary);
  if (!input) throw SimulationError(path + ": cannot open");
  std::ostringstream buffer;
  buffer << input.rdbuf();
  return buffer.str();
}

std::string deck_key(const std::string& deck_text, const std::vector<std::string>& included_files,
                     const std::string& osdi_path, const std::string& version) {
  std::string material = "deck\n" + deck_text;
  for (const auto& path : included_files) material += "\nfile\n" + sha256_hex(file_text(path));
  material += "\nosdi\n" + sha256_hex(file_text(osdi_path));
  material += "\nngspice\n" + version;
  return sha256_hex(material);
}

std::optional<Measurements> Cache::load(const std::string& key, SessionCost* cost) const {
  std::ifstream input(path(key));
  if (!input) return std::nullopt;
  Measurements result;
  std::string line;
  if (!std::getline(input, line) || line != "racorr-cache 1") throw SimulationError(path(key) + ": not a cache entry");
  bool ended = false;
  while (std::getline(input, line)) {
    std::istringstream words(line);
    std::string kind, name;
    words >> kind >> name;
    if (kind == "end") {
      ended = true;
      break;
    }
    if (kind == "failed" && !name.empty()) {
      result.failed.insert(name);
      continue;
    }
    if (kind == "cost") {
      SessionCost found;
      std::istringstream numbers(line.substr(4));
      if (!(numbers >> found.seconds >> found.peak_kilobytes) || !found.known())
        throw SimulationError(path(key) + ": garbled line '" + line + "'");
      if (cost) *cost = found;
      continue;
    }
    double value;
    if (kind != "value" || name.empty() || !(words >> value)) throw SimulationError(path(key) + ": garbled line '" + line + "'");
    result.values[name] = value;
  }
  if (!ended) throw SimulationError(path(key) + ": entry has no end line");
  return result;
}

void Cache::store(const std::string& key, const Measurements& measurements, const SessionCost& cost) const {
  fs::create_directories(folder_);
  std::string temporary = path(key) + ".part";
  {
    std::ofstream output(temporary);
    output.precision(17);
    output << "racorr-cache 1\n";
    for (const auto& [name, value] : measurements.values) output << "value " << name << " " << value << "\n";
    for (const auto& name : measurements.failed) output << "failed " << name << "\n";
    if (cost.known()) output << "cost " << cost.seconds << " " << cost.peak_kilobytes << "\n";
    output << "end\n";
    if (!output) throw SimulationError(temporary + ": cannot write");
  }
  fs::rename(temporary, path(key));
}

}  // namespace racorr::sim
