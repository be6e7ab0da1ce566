// SPDX-License-Identifier: Apache-2.0
#include "sens/BasisModel.hh"

#include "util/Message.hh"

#include <algorithm>
#include <array>
#include <cmath>

namespace yaps {

namespace {

constexpr double kKelvinOffset = 273.15;
constexpr double kBoltzmannOverQ = 8.617333262e-5; // V/K

// Index order of the six globals in the fit vector.
enum GlobalIndex { kAlphaN, kMobN, kKvtN, kAlphaP, kMobP, kKvtP, kGlobalCount };

constexpr std::array<double, kGlobalCount> kLower = {1.0, 0.0, 0.0, 1.0, 0.0, 0.0};
constexpr std::array<double, kGlobalCount> kUpper = {2.5, 3.0, 5.0, 2.5, 3.0, 5.0};

std::array<double, kGlobalCount> pack(const BasisParams& p) {
  return {p.n.alpha, p.n.mobilityExp, p.n.kvtMvPerK,
          p.p.alpha, p.p.mobilityExp, p.p.kvtMvPerK};
}

void unpack(const std::array<double, kGlobalCount>& g, BasisParams& p) {
  p.n = PolarityParams{g[kAlphaN], g[kMobN], g[kKvtN]};
  p.p = PolarityParams{g[kAlphaP], g[kMobP], g[kKvtP]};
}

} // namespace

BasisModel::BasisModel(BasisKind kind, const BasisConstants& constants,
                       const BasisParams& params)
    : kind_(kind), constants_(constants), params_(params) {}

double BasisModel::normalisedCurrent(bool nmos, const Condition& c) const {
  const PolarityParams& pp = nmos ? params_.n : params_.p;
  const double vth0 = nmos ? constants_.vth0nV : constants_.vth0pV;
  const double shift = nmos ? constants_.nmosShiftSign * c.dVthnMv
                            : constants_.pmosShiftSign * c.dVthpMv;
  const double tK = c.tempC + kKelvinOffset;
  const double trK = constants_.tRefC + kKelvinOffset;
  const double vth = vth0 + 1e-3 * shift -
                     params_.kvtSign * 1e-3 * pp.kvtMvPerK * (c.tempC - constants_.tRefC);
  const double mobility = std::pow(tK / trK, -pp.mobilityExp);
  if (kind_ == BasisKind::Subthreshold) {
    // I ∝ μ·vT²·exp(−Vth/(n·vT)), relative to the same at Tr and Vth0.
    const double vt = kBoltzmannOverQ * tK;
    const double vt0 = kBoltzmannOverQ * trK;
    const double n = constants_.subthresholdN;
    return mobility * (tK / trK) * (tK / trK) *
           std::exp(-vth / (n * vt) + vth0 / (n * vt0));
  }
  // Alpha-power law: I ∝ μ·(Veff − Vth)^α, Veff taken as VDD.
  const double over = std::max(constants_.vddV - vth, 1e-6);
  const double over0 = constants_.vddV - vth0;
  return mobility * std::pow(over / over0, pp.alpha);
}

Eigen::Vector2d BasisModel::basis(const Condition& c) const {
  const double in = normalisedCurrent(true, c);
  const double ip = normalisedCurrent(false, c);
  if (kind_ == BasisKind::AlphaDelay) return Eigen::Vector2d(1.0 / in, 1.0 / ip);
  return Eigen::Vector2d(in, ip);
}

Eigen::MatrixXd BasisModel::design(const std::vector<Condition>& conditions) const {
  Eigen::MatrixXd g(static_cast<Eigen::Index>(conditions.size()), 3);
  for (size_t i = 0; i < conditions.size(); ++i) {
    const Eigen::Vector2d b = basis(conditions[i]);
    const auto r = static_cast<Eigen::Index>(i);
    g(r, 0) = 1.0;
    g(r, 1) = b(0) - 1.0;
    g(r, 2) = b(1) - 1.0;
  }
  return g;
}

void BasisModel::fitScalesOnly(const std::vector<Condition>& conditions,
                               const Eigen::MatrixXd& values) {
  if (values.rows() != static_cast<Eigen::Index>(conditions.size()) ||
      values.rows() < 3)
    throw UserError("SNS", 10, "basis fit needs one row of values per condition and at least 3 conditions");
  const Eigen::MatrixXd g = design(conditions);
  coefficients_ = g.colPivHouseholderQr().solve(values).transpose();
}

BasisFitReport BasisModel::fit(const std::vector<Condition>& conditions,
                               const Eigen::MatrixXd& values,
                               const BasisFitOptions& options) {
  const Eigen::Index rows = values.rows();
  const Eigen::Index entries = values.cols();
  if (rows != static_cast<Eigen::Index>(conditions.size()) || rows < 4 || entries < 1)
    throw UserError("SNS", 12, "basis fit needs one row of values per condition, at least 4 conditions and 1 entry");

  // Relative residuals: each entry weighted by its rms value.
  Eigen::VectorXd weight(entries);
  for (Eigen::Index j = 0; j < entries; ++j) {
    const double rms = values.col(j).norm() / std::sqrt(static_cast<double>(rows));
    weight(j) = rms > 0.0 ? 1.0 / rms : 1.0;
  }
  Eigen::VectorXd fitWeight = weight;
  if (options.entryWeights.size() != 0) {
    if (options.entryWeights.size() != entries)
      throw UserError("SNS", 13, "basis fit entry weights do not match the entry count");
    fitWeight = weight.cwiseProduct(options.entryWeights);
  }

  std::vector<int> active;
  for (int i = 0; i < kGlobalCount; ++i) {
    const bool isAlpha = i == kAlphaN || i == kAlphaP;
    const bool isMob = i == kMobN || i == kMobP;
    const bool isKvt = i == kKvtN || i == kKvtP;
    if (isAlpha && (!options.fitAlpha || kind_ == BasisKind::Subthreshold)) continue;
    if (isMob && !options.fitMobility) continue;
    if (isKvt && !options.fitKvt) continue;
    active.push_back(i);
  }
  const auto nActive = static_cast<Eigen::Index>(active.size());
  std::array<double, kGlobalCount> globals = pack(params_);

  // Residual for a trial vector of active globals (variable projection).
  auto residual = [&](const Eigen::VectorXd& theta) {
    std::array<double, kGlobalCount> g = globals;
    for (Eigen::Index a = 0; a < nActive; ++a) g[static_cast<size_t>(active[static_cast<size_t>(a)])] = theta(a);
    BasisParams trial = params_;
    unpack(g, trial);
    BasisModel m(kind_, constants_, trial);
    const Eigen::MatrixXd gm = m.design(conditions);
    const Eigen::MatrixXd coef = gm.colPivHouseholderQr().solve(values);
    const Eigen::MatrixXd r = (values - gm * coef) * fitWeight.asDiagonal();
    return Eigen::VectorXd(Eigen::Map<const Eigen::VectorXd>(r.data(), r.size()));
  };
  auto clampTheta = [&](Eigen::VectorXd& theta) {
    for (Eigen::Index a = 0; a < nActive; ++a) {
      const auto gi = static_cast<size_t>(active[static_cast<size_t>(a)]);
      theta(a) = std::clamp(theta(a), kLower[gi], kUpper[gi]);
    }
  };

  Eigen::VectorXd theta(nActive);
  for (Eigen::Index a = 0; a < nActive; ++a) theta(a) = globals[static_cast<size_t>(active[static_cast<size_t>(a)])];
  clampTheta(theta);
  Eigen::VectorXd r = residual(theta);
  double cost = r.squaredNorm();
  double lambda = 1e-3;
  BasisFitReport report;
  int it = 0;
  for (; it < options.maxIterations && nActive > 0; ++it) {
    if (cost < 1e-30) { report.converged = true; break; }
    Eigen::MatrixXd jac(r.size(), nActive);
    for (Eigen::Index a = 0; a < nActive; ++a) {
      const double h = 1e-6 * std::max(1.0, std::abs(theta(a)));
      Eigen::VectorXd tp = theta, tm = theta;
      tp(a) += h;
      tm(a) -= h;
      jac.col(a) = (residual(tp) - residual(tm)) / (2.0 * h);
    }
    const Eigen::MatrixXd jtj = jac.transpose() * jac;
    const Eigen::VectorXd jtr = jac.transpose() * r;
    const double diagFloor = 1e-9 * std::max(jtj.diagonal().maxCoeff(), 1e-30);
    bool accepted = false;
    while (lambda < 1e12) {
      Eigen::MatrixXd lhs = jtj;
      for (Eigen::Index a = 0; a < nActive; ++a)
        lhs(a, a) += lambda * std::max(jtj(a, a), diagFloor);
      Eigen::VectorXd trial = theta - lhs.ldlt().solve(jtr);
      clampTheta(trial);
      const Eigen::VectorXd rt = residual(trial);
      const double ct = rt.squaredNorm();
      if (std::isfinite(ct) && ct < cost) {
        const double stepRel = (trial - theta).norm() / std::max(1.0, theta.norm());
        const double drop = (cost - ct) / std::max(cost, 1e-300);
        theta = trial;
        r = rt;
        cost = ct;
        lambda = std::max(lambda / 3.0, 1e-12);
        accepted = true;
        if (stepRel < options.relTolerance || drop < options.relTolerance)
          report.converged = true;
        break;
      }
      lambda *= 4.0;
    }
    if (!accepted) { report.converged = true; break; } // no descent: a minimum
    if (report.converged) { ++it; break; }
  }
  if (nActive == 0) report.converged = true;
  report.iterations = it;

  for (Eigen::Index a = 0; a < nActive; ++a) globals[static_cast<size_t>(active[static_cast<size_t>(a)])] = theta(a);
  unpack(globals, params_);
  fitScalesOnly(conditions, values);
  const Eigen::MatrixXd res =
      (values - design(conditions) * coefficients_.transpose()) * weight.asDiagonal();
  report.entryRmsRelative = (res.colwise().squaredNorm() / static_cast<double>(rows))
                                .cwiseSqrt().transpose();
  report.rmsRelative = std::sqrt(res.squaredNorm() / static_cast<double>(res.size()));
  report_ = report;
  return report;
}

void BasisModel::restore(const BasisParams& p, const Eigen::MatrixXd& coefficients,
                         const BasisFitReport& report) {
  if (coefficients.cols() != 3 || report.entryRmsRelative.size() != coefficients.rows())
    throw InternalError("SNS", 14, "stored basis fit has " +
                                       std::to_string(coefficients.rows()) + " x " +
                                       std::to_string(coefficients.cols()) +
                                       " coefficients and " +
                                       std::to_string(report.entryRmsRelative.size()) +
                                       " entry errors");
  params_ = p;
  coefficients_ = coefficients;
  report_ = report;
}

Eigen::VectorXd BasisModel::predict(const Condition& c) const {
  const Eigen::Vector2d b = basis(c);
  return coefficients_.col(0) + coefficients_.col(1) * (b(0) - 1.0) +
         coefficients_.col(2) * (b(1) - 1.0);
}

double BasisModel::predict(Eigen::Index entry, const Condition& c) const {
  if (entry < 0 || entry >= coefficients_.rows())
    throw InternalError("SNS", 11, "basis model has no entry " + std::to_string(entry));
  const Eigen::Vector2d b = basis(c);
  return coefficients_(entry, 0) + coefficients_(entry, 1) * (b(0) - 1.0) +
         coefficients_(entry, 2) * (b(1) - 1.0);
}

} // namespace yaps
