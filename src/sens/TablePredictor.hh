// SPDX-License-Identifier: Apache-2.0
#pragma once

#include "sens/BasisModel.hh"
#include "sens/Sensitivities.hh"

#include <vector>

namespace yaps {

// The model that served one entry's prediction.
enum class EntryModel { Linear, BasisAlpha, BasisSubthreshold };

const char* entryModelName(EntryModel m);

struct PredictorOptions {
  // The linear model stands while its curvature error estimate stays within
  // relTolerance·|prediction| + absFloor; absFloor is the energy noise floor.
  double relTolerance = 0.01;
  double absFloor = 0.0;
  // A basis replaces the linear model only if it fitted its anchor data
  // within this relative rms; otherwise linear stays and is flagged.
  double maxBasisFitRms = 0.02;
};

struct Prediction {
  Eigen::VectorXd values;
  Eigen::VectorXd linearCurvatureError; // ½·Σ curvature·Δ², signed
  std::vector<EntryModel> model;
  std::vector<bool> beyondTolerance;    // linear kept although its error is too large
  bool extrapolatedTemperature = false;
};

// Predicts every entry of a table at a target from one anchor's sensitivities
// and, where linearity fails, from fitted basis models.
class TablePredictor {
public:
  explicit TablePredictor(Sensitivities sens,
                          const PredictorOptions& options = PredictorOptions());
  // Adds a fitted basis model over the same entries; throws InternalError
  // (SNS-0020) if its entry count differs.
  void addBasis(BasisModel model);
  Prediction predict(const Condition& target) const;
  const Sensitivities& sensitivities() const { return sens_; }
  std::vector<BasisModel>& bases() { return bases_; }

private:
  Sensitivities sens_;
  PredictorOptions options_;
  std::vector<BasisModel> bases_;
};

} // namespace yaps
