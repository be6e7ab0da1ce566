// SPDX-License-Identifier: Apache-2.0
#pragma once

// A state of a cell's pins (inputs, and a latch's stored output) and its
// Liberty `when` text.

#include "liberty/LibertyModel.hh"

#include <map>
#include <string>
#include <vector>

namespace yaps::chr {

using PinState = std::map<std::string, bool>;

// Every assignment of `vars`, in binary counting order (the first varies
// fastest).
std::vector<PinState> allStates(const std::vector<std::string> &vars);
// A `when` minterm in the order of the cell's pins: "!A&SLEEP".
std::string whenMinterm(const liberty::Cell &cell, const PinState &s);
// The `when` of a set of states: their minterms joined by '|', "" if none.
std::string whenOfStates(const liberty::Cell &cell,
                         const std::vector<PinState> &states);
// The cell's input pins in its order.
std::vector<std::string> inputPins(const liberty::Cell &cell);

} // namespace yaps::chr
