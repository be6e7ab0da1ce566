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
  // Each measure's own noise, relative (the rows' measured noise); empty
  // for a noise-free problem. It sets the stopping rule and the estimate's
  // uncertainty.
  Eigen::VectorXd noise;
  // When set (measures × 3), the Jacobian to start from instead of one
  // evaluated at the start: a reused one, as an anchor's at a nearby start.
  Eigen::MatrixXd initialJacobian;
};

// When the solver asks problem.jacobian for a new linearisation. Always:
// Newton (a Jacobian at every estimate). Never: chord iteration on the
// Jacobian at the start (same fixed point, slower, fails to contract where the
// measures curve strongly). WhenSlow: chord steps while each step is at most
// slowRatio times the one before, a new Jacobian at the estimate
// otherwise. Broyden: the Jacobian updated by rank one from each accepted
// step (the secant through the two estimates), with no run; a step within
// broydenMinSteps uncertainties (tolerances when noise-free) updates
// nothing, since its secant would be the jitter's. Every policy but Never
// evaluates a new Jacobian where a reused one gives a step that fails the
// step control's test. For simulated measures a Jacobian costs six runs, a
// step one.
enum class Relinearise { Always, Never, WhenSlow, Broyden };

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
  double broydenMinSteps = 10.0;
  // Step control (Deuflhard's natural monotonicity test): a step is taken
  // when the Newton correction at its end, on the same Jacobian, is smaller
  // than the one at its start; otherwise, after a new Jacobian where one was
  // reused, it is halved, at most this many times. So the iterates cannot
  // cycle, and the test does not depend on how the rows are scaled.
  int maxHalvings = 6;
};

// Why the iteration ended.
enum class InverseStop {
  StepBelowTolerance,    // an unlimited step within toleranceVthMv / toleranceTempC
  ResidualWithinNoise,   // every row's residual within its measured noise
  StepWithinUncertainty, // the step within the noise-propagated uncertainty
  Stalled,               // no step passed the monotonicity test, halved maxHalvings times
  Singular,              // the Jacobian of the triple cannot be inverted
  IterationLimit,
};
const char* inverseStopName(InverseStop s);

struct InverseIteration {
  Eigen::Vector3d estimate;  // after this iteration
  Eigen::Vector3d step;      // applied (after limiting)
  double residualNorm = 0.0; // ‖y* − y(x)‖ before the step, relative units
  double cond = 0.0;         // cond of the row-scaled 3×3 Jacobian used
  bool limited = false;
  bool relinearised = false; // the Jacobian was evaluated at this estimate
  int halvings = 0;          // times the step was halved before it was taken
  double correctionNorm = 0; // ‖J⁻¹·r‖ in tolerance units at the start
};

struct InverseResult {
  std::array<int, 3> rows{};
  Eigen::Vector3d estimate = Eigen::Vector3d::Zero();
  bool converged = false;
  InverseStop stop = InverseStop::IterationLimit;
  // One standard deviation of the estimate from the rows' noise through the
  // last Jacobian: sqrt(diag(J⁻¹·diag(noise²)·J⁻ᵀ)) (mV, mV, °C); zero
  // when the problem is noise-free.
  Eigen::Vector3d uncertainty = Eigen::Vector3d::Zero();
  int evaluations = 0; // measure evaluations (each a set of decks)
  int jacobians = 0;   // Jacobian evaluations (six evaluations each)
  std::vector<InverseIteration> history;
};

// The estimate's standard deviation from the rows' relative noise through
// the relative Jacobian j (3×3, per mV, per °C).
Eigen::Vector3d propagatedUncertainty(const Eigen::Matrix3d& j, const Eigen::Vector3d& noise);

// Newton on the relative-change model y_i(x) = (m_i(x) − m_i(0))/m_i(0) over
// the three measures of a triple: re-linearises through problem.jacobian as
// options.relinearise says, halves a step that fails the natural
// monotonicity test, and stops (converged) when every row's residual is within its noise, when
// the step is within the noise-propagated uncertainty, or when an unlimited
// step is within tolerance (the only rule of a noise-free problem). Throws
// UserError (RO-0010, -0012..-0016) on size mismatches, a zero nominal or a
// noise that is not positive.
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
