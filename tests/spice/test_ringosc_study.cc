// SPDX-License-Identifier: Apache-2.0
// The reduced ring-oscillator study (label spice): the four injected sets of
// the specification and two across the box recovered through ngspice runs of
// decks/ring.sp, and one model chip solved to convergence. Reduced to fit CI:
// the first supply point of the pfet- and nfet-limited configurations
// (kapwr_low, vpwr_low), two decks with the study's own window (20 cycles
// after 2 settling cycles, 400 steps per period: with the earlier 1 + 5 cycles
// and 100 steps the measures jittered by up to 0.27 % rms between conditions
// 0.5 mV apart), the step following each condition's predicted period, and
// the study's solver (Broyden updates of the anchor's Jacobian, halved steps,
// the noise-aware stop; docs/ringosc.md).
#include "util/Gates.hh"
#include "ringosc/RingStudy.hh"

#include "PlantedCase.hh"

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
  // One chip, its best triple: the solver on a mismatched chip's measures
  // (the chip study of 30 chips and the top-m averages is reports/ro.md).
  o.chips = 1;
  o.topM = {1};
  o.configNames = {"kapwr_low", "vpwr_low"};
  o.maxPoints = 1;
  o.solver.maxIterations = 20;
  return o;
}

// A measure's noise limit: relative change with 2x the cycles and with half
// the step (measured at most 0.030 %, vpwr_low e_kapwr step/2).
const double kNoiseLimit = gate("ring.noise").limit;
// cond(A) of the best triple: measured 13.44 (kapwr_low freq, vpwr_low freq,
// vpwr_low e_kapwr); the bound only catches a lost sensitivity direction.
const double kCondBound = gate("ring.cond").limit;

// The verdict is judged by judgeRecovery, the check ro-report uses: one value
// just past its gate, on either side, fails it while the rest pass, and just
// inside passes; an unconverged set fails whatever its errors.
void plantedVerdicts(const std::vector<yaps::ro::InjectedResult> &measured) {
  ASSERT_FALSE(measured.empty());
  ASSERT_TRUE(yaps::ro::judgeRecovery(measured).pass);
  for (int a = 0; a < 3; ++a)
    for (double side : {-1.0, 1.0}) {
      const double limit = gate(a < 2 ? "ring.vth" : "ring.temp").limit;
      auto planted = measured;
      planted.back().error(a) = side * limit * (1 + 1e-6);
      const auto v = yaps::ro::judgeRecovery(planted);
      EXPECT_FALSE(v.pass) << a << " " << side;
      EXPECT_EQ(v.failures.size(), 1u) << a << " " << side;
      planted.back().error(a) = side * limit * (1 - 1e-6);
      EXPECT_TRUE(yaps::ro::judgeRecovery(planted).pass) << a << " " << side;
    }
  auto unconverged = measured;
  unconverged.front().solve.converged = false;
  EXPECT_FALSE(yaps::ro::judgeRecovery(unconverged).pass);
}

TEST(RingStudy, RecoversTheInjectedSetsAndTheBox) {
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
  yaps::test::expectPlantedAlone(gate("ring.cond"), {{"best triple", best.cond}}, 0);
  std::vector<yaps::ro::InjectedResult> results;
  // The specification's four and two across the box, one below 25 °C
  // (reports/ro.md holds all four of boxSets()).
  auto sets = yaps::ro::injectedSets();
  sets.push_back(yaps::ro::boxSets().at(0));
  sets.push_back(yaps::ro::boxSets().at(1));
  ASSERT_LT(sets[4](2), 0.0);
  for (const auto &set : sets) {
    yaps::ro::InjectedResult r = study.recover(set);
    std::fprintf(stderr,
                 "[RingStudy] %.0f s: set (%g, %g, %g) recovered (%.4f, %.4f, %.4f) error "
                 "(%+.4f, %+.4f, %+.4f) uncertainty (%.4f, %.4f, %.4f) iterations %zu "
                 "evaluations %d Jacobians %d stop %s\n",
                 elapsed(), set(0), set(1), set(2), r.recovered(0), r.recovered(1),
                 r.recovered(2), r.error(0), r.error(1), r.error(2), r.solve.uncertainty(0),
                 r.solve.uncertainty(1), r.solve.uncertainty(2), r.solve.history.size(),
                 r.solve.evaluations, r.solve.jacobians, yaps::inverseStopName(r.solve.stop));
    // A Method of Estimating Process Variation and Chip Temperature Using a Reconfigurable Ring Oscillator (section 5) needs at most five moves; damping may add halvings,
    // not iterations beyond eight.
    EXPECT_LE(r.solve.history.size(), 8u) << set.transpose();
    results.push_back(r);
  }
  const auto verdict = yaps::ro::judgeRecovery(results);
  for (const auto &f : verdict.failures)
    ADD_FAILURE() << f;
  plantedVerdicts(results);

  auto chips = study.chipStudy();
  ASSERT_EQ(chips.size(), 1u);
  for (const auto &c : chips) {
    std::fprintf(stderr, "[RingStudy] %.0f s: chip truth (%.2f, %.2f, %.2f)", elapsed(), c.truth(0),
                 c.truth(1), c.truth(2));
    for (size_t t = 0; t < c.tripleError.size(); ++t) {
      std::fprintf(stderr, " triple %zu error (%+.3f, %+.3f, %+.3f) it %d", t, c.tripleError[t](0),
                   c.tripleError[t](1), c.tripleError[t](2), c.tripleIterations[t]);
      EXPECT_TRUE(c.tripleConverged[t]) << t;
    }
    std::fprintf(stderr, "\n");
    for (const auto &e : c.errorByM)
      EXPECT_TRUE(e.allFinite());
  }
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

// The jitter limit, judged at the limit itself like the noise limit: the
// row of the ranking with the most jitter is ranked with the limit just above
// its jitter and left out with the limit at it (no refinement, so that the
// rule alone decides).
TEST(RingStudy, RanksOnlyRowsBelowTheJitterLimit) {
  yaps::ro::RingStudy study(reducedOptions());
  study.anchor();
  int worst = -1;
  for (int r : rankedRows(study)) {
    EXPECT_LT(study.noise()[static_cast<size_t>(r)].jitter, gate("ring.jitter").limit)
        << study.rows()[r].name;
    if (worst < 0 || study.noise()[static_cast<size_t>(r)].jitter >
                         study.noise()[static_cast<size_t>(worst)].jitter)
      worst = r;
  }
  ASSERT_GE(worst, 0);
  const double j = study.noise()[static_cast<size_t>(worst)].jitter;
  EXPECT_GT(j, 0.0);
  auto ranksWithLimit = [&](double limit) {
    yaps::ro::StudyOptions o = reducedOptions();
    o.jitterLimit = limit;
    o.maxRefinements = 0;
    yaps::ro::RingStudy s(o);
    s.anchor();
    return rankedRows(s).count(worst) > 0;
  };
  EXPECT_TRUE(ranksWithLimit(j * (1 + 1e-6))) << study.rows()[worst].name;
  EXPECT_FALSE(ranksWithLimit(j)) << study.rows()[worst].name;
}
