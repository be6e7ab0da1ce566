// SPDX-License-Identifier: Apache-2.0
#include "sens/Condition.hh"

#include <cmath>

namespace yaps {

double Condition::scaledDistance(const Condition& other,
                                 const ConditionScale& scale) const {
  const double a = (dVthnMv - other.dVthnMv) / scale.vthnMv;
  const double b = (dVthpMv - other.dVthpMv) / scale.vthpMv;
  const double c = (tempC - other.tempC) / scale.tempC;
  return std::sqrt(a * a + b * b + c * c);
}

bool Condition::isExtrapolatedTemperature() const {
  return tempC < kMinCharTempC || tempC > kMaxCharTempC;
}

Eigen::Vector3d Condition::toVector() const {
  return Eigen::Vector3d(dVthnMv, dVthpMv, tempC);
}

Condition Condition::fromVector(const Eigen::Vector3d& v) {
  return Condition{v(0), v(1), v(2)};
}

Eigen::Vector3d Condition::deltaFrom(const Condition& base) const {
  return toVector() - base.toVector();
}

} // namespace yaps
