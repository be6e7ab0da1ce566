// SPDX-License-Identifier: Apache-2.0
#pragma once

#include <Eigen/Dense>
#include <array>
#include <vector>

namespace yaps {

// cond(A) = ‖A‖₂·‖A⁻¹‖₂ = σmax/σmin from the SVD; +inf when A is singular.
// Throws UserError (RO-0001) if A is not square or is empty.
double conditionNumber(const Eigen::MatrixXd& a);
// cond₁(A) = ‖A‖₁·‖A⁻¹‖₁ (max column sum norms); +inf when A is singular.
double conditionNumber1(const Eigen::MatrixXd& a);

// Three measures (rows of the sensitivity matrix) and their cond(A).
struct RankedTriple {
  std::array<int, 3> rows{};
  double cond = 0.0;
};

// All 3-row subsets of S (measures × 3 sensitivities, columns pre-scaled by
// the caller, e.g. per 10 mV and per 10 °C) ranked by cond(A) ascending; ties
// keep lexicographic order. Throws UserError (RO-0002) unless S has 3
// columns and at least 3 rows.
std::vector<RankedTriple> rankTriples(const Eigen::MatrixXd& s);

} // namespace yaps
