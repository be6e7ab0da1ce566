// SPDX-License-Identifier: Apache-2.0
// Scale-out: `yaps plan` writes a job list, GNU parallel runs it into a cache,
// `yaps collect` builds the Liberty files from that cache alone; they must be
// byte-identical to those of the in-process worker pool.
#include "spice/DeckTemplate.hh"
#include "util/Process.hh"

#include "TestEnv.hh"

#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>

using namespace yaps;
namespace fs = std::filesystem;

TEST(ScaleOut, GnuParallelJobListMatchesInProcessPool) {
  YAPS_REQUIRE_KIT();
  ScopedTempDir scratch("yaps-scaleout-test");
  fs::path dir = scratch.path();
  spice::writeTextFileAtomic((dir / "cond.txt").string(), "# sweep\n10 -20 60\n");
  const std::string yaps = YAPS_BIN;
  ProcessResult plan = runProcess({yaps, "plan", "--cells", "lpflow_clkbufkapwr_2",
                                   "--conditions", "cond.txt", "--out", "plan",
                                   "--cache", "shared"},
                                  dir.string());
  ASSERT_EQ(plan.exitCode, 0) << plan.output;
  ProcessResult par = runProcess(
      {"parallel", "--will-cite", "--jobs", "2", "-a", "plan/jobs.txt"},
      dir.string());
  // GNU parallel runs each line as a command.
  ASSERT_EQ(par.exitCode, 0) << par.output;
  ProcessResult col = runProcess({yaps, "collect", "--cells", "lpflow_clkbufkapwr_2",
                                  "--conditions", "cond.txt", "--cache", "shared",
                                  "--out", "collected"},
                                 dir.string());
  ASSERT_EQ(col.exitCode, 0) << col.output;
  ProcessResult ch = runProcess({yaps, "char", "--cells", "lpflow_clkbufkapwr_2",
                                 "--dvthn", "10", "--dvthp", "-20", "--temp", "60",
                                 "--out", "pool", "--cache", "poolcache"},
                                dir.string());
  ASSERT_EQ(ch.exitCode, 0) << ch.output;
  const std::string name = "lpflow_clkbufkapwr_2__n+10mV_p-20mV_60C.lib";
  std::string a = spice::readTextFile((dir / "collected" / name).string());
  std::string b = spice::readTextFile((dir / "pool" / name).string());
  EXPECT_FALSE(a.empty());
  EXPECT_EQ(a, b);
  // collect on an empty cache is an error naming the missing deck.
  ProcessResult empty = runProcess({yaps, "collect", "--cells", "lpflow_clkbufkapwr_2",
                                    "--conditions", "cond.txt", "--cache", "nothing",
                                    "--out", "x"},
                                   dir.string());
  EXPECT_NE(empty.exitCode, 0);
  EXPECT_NE(empty.output.find("is not in the cache"), std::string::npos) << empty.output;
  fs::remove_all(dir);
}
