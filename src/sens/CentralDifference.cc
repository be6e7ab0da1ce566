// SPDX-License-Identifier: Apache-2.0
#include "sens/CentralDifference.hh"

#include "util/Message.hh"

#include <algorithm>
#include <cmath>

namespace yaps {

Sensitivities centralDifference(const AnchorSamples& s) {
  s.validate();
  Sensitivities out;
  out.base = s.base;
  out.atBase = s.atBase;
  const double hn = s.stepVthnMv, hp = s.stepVthpMv, ht = s.stepTempC;
  out.kn = (s.vthnPlus - s.vthnMinus) / (2.0 * hn);
  out.kp = (s.vthpPlus - s.vthpMinus) / (2.0 * hp);
  out.kT = (s.tempPlus - s.tempMinus) / (2.0 * ht);
  out.curvN = (s.vthnPlus - 2.0 * s.atBase + s.vthnMinus) / (hn * hn);
  out.curvP = (s.vthpPlus - 2.0 * s.atBase + s.vthpMinus) / (hp * hp);
  out.curvT = (s.tempPlus - 2.0 * s.atBase + s.tempMinus) / (ht * ht);
  if (s.hasMixed())
    out.curvNP = (s.mixed[0] - s.mixed[1] - s.mixed[2] + s.mixed[3]) / (4.0 * hn * hp);
  return out;
}

StepChoice chooseStepSize(const std::vector<DerivativeAtStep>& samples,
                          double noise, double minStep, double maxStep) {
  // Least squares of D against h²: slope = f'''/6, intercept = f'.
  const Eigen::Index n = static_cast<Eigen::Index>(samples.size());
  Eigen::MatrixXd a(n, 2);
  Eigen::VectorXd b(n);
  for (Eigen::Index i = 0; i < n; ++i) {
    const double h = samples[static_cast<size_t>(i)].step;
    if (!(h > 0.0))
      throw UserError("SNS", 2, "step sizes for the step choice must be positive");
    a(i, 0) = 1.0;
    a(i, 1) = h * h;
    b(i) = samples[static_cast<size_t>(i)].derivative;
  }
  if (n < 2 || a.col(1).maxCoeff() == a.col(1).minCoeff())
    throw UserError("SNS", 4, "the step choice needs derivatives at two or more distinct steps");
  const Eigen::Vector2d c = a.colPivHouseholderQr().solve(b);
  StepChoice out;
  out.firstDerivative = c(0);
  out.thirdDerivative = 6.0 * c(1);
  const double f3 = std::abs(out.thirdDerivative);
  double h = maxStep;
  if (f3 > 0.0 && noise > 0.0)
    h = std::cbrt(3.0 * noise / f3); // d/dh (f3 h²/6 + noise/h) = 0
  else if (noise > 0.0)
    h = maxStep; // no measurable truncation: the widest step wins
  else
    h = minStep; // no noise: the narrowest step wins
  out.step = std::clamp(h, minStep, maxStep);
  out.estimatedError = f3 * out.step * out.step / 6.0 + noise / out.step;
  return out;
}

} // namespace yaps
