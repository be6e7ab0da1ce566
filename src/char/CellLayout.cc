// SPDX-License-Identifier: Apache-2.0
#include "char/CellLayout.hh"

#include "spice/DeckTemplate.hh"
#include "spice/NgspiceRunner.hh"
#include "util/Message.hh"
#include "util/Text.hh"

#include <cstdlib>
#include <sstream>

namespace yaps::chr {

std::string kitLefPath() {
  return spice::pdkRoot() + "/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef";
}

double lefCellAreaFromText(const std::string &text, const std::string &cellName,
                           const std::string &source) {
  std::istringstream in(text);
  std::string line;
  bool inMacro = false;
  while (std::getline(in, line)) {
    std::vector<std::string> w = splitWords(line);
    if (w.empty())
      continue;
    if (!inMacro) {
      inMacro = w.size() >= 2 && w[0] == "MACRO" && w[1] == cellName;
      continue;
    }
    if (w[0] == "END" && w.size() >= 2 && w[1] == cellName)
      break;
    // SIZE <width> BY <height> ;
    if (w[0] == "SIZE") {
      char *e1 = nullptr, *e2 = nullptr;
      double width = w.size() >= 4 ? std::strtod(w[1].c_str(), &e1) : 0;
      double height = w.size() >= 4 ? std::strtod(w[3].c_str(), &e2) : 0;
      if (w.size() < 4 || w[2] != "BY" || *e1 || *e2 || !(width > 0) ||
          !(height > 0))
        throw UserError("CHR", 80, source + ": MACRO " + cellName +
                                       ": SIZE line '" + line +
                                       "' is not 'SIZE <width> BY <height> ;'");
      return width * height;
    }
  }
  throw UserError("CHR", 81, source + ": no SIZE of MACRO " + cellName +
                                 (inMacro ? "" : " (no such MACRO)"));
}

double lefCellArea(const std::string &lefPath, const std::string &cellName) {
  return lefCellAreaFromText(spice::readTextFile(lefPath), cellName, lefPath);
}

} // namespace yaps::chr
