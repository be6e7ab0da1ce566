// SPDX-License-Identifier: Apache-2.0
#include "sens/AnchorSet.hh"
#include "util/Message.hh"

#include <gtest/gtest.h>

using namespace yaps;

namespace {
AnchorSamples constantAnchor(const Condition& base) {
  AnchorSamples s;
  s.base = base;
  const Eigen::VectorXd v = Eigen::VectorXd::Constant(2, 1.0);
  s.atBase = s.vthnPlus = s.vthnMinus = s.vthpPlus = s.vthpMinus = s.tempPlus = s.tempMinus = v;
  return s;
}
} // namespace

TEST(SensCondition, ScaledDistanceAndExtrapolation) {
  const Condition a{0.0, 0.0, 25.0};
  EXPECT_DOUBLE_EQ(a.scaledDistance(Condition{30.0, 40.0, 25.0}), 5.0);
  EXPECT_DOUBLE_EQ(a.scaledDistance(Condition{0.0, 0.0, 45.0}, ConditionScale{10, 10, 20}), 1.0);
  EXPECT_FALSE((Condition{0, 0, -40.0}).isExtrapolatedTemperature());
  EXPECT_FALSE((Condition{0, 0, 125.0}).isExtrapolatedTemperature());
  EXPECT_TRUE((Condition{0, 0, 125.5}).isExtrapolatedTemperature());
  EXPECT_TRUE((Condition{0, 0, -41.0}).isExtrapolatedTemperature());
}

TEST(SensAnchorSet, SelectsNearestAndDecidesReanchoring) {
  AnchorSet set;
  EXPECT_THROW(set.selectAnchor(Condition{}), InternalError);
  EXPECT_TRUE(set.needsNewAnchor(Condition{}, 100.0));
  set.add(constantAnchor(Condition{0.0, 0.0, 25.0}));
  set.add(constantAnchor(Condition{0.0, 0.0, 85.0}));
  EXPECT_EQ(set.selectAnchor(Condition{0.0, 0.0, 50.0}), 0u);
  EXPECT_EQ(set.selectAnchor(Condition{0.0, 0.0, 60.0}), 1u);
  EXPECT_EQ(set.selectAnchor(Condition{30.0, 0.0, 70.0}), 1u);
  EXPECT_FALSE(set.needsNewAnchor(Condition{10.0, 10.0, 85.0}, 1.5));
  EXPECT_TRUE(set.needsNewAnchor(Condition{20.0, 0.0, 85.0}, 1.5));
  EXPECT_NEAR(set.at(1).sensitivities.kn(0), 0.0, 1e-15);
}

TEST(SensAnchorSet, LimitStepStaysOnTheLine) {
  AnchorSet set;
  const Condition from{0.0, 0.0, 25.0}, to{40.0, 0.0, 55.0}; // distance 5
  const Condition lim = set.limitStep(from, to, 2.0);
  EXPECT_NEAR(lim.dVthnMv, 16.0, 1e-12);
  EXPECT_NEAR(lim.dVthpMv, 0.0, 1e-12);
  EXPECT_NEAR(lim.tempC, 37.0, 1e-12);
  EXPECT_NEAR(from.scaledDistance(lim), 2.0, 1e-12);
  const Condition same = set.limitStep(from, to, 6.0);
  EXPECT_DOUBLE_EQ(same.dVthnMv, 40.0);
  EXPECT_DOUBLE_EQ(same.tempC, 55.0);
}

TEST(SensAnchorSet, PolicyProposesWhereToAnchor) {
  AnchorSet set;
  ReanchorPolicy pol;
  pol.maxDistance = 2.0;
  pol.maxStep = 3.0;
  pol.maxAnchors = 2;
  const Condition far{40.0, -30.0, 65.0}; // 6.4 from nominal
  EXPECT_EQ(set.propose(far, pol).action, AnchorProposal::Action::BuildAtTarget);
  set.add(constantAnchor(Condition{}));
  EXPECT_EQ(set.propose(Condition{10.0, 0.0, 35.0}, pol).action,
            AnchorProposal::Action::UseExisting);
  const AnchorProposal p = set.propose(far, pol);
  EXPECT_EQ(p.action, AnchorProposal::Action::BuildAtLimitedStep);
  EXPECT_EQ(p.nearestIndex, 0);
  EXPECT_NEAR(p.distance, std::sqrt(16.0 + 9.0 + 16.0), 1e-12);
  EXPECT_NEAR(Condition{}.scaledDistance(p.where), 3.0, 1e-12);
  EXPECT_GT(p.where.dVthnMv, 0.0);
  EXPECT_LT(p.where.dVthpMv, 0.0);
  const AnchorProposal mid = set.propose(Condition{25.0, 0.0, 25.0}, pol);
  EXPECT_EQ(mid.action, AnchorProposal::Action::BuildAtTarget); // 2.5: within one step
  set.add(constantAnchor(p.where));
  // Walking on: the second anchor is nearer, but the budget is spent.
  const AnchorProposal full = set.propose(far, pol);
  EXPECT_EQ(full.action, AnchorProposal::Action::CapacityReached);
  EXPECT_EQ(full.nearestIndex, 1);
}
