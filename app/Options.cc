// SPDX-License-Identifier: Apache-2.0
#include "app/Options.hh"

#include "util/Message.hh"
#include "util/NumberText.hh"
#include "util/Text.hh"

#include <cerrno>
#include <cstring>
#include <filesystem>
#include <stdlib.h>
#include <unistd.h>

namespace yaps::app {

namespace fs = std::filesystem;

CLI::Validator finiteIn(double lo, double hi) {
  return CLI::Validator(
      [lo, hi](std::string &text) {
        std::string p = numberInRangeProblem(text, lo, hi);
        return p;
      },
      "NUMBER in " + formatNumber(lo) + ".." + formatNumber(hi), "FINITE");
}

CLI::Validator wholeIn(long lo, long hi) {
  return CLI::Validator(
      [lo, hi](std::string &text) { return wholeInRangeProblem(text, lo, hi); },
      "INT in " + std::to_string(lo) + ".." + std::to_string(hi), "WHOLE");
}

namespace {

// Whether a file can be made in dir: one is made and removed (access(2)
// says yes to root on a read-only mount and no to nothing else useful).
std::string writeProblem(const fs::path &dir) {
  std::string probe = (dir / ".yaps-write-probe-XXXXXX").string();
  const int fd = ::mkstemp(probe.data());
  if (fd < 0)
    return std::strerror(errno);
  ::close(fd);
  ::unlink(probe.c_str());
  return "";
}

} // namespace

void prepareOutDir(const std::string &dir, const std::string &option) {
  if (dir.empty())
    throw UserError("CLI", 50, option + " is empty: expected a folder to write into");
  std::error_code ec;
  if (fs::exists(dir, ec) && !fs::is_directory(dir, ec))
    throw UserError("CLI", 51, option + " '" + dir +
                                   "' is a file: expected a folder to write into");
  fs::create_directories(dir, ec);
  if (ec)
    throw UserError("CLI", 52, option + " '" + dir + "': cannot create the folder (" +
                                   ec.message() + ")");
  if (std::string why = writeProblem(dir); !why.empty())
    throw UserError("CLI", 53, option + " '" + dir + "': cannot write in the folder (" +
                                   why + ")");
}

void prepareReportPath(const std::string &path, const std::string &option) {
  if (path.empty())
    throw UserError("CLI", 54, option + " is empty: expected a file name");
  std::error_code ec;
  if (fs::is_directory(path, ec))
    throw UserError("CLI", 55, option + " '" + path +
                                   "' is a folder: expected a file name");
  const fs::path parent = fs::path(path).parent_path();
  prepareOutDir(parent.empty() ? "." : parent.string(), option + " '" + path + "': its folder");
}

std::string usableCacheDir(const std::string &dir) {
  if (dir.empty())
    return dir;
  std::error_code ec;
  std::string why;
  if (fs::exists(dir, ec) && !fs::is_directory(dir, ec))
    why = "it is a file";
  else if (fs::create_directories(dir, ec); ec)
    why = "cannot create it: " + ec.message();
  if (!why.empty()) {
    warn("CLI", 56, "deck cache '" + dir + "' is not usable (" + why +
                        "): running without a cache, so no result is kept for the next run");
    return "";
  }
  if (std::string ro = writeProblem(dir); !ro.empty())
    warn("CLI", 57, "deck cache '" + dir + "' cannot be written (" + ro +
                        "): its results are read, new ones are not kept");
  return dir;
}

} // namespace yaps::app
