// SPDX-License-Identifier: Apache-2.0
#pragma once

// For the tests' own decks (written in the test, apart from the planner):
// the "name = value" lines that ngspice's `print` writes.

#include <map>
#include <regex>
#include <string>

namespace yaps::test {

inline std::map<std::string, double> printedValues(const std::string &output) {
  std::map<std::string, double> v;
  static const std::regex line(R"(^\s*([a-z_0-9]+)\s*=\s*([-+0-9.eE]+)\s*$)");
  std::smatch m;
  std::string::size_type at = 0;
  while (at < output.size()) {
    auto nl = output.find('\n', at);
    std::string l = output.substr(at, nl == std::string::npos ? nl : nl - at);
    if (std::regex_match(l, m, line))
      v[m[1]] = std::stod(m[2]);
    at = nl == std::string::npos ? output.size() : nl + 1;
  }
  return v;
}

} // namespace yaps::test
