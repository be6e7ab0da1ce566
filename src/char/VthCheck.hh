// SPDX-License-Identifier: Apache-2.0
#pragma once

// The direct threshold check: every device kind and size of the mission cells,
// swept in V_GS with the requested threshold shifts applied through the same
// delvto lines that characterisation uses, and Vth extracted from the I-V
// curves, so the report proves the path the Liberty tables take.

#include "char/DelvtoMap.hh"
#include "spice/NgspiceRunner.hh"
#include "util/Gates.hh"

#include <map>
#include <string>
#include <vector>

namespace yaps::chr {

// One transfer curve: |V_GS| ascending and |I_D| at each point.
struct IvCurve {
  std::vector<double> vgs;
  std::vector<double> id;
};

// |V_GS| at which `y` first rises through `target`, interpolating log(y)
// linearly between the two samples around the crossing (exact for a
// subthreshold exponential). An InternalError naming `what` when the curve
// starts above the target or never reaches it.
double crossingVoltage(const std::vector<double> &vgs,
                       const std::vector<double> &y, double target,
                       const std::string &what);
// Constant-current threshold: |V_GS| where |I_D| = `current`.
double constantCurrentVth(const IvCurve &curve, double current,
                          const std::string &what);
// Maximum-g_m extrapolation. In the linear region (`saturation` false) the
// tangent of I_D at its steepest point is extended to I_D = 0, less |V_DS|/2;
// in saturation the same is done on sqrt(I_D). Derivatives are central
// differences on the sweep grid.
double maxGmVth(const IvCurve &curve, double vdsAbs, bool saturation,
                const std::string &what);
// y at |V_GS| = v, log-linear between the samples around v (v inside the grid).
double logInterpolate(const std::vector<double> &vgs,
                      const std::vector<double> &y, double v,
                      const std::string &what);

// Least-squares fit err = slope * requested through the origin, and the
// largest |err - slope * requested|: a small residual says the error grows in
// proportion to the shift, as a multiplicative (mobility) term would.
struct ProportionalFit {
  double slope = 0;
  double maxResidual = 0;
};
ProportionalFit fitProportional(const std::vector<double> &requested,
                                const std::vector<double> &err);

// One device kind at one size, as the kit's netlists write it.
struct VthDevice {
  std::string model;            // sky130_fd_pr__nfet_01v8
  std::string wText, lText;     // w=..., l=... exactly as in the kit netlist
  double wOverL = 0;
  double wUm = 0, lUm = 0;      // drawn size in µm
  std::vector<std::string> cells; // mission cells that use it
  bool isPfet() const;
};

// The device kinds the mission cells use, full model names.
const std::vector<std::string> &vthDeviceKinds();

struct VthCheckOptions {
  std::vector<std::string> kinds = vthDeviceKinds();
  std::vector<double> shiftsMv = {-60, -30, -10, 0, 10, 30, 60};
  std::vector<double> tempsC = {-40, 25, 125};
  std::vector<double> vdsV = {0.05, 1.8};
  double currentPerSquare = 100e-9; // A: the criterion is this times W/L
  double vgStop = 1.8, vgStep = 0.005;
  // Acceptance at low |V_DS|, constant current: the gate vth.cc_shift.
  double boundMv = gate("vth.cc_shift").limit;
  std::string spiceOptions = "method=gear";
  // What a request means (DelvtoMap.hh): by default the delvto that moves
  // the constant-current threshold by it; "model" applies it to vth0.
  VthDefinition definition = VthDefinition::ConstantCurrent;
};

// Command-line lists. Errors are UserErrors that name the offending item:
// a non-number, a shift beyond ±300 mV, an unknown device kind.
std::vector<double> parseShiftList(const std::string &text);
std::vector<double> parseTemperatureList(const std::string &text);
// Accepts full names or names without the sky130_fd_pr__ prefix.
std::vector<std::string> parseDeviceKinds(const std::string &text);

// Every (kind, W, L) of `kinds` in the kit netlists of the mission cells.
std::vector<VthDevice> missionDevices(const std::vector<std::string> &kinds);

// The wrapper subckt yaps_dev holding one device as X0.
std::string wrapperSubckt(const VthDevice &device);
// The size key of a checked device.
DeviceSize deviceSize(const VthDevice &device);
// One deck per device and temperature (the applied delvto depends on T):
// every shift and |V_DS| inside, applied through CellNetlist::delvtoLines
// with `map`, which must hold the device at that temperature.
spice::DeckJob vthDeck(const VthDevice &device, double tempC,
                       const VthCheckOptions &options, const DelvtoMap &map);

// Extracted shifts of one (device, T, |V_DS|, requested shift), in mV, each
// relative to the unshifted device at the same T and |V_DS|.
struct VthRow {
  size_t device = 0;
  double tempC = 0, vdsV = 0, requestedMv = 0;
  double appliedMv = 0;   // the delvto magnitude the request was applied as
  double vthCcV = 0;      // absolute constant-current Vth
  double ccMv = 0;        // constant current
  double gmMv = 0;        // max-gm extrapolation
  double modelMv = 0;     // BSIM4's own vth output (moves by appliedMv)
  double equalVeffMv = 0; // V_GS step that restores BSIM4's vgsteff at the
                          // unshifted device's constant-current point
  // Relative change of |I_D| between shifted and unshifted device at that
  // equal vgsteff: the current prefactor (mobility) that delvto also moves.
  double currentChangeEqualVeff = 0;
};

struct VthCheckResult {
  std::vector<VthDevice> devices;
  std::vector<VthRow> rows;
  size_t decks = 0, decksCached = 0;
  size_t calibrationDecks = 0; // delvto calibration runs (cc definition)
  double seconds = 0;
  std::string ngspiceVersion;
  // Worst |extracted − requested| by constant current at the lowest |V_DS|.
  double worstCcLowMv(const std::string &model) const;
  // Worst |BSIM4 vth shift − applied delvto| over every |V_DS|.
  double worstModelMv(const std::string &model) const;
  // The specification's threshold proof: constant current, low |V_DS|.
  bool pass(const VthCheckOptions &options) const;
  // The proof that the delvto lines reach the device: BSIM4's own vth moves
  // by the applied delvto to within the bound for every kind.
  bool thresholdProofHolds(const VthCheckOptions &options) const;
};

// Exit status of `yaps vth-check`: 0 when the constant-current bound holds,
// 3 when it fails while the delvto path holds (with --vth-definition model:
// the mobility term), 4 when BSIM4's own vth misses the applied delvto (the
// path is wrong).
int vthCheckExitCode(const VthCheckResult &result, const VthCheckOptions &options);

// Reads the deck results (indexed device-major, then temperature, as
// runVthCheck builds them) back into rows.
VthCheckResult analyseVth(const std::vector<VthDevice> &devices,
                          const VthCheckOptions &options, const DelvtoMap &map,
                          const std::vector<spice::DeckResult> &results);
VthCheckResult runVthCheck(const VthCheckOptions &options,
                           const spice::RunnerConfig &runner);
// The Markdown report.
std::string formatVthReport(const VthCheckResult &result,
                            const VthCheckOptions &options);
// Writes the report, creating its folder.
void writeVthReport(const std::string &path, const VthCheckResult &result,
                    const VthCheckOptions &options);

} // namespace yaps::chr
