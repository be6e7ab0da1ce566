// SPDX-License-Identifier: Apache-2.0
// lpflow_inputisolatch_1's enable on ngspice runs: the
// SLEEP_B internal_power groups (toggles that do not move Q, per `when`) and
// min_pulse_width are written, and each agrees with a deck written here,
// apart from the planner: the closing and opening edges' supply energy with
// D = Q, and pulses just narrower and just wider than the written width.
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

const char *kCell = "lpflow_inputisolatch_1";

class LatchEnable : public ::testing::Test {
protected:
  static void SetUpTestSuite() {
    if (!std::getenv("PDK_ROOT"))
      return;
    chr::FlowOptions fo;
    fo.runner.jobs = 2;
    fo.runner.progress = false;
    fo.runner.cacheDir = test::cacheDir();
    result_ = new chr::FlowResult(chr::characterise({kCell}, fo));
  }
  static void TearDownTestSuite() {
    delete result_;
    result_ = nullptr;
  }
  void SetUp() override {
    ASSERT_NE(result_, nullptr) << "PDK_ROOT must point at the folder holding sky130A";
  }
  static const liberty::Cell &cell() { return result_->cells.at(0).cell; }

  // A deck of our own: the latch with D and SLEEP_B from the given sources,
  // VPWR and the nwell their own sources, Q loaded with 0.5 fF.
  static std::string deck(const std::string &d, const std::string &sleepB,
                          const std::string &control,
                          const std::string &nodesets = "") {
    chr::CellNetlist net =
        chr::CellNetlist::load(spice::cellSpicePath(), chr::fullCellName(kCell));
    return "* latch enable reference\n" + spice::modelSection() + "\n" +
           net.subcktText() +
           "\n.temp 25\n.option method=gear\n"
           "vp p 0 1.8\nvw w 0 1.8\nvg g 0 0\nvn n 0 0\n"
           "vd d 0 " + d + "\nve e 0 " + sleepB + "\n"
           "xc d e g n w p q " + net.name() + "\ncq q 0 0.5f\n" + nodesets +
           ".control\nset numdgt=12\n" + control + "\n.endc\n.end\n";
  }
  static std::map<std::string, double> simulate(const std::string &name,
                                                const std::string &text) {
    spice::RunnerConfig rc;
    return test::printedValues(spice::NgspiceRunner(rc).simulate(name, text));
  }

  static inline chr::FlowResult *result_ = nullptr;
};

const liberty::InternalPower *group(const liberty::Pin &pin, const std::string &when) {
  for (const auto &ip : pin.internalPowers)
    if (ip.when == when && ip.relatedPgPin == "VPWR")
      return &ip;
  return nullptr;
}

TEST_F(LatchEnable, SleepBEnergyPerStateAgainstOwnDeck) {
  const liberty::Pin *sb = cell().findPin("SLEEP_B");
  ASSERT_NE(sb, nullptr);
  for (const char *when : {"!D&!Q", "D&Q", "!D&Q|D&!Q"})
    ASSERT_NE(group(*sb, when), nullptr) << when;
  // D = Q = 1: SLEEP_B opens at 1 ns and closes at 4 ns, both edges with the
  // table's third slew. Each edge's energy is VPWR's and the nwell's charge
  // over 2.5 ns from its start, less the static current over that span.
  const liberty::InternalPower *held = group(*sb, "D&Q");
  const size_t k = 2;
  const double slew = held->risePower.index1.at(k);
  const double ramp = slew * 1e-9 / 0.6;
  char src[200];
  // The latch starts closed and settled with Q = 1: its DC operating point,
  // the loop's branch picked by .nodeset on Q and on the node that drives it
  // (a_476_47# in the kit's netlist). Started instead 0.7 ns after a closing
  // edge, the opening costs 10% less (0.00497 against 0.00553 pJ here): the
  // stack nodes of its clocked inverters have not drifted back yet
  // (docs/energy.md).
  std::snprintf(src, sizeof src, "pwl(0 0 1n 0 %.9g 1.8 4n 1.8 %.9g 0)",
                1e-9 + ramp, 4e-9 + ramp);
  std::string control =
      "tran 1p 7n 0 1p\n"
      "let isup = i(vp) + i(vw)\n"
      "meas tran qo integ isup from=0.98n to=3.48n\n"
      "meas tran qc integ isup from=3.98n to=6.48n\n"
      "meas tran io avg isup from=3.18n to=3.48n\n"
      "meas tran ic avg isup from=6.18n to=6.48n\n"
      "meas tran qmin min v(q) from=0.5n to=7n\n"
      "let e_open = -1.8 * (qo - io * 2.5e-9) * 1e12\n"
      "let e_close = -1.8 * (qc - ic * 2.5e-9) * 1e12\n"
      "print e_open e_close qmin";
  auto v = simulate("latch SLEEP_B energy D=Q=1",
                    deck("1.8", src, control,
                         ".nodeset v(q)=1.8 v(xc.a_476_47#)=0\n"));
  ASSERT_TRUE(v.count("e_open") && v.count("e_close"));
  EXPECT_GT(v["qmin"], 1.6) << "Q must hold 1 through both edges";
  const double rise = held->risePower.values(0, k), fall = held->fallPower.values(0, k);
  std::cout << "SLEEP_B D&Q at slew " << slew << " ns: rise_power " << rise
            << " pJ (own deck " << v["e_open"] << "), fall_power " << fall
            << " pJ (own deck " << v["e_close"] << ")\n";
  const std::vector<test::Item> edges{{"rise_power", rise, v["e_open"]},
                                      {"fall_power", fall, v["e_close"]}};
  EXPECT_TRUE(test::failingItems(gate("latch.sleepb_energy"), edges).empty());
  // Check-level cases: each edge just past and just inside, each side and
  // term (the floor on a copy whose reference is where the floor governs).
  for (size_t k = 0; k < edges.size(); ++k) {
    test::expectPlantedAlone(gate("latch.sleepb_energy"), edges, k);
    std::vector<test::Item> nearZero = edges;
    nearZero[k].reference = nearZero[k].value = test::floorGovernedReference(gate("latch.sleepb_energy"));
    test::expectPlantedAlone(gate("latch.sleepb_energy"), nearZero, k);
  }
}

TEST_F(LatchEnable, MinPulseWidthAgainstOwnPulses) {
  const liberty::Pin *sb = cell().findPin("SLEEP_B");
  ASSERT_NE(sb, nullptr);
  const liberty::TimingArc *mpw = nullptr;
  for (const auto &t : sb->timings)
    if (t.timingType == "min_pulse_width")
      mpw = &t;
  ASSERT_NE(mpw, nullptr) << "no min_pulse_width on SLEEP_B";
  EXPECT_EQ(mpw->relatedOutputPin, "Q");
  const liberty::Table &t = mpw->tables.at("rise_constraint");
  for (Eigen::Index i = 0; i < t.values.cols(); ++i) {
    const double slew = t.index1[static_cast<size_t>(i)];
    const double ramp = slew / 0.6, width = t.values(0, i);
    // Never narrower than the pulse's own edges.
    EXPECT_GE(width, ramp * (1 - 1e-9)) << "slew " << slew;
    // Closed on Q = old, D moved to new, one pulse of width w (50% to 50%),
    // then 8 ns: does Q end at the new D?
    auto ends = [&](double w, bool dRises) {
      const double r = ramp * 1e-9, tp = 3e-9;
      char d[200], e[400], c[400];
      std::snprintf(d, sizeof d, "pwl(0 %s 1.5n %s 1.55n %s)", dRises ? "0" : "1.8",
                    dRises ? "0" : "1.8", dRises ? "1.8" : "0");
      std::snprintf(e, sizeof e, "pwl(0 1.8 0.5n 1.8 %.9g 0 %.9g 0 %.9g 1.8 %.9g 1.8 %.9g 0)",
                    0.5e-9 + r, tp, tp + r, tp + w * 1e-9, tp + w * 1e-9 + r);
      const double tend = tp + w * 1e-9 + r + 8e-9;
      std::snprintf(c, sizeof c, "tran 1p %.9g 0 2p\nmeas tran qe avg v(q) from=%.9g to=%.9g\nprint qe",
                    tend, tend - 1e-9, tend);
      auto v = simulate("latch pulse", deck(d, e, c));
      if (!v.count("qe"))
        throw std::runtime_error("own pulse deck: no qe");
      return std::fabs(v["qe"] - (dRises ? 1.8 : 0.0)) < 0.18;
    };
    const bool limited = std::fabs(width - ramp) < 1e-6 * ramp;
    std::cout << "min_pulse_width at slew " << slew << " ns: " << width << " ns"
              << (limited ? " (the ramp itself)" : "") << "\n";
    EXPECT_TRUE(ends(width * 1.05, true) && ends(width * 1.05, false)) << "slew " << slew;
    if (!limited) {
      EXPECT_FALSE(ends(width * 0.95, true) && ends(width * 0.95, false))
          << "slew " << slew << ": a pulse 5% narrower still sets the latch";
    }
  }
}

} // namespace
