// SPDX-License-Identifier: Apache-2.0
#pragma once

#include "char/CellNetlist.hh"
#include "sens/Condition.hh"
#include "spice/NgspiceRunner.hh"

#include <map>
#include <string>
#include <vector>

namespace yaps::ro {

// One supply point of a configuration: the levels of VPWR and KAPWR, the
// simulated time and the cycles the measures span.
struct SupplyPoint {
  double vpwr = 1.8;
  double kapwr = 1.8;
  std::string tstep; // ngspice tran step, also the largest internal step
  std::string tstop;
  int skipCycles = 2;
  int cycles = 20;
  std::string label() const; // "1.80/1.80"
};

// A ring configuration: enable levels and supply hook-ups of the same
// six-cell ring (three lpflow_clkinvkapwr_1 inverters with lpflow_isobufsrc_4,
// lpflow_inputiso1n_1 and lpflow_inputiso0p_1 between them), and which current
// limits its frequency.
struct RingConfig {
  std::string name;
  std::string kind;     // drive or leakage
  std::string limiting; // the current that sets the frequency
  std::vector<SupplyPoint> points;
};

// The configurations that oscillate (see docs/ringosc.md for the dropped one).
std::vector<RingConfig> standardConfigs();

// The measures every (configuration, supply point) deck prints.
const std::vector<std::string> &ringMeasureNames(); // freq e_vpwr e_kapwr

// Per-device threshold offsets in mV keyed by flattened device name
// (m.<xinst>.<xdev>.m<model>), for mismatch; added on top of the global shift.
using DeviceOffsets = std::map<std::string, double>;

// The ring's cells and stage instances, loaded once from the kit.
class RingNetlist {
public:
  static RingNetlist loadFromKit();
  struct Stage {
    std::string inst; // xi1
    std::string cell; // sky130_fd_sc_hd__lpflow_clkinvkapwr_1
    std::string pins; // node list in port order
  };
  const std::vector<Stage> &stages() const { return stages_; }
  const chr::CellNetlist &cell(const std::string &name) const;
  // Every device of the ring: (flattened name, is nfet, W um, L um).
  struct RingDevice {
    std::string name;
    bool nfet = false;
    double wUm = 0, lUm = 0;
  };
  std::vector<RingDevice> devices() const;
  std::string subckts() const;
  std::string stageLines() const;

private:
  std::vector<Stage> stages_;
  std::map<std::string, chr::CellNetlist> cells_;
};

// Fills decks/ring.sp for one configuration, supply point and condition.
spice::DeckJob buildRingDeck(const RingNetlist &ring, const RingConfig &config,
                             const SupplyPoint &point, const Condition &condition,
                             const DeviceOffsets &mismatch = {});

} // namespace yaps::ro
