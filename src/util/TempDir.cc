// SPDX-License-Identifier: Apache-2.0
#include "util/TempDir.hh"

#include "util/Cleanup.hh"
#include "util/Message.hh"

#include <cerrno>
#include <cstring>
#include <filesystem>
#include <stdlib.h>

namespace yaps {

std::string makeTempDir(const std::string &stem, const std::string &parent) {
  const std::filesystem::path base =
      parent.empty() ? std::filesystem::temp_directory_path()
                     : std::filesystem::path(parent);
  std::filesystem::create_directories(base);
  std::string pattern = (base / (stem + "-XXXXXX")).string();
  if (!::mkdtemp(pattern.data()))
    throw InternalError("PRC", 5, "cannot create a scratch folder " + pattern +
                                      ": " + std::strerror(errno));
  trackScratch(pattern);
  return pattern;
}

ScopedTempDir::ScopedTempDir(const std::string &stem, bool keep)
    : path_(makeTempDir(stem)), keep_(keep) {
  if (keep_)
    untrackScratch(path_);
}

ScopedTempDir::~ScopedTempDir() {
  if (keep_)
    return;
  std::error_code ec;
  std::filesystem::remove_all(path_, ec);
  untrackScratch(path_);
}

} // namespace yaps
