// SPDX-License-Identifier: Apache-2.0
// The sensitivity surrogate against ngspice on lpflow_clkbufkapwr_2 (the CI
// sample: its base set is the design's runs of a small cell; the three-cell
// chain of StaProof uses the same base set; reports/validate.md has all seven
// cells): the base set built through the direct flow, held-out points within
// the 5% bound, and the planted kvt fault (tests/cases/faults/kvt_flipped.cfg)
// caught by the same check for the right reason.
#include "util/Gates.hh"
#include "sens/Validate.hh"

#include "TestEnv.hh"

#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>
#include <iostream>

using namespace yaps;
namespace fs = std::filesystem;

namespace {

const std::vector<std::string> kCells{"lpflow_clkbufkapwr_2"};

chr::FlowOptions flow() {
  chr::FlowOptions fo;
  fo.runner.cacheDir = test::cacheDir();
  fo.runner.jobs = 2;
  fo.runner.progress = false;
  useSurrogatePrecision(fo);
  return fo;
}

ValidateOptions validateOptions(const std::string& name) {
  ValidateOptions vo;
  vo.points = 3;
  vo.seed = 11;
  vo.outDir = makeTempDir("yaps-ci-surrogate");
  vo.reportName = name;
  vo.plots = false;
  return vo;
}

} // namespace

// The kvt fault: the same check that judges the sound surrogate must fail the
// flipped one, through an entry that a basis model (where kvt acts) served,
// with errors far beyond the sound surrogate's.
TEST(SurrogateSpice, KvtFaultCaughtBySameCheck) {
  YAPS_REQUIRE_KIT();
  const chr::FlowOptions fo = flow();
  SurrogateOptions so;
  Surrogate sound(kCells, fo, so);
  ValidateResult r = validateSurrogate(kCells, fo, sound, validateOptions("sound"));
  writeValidateReport(r, so, validateOptions("sound"));
  std::cout << r.verdict << "\n";
  EXPECT_EQ(r.timingAndPower.count, 882u); // 3 points x 294 timing and power entries
  EXPECT_GT(r.directTransients, 0);

  // The same base set (now stored) with the sign of kvt flipped in every
  // basis. `auto` serves every entry by the design fit, where kvt does not
  // act; the faulty surrogate serves timing, power and leakage by the basis
  // models fitted over the same runs, where it does.
  SurrogateOptions faulty = so;
  readSurrogateFaults(std::string(YAPS_SOURCE_DIR) + "/tests/cases/faults/kvt_flipped.cfg",
                      faulty);
  faulty.allowBuild = false;
  faulty.modelChoice = "basis";
  Surrogate bad(kCells, fo, faulty);
  ValidateResult f = validateSurrogate(kCells, fo, bad, validateOptions("kvt_flipped"));
  ASSERT_EQ(bad.baseSet().size(), 1u); // loaded, not built
  EXPECT_FALSE(f.pass);
  EXPECT_NE(f.verdict.find("FAIL"), std::string::npos);
  EXPECT_EQ(f.timingAndPower.worstEntry.model.rfind("basis", 0), 0u) << f.verdict;
  EXPECT_GT(f.timingAndPower.worst, gate("heldout.timing").limit);
  EXPECT_GT(f.timingAndPower.worst, 10 * r.timingAndPower.worst) << f.verdict;
}

// The specification's bound: worst error <= 5% (or within the measured
// integration noise of one direct run) at held-out points the fit never saw,
// on every timing, power, capacitance and leakage entry.
TEST(SurrogateSpice, HeldOutPointsWithinFivePercent) {
  YAPS_REQUIRE_KIT();
  const chr::FlowOptions fo = flow();
  SurrogateOptions so;
  Surrogate sound(kCells, fo, so);
  ValidateResult r = validateSurrogate(kCells, fo, sound, validateOptions("sound"));
  std::cout << r.verdict << "\nmedian " << r.timingAndPower.median << " over "
            << r.timingAndPower.count << " entries\n";
  EXPECT_EQ(r.design, so.design.name); // the base set, no anchor
  EXPECT_TRUE(r.anchors.empty());
  EXPECT_EQ(r.timingAndPower.count, 882u); // 3 points x 294 timing and power entries
  EXPECT_TRUE(r.pass) << r.verdict;
  EXPECT_LE(r.timingAndPower.worst, gate("heldout.timing").limit) << r.verdict;
  EXPECT_GT(r.capacitance.count, 0u);
  EXPECT_LE(r.capacitance.worst, gate("heldout.capacitance").limit) << r.verdict;
  EXPECT_GT(r.leakage.count, 0u);
  EXPECT_LE(r.leakage.worst, gate("heldout.leakage").limit) << r.verdict;
  // What the base set cost is said: its points against one direct run's.
  EXPECT_GT(r.baseSetTransients, 10 * r.directRunTransients);
}
