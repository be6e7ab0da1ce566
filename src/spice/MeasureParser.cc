// SPDX-License-Identifier: Apache-2.0
#include "spice/MeasureParser.hh"

#include "util/Message.hh"
#include "util/Text.hh"

#include <cmath>
#include <cstdlib>
#include <sstream>

namespace yaps::spice {

std::string ngspiceComplaints(const std::string &output) {
  std::istringstream in(output);
  std::string line, out;
  int n = 0;
  while (std::getline(in, line) && n < 6) {
    if (line.find("rror") != std::string::npos ||
        line.find("failed") != std::string::npos ||
        line.find("too small") != std::string::npos ||
        line.find("singular") != std::string::npos ||
        line.find("aborted") != std::string::npos) {
      out += "\n    " + trim(line);
      ++n;
    }
  }
  return out.empty() ? " (ngspice printed no error)" : out;
}

std::vector<PointMeasures> parseMeasures(const std::string &output,
                                         const std::string &deckName,
                                         int points,
                                         const std::vector<std::string> &expected) {
  std::vector<PointMeasures> result(points);
  std::istringstream in(output);
  std::string line;
  int current = -1;
  bool ended = false;
  while (std::getline(in, line)) {
    std::string t = trim(line);
    if (t.rfind("@yaps-point", 0) == 0) {
      current = std::atoi(t.c_str() + 11);
      if (current < 0 || current >= points)
        throw InternalError("SPC", 20,
                            "deck " + deckName + ": point index " +
                                std::to_string(current) + " outside 0.." +
                                std::to_string(points - 1));
      continue;
    }
    if (t == "@yaps-end") {
      ended = true;
      current = -1;
      continue;
    }
    if (current < 0)
      continue;
    size_t eq = t.find(" = ");
    if (eq == std::string::npos)
      continue;
    std::string name = t.substr(0, eq);
    if (name.find(' ') != std::string::npos || name.empty())
      continue;
    // `print` prefixes vectors of other plots: "tran1.delay1", "const.w".
    size_t dot = name.find('.');
    if (dot != std::string::npos)
      name = name.substr(dot + 1);
    std::string valueText = trim(t.substr(eq + 3));
    char *end = nullptr;
    double v = std::strtod(valueText.c_str(), &end);
    if (end == valueText.c_str() || !std::isfinite(v))
      throw InternalError("SPC", 21,
                          "deck " + deckName + ", point " +
                              std::to_string(current) + ": measure '" + name +
                              "' has no numeric value ('" + valueText + "')");
    result[current][name] = v;
  }
  for (int p = 0; p < points; ++p)
    for (const auto &name : expected)
      if (!result[p].count(name))
        throw InternalError(
            "SPC", 22,
            "deck " + deckName + ", point " + std::to_string(p) +
                ": measure '" + name + "' failed or missing" +
                (ended ? "" : " (the deck did not reach @yaps-end)") +
                ngspiceComplaints(output));
  if (!ended)
    throw InternalError("SPC", 23,
                        "deck " + deckName + " did not reach @yaps-end" +
                            ngspiceComplaints(output));
  return result;
}

} // namespace yaps::spice
