// SPDX-License-Identifier: Apache-2.0
#include "char/PinState.hh"

namespace yaps::chr {

std::vector<PinState> allStates(const std::vector<std::string> &vars) {
  std::vector<PinState> out;
  for (unsigned m = 0; m < (1u << vars.size()); ++m) {
    PinState s;
    for (size_t i = 0; i < vars.size(); ++i)
      s[vars[i]] = (m >> i) & 1u;
    out.push_back(s);
  }
  return out;
}

std::string whenMinterm(const liberty::Cell &cell, const PinState &s) {
  std::string out;
  for (const auto &p : cell.pins) {
    auto it = s.find(p.name);
    if (it == s.end())
      continue;
    if (!out.empty())
      out += "&";
    out += (it->second ? "" : "!") + p.name;
  }
  return out;
}

std::string whenOfStates(const liberty::Cell &cell,
                         const std::vector<PinState> &states) {
  std::string out;
  for (const auto &s : states)
    out += (out.empty() ? "" : "|") + whenMinterm(cell, s);
  return out;
}

std::vector<std::string> inputPins(const liberty::Cell &cell) {
  std::vector<std::string> out;
  for (const auto &p : cell.pins)
    if (p.direction == "input")
      out.push_back(p.name);
  return out;
}

} // namespace yaps::chr
