// SPDX-License-Identifier: Apache-2.0
// The transient step, on ngspice runs: the smallest-slew
// row of lpflow_clkinvkapwr_8 (10 ps input slew, output edges of 8-14 ps at
// the small loads) against a deck written here, apart from the planner, that
// runs every point at a fixed 0.25 ps step. Yaps's default controls (the step
// follows the fastest edge) stay within 2%; the old fixed 5 ps step, still
// reachable as --steps-per-edge 1, does not.
#include "util/Gates.hh"
#include "char/CharFlow.hh"

#include "OwnDeck.hh"

#include "PlantedCase.hh"
#include "TestEnv.hh"

#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <iostream>
#include <map>

using namespace yaps;

namespace {

const char *kCell = "lpflow_clkinvkapwr_8";

chr::FlowOptions flow() {
  chr::FlowOptions fo;
  fo.runner.jobs = 2;
  fo.runner.progress = false;
  fo.runner.cacheDir = test::cacheDir();
  return fo;
}

struct Row {
  std::vector<double> riseTransition, fallTransition, cellRise, cellFall; // ns
};

// Our own deck: A rises at 0.2 ns and falls half a window later, a ramp of
// slew / 0.6 (the header's 20-80% thresholds), Y's 20-80% times and the
// 50-50% delays by trig/targ, at a fixed 0.25 ps step. Y falls on A's rise.
Row quarterPicosecondRow(double slewNs, const std::vector<double> &loadsPf) {
  chr::CellNetlist net =
      chr::CellNetlist::load(spice::cellSpicePath(), chr::fullCellName(kCell));
  const double ramp = slewNs * 1e-9 / 0.6;
  const double cmax = loadsPf.back();
  std::string d = "* transient step reference\n" + spice::modelSection() + "\n" +
                  net.subcktText() +
                  "\n.temp 25\n.option method=gear\n"
                  "vp p 0 1.8\nvk k 0 1.8\nvg g 0 0\nvb b 0 1.8\nvn n 0 0\n"
                  "va a 0 0\nxc a k g n b p y " +
                  net.name() + "\ncy y 0 1f\n.control\nset numdgt=12\n";
  for (size_t j = 0; j < loadsPf.size(); ++j) {
    const double half = 1e-9 + 8e-9 * loadsPf[j] / cmax;
    char buf[1200];
    std::snprintf(buf, sizeof buf,
                  "alter cy = %.9g\n"
                  "alter @va[pwl] = [ 0 0 0.2e-9 0 %.9g 1.8 %.9g 1.8 %.9g 0 ]\n"
                  "tran 0.25e-12 %.9g 0 0.25e-12\n"
                  "meas tran ft%zu trig v(y) val=1.44 fall=1 targ v(y) val=0.36 fall=1\n"
                  "meas tran rt%zu trig v(y) val=0.36 rise=1 targ v(y) val=1.44 rise=1\n"
                  "meas tran cf%zu trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1\n"
                  "meas tran cr%zu trig v(a) val=0.9 fall=1 targ v(y) val=0.9 rise=1\n"
                  "print ft%zu rt%zu cf%zu cr%zu\ndestroy all\n",
                  loadsPf[j] * 1e-12, 0.2e-9 + ramp, 0.2e-9 + half,
                  0.2e-9 + half + ramp, 0.2e-9 + 2 * half, j, j, j, j, j, j, j, j);
    d += buf;
  }
  d += ".endc\n.end\n";
  spice::RunnerConfig rc;
  spice::NgspiceRunner runner(rc);
  auto v = test::printedValues(runner.simulate("clkinvkapwr_8 0.25 ps row", d));
  Row r;
  for (size_t j = 0; j < loadsPf.size(); ++j) {
    const std::string k = std::to_string(j);
    if (!v.count("ft" + k) || !v.count("rt" + k) || !v.count("cf" + k) ||
        !v.count("cr" + k))
      throw std::runtime_error("reference deck: load " + k + " not measured");
    r.fallTransition.push_back(v["ft" + k] * 1e9);
    r.riseTransition.push_back(v["rt" + k] * 1e9);
    r.cellFall.push_back(v["cf" + k] * 1e9);
    r.cellRise.push_back(v["cr" + k] * 1e9);
  }
  return r;
}

// The worst relative difference of row 0 of `table` from `ref`.
double worstRowError(const liberty::TimingArc &arc, const std::string &table,
                     const std::vector<double> &ref) {
  const auto &t = arc.tables.at(table).values;
  double worst = 0;
  for (size_t j = 0; j < ref.size(); ++j)
    worst = std::max(worst, std::fabs(t(0, static_cast<Eigen::Index>(j)) - ref[j]) /
                                std::fabs(ref[j]));
  return worst;
}

TEST(TransientStep, SmallestSlewRowWithinTwoPercentOfQuarterPicosecond) {
  YAPS_REQUIRE_KIT();
  chr::FlowResult r = chr::characterise({kCell}, flow());
  const liberty::TimingArc &arc = r.cells.at(0).cell.findPin("Y")->timings.at(0);
  const auto &slews = arc.tables.at("rise_transition").index1;
  const auto &loads = arc.tables.at("rise_transition").index2;
  Row ref = quarterPicosecondRow(slews.front(), loads);
  std::map<std::string, double> worst = {
      {"rise_transition", worstRowError(arc, "rise_transition", ref.riseTransition)},
      {"fall_transition", worstRowError(arc, "fall_transition", ref.fallTransition)},
      {"cell_rise", worstRowError(arc, "cell_rise", ref.cellRise)},
      {"cell_fall", worstRowError(arc, "cell_fall", ref.cellFall)}};
  std::vector<test::Item> tables;
  for (const auto &[table, e] : worst) {
    std::cout << table << " row 0: worst " << 100 * e << "% against 0.25 ps\n";
    tables.push_back({table, e});
  }
  EXPECT_TRUE(test::failingItems(gate("transient.quarter_ps"), tables).empty());
  // Check-level cases: one table's worst error just past 2% and just inside.
  test::expectPlantedAlone(gate("transient.quarter_ps"), tables, 0);

  // A fixed 5 ps step (one step per edge, capped at 5 ps) misses by more.
  chr::FlowOptions coarse = flow();
  coarse.charOptions.stepsPerEdge = 1;
  chr::FlowResult c = chr::characterise({kCell}, coarse);
  const liberty::TimingArc &carc = c.cells.at(0).cell.findPin("Y")->timings.at(0);
  double coarseWorst = std::max(worstRowError(carc, "rise_transition", ref.riseTransition),
                                worstRowError(carc, "fall_transition", ref.fallTransition));
  std::cout << "fixed 5 ps: transitions row 0 worst " << 100 * coarseWorst << "%\n";
  EXPECT_FALSE(gatePasses(gate("transient.quarter_ps"), coarseWorst));
}

} // namespace
