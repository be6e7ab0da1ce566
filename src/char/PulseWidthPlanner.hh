// SPDX-License-Identifier: Apache-2.0
#pragma once

// min_pulse_width of a latch's enable (decks/latch_pulse.sp): the shortest
// high pulse, 50% to 50%, with both ramps at the table's slew, after which a
// closed latch that held Q != D ends at the new D; D rising and falling, the
// larger kept. A pulse is never narrower than its own ramp (slew divided by
// the slew thresholds' span): where the ramp-wide pulse already passes, the
// width written is that ramp, and the entry is marked edge-limited.

#include "char/CellNetlist.hh"
#include "char/CharOptions.hh"
#include "liberty/LibertyModel.hh"
#include "spice/NgspiceRunner.hh"

#include <string>
#include <vector>

namespace yaps::chr {

struct PulseWidthPlan {
  std::string pin, relatedPin, relatedOutputPin, templateName;
  std::vector<double> slews; // ns, the table's index_1
  size_t jobRise = 0, jobFall = 0; // D rising, D falling
};

struct PulseWidthResult {
  std::string pin;
  liberty::TimingArc arc;
  std::vector<bool> edgeLimited; // per slew: the width is the pulse's ramp
};

// One plan per min_pulse_width group of the reference; only a latch's enable
// with a rise_constraint (high pulse) is characterised, anything else is an
// InternalError naming the cell and pin.
std::vector<PulseWidthPlan>
planPulseWidths(const CharOptions &options, const liberty::LibraryHeader &header,
                const liberty::Cell &reference, const CellNetlist &netlist,
                double loadPf, std::vector<spice::DeckJob> &jobs);

std::vector<PulseWidthResult>
assemblePulseWidths(const std::vector<PulseWidthPlan> &plans,
                    const std::vector<spice::DeckResult> &results);

} // namespace yaps::chr
