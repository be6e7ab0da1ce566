// SPDX-License-Identifier: Apache-2.0
#pragma once

// Scratch folders: one fresh folder per run or worker (mkdtemp), never a
// fixed name that two runs on one machine would share.

#include <string>

namespace yaps {

// Creates <parent>/<stem>-XXXXXX (parent: the system's temp dir when empty)
// and returns its path; an InternalError when the system cannot. The folder
// is removed if the run is interrupted (util/Cleanup.hh) until
// untrackScratch is called on it.
std::string makeTempDir(const std::string &stem, const std::string &parent = "");

// A fresh folder removed with its contents when the object goes, unless
// kept (decks and logs a user asked to look at).
class ScopedTempDir {
public:
  explicit ScopedTempDir(const std::string &stem, bool keep = false);
  ~ScopedTempDir();
  ScopedTempDir(const ScopedTempDir &) = delete;
  ScopedTempDir &operator=(const ScopedTempDir &) = delete;
  const std::string &path() const { return path_; }

private:
  std::string path_;
  bool keep_;
};

} // namespace yaps
