// SPDX-License-Identifier: Apache-2.0
#pragma once

#include <Eigen/Dense>

namespace yaps {

// Scales that make a distance in (ΔVthn, ΔVthp, T) dimensionless: one unit is
// one scale step on each axis, so 10 mV and 10 °C count the same.
struct ConditionScale {
  double vthnMv = 10.0;
  double vthpMv = 10.0;
  double tempC = 10.0;
};

// An operating condition: threshold shifts in mV (as applied through delvto
// by the deck layer) and the absolute temperature in °C.
struct Condition {
  static constexpr double kReferenceTempC = 25.0;
  static constexpr double kMinCharTempC = -40.0;
  static constexpr double kMaxCharTempC = 125.0;

  double dVthnMv = 0.0;
  double dVthpMv = 0.0;
  double tempC = kReferenceTempC;

  // Distance to another condition in scaled units.
  double scaledDistance(const Condition& other,
                        const ConditionScale& scale = ConditionScale()) const;
  // True outside the -40..125 °C range the kit characterises: a model
  // extrapolation that must be flagged.
  bool isExtrapolatedTemperature() const;
  // (ΔVthn mV, ΔVthp mV, T °C).
  Eigen::Vector3d toVector() const;
  static Condition fromVector(const Eigen::Vector3d& v);
  // (ΔVthn mV, ΔVthp mV, ΔT °C) relative to another condition.
  Eigen::Vector3d deltaFrom(const Condition& base) const;
};

} // namespace yaps
