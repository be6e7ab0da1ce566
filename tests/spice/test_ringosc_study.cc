// SPDX-License-Identifier: Apache-2.0
// The reduced ring-oscillator study (label spice): the four injected sets of
// the specification recovered through ngspice runs of decks/ring.sp, and two model chips.
// Reduced to fit CI: the first supply point of the pfet- and nfet-limited
// configurations (kapwr_low, vpwr_low), two decks with the study's own window
// (20 cycles after 2 settling cycles, 400 steps per period: with the earlier 1
// + 5 cycles and 100 steps the measures jittered by up to 0.27 % rms between
// conditions 0.5 mV apart, the energies' sensitivities were off by up to 8x and
// the chord iteration diverged on all four sets), the step following each
// condition's predicted period, and chord steps re-linearised only when they
// stop contracting (Relinearise::WhenSlow: 2-3 Jacobians a set instead of 5-6).
// Measured 2026-12-17: 5 min 35 s with an empty cache on two pinned cores of
// the shared machine, 36 s of it the noise check and the anchor.
#include "util/Gates.hh"
#include "ringosc/RingStudy.hh"

#include <gtest/gtest.h>

#include <set>

#include <chrono>
#include <cmath>
#include <cstdio>
#include <cstdlib>

using yaps::gate;
using yaps::gatePasses;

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
  o.solver.relinearise = yaps::Relinearise::WhenSlow;
  o.solver.maxIterations = 20;
  return o;
}

// The target for the noise-free sets, met: the measured errors were
// at most 0.133 mV and 0.077 °C (set (-30, 30, 40)); the "measured" values
// come from the same decks, so what remains is the measures' jitter between
// nearby conditions (at most 0.014 % rms) and the 0.1 mV / 0.1 °C stopping step.
const double kVthBoundMv = gate("ring.vth").limit;
const double kTempBoundC = gate("ring.temp").limit;
// The noise limit for a measure: relative change with 2x the cycles
// and with half the step (measured at most 0.030 %, vpwr_low e_kapwr step/2).
const double kNoiseLimit = gate("ring.noise").limit;
// cond(A) of the best triple: measured 13.44 (kapwr_low freq, vpwr_low freq,
// vpwr_low e_kapwr); the bound only catches a lost sensitivity direction.
const double kCondBound = gate("ring.cond").limit;

TEST(RingStudy, RecoversTheFourInjectedSets) {
  auto t0 = std::chrono::steady_clock::now();
  auto elapsed = [&] {
    return std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
  };
  yaps::ro::RingStudy study(reducedOptions());
  study.measureNoise();
  for (size_t r = 0; r < study.rows().size(); ++r)
    EXPECT_LT(study.noise()[r].worst(), kNoiseLimit) << study.rows()[r].name;
  study.anchor();
  ASSERT_FALSE(study.ranked().empty());
  const auto &best = study.ranked().front();
  std::fprintf(stderr, "[RingStudy] %.0f s: cond(A) = %.3f: %s, %s, %s\n", elapsed(), best.cond,
               study.rows()[best.rows[0]].name.c_str(), study.rows()[best.rows[1]].name.c_str(),
               study.rows()[best.rows[2]].name.c_str());
  EXPECT_TRUE(gatePasses(gate("ring.cond"), study.ranked().front().cond)) << kCondBound;
  for (const auto &set : yaps::ro::injectedSets()) {
    yaps::ro::InjectedResult r = study.recover(set);
    SCOPED_TRACE(::testing::Message() << "set " << set.transpose() << " recovered "
                                      << r.recovered.transpose());
    std::fprintf(stderr,
                 "[RingStudy] %.0f s: set (%g, %g, %g) recovered (%.4f, %.4f, %.4f) error "
                 "(%+.4f, %+.4f, %+.4f) iterations %zu converged %d\n",
                 elapsed(), set(0), set(1), set(2), r.recovered(0), r.recovered(1),
                 r.recovered(2), r.error(0), r.error(1), r.error(2), r.solve.history.size(),
                 r.solve.converged ? 1 : 0);
    EXPECT_TRUE(r.solve.converged);
    EXPECT_TRUE(gatePasses(gate("ring.vth"), r.error(0))) << kVthBoundMv;
    EXPECT_TRUE(gatePasses(gate("ring.vth"), r.error(1))) << kVthBoundMv;
    EXPECT_TRUE(gatePasses(gate("ring.temp"), r.error(2))) << kTempBoundC;
  }
  auto chips = study.chipStudy();
  ASSERT_EQ(chips.size(), 2u);
  for (const auto &c : chips)
    for (const auto &e : c.errorByM)
      EXPECT_TRUE(e.allFinite());
}

} // namespace

namespace {

// Every row a ranked triple uses.
std::set<int> rankedRows(const yaps::ro::RingStudy &s) {
  std::set<int> rows;
  for (const auto &t : s.ranked())
    rows.insert(t.rows.begin(), t.rows.end());
  return rows;
}

} // namespace

// One selection rule on every path: anchor() measures the rows' noise when
// no one has (`yaps ro-estimate` never did), and a row enters the ranking
// only below the noise limit, judged at the limit itself: the noisiest
// usable row is ranked with the limit just above its noise and left out
// with the limit at its noise.
TEST(RingStudy, EveryPathRanksOnlyRowsBelowTheirMeasuredNoiseLimit) {
  yaps::ro::RingStudy study(reducedOptions());
  study.anchor(); // no measureNoise() before it
  ASSERT_EQ(study.noise().size(), study.rows().size());
  int noisiest = -1;
  for (int r : rankedRows(study)) {
    EXPECT_LT(study.noise()[static_cast<size_t>(r)].worst(), kNoiseLimit) << study.rows()[r].name;
    if (noisiest < 0 || study.noise()[static_cast<size_t>(r)].worst() >
                            study.noise()[static_cast<size_t>(noisiest)].worst())
      noisiest = r;
  }
  ASSERT_GE(noisiest, 0);
  const double n = study.noise()[static_cast<size_t>(noisiest)].worst();
  auto ranksWithLimit = [&](double limit) {
    yaps::ro::StudyOptions o = reducedOptions();
    o.noiseLimit = limit;
    yaps::ro::RingStudy s(o);
    s.anchor();
    return rankedRows(s).count(noisiest) > 0;
  };
  EXPECT_TRUE(ranksWithLimit(n * (1 + 1e-6))) << study.rows()[noisiest].name;
  EXPECT_FALSE(ranksWithLimit(n)) << study.rows()[noisiest].name;
}
