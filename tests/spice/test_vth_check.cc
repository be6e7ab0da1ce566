// SPDX-License-Identifier: Apache-2.0
// The full `yaps vth-check` (every device kind and size of the seven cells,
// shifts -60..+60 mV, -40/125/25 C; about 20 s on 2 cores) through the same
// calibration, deck and delvto lines as characterisation. It asserts issue
// 3's bound (constant-current shift within 1 mV of the request at low V_DS),
// the path (BSIM4's own vth moves by the applied delvto), and that the
// calibration moves delvto the way the mobility term says (pfet more than the
// request, nfet less).
#include "char/VthCheck.hh"

#include "PlantedCase.hh"
#include "TestEnv.hh"

#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <set>

using namespace yaps;
using namespace yaps::chr;
namespace fs = std::filesystem;

namespace {

TEST(VthCheck, ConstantCurrentShiftMeetsTheRequestWithinOneMillivolt) {
  YAPS_REQUIRE_KIT();
  VthCheckOptions o;
  // Not in ascending order, and 25 C last: a deck that ignored its
  // temperature would show here as Vth not falling with T.
  o.tempsC = {-40, 125, 25};
  spice::RunnerConfig rc;
  rc.jobs = 2;
  if (const char *cache = std::getenv("YAPS_CACHE"))
    rc.cacheDir = cache;
  VthCheckResult r = runVthCheck(o, rc);
  const std::vector<VthDevice> &devices = r.devices;
  ASSERT_EQ(devices.size(), 7u);
  EXPECT_EQ(r.calibrationDecks, 7u * 3);
  ASSERT_EQ(r.rows.size(), 7u * 3 * 7 * 2);

  for (const auto &d : devices) {
    EXPECT_LE(r.worstModelMv(d.model), o.boundMv) << d.model;
    EXPECT_LE(r.worstCcLowMv(d.model), o.boundMv) << d.model;
  }
  EXPECT_TRUE(r.thresholdProofHolds(o));
  EXPECT_TRUE(r.pass(o));
  EXPECT_EQ(vthCheckExitCode(r, o), 0);

  for (const auto &row : r.rows) {
    const std::string what = devices[row.device].model + " T=" +
                             std::to_string(row.tempC) + " Vds=" +
                             std::to_string(row.vdsV) + " shift " +
                             std::to_string(row.requestedMv);
    EXPECT_NEAR(row.modelMv, row.appliedMv, o.boundMv) << what;
    if (row.vdsV < 0.1) {
      EXPECT_NEAR(row.ccMv, row.requestedMv, o.boundMv) << what;
    }
    // The mobility term (reports/vth_check.md): delvto raises the hvt pfet's
    // current at equal overdrive, so it needs more delvto than the request
    // (5-14 %); the nfets less (1-3 %).
    const bool pfet = devices[row.device].isPfet();
    if (row.requestedMv != 0) {
      double ratio = row.appliedMv / row.requestedMv;
      EXPECT_TRUE(pfet ? ratio > 1.03 && ratio < 1.25 : ratio > 0.95 && ratio < 0.999)
          << what << " delvto/request " << ratio;
    }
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
  EXPECT_NE(text.find("Path proof, BSIM4's own `vth` moves by the applied delvto "
                      "within 1 mV: PASS"),
            std::string::npos);

  // Check-level cases: one row of one device (the last kind, a shift at
  // the lowest |V_DS|) moved just past the 1 mV band and just inside, on
  // each side, the other 293 rows as measured: the verdict and the exit
  // status follow that row alone. The same for BSIM4's own vth (exit 4).
  size_t planted = r.rows.size();
  for (size_t k = 0; k < r.rows.size(); ++k)
    if (r.rows[k].device == devices.size() - 1 && r.rows[k].vdsV < 0.1 &&
        r.rows[k].requestedMv != 0)
      planted = k;
  ASSERT_LT(planted, r.rows.size());
  for (const auto &p : test::plantsFor(gate("vth.cc_shift"), r.rows[planted].requestedMv)) {
    VthCheckResult q = r;
    q.rows[planted].ccMv = p.value;
    EXPECT_EQ(q.pass(o), p.passes) << "cc " << p.label;
    EXPECT_EQ(vthCheckExitCode(q, o), p.passes ? 0 : 3) << "cc " << p.label;
  }
  for (const auto &p : test::plantsFor(gate("vth.cc_shift"), r.rows[planted].appliedMv)) {
    VthCheckResult q = r;
    q.rows[planted].modelMv = p.value;
    EXPECT_EQ(q.thresholdProofHolds(o), p.passes) << "model " << p.label;
    EXPECT_EQ(vthCheckExitCode(q, o), p.passes ? 0 : 4) << "model " << p.label;
  }
}

} // namespace

namespace {

// The same sweep with delvto = request (--vth-definition model) misses the
// bound on pfet_01v8_hvt by the mobility term: the calibration is what meets
// it, and the check can tell.
TEST(VthCheck, ModelDefinitionMissesTheConstantCurrentBound) {
  YAPS_REQUIRE_KIT();
  VthCheckOptions o;
  o.definition = VthDefinition::Model;
  o.kinds = {"sky130_fd_pr__pfet_01v8_hvt"};
  o.shiftsMv = {0, 60};
  o.tempsC = {125};
  spice::RunnerConfig rc;
  rc.jobs = 2;
  if (const char *cache = std::getenv("YAPS_CACHE"))
    rc.cacheDir = cache;
  VthCheckResult r = runVthCheck(o, rc);
  EXPECT_EQ(r.calibrationDecks, 0u);
  // Measured 7.8-8.5 mV short at +60 mV, 125 C (reports/vth_check_model.md).
  EXPECT_GT(r.worstCcLowMv(o.kinds[0]), 5.0);
  EXPECT_TRUE(r.thresholdProofHolds(o));
  EXPECT_EQ(vthCheckExitCode(r, o), 3);
}

} // namespace
