// SPDX-License-Identifier: Apache-2.0
#pragma once

// The gate of every entry type `yaps verify` checks. The bounds and their
// reasons live in the gate registry (util/Gates.hh, "verify.*"). A Relative
// gate passes when |model - reference| <= max(limit * |reference|, floor);
// its error is printed as |model - reference| / max(|reference|, floor /
// limit), so an error at or below the limit passes. A Band gate (senses,
// levels) bounds |model - reference| itself.

#include "util/Gates.hh"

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

using EntryBound = Gate;

const Gate &boundOf(EntryKind kind);
// The verify gates, in EntryKind order.
std::vector<const Gate *> allBounds();

// Relative: |model - reference| / max(|reference|, floor / limit); Band:
// |model - reference|.
double boundError(const Gate &b, double model, double reference);
// The error's limit: the gate's limit.
double boundLimit(const Gate &b);
bool withinBound(const Gate &b, double model, double reference);

} // namespace yaps::verify
