// SPDX-License-Identifier: Apache-2.0
#include "ringosc/InverseSolver.hh"

#include "util/Message.hh"

#include <algorithm>
#include <cmath>

namespace yaps {

InverseResult solveIterative(const InverseProblem& problem,
                             const Eigen::VectorXd& targetMeasures,
                             const std::array<int, 3>& rows,
                             const Eigen::Vector3d& start,
                             const InverseOptions& options) {
  const Eigen::Index n = problem.nominal.size();
  if (targetMeasures.size() != n)
    throw UserError("RO", 10, "target has " + std::to_string(targetMeasures.size()) +
                    " measures, the nominal anchor " + std::to_string(n));
  Eigen::Vector3d nom, yTarget;
  for (int k = 0; k < 3; ++k) {
    const int r = rows[static_cast<size_t>(k)];
    if (r < 0 || r >= n)
      throw UserError("RO", 12, "measure index " + std::to_string(r) + " out of range");
    nom(k) = problem.nominal(r);
    if (nom(k) == 0.0)
      throw UserError("RO", 13, "nominal measure " + std::to_string(r) + " is zero; relative change undefined");
    yTarget(k) = (targetMeasures(r) - nom(k)) / nom(k);
  }

  InverseResult out;
  out.rows = rows;
  Eigen::Vector3d x = start;
  Eigen::Matrix3d j;
  const Eigen::Vector3d tol(options.toleranceVthMv, options.toleranceVthMv, options.toleranceTempC);
  double lastStep = 0.0; // the previous step in tolerance units (inf-norm)
  for (int it = 0; it < options.maxIterations; ++it) {
    const Eigen::VectorXd m = problem.measures(x);
    if (m.size() != n)
      throw UserError("RO", 14, "measure callback returned the wrong shape");
    InverseIteration rec;
    rec.relinearised = it == 0 || options.relinearise == Relinearise::Always;
    if (options.relinearise == Relinearise::WhenSlow && it >= 2) {
      const double prev = out.history[static_cast<size_t>(it) - 2].step.cwiseQuotient(tol).cwiseAbs().maxCoeff();
      rec.relinearised = lastStep > options.slowRatio * prev;
    }
    if (rec.relinearised) {
      const Eigen::MatrixXd jFull = problem.jacobian(x);
      if (jFull.rows() != n || jFull.cols() != 3)
        throw UserError("RO", 15, "Jacobian callback returned the wrong shape");
      for (int k = 0; k < 3; ++k)
        j.row(k) = jFull.row(rows[static_cast<size_t>(k)]) / nom(k);
    }
    Eigen::Vector3d y;
    for (int k = 0; k < 3; ++k) {
      const int r = rows[static_cast<size_t>(k)];
      y(k) = (m(r) - nom(k)) / nom(k);
    }
    const Eigen::Vector3d resid = yTarget - y;
    rec.residualNorm = resid.norm();
    rec.cond = conditionNumber(j);
    const Eigen::FullPivLU<Eigen::Matrix3d> lu(j);
    if (!lu.isInvertible()) break;
    Eigen::Vector3d step = lu.solve(resid);
    const double f = std::min({1.0, options.maxStepVthMv / std::max(std::abs(step(0)), 1e-300),
                               options.maxStepVthMv / std::max(std::abs(step(1)), 1e-300),
                               options.maxStepTempC / std::max(std::abs(step(2)), 1e-300)});
    rec.limited = f < 1.0;
    step *= f;
    x += step;
    rec.step = step;
    rec.estimate = x;
    out.history.push_back(rec);
    lastStep = step.cwiseQuotient(tol).cwiseAbs().maxCoeff();
    if (!rec.limited && std::abs(step(0)) < options.toleranceVthMv &&
        std::abs(step(1)) < options.toleranceVthMv &&
        std::abs(step(2)) < options.toleranceTempC) {
      out.converged = true;
      break;
    }
  }
  out.estimate = x;
  return out;
}

AveragedEstimate averageTopM(const InverseProblem& problem,
                             const Eigen::VectorXd& targetMeasures,
                             const std::vector<RankedTriple>& ranked, size_t m,
                             const Eigen::Vector3d& start,
                             const InverseOptions& options) {
  AveragedEstimate out;
  const size_t count = std::min(m, ranked.size());
  std::vector<Eigen::Vector3d> good;
  for (size_t i = 0; i < count; ++i) {
    out.perTriple.push_back(solveIterative(problem, targetMeasures, ranked[i].rows, start, options));
    if (out.perTriple.back().converged) good.push_back(out.perTriple.back().estimate);
  }
  if (good.empty())
    throw InternalError("RO", 11, "no triple among the top " + std::to_string(count) + " converged");
  out.used = static_cast<int>(good.size());
  for (const auto& e : good) out.mean += e;
  out.mean /= static_cast<double>(good.size());
  if (good.size() > 1) {
    Eigen::Vector3d var = Eigen::Vector3d::Zero();
    for (const auto& e : good) var += (e - out.mean).cwiseAbs2();
    out.spread = (var / static_cast<double>(good.size() - 1)).cwiseSqrt();
  }
  return out;
}

} // namespace yaps
