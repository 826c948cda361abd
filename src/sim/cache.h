#pragma once

#include <optional>
#include <string>
#include <vector>

#include "sim/ngspice.h"

namespace racorr::sim {

std::string sha256_hex(const std::string& data);
std::string file_text(const std::string& path);

// Deck text, every file it includes, the OSDI binary and the ngspice version.
std::string deck_key(const std::string& deck_text, const std::vector<std::string>& included_files,
                     const std::string& osdi_path, const std::string& version);

// Time and peak memory of the ngspice run that made an entry; negative where not recorded,
// as in entries written before the cost was kept.
struct SessionCost {
  double seconds = -1;
  long peak_kilobytes = -1;
  bool known() const { return seconds >= 0 && peak_kilobytes >= 0; }
};

// One file a key, written whole and renamed into place, so an entry is complete or absent.
class Cache {
 public:
  explicit Cache(std::string folder) : folder_(std::move(folder)) {}

  std::optional<Measurements> load(const std::string& key, SessionCost* cost = nullptr) const;
  void store(const std::string& key, const Measurements& measurements, const SessionCost& cost = {}) const;
  std::string path(const std::string& key) const { return folder_ + "/" + key + ".meas"; }

 private:
  std::string folder_;
};

}  // namespace racorr::sim
