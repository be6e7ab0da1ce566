// SPDX-License-Identifier: Apache-2.0
// The reference's logic read from a Liberty cell (states of a `when`, the
// sensitising state of an arc, the latch), its sampling of table entries and
// its bounds, without a simulator.
#include "util/Message.hh"
#include "verify/CellLogic.hh"
#include "verify/Reference.hh"
#include "verify/VerifyBounds.hh"

#include <gtest/gtest.h>

#include <set>

using namespace yaps;
using namespace yaps::verify;

namespace {

liberty::Pin pin(const std::string &name, const std::string &direction,
                 const std::string &function = "") {
  liberty::Pin p;
  p.name = name;
  p.direction = direction;
  p.function = function;
  return p;
}

liberty::Cell isoCell() {
  liberty::Cell c;
  c.name = "iso";
  c.pins = {pin("A", "input"), pin("SLEEP", "input"), pin("X", "output", "(A&!SLEEP)")};
  return c;
}

liberty::Cell latchCell() {
  liberty::Cell c;
  c.name = "latch";
  c.pins = {pin("D", "input"), pin("Q", "output", "IQ"), pin("SLEEP_B", "input")};
  c.latch = liberty::Latch{"IQ", "IQ_N", "D", "SLEEP_B"};
  return c;
}

TEST(VerifyLogic, HeldAndSwitchingStatesOfAnIsolationCell) {
  CellLogic l(isoCell());
  auto held = l.statesOf("SLEEP", "A");
  ASSERT_EQ(held.size(), 1u);
  EXPECT_TRUE(held[0].inputs.at("SLEEP"));
  EXPECT_FALSE(held[0].inputs.at("A")); // the toggled pin starts low
  EXPECT_TRUE(l.holds("A", held[0]));
  auto sw = l.statesOf("!SLEEP", "A");
  ASSERT_EQ(sw.size(), 1u);
  EXPECT_FALSE(l.holds("A", sw[0]));
  CellState s = l.sensitising("SLEEP", "X");
  EXPECT_TRUE(s.inputs.at("A"));
  EXPECT_TRUE(l.satisfies("A&!SLEEP", [] {
    CellState x;
    x.inputs = {{"A", true}, {"SLEEP", false}};
    return x;
  }()));
  EXPECT_THROW(l.statesOf("B"), UserError);
}

TEST(VerifyLogic, TheLatchStoresWhenClosedAndFollowsWhenOpen) {
  CellLogic l(latchCell());
  ASSERT_TRUE(l.hasLatch());
  EXPECT_EQ(l.enablePin(), "SLEEP_B");
  EXPECT_EQ(l.dataPin(), "D");
  EXPECT_TRUE(l.isSequential("Q"));
  // SLEEP_B's held states name Q: it must equal D for the opening to hold.
  auto held = l.statesOf("D&Q", "SLEEP_B");
  ASSERT_EQ(held.size(), 1u);
  EXPECT_TRUE(held[0].stored);
  EXPECT_TRUE(l.holds("SLEEP_B", held[0]));
  auto sw = l.statesOf("!D&Q|D&!Q", "SLEEP_B");
  ASSERT_EQ(sw.size(), 2u);
  for (const auto &s : sw)
    EXPECT_FALSE(l.holds("SLEEP_B", s));
  // D toggles the output only through an open latch.
  CellState s = l.sensitising("D", "Q");
  EXPECT_TRUE(s.inputs.at("SLEEP_B"));
  // A transparent latch holding another value than its data is no state.
  for (const auto &x : l.statesOf("SLEEP_B"))
    EXPECT_EQ(x.stored, x.inputs.at("D"));
  EXPECT_EQ(l.statesOf("D&SLEEP_B&!Q").size(), 0u);
}

TEST(VerifyLogic, SampledEntriesHoldCornersCentreAndDistinctRandomOnes) {
  auto pts = sampleEntries(7, 7, 2, 1, "cell/A->X");
  ASSERT_EQ(pts.size(), 7u);
  std::set<std::pair<size_t, size_t>> seen(pts.begin(), pts.end());
  EXPECT_EQ(seen.size(), pts.size());
  for (auto p : std::vector<std::pair<size_t, size_t>>{{0, 0}, {0, 6}, {6, 0}, {6, 6}, {3, 3}})
    EXPECT_TRUE(seen.count(p));
  // Fixed seed: the same draw again; another seed draws other entries.
  EXPECT_EQ(sampleEntries(7, 7, 2, 1, "cell/A->X"), pts);
  EXPECT_NE(sampleEntries(7, 7, 2, 2, "cell/A->X"), pts);
  // A 1-D table of three: every entry, no repeats.
  EXPECT_EQ(sampleEntries(1, 3, 5, 1, "k").size(), 3u);
}

TEST(VerifyLogic, BoundsComeFromTheGateRegistry) {
  // Every entry kind has its gate, with a reason; the bounds.
  for (const Gate *g : allBounds()) {
    EXPECT_EQ(std::string(g->name).rfind("verify.", 0), 0u);
    EXPECT_NE(std::string(g->reason), "");
  }
  EXPECT_DOUBLE_EQ(boundOf(EntryKind::Timing).limit, 0.05);
  EXPECT_DOUBLE_EQ(boundOf(EntryKind::Power).limit, 0.10);
  EXPECT_DOUBLE_EQ(boundOf(EntryKind::Capacitance).limit, 0.10);
  EXPECT_DOUBLE_EQ(boundOf(EntryKind::Leakage).limit, 0.15);
  EXPECT_DOUBLE_EQ(boundOf(EntryKind::Constraint).limit, 0.10);
  // The printed error and the verdict agree: at the limit it passes.
  const Gate &t = boundOf(EntryKind::Timing);
  EXPECT_TRUE(withinBound(t, 1.049, 1.0));
  EXPECT_NEAR(boundError(t, 1.049, 1.0), 0.049, 1e-12);
  EXPECT_FALSE(withinBound(t, 1.051, 1.0));
  const Gate &s = boundOf(EntryKind::Sense);
  EXPECT_TRUE(withinBound(s, -1, -1));
  EXPECT_FALSE(withinBound(s, 1, -1));
  EXPECT_DOUBLE_EQ(boundError(s, 1, -1), 2);
}

} // namespace
