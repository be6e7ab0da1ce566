// SPDX-License-Identifier: Apache-2.0
#include "sens/JointQuadratic.hh"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <functional>

using namespace yaps;

namespace {

using Field = std::function<double(const Condition&, int entry)>;

AnchorSamples sample(const Condition& base, const Field& f, int entries, bool mixed = false,
                     double hv = 20, double ht = 40) {
  AnchorSamples a;
  a.base = base;
  a.stepVthnMv = hv;
  a.stepVthpMv = hv;
  a.stepTempC = ht;
  if (mixed) a.mixed.assign(4, Eigen::VectorXd());
  const std::vector<Condition> c = a.allConditions();
  std::vector<Eigen::VectorXd*> v = {&a.atBase,    &a.vthnPlus, &a.vthnMinus, &a.vthpPlus,
                                     &a.vthpMinus, &a.tempPlus, &a.tempMinus};
  for (Eigen::VectorXd& m : a.mixed) v.push_back(&m);
  for (size_t j = 0; j < c.size(); ++j) {
    v[j]->resize(entries);
    for (int e = 0; e < entries; ++e) (*v[j])(e) = f(c[j], e);
  }
  return a;
}

// The full biquadratic in (n, p) whose every coefficient is quadratic in T,
// plus T³: the space that three anchors with mixed runs identify.
double gridField(const Condition& c, int e) {
  const double n = c.dVthnMv / 50, p = c.dVthpMv / 50, t = (c.tempC - 25) / 55;
  const double q = 1 + 0.3 * t - 0.1 * t * t;
  return 2.0 + e + 0.4 * n * q - 0.3 * p + 0.2 * t + 0.05 * t * t * t + 0.06 * n * n * t +
         0.08 * n * p * q + 0.03 * n * n * p * p * (1 + t * t) - 0.02 * n * p * p * t;
}

// Quadratic with the n·T and p·T cross terms, different per entry.
double crossField(const Condition& c, int e) {
  const double n = c.dVthnMv, p = c.dVthpMv, t = c.tempC - 25;
  return 1.0 + 0.1 * e + 2e-3 * n - 1e-3 * p + 4e-3 * t + 3e-6 * n * n + 2e-6 * p * p +
         1e-5 * t * t + (1 + e) * 5e-6 * n * t - 4e-6 * p * t;
}

} // namespace

TEST(JointPolynomial, TwoAnchorsAtTwoTemperaturesRecoverTheCrossTerms) {
  AnchorSamples a0 = sample({0, 0, 0}, crossField, 3);
  AnchorSamples a1 = sample({0, 0, 85}, crossField, 3);
  const Condition target{43.9, 27.8, 78.1};
  JointFit j = jointPolynomial({&a0, &a1}, target);
  EXPECT_EQ(j.runs, 14);
  EXPECT_NE(std::find(j.terms.begin(), j.terms.end(), "n*t"), j.terms.end());
  EXPECT_EQ(std::find(j.terms.begin(), j.terms.end(), "n*p"), j.terms.end()); // not identified
  for (int e = 0; e < 3; ++e) EXPECT_NEAR(j.values(e), crossField(target, e), 1e-9) << e;
  // Weighting leaves an exact model exact.
  JointOptions w;
  w.weightRadius = 3;
  JointFit jw = jointPolynomial({&a0, &a1}, target, w);
  for (int e = 0; e < 3; ++e) EXPECT_NEAR(jw.values(e), crossField(target, e), 1e-9) << e;
}

TEST(JointPolynomial, OneAnchorIsItsDiagonalQuadraticAndMissesTheCrossTerm) {
  AnchorSamples a0 = sample({0, 0, 0}, crossField, 1);
  const Condition target{40, 0, 60};
  JointFit j = jointPolynomial({&a0}, target);
  EXPECT_EQ(j.terms.size(), 7u);
  // Without the n·T term the prediction is off by exactly that term, taken
  // from the anchor's temperature (its n slope holds the term at T = 0 C).
  const double nt = 5e-6 * 40 * (60 - 0);
  EXPECT_NEAR(crossField(target, 0) - j.values(0), nt, 1e-9);
  // On the anchor's own runs it interpolates.
  const Condition run{20, 0, 0};
  EXPECT_NEAR(jointPolynomial({&a0}, run).values(0), crossField(run, 0), 1e-12);
}

TEST(JointPolynomial, RejectsNoAnchorsAndMismatchedEntries) {
  EXPECT_THROW(jointPolynomial({}, Condition{}), std::exception);
  AnchorSamples a0 = sample({0, 0, 0}, crossField, 2);
  AnchorSamples a1 = sample({0, 0, 85}, crossField, 3);
  EXPECT_THROW(jointPolynomial({&a0, &a1}, Condition{}), std::exception);
}

TEST(JointPolynomial, ThreeMixedAnchorsRecoverTheBiquadraticTimesQuadraticInT) {
  std::vector<AnchorSamples> a;
  for (double t : {-15.0, 40.0, 95.0}) a.push_back(sample({0, 0, t}, gridField, 2, true, 50, 25));
  const Condition target{49.7, 43.3, -18.9};
  JointFit j = jointPolynomial({&a[0], &a[1], &a[2]}, target);
  EXPECT_EQ(j.runs, 33);
  for (const char* term : {"n*p", "n^2*p^2", "n^2*p^2*t^2", "n*p*t^2", "t^3"})
    EXPECT_NE(std::find(j.terms.begin(), j.terms.end(), term), j.terms.end()) << term;
  for (int e = 0; e < 2; ++e) EXPECT_NEAR(j.values(e), gridField(target, e), 1e-9) << e;
  // Without the mixed runs n·p is not identified and the corner is missed.
  std::vector<AnchorSamples> b;
  for (double t : {-15.0, 40.0, 95.0}) b.push_back(sample({0, 0, t}, gridField, 1, false, 50, 25));
  JointFit k = jointPolynomial({&b[0], &b[1], &b[2]}, target);
  EXPECT_EQ(std::find(k.terms.begin(), k.terms.end(), "n*p"), k.terms.end());
  EXPECT_GT(std::abs(k.values(0) - gridField(target, 0)), 0.01);
}

TEST(JointPolynomial, LogEntriesFitExponentialsExactly) {
  // exp of a quadratic in (n, p, T) is exact in log space, off in value space.
  const Field f = [](const Condition& c, int) {
    const double n = c.dVthnMv, p = c.dVthpMv, t = c.tempC - 25;
    return 1e-3 * std::exp(-n / 30 - p / 40 + t / 25 + 1e-4 * t * t);
  };
  AnchorSamples a0 = sample({0, 0, 0}, f, 2);
  AnchorSamples a1 = sample({0, 0, 85}, f, 2);
  JointOptions o;
  o.logEntry = {true, false};
  const Condition target{-35, 20, 110};
  JointFit j = jointPolynomial({&a0, &a1}, target, o);
  EXPECT_NEAR(j.values(0) / f(target, 0), 1.0, 1e-9);
  EXPECT_GT(std::abs(j.values(1) / f(target, 1) - 1.0), 1e-3);
}

// A leakage entry that sinks into the DC solution's noise at the cold anchor
// (one run slightly negative, as lpflow_isobufsrc_4 A&SLEEP at -40 C: -1.0e-8
// nW) is still fitted in log space with those runs taken at the floor; an
// entry that is truly negative stays fitted in values.
TEST(JointPolynomial, LogFloorKeepsNoiseRunsButNotNegativeEntries) {
  const Field f = [](const Condition& c, int e) {
    const double n = c.dVthnMv, p = c.dVthpMv, t = c.tempC - 25;
    const double v = 1e-3 * std::exp(-n / 30 - p / 40 + t / 8);
    return e == 0 ? v : -0.3 + 1e-3 * t;
  };
  std::vector<AnchorSamples> a;
  for (double t : {-15.0, 40.0, 95.0}) a.push_back(sample({0, 0, t}, f, 2, true, 50, 25));
  a[0].tempMinus(0) = -1e-8; // noise at -40 C
  JointOptions o;
  o.logEntry = {true, true};
  const Condition target{20, -25, 60};
  JointFit without = jointPolynomial({&a[0], &a[1], &a[2]}, target, o);
  o.logFloor = 1e-6;
  JointFit with = jointPolynomial({&a[0], &a[1], &a[2]}, target, o);
  // In value space the exponential over 1e-8..1 is far off; in log space with
  // the floor it is close (the floor bends the cold end only).
  EXPECT_GT(std::abs(without.values(0) / f(target, 0) - 1.0), 0.5);
  EXPECT_LT(std::abs(with.values(0) / f(target, 0) - 1.0), 0.05);
  EXPECT_NEAR(with.values(1), f(target, 1), 1e-9);
}
