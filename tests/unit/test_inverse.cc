// SPDX-License-Identifier: Apache-2.0
#include "ringosc/ConditionNumber.hh"
#include "ringosc/InverseSolver.hh"
#include "ringosc/RingStudy.hh"
#include "util/Message.hh"

#include <gtest/gtest.h>

#include <cmath>
#include <cstdint>
#include <random>

using namespace yaps;

namespace {

// Portable draws from mt19937 (the std distributions differ by library).
struct Draw {
  std::mt19937 gen;
  explicit Draw(uint32_t seed) : gen(seed) {}
  double uniform() { return (static_cast<double>(gen()) + 0.5) / 4294967296.0; }
  double uniform(double lo, double hi) { return lo + (hi - lo) * uniform(); }
  double normal() {
    return std::sqrt(-2.0 * std::log(uniform())) * std::cos(2.0 * M_PI * uniform());
  }
};

// m(x) = m0 ∘ exp(A·x + c ∘ (x_n/100)²): exponential like leakage-sensitive
// ring oscillators, with extra curvature along ΔVthn.
struct ExpModel {
  Eigen::VectorXd m0;
  Eigen::MatrixXd a;
  Eigen::VectorXd c;
  Eigen::VectorXd measures(const Eigen::Vector3d& x) const {
    const double q = x(0) / 100.0;
    return m0.cwiseProduct(((a * x).array() + c.array() * q * q).exp().matrix());
  }
  Eigen::MatrixXd jacobian(const Eigen::Vector3d& x) const {
    const Eigen::VectorXd m = measures(x);
    Eigen::MatrixXd j = m.asDiagonal() * a;
    j.col(0) += m.cwiseProduct(c) * (2.0 * x(0) / 1e4);
    return j;
  }
  InverseProblem problem() const {
    return InverseProblem{[this](const Eigen::Vector3d& x) { return measures(x); },
                          [this](const Eigen::Vector3d& x) { return jacobian(x); },
                          measures(Eigen::Vector3d::Zero()), Eigen::VectorXd(), Eigen::MatrixXd()};
  }
};

ExpModel fiveMeasureModel() {
  ExpModel m;
  m.m0 = Eigen::VectorXd(5);
  m.m0 << 1.2e8, 3.0e7, 4.5e5, 2.0e-13, 8.0e7; // Hz, Hz, Hz (leak ring), J, Hz
  m.a = Eigen::MatrixXd(5, 3); // relative change per mV, per mV, per °C
  m.a << -2.0e-3, -1.0e-3, -1.5e-3,
         -0.5e-3, -2.5e-3, -1.0e-3,
         -25e-3,   -2e-3,  25e-3,
          1.0e-3,  1.0e-3,  2.0e-3,
         -1.5e-3, -1.5e-3, -0.2e-3;
  m.c = Eigen::VectorXd(5);
  m.c << 0.2, 0.05, 0.5, 0.0, 0.1; // mild: one root within ±100 mV
  return m;
}

} // namespace

TEST(InverseCond, KnownMatrices) {
  EXPECT_NEAR(conditionNumber(Eigen::Matrix3d::Identity()), 1.0, 1e-12);
  const Eigen::Matrix3d d = Eigen::Vector3d(1.0, 10.0, 100.0).asDiagonal();
  EXPECT_NEAR(conditionNumber(d), 100.0, 1e-9);
  EXPECT_NEAR(conditionNumber1(d), 100.0, 1e-9);
  Eigen::Matrix2d r;
  r << 1.0, 1.0, 0.0, 1.0; // σ = golden ratio ± ...: cond₂ = φ², cond₁ = 4
  const double phi = (1.0 + std::sqrt(5.0)) / 2.0;
  EXPECT_NEAR(conditionNumber(r), phi * phi, 1e-12);
  EXPECT_NEAR(conditionNumber1(r), 4.0, 1e-12);
  Eigen::Matrix3d sing;
  sing << 1, 2, 3, 2, 4, 6, 0, 1, 1;
  EXPECT_TRUE(std::isinf(conditionNumber(sing)));
  EXPECT_TRUE(std::isinf(conditionNumber1(sing)));
  EXPECT_THROW(conditionNumber(Eigen::MatrixXd::Ones(2, 3)), UserError);
}

TEST(InverseCond, RankTriplesByCondition) {
  Eigen::MatrixXd s(4, 3);
  s << 1, 0, 0,
       0, 1, 0,
       0, 0, 1,
       1, 1e-3, 0; // nearly parallel to row 0
  const auto ranked = rankTriples(s);
  ASSERT_EQ(ranked.size(), 4u);
  EXPECT_EQ(ranked[0].rows, (std::array<int, 3>{0, 1, 2}));
  EXPECT_NEAR(ranked[0].cond, 1.0, 1e-12);
  for (size_t i = 1; i < ranked.size(); ++i) EXPECT_LE(ranked[i - 1].cond, ranked[i].cond);
  // Rows 0, 1, 3 are linearly dependent; 0, 2, 3 nearly so.
  EXPECT_EQ(ranked.back().rows, (std::array<int, 3>{0, 1, 3}));
  EXPECT_TRUE(std::isinf(ranked.back().cond));
  EXPECT_EQ(ranked[2].rows, (std::array<int, 3>{0, 2, 3}));
  EXPECT_GT(ranked[2].cond, 1e3);
  EXPECT_THROW(rankTriples(Eigen::MatrixXd::Ones(2, 3)), UserError);
  EXPECT_THROW(rankTriples(Eigen::MatrixXd::Ones(4, 2)), UserError);
}

TEST(InverseSolve, LinearModelExactInOneStep) {
  // m = m0 ∘ (1 + A·x): y = A·x exactly.
  Eigen::VectorXd m0(3);
  m0 << 1e8, 5e7, 2e-12;
  Eigen::Matrix3d a;
  a << -2e-3, -1e-3, -1e-3, -0.5e-3, -3e-3, -0.8e-3, 1e-3, 0.5e-3, 4e-3;
  InverseProblem prob{
      [&](const Eigen::Vector3d& x) { return Eigen::VectorXd(m0.cwiseProduct((Eigen::Vector3d::Ones() + a * x))); },
      [&](const Eigen::Vector3d&) { return Eigen::MatrixXd(m0.asDiagonal() * a); }, m0,
      Eigen::VectorXd(), Eigen::MatrixXd()};
  const Eigen::Vector3d truth(-20.0, 15.0, 25.0);
  InverseOptions opt;
  opt.maxStepVthMv = opt.maxStepTempC = 1e3;
  const InverseResult r = solveIterative(prob, prob.measures(truth), {0, 1, 2}, Eigen::Vector3d::Zero(), opt);
  ASSERT_GE(r.history.size(), 1u);
  EXPECT_LT((r.history[0].estimate - truth).norm(), 1e-9);
  EXPECT_TRUE(r.converged);
  EXPECT_EQ(r.history.size(), 2u); // the second step confirms
  EXPECT_LT((r.estimate - truth).norm(), 1e-9);
}

TEST(InverseSolve, NonlinearConvergesFrom40mVAway) {
  const ExpModel model = fiveMeasureModel();
  const InverseProblem prob = model.problem();
  const Eigen::Vector3d truth(10.0, -5.0, 20.0);
  const Eigen::Vector3d start = truth + Eigen::Vector3d(40.0, 0.0, 0.0);
  const InverseResult r = solveIterative(prob, model.measures(truth), {0, 1, 2}, start);
  EXPECT_TRUE(r.converged);
  EXPECT_LT(std::abs(r.estimate(0) - truth(0)), 0.1);
  EXPECT_LT(std::abs(r.estimate(1) - truth(1)), 0.1);
  EXPECT_LT(std::abs(r.estimate(2) - truth(2)), 0.1);
  EXPECT_GT(r.history.size(), 2u); // non-linear: more than one step
  // Residuals fall from the first iteration to the last.
  EXPECT_LT(r.history.back().residualNorm, 1e-3 * r.history.front().residualNorm);
}

TEST(InverseSolve, RecoversTheInjectedSetsWithStepLimits) {
  const ExpModel model = fiveMeasureModel();
  const InverseProblem prob = model.problem();
  Eigen::MatrixXd s = model.a;
  s.leftCols(2) *= 10.0; // per 10 mV
  s.col(2) *= 10.0;      // per 10 °C
  const auto ranked = rankTriples(s);
  const std::array<Eigen::Vector3d, 4> sets = {Eigen::Vector3d(-30, 30, 40), Eigen::Vector3d(40, -30, 40),
                                               Eigen::Vector3d(25, 40, 80), Eigen::Vector3d(-30, -30, 50)};
  for (const auto& truth : sets) {
    const InverseResult r = solveIterative(prob, model.measures(truth), ranked[0].rows, Eigen::Vector3d::Zero());
    EXPECT_TRUE(r.converged);
    EXPECT_LT((r.estimate - truth).cwiseAbs().maxCoeff(), 0.1) << truth.transpose();
    for (const auto& h : r.history) {
      EXPECT_LE(std::abs(h.step(0)), 30.0 + 1e-9);
      EXPECT_LE(std::abs(h.step(2)), 30.0 + 1e-9);
    }
  }
  // ΔT = 80 needs more than one 30 °C step: the first step was limited.
  const InverseResult r = solveIterative(prob, model.measures(sets[2]), ranked[0].rows, Eigen::Vector3d::Zero());
  EXPECT_TRUE(r.history.front().limited);
  EXPECT_THROW(solveIterative(prob, Eigen::VectorXd::Ones(2), {0, 1, 2}, Eigen::Vector3d::Zero()), UserError);
  EXPECT_THROW(solveIterative(prob, model.m0, {0, 1, 7}, Eigen::Vector3d::Zero()), UserError);
}

TEST(InverseSolve, RelinearisePolicies) {
  // Counts the Jacobians each policy asks for on the exponential model, far
  // from the anchor (the fourth set).
  const ExpModel model = fiveMeasureModel();
  int jacobians = 0;
  InverseProblem prob = model.problem();
  prob.jacobian = [&](const Eigen::Vector3d& x) {
    ++jacobians;
    return model.jacobian(x);
  };
  const Eigen::Vector3d truth(-30.0, -30.0, 50.0);
  auto solve = [&](Relinearise p) {
    jacobians = 0;
    InverseOptions opt;
    opt.relinearise = p;
    opt.maxIterations = 60;
    return solveIterative(prob, model.measures(truth), {0, 1, 2}, Eigen::Vector3d::Zero(), opt);
  };
  const InverseResult newton = solve(Relinearise::Always);
  const int newtonJ = jacobians;
  const InverseResult chord = solve(Relinearise::Never);
  EXPECT_EQ(jacobians, 1);
  const InverseResult slow = solve(Relinearise::WhenSlow);
  const int slowJ = jacobians;
  const InverseResult broyden = solve(Relinearise::Broyden);
  const int broydenJ = jacobians;
  std::printf("Jacobians: Newton %d (%zu iterations), WhenSlow %d (%zu), Broyden %d (%zu)\n", newtonJ,
              newton.history.size(), slowJ, slow.history.size(), broydenJ, broyden.history.size());
  // Broyden's secant updates take the place of new Jacobians.
  EXPECT_TRUE(broyden.converged);
  EXPECT_LT((broyden.estimate - truth).cwiseAbs().maxCoeff(), 0.1);
  EXPECT_LT(broydenJ, slowJ);
  for (const auto* r : {&newton, &slow}) {
    EXPECT_TRUE(r->converged);
    EXPECT_LT((r->estimate - truth).cwiseAbs().maxCoeff(), 0.1);
  }
  EXPECT_EQ(newtonJ, static_cast<int>(newton.history.size()));
  EXPECT_LT(slowJ, newtonJ);
  // The nominal Jacobian overshoots in ΔT; undamped, the 30 °C step limit
  // turned that into a cycle between ΔT = 30 and 60. Halving a step whose
  // Newton correction does not shrink ends the cycle: on chord's one
  // Jacobian the correction falls at every step, and chord iteration now
  // converges, in 13 iterations where Newton takes 5.
  EXPECT_TRUE(chord.converged);
  EXPECT_LT((chord.estimate - truth).cwiseAbs().maxCoeff(), 0.1);
  for (size_t i = 1; i < chord.history.size(); ++i)
    EXPECT_LT(chord.history[i].correctionNorm, chord.history[i - 1].correctionNorm) << i;
  int halved = 0;
  for (const auto& h : chord.history) halved += h.halvings > 0 ? 1 : 0;
  EXPECT_GT(halved, 0);
  // Chord converges where the curvature is mild.
  InverseOptions chordOpt;
  chordOpt.relinearise = Relinearise::Never;
  const Eigen::Vector3d near(5.0, -5.0, 10.0);
  const InverseResult mild =
      solveIterative(model.problem(), model.measures(near), {0, 1, 2}, Eigen::Vector3d::Zero(), chordOpt);
  EXPECT_TRUE(mild.converged);
  EXPECT_LT((mild.estimate - near).cwiseAbs().maxCoeff(), 0.1);
  int flagged = 0;
  for (const auto& h : slow.history) flagged += h.relinearised ? 1 : 0;
  EXPECT_EQ(flagged, slowJ);
  EXPECT_TRUE(slow.history.front().relinearised);
}

// A linear model m = m0 ∘ (1 + A·x) with each row's relative noise.
struct LinearModel {
  Eigen::VectorXd m0 = Eigen::Vector3d(1e8, 5e7, 2e-12);
  Eigen::Matrix3d a;
  LinearModel() { a << -2e-3, -1e-3, -1e-3, -0.5e-3, -3e-3, -0.8e-3, 1e-3, 0.5e-3, 4e-3; }
  Eigen::VectorXd measures(const Eigen::Vector3d& x) const {
    return m0.cwiseProduct(Eigen::Vector3d::Ones() + a * x);
  }
  InverseProblem problem(const Eigen::Vector3d& noise) const {
    return InverseProblem{[this](const Eigen::Vector3d& x) { return measures(x); },
                          [this](const Eigen::Vector3d&) { return Eigen::MatrixXd(m0.asDiagonal() * a); },
                          m0, Eigen::VectorXd(noise), Eigen::MatrixXd()};
  }
};

// The estimate's uncertainty is the spread of solutions over noise draws:
// 4000 targets with Gaussian relative noise of the stated size, each solved,
// give per-axis standard deviations within 5 % of the propagated ones.
TEST(InverseSolve, UncertaintyIsTheSpreadOfEstimatesUnderTheNoise) {
  const LinearModel model;
  const Eigen::Vector3d noise(2e-4, 5e-4, 1e-4);
  const InverseProblem prob = model.problem(noise);
  const Eigen::Vector3d truth(-20.0, 15.0, 25.0);
  InverseOptions opt;
  opt.maxStepVthMv = opt.maxStepTempC = 1e3;
  Draw draw(7u);
  Eigen::Vector3d sum = Eigen::Vector3d::Zero(), sum2 = Eigen::Vector3d::Zero();
  const int draws = 4000;
  Eigen::Vector3d reported = Eigen::Vector3d::Zero();
  for (int k = 0; k < draws; ++k) {
    Eigen::VectorXd target = model.measures(truth);
    for (int i = 0; i < 3; ++i) target(i) += model.m0(i) * noise(i) * 3.0 * draw.normal();
    // Solved noise-free (to tolerance), so that the spread is the noise's.
    InverseProblem exact = prob;
    exact.noise.resize(0);
    const InverseResult r = solveIterative(exact, target, {0, 1, 2}, Eigen::Vector3d::Zero(), opt);
    ASSERT_TRUE(r.converged);
    sum += r.estimate;
    sum2 += r.estimate.cwiseAbs2();
    if (k == 0)
      reported = solveIterative(prob, target, {0, 1, 2}, Eigen::Vector3d::Zero(), opt).uncertainty;
  }
  const Eigen::Vector3d mean = sum / draws;
  const Eigen::Vector3d sd = (sum2 / draws - mean.cwiseAbs2()).cwiseSqrt();
  // The draws were 3x the stated noise.
  for (int a = 0; a < 3; ++a) {
    EXPECT_NEAR(sd(a) / (3.0 * reported(a)), 1.0, 0.05) << a;
    EXPECT_NEAR(mean(a), truth(a), 4.0 * sd(a) / std::sqrt(double(draws))) << a;
  }
  // One row's noise doubled: the reported uncertainty grows, on every axis
  // that row informs.
  const Eigen::Vector3d doubled =
      solveIterative(model.problem(Eigen::Vector3d(4e-4, 5e-4, 1e-4)), model.measures(truth),
                     {0, 1, 2}, Eigen::Vector3d::Zero(), opt).uncertainty;
  for (int a = 0; a < 3; ++a) EXPECT_GT(doubled(a), reported(a)) << a;
}

// Measures that jitter by up to 0.8 of their noise between nearby points (as
// ring measures do between conditions): with the noise given, Newton stops
// as soon as the residual is within it, within three uncertainties of the
// set; without it, the 0.1 mV step rule is below what the jitter allows and
// the iteration goes on longer.
TEST(InverseSolve, NoiseAwareStopEndsWhereTheJitterBegins) {
  const ExpModel model = fiveMeasureModel();
  const Eigen::VectorXd noise = Eigen::VectorXd::Constant(5, 1e-3);
  auto jitter = [&](const Eigen::Vector3d& x, int row) {
    const double h = std::sin(12.9898 * x(0) + 78.233 * x(1) + 37.719 * x(2) + 3.1 * row) * 43758.5453;
    return 0.8 * noise(row) * (2.0 * (h - std::floor(h)) - 1.0);
  };
  InverseProblem prob = model.problem();
  prob.measures = [&](const Eigen::Vector3d& x) {
    Eigen::VectorXd m = model.measures(x);
    for (int i = 0; i < m.size(); ++i) m(i) *= 1.0 + jitter(x, i);
    return m;
  };
  const Eigen::Vector3d truth(40.0, -30.0, 40.0);
  const Eigen::VectorXd target = model.measures(truth);
  InverseProblem noisy = prob;
  noisy.noise = noise;
  const InverseResult r = solveIterative(noisy, target, {0, 1, 2}, Eigen::Vector3d::Zero());
  EXPECT_TRUE(r.converged);
  EXPECT_TRUE(r.stop == InverseStop::ResidualWithinNoise || r.stop == InverseStop::StepWithinUncertainty)
      << inverseStopName(r.stop);
  EXPECT_LE(r.history.size(), 6u);
  for (int a = 0; a < 3; ++a) {
    EXPECT_GT(r.uncertainty(a), 0.0);
    EXPECT_LT(std::abs(r.estimate(a) - truth(a)), 3.0 * r.uncertainty(a)) << a;
  }
  const InverseResult blind = solveIterative(prob, target, {0, 1, 2}, Eigen::Vector3d::Zero());
  std::printf("noise-aware: %zu iterations, %d evaluations; blind: %zu, %d (%s)\n", r.history.size(),
              r.evaluations, blind.history.size(), blind.evaluations, inverseStopName(blind.stop));
  EXPECT_LT(r.evaluations, blind.evaluations);
  EXPECT_TRUE(blind.uncertainty.isZero());
  // A noise that is not positive is the caller's mistake.
  noisy.noise(1) = 0.0;
  EXPECT_THROW(solveIterative(noisy, target, {0, 1, 2}, Eigen::Vector3d::Zero()), UserError);
  noisy.noise = Eigen::VectorXd::Constant(4, 3e-4);
  EXPECT_THROW(solveIterative(noisy, target, {0, 1, 2}, Eigen::Vector3d::Zero()), UserError);
}

// Newton on atan from beyond |x| = 1.39 of its scale overshoots to the other
// side, farther away each time (a classic divergence). Halving the steps
// that do not lower the residual converges, the residual falling at every
// step.
TEST(InverseSolve, HalvingStopsANewtonThatWouldDiverge) {
  const Eigen::Vector3d m0(1e8, 5e7, 2e-12);
  InverseProblem prob;
  prob.nominal = m0;
  prob.measures = [&](const Eigen::Vector3d& x) {
    return Eigen::VectorXd(m0.cwiseProduct(Eigen::Vector3d::Ones() + 0.1 * (x / 10.0).unaryExpr([](double v) { return std::atan(v); })));
  };
  prob.jacobian = [&](const Eigen::Vector3d& x) {
    Eigen::Vector3d d = (x / 10.0).unaryExpr([](double v) { return 0.01 / (1.0 + v * v); });
    return Eigen::MatrixXd(m0.cwiseProduct(d).asDiagonal());
  };
  const Eigen::Vector3d truth(0.0, 0.0, 0.0);
  const Eigen::Vector3d start(25.0, -25.0, 25.0);
  InverseOptions opt;
  opt.maxStepVthMv = opt.maxStepTempC = 1e3;
  const InverseResult r = solveIterative(prob, prob.measures(truth), {0, 1, 2}, start, opt);
  EXPECT_TRUE(r.converged);
  EXPECT_LT((r.estimate - truth).cwiseAbs().maxCoeff(), 0.1);
  ASSERT_FALSE(r.history.empty());
  EXPECT_GT(r.history.front().halvings, 0);
  for (size_t i = 1; i < r.history.size(); ++i)
    EXPECT_LT(r.history[i].residualNorm, r.history[i - 1].residualNorm) << i;
  // Undamped, the first step would land at |x| > 25 on the other side.
  const double undamped = 25.0 - (std::atan(2.5) * (1.0 + 2.5 * 2.5)) * 10.0;
  EXPECT_GT(std::abs(undamped), 25.0);
}

TEST(InverseAverage, TopMNarrowsSpreadOverChips) {
  // Ten measures with random sensitivities and 0.2 % measurement noise.
  Draw draw(20240611u);
  ExpModel model;
  const int nm = 10;
  model.m0 = Eigen::VectorXd::Constant(nm, 1e8);
  model.a = Eigen::MatrixXd(nm, 3);
  model.c = Eigen::VectorXd(nm);
  for (int i = 0; i < nm; ++i) {
    for (int j = 0; j < 3; ++j) model.a(i, j) = draw.uniform(-3e-3, 3e-3);
    model.c(i) = draw.uniform(0.0, 0.1);
  }
  const InverseProblem prob = model.problem();
  Eigen::MatrixXd s = model.a * 10.0;
  const auto ranked = rankTriples(s);
  ASSERT_EQ(ranked.size(), 120u);
  const size_t m = 8;
  // Averaging only helps when the top m are comparably good.
  ASSERT_LT(ranked[m - 1].cond, 10.0 * ranked[0].cond);

  double sq1 = 0.0, sqm = 0.0;
  int better = 0;
  const int chips = 30;
  for (int chip = 0; chip < chips; ++chip) {
    const Eigen::Vector3d truth(draw.uniform(-40, 40), draw.uniform(-40, 40), draw.uniform(0, 80));
    Eigen::VectorXd meas = model.measures(truth);
    for (int i = 0; i < nm; ++i) meas(i) *= 1.0 + 2e-3 * draw.normal();
    const AveragedEstimate one = averageTopM(prob, meas, ranked, 1, Eigen::Vector3d::Zero());
    const AveragedEstimate avg = averageTopM(prob, meas, ranked, m, Eigen::Vector3d::Zero());
    ASSERT_EQ(one.used, 1);
    ASSERT_EQ(static_cast<size_t>(avg.used), m);
    const Eigen::Vector3d scale(10.0, 10.0, 10.0);
    const double e1 = (one.mean - truth).cwiseQuotient(scale).squaredNorm();
    const double em = (avg.mean - truth).cwiseQuotient(scale).squaredNorm();
    sq1 += e1;
    sqm += em;
    if (em < e1) ++better;
  }
  const double rms1 = std::sqrt(sq1 / chips), rmsm = std::sqrt(sqm / chips);
  std::printf("rms scaled error: m=1 %.4f, m=%zu %.4f, better on %d/%d chips\n", rms1, m, rmsm, better, chips);
  // Seeds 1..6 gave reductions of 6..45 %; this seed gives 19 %.
  EXPECT_LT(rmsm, 0.9 * rms1);
  EXPECT_GT(better, chips / 2);
}

TEST(InverseAverage, ThrowsWhenNothingConverges) {
  const ExpModel model = fiveMeasureModel();
  const InverseProblem prob = model.problem();
  const auto ranked = rankTriples(model.a);
  InverseOptions opt;
  opt.maxIterations = 1;
  EXPECT_THROW(averageTopM(prob, model.measures(Eigen::Vector3d(30, 30, 60)), ranked, 3,
                           Eigen::Vector3d::Zero(), opt),
               InternalError);
}

// The points measureNoise refines: a row under the noise limit whose jitter
// is at or past the jitter limit marks its point, once however many rows do;
// a row past the noise limit marks nothing (it is left out, not refined).
TEST(RingNoise, PointsToRefine) {
  using yaps::ro::MeasureRow;
  using yaps::ro::RowNoise;
  const std::vector<MeasureRow> rows{{0, 0, 0, "a@1:freq"}, {0, 0, 1, "a@1:e_vpwr"},
                                     {0, 1, 0, "a@2:freq"}, {1, 0, 0, "b@1:freq"},
                                     {1, 0, 1, "b@1:e_vpwr"}};
  auto noise = [](double step2x, double jitter) {
    RowNoise n;
    n.step2x = step2x;
    n.jitter = jitter;
    return n;
  };
  const double nl = 1e-3, jl = 1e-4;
  std::vector<RowNoise> n{noise(1e-5, jl * (1 - 1e-6)), noise(1e-5, jl), noise(1e-5, 2 * jl),
                          noise(nl, 5 * jl), noise(nl * (1 - 1e-6), jl * (1 - 1e-6))};
  const auto refine = yaps::ro::pointsToRefine(rows, n, nl, jl);
  EXPECT_EQ(refine, (std::set<std::pair<int, int>>{{0, 0}, {0, 1}}));
  n[1].jitter = jl * (1 - 1e-6);
  n[2].jitter = jl * (1 - 1e-6);
  EXPECT_TRUE(yaps::ro::pointsToRefine(rows, n, nl, jl).empty());
  n[4].jitter = jl;
  EXPECT_EQ(yaps::ro::pointsToRefine(rows, n, nl, jl), (std::set<std::pair<int, int>>{{1, 0}}));
  n.pop_back();
  EXPECT_THROW(yaps::ro::pointsToRefine(rows, n, nl, jl), yaps::InternalError);
}
