// SPDX-License-Identifier: Apache-2.0
#pragma once

#include <string>
#include <vector>

namespace yaps {

struct ProcessResult {
  int exitCode = -1; // 128+signal when killed by a signal
  std::string output; // stdout and stderr merged
};

// Runs a program from an argument vector (never through a shell), in workDir
// when given, and returns its exit code and merged output. When stdoutFile is
// given the output goes there instead and `output` stays empty.
ProcessResult runProcess(const std::vector<std::string> &argv,
                         const std::string &workDir = "",
                         const std::string &stdoutFile = "");

} // namespace yaps
