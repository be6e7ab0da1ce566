// SPDX-License-Identifier: Apache-2.0
#pragma once

#include "sens/Condition.hh"

#include <Eigen/Dense>
#include <array>

namespace yaps {

// The seven runs of one anchor: the base condition and ±step on each axis,
// each a vector over many table entries (one value per entry).
struct AnchorSamples {
  Condition base;
  double stepVthnMv = 10.0;
  double stepVthpMv = 10.0;
  double stepTempC = 10.0;

  Eigen::VectorXd atBase;
  Eigen::VectorXd vthnPlus, vthnMinus;
  Eigen::VectorXd vthpPlus, vthpMinus;
  Eigen::VectorXd tempPlus, tempMinus;

  // Conditions in the order base, n+, n-, p+, p-, T+, T-.
  std::array<Condition, 7> conditions() const;
  // The same order as rows: a 7 × entries matrix.
  Eigen::MatrixXd valuesByCondition() const;
  Eigen::Index entryCount() const { return atBase.size(); }
  // Throws InternalError (SNS-0001/-0003) if sizes differ or a step is not positive.
  void validate() const;
};

} // namespace yaps
