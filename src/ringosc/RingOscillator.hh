// SPDX-License-Identifier: Apache-2.0
#pragma once

#include "char/CellNetlist.hh"
#include "char/DelvtoMap.hh"
#include "sens/Condition.hh"
#include "spice/NgspiceRunner.hh"

#include <map>
#include <string>
#include <vector>

namespace yaps::ro {

// One supply point of a configuration: the levels of VPWR and KAPWR, the
// nominal period (measured at (0, 0, 25 C), it sizes the step and the stop
// time) and the cycles the measures span.
struct SupplyPoint {
  double vpwr = 1.8;
  double kapwr = 1.8;
  double periodS = 1e-9;    // nominal period from our own run
  // tran step = periodS / stepsPerPeriod (also the largest step). 400: at 200
  // the energies' sensitivities moved by up to 3x against 400 and 800, which
  // agree within 0.005 % per 10 mV (kapwr_low, vpwr_low; docs/ringosc.md).
  int stepsPerPeriod = 400;
  int skipCycles = 2;
  int cycles = 20;
  // The deck's .option line.
  std::string spiceOptions = "reltol=1e-4 abstol=1e-14 vntol=1e-7";
  std::string label() const; // "1.80/1.80"
  double tstep() const { return periodS / stepsPerPeriod; }
  // Stop time covering the settling and measured cycles when the period is
  // `periodScale` times the nominal one, with a quarter of margin.
  double tstop(double periodScale) const;
};

// Which ring the configuration runs: the standard six-cell ring, or the ring
// whose first stage has only a leaking, enable-held-off pull-up.
enum class RingTopology { Standard, LeakPullUp };

// A ring configuration: enable levels and supply hook-ups of the same
// six-cell ring (three lpflow_clkinvkapwr_1 inverters with lpflow_isobufsrc_4,
// lpflow_inputiso1n_1 and lpflow_inputiso0p_1 between them), and which current
// limits its frequency.
struct RingConfig {
  std::string name;
  std::string kind;     // drive or leakage
  std::string limiting; // the current that sets the frequency
  std::vector<SupplyPoint> points;
  RingTopology topology = RingTopology::Standard;
};

// The configurations that oscillate (see docs/ringosc.md for the dropped one).
std::vector<RingConfig> standardConfigs();

// The measures every (configuration, supply point) deck prints.
const std::vector<std::string> &ringMeasureNames(); // freq e_vpwr e_kapwr

// Per-device vth0 offsets in mV keyed by flattened device name
// (m.<xinst>.<xdev>.m<model>), for mismatch: added to the delvto of the
// global shift as they are (the kit's mismatch term adds to vth0 itself).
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
  const std::vector<Stage> &stages(RingTopology t = RingTopology::Standard) const {
    return t == RingTopology::Standard ? stages_ : leakStages_;
  }
  const chr::CellNetlist &cell(const std::string &name) const;
  // Every device of the ring: (flattened name, is nfet, W um, L um, model).
  struct RingDevice {
    std::string name;
    bool nfet = false;
    double wUm = 0, lUm = 0;
    std::string model;
  };
  std::vector<RingDevice> devices(RingTopology t = RingTopology::Standard) const;
  // The distinct device sizes of every ring cell.
  std::vector<chr::DeviceSize> deviceSizes() const;
  std::string subckts() const;
  std::string stageLines(RingTopology t) const;

private:
  std::vector<Stage> stages_, leakStages_;
  std::map<std::string, chr::CellNetlist> cells_;
};

// Fills decks/ring.sp for one configuration, supply point and condition.
// periodScale sizes the stop time; stepScale multiplies the step, so that a
// condition whose ring runs faster or slower keeps point.stepsPerPeriod per
// period of its own (the energies' step error grew to 0.6 % at 260 steps).
// Threshold shifts are requests that `delvto` turns into applied delvto
// (chr::DelvtoMap; calibrated for the condition's temperature and
// deviceSizes()); mismatch offsets add to vth0 as they are.
spice::DeckJob buildRingDeck(const RingNetlist &ring, const RingConfig &config,
                             const SupplyPoint &point, const Condition &condition,
                             const chr::DelvtoMap &delvto,
                             const DeviceOffsets &mismatch = {},
                             double periodScale = 1.0, double stepScale = 1.0);

} // namespace yaps::ro
