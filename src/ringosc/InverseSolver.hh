// SPDX-License-Identifier: Apache-2.0
#pragma once

#include "ringosc/ConditionNumber.hh"

#include <Eigen/Dense>
#include <functional>
#include <vector>

namespace yaps {

// The unknowns x = (ΔVthn mV, ΔVthp mV, ΔT °C from the nominal 25 °C).
// measures(x) gives every ring-oscillator measure (frequencies, supply
// energies); jacobian(x) gives d measure/dx there (measures × 3), which the
// caller obtains by simulation. nominal = measures(0), the anchor.
struct InverseProblem {
  std::function<Eigen::VectorXd(const Eigen::Vector3d&)> measures;
  std::function<Eigen::MatrixXd(const Eigen::Vector3d&)> jacobian;
  Eigen::VectorXd nominal;
};

// When the solver asks problem.jacobian for a new linearisation. Always:
// Newton (a Jacobian at every estimate). Never: chord iteration on the
// Jacobian at the start (same fixed point, slower, fails to contract where the
// measures curve strongly). WhenSlow: chord steps while each step is at most
// slowRatio times the one before, a new Jacobian at the estimate
// otherwise. For simulated measures a Jacobian costs six runs, a step one.
enum class Relinearise { Always, Never, WhenSlow };

struct InverseOptions {
  double toleranceVthMv = 0.1;
  double toleranceTempC = 0.1;
  int maxIterations = 30;
  // Largest change per iteration on each axis; the step is shrunk as a whole
  // so its direction is kept. Leakage-type measures vary exponentially and an
  // unlimited first step overshoots.
  double maxStepVthMv = 30.0;
  double maxStepTempC = 30.0;
  Relinearise relinearise = Relinearise::Always;
  double slowRatio = 0.5;
};

struct InverseIteration {
  Eigen::Vector3d estimate;  // after this iteration
  Eigen::Vector3d step;      // applied (after limiting)
  double residualNorm = 0.0; // ‖y* − y(x)‖ before the step, relative units
  double cond = 0.0;         // cond of the row-scaled 3×3 Jacobian used
  bool limited = false;
  bool relinearised = false; // the Jacobian was evaluated at this estimate
};

struct InverseResult {
  std::array<int, 3> rows{};
  Eigen::Vector3d estimate = Eigen::Vector3d::Zero();
  bool converged = false;
  std::vector<InverseIteration> history;
};

// Newton on the relative-change model y_i(x) = (m_i(x) − m_i(0))/m_i(0) over
// the three measures of a triple: re-linearises through problem.jacobian as
// options.relinearise says and stops when every component of an unlimited
// step is within tolerance. Throws UserError (RO-0010, -0012..-0015) on size mismatches or a zero nominal.
InverseResult solveIterative(const InverseProblem& problem,
                             const Eigen::VectorXd& targetMeasures,
                             const std::array<int, 3>& rows,
                             const Eigen::Vector3d& start,
                             const InverseOptions& options = InverseOptions());

struct AveragedEstimate {
  Eigen::Vector3d mean = Eigen::Vector3d::Zero(); // over converged triples
  Eigen::Vector3d spread = Eigen::Vector3d::Zero(); // sample std. dev. per axis
  std::vector<InverseResult> perTriple;
  int used = 0;
};

// Solves with each of the first m ranked triples and averages the converged
// estimates. Throws InternalError (RO-0011) if none converged.
AveragedEstimate averageTopM(const InverseProblem& problem,
                             const Eigen::VectorXd& targetMeasures,
                             const std::vector<RankedTriple>& ranked, size_t m,
                             const Eigen::Vector3d& start,
                             const InverseOptions& options = InverseOptions());

} // namespace yaps
