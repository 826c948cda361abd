#pragma once

#include <stdlib.h>

#include <filesystem>
#include <stdexcept>
#include <string>

#include "sim/arc_session.h"

namespace racorr::support {

// The message of the Error that call throws, or "(no throw)"; any other exception escapes.
template <typename Error, typename Call>
std::string message_of(Call call) {
  try {
    call();
  } catch (const Error& error) {
    return error.what();
  }
  return "(no throw)";
}

// Settings that read the source tree's decks and build under folder.
inline racorr::sim::Settings settings_in(const std::string& folder) {
  racorr::sim::Settings settings;
  settings.decks_dir = RACORR_SOURCE_DIR "/decks";
  settings.build_dir = folder;
  settings.cache_dir = folder + "/cache";
  return settings;
}

// A new, empty folder under the system's temporary folder.
inline std::string temp_folder(const std::string& name) {
  std::string pattern = (std::filesystem::temp_directory_path() / ("racorr_" + name + "_XXXXXX")).string();
  if (!mkdtemp(pattern.data())) throw std::runtime_error("cannot make a temporary folder for " + name);
  return pattern;
}

// Works in another folder for the life of the guard.
class WorkingFolder {
 public:
  explicit WorkingFolder(const std::string& folder) : saved_(std::filesystem::current_path()) {
    std::filesystem::current_path(folder);
  }
  ~WorkingFolder() { std::filesystem::current_path(saved_); }
  WorkingFolder(const WorkingFolder&) = delete;
  WorkingFolder& operator=(const WorkingFolder&) = delete;

 private:
  std::filesystem::path saved_;
};

}  // namespace racorr::support
