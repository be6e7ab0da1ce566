// SPDX-License-Identifier: Apache-2.0
#pragma once

#include "sens/Condition.hh"

#include <map>
#include <set>
#include <string>
#include <vector>

namespace yaps::chr {

class DelvtoMap;

// sky130 contacted diffusion beyond a gate: licon-to-poly spacing 0.055 µm
// (licon.11), licon 0.17 µm (licon.1), diff enclosure of licon 0.06 µm
// (licon.5c); 0.285, rounded to 0.29 µm. Shared diffusion between fingers
// is not told apart, so multi-finger stacks get a little more than layout.
constexpr double kDiffusionLengthUm = 0.29;
// Uncontacted diffusion shared by two gates of a series stack: poly spacing
// 0.21 µm (poly.2), half to each gate.
constexpr double kStackDiffusionLengthUm = 0.105;

// One transistor of a cell's subcircuit as the kit writes it.
struct Device {
  std::string instance; // X0
  std::string model;    // sky130_fd_pr__nfet_01v8
  std::string drain, gate, source, bulk;
  double wUm = 0, lUm = 0;
  bool isNfet() const;
  bool isPfet() const;
};

// A cell's transistor netlist taken from the kit's (or a given) SPICE file.
class CellNetlist {
public:
  // Extracts subckt `cellName` (the full name, sky130_fd_sc_hd__...) from
  // `spiceFile`, with junction areas estimated where the file gives none (see
  // withEstimatedJunctions); a missing cell or file is a UserError naming both.
  static CellNetlist load(const std::string &spiceFile,
                          const std::string &cellName);
  static CellNetlist parse(const std::string &text, const std::string &cellName,
                           const std::string &sourceName);

  // The kit's SPICE netlists give W and L only, so BSIM4 sees no drain or
  // source junction (the model's ad/as/pd/ps default to 0). As a pre-layout
  // characterisation does, every device without them gets a diffusion of
  // length Ld beyond its gate on each side: ad = W * Ld, pd = 2 (W + Ld),
  // Ld = kDiffusionLengthUm (contacted), or kStackDiffusionLengthUm on a
  // stack's inner node. Devices that give any of them (Magic-extracted
  // netlists) are left as they are. Wiring stays absent.
  CellNetlist withEstimatedJunctions() const;

  const std::string &name() const { return name_; }
  const std::vector<std::string> &ports() const { return ports_; }
  const std::vector<Device> &devices() const { return devices_; }
  const std::string &subcktText() const { return text_; }
  bool hasPort(const std::string &port) const;
  // The subckt's own nodes of a net: the net itself in a plain netlist; in
  // a resistance extraction every node Magic split it into (net.t3,
  // net.n12), which is what a .nodeset must name.
  std::vector<std::string> nodesOf(const std::string &net) const;
  // True when some device's drain or source sits on `net`.
  bool feedsDevice(const std::string &net) const;
  // The input of the static inverter that drives `net`: the one gate of the
  // devices whose drain or source is `net`, when each of them is an nFET or
  // a pFET whose other side is a port (a rail) and both kinds are there.
  // Empty when `net` is driven any other way. A latch's output is set
  // through it: Q at its value, this net at the complement (.nodeset).
  std::string inverterInput(const std::string &net) const;

  // ngspice control lines that add the condition's threshold shifts to the
  // delvto the kit already sets, on every device of instance `xinst`. The
  // request (ΔVthn on nfets, ΔVthp on pfets) becomes a delvto magnitude
  // through `map` (DelvtoMap.hh); a device's own entry in `extraMv`, keyed by
  // flattened name (a mismatch offset of vth0, as the kit's mismatch term
  // is), adds to that magnitude as it is. It adds to an nfet's delvto;
  // ΔVthp raises |Vthp|, so it is subtracted from a pfet's (a pMOS threshold
  // is negative in BSIM4).
  std::string delvtoLines(const std::string &xinst, const Condition &condition,
                          const DelvtoMap &map,
                          const std::map<std::string, double> *extraMv = nullptr) const;

private:
  std::string name_;
  std::vector<std::string> ports_;
  std::vector<Device> devices_;
  std::map<std::string, std::set<std::string>> nodes_; // net -> its subckt nodes
  std::string text_;
};

// The flattened ngspice name of a device: m.<xinst>.<xdev>.m<model>.
std::string flattenedDeviceName(const std::string &xinst, const Device &device);

} // namespace yaps::chr
