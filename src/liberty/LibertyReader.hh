// SPDX-License-Identifier: Apache-2.0
#pragma once

// Meaning for a parsed Liberty group tree: the library header and single
// cells, read into the model of LibertyModel.hh.

#include "liberty/LibertyModel.hh"
#include "liberty/LibertyParser.hh"

#include <string>
#include <vector>

namespace yaps::liberty {

// Units, thresholds, voltage_map (in file order) and every table template.
LibraryHeader readHeader(const Group &library);

// One cell with its pg_pins, pins, timing and power; an unknown name throws
// UserError naming it.
Cell readCell(const Group &library, const std::string &cellName);

// The names of every cell in the library, in file order.
std::vector<std::string> cellNames(const Group &library);

// Splits a Liberty number list such as "0.01, 0.5, 1.5" into numbers; a bad
// number throws UserError naming where (context) it was found.
std::vector<double> parseNumberList(const std::string &text,
                                    const std::string &context);

} // namespace yaps::liberty
