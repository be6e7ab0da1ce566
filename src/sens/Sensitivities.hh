// SPDX-License-Identifier: Apache-2.0
#pragma once

#include "sens/Condition.hh"

#include <Eigen/Dense>

namespace yaps {

// First and diagonal second derivatives of every table entry at one anchor.
// Units: entry unit per mV (kn, kp), per °C (kT); squared for the curvatures.
struct Sensitivities {
  Condition base;
  Eigen::VectorXd atBase;
  Eigen::VectorXd kn, kp, kT;
  Eigen::VectorXd curvN, curvP, curvT;
  // ∂²/∂ΔVthn∂ΔVthp from the mixed runs; empty when the anchor has none.
  Eigen::VectorXd curvNP;

  // First-order model: p0 + kn·ΔVthn + kp·ΔVthp + kT·ΔT.
  Eigen::VectorXd predictLinear(const Condition& target) const;
  // Δp alone, without p0.
  Eigen::VectorXd linearDelta(const Condition& target) const;
  // Truncation error of the first-order model from the curvature:
  // ½(curvN·ΔVthn² + curvP·ΔVthp² + curvT·ΔT²) + curvNP·ΔVthn·ΔVthp, signed.
  Eigen::VectorXd curvatureError(const Condition& target) const;
  Eigen::Index entryCount() const { return atBase.size(); }
};

} // namespace yaps
