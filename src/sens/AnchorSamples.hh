// SPDX-License-Identifier: Apache-2.0
#pragma once

#include "sens/Condition.hh"

#include <Eigen/Dense>
#include <array>
#include <vector>

namespace yaps {

// The runs of one anchor: the base condition and ±step on each axis, each a
// vector over many table entries (one value per entry); optionally the four
// mixed runs (±hn, ±hp) at the base temperature, which identify the
// ΔVthn·ΔVthp term and complete a 3 × 3 grid in the two thresholds.
struct AnchorSamples {
  Condition base;
  double stepVthnMv = 10.0;
  double stepVthpMv = 10.0;
  double stepTempC = 10.0;

  Eigen::VectorXd atBase;
  Eigen::VectorXd vthnPlus, vthnMinus;
  Eigen::VectorXd vthpPlus, vthpMinus;
  Eigen::VectorXd tempPlus, tempMinus;
  // Empty, or four runs in the order (+hn,+hp), (+hn,−hp), (−hn,+hp), (−hn,−hp).
  std::vector<Eigen::VectorXd> mixed;

  bool hasMixed() const { return mixed.size() == 4; }

  // Conditions in the order base, n+, n-, p+, p-, T+, T-.
  std::array<Condition, 7> conditions() const;
  // The same order as rows: a 7 × entries matrix.
  Eigen::MatrixXd valuesByCondition() const;
  // Every run: the seven above, then the mixed ones.
  std::vector<Condition> allConditions() const;
  std::vector<const Eigen::VectorXd*> allRuns() const;
  Eigen::Index entryCount() const { return atBase.size(); }
  // Throws InternalError (SNS-0001/-0003) if sizes differ, a step is not positive or
  // the mixed runs are neither absent nor four.
  void validate() const;
};

} // namespace yaps
