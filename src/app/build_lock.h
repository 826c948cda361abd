#pragma once

#include <stdexcept>
#include <string>

namespace racorr::app {

struct BuildInUse : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// An exclusive flock on <build>/.racorr.lock for the life of the object. The file holds the
// holder's process id and command, which a second run names when it refuses.
class BuildLock {
 public:
  BuildLock(const std::string& build, const std::string& command);
  ~BuildLock();
  BuildLock(const BuildLock&) = delete;
  BuildLock& operator=(const BuildLock&) = delete;

  static std::string path_in(const std::string& build);

 private:
  int descriptor_ = -1;
};

}  // namespace racorr::app
