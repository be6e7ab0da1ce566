// SPDX-License-Identifier: Apache-2.0
#include "util/Message.hh"

#include <cstdio>
#include <iostream>
#include <mutex>

namespace yaps {

namespace {
std::mutex &stderrMutex() {
  static std::mutex m;
  return m;
}
} // namespace

std::string formatMessage(const char *severity, const char *module, int id,
                          const std::string &text) {
  char tag[64];
  std::snprintf(tag, sizeof tag, "[%s %s-%04d] ", severity, module, id);
  return tag + text;
}

void warn(const char *module, int id, const std::string &text) {
  std::lock_guard<std::mutex> lock(stderrMutex());
  std::cerr << formatMessage("WARNING", module, id, text) << "\n";
}

void info(const char *module, int id, const std::string &text) {
  std::lock_guard<std::mutex> lock(stderrMutex());
  std::cerr << formatMessage("INFO", module, id, text) << "\n";
}

} // namespace yaps
