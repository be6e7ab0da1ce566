// SPDX-License-Identifier: Apache-2.0
#pragma once

// What a requested threshold shift means, and the delvto that applies it.
//
// BSIM4's delvto adds to vth0, but with mobMod = 0 (every sky130 device the
// lpflow cells use) the mobility's vertical field is (vgsteff + 2·Vth)/toxe,
// so the same delvto also moves the current at equal overdrive, and the
// measured (constant-current) threshold moves by 1–14% less or more than
// delvto (reports/vth_check.md). A ΔVth from an ageing or mismatch study is a
// measured shift, so by default ("cc") Yaps calibrates: per device kind, size
// and temperature, ngspice measures the constant-current threshold (I_D =
// 100 nA·W/L at |V_DS| = 50 mV) over a grid of delvto, and a requested shift
// is applied as the delvto that moves that threshold by the request. The
// "model" definition applies the request to vth0 as it is.

#include "char/CellNetlist.hh"
#include "spice/NgspiceRunner.hh"

#include <map>
#include <string>
#include <tuple>
#include <vector>

namespace yaps::chr {

// A device kind at one drawn size: the key of a calibration.
struct DeviceSize {
  std::string model; // sky130_fd_pr__pfet_01v8_hvt
  double wUm = 0, lUm = 0;
  bool isPfet() const;
  bool operator<(const DeviceSize &o) const {
    return std::tie(model, wUm, lUm) < std::tie(o.model, o.wUm, o.lUm);
  }
  bool operator==(const DeviceSize &o) const {
    return model == o.model && wUm == o.wUm && lUm == o.lUm;
  }
  std::string label() const; // "pfet_01v8_hvt w=1 l=0.15"
};

// "pfet_01v8_hvt" for "sky130_fd_pr__pfet_01v8_hvt".
std::string shortModelName(const std::string &model);
// The subckt yaps_dev (ports d g s b) holding one device of this size as X0,
// as the kit's netlists write it: placed as xdut, its flattened name is the
// one characterisation alters. Calibration and check decks both use it.
std::string deviceWrapperSubckt(const DeviceSize &size);

// The distinct device sizes of netlists (all their devices).
std::vector<DeviceSize> deviceSizes(const std::vector<CellNetlist> &netlists);

// The calibration of one device size at one temperature: the measured
// constant-current threshold shift (mV) at each added delvto magnitude (mV)
// of the grid, the grid holding 0.
struct DelvtoCurve {
  std::vector<double> appliedMv;   // ascending
  std::vector<double> measuredMv;  // strictly ascending, 0 at applied 0
  // The applied magnitude that moves the measured threshold by `requestedMv`:
  // cubic through the four grid points around it. A request outside the
  // measured range is a UserError naming it.
  double applied(double requestedMv, const std::string &what) const;
};

enum class VthDefinition {
  ConstantCurrent, // "cc": the measured threshold moves by the request
  Model,           // "model": BSIM4's vth0 moves by the request
};
// "cc" or "model"; anything else is a UserError naming the text.
VthDefinition parseVthDefinition(const std::string &text);
std::string vthDefinitionName(VthDefinition d);

struct DelvtoCalibrationOptions {
  double vdsV = 0.05;               // |V_DS| of the constant-current criterion
  double currentPerSquare = 100e-9; // A: the criterion is this times W/L
  double gridStepMv = 25;           // delvto grid step ...
  double gridMaxMv = 400;           // ... over ±this (requests are ≤ ±300 mV)
  double vgStop = 1.8, vgStep = 0.002;
  std::string spiceOptions = "method=gear";
};

// The delvto magnitude to add to each device for a requested shift.
class DelvtoMap {
public:
  explicit DelvtoMap(VthDefinition definition = VthDefinition::ConstantCurrent)
      : definition_(definition) {}
  VthDefinition definition() const { return definition_; }

  // True when appliedMv can answer for this size at this temperature.
  bool has(const DeviceSize &size, double tempC) const;
  void add(const DeviceSize &size, double tempC, DelvtoCurve curve);
  // The delvto magnitude (mV, |Vth| rises for a positive value on either
  // polarity) that applies `requestedMv` to `size` at `tempC`. The model
  // definition returns the request; the cc definition needs a calibration
  // (an InternalError naming the device and temperature when none was made).
  double appliedMv(const DeviceSize &size, double tempC,
                   double requestedMv) const;
  const std::map<std::pair<DeviceSize, double>, DelvtoCurve> &curves() const {
    return curves_;
  }

private:
  VthDefinition definition_;
  std::map<std::pair<DeviceSize, double>, DelvtoCurve> curves_;
};

// The calibration deck (decks/vth_calibrate.sp) of one size at one temperature.
spice::DeckJob delvtoCalibrationDeck(const DeviceSize &size, double tempC,
                                     const DelvtoCalibrationOptions &options);
// Reads a calibration deck's result; a threshold that does not rise with
// delvto is an InternalError naming the deck.
DelvtoCurve readDelvtoCurve(const spice::DeckResult &result);

// Adds to `map` every (size, temperature) it lacks, running the missing decks
// in one worker pool (cached like any deck). Nothing runs for the model
// definition, for zero shifts, or when everything is already there.
void calibrateDelvto(DelvtoMap &map, const std::vector<DeviceSize> &sizes,
                     const std::vector<double> &tempsC,
                     const spice::RunnerConfig &runner,
                     const DelvtoCalibrationOptions &options = {});

} // namespace yaps::chr
