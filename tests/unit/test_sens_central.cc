// SPDX-License-Identifier: Apache-2.0
#include "sens/CentralDifference.hh"
#include "sens/TablePredictor.hh"
#include "util/Message.hh"

#include <gtest/gtest.h>

#include <cmath>
#include <functional>

using namespace yaps;

namespace {

using Field = std::function<Eigen::VectorXd(const Condition&)>;

AnchorSamples sampleField(const Field& f, const Condition& base, double hn,
                          double hp, double ht) {
  AnchorSamples s;
  s.base = base;
  s.stepVthnMv = hn;
  s.stepVthpMv = hp;
  s.stepTempC = ht;
  const auto c = s.conditions();
  s.atBase = f(c[0]);
  s.vthnPlus = f(c[1]);
  s.vthnMinus = f(c[2]);
  s.vthpPlus = f(c[3]);
  s.vthpMinus = f(c[4]);
  s.tempPlus = f(c[5]);
  s.tempMinus = f(c[6]);
  return s;
}

// Entry 0: a diagonal quadratic. Entry 1: exp in ΔVthn and T.
Eigen::VectorXd analytic(const Condition& c) {
  Eigen::VectorXd v(2);
  const double n = c.dVthnMv, p = c.dVthpMv, t = c.tempC - 25.0;
  v(0) = 3.0 + 2.0 * n - 0.5 * p + 0.1 * t + 0.01 * n * n - 0.03 * p * p + 0.002 * t * t;
  v(1) = std::exp(0.02 * n + 0.01 * t);
  return v;
}

} // namespace

TEST(SensCentralDifference, QuadraticIsExact) {
  const Condition base{5.0, -3.0, 40.0};
  const Sensitivities s = centralDifference(sampleField(analytic, base, 10, 10, 10));
  const double n = 5.0, p = -3.0, t = 15.0;
  EXPECT_NEAR(s.kn(0), 2.0 + 0.02 * n, 1e-9);
  EXPECT_NEAR(s.kp(0), -0.5 - 0.06 * p, 1e-9);
  EXPECT_NEAR(s.kT(0), 0.1 + 0.004 * t, 1e-9);
  EXPECT_NEAR(s.curvN(0), 0.02, 1e-9);
  EXPECT_NEAR(s.curvP(0), -0.06, 1e-9);
  EXPECT_NEAR(s.curvT(0), 0.004, 1e-9);
  // Linear prediction plus the curvature term is exact for a diagonal quadratic.
  const Condition target{25.0, 12.0, 90.0};
  const double truth = analytic(target)(0);
  const double lin = s.predictLinear(target)(0);
  EXPECT_GT(std::abs(truth - lin), 1.0); // curvature matters here
  EXPECT_NEAR(lin + s.curvatureError(target)(0), truth, 1e-8);
}

TEST(SensCentralDifference, MixedRunsGiveTheCrossDerivative) {
  // f = 0.7·n·p + n² : the mixed central difference is exact, and with it
  // the quadratic model is exact off the axes.
  const Field f = [](const Condition& c) {
    Eigen::VectorXd v(1);
    v(0) = 0.7 * c.dVthnMv * c.dVthpMv + c.dVthnMv * c.dVthnMv;
    return v;
  };
  const Condition base{10.0, -20.0, 25.0};
  AnchorSamples s = sampleField(f, base, 50, 50, 25);
  Sensitivities plain = centralDifference(s);
  EXPECT_EQ(plain.curvNP.size(), 0);
  const std::vector<Condition> all = [&] {
    AnchorSamples m = s;
    m.mixed.assign(4, Eigen::VectorXd());
    return m.allConditions();
  }();
  ASSERT_EQ(all.size(), 11u);
  for (size_t j = 7; j < 11; ++j) s.mixed.push_back(f(all[j]));
  EXPECT_EQ(all[8].dVthnMv, 60.0);  // (+hn, −hp)
  EXPECT_EQ(all[8].dVthpMv, -70.0);
  const Sensitivities m = centralDifference(s);
  EXPECT_NEAR(m.curvNP(0), 0.7, 1e-12);
  const Condition target{40.0, 15.0, 25.0};
  EXPECT_NEAR(m.predictLinear(target)(0) + m.curvatureError(target)(0), f(target)(0), 1e-9);
  EXPECT_GT(std::abs(plain.predictLinear(target)(0) + plain.curvatureError(target)(0) -
                     f(target)(0)), 100.0);
  s.mixed.pop_back();
  EXPECT_THROW(centralDifference(s), InternalError);
}

TEST(SensCentralDifference, ExponentialWithinTruncationBound) {
  const Condition base{0.0, 0.0, 25.0};
  const double h = 10.0;
  const Sensitivities s = centralDifference(sampleField(analytic, base, h, h, h));
  // (e^{ah} − e^{−ah})/2h = a·(1 + (ah)²/6 + ...).
  const double a = 0.02;
  EXPECT_NEAR(s.kn(1), a * std::sinh(a * h) / (a * h), 1e-12);
  EXPECT_NEAR(s.kn(1) / a, 1.0, (a * h) * (a * h) / 6.0 * 1.01);
  EXPECT_GT(std::abs(s.kn(1) / a - 1.0), (a * h) * (a * h) / 6.0 * 0.99);
  EXPECT_NEAR(s.kT(1), 0.01, 0.01 * 0.01 * 0.01 * 100 / 6.0 * 1.01);
  EXPECT_NEAR(s.kp(1), 0.0, 1e-15);
  EXPECT_NEAR(s.curvN(1), a * a, a * a * 0.01);
}

TEST(SensCentralDifference, RejectsMismatchedSamples) {
  AnchorSamples s = sampleField(analytic, Condition{}, 10, 10, 10);
  s.tempMinus.resize(1);
  EXPECT_THROW(centralDifference(s), InternalError);
  s = sampleField(analytic, Condition{}, 10, 0, 10);
  EXPECT_THROW(centralDifference(s), InternalError);
}

TEST(SensStepSize, ExpBalancesTruncationAndNoise) {
  // D(h) of e^x at 0 is sinh(h)/h: f''' = 1.
  std::vector<DerivativeAtStep> d;
  for (double h : {0.02, 0.05, 0.1, 0.15})
    d.push_back({h, std::sinh(h) / h});
  const double noise = 1e-6;
  const StepChoice c = chooseStepSize(d, noise, 1e-4, 1.0);
  EXPECT_NEAR(c.thirdDerivative, 1.0, 0.02);
  EXPECT_NEAR(c.firstDerivative, 1.0, 1e-5);
  EXPECT_NEAR(c.step, std::cbrt(3.0 * noise), 0.02 * std::cbrt(3.0 * noise));
  auto total = [&](double h) { return h * h / 6.0 + noise / h; };
  EXPECT_LT(c.estimatedError, total(0.5 * c.step));
  EXPECT_LT(c.estimatedError, total(2.0 * c.step));
  // More noise, larger step.
  EXPECT_GT(chooseStepSize(d, 1e-3, 1e-4, 1.0).step, 5.0 * c.step);
}

TEST(SensStepSize, ClampsAndRejectsTooFewSteps) {
  std::vector<DerivativeAtStep> d{{0.1, std::sinh(0.1) / 0.1}, {0.2, std::sinh(0.2) / 0.2}};
  EXPECT_DOUBLE_EQ(chooseStepSize(d, 1e-6, 0.05, 1.0).step, 0.05);
  EXPECT_DOUBLE_EQ(chooseStepSize(d, 0.0, 0.05, 1.0).step, 0.05);
  EXPECT_THROW(chooseStepSize({{0.1, 1.0}}, 1e-6, 0.01, 1.0), UserError);
  EXPECT_THROW(chooseStepSize({{0.1, 1.0}, {0.1, 1.1}}, 1e-6, 0.01, 1.0), UserError);
}

TEST(SensPredictor, LinearOnlyKeepsLinearAndFlagsLargeCurvature) {
  const Sensitivities s = centralDifference(sampleField(analytic, Condition{}, 10, 10, 10));
  TablePredictor pred(s);
  const Prediction near = pred.predict(Condition{1.0, 1.0, 26.0});
  EXPECT_EQ(near.model[0], EntryModel::Linear);
  EXPECT_FALSE(near.beyondTolerance[0]);
  const Prediction far = pred.predict(Condition{60.0, 0.0, 150.0});
  EXPECT_TRUE(far.beyondTolerance[1]); // no basis to fall back on
  EXPECT_TRUE(far.extrapolatedTemperature);
  EXPECT_FALSE(near.extrapolatedTemperature);
}
