// SPDX-License-Identifier: Apache-2.0
// Reading leakage states back (LeakagePlanner): the power each source
// delivers, the nwell's included; a state whose power is not positive, whose
// pin currents do not balance or whose output is off its value is an error
// naming the deck and the state, never a value.
#include "char/LeakagePlanner.hh"
#include "util/Message.hh"

#include <gtest/gtest.h>

using namespace yaps;

namespace {

liberty::Cell inverter() {
  liberty::Cell c;
  c.name = "sky130_fd_sc_hd__inv_test";
  liberty::Pin a, y;
  a.name = "A";
  a.direction = "input";
  y.name = "Y";
  y.direction = "output";
  y.function = "!A";
  c.pins = {a, y};
  return c;
}

// One deck, one state (A high, so Y low), with the given source currents.
struct Case {
  chr::LeakagePlan plan;
  std::vector<spice::DeckResult> results;
};

Case oneState(double ivpwr, double ivpb, double ivgnd, double vout = 0.0) {
  Case c;
  c.plan.states.push_back({"A", {{"A", true}}, 0, 0});
  spice::DeckResult r;
  r.name = "inv_test/leakage";
  r.points.push_back({{"i_vpwr", ivpwr}, {"i_kapwr", 0.0}, {"i_vpb", ivpb},
                      {"i_vnb", 0.0},    {"i_vgnd", ivgnd}, {"i_in", 0.0},
                      {"vout", vout}});
  c.results.push_back(r);
  return c;
}

TEST(LeakageAssemble, BooksEverySourceTheNwellIncluded) {
  // VPWR delivers 1 pA, the nwell 10 pA: 19.8 pW = 0.0198 nW.
  Case c = oneState(-1e-12, -10e-12, 11e-12);
  liberty::Cell cell;
  auto b = chr::assembleLeakage(c.plan, inverter(), 1.8, c.results, cell);
  ASSERT_EQ(b.size(), 1u);
  EXPECT_NEAR(b[0].vpwr, 0.0018, 1e-12);
  EXPECT_NEAR(b[0].vpb, 0.018, 1e-12);
  ASSERT_EQ(cell.leakagePowers.size(), 1u);
  EXPECT_NEAR(cell.leakagePowers[0].value, 0.0198, 1e-12);
  EXPECT_NEAR(*cell.cellLeakagePower, 0.0198, 1e-12);
}

TEST(LeakageAssemble, NegativePowerIsAnError) {
  // The sources take current in: a state that would read -0.0198 nW.
  Case c = oneState(1e-12, 10e-12, -11e-12);
  liberty::Cell cell;
  try {
    chr::assembleLeakage(c.plan, inverter(), 1.8, c.results, cell);
    FAIL() << "a negative leakage became a value";
  } catch (const InternalError &e) {
    EXPECT_NE(std::string(e.what()).find("CHR-0074"), std::string::npos) << e.what();
    EXPECT_NE(std::string(e.what()).find("inv_test/leakage"), std::string::npos);
    EXPECT_NE(std::string(e.what()).find("state A"), std::string::npos);
  }
}

TEST(LeakageAssemble, UnbalancedCurrentsAreAnError) {
  // VGND takes back only the VPWR current: the nwell's 10 pA is missing.
  Case c = oneState(-1e-12, -10e-12, 1e-12);
  liberty::Cell cell;
  EXPECT_THROW(chr::assembleLeakage(c.plan, inverter(), 1.8, c.results, cell),
               InternalError);
}

TEST(LeakageAssemble, OutputOffItsValueIsAnError) {
  // A high holds Y low; a Y at 1.7 V is not that state.
  Case c = oneState(-1e-12, -10e-12, 11e-12, 1.7);
  liberty::Cell cell;
  EXPECT_THROW(chr::assembleLeakage(c.plan, inverter(), 1.8, c.results, cell),
               InternalError);
}

} // namespace
