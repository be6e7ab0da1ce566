// SPDX-License-Identifier: Apache-2.0
#include "sens/AnchorSet.hh"

#include "sens/CentralDifference.hh"
#include "util/Message.hh"

#include <limits>

namespace yaps {

AnchorSet::AnchorSet(const ConditionScale& scale) : scale_(scale) {}

size_t AnchorSet::add(const AnchorSamples& samples) {
  anchors_.push_back(Anchor{samples, centralDifference(samples)});
  return anchors_.size() - 1;
}

size_t AnchorSet::selectAnchor(const Condition& target) const {
  if (anchors_.empty())
    throw InternalError("SNS", 30, "no anchor to select from");
  size_t best = 0;
  double bestD = std::numeric_limits<double>::infinity();
  for (size_t i = 0; i < anchors_.size(); ++i) {
    const double d = anchors_[i].samples.base.scaledDistance(target, scale_);
    if (d < bestD) { bestD = d; best = i; }
  }
  return best;
}

double AnchorSet::distanceToNearest(const Condition& target) const {
  if (anchors_.empty()) return std::numeric_limits<double>::infinity();
  return anchors_[selectAnchor(target)].samples.base.scaledDistance(target, scale_);
}

bool AnchorSet::needsNewAnchor(const Condition& target, double maxDistance) const {
  return distanceToNearest(target) > maxDistance;
}

Condition AnchorSet::limitStep(const Condition& from, const Condition& to,
                               double maxStep) const {
  const double d = from.scaledDistance(to, scale_);
  if (d <= maxStep || d == 0.0) return to;
  const double f = maxStep / d;
  return Condition::fromVector(from.toVector() + f * to.deltaFrom(from));
}

AnchorProposal AnchorSet::propose(const Condition& target,
                                  const ReanchorPolicy& policy) const {
  AnchorProposal p;
  p.where = target;
  if (anchors_.empty()) {
    p.action = policy.maxAnchors > 0 ? AnchorProposal::Action::BuildAtTarget
                                     : AnchorProposal::Action::CapacityReached;
    p.distance = std::numeric_limits<double>::infinity();
    return p;
  }
  const size_t i = selectAnchor(target);
  p.nearestIndex = static_cast<long>(i);
  const Condition& base = anchors_[i].samples.base;
  p.distance = base.scaledDistance(target, scale_);
  if (p.distance <= policy.maxDistance) {
    p.action = AnchorProposal::Action::UseExisting;
    return p;
  }
  if (anchors_.size() >= policy.maxAnchors) {
    p.action = AnchorProposal::Action::CapacityReached;
    return p;
  }
  if (p.distance <= policy.maxStep) {
    p.action = AnchorProposal::Action::BuildAtTarget;
    return p;
  }
  p.action = AnchorProposal::Action::BuildAtLimitedStep;
  p.where = limitStep(base, target, policy.maxStep);
  return p;
}

} // namespace yaps
