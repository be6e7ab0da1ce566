// SPDX-License-Identifier: Apache-2.0
#pragma once

// What a cell's layout says of it: its area, from the MACRO's SIZE in the
// kit's LEF (the placement boundary, which is what Liberty's area means).

#include <string>

namespace yaps::chr {

// $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef
std::string kitLefPath();

// Width x height of MACRO `cellName` in µm² (the LEF's units). A missing file,
// macro or SIZE is a UserError naming the file and the cell.
double lefCellArea(const std::string &lefPath, const std::string &cellName);
// The same from LEF text; `source` names it in messages.
double lefCellAreaFromText(const std::string &text, const std::string &cellName,
                           const std::string &source);

} // namespace yaps::chr
