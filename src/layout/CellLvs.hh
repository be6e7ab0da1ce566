// SPDX-License-Identifier: Apache-2.0
#pragma once

// Layout versus schematic for one cell of the kit: Magic extracts the cell's
// layout (devices and connectivity, no parasitics), Netgen compares it with
// the cell's .subckt from the kit's CDL (or a given netlist) under the kit's
// Netgen setup, and the report is read back into differences a test or a
// gate can name. A mismatch is a result, not an error: the caller decides.

#include <string>
#include <vector>

namespace yaps::layout {

struct LvsOptions {
  // A netlist holding the cell's .subckt (the kit's CDL dialect or SPICE),
  // compared instead of the kit's CDL; empty for the kit's.
  std::string schematicNetlist;
  // A layout (.mag) compared in place of the kit's layout of the cell.
  std::string magFile;
  // How many differences of each kind the result keeps.
  size_t maxDifferences = 8;
};

enum class LvsDifferenceKind {
  Count,    // Netgen: device or net counts differ after merging.
  Net,      // Netgen: a net whose connections have no match.
  Device,   // Netgen: an instance with no match.
  Property, // Netgen: matched devices whose W, L or another property differ.
  Pin,      // Netgen: a pin of one side is not the same net on the other.
  PinOrder, // Yaps: same pins, other order in the .subckt line.
};

const char *lvsDifferenceKindName(LvsDifferenceKind kind);

// One difference as Netgen (or, for PinOrder, Yaps) reports it. Names are
// Netgen's: it drops a call's leading X, so the layout's X0 is "0" and the
// CDL's MMIP0 (written XMMIP0) is "MMIP0"; a net or pin is its name on that
// side, or Netgen's note when it has none ("(no matching instance)").
struct LvsDifference {
  LvsDifferenceKind kind = LvsDifferenceKind::Net;
  std::string layout;    // the layout side's instance, net or pin
  std::string schematic; // the schematic side's
  std::string model;     // Device, Property: the device class
  std::string property;  // Property: the property's name (l, w)
  std::string layoutValue, schematicValue; // Property: values as printed
  std::string text;      // Netgen's lines for it, trimmed
};

struct LvsResult {
  std::string cell;
  std::string layoutNetlist;    // Magic's extraction
  std::string schematicNetlist; // the one-cell netlist Netgen read
  std::string schematicSource;  // the file its .subckt came from
  std::string report;           // Netgen's report
  std::string verdict;          // Netgen's "Final result:" text
  bool netgenMatch = false;     // Netgen: circuits match, no property errors
  bool propertyErrors = false;
  std::vector<std::string> layoutPins, schematicPins; // .subckt order
  int layoutTransistors = 0;    // device cards Magic extracted
  int schematicFingers = 0;     // the schematic's devices counted with m
  // Netgen's counts after parallel merging (its "Subcircuit summary").
  int layoutDevices = -1, schematicDevices = -1;
  int layoutNets = -1, schematicNets = -1;
  std::vector<LvsDifference> differences; // Netgen's order, then pin order
  double extractSeconds = 0, netgenSeconds = 0;

  // Netgen matched without property errors and both .subckt lines list the
  // pins in one order (an instance line connects by position).
  bool match() const;
  // The first difference of a kind, or null.
  const LvsDifference *first(LvsDifferenceKind kind) const;
};

// Runs Magic and Netgen in workDir/lvs_<cell>/ (files kept there). A cell
// without a layout, or a netlist without its .subckt, is a UserError; a tool
// that fails or leaves no output is an InternalError naming the cell and the
// step.
LvsResult runCellLvs(const std::string &fullCellName, const std::string &workDir,
                     const LvsOptions &options = {});

// A few lines: the verdict, counts, seconds and the differences.
std::string formatLvs(const LvsResult &result);

// $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/cdl/sky130_fd_sc_hd.cdl
std::string kitCdlPath();

// The .subckt of `cell` in `netlistText` (continuations joined, comments
// dropped) written for Netgen: a CDL MOSFET card (MMIP0 ... pfet_01v8_hvt)
// becomes a call of the kit's device subcircuit (XMMIP0 ...
// sky130_fd_pr__pfet_01v8_hvt), which is how Magic writes the layout's
// devices; a CDL subcircuit call loses its "/". Empty when the file has no
// such .subckt.
std::string netgenSubckt(const std::string &netlistText, const std::string &cell);

// Reads Netgen's report (the file named as lvs's last argument) into
// `result`: verdict, counts and differences.
void parseNetgenReport(const std::string &text, size_t maxDifferences, LvsResult &result);

} // namespace yaps::layout
