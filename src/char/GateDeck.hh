// SPDX-License-Identifier: Apache-2.0
#pragma once

// Transistor-level decks of gate-level netlists (a design Yosys mapped, or a
// timed chain): every instance is the kit's cell subckt, at a condition
// (temperature and the same per-instance delvto shift the characterisation
// applies), so that OpenSTA's figures on a Yaps library can be held against
// a direct ngspice run of the same netlist (decks/netlist_tran.sp).

#include "char/DelvtoMap.hh"
#include "sens/Condition.hh"

#include <map>
#include <string>
#include <vector>

namespace yaps::chr {

struct GateInstance {
  std::string cell, name;
  std::map<std::string, std::string> pins; // cell pin -> net
};

struct GateNetlist {
  std::vector<std::string> inputs, outputs;
  std::vector<GateInstance> instances;
};

// Reads the structural Verilog that Yosys writes (write_verilog -noattr) or
// that we write by hand: ports and named-port instances of sky130 cells. An
// `assign` throws UserError (CHR-0060): the deck builder has no buffers for it.
GateNetlist parseGateVerilog(const std::string& text);

// The deck node of a net: n_<net>, lower case, other characters as '_'.
std::string gateNode(const std::string& net);

// A PULSE input: low, high every periodNs starting at delayNs; or a constant
// (level 0 or 1) when periodNs is 0.
struct Stimulus {
  double level = 0;
  double periodNs = 0, delayNs = 0;
};

struct GateDeckOptions {
  Condition condition;     // temperature and threshold shifts
  // Requested shift -> applied delvto: calibrate it for the condition's
  // temperature and gateDeviceSizes() before gateDeck (calibrateDelvto).
  DelvtoMap delvto;
  double vdd = 1.8;
  double rampNs = 0.05 / 0.6; // 0-100% input ramp (a 20-80% slew of 50 ps)
  double loadPf = 0.005;   // on every output port
  double tstopNs = 20;
  std::string tstep = "2p";
  std::string options = "method=gear";
};

// The device sizes of every cell the netlist instantiates (kit netlists).
std::vector<DeviceSize> gateDeviceSizes(const GateNetlist& g);

// Fills decks/netlist_tran.sp: subckts from the kit, one source per input
// port, the load on every output port, the delvto lines of every instance,
// and the given measures (printed as point 0). A missing stimulus or an
// unconnected cell pin throws UserError (CHR-0061/-0062).
std::string gateDeck(const GateNetlist& g, const std::map<std::string, Stimulus>& stimulus,
                     const GateDeckOptions& options, const std::string& measures,
                     const std::string& prints, const std::string& title);

} // namespace yaps::chr
