// SPDX-License-Identifier: Apache-2.0
#include "sens/Sensitivities.hh"

namespace yaps {

Eigen::VectorXd Sensitivities::linearDelta(const Condition& target) const {
  const Eigen::Vector3d d = target.deltaFrom(base);
  return kn * d(0) + kp * d(1) + kT * d(2);
}

Eigen::VectorXd Sensitivities::predictLinear(const Condition& target) const {
  return atBase + linearDelta(target);
}

Eigen::VectorXd Sensitivities::curvatureError(const Condition& target) const {
  const Eigen::Vector3d d = target.deltaFrom(base);
  Eigen::VectorXd e = 0.5 * (curvN * d(0) * d(0) + curvP * d(1) * d(1) + curvT * d(2) * d(2));
  if (curvNP.size() == e.size()) e += curvNP * (d(0) * d(1));
  return e;
}

} // namespace yaps
