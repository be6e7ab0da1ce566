// SPDX-License-Identifier: Apache-2.0
#pragma once

#include "sens/AnchorSamples.hh"
#include "sens/Sensitivities.hh"

#include <vector>

namespace yaps {

// One anchor: its seven runs and the sensitivities taken from them.
struct Anchor {
  AnchorSamples samples;
  Sensitivities sensitivities;
};

// What the re-anchoring policy asks for next.
struct AnchorProposal {
  enum class Action {
    UseExisting,         // the nearest anchor is within reach
    BuildAtTarget,       // a new anchor at the target itself
    BuildAtLimitedStep,  // a new anchor maxStep from the nearest one, toward the target
    CapacityReached,     // too far, but no anchor may be added: use nearest, flag it
  };
  Action action = Action::UseExisting;
  Condition where;              // the condition to build at (Build*) or the target
  long nearestIndex = -1;       // −1 with no anchors yet
  double distance = 0.0;        // scaled distance from nearest anchor to target
};

struct ReanchorPolicy {
  double maxDistance = 3.0;  // scaled; beyond it sensitivities are retaken
  double maxStep = 3.0;      // scaled; a new anchor moves at most this far
  size_t maxAnchors = 8;
};

// Anchors, nearest-anchor selection and the re-anchoring policy, all in the
// scaled distance of ConditionScale.
class AnchorSet {
public:
  explicit AnchorSet(const ConditionScale& scale = ConditionScale());

  // Computes the sensitivities by central differences and stores the anchor.
  size_t add(const AnchorSamples& samples);
  size_t size() const { return anchors_.size(); }
  const Anchor& at(size_t i) const { return anchors_.at(i); }
  const ConditionScale& scale() const { return scale_; }

  // Index of the anchor nearest the target; throws InternalError (SNS-0030)
  // if the set is empty.
  size_t selectAnchor(const Condition& target) const;
  double distanceToNearest(const Condition& target) const;
  bool needsNewAnchor(const Condition& target, double maxDistance) const;
  // The point at most maxStep (scaled) from `from` on the straight way to `to`.
  Condition limitStep(const Condition& from, const Condition& to, double maxStep) const;
  AnchorProposal propose(const Condition& target, const ReanchorPolicy& policy) const;

private:
  ConditionScale scale_;
  std::vector<Anchor> anchors_;
};

} // namespace yaps
