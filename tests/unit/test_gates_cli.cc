// SPDX-License-Identifier: Apache-2.0
// The benchmark's verdicts at their own limits: bench/bench.sh and
// bench/surrogate.sh judge each figure with `yaps gates --check NAME VALUE`,
// so that command is the check. Each bench gate's value just past its bound
// exits 3 and just inside exits 0 (PlantedCase.hh: 1% of the bound beyond or
// within it).
#include "PlantedCase.hh"
#include "util/Process.hh"

#include <gtest/gtest.h>

#include <cstdio>
#include <string>

using namespace yaps;

TEST(GatesCli, EachBenchVerdictAtItsLimit) {
  int checked = 0;
  for (const auto &g : allGates()) {
    const std::string name = g.name;
    if (name.rfind("bench.", 0) != 0)
      continue;
    for (const auto &p : test::plantsFor(g)) {
      char value[64];
      std::snprintf(value, sizeof value, "%.17g", p.value);
      const ProcessResult r = runProcess({YAPS_BIN, "gates", "--check", name, value}, ".");
      EXPECT_EQ(r.exitCode, p.passes ? 0 : 3) << name << " " << p.label << " " << value << "\n"
                                              << r.output;
    }
    ++checked;
  }
  EXPECT_EQ(checked, 6);
}
