// SPDX-License-Identifier: Apache-2.0
// Magic's full DRC of the seven lpflow cells as the kit places them, beside a
// well tap (layout/CellDrc.hh, docs/layout.md), and of two planted copies of
// lpflow_clkbufkapwr_2 (tests/cases/layout/README.md): one li1 bar 0.01 um
// narrower than li.1 allows must fail with li.1 there and nothing else; the
// same bar exactly at the rule must pass.
#include "layout/CellDrc.hh"
#include "util/Message.hh"

#include "TestEnv.hh"

#include <gtest/gtest.h>

#include <filesystem>
#include <iostream>
#include <string>
#include <vector>

using namespace yaps;
using namespace yaps::layout;
namespace fs = std::filesystem;

namespace {

const fs::path kCases = fs::path(YAPS_SOURCE_DIR) / "tests/cases/layout";
const std::string kClkbuf = "sky130_fd_sc_hd__lpflow_clkbufkapwr_2";

void expectBox(const DrcBox &b, double x1, double y1, double x2, double y2) {
  EXPECT_NEAR(b.x1, x1, 1e-6);
  EXPECT_NEAR(b.y1, y1, 1e-6);
  EXPECT_NEAR(b.x2, x2, 1e-6);
  EXPECT_NEAR(b.y2, y2, 1e-6);
}

TEST(LayoutDrc, EverySevenCellIsCleanBesideItsTap) {
  YAPS_REQUIRE_KIT();
  ScopedTempDir scratch("yaps-drc-cells");
  const std::vector<std::string> cells{
      "lpflow_inputiso0p_1",      "lpflow_inputiso1n_1",   "lpflow_isobufsrc_4",
      "lpflow_isobufsrckapwr_16", "lpflow_clkbufkapwr_2",  "lpflow_clkinvkapwr_8",
      "lpflow_inputisolatch_1"};
  double seconds = 0;
  for (const auto &c : cells) {
    const DrcResult r = runCellDrc("sky130_fd_sc_hd__" + c, scratch.path());
    std::cout << formatDrc(r);
    seconds += r.seconds;
    EXPECT_TRUE(r.clean()) << formatDrc(r);
    EXPECT_EQ(r.total, 0) << c;
    EXPECT_TRUE(r.rules.empty()) << c;
  }
  std::cout << "seven cells: " << seconds << " s of Magic\n";
}

// The tap is what answers the well-tap rules: alone, the same cell breaks
// exactly those (Magic counts 5 error tiles: the whole nwell, and the four
// PMOS and four NMOS diffusions with no tap within 15 um).
TEST(LayoutDrc, AloneACellBreaksOnlyTheTapRules) {
  YAPS_REQUIRE_KIT();
  ScopedTempDir scratch("yaps-drc-alone");
  DrcOptions alone;
  alone.tapCell = "";
  const DrcResult r = runCellDrc(kClkbuf, scratch.path(), alone);
  std::cout << formatDrc(r);
  EXPECT_FALSE(r.clean());
  EXPECT_EQ(r.total, 5);
  ASSERT_EQ(r.rules.size(), 3u) << formatDrc(r);
  const DrcRule *nwell = r.rule("nwell.4");
  const DrcRule *lu3 = r.rule("LU.3");
  const DrcRule *lu2 = r.rule("LU.2");
  ASSERT_TRUE(nwell && lu3 && lu2) << formatDrc(r);
  EXPECT_EQ(nwell->why, "All nwells must contain metal-connected N+ taps (nwell.4)");
  EXPECT_EQ(nwell->count, 1);
  expectBox(nwell->first, -0.19, 1.305, 2.03, 2.91); // the cell's nwell
  EXPECT_EQ(lu3->why, "P-diff distance to N-tap must be < 15.0um (LU.3)");
  EXPECT_EQ(lu3->count, 4);
  expectBox(lu3->extent, 0.135, 1.485, 1.705, 2.485); // the PMOS diffusions
  EXPECT_EQ(lu2->why, "N-diff distance to P-tap must be < 15.0um (LU.2)");
  EXPECT_EQ(lu2->count, 4);
  expectBox(lu2->extent, 0.135, 0.235, 1.705, 0.655); // the NMOS diffusions
}

// The X output's vertical li1 bar (kit: x 1.385..1.725 um, y 0.825..1.75 um)
// made 0.16 um wide (x 1.565..1.725). Magic measures width from the bar's
// left edge and marks the 0.01 um strip beyond its right edge where 0.17 um
// would reach, from the bar's foot (y 0.825) up the side of the li1 above it
// to y 1.92.
TEST(LayoutDrc, Li1BarBelowTheRuleFailsWithLi1There) {
  YAPS_REQUIRE_KIT();
  ScopedTempDir scratch("yaps-drc-planted");
  DrcOptions planted;
  planted.magFile = (kCases / "lpflow_clkbufkapwr_2_li1_below_rule.mag").string();
  const DrcResult r = runCellDrc(kClkbuf, scratch.path(), planted);
  std::cout << formatDrc(r);
  EXPECT_FALSE(r.clean());
  EXPECT_EQ(r.total, 1);
  ASSERT_EQ(r.rules.size(), 1u) << formatDrc(r);
  const DrcRule &li = r.rules[0];
  EXPECT_EQ(li.name(), "li.1");
  EXPECT_EQ(li.why, "Local interconnect width < 0.17um (li.1)");
  EXPECT_EQ(li.count, 4);
  expectBox(li.extent, 1.725, 0.825, 1.735, 1.92);
  expectBox(li.first, 1.725, 0.825, 1.735, 0.995);
}

TEST(LayoutDrc, Li1BarAtTheRuleIsClean) {
  YAPS_REQUIRE_KIT();
  ScopedTempDir scratch("yaps-drc-at-rule");
  DrcOptions atRule;
  atRule.magFile = (kCases / "lpflow_clkbufkapwr_2_li1_at_rule.mag").string();
  const DrcResult r = runCellDrc(kClkbuf, scratch.path(), atRule);
  std::cout << formatDrc(r);
  EXPECT_TRUE(r.clean()) << formatDrc(r);
  EXPECT_EQ(r.total, 0);
}

TEST(LayoutDrc, ACellWithoutLayoutIsAUserError) {
  YAPS_REQUIRE_KIT();
  ScopedTempDir scratch("yaps-drc-nocell");
  std::string message;
  try {
    runCellDrc("sky130_fd_sc_hd__lpflow_nosuchcell_1", scratch.path());
  } catch (const UserError &e) {
    message = e.what();
  }
  EXPECT_NE(message.find("[ERROR LAY-0001]"), std::string::npos) << message;
  EXPECT_NE(message.find("sky130_fd_sc_hd__lpflow_nosuchcell_1.mag"), std::string::npos)
      << message;
}

} // namespace
