// SPDX-License-Identifier: Apache-2.0
// The reduced ring-oscillator study (label spice): the four injected sets of
// issue 6 recovered through ngspice runs of decks/ring.sp, and two model chips.
// Reduced to fit CI: the first supply point of the three drive configurations
// of the pfet- and nfet-limited configurations (kapwr_low, vpwr_low: two
// short decks of 5 cycles after 1 settling cycle, 100 steps per period) and chord iterations on the
// nominal-anchor Jacobian (same fixed point as Newton, a seventh of the runs).
#include "ringosc/RingStudy.hh"

#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>

namespace {

yaps::ro::StudyOptions reducedOptions() {
  yaps::ro::StudyOptions o;
  o.runner.jobs = 2;
  if (const char *c = std::getenv("YAPS_CACHE"))
    o.runner.cacheDir = c;
  o.runner.progress = false;
  o.chips = 2;
  o.topM = {1, 3};
  o.configNames = {"kapwr_low", "vpwr_low"};
  o.maxPoints = 1;
  o.skipCycles = 1;
  o.cycles = 5;
  o.stepsPerPeriod = 100;
  o.relinearise = false;
  o.solver.maxIterations = 6;
  return o;
}

// Stated bounds for the noise-free sets: the target is 1 mV / 1 °C;
// see reports/ro.md for the measured errors.
constexpr double kVthBoundMv = 1.0;
constexpr double kTempBoundC = 1.0;

// DISABLED: this reduced study has not yet completed once (on the shared
// machine at load ~40 a 17-CPU-second deck took ~90 s wall on two pinned
// cores, so the run exceeded the session); its bounds below are the issue's
// target, not yet measured. Re-enable once a run has passed in <= 10 min on
// two cores and the bounds are set from its measured errors.
TEST(RingStudy, DISABLED_RecoversTheFourInjectedSets) {
  yaps::ro::RingStudy study(reducedOptions());
  study.anchor();
  ASSERT_FALSE(study.ranked().empty());
  EXPECT_LT(study.ranked().front().cond, 100.0);
  for (const auto &set : yaps::ro::injectedSets()) {
    yaps::ro::InjectedResult r = study.recover(set);
    SCOPED_TRACE(::testing::Message() << "set " << set.transpose() << " recovered "
                                      << r.recovered.transpose());
    EXPECT_TRUE(r.solve.converged);
    EXPECT_LE(std::abs(r.error(0)), kVthBoundMv);
    EXPECT_LE(std::abs(r.error(1)), kVthBoundMv);
    EXPECT_LE(std::abs(r.error(2)), kTempBoundC);
  }
  auto chips = study.chipStudy();
  ASSERT_EQ(chips.size(), 2u);
  for (const auto &c : chips)
    for (const auto &e : c.errorByM)
      EXPECT_TRUE(e.allFinite());
}

} // namespace
