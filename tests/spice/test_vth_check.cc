// SPDX-License-Identifier: Apache-2.0
// A reduced `yaps vth-check`: one size per device kind, shifts -30/0/+30 mV at
// -40, 125 and 25 C, through the same deck and delvto lines as the full run.
// It asserts the proof (BSIM4's own vth moves by the request) and that the
// constant-current figures are finite and move with the request; it does not
// assert the 1 mV constant-current bound, which the full run reports as FAIL
// (reports/vth_check.md).
#include "char/VthCheck.hh"

#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <set>

using namespace yaps;
using namespace yaps::chr;
namespace fs = std::filesystem;

namespace {

TEST(VthCheckReduced, ModelVthMovesByTheRequestAndCcFollowsIt) {
  if (!std::getenv("PDK_ROOT"))
    GTEST_SKIP() << "PDK_ROOT is not set";
  VthCheckOptions o;
  o.shiftsMv = {-30, 0, 30};
  // Not in ascending order, and 25 C last: a deck that ignored the
  // temperature list would show here as Vth not falling with T.
  o.tempsC = {-40, 125, 25};
  std::vector<VthDevice> devices;
  std::set<std::string> seen;
  for (const auto &d : missionDevices(o.kinds))
    if (seen.insert(d.model).second)
      devices.push_back(d);
  ASSERT_EQ(devices.size(), 3u);
  std::vector<spice::DeckJob> jobs;
  for (const auto &d : devices)
    jobs.push_back(vthDeck(d, o));
  spice::RunnerConfig rc;
  rc.jobs = 2;
  if (const char *cache = std::getenv("YAPS_CACHE"))
    rc.cacheDir = cache;
  spice::NgspiceRunner runner(rc);
  VthCheckResult r = analyseVth(devices, o, runner.run(jobs));
  ASSERT_EQ(r.rows.size(), 3u * 3 * 3 * 2);

  for (const auto &d : devices)
    EXPECT_LE(r.worstModelMv(d.model), o.boundMv) << d.model;
  EXPECT_TRUE(r.thresholdProofHolds(o));

  for (const auto &row : r.rows) {
    const std::string what = devices[row.device].model + " T=" +
                             std::to_string(row.tempC) + " Vds=" +
                             std::to_string(row.vdsV) + " shift " +
                             std::to_string(row.requestedMv);
    EXPECT_NEAR(row.modelMv, row.requestedMv, o.boundMv) << what;
    ASSERT_TRUE(std::isfinite(row.ccMv)) << what;
    ASSERT_TRUE(std::isfinite(row.gmMv)) << what;
    ASSERT_TRUE(std::isfinite(row.vthCcV)) << what;
    if (row.requestedMv == 0) {
      EXPECT_EQ(row.ccMv, 0.0) << what;
    } else {
      // Same sign as the request: a positive shift raises |Vth| for both
      // polarities, by constant current too.
      EXPECT_GT(row.ccMv * row.requestedMv, 0.0) << what;
    }
  }

  // The extracted unshifted threshold falls with temperature, for every
  // device and |V_DS|: the temperature reaches the models.
  for (size_t di = 0; di < devices.size(); ++di)
    for (double v : o.vdsV) {
      double at[3] = {0, 0, 0};
      for (const auto &row : r.rows)
        if (row.device == di && row.vdsV == v && row.requestedMv == 0)
          at[row.tempC < 0 ? 0 : row.tempC < 100 ? 1 : 2] = row.vthCcV;
      EXPECT_GT(at[0], at[1]) << devices[di].model << " Vds=" << v;
      EXPECT_GT(at[1], at[2]) << devices[di].model << " Vds=" << v;
    }

  // The report carries the verdicts it measured, FAIL included.
  std::string text = formatVthReport(r, o);
  EXPECT_NE(text.find("## Acceptance"), std::string::npos);
  EXPECT_NE(text.find(r.pass(o) ? "Constant-current criterion: PASS"
                                : "Constant-current criterion: **FAIL**"),
            std::string::npos);
  EXPECT_NE(text.find("Threshold proof, BSIM4's own `vth` within 1 mV: PASS"),
            std::string::npos);
}

} // namespace
