// SPDX-License-Identifier: Apache-2.0
// `yaps verify` (src/verify/): the independent reference passes our models
// at nominal (the committed samples) and at a shifted condition (written
// afresh here), and every mutation of a model fails through a value outside
// its bound on the mutated entry, not through a simulator error: verifyModel
// returns, and the failing entries are the mutated ones. The mutations run
// on the same testbenches as the clean model, so the deck cache serves them.
#include "char/CharFlow.hh"
#include "verify/Reference.hh"

#include "PlantedCase.hh"
#include "TestEnv.hh"

#include <gtest/gtest.h>

#include <algorithm>
#include <functional>
#include <cmath>
#include <iostream>
#include <set>
#include <thread>

using namespace yaps;

namespace {

const std::string kSrc = YAPS_SOURCE_DIR;
const std::string kTag = "__n+0mV_p+0mV_25C.lib";

verify::VerifyOptions options() {
  verify::VerifyOptions o;
  o.runner.cacheDir = test::cacheDir();
  o.runner.progress = false;
  return o;
}

std::string sample(const std::string &cell) { return kSrc + "/samples/" + cell + kTag; }

verify::VerifyResult run(const verify::VerifyModel &m) {
  verify::VerifyResult r = verify::verifyModel(m, options());
  std::cout << verify::formatVerify({r}, false);
  return r;
}

// The failing entries, as "type|where".
std::vector<std::string> failures(const verify::VerifyResult &r) {
  std::vector<std::string> out;
  for (const auto &e : r.entries)
    if (!e.pass)
      out.push_back(e.type + "|" + e.where);
  return out;
}

// Every failing entry is of one of `types` and names `where`; at least one fails.
void expectOnlyFailures(const verify::VerifyResult &r, const std::set<std::string> &types,
                        const std::string &where) {
  EXPECT_FALSE(r.pass());
  size_t n = 0;
  for (const auto &e : r.entries) {
    if (e.pass)
      continue;
    ++n;
    EXPECT_TRUE(types.count(e.type)) << "unexpected failure: " << e.type << " " << e.where;
    EXPECT_NE(e.where.find(where), std::string::npos) << e.type << " " << e.where;
    EXPECT_GT(e.error, verify::boundLimit(verify::boundOf(e.kind))) << e.where;
  }
  EXPECT_GT(n, 0u);
}

liberty::Pin &pin(verify::VerifyModel &m, const std::string &name) {
  liberty::Pin *p = m.cells.at(0).findPin(name);
  if (!p)
    throw std::runtime_error("no pin " + name);
  return *p;
}

liberty::TimingArc &arc(verify::VerifyModel &m, const std::string &out,
                        const std::string &related, const std::string &type = "") {
  for (auto &t : pin(m, out).timings)
    if (t.relatedPin == related && (type.empty() || t.timingType == type))
      return t;
  throw std::runtime_error("no arc " + related + "->" + out);
}

class Verify : public ::testing::Test {
protected:
  void SetUp() override { YAPS_REQUIRE_KIT(); }
};

// The committed samples of the three CI cells pass, and every entry type the
// issue names is played back on them.
TEST_F(Verify, SamplesPassAtNominal) {
  std::set<std::string> types;
  for (const char *cell :
       {"lpflow_isobufsrckapwr_16", "lpflow_isobufsrc_4", "lpflow_inputisolatch_1"}) {
    verify::VerifyResult r = run(verify::readVerifyModel(sample(cell)));
    EXPECT_TRUE(r.pass()) << cell;
    for (const auto &f : failures(r))
      ADD_FAILURE() << cell << " " << f;
    for (const auto &e : r.entries)
      types.insert(e.type);
    // Per supply: a cell with both supplies compares both.
    if (std::string(cell) == "lpflow_isobufsrckapwr_16") {
      EXPECT_FALSE(r.find("rise_power", " VPWR = ").empty());
      EXPECT_FALSE(r.find("rise_power", " KAPWR = ").empty());
    }
  }
  for (const char *t :
       {"cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power",
        "fall_power", "hidden rise_power", "hidden fall_power",
        "hidden rise_power (switching)", "hidden fall_power (switching)", "leakage_power",
        "cell_leakage_power", "capacitance", "rise_capacitance", "fall_capacitance",
        "rise_constraint", "fall_constraint", "min_pulse_width", "timing_sense",
        "timing_type", "max_capacitance", "max_transition", "function", "latch"})
    EXPECT_TRUE(types.count(t)) << "entry type not played back: " << t;
}

// The three cells characterised afresh at a shifted condition pass too.
TEST_F(Verify, ShiftedConditionPasses) {
  yaps::ScopedTempDir dir("yaps-verify-shifted");
  chr::FlowOptions fo;
  fo.runner.cacheDir = test::cacheDir();
  fo.runner.progress = false;
  fo.charOptions.condition = Condition{25, -15, 70};
  const std::vector<std::string> cells{"lpflow_isobufsrckapwr_16", "lpflow_isobufsrc_4",
                                       "lpflow_inputisolatch_1"};
  chr::FlowResult fr = chr::characterise(cells, fo);
  for (const auto &c : fr.cells) {
    const std::string path = dir.path() + "/" + chr::libertyFileName(c.shortName,
                                                                     fo.charOptions.condition);
    chr::writeCellLibrary(path, fr.header, c.cell, c.shortName, fo.charOptions.condition,
                          fo.charOptions.delvto.definition(), "characterised");
    verify::VerifyModel m = verify::readVerifyModel(path);
    EXPECT_DOUBLE_EQ(m.condition.dVthnMv, 25);
    EXPECT_DOUBLE_EQ(m.condition.tempC, 70);
    verify::VerifyResult r = run(m);
    EXPECT_TRUE(r.pass()) << c.shortName;
    for (const auto &f : failures(r))
      ADD_FAILURE() << c.shortName << " " << f;
  }
}

// --- mutations of a clean model ------------------------------------------------

TEST_F(Verify, TableTimesTwoIsCaught) {
  auto m = verify::readVerifyModel(sample("lpflow_isobufsrc_4"));
  arc(m, "X", "A").tables.at("cell_fall").values *= 2;
  expectOnlyFailures(run(m), {"cell_fall"}, "A->X");
}

TEST_F(Verify, CellRiseAndFallSwappedIsCaught) {
  auto m = verify::readVerifyModel(sample("lpflow_isobufsrc_4"));
  auto &t = arc(m, "X", "A");
  // Where they differ by more than the timing bound.
  const auto &r = t.tables.at("cell_rise").values, &f = t.tables.at("cell_fall").values;
  EXPECT_GT(((r - f).cwiseAbs().array() / f.array()).maxCoeff(), 0.05);
  std::swap(t.tables.at("cell_rise"), t.tables.at("cell_fall"));
  expectOnlyFailures(run(m), {"cell_rise", "cell_fall"}, "A->X");
}

TEST_F(Verify, RiseAndFallPowerSwappedIsCaught) {
  auto m = verify::readVerifyModel(sample("lpflow_isobufsrc_4"));
  for (auto &ip : pin(m, "X").internalPowers)
    if (ip.relatedPin == "A")
      std::swap(ip.risePower, ip.fallPower);
  expectOnlyFailures(run(m), {"rise_power", "fall_power"}, "A->X");
}

TEST_F(Verify, TimingSenseFlippedIsCaught) {
  auto m = verify::readVerifyModel(sample("lpflow_isobufsrc_4"));
  auto &t = arc(m, "X", "SLEEP");
  ASSERT_EQ(t.timingSense, "negative_unate");
  t.timingSense = "positive_unate";
  verify::VerifyResult r = run(m);
  expectOnlyFailures(r, {"timing_sense"}, "SLEEP->X");
  EXPECT_EQ(r.find("timing_sense", "SLEEP->X").at(0)->reference, -1);
}

TEST_F(Verify, VpwrAndKapwrGroupsSwappedIsCaught) {
  auto m = verify::readVerifyModel(sample("lpflow_isobufsrckapwr_16"));
  for (auto &p : m.cells[0].pins)
    for (auto &ip : p.internalPowers)
      ip.relatedPgPin = ip.relatedPgPin == "VPWR" ? "KAPWR" : "VPWR";
  expectOnlyFailures(run(m),
                     {"rise_power", "fall_power", "hidden rise_power", "hidden fall_power",
                      "hidden rise_power (switching)", "hidden fall_power (switching)"},
                     "");
}

TEST_F(Verify, CapacitanceTimes1000IsCaught) {
  auto m = verify::readVerifyModel(sample("lpflow_isobufsrc_4"));
  *pin(m, "A").capacitance *= 1000;
  verify::VerifyResult r = run(m);
  expectOnlyFailures(r, {"capacitance"}, "A");
  EXPECT_NEAR(r.find("capacitance", "A").at(0)->error, 999, 1);
}

TEST_F(Verify, MaxCapacitanceAtTheSmallestLoadIsCaught) {
  auto m = verify::readVerifyModel(sample("lpflow_isobufsrc_4"));
  pin(m, "X").maxCapacitance = arc(m, "X", "A").tables.at("cell_rise").index2.front();
  // The worst transition there is far below the limit; max_transition (the
  // transition at max_capacitance) fails with it.
  expectOnlyFailures(run(m), {"max_capacitance", "max_transition"}, "X");
}

TEST_F(Verify, SetupAndHoldSwappedIsCaught) {
  auto m = verify::readVerifyModel(sample("lpflow_inputisolatch_1"));
  std::swap(arc(m, "D", "SLEEP_B", "setup_falling").tables,
            arc(m, "D", "SLEEP_B", "hold_falling").tables);
  expectOnlyFailures(run(m), {"rise_constraint", "fall_constraint"}, "D ");
}

TEST_F(Verify, LeakageValueMovedToAnotherStateIsCaught) {
  auto m = verify::readVerifyModel(sample("lpflow_isobufsrc_4"));
  auto &lp = m.cells[0].leakagePowers;
  ASSERT_GE(lp.size(), 2u);
  // The two states farthest apart trade values.
  size_t lo = 0, hi = 0;
  for (size_t i = 0; i < lp.size(); ++i) {
    if (lp[i].value < lp[lo].value) lo = i;
    if (lp[i].value > lp[hi].value) hi = i;
  }
  EXPECT_GT(lp[hi].value / lp[lo].value, 1.15);
  std::swap(lp[lo].value, lp[hi].value);
  expectOnlyFailures(run(m), {"leakage_power"}, "when ");
}

// --- the mission's CI faults, through the same path -------------------------------

TEST_F(Verify, RiseFallSwappedFixtureIsCaught) {
  auto r = run(verify::readVerifyModel(kSrc + "/tests/cases/faults/inputiso1n_1_rise_fall_swapped.lib"));
  expectOnlyFailures(r, {"cell_rise", "cell_fall"}, "A->X");
}

TEST_F(Verify, UnitOffBy1000FixtureIsCaught) {
  auto r = run(verify::readVerifyModel(kSrc + "/tests/cases/faults/isobufsrc_4_cap_in_fF.lib"));
  expectOnlyFailures(r, {"capacitance"}, "A");
}

TEST_F(Verify, WrongTimingSenseFixtureIsCaught) {
  auto r = run(verify::readVerifyModel(kSrc + "/tests/cases/faults/isobufsrc_4_wrong_sense.lib"));
  expectOnlyFailures(r, {"timing_sense"}, "SLEEP->X");
}

TEST_F(Verify, KapwrEnergyBookedToVpwrFixtureIsCaught) {
  auto r = run(verify::readVerifyModel(kSrc + "/tests/cases/faults/clkbufkapwr_2_energy_on_vpwr.lib"));
  expectOnlyFailures(r, {"rise_power", "fall_power"}, "A->X");
  // The model books the edge's energy to VPWR, which feeds no device, and
  // nothing to KAPWR, which gives it.
  EXPECT_FALSE(r.find("rise_power", " KAPWR (no group)").empty());
  for (const auto *e : r.find("rise_power", " VPWR = "))
    EXPECT_LT(std::fabs(e->reference), 1e-4) << e->where;
}

// A transistor netlist fault: the model is written from the netlist with the
// output pull-down twice as long; the reference runs the kit's netlist.
TEST_F(Verify, DoubledPullDownLengthOfIsobufsrc4IsCaught) {
  yaps::ScopedTempDir dir("yaps-verify-pulldown");
  chr::FlowOptions fo;
  fo.runner.cacheDir = test::cacheDir();
  fo.runner.progress = false;
  fo.netlists["lpflow_isobufsrc_4"] = kSrc + "/tests/cases/faults/isobufsrc_4_pulldown_2L.spice";
  chr::FlowResult fr = chr::characterise({"lpflow_isobufsrc_4"}, fo);
  const std::string path = dir.path() + "/faulty.lib";
  chr::writeCellLibrary(path, fr.header, fr.cells[0].cell, "lpflow_isobufsrc_4",
                        fo.charOptions.condition, fo.charOptions.delvto.definition(),
                        "characterised");
  verify::VerifyResult r = run(verify::readVerifyModel(path));
  EXPECT_FALSE(r.pass());
  // The output's falling edge is the pull-down's.
  bool fallCaught = false;
  for (const auto *e : r.find("cell_fall", "->X"))
    fallCaught = fallCaught || !e->pass;
  EXPECT_TRUE(fallCaught);
}

// The other way round: the clean model against a reference that runs a
// netlist with the output pull-up twice as long (--netlist CELL=FILE).
TEST_F(Verify, DoubledPullUpLengthInTheReferenceNetlistIsCaught) {
  verify::VerifyOptions o = options();
  o.netlists["lpflow_inputiso1n_1"] = kSrc + "/tests/cases/faults/inputiso1n_1_pullup_2L.spice";
  verify::VerifyResult r = verify::verifyFile(sample("lpflow_inputiso1n_1"), o);
  std::cout << verify::formatVerify({r}, false);
  EXPECT_FALSE(r.pass());
  bool riseCaught = false;
  for (const auto *e : r.find("cell_rise", "A->X"))
    riseCaught = riseCaught || !e->pass;
  EXPECT_TRUE(riseCaught);
}

} // namespace

// Check-level cases on the entries of real runs: per entry group (timing,
// arc power per related_pg_pin, hidden power, capacitance, leakage,
// constraint, min_pulse_width, max_capacitance, sense, level) one entry is
// moved just past its bound and just inside, on each side and for each term
// (relative and floor), every entry is judged again as verify judges, and
// the verdict fails naming that entry alone, or passes. A gate's floor is
// planted on a real entry with its reference set where the floor governs.
TEST_F(Verify, OneEntryJustPastItsBoundFailsAloneEachGroupSideAndTerm) {
  std::vector<verify::VerifiedEntry> all;
  for (const char *cell : {"lpflow_inputisolatch_1", "lpflow_isobufsrckapwr_16"}) {
    verify::VerifyResult r = verify::verifyModel(verify::readVerifyModel(sample(cell)), options());
    ASSERT_TRUE(r.pass()) << cell;
    all.insert(all.end(), r.entries.begin(), r.entries.end());
  }
  struct Group {
    const char *name;
    verify::EntryKind kind;
    std::function<bool(const verify::VerifiedEntry &)> is;
  };
  auto hidden = [](const verify::VerifiedEntry &e) { return e.type.rfind("hidden", 0) == 0; };
  const std::vector<Group> groups{
      {"timing", verify::EntryKind::Timing, [](const auto &) { return true; }},
      {"arc power VPWR", verify::EntryKind::Power,
       [&](const auto &e) { return !hidden(e) && e.where.find(" VPWR = ") != std::string::npos; }},
      {"arc power KAPWR", verify::EntryKind::Power,
       [&](const auto &e) { return !hidden(e) && e.where.find(" KAPWR = ") != std::string::npos; }},
      {"hidden power", verify::EntryKind::Power, hidden},
      {"capacitance", verify::EntryKind::Capacitance, [](const auto &) { return true; }},
      {"leakage", verify::EntryKind::Leakage, [](const auto &) { return true; }},
      {"constraint", verify::EntryKind::Constraint, [](const auto &) { return true; }},
      {"min_pulse_width", verify::EntryKind::PulseWidth, [](const auto &) { return true; }},
      {"max_capacitance", verify::EntryKind::MaxCap, [](const auto &) { return true; }},
      {"sense", verify::EntryKind::Sense, [](const auto &) { return true; }},
      {"level", verify::EntryKind::Level, [](const auto &) { return true; }},
  };
  // Every entry judged again with entry i at (model, reference).
  auto verdict = [&](size_t i, double model, double reference) {
    verify::VerifyResult v;
    v.entries = all;
    v.entries[i].model = model;
    v.entries[i].reference = reference;
    for (auto &e : v.entries)
      verify::judgeEntry(e);
    return v;
  };
  auto check = [&](const std::string &what, size_t i, double reference) {
    for (const auto &p : test::plantsFor(verify::boundOf(all[i].kind), reference)) {
      const verify::VerifyResult v = verdict(i, p.value, reference);
      EXPECT_EQ(v.pass(), p.passes) << what << ": " << p.label << " on " << all[i].where;
      size_t failing = 0;
      for (size_t k = 0; k < v.entries.size(); ++k)
        if (!v.entries[k].pass) {
          ++failing;
          EXPECT_EQ(k, i) << what << ": " << p.label << ": " << v.entries[k].where << " fails too";
        }
      EXPECT_EQ(failing, p.passes ? 0u : 1u) << what << ": " << p.label;
    }
  };
  for (const auto &g : groups) {
    const Gate &gate = verify::boundOf(g.kind);
    long relative = -1, any = -1;
    for (size_t i = 0; i < all.size(); ++i) {
      if (all[i].kind != g.kind || !g.is(all[i]))
        continue;
      any = any < 0 ? static_cast<long>(i) : any;
      const double ref = all[i].reference;
      if (relative < 0 && (gate.form != GateForm::Relative ||
                           (ref != 0 && std::fabs(ref) * gate.limit >= gate.floor)))
        relative = static_cast<long>(i);
    }
    ASSERT_GE(any, 0) << "no entry of group " << g.name;
    ASSERT_GE(relative, 0) << "no entry of group " << g.name << " where the relative term governs";
    check(g.name, static_cast<size_t>(relative), all[static_cast<size_t>(relative)].reference);
    if (gate.form == GateForm::Relative && gate.floor > 0)
      check(std::string(g.name) + " (floor)", static_cast<size_t>(any),
            test::floorGovernedReference(gate));
  }
}
