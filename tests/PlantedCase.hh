// SPDX-License-Identifier: Apache-2.0
#pragma once

// Check-level cases: from a passing run's items, the values that put one
// item just past its gate and just inside it, on each side of the bound and
// for each term of the verdict (relative, floor). "Just" is 1% of the
// bound's own size (a 5% bound: 5.05% and 4.95%). A check's test plants each
// value on one item, judges every item as the check does, and expects the
// verdict to fail naming that item alone, or to pass.

#include "util/Gates.hh"

#include <gtest/gtest.h>

#include <cmath>
#include <string>
#include <vector>

namespace yaps::test {

struct Plant {
  std::string label; // "relative above, past"
  double value;      // the planted model value (Relative) or value (others)
  bool passes;       // the verdict expected with it
};

// For a Relative gate the item's reference decides which term governs:
// |reference|·limit at least the floor gives the relative cases, else the
// floor cases (the caller picks an item of each kind it needs). For Band:
// reference ± limit; for Upper and Lower: the limit itself.
inline std::vector<Plant> plantsFor(const Gate &g, double reference = 0) {
  std::vector<Plant> out;
  const double just = 0.01;
  switch (g.form) {
  case GateForm::Relative: {
    const bool relative = std::fabs(reference) * g.limit >= g.floor;
    const double size = relative ? std::fabs(reference) * g.limit : g.floor;
    const std::string term = relative ? "relative" : "floor";
    for (double side : {1.0, -1.0}) {
      const std::string s = term + (side > 0 ? " above" : " below");
      out.push_back({s + ", past", reference + side * size * (1 + just), false});
      out.push_back({s + ", inside", reference + side * size * (1 - just), true});
    }
    break;
  }
  case GateForm::Band:
    for (double side : {1.0, -1.0}) {
      const std::string s = side > 0 ? "above" : "below";
      out.push_back({s + ", past", reference + side * g.limit * (1 + just), false});
      out.push_back({s + ", inside", reference + side * g.limit * (1 - just), true});
    }
    break;
  case GateForm::Upper:
    out.push_back({"upper, past", g.limit * (1 + just), false});
    out.push_back({"upper, inside", g.limit * (1 - just), true});
    break;
  case GateForm::Lower:
    out.push_back({"lower, past", g.limit * (1 - just), false});
    out.push_back({"lower, inside", g.limit * (1 + just), true});
    break;
  }
  return out;
}

// A reference at which the floor term governs a Relative gate: half the
// reference where limit·|reference| meets the floor.
inline double floorGovernedReference(const Gate &g) { return 0.5 * g.floor / g.limit; }

// A check that judges items with one gate each: (value, reference) per item
// (the reference unused but by Relative gates).
struct Item {
  std::string name;
  double value, reference = 0;
};

// The names of the items that fail the gate.
inline std::vector<std::string> failingItems(const Gate &g, const std::vector<Item> &items) {
  std::vector<std::string> out;
  for (const auto &i : items)
    if (!gatePasses(g, i.value, i.reference))
      out.push_back(i.name);
  return out;
}

// Every plant of the gate on item k of a passing run's items, the others as
// measured: the names that fail, per plant, for the test to compare with
// {items[k].name} (past) or {} (inside).
struct PlantedVerdict {
  Plant plant;
  std::vector<std::string> failing;
};
inline std::vector<PlantedVerdict> plantOn(const Gate &g, std::vector<Item> items, size_t k) {
  std::vector<PlantedVerdict> out;
  for (const auto &p : plantsFor(g, items.at(k).reference)) {
    std::vector<Item> planted = items;
    planted[k].value = p.value;
    out.push_back({p, failingItems(g, planted)});
  }
  return out;
}

// The check on items as measured passes, and each plant on item k fails
// naming item k alone (past) or passes (inside).
inline void expectPlantedAlone(const Gate &g, const std::vector<Item> &items, size_t k) {
  EXPECT_TRUE(failingItems(g, items).empty()) << g.name << ": the measured items fail";
  for (const auto &v : plantOn(g, items, k)) {
    if (v.plant.passes)
      EXPECT_TRUE(v.failing.empty()) << g.name << " " << v.plant.label << " on " << items[k].name;
    else
      EXPECT_EQ(v.failing, std::vector<std::string>{items[k].name})
          << g.name << " " << v.plant.label << " on " << items[k].name;
  }
}

} // namespace yaps::test
