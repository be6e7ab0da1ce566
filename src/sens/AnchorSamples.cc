// SPDX-License-Identifier: Apache-2.0
#include "sens/AnchorSamples.hh"

#include "util/Message.hh"

namespace yaps {

std::array<Condition, 7> AnchorSamples::conditions() const {
  const Condition& b = base;
  return {b,
          Condition{b.dVthnMv + stepVthnMv, b.dVthpMv, b.tempC},
          Condition{b.dVthnMv - stepVthnMv, b.dVthpMv, b.tempC},
          Condition{b.dVthnMv, b.dVthpMv + stepVthpMv, b.tempC},
          Condition{b.dVthnMv, b.dVthpMv - stepVthpMv, b.tempC},
          Condition{b.dVthnMv, b.dVthpMv, b.tempC + stepTempC},
          Condition{b.dVthnMv, b.dVthpMv, b.tempC - stepTempC}};
}

Eigen::MatrixXd AnchorSamples::valuesByCondition() const {
  validate();
  Eigen::MatrixXd m(7, entryCount());
  m.row(0) = atBase.transpose();
  m.row(1) = vthnPlus.transpose();
  m.row(2) = vthnMinus.transpose();
  m.row(3) = vthpPlus.transpose();
  m.row(4) = vthpMinus.transpose();
  m.row(5) = tempPlus.transpose();
  m.row(6) = tempMinus.transpose();
  return m;
}

void AnchorSamples::validate() const {
  const Eigen::Index n = atBase.size();
  if (vthnPlus.size() != n || vthnMinus.size() != n || vthpPlus.size() != n ||
      vthpMinus.size() != n || tempPlus.size() != n || tempMinus.size() != n)
    throw InternalError("SNS", 1, "anchor samples differ in entry count");
  if (!(stepVthnMv > 0.0) || !(stepVthpMv > 0.0) || !(stepTempC > 0.0))
    throw InternalError("SNS", 3, "anchor step sizes must be positive");
}

} // namespace yaps
