// SPDX-License-Identifier: Apache-2.0
#include "sens/JointQuadratic.hh"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <functional>

using namespace yaps;

namespace {

using Field = std::function<double(const Condition&, int entry)>;

AnchorSamples sample(const Condition& base, const Field& f, int entries) {
  AnchorSamples a;
  a.base = base;
  a.stepVthnMv = 20;
  a.stepVthpMv = 20;
  a.stepTempC = 40;
  const auto c = a.conditions();
  Eigen::VectorXd* v[7] = {&a.atBase,   &a.vthnPlus, &a.vthnMinus, &a.vthpPlus,
                           &a.vthpMinus, &a.tempPlus, &a.tempMinus};
  for (int j = 0; j < 7; ++j) {
    v[j]->resize(entries);
    for (int e = 0; e < entries; ++e) (*v[j])(e) = f(c[static_cast<size_t>(j)], e);
  }
  return a;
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
