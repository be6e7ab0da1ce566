// SPDX-License-Identifier: Apache-2.0
#pragma once

// Design rule check of one cell of the kit with Magic's full rule deck. The
// hd cells carry no well taps (the kit puts sky130_fd_sc_hd__tapvpwrvgnd_1
// cells in every row), so a cell checked alone always breaks the tap rules
// (nwell.4, LU.2, LU.3). The cell is therefore checked as the kit places it:
// in a row, abutting one tap on its right edge, inside a wrapper cell made in
// the run folder and flattened so that every rule sees the cell and the tap as
// one layout. Every rule that fires is then a fault of the cell's layout. A
// KAPWR cell needs no other tap: its nwell is VPB, which the row's tap ties to
// VPWR; KAPWR only feeds the PMOS sources through metal1.

#include <string>
#include <vector>

namespace yaps::layout {

struct DrcOptions {
  // A .mag file checked in place of the kit's layout of the cell (a planted
  // fault); empty for the kit's.
  std::string magFile;
  // The kit's well tap placed beside the cell; empty to check the cell
  // alone (which shows what the tap answers).
  std::string tapCell = "sky130_fd_sc_hd__tapvpwrvgnd_1";
};

// A box in microns, in the cell's own frame (the wrapper puts the cell at
// its origin).
struct DrcBox {
  double x1 = 0, y1 = 0, x2 = 0, y2 = 0;
};

// One rule that fired, as Magic's `drc listall why` names it.
struct DrcRule {
  std::string why;   // Magic's text: "Local interconnect width < 0.17um (li.1)"
  int count = 0;     // the boxes Magic lists for it
  DrcBox first;      // the first of them
  DrcBox extent;     // the smallest box holding all of them

  // The rule's name in the kit's manual, the last parenthesised word of
  // `why` ("li.1"); `why` itself when it has none.
  std::string name() const;
};

struct DrcResult {
  std::string cell;
  std::string tapCell;    // empty when checked alone
  std::string layoutFile; // the .mag that was checked
  std::string runDir;     // wrapper, script and Magic's log are kept here
  // Magic's own count (`drc list count total`): error tiles, where boxes of
  // several rules that overlap count once.
  int total = 0;
  std::vector<DrcRule> rules; // in the order Magic lists them
  double seconds = 0;         // Magic's wall time

  bool clean() const { return total == 0 && rules.empty(); }
  // The rule with this name ("li.1"), or null.
  const DrcRule *rule(const std::string &name) const;
};

// Checks the cell in workDir/drc_<cell>/ (files kept there). A cell or tap
// without a layout, or a missing magFile, is a UserError; a layout without
// an abutment box, a tap of another height, or a Magic run that fails or
// reads no cell is an InternalError naming the cell. A result that is not
// clean is returned, not thrown: the caller decides.
DrcResult runCellDrc(const std::string &fullCellName, const std::string &workDir,
                     const DrcOptions &options = {});

// A few lines: the cell, the count, the seconds, each rule with its count
// and first box.
std::string formatDrc(const DrcResult &result);

// Reads the lines the DRC script prints (YAPS_DRC_COUNT, YAPS_DRC_BOX,
// YAPS_DRC_END) into `result`'s total and rules. False when the end line is
// missing (Magic stopped early); an InternalError naming the cell when a
// line cannot be read.
bool parseDrcOutput(const std::string &output, DrcResult &result);

} // namespace yaps::layout
