// SPDX-License-Identifier: Apache-2.0
#include "sens/TablePredictor.hh"

#include "util/Message.hh"

#include <cmath>
#include <limits>
#include <utility>

namespace yaps {

const char* entryModelName(EntryModel m) {
  switch (m) {
  case EntryModel::Linear: return "linear";
  case EntryModel::BasisAlpha: return "basis-alpha";
  case EntryModel::BasisSubthreshold: return "basis-subthreshold";
  }
  return "unknown";
}

TablePredictor::TablePredictor(Sensitivities sens, const PredictorOptions& options)
    : sens_(std::move(sens)), options_(options) {}

void TablePredictor::addBasis(BasisModel model) {
  if (model.entryCount() != sens_.entryCount())
    throw InternalError("SNS", 20, "basis model covers " +
                        std::to_string(model.entryCount()) + " entries, the anchor " +
                        std::to_string(sens_.entryCount()));
  bases_.push_back(std::move(model));
}

Prediction TablePredictor::predict(const Condition& target) const {
  Prediction out;
  out.values = sens_.predictLinear(target);
  out.linearCurvatureError = sens_.curvatureError(target);
  out.extrapolatedTemperature = target.isExtrapolatedTemperature();
  const Eigen::Index n = sens_.entryCount();
  out.model.assign(static_cast<size_t>(n), EntryModel::Linear);
  out.beyondTolerance.assign(static_cast<size_t>(n), false);
  std::vector<Eigen::VectorXd> basisValues;
  for (const BasisModel& b : bases_) basisValues.push_back(b.predict(target));

  for (Eigen::Index i = 0; i < n; ++i) {
    const double allowed = options_.relTolerance * std::abs(out.values(i)) + options_.absFloor;
    if (std::abs(out.linearCurvatureError(i)) <= allowed) continue;
    double bestRms = std::numeric_limits<double>::infinity();
    size_t best = bases_.size();
    for (size_t k = 0; k < bases_.size(); ++k) {
      const Eigen::VectorXd& rms = bases_[k].lastFit().entryRmsRelative;
      const double e = rms.size() == n ? rms(i) : std::numeric_limits<double>::infinity();
      if (e < bestRms) { bestRms = e; best = k; }
    }
    if (best == bases_.size() || bestRms > options_.maxBasisFitRms) {
      out.beyondTolerance[static_cast<size_t>(i)] = true;
      continue;
    }
    out.values(i) = basisValues[best](i);
    out.model[static_cast<size_t>(i)] = bases_[best].kind() == BasisKind::Subthreshold
                                            ? EntryModel::BasisSubthreshold
                                            : EntryModel::BasisAlpha;
  }
  return out;
}

} // namespace yaps
