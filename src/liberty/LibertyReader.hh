// SPDX-License-Identifier: Apache-2.0
#pragma once

// Meaning for a parsed Liberty group tree: the library header and single
// cells, read into the model of LibertyModel.hh. Every value is converted
// from the units the library states into Yaps's (LibertyUnits.hh), so that
// a reference in ps or fF is compared and rewritten in ns and pF; a unit the
// Liberty reference does not allow, or a number that is not finite, throws
// UserError naming the line.

#include "liberty/LibertyModel.hh"
#include "liberty/LibertyParser.hh"
#include "liberty/LibertyUnits.hh"

#include <string>
#include <vector>

namespace yaps::liberty {

// Thresholds, voltage_map (in file order) and every table template; the unit
// fields name Yaps's units, which the values are in.
LibraryHeader readHeader(const Group &library);

// One cell with its pg_pins, pins, timing and power; an unknown name, or a
// name that two cells share, throws UserError naming it.
Cell readCell(const Group &library, const std::string &cellName);

// The names of every cell in the library, in file order; a name that two
// cells share throws UserError naming it and both lines.
std::vector<std::string> cellNames(const Group &library);

// Splits a Liberty number list such as "0.01, 0.5, 1.5" into numbers; a bad
// number throws UserError naming where (context) it was found.
std::vector<double> parseNumberList(const std::string &text,
                                    const std::string &context);

} // namespace yaps::liberty
