// SPDX-License-Identifier: Apache-2.0
#pragma once

// A per-entry polynomial in (ΔVthn, ΔVthp, T) fitted by weighted least
// squares to the runs of every stored anchor at once, evaluated at the target.
// One anchor's seven runs give the diagonal quadratic; two anchors at
// different temperatures add the ΔVthn·T and ΔVthp·T cross terms and turn the
// temperature extrapolation of either anchor into an interpolation between
// them; the mixed runs (or anchors at different thresholds) add ΔVthn·ΔVthp,
// and with every anchor's 3 × 3 threshold grid the polynomial is the full
// biquadratic in the thresholds, times (1, T) with two base temperatures.

#include "sens/AnchorSamples.hh"

#include <string>
#include <vector>

namespace yaps {

struct JointOptions {
  // Scales of the coordinates (the units of the distance in the weights).
  ConditionScale scale{10.0, 10.0, 10.0};
  // Weight of a run: 1 / (1 + (d / weightRadius)²), d its scaled distance to
  // the target; 0 weighs every run equally.
  double weightRadius = 0.0;
  bool cubicTemperature = true; // T³ when four or more temperatures are run
  // Per entry: fit log(value) instead of the value (subthreshold leakage is
  // exponential in the thresholds); only where every run is positive, or,
  // with logFloor > 0, no run is below -logFloor, every run taken as at least
  // logFloor (runs that small are noise around zero: a leakage below the DC
  // solution's resolution, even slightly negative).
  std::vector<bool> logEntry;
  double logFloor = 0.0;
};

struct JointFit {
  Eigen::VectorXd values;          // predicted entries at the target
  std::vector<std::string> terms;  // the columns used, e.g. "n*t"
  Eigen::Index runs = 0;
};

// Throws UserError (SNS-0070) with no anchors or mismatched entry counts.
JointFit jointPolynomial(const std::vector<const AnchorSamples*>& anchors,
                         const Condition& target, const JointOptions& options = JointOptions());

} // namespace yaps
