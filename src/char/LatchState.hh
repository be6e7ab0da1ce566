// SPDX-License-Identifier: Apache-2.0
#pragma once

// How a deck starts a latch cell in a stored state. A closed latch is
// bistable, so its DC operating point is whichever branch Newton finds; the
// decks pick the branch with .nodeset on the output and on the input of the
// inverter that drives it (CellNetlist::inverterInput).

#include "char/CellNetlist.hh"
#include "liberty/LibertyModel.hh"

#include <string>

namespace yaps::chr {

// The output pin of a latch cell (the pin whose function is the latch's IQ
// or IQN); empty for a cell without a latch group.
std::string latchOutputPin(const liberty::Cell &reference);

// ".nodeset v(q)=<q> v(xdut.<net>)=<!q>" for deck instance xdut: stores `q`
// in the latch. An InternalError naming the cell when its output is not
// driven by a static inverter.
std::string latchNodesets(const liberty::Cell &reference,
                          const CellNetlist &netlist, bool q, double vdd);

} // namespace yaps::chr
