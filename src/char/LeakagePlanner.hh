// SPDX-License-Identifier: Apache-2.0
#pragma once

// Leakage per `when` state: one DC operating point per state (decks/
// leakage.sp), every pin's current read. A cell's leakage power in a state is
// the power its supplies deliver: V * I of VPWR, KAPWR and the nwell (VPB),
// whose current is booked to the supply that biases it as for the dynamic
// energy (docs/energy.md); the pwell (VNB) and VGND sit at 0 V and deliver
// none. gmin is set far below the smallest leakage (CharOptions::gmin).

#include "char/CharOptions.hh"
#include "char/PinState.hh"
#include "liberty/LibertyModel.hh"
#include "spice/NgspiceRunner.hh"

#include <string>
#include <vector>

namespace yaps::chr {

class CellNetlist;

struct LeakageState {
  std::string when;
  PinState state; // inputs, and a latch's stored output
  size_t job = 0, point = 0;
};

struct LeakagePlan {
  std::vector<LeakageState> states;
};

// Per state, the power of each source in nW (positive: delivered).
struct LeakageBreakdown {
  std::string when;
  double vpwr = 0, kapwr = 0, vpb = 0, total = 0;
};

// Adds the leakage decks of a cell to `jobs`: one per distinct .nodeset (a
// latch's stored value), each with the states that share it.
LeakagePlan planLeakage(const CharOptions &options,
                        const liberty::Cell &reference,
                        const CellNetlist &netlist,
                        std::vector<spice::DeckJob> &jobs);

// Reads the states back: leakage_power per `when` (total, nW) and
// cell_leakage_power (their mean). A state whose output is not at the
// function's (or the stored) value, or whose power comes out negative, or
// whose pin currents do not sum to zero, is an InternalError naming the deck
// and the state.
std::vector<LeakageBreakdown>
assembleLeakage(const LeakagePlan &plan, const liberty::Cell &reference,
                double vdd, const std::vector<spice::DeckResult> &results,
                liberty::Cell &cell);

} // namespace yaps::chr
