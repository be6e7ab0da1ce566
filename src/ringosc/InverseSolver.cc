// SPDX-License-Identifier: Apache-2.0
#include "ringosc/InverseSolver.hh"

#include "util/Message.hh"

#include <algorithm>
#include <cmath>
#include <limits>

namespace yaps {

const char* inverseStopName(InverseStop s) {
  switch (s) {
  case InverseStop::StepBelowTolerance: return "step below tolerance";
  case InverseStop::ResidualWithinNoise: return "residual within noise";
  case InverseStop::StepWithinUncertainty: return "step within uncertainty";
  case InverseStop::Stalled: return "stalled";
  case InverseStop::Singular: return "singular Jacobian";
  case InverseStop::IterationLimit: return "iteration limit";
  }
  return "?";
}

Eigen::Vector3d propagatedUncertainty(const Eigen::Matrix3d& j, const Eigen::Vector3d& noise) {
  const Eigen::FullPivLU<Eigen::Matrix3d> lu(j);
  if (!lu.isInvertible())
    return Eigen::Vector3d::Constant(std::numeric_limits<double>::infinity());
  const Eigen::Matrix3d jinv = lu.inverse();
  const Eigen::Matrix3d cov = jinv * noise.cwiseAbs2().asDiagonal() * jinv.transpose();
  return cov.diagonal().cwiseMax(0.0).cwiseSqrt();
}

InverseResult solveIterative(const InverseProblem& problem,
                             const Eigen::VectorXd& targetMeasures,
                             const std::array<int, 3>& rows,
                             const Eigen::Vector3d& start,
                             const InverseOptions& options) {
  const Eigen::Index n = problem.nominal.size();
  if (targetMeasures.size() != n)
    throw UserError("RO", 10, "target has " + std::to_string(targetMeasures.size()) +
                    " measures, the nominal anchor " + std::to_string(n));
  const bool noisy = problem.noise.size() > 0;
  if (noisy && problem.noise.size() != n)
    throw UserError("RO", 16, "noise has " + std::to_string(problem.noise.size()) +
                                  " entries, the nominal anchor " + std::to_string(n));
  Eigen::Vector3d nom, yTarget, noise = Eigen::Vector3d::Ones();
  for (int k = 0; k < 3; ++k) {
    const int r = rows[static_cast<size_t>(k)];
    if (r < 0 || r >= n)
      throw UserError("RO", 12, "measure index " + std::to_string(r) + " out of range");
    nom(k) = problem.nominal(r);
    if (nom(k) == 0.0)
      throw UserError("RO", 13, "nominal measure " + std::to_string(r) + " is zero; relative change undefined");
    yTarget(k) = (targetMeasures(r) - nom(k)) / nom(k);
    if (noisy) {
      noise(k) = problem.noise(r);
      if (!(noise(k) > 0.0) || !std::isfinite(noise(k)))
        throw UserError("RO", 17, "noise of measure " + std::to_string(r) + " is " +
                                      std::to_string(noise(k)) + "; expected a positive relative noise");
    }
  }

  InverseResult out;
  out.rows = rows;
  Eigen::Matrix3d j;
  // Residual of the relative change at x.
  auto residual = [&](const Eigen::Vector3d& x) {
    ++out.evaluations;
    const Eigen::VectorXd m = problem.measures(x);
    if (m.size() != n)
      throw UserError("RO", 14, "measure callback returned the wrong shape");
    Eigen::Vector3d r;
    for (int k = 0; k < 3; ++k)
      r(k) = yTarget(k) - (m(rows[static_cast<size_t>(k)]) - nom(k)) / nom(k);
    return r;
  };
  auto withinNoise = [&](const Eigen::Vector3d& r) {
    return noisy && (r.cwiseAbs().array() <= noise.array()).all();
  };
  auto linearise = [&](const Eigen::Vector3d& x) {
    ++out.jacobians;
    const Eigen::MatrixXd jFull = problem.jacobian(x);
    if (jFull.rows() != n || jFull.cols() != 3)
      throw UserError("RO", 15, "Jacobian callback returned the wrong shape");
    for (int k = 0; k < 3; ++k)
      j.row(k) = jFull.row(rows[static_cast<size_t>(k)]) / nom(k);
  };
  const Eigen::Vector3d tol(options.toleranceVthMv, options.toleranceVthMv, options.toleranceTempC);
  const Eigen::Vector3d maxStep(options.maxStepVthMv, options.maxStepVthMv, options.maxStepTempC);
  auto within = [](const Eigen::Vector3d& step, const Eigen::Vector3d& bound) {
    return (step.cwiseAbs().array() <= bound.array()).all();
  };
  // The Newton correction j⁻¹·r in tolerance units: the step control's
  // measure (Deuflhard's natural monotonicity test). Unlike a norm of the
  // residual it does not depend on how the rows are scaled, so a row with a
  // tiny noise cannot hold the iterates back.
  auto correction = [&](const Eigen::Vector3d& r) {
    return j.fullPivLu().solve(r).cwiseQuotient(tol).norm();
  };
  // Newton's step from x on the current Jacobian, shrunk as a whole to the
  // step limits (its direction kept); false when j is singular.
  auto newtonStep = [&](const Eigen::Vector3d& r, Eigen::Vector3d& step, bool& limited) {
    const Eigen::FullPivLU<Eigen::Matrix3d> lu(j);
    if (!lu.isInvertible())
      return false;
    step = lu.solve(r);
    double f = 1.0;
    for (int a = 0; a < 3; ++a)
      f = std::min(f, maxStep(a) / std::max(std::abs(step(a)), 1e-300));
    limited = f < 1.0;
    step *= f;
    return true;
  };

  Eigen::Vector3d x = start;
  Eigen::Vector3d r = residual(x);
  bool fresh = true; // j was evaluated at x
  if (problem.initialJacobian.size() > 0) {
    if (problem.initialJacobian.rows() != n || problem.initialJacobian.cols() != 3)
      throw UserError("RO", 18, "the initial Jacobian is " +
                                    std::to_string(problem.initialJacobian.rows()) + " x " +
                                    std::to_string(problem.initialJacobian.cols()) +
                                    "; expected " + std::to_string(n) + " x 3");
    for (int k = 0; k < 3; ++k)
      j.row(k) = problem.initialJacobian.row(rows[static_cast<size_t>(k)]) / nom(k);
    fresh = false;
  } else {
    linearise(x);
  }
  bool done = false;
  for (int it = 0; it < options.maxIterations && !done; ++it) {
    InverseIteration rec;
    rec.relinearised = fresh;
    rec.residualNorm = r.norm();
    rec.cond = conditionNumber(j);
    if (withinNoise(r)) {
      out.stop = InverseStop::ResidualWithinNoise;
      break;
    }
    Eigen::Vector3d step;
    bool limited = false;
    if (!newtonStep(r, step, limited)) {
      out.stop = InverseStop::Singular;
      break;
    }
    rec.correctionNorm = correction(r);
    // A step small enough to stop on is judged on a Jacobian of x itself: a
    // reused one (chord, Broyden) that overstates a sensitivity gives a step
    // too short in that direction, and an uncertainty too small.
    auto smallStep = [&] {
      return (noisy && within(step, propagatedUncertainty(j, noise))) ||
             (!limited && within(step, tol));
    };
    if (smallStep() && !fresh && options.relinearise != Relinearise::Never) {
      // One evaluation first: the step is taken and the iteration stops when
      // it lands within the noise, or when the next correction on the same
      // Jacobian is small enough to stop on and at most half this step (the
      // Jacobian described the measures: a wrong one leaves the residual
      // nearly as it was, and the next correction as large as this step).
      const Eigen::Vector3d xt = x + step, rt = residual(xt);
      const Eigen::Vector3d next = j.fullPivLu().solve(rt);
      const Eigen::Vector3d u = noisy ? propagatedUncertainty(j, noise) : Eigen::Vector3d::Zero();
      const bool nextSmall = (noisy && within(next, u)) || within(next, tol);
      const bool contracts =
          next.cwiseQuotient(tol).norm() <= 0.5 * step.cwiseQuotient(tol).norm();
      if (withinNoise(rt) || (nextSmall && contracts)) {
        x = xt;
        r = rt;
        rec.step = step;
        rec.estimate = x;
        rec.limited = limited;
        out.history.push_back(rec);
        out.stop = withinNoise(rt)                   ? InverseStop::ResidualWithinNoise
                   : noisy && within(next, u)        ? InverseStop::StepWithinUncertainty
                                                     : InverseStop::StepBelowTolerance;
        break;
      }
      linearise(x);
      fresh = rec.relinearised = true;
      rec.cond = conditionNumber(j);
      if (!newtonStep(r, step, limited)) {
        out.stop = InverseStop::Singular;
        break;
      }
      rec.correctionNorm = correction(r);
    }
    if (noisy && within(step, propagatedUncertainty(j, noise))) {
      out.stop = InverseStop::StepWithinUncertainty;
      break;
    }
    if (!limited && within(step, tol)) {
      x += step;
      rec.step = step;
      rec.estimate = x;
      out.history.push_back(rec);
      out.stop = InverseStop::StepBelowTolerance;
      break;
    }
    // The trial: taken when its Newton correction on the same Jacobian is
    // smaller than the one at x (or it lands within the noise); otherwise a
    // reused Jacobian is renewed at x, then the step halved.
    Eigen::Vector3d xt, rt;
    for (;;) {
      xt = x + step;
      rt = residual(xt);
      // Taken also where the correction left is within the uncertainty: at
      // the noise floor the test itself is noise, and halving there would
      // spend evaluations on the jitter.
      if (correction(rt) < rec.correctionNorm || withinNoise(rt) ||
          (noisy && within(j.fullPivLu().solve(rt), propagatedUncertainty(j, noise))))
        break;
      if (!fresh && options.relinearise != Relinearise::Never) {
        linearise(x);
        fresh = rec.relinearised = true;
        rec.cond = conditionNumber(j);
        rec.correctionNorm = correction(r);
        if (!newtonStep(r, step, limited)) {
          out.stop = InverseStop::Singular;
          done = true;
          break;
        }
        continue;
      }
      if (rec.halvings == options.maxHalvings) {
        out.stop = InverseStop::Stalled;
        done = true;
        break;
      }
      step *= 0.5;
      limited = true;
      ++rec.halvings;
      if (noisy && within(step, propagatedUncertainty(j, noise))) {
        out.stop = InverseStop::StepWithinUncertainty;
        done = true;
        break;
      }
    }
    if (done)
      break;
    rec.limited = limited;
    if (options.relinearise == Relinearise::Broyden) {
      // The secant: j·step must give the change of y, which is r − rt.
      const Eigen::Vector3d scale = noisy ? propagatedUncertainty(j, noise) : tol;
      if (step.cwiseQuotient(scale).cwiseAbs().maxCoeff() >= options.broydenMinSteps)
        j += ((r - rt) - j * step) * step.transpose() / step.squaredNorm();
    }
    x = xt;
    r = rt;
    rec.step = step;
    rec.estimate = x;
    out.history.push_back(rec);
    // The next Jacobian: always (Newton), never (chord), or when the last
    // step was more than slowRatio times the one before it.
    bool renew = options.relinearise == Relinearise::Always;
    if (options.relinearise == Relinearise::WhenSlow && out.history.size() >= 2) {
      const double last = step.cwiseQuotient(tol).cwiseAbs().maxCoeff();
      const double prev =
          out.history[out.history.size() - 2].step.cwiseQuotient(tol).cwiseAbs().maxCoeff();
      renew = last > options.slowRatio * prev;
    }
    fresh = false;
    if (renew) {
      linearise(x);
      fresh = true;
    }
  }
  out.converged = out.stop == InverseStop::StepBelowTolerance ||
                  out.stop == InverseStop::ResidualWithinNoise ||
                  out.stop == InverseStop::StepWithinUncertainty;
  if (noisy)
    out.uncertainty = propagatedUncertainty(j, noise);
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
