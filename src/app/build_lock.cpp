#include "app/build_lock.h"

#include <fcntl.h>
#include <sys/file.h>
#include <unistd.h>

#include <cerrno>
#include <cstring>
#include <filesystem>

namespace fs = std::filesystem;

namespace racorr::app {

std::string BuildLock::path_in(const std::string& build) { return (fs::path(build) / ".racorr.lock").string(); }

BuildLock::BuildLock(const std::string& build, const std::string& command) {
  fs::create_directories(build);
  std::string path = path_in(build);
  descriptor_ = open(path.c_str(), O_RDWR | O_CREAT | O_CLOEXEC, 0644);
  if (descriptor_ < 0) throw BuildInUse(path + ": cannot open (" + std::strerror(errno) + ")");
  if (flock(descriptor_, LOCK_EX | LOCK_NB) != 0) {
    int error = errno;
    char holder[512] = {0};
    ssize_t length = pread(descriptor_, holder, sizeof holder - 1, 0);
    close(descriptor_);
    descriptor_ = -1;
    if (error != EWOULDBLOCK) throw BuildInUse(path + ": cannot lock (" + std::strerror(error) + ")");
    std::string text = length > 0 ? std::string(holder, length) : std::string("an unknown process");
    while (!text.empty() && (text.back() == '\n' || text.back() == ' ')) text.pop_back();
    throw BuildInUse("build folder " + build + " is in use by process " + text + "; wait for it to end");
  }
  std::string holder = std::to_string(getpid()) + " (" + command + ")\n";
  if (ftruncate(descriptor_, 0) != 0 || pwrite(descriptor_, holder.data(), holder.size(), 0) < 0)
    throw BuildInUse(path + ": cannot write the holder");
}

BuildLock::~BuildLock() {
  if (descriptor_ < 0) return;
  flock(descriptor_, LOCK_UN);
  close(descriptor_);
}

}  // namespace racorr::app
