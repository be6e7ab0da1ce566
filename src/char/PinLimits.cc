// SPDX-License-Identifier: Apache-2.0
#include "char/PinLimits.hh"

#include "char/DeckValues.hh"

#include <algorithm>
#include <limits>
#include <optional>
#include <utility>
#include <vector>

namespace yaps::chr {

namespace {

double lastIndex(const liberty::Table &t) {
  return t.index1.empty() ? 0 : t.index1.back();
}

} // namespace

void applyPinLimits(liberty::Cell &cell) {
  // Input pins: the largest slew that indexes them.
  for (auto &pin : cell.pins) {
    if (pin.direction != "input")
      continue;
    double slew = 0;
    for (const auto &out : cell.pins)
      for (const auto &arc : out.timings)
        if (arc.relatedPin == pin.name)
          for (const auto &[kind, t] : arc.tables)
            slew = std::max(slew, lastIndex(t));
    for (const auto &ip : pin.internalPowers)
      slew = std::max({slew, lastIndex(ip.risePower), lastIndex(ip.fallPower)});
    if (slew > 0)
      pin.maxTransition = slew;
  }
  // Output pins: where the worst transition reaches the largest slew. A
  // second call (a predicted cell) replaces the first's comments.
  cell.comments.erase(std::remove_if(cell.comments.begin(), cell.comments.end(),
                                     [](const std::string &c) {
                                       return c.rfind("pin ", 0) == 0 &&
                                              c.find(": max_capacitance ") !=
                                                  std::string::npos;
                                     }),
                      cell.comments.end());
  for (auto &pin : cell.pins) {
    if (pin.direction != "output")
      continue;
    double limit = 0;
    std::optional<double> maxCap;
    double worstAtCap = 0;
    bool reached = false;
    // The arcs with both transition tables over a load axis.
    std::vector<std::pair<const liberty::Table *, const liberty::Table *>> arcs;
    for (const auto &arc : pin.timings) {
      auto rt = arc.tables.find("rise_transition");
      auto ft = arc.tables.find("fall_transition");
      if (rt == arc.tables.end() || ft == arc.tables.end() || rt->second.empty() ||
          rt->second.index2.empty())
        continue;
      arcs.push_back({&rt->second, &ft->second});
      limit = std::max(limit, lastIndex(rt->second));
    }
    if (limit <= 0)
      continue;
    for (const auto &[rt, ft] : arcs) {
      const auto &loads = rt->index2;
      std::vector<double> worst(loads.size(), 0.0);
      for (size_t j = 0; j < loads.size(); ++j) {
        const auto col = static_cast<Eigen::Index>(j);
        worst[j] = std::max(rt->values.col(col).maxCoeff(), ft->values.col(col).maxCoeff());
      }
      double cap = loads.back(), atCap = worst.back();
      bool hit = false;
      for (size_t j = 0; j < loads.size(); ++j)
        if (worst[j] >= limit) {
          hit = true;
          atCap = limit;
          cap = j == 0 ? loads[0]
                       : loads[j - 1] + (limit - worst[j - 1]) *
                                            (loads[j] - loads[j - 1]) /
                                            (worst[j] - worst[j - 1]);
          break;
        }
      if (!maxCap || cap < *maxCap) {
        maxCap = cap;
        worstAtCap = atCap;
        reached = hit;
      }
    }
    if (!maxCap)
      continue;
    pin.maxCapacitance = *maxCap;
    pin.maxTransition = worstAtCap;
    cell.comments.push_back(
        "pin " + pin.name + ": max_capacitance " + spiceNumber(*maxCap) +
        (reached ? " pF is the load at which its worst transition reaches " +
                       spiceNumber(limit) + " ns, the largest characterised slew"
                 : " pF is the largest characterised load: its worst transition "
                   "there, " + spiceNumber(worstAtCap) +
                       " ns, stays under the largest characterised slew (" +
                       spiceNumber(limit) + " ns)"));
  }
}

} // namespace yaps::chr
