// SPDX-License-Identifier: Apache-2.0
#pragma once

#include <string>

namespace yaps::chr {

// Extracts a cell of the kit's layout (libs.ref/sky130_fd_sc_hd/mag) with
// Magic into a SPICE file: the same transistors as the plain netlist plus
// junction areas and perimeters (ad/as/pd/ps) and wiring capacitances, which
// the plain netlist lacks. Works on a copy in a scratch folder so the kit is
// never written; returns the path of the extracted SPICE file in `workDir`.
std::string extractCellLayout(const std::string &fullCellName,
                              const std::string &workDir);

} // namespace yaps::chr
