// SPDX-License-Identifier: Apache-2.0
#include "util/NumberText.hh"

#include "util/Text.hh"

#include <cerrno>
#include <cmath>
#include <cstdlib>

namespace yaps {

std::optional<double> readFiniteNumber(const std::string &text, std::string *why) {
  const std::string t = trim(text);
  char *end = nullptr;
  errno = 0;
  const double v = std::strtod(t.c_str(), &end);
  if (t.empty() || end == t.c_str() || *end != '\0') {
    if (why)
      *why = "is not a number";
    return std::nullopt;
  }
  if (!std::isfinite(v) || errno == ERANGE) {
    // ERANGE also flags underflow to a subnormal; only overflow is refused.
    if (!std::isfinite(v) || std::fabs(v) > 1) {
      if (why)
        *why = "is not a finite number";
      return std::nullopt;
    }
  }
  return v;
}

std::optional<long> readWholeNumber(const std::string &text, std::string *why) {
  const std::string t = trim(text);
  size_t i = (!t.empty() && (t[0] == '-' || t[0] == '+')) ? 1 : 0;
  bool digits = i < t.size();
  for (size_t k = i; k < t.size(); ++k)
    digits = digits && std::isdigit(static_cast<unsigned char>(t[k]));
  if (!digits) {
    if (why)
      *why = "is not a whole number";
    return std::nullopt;
  }
  errno = 0;
  const long v = std::strtol(t.c_str(), nullptr, 10);
  if (errno == ERANGE) {
    if (why)
      *why = "is too large";
    return std::nullopt;
  }
  return v;
}

std::string numberInRangeProblem(const std::string &text, double lo, double hi) {
  std::string why;
  const std::optional<double> v = readFiniteNumber(text, &why);
  if (!v)
    return "'" + text + "' " + why;
  if (*v < lo || *v > hi)
    return "'" + text + "' lies outside " + formatNumber(lo) + ".." + formatNumber(hi);
  return "";
}

std::string wholeInRangeProblem(const std::string &text, long lo, long hi) {
  std::string why;
  const std::optional<long> v = readWholeNumber(text, &why);
  if (!v)
    return "'" + text + "' " + why;
  if (*v < lo || *v > hi)
    return "'" + text + "' lies outside " + std::to_string(lo) + ".." + std::to_string(hi);
  return "";
}

} // namespace yaps
