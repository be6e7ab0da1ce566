// SPDX-License-Identifier: Apache-2.0
#pragma once

#include <string>

namespace yaps::chr {

// Extracts a cell of the kit's layout (libs.ref/sky130_fd_sc_hd/mag) with
// Magic into a SPICE file: the same transistors as the plain netlist plus
// junction areas and perimeters (ad/as/pd/ps) and wiring capacitances, which
// the plain netlist lacks. Works on a copy in a scratch folder so the kit is
// never written; returns the path of the extracted SPICE file in `workDir`.
// `resistance`: every net's wire and contact resistance (extresist), or
// capacitance only (each net one node).
std::string extractCellLayout(const std::string &fullCellName,
                              const std::string &workDir, const std::string &magFile = "",
                              bool resistance = true);

// The kit's Magic tech with the resistance of the diffusions, their contacts
// and the wells set to zero in its typical corner, the wiring's (poly and
// its contact, li1, mcon, the metals and vias) kept. The device models carry
// their own source/drain series resistance (rdsw = 532 ohm um on
// pfet_01v8_hvt, fitted to devices with their contacts): the layout's
// diffusion (120 / 197 ohm per square) and diffusion contacts (185 / 585 ohm
// each) would count it twice; a well's resistance lies between a device and
// the row's taps, outside the cell.
std::string wiringResistanceTech(const std::string &kitTech);

// Shorts the resistors below `ohms` of an extracted subckt, joining their
// nodes (a port's or a net's own name is kept). Magic's resistance
// extraction writes contact and via resistors down to 0.02 ohm; at a DC
// operating point a 100 S conductance turns the last bit of a 1.8 V node
// voltage into 1e-14 A, so a cell's leakage currents (1e-12 A) no longer sum
// to zero: measured 1.8e-3 of the largest pin current on
// lpflow_inputiso1n_1, 5e-6 with the resistors below 1 ohm shorted. Below
// 1 ohm a resistor's time constant with a node's few fF is below 0.01 ps.
// The resistors and capacitors are then written in one canonical order
// (each oriented with its smaller node first, sorted, renumbered): Magic's
// order changes from run to run, and the same layout must give the same
// decks (cache keys) and the same numbers.
std::string shortSmallResistors(const std::string &spiceText, double ohms);
constexpr double kShortedResistorOhms = 1.0;

} // namespace yaps::chr
