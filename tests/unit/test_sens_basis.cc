// SPDX-License-Identifier: Apache-2.0
#include "sens/BasisModel.hh"
#include "sens/CentralDifference.hh"
#include "sens/TablePredictor.hh"
#include "util/Message.hh"

#include <gtest/gtest.h>

#include <cmath>

using namespace yaps;

namespace {

BasisParams trueParams() {
  BasisParams p;
  p.n = PolarityParams{1.25, 1.6, 0.8};
  p.p = PolarityParams{1.45, 1.2, 1.3};
  return p;
}

// Anchor grid: the conditions several anchors' runs would cover.
std::vector<Condition> grid() {
  std::vector<Condition> g;
  for (double n : {-40.0, 0.0, 40.0})
    for (double p : {-40.0, 0.0, 40.0})
      for (double t : {-40.0, 0.0, 25.0, 70.0, 125.0}) g.push_back(Condition{n, p, t});
  return g;
}

// Per-entry scales (a, bn, bp): n-dominated, p-dominated and mixed delays.
Eigen::MatrixXd trueScales() {
  Eigen::MatrixXd c(5, 3);
  c << 0.10, 0.05, 0.00,
       0.20, 0.00, 0.08,
       0.05, 0.03, 0.02,
       1.00, 0.70, 0.10,
       0.50, 0.10, 0.35;
  return c;
}

Eigen::MatrixXd generate(const BasisModel& m, const std::vector<Condition>& cs) {
  Eigen::MatrixXd v(static_cast<Eigen::Index>(cs.size()), m.entryCount());
  for (size_t i = 0; i < cs.size(); ++i) v.row(static_cast<Eigen::Index>(i)) = m.predict(cs[i]).transpose();
  return v;
}

BasisModel truthModel(BasisKind kind, const Eigen::MatrixXd& scales) {
  BasisModel truth(kind, BasisConstants(), trueParams());
  // Set the scales through a fit of exact values with globals held.
  std::vector<Condition> cs = grid();
  Eigen::MatrixXd basisRows(static_cast<Eigen::Index>(cs.size()), 3);
  for (size_t i = 0; i < cs.size(); ++i) {
    const Eigen::Vector2d b = truth.basis(cs[i]);
    basisRows.row(static_cast<Eigen::Index>(i)) << 1.0, b(0) - 1.0, b(1) - 1.0;
  }
  truth.fitScalesOnly(cs, basisRows * scales.transpose());
  return truth;
}

} // namespace

TEST(SensBasis, NormalisedCurrentFollowsTheLaws) {
  BasisModel m(BasisKind::AlphaDelay, BasisConstants(), trueParams());
  EXPECT_NEAR(m.normalisedCurrent(true, Condition{}), 1.0, 1e-12);
  // +50 mV on nMOS: (1.30/1.35)^1.25.
  EXPECT_NEAR(m.normalisedCurrent(true, Condition{50.0, 0.0, 25.0}),
              std::pow((1.8 - 0.5) / (1.8 - 0.45), 1.25), 1e-12);
  // Delay basis is the inverse current.
  EXPECT_NEAR(m.basis(Condition{50.0, 0.0, 25.0})(0),
              std::pow((1.8 - 0.45) / (1.8 - 0.5), 1.25), 1e-12);
  // At 125 °C: mobility (398.15/298.15)^-1.6 and Vth lowered by 80 mV.
  const double t = 125.0;
  const double expect = std::pow((t + 273.15) / 298.15, -1.6) *
                        std::pow((1.8 - 0.45 + 0.08) / 1.35, 1.25);
  EXPECT_NEAR(m.normalisedCurrent(true, Condition{0.0, 0.0, t}), expect, 1e-12);
  // Leakage grows by about a decade per ~ n·vT·ln10 ≈ 89 mV of lower Vth.
  BasisModel leak(BasisKind::Subthreshold, BasisConstants(), trueParams());
  EXPECT_NEAR(leak.normalisedCurrent(true, Condition{-89.0, 0.0, 25.0}), 10.0, 0.1);
}

TEST(SensBasis, FitRecoversAlphaMobilityAndKvt) {
  const BasisModel truth = truthModel(BasisKind::AlphaDelay, trueScales());
  const auto cs = grid();
  const Eigen::MatrixXd data = generate(truth, cs);
  BasisModel fit(BasisKind::AlphaDelay); // starts from the defaults
  const BasisFitReport r = fit.fit(cs, data);
  EXPECT_TRUE(r.converged);
  const BasisParams want = trueParams();
  const BasisParams& got = fit.params();
  EXPECT_NEAR(got.n.alpha, want.n.alpha, 0.01 * want.n.alpha);
  EXPECT_NEAR(got.n.mobilityExp, want.n.mobilityExp, 0.01 * want.n.mobilityExp);
  EXPECT_NEAR(got.n.kvtMvPerK, want.n.kvtMvPerK, 0.01 * want.n.kvtMvPerK);
  EXPECT_NEAR(got.p.alpha, want.p.alpha, 0.01 * want.p.alpha);
  EXPECT_NEAR(got.p.mobilityExp, want.p.mobilityExp, 0.01 * want.p.mobilityExp);
  EXPECT_NEAR(got.p.kvtMvPerK, want.p.kvtMvPerK, 0.01 * want.p.kvtMvPerK);
  EXPECT_LT(r.rmsRelative, 1e-6);
  // Scales come back too.
  EXPECT_LT((fit.coefficients() - trueScales()).cwiseAbs().maxCoeff(), 1e-3);
}

TEST(SensBasis, FlippedKvtSignLeavesTolerance) {
  const BasisModel truth = truthModel(BasisKind::AlphaDelay, trueScales());
  const auto cs = grid();
  BasisModel fit(BasisKind::AlphaDelay);
  fit.fit(cs, generate(truth, cs));
  const Condition held{20.0, -15.0, 100.0}; // not a grid point
  const Eigen::VectorXd want = truth.predict(held);
  const Eigen::VectorXd good = fit.predict(held);
  EXPECT_LT(((good - want).array() / want.array()).abs().maxCoeff(), 0.001);
  fit.setKvtSign(-1.0);
  const Eigen::VectorXd bad = fit.predict(held);
  const Eigen::ArrayXd err = ((bad - want).array() / want.array()).abs();
  EXPECT_GT(err.maxCoeff(), 0.05);
  EXPECT_GT(err(3), 0.05); // the n-dominated large entry
  // Fitting with the sign flipped cannot hide the fault: kvt is bounded ≥ 0.
  BasisParams flipped;
  flipped.kvtSign = -1.0;
  BasisModel refit(BasisKind::AlphaDelay, BasisConstants(), flipped);
  const BasisFitReport r = refit.fit(cs, generate(truth, cs));
  EXPECT_GT(r.rmsRelative, 100.0 * fit.lastFit().rmsRelative);
}

TEST(SensBasis, RejectsShapeMismatch) {
  BasisModel m(BasisKind::AlphaDelay);
  EXPECT_THROW(m.fit(grid(), Eigen::MatrixXd::Ones(3, 2)), UserError);
}

TEST(SensBasis, PredictorChoosesLinearNearAndBasisFar) {
  // Four delay entries (alpha law) and one leakage entry (subthreshold law).
  const BasisModel delayTruth = truthModel(BasisKind::AlphaDelay, trueScales().topRows(4));
  Eigen::MatrixXd leakScale(1, 3);
  leakScale << 2e-9, 1.5e-9, 0.5e-9;
  const BasisModel leakTruth = truthModel(BasisKind::Subthreshold, leakScale);
  auto truthAt = [&](const Condition& c) {
    Eigen::VectorXd v(5);
    v.head(4) = delayTruth.predict(c);
    v(4) = leakTruth.predict(c)(0);
    return v;
  };
  AnchorSamples a;
  a.atBase = truthAt(a.base);
  const auto cc = a.conditions();
  a.vthnPlus = truthAt(cc[1]);
  a.vthnMinus = truthAt(cc[2]);
  a.vthpPlus = truthAt(cc[3]);
  a.vthpMinus = truthAt(cc[4]);
  a.tempPlus = truthAt(cc[5]);
  a.tempMinus = truthAt(cc[6]);

  const auto cs = grid();
  Eigen::MatrixXd data(static_cast<Eigen::Index>(cs.size()), 5);
  for (size_t i = 0; i < cs.size(); ++i) data.row(static_cast<Eigen::Index>(i)) = truthAt(cs[i]).transpose();
  BasisFitOptions alphaOpts, leakOpts;
  alphaOpts.entryWeights = Eigen::VectorXd::Ones(5);
  alphaOpts.entryWeights(4) = 0.0;
  leakOpts.entryWeights = Eigen::VectorXd::Zero(5);
  leakOpts.entryWeights(4) = 1.0;
  BasisModel alpha(BasisKind::AlphaDelay), leak(BasisKind::Subthreshold);
  alpha.fit(cs, data, alphaOpts);
  leak.fit(cs, data, leakOpts);

  PredictorOptions po;
  po.relTolerance = 0.005;
  TablePredictor pred(centralDifference(a), po);
  pred.addBasis(alpha);
  pred.addBasis(leak);

  const Prediction near = pred.predict(Condition{1.0, -1.0, 26.0});
  for (EntryModel m : near.model) EXPECT_EQ(m, EntryModel::Linear);
  EXPECT_LT(((near.values - truthAt(Condition{1.0, -1.0, 26.0})).array() /
             truthAt(Condition{1.0, -1.0, 26.0}).array()).abs().maxCoeff(), 0.01);

  const Condition far{35.0, -30.0, 110.0};
  const Prediction p = pred.predict(far);
  const Eigen::VectorXd want = truthAt(far);
  EXPECT_EQ(p.model[4], EntryModel::BasisSubthreshold);
  EXPECT_EQ(p.model[3], EntryModel::BasisAlpha);
  EXPECT_EQ(p.model[2], EntryModel::Linear); // small curvature: linear stands
  // The linear model would miss leakage badly; the served model does not.
  const Eigen::VectorXd lin = pred.sensitivities().predictLinear(far);
  EXPECT_GT(std::abs(lin(4) - want(4)) / want(4), 0.5);
  EXPECT_LT(((p.values - want).array() / want.array()).abs().maxCoeff(), 0.02);
  EXPECT_THROW(pred.addBasis(BasisModel(BasisKind::AlphaDelay)), InternalError);
}
