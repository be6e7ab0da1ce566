// SPDX-License-Identifier: Apache-2.0
#include "ringosc/ConditionNumber.hh"

#include "util/Message.hh"

#include <algorithm>
#include <limits>

namespace yaps {

namespace {
void requireSquare(const Eigen::MatrixXd& a) {
  if (a.rows() == 0 || a.rows() != a.cols())
    throw UserError("RO", 1, "condition number needs a non-empty square matrix, got " +
                    std::to_string(a.rows()) + "x" + std::to_string(a.cols()));
}
} // namespace

double conditionNumber(const Eigen::MatrixXd& a) {
  requireSquare(a);
  const Eigen::JacobiSVD<Eigen::MatrixXd> svd(a);
  const Eigen::VectorXd& s = svd.singularValues();
  const double smax = s(0), smin = s(s.size() - 1);
  if (!(smin > 0.0) || smin <= smax * std::numeric_limits<double>::epsilon())
    return std::numeric_limits<double>::infinity();
  return smax / smin;
}

double conditionNumber1(const Eigen::MatrixXd& a) {
  requireSquare(a);
  const Eigen::FullPivLU<Eigen::MatrixXd> lu(a);
  if (!lu.isInvertible()) return std::numeric_limits<double>::infinity();
  const Eigen::MatrixXd inv = lu.inverse();
  const double na = a.cwiseAbs().colwise().sum().maxCoeff();
  const double ni = inv.cwiseAbs().colwise().sum().maxCoeff();
  return na * ni;
}

std::vector<RankedTriple> rankTriples(const Eigen::MatrixXd& s) {
  if (s.cols() != 3 || s.rows() < 3)
    throw UserError("RO", 2, "triple ranking needs a measures x 3 sensitivity matrix with 3 or more measures");
  std::vector<RankedTriple> out;
  const int n = static_cast<int>(s.rows());
  for (int i = 0; i < n; ++i)
    for (int j = i + 1; j < n; ++j)
      for (int k = j + 1; k < n; ++k) {
        Eigen::Matrix3d a;
        a.row(0) = s.row(i);
        a.row(1) = s.row(j);
        a.row(2) = s.row(k);
        out.push_back(RankedTriple{{i, j, k}, conditionNumber(a)});
      }
  std::stable_sort(out.begin(), out.end(),
                   [](const RankedTriple& x, const RankedTriple& y) { return x.cond < y.cond; });
  return out;
}

} // namespace yaps
