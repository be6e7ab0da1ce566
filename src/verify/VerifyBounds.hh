// SPDX-License-Identifier: Apache-2.0
#pragma once

// The bound of every entry type `yaps verify` checks, each with its reason,
// in one place. An entry passes when |model - reference| <= max(relative *
// |reference|, floor); its error is printed as |model - reference| /
// max(|reference|, floor / relative), so an error at or below `relative`
// passes. Kinds without a relative part (senses, levels) compare exactly
// or against the floor alone.

#include <string>
#include <vector>

namespace yaps::verify {

enum class EntryKind {
  Timing,      // cell_rise, cell_fall, rise_transition, fall_transition, max_transition
  Power,       // rise_power, fall_power (arcs and input pins), per related_pg_pin
  Capacitance, // capacitance, rise_capacitance, fall_capacitance
  Leakage,     // leakage_power per when, cell_leakage_power
  Constraint,  // setup and hold rise/fall_constraint
  PulseWidth,  // min_pulse_width
  MaxCap,      // max_capacitance: the worst transition there against the limit
  Sense,       // timing_sense, timing_type (measured direction codes)
  Level,       // function (DC truth table) and latch: output level / VDD
};

struct EntryBound {
  EntryKind kind;
  const char *name;
  double relative; // 0: the floor alone
  double floor;    // in the Liberty unit of the entry (ns, pJ, pF, nW, or a code)
  const char *unit;
  const char *reason;
};

const EntryBound &boundOf(EntryKind kind);
const std::vector<EntryBound> &allBounds();

// |model - reference| / max(|reference|, floor / relative) (or / floor when
// there is no relative part).
double boundError(const EntryBound &b, double model, double reference);
// The error's limit: relative, or 1 for floor-only kinds.
double boundLimit(const EntryBound &b);
bool withinBound(const EntryBound &b, double model, double reference);

} // namespace yaps::verify
