// SPDX-License-Identifier: Apache-2.0
#pragma once

// max_transition and max_capacitance from a cell's own tables, not copied.
// The limit a net's transition must stay under is the largest input slew the
// tables are characterised for (index_1's last value, 1.5 ns on the kit's
// grid): beyond it a driven pin is off its tables. So:
// - an input pin's max_transition is the largest slew of the tables that
//   index it (its arcs' and its hidden power's);
// - an output pin's max_capacitance is the load at which its worst
//   transition (over its arcs, both edges, every input slew) reaches that
//   limit, linear between the characterised loads, or the largest
//   characterised load where it never does; its max_transition is the worst
//   transition at that load (the limit itself when it is reached).
// Each output's choice is said in the cell's comments.

#include "liberty/LibertyModel.hh"

namespace yaps::chr {

void applyPinLimits(liberty::Cell &cell);

} // namespace yaps::chr
