// SPDX-License-Identifier: Apache-2.0
#pragma once

#include <string>

namespace yaps::chr {

inline const std::string &cellPrefix() {
  static const std::string prefix = "sky130_fd_sc_hd__";
  return prefix;
}

// Short cell name: "lpflow_clkbufkapwr_2" for "sky130_fd_sc_hd__lpflow_clkbufkapwr_2".
inline std::string shortCellName(const std::string &cellName) {
  return cellName.rfind(cellPrefix(), 0) == 0 ? cellName.substr(cellPrefix().size())
                                              : cellName;
}

inline std::string fullCellName(const std::string &shortName) {
  return shortName.rfind(cellPrefix(), 0) == 0 ? shortName : cellPrefix() + shortName;
}

} // namespace yaps::chr
