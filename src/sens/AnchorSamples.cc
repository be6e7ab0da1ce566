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

std::vector<Condition> AnchorSamples::allConditions() const {
  const auto seven = conditions();
  std::vector<Condition> out(seven.begin(), seven.end());
  if (hasMixed())
    for (double sn : {1.0, -1.0})
      for (double sp : {1.0, -1.0})
        out.push_back(Condition{base.dVthnMv + sn * stepVthnMv,
                                base.dVthpMv + sp * stepVthpMv, base.tempC});
  return out;
}

std::vector<const Eigen::VectorXd*> AnchorSamples::allRuns() const {
  std::vector<const Eigen::VectorXd*> out = {&atBase,    &vthnPlus, &vthnMinus, &vthpPlus,
                                             &vthpMinus, &tempPlus, &tempMinus};
  for (const Eigen::VectorXd& m : mixed) out.push_back(&m);
  return out;
}

void AnchorSamples::validate() const {
  const Eigen::Index n = atBase.size();
  if (vthnPlus.size() != n || vthnMinus.size() != n || vthpPlus.size() != n ||
      vthpMinus.size() != n || tempPlus.size() != n || tempMinus.size() != n)
    throw InternalError("SNS", 1, "anchor samples differ in entry count");
  if (!mixed.empty() && mixed.size() != 4)
    throw InternalError("SNS", 5, "an anchor has four mixed runs or none");
  for (const Eigen::VectorXd& m : mixed)
    if (m.size() != n) throw InternalError("SNS", 73, "anchor samples differ in entry count");
  if (!(stepVthnMv > 0.0) || !(stepVthpMv > 0.0) || !(stepTempC > 0.0))
    throw InternalError("SNS", 3, "anchor step sizes must be positive");
}

} // namespace yaps
