// SPDX-License-Identifier: Apache-2.0
#pragma once

#include "sens/AnchorSamples.hh"
#include "sens/Sensitivities.hh"

#include <vector>

namespace yaps {

// Central differences over the seven anchor runs:
// k = (f(+h) − f(−h)) / 2h, curvature = (f(+h) − 2f(0) + f(−h)) / h², and
// with the mixed runs (f(+,+) − f(+,−) − f(−,+) + f(−,−)) / 4·hn·hp.
Sensitivities centralDifference(const AnchorSamples& samples);

// One derivative estimate D(h) taken with step h.
struct DerivativeAtStep {
  double step = 0.0;
  double derivative = 0.0;
};

// The chosen step and the model behind it.
struct StepChoice {
  double step = 0.0;          // h minimising the estimated total error
  double thirdDerivative = 0.0; // f''' fitted from D(h) ≈ f' + f'''·h²/6
  double firstDerivative = 0.0; // the h→0 intercept of that fit
  double estimatedError = 0.0;  // |f'''|h²/6 + noise/h at the chosen step
};

// Picks the central-difference step from measured D(h) at several steps and
// the value noise of one run (same unit as f): truncation |f'''|h²/6 against
// noise/h. The optimum (3·noise/|f'''|)^(1/3) is clamped to [minStep, maxStep].
// Throws UserError (SNS-0002/-0004) on a bad step or too few distinct steps.
StepChoice chooseStepSize(const std::vector<DerivativeAtStep>& samples,
                          double noise, double minStep, double maxStep);

} // namespace yaps
