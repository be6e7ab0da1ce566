// SPDX-License-Identifier: Apache-2.0
#pragma once

// One registry of the pass/fail bounds ("gates") that Yaps's checks apply:
// name, form, limit, floor, unit, the measured reason, and where the gate is
// applied. Every check reads its bound from here and judges with
// gatePasses(), so a bound lives once; the suite Gates (tests/unit/
// test_gates.cc) feeds every gate a value just inside and just past each
// side and kind of its bound.

#include <string>
#include <vector>

namespace yaps {

enum class GateForm {
  Upper,    // value <= limit
  Lower,    // value >= limit
  Band,     // |value| <= limit: a signed error, bounded on both sides
  Relative, // |model - reference| <= max(limit * |reference|, floor)
};

struct Gate {
  const char *name; // "shipped.timing_median"
  GateForm form;
  double limit;
  double floor; // Relative: the absolute floor (0: none); else unused
  const char *unit;
  const char *reason; // the measured (or the issue's) reason for the bound
  const char *where;  // where it is applied
};

// Every gate, in a fixed order.
const std::vector<Gate> &allGates();
// The gate of that name; an unknown name is an InternalError naming it.
const Gate &gate(const std::string &name);

// The judgement: value (Upper, Lower, Band) or model against reference
// (Relative).
bool gatePasses(const Gate &g, double value, double reference = 0);
// How far along its bound a value is: 1 at the limit, below 1 inside.
// Relative: |m - r| / max(limit * |r|, floor); Upper, Band: |value| / limit;
// Lower: limit / value.
double gateRatio(const Gate &g, double value, double reference = 0);
// "<= 25%", ">= 1000", "within ±1 mV", "5% or 0.0005 ns" (no '|': it sits in
// Markdown tables).
std::string gateBoundText(const Gate &g);

} // namespace yaps
