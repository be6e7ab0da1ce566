// SPDX-License-Identifier: Apache-2.0
// A temperature outside -40..125 C is accepted but flagged: the CLI warns at
// run time and the Liberty it writes carries a comment and a library-level
// attribute. Runs the built `yaps` as a user would.
#include "util/Process.hh"

#include "TestEnv.hh"

#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>

using namespace yaps;
namespace fs = std::filesystem;

namespace {

TEST(VthExtrapolation, TemperatureOutsideTheModelRangeIsFlagged) {
  YAPS_REQUIRE_KIT();
  ScopedTempDir scratch("yaps-vth-extrapolation");
  fs::path out = scratch.path();
  // The binary reads $YAPS_CACHE itself when it is set.
  ProcessResult r = runProcess({YAPS_BIN, "char", "--cells", "lpflow_clkbufkapwr_2",
                                "--temp", "150", "--jobs", "2", "--out",
                                out.string()});
  ASSERT_EQ(r.exitCode, 0) << r.output;
  EXPECT_NE(r.output.find("[WARNING CLI-0013]"), std::string::npos) << r.output;
  EXPECT_NE(r.output.find("outside -40..125 C"), std::string::npos) << r.output;

  fs::path lib = out / "lpflow_clkbufkapwr_2__n+0mV_p+0mV_150C.lib";
  ASSERT_TRUE(fs::exists(lib)) << r.output;
  std::ifstream in(lib);
  std::stringstream text;
  text << in.rdbuf();
  const std::string s = text.str();
  EXPECT_NE(s.find("WARNING: temperature outside -40..125 C: model extrapolation."),
            std::string::npos);
  EXPECT_NE(s.find("yaps_model_extrapolation : \"true\";"), std::string::npos);
  // Library level: before the first cell group.
  EXPECT_LT(s.find("yaps_model_extrapolation"), s.find("cell ("));
  fs::remove_all(out);
}

} // namespace
