// SPDX-License-Identifier: Apache-2.0
// The sensitivity surrogate against ngspice on one small cell: anchors built
// through the direct flow, two held-out points within the 5% bound, and the
// planted kvt fault (tests/cases/faults/kvt_flipped.cfg) caught by the same
// check for the right reason.
#include "sens/Validate.hh"

#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>

using namespace yaps;
namespace fs = std::filesystem;

namespace {

const std::vector<std::string> kCells{"lpflow_clkbufkapwr_2"};

chr::FlowOptions flow() {
  chr::FlowOptions fo;
  const char* cache = std::getenv("YAPS_CACHE");
  fo.runner.cacheDir = cache ? cache : (fs::temp_directory_path() / "yaps-ci-cache").string();
  fo.runner.jobs = 2;
  fo.runner.progress = false;
  return fo;
}

ValidateOptions validateOptions(const std::string& name) {
  ValidateOptions vo;
  vo.points = 2;
  vo.seed = 11;
  vo.outDir = (fs::temp_directory_path() / "yaps-ci-surrogate").string();
  vo.reportName = name;
  vo.plots = false;
  return vo;
}

} // namespace

TEST(SurrogateSpice, HeldOutPointsWithinFivePercentAndKvtFaultCaught) {
  if (!std::getenv("PDK_ROOT")) GTEST_SKIP() << "PDK_ROOT is not set";
  const chr::FlowOptions fo = flow();
  SurrogateOptions so;
  Surrogate sound(kCells, fo, so);
  ValidateResult r = validateSurrogate(kCells, fo, sound, validateOptions("sound"));
  writeValidateReport(r, so, validateOptions("sound"));
  EXPECT_TRUE(r.pass) << r.verdict;
  EXPECT_LE(r.timingAndPower.worst, 0.05) << r.verdict;
  EXPECT_GT(r.timingAndPower.count, 100u);
  EXPECT_GT(r.directTransients, 0);

  // The same anchors (now stored) with the sign of kvt flipped in every basis.
  SurrogateOptions faulty = so;
  readSurrogateFaults(std::string(YAPS_SOURCE_DIR) + "/tests/cases/faults/kvt_flipped.cfg",
                      faulty);
  faulty.allowBuild = false;
  Surrogate bad(kCells, fo, faulty);
  bad.loadStoredAnchors();
  ASSERT_FALSE(bad.anchors().empty());
  ValidateResult f = validateSurrogate(kCells, fo, bad, validateOptions("kvt_flipped"));
  EXPECT_FALSE(f.pass);
  EXPECT_NE(f.verdict.find("FAIL"), std::string::npos);
  // It fails through entries that a basis model (where kvt acts) served.
  EXPECT_EQ(f.timingAndPower.worstEntry.model.rfind("basis", 0), 0u) << f.verdict;
  EXPECT_GT(f.timingAndPower.worst, 0.05);
}
