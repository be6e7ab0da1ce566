// SPDX-License-Identifier: Apache-2.0
// Leakage per state, on ngspice runs: Yaps's leakage
// decks (one DC operating point per state) against decks written here, apart
// from the planner: an operating point with every pin's current printed, and
// for a latch's hold states a 1 ms transient into the state.
#include "util/Gates.hh"
#include "util/Message.hh"
#include "char/CharFlow.hh"
#include "char/LeakagePlanner.hh"
#include "liberty/LibertyParser.hh"
#include "liberty/LibertyReader.hh"

#include "OwnDeck.hh"
#include "PlantedCase.hh"
#include "TestEnv.hh"

#include <gtest/gtest.h>

#include <cmath>
#include <functional>
#include <cstdlib>
#include <iostream>
#include <map>

using namespace yaps;

namespace {

struct Leakage {
  liberty::Cell reference;
  chr::CellNetlist netlist;
  std::vector<chr::LeakageBreakdown> states;
};

spice::RunnerConfig runnerConfig() {
  spice::RunnerConfig rc;
  rc.jobs = 2;
  rc.cacheDir = test::cacheDir();
  rc.progress = false;
  return rc;
}

// The plan and the decks' results of a cell's leakage states, before
// assembleLeakage judges them.
struct LeakageRun {
  liberty::Cell reference;
  chr::LeakagePlan plan;
  std::vector<spice::DeckResult> results;
};

LeakageRun leakageRunOf(const std::string &shortCell) {
  liberty::Group lib = liberty::parseLibertyFile(chr::shippedLibertyPath());
  LeakageRun out{liberty::readCell(lib, chr::fullCellName(shortCell)), {}, {}};
  const chr::CellNetlist net =
      chr::CellNetlist::load(spice::cellSpicePath(), chr::fullCellName(shortCell));
  std::vector<spice::DeckJob> jobs;
  out.plan = chr::planLeakage(chr::CharOptions(), out.reference, net, jobs);
  out.results = spice::NgspiceRunner(runnerConfig()).run(jobs);
  return out;
}

Leakage leakageOf(const std::string &shortCell, const chr::CharOptions &options) {
  liberty::Group lib = liberty::parseLibertyFile(chr::shippedLibertyPath());
  Leakage out{liberty::readCell(lib, chr::fullCellName(shortCell)),
              chr::CellNetlist::load(spice::cellSpicePath(),
                                     chr::fullCellName(shortCell)),
              {}};
  chr::CharOptions o = options;
  const Condition &c = o.condition;
  if (c.dVthnMv != 0 || c.dVthpMv != 0)
    chr::calibrateDelvto(o.delvto, chr::deviceSizes({out.netlist}), {c.tempC},
                         runnerConfig());
  std::vector<spice::DeckJob> jobs;
  chr::LeakagePlan plan = chr::planLeakage(o, out.reference, out.netlist, jobs);
  auto results = spice::NgspiceRunner(runnerConfig()).run(jobs);
  liberty::Cell cell;
  out.states = chr::assembleLeakage(plan, out.reference, options.vdd, results, cell);
  return out;
}

const chr::LeakageBreakdown &state(const Leakage &l, const std::string &when) {
  for (const auto &s : l.states)
    if (s.when == when)
      return s;
  throw std::runtime_error("no leakage state " + when);
}

// A deck of our own around the kit's cell: every rail its own source, the
// inputs at DC levels (or the given sources), `analysis` and `prints` in the
// control block.
std::string ownDeck(const Leakage &l, const std::map<std::string, std::string> &inputs,
                    const std::string &options, const std::string &analysis,
                    const std::string &prints) {
  std::string d = "* leakage reference deck\n" + spice::modelSection() + "\n" +
                  l.netlist.subcktText() + "\n.temp 25\n.option " + options + "\n";
  std::string pins;
  for (const auto &port : l.netlist.ports()) {
    std::string node = "n_" + port;
    pins += " " + node;
    if (port == "VPWR" || port == "KAPWR" || port == "VPB")
      d += "vr_" + port + " " + node + " 0 1.8\n";
    else if (port == "VGND" || port == "VNB")
      d += "vr_" + port + " " + node + " 0 0\n";
    else if (inputs.count(port))
      d += "vi_" + port + " " + node + " 0 " + inputs.at(port) + "\n";
  }
  d += "xc" + pins + " " + l.netlist.name() + "\n.control\nset numdgt=12\n" +
       analysis + "\n" + prints + "\n.endc\n.end\n";
  return d;
}


// lpflow_clkinvkapwr_8 with A high holds Y low: its 8 large pFET drains sit
// reverse-biased against the nwell, whose current is most of the state's
// leakage (0.0325 nW against KAPWR's 1e-4 nW). gmin ten times lower moves no
// state: it is far below what the states leak.
TEST(Leakage, ClkinvkapwrCountsTheNwellAndIgnoresGmin) {
  YAPS_REQUIRE_KIT();
  chr::CharOptions o;
  Leakage l = leakageOf("lpflow_clkinvkapwr_8", o);
  const auto &a = state(l, "A");
  EXPECT_GT(a.vpb, 0.9 * a.total);
  EXPECT_GT(a.total, 100 * a.kapwr);
  // Our own deck: the same state, every source's current, gmin 1e-20.
  spice::NgspiceRunner runner(runnerConfig());
  auto v = test::printedValues(runner.simulate(
      "clkinvkapwr_8 leakage reference",
      ownDeck(l, {{"A", "1.8"}}, "gmin=1e-20", "op",
              "let p_nw = -1.8 * i(vr_vpb) * 1e9\n"
              "let p_all = -1.8 * (i(vr_vpwr) + i(vr_kapwr) + i(vr_vpb)) * 1e9\n"
              "print p_nw p_all")));
  ASSERT_TRUE(v.count("p_all")) << "reference deck printed no power";
  std::cout << "clkinvkapwr_8 A: Yaps " << a.total << " nW (nwell " << a.vpb
            << ", KAPWR " << a.kapwr << "), reference deck " << v["p_all"]
            << " nW (nwell " << v["p_nw"] << ")\n";
  const std::vector<test::Item> own{{"total", a.total, v["p_all"]}, {"nwell", a.vpb, v["p_nw"]}};
  EXPECT_TRUE(test::failingItems(gate("leakage.own_deck"), own).empty());
  // Check-level cases: each item just past and just inside, each side.
  for (size_t k = 0; k < own.size(); ++k)
    test::expectPlantedAlone(gate("leakage.own_deck"), own, k);

  chr::CharOptions tenfold = o;
  tenfold.gmin = o.gmin / 10;
  Leakage lower = leakageOf("lpflow_clkinvkapwr_8", tenfold);
  ASSERT_EQ(lower.states.size(), l.states.size());
  std::vector<test::Item> states;
  for (size_t k = 0; k < l.states.size(); ++k) {
    std::cout << l.states[k].when << ": gmin " << o.gmin << " " << l.states[k].total
              << " nW, gmin " << tenfold.gmin << " " << lower.states[k].total << " nW\n";
    states.push_back({l.states[k].when, lower.states[k].total, l.states[k].total});
  }
  EXPECT_TRUE(test::failingItems(gate("leakage.gmin"), states).empty());
  // Check-level cases: the last state just past and just inside, each side.
  test::expectPlantedAlone(gate("leakage.gmin"), states, states.size() - 1);
}

// The latch's hold states (SLEEP_B low) read at their operating point equal
// what a transient into the state reaches after 1 ms: the inner nodes that
// pA currents charge have settled by then.
TEST(Leakage, LatchHoldStatesEqualTheirSettledTransient) {
  YAPS_REQUIRE_KIT();
  chr::CharOptions o;
  Leakage l = leakageOf("lpflow_inputisolatch_1", o);
  spice::NgspiceRunner runner(runnerConfig());
  int hold = 0;
  std::vector<test::Item> states;
  for (const auto &s : l.states) {
    // "D&!SLEEP_B&!Q": D, then the stored Q.
    if (s.when.find("!SLEEP_B") == std::string::npos)
      continue;
    ++hold;
    const bool d = s.when.rfind("!D", 0) != 0;
    const bool q = s.when.find("!Q") == std::string::npos;
    // Open on D = q, close at 1 ns, move D to the state's value at 2 ns.
    const std::string qv = q ? "1.8" : "0", dv = d ? "1.8" : "0";
    auto v = test::printedValues(runner.simulate(
        "latch hold state " + s.when,
        ownDeck(l,
                {{"SLEEP_B", "pwl(0 1.8 1n 1.8 1.1n 0)"},
                 {"D", "pwl(0 " + qv + " 2n " + qv + " 2.1n " + dv + ")"}},
                "method=gear gmin=1e-20", "tran 10p 1m 0 1u",
                "let p_end = -1.8 * (i(vr_vpwr)[length(time) - 1] + "
                "i(vr_vpb)[length(time) - 1]) * 1e9\n"
                "let q_end = v(n_q)[length(time) - 1]\nprint p_end q_end")));
    ASSERT_TRUE(v.count("p_end")) << s.when;
    std::cout << s.when << ": operating point " << s.total << " nW, 1 ms transient "
              << v["p_end"] << " nW, Q " << v["q_end"] << " V\n";
    EXPECT_NEAR(v["q_end"], q ? 1.8 : 0.0, 0.1) << s.when;
    states.push_back({s.when, s.total, v["p_end"]});
  }
  EXPECT_EQ(hold, 4);
  EXPECT_TRUE(test::failingItems(gate("leakage.latch_transient"), states).empty());
  // Check-level cases: one hold state just past and just inside, each side.
  ASSERT_FALSE(states.empty());
  test::expectPlantedAlone(gate("leakage.latch_transient"), states, 1 % states.size());
}

// A closed latch is bistable: every state must come out storing its own Q
// (assembleLeakage checks Q against the state, CHR-0023) also where the
// floating stack nodes make Newton slow. At (+50 mV, +50 mV, -40 C) the plain
// Newton needs more than ngspice's default 100 iterations, and the gmin
// stepping it falls back to ignores the nodesets and stored the other value.
TEST(Leakage, LatchStoresEveryStateAtTheColdHighThresholdCorner) {
  YAPS_REQUIRE_KIT();
  chr::CharOptions o;
  o.condition = Condition{50, 50, -40};
  Leakage l = leakageOf("lpflow_inputisolatch_1", o);
  ASSERT_EQ(l.states.size(), 6u);
  for (const auto &s : l.states) {
    std::cout << s.when << ": " << s.total << " nW\n";
    EXPECT_GT(s.total, 0.0) << s.when;
  }
}

} // namespace

// The runs' sanity checks at their own limits, where assembleLeakage judges
// each state of a cell (lpflow_isobufsrc_4, four states): one state's held
// output moved just past 10% of VDD off its level (each side where the level
// allows), or its pin currents' sum just past 1e-3 of the largest (each
// side, relative and floor terms), while the other states stay as measured:
// the check stops the run naming that state's deck; just inside, it passes.
TEST(Leakage, OneStateJustPastItsSanityCheckStopsTheRunNamingIt) {
  YAPS_REQUIRE_KIT();
  const LeakageRun run = leakageRunOf("lpflow_isobufsrc_4");
  ASSERT_EQ(run.plan.states.size(), 4u);
  liberty::Cell cell;
  ASSERT_NO_THROW(chr::assembleLeakage(run.plan, run.reference, 1.8, run.results, cell));
  const chr::LeakageState &st = run.plan.states.at(2);
  auto judged = [&](const std::function<void(spice::PointMeasures &)> &plant) -> std::string {
    std::vector<spice::DeckResult> results = run.results;
    plant(results.at(st.job).points.at(st.point));
    liberty::Cell c;
    try {
      chr::assembleLeakage(run.plan, run.reference, 1.8, results, c);
    } catch (const InternalError &e) {
      return e.what();
    }
    return "";
  };
  const std::string where = "state " + st.when;
  // Held output: |vout - level| / VDD against 0.1, from the measured level
  // towards the other rail (the only side a rail-held output can move).
  const double vout = run.results.at(st.job).points.at(st.point).at("vout");
  const double level = vout > 0.9 ? 1.8 : 0.0, toward = level > 0 ? -1.0 : 1.0;
  for (const auto &p : test::plantsFor(gate("run.held_output"))) {
    const std::string e = judged([&](spice::PointMeasures &m) {
      m["vout"] = level + toward * p.value * 1.8;
    });
    EXPECT_EQ(e.empty(), p.passes) << "held output " << p.label << ": " << e;
    if (!p.passes)
      EXPECT_NE(e.find(where), std::string::npos) << e;
  }
  // Current balance: the sum of the six pin currents, planted through the
  // input's current; the floor term on a copy scaled down to 1e-17 A.
  for (double scale : {1.0, 1e-5}) {
    const spice::PointMeasures &m0 = run.results.at(st.job).points.at(st.point);
    double largest = 0;
    for (const char *k : {"i_vpwr", "i_kapwr", "i_vpb", "i_vnb", "i_vgnd", "i_in"})
      largest = std::max(largest, std::fabs(scale * m0.at(k)));
    for (const auto &p : test::plantsFor(gate("run.current_balance"), largest)) {
      const std::string e = judged([&](spice::PointMeasures &m) {
        double total = 0;
        for (const char *k : {"i_vpwr", "i_kapwr", "i_vpb", "i_vnb", "i_vgnd", "i_in"}) {
          m[k] *= scale;
          total += m[k];
        }
        m["i_in"] += (p.value - largest) - total;
      });
      EXPECT_EQ(e.empty(), p.passes) << "balance x" << scale << " " << p.label << ": " << e;
      if (!p.passes)
        EXPECT_NE(e.find(where), std::string::npos) << e;
    }
  }
}
