// SPDX-License-Identifier: Apache-2.0
#pragma once

#include "sens/Condition.hh"

#include <Eigen/Dense>
#include <vector>

namespace yaps {

// Which physical law shapes an entry.
enum class BasisKind {
  AlphaDelay,   // p ∝ I0/I: delays and slews, C·V/I.
  AlphaCurrent, // p ∝ I/I0: quantities that grow with drive (short-circuit).
  Subthreshold, // p ∝ Ileak/Ileak0: leakage power.
};

// Device constants the fit holds fixed. ΔVthp counts as a shift of |Vthp|
// (positive = weaker pMOS); set pmosShiftSign to −1 when the caller passes
// the signed delvto of a pfet instead (its vth0 is negative).
struct BasisConstants {
  double vddV = 1.8;
  double vth0nV = 0.45;
  double vth0pV = 0.42;
  double tRefC = Condition::kReferenceTempC;
  double subthresholdN = 1.5; // slope factor n in exp(−Vth/(n·vT))
  double nmosShiftSign = 1.0;
  double pmosShiftSign = 1.0;
};

// The few global parameters of one polarity.
struct PolarityParams {
  double alpha = 1.3;         // alpha-power exponent
  double mobilityExp = 1.5;   // k in μ(T) = (T/Tr)^−k, Kelvin
  double kvtMvPerK = 1.0;     // Vth(T) = Vth(Tr) − kvt·(T − Tr)
};

struct BasisParams {
  PolarityParams n, p;
  // +1 in a sound model. A planted fault flips it to −1 to prove the tests
  // catch a wrong temperature dependence of Vth.
  double kvtSign = 1.0;
};

struct BasisFitOptions {
  int maxIterations = 200;
  double relTolerance = 1e-12; // on the step and on the cost decrease
  bool fitAlpha = true;
  bool fitMobility = true;
  bool fitKvt = true;
  // Per-entry weight in the fit of the globals (empty = all 1). Weight 0
  // keeps an entry of another kind (leakage in an alpha fit) from bending the
  // globals; its scales are still fitted.
  Eigen::VectorXd entryWeights;
};

struct BasisFitReport {
  bool converged = false;
  int iterations = 0;
  double rmsRelative = 0.0;          // over all entries and conditions
  Eigen::VectorXd entryRmsRelative;  // per entry, relative to its rms value
};

// An entry modelled as p = a + bn·(gn − 1) + bp·(gp − 1): gn and gp are the
// nMOS and pMOS basis functions, 1 at the nominal condition. The global
// parameters are fitted by Levenberg–Marquardt with bounds; the per-entry
// (a, bn, bp) by linear least squares inside each residual (variable
// projection).
class BasisModel {
public:
  BasisModel(BasisKind kind, const BasisConstants& constants = BasisConstants(),
             const BasisParams& params = BasisParams());

  // Drive (alpha-power) or leakage (subthreshold) current of one polarity,
  // normalised to 1 at ΔVth = 0, T = Tr.
  double normalisedCurrent(bool nmos, const Condition& c) const;
  // (gn, gp) at a condition for this model's kind.
  Eigen::Vector2d basis(const Condition& c) const;

  // Fits globals and per-entry scales to values (conditions × entries).
  // Throws UserError (SNS-0010/-0012/-0013) if shapes disagree or data are too few.
  BasisFitReport fit(const std::vector<Condition>& conditions,
                     const Eigen::MatrixXd& values,
                     const BasisFitOptions& options = BasisFitOptions());
  // Sets per-entry scales for the current globals without touching them.
  void fitScalesOnly(const std::vector<Condition>& conditions,
                     const Eigen::MatrixXd& values);

  Eigen::VectorXd predict(const Condition& c) const;
  double predict(Eigen::Index entry, const Condition& c) const;

  BasisKind kind() const { return kind_; }
  const BasisParams& params() const { return params_; }
  void setParams(const BasisParams& p) { params_ = p; }
  // Restores a stored fit (globals, per-entry scales and its report) without
  // refitting; throws InternalError (SNS-0014) if the shapes disagree.
  void restore(const BasisParams& p, const Eigen::MatrixXd& coefficients,
               const BasisFitReport& report);
  double kvtSign() const { return params_.kvtSign; }
  void setKvtSign(double sign) { params_.kvtSign = sign; }
  const BasisConstants& constants() const { return constants_; }
  // entries × 3: (a, bn, bp).
  const Eigen::MatrixXd& coefficients() const { return coefficients_; }
  const BasisFitReport& lastFit() const { return report_; }
  Eigen::Index entryCount() const { return coefficients_.rows(); }

private:
  Eigen::MatrixXd design(const std::vector<Condition>& conditions) const;

  BasisKind kind_;
  BasisConstants constants_;
  BasisParams params_;
  Eigen::MatrixXd coefficients_;
  BasisFitReport report_;
};

} // namespace yaps
