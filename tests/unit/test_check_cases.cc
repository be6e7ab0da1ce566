// SPDX-License-Identifier: Apache-2.0
// Every gate of the registry is proven where its verdict is given: a test
// plants one item just past the gate and one just inside, on each side and
// term, at the check that judges many items (a verify entry among a cell's,
// a set among the ring study's, a cell among compare's), and the verdict
// fails naming that item alone, or passes. This suite holds the list of
// those tests per gate; a gate without one stands, by name, in UNMET.md's row
// "check-level cases not yet built". A gate in neither list, or in both,
// fails here, as does a listed test that the sources do not define.
#include "util/Gates.hh"

#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>
#include <map>
#include <regex>
#include <set>
#include <sstream>
#include <string>
#include <vector>

namespace {

// gate -> the tests (Suite.Name) that plant it at its check.
const std::map<std::string, std::vector<std::string>> kCheckCases{
    {"shipped.timing_median", {"CompareCheck.OneCellJustPastEachMedianFailsAlone"}},
    {"shipped.power_median", {"CompareCheck.OneCellJustPastEachMedianFailsAlone"}},
    {"extracted.timing_median",
     {"CompareCheck.OneCellJustPastEachMedianFailsAlone",
      "LayoutChain.TenPercentGateFailsOneCellJustPastAndPassesJustInside"}},
    {"bench.limit_share", {"GatesCli.EachBenchVerdictAtItsLimit"}},
    {"bench.naive_ratio", {"GatesCli.EachBenchVerdictAtItsLimit"}},
    {"bench.efficiency", {"GatesCli.EachBenchVerdictAtItsLimit"}},
    {"bench.predict_ratio", {"GatesCli.EachBenchVerdictAtItsLimit"}},
    {"bench.base_set_cost", {"GatesCli.EachBenchVerdictAtItsLimit"}},
    {"bench.break_even", {"GatesCli.EachBenchVerdictAtItsLimit"}},
    {"heldout.constraint", {"HeldOutVerdict.OneEntryJustPastTheBoundFailsEachSideAndTerm"}},
    {"heldout.timing", {"HeldOutVerdict.OneEntryJustPastTheBoundFailsEachSideAndTerm"}},
    {"heldout.power", {"HeldOutVerdict.OneEntryJustPastTheBoundFailsEachSideAndTerm"}},
    {"heldout.capacitance", {"HeldOutVerdict.OneEntryJustPastTheBoundFailsEachSideAndTerm"}},
    {"heldout.leakage", {"HeldOutVerdict.OneEntryJustPastTheBoundFailsEachSideAndTerm"}},
    {"leakage.own_deck", {"Leakage.ClkinvkapwrCountsTheNwellAndIgnoresGmin"}},
    {"leakage.gmin", {"Leakage.ClkinvkapwrCountsTheNwellAndIgnoresGmin"}},
    {"leakage.latch_transient", {"Leakage.LatchHoldStatesEqualTheirSettledTransient"}},
    {"latch.sleepb_energy", {"LatchEnable.SleepBEnergyPerStateAgainstOwnDeck"}},
    {"transient.quarter_ps", {"TransientStep.SmallestSlewRowWithinTwoPercentOfQuarterPicosecond"}},
    {"sample.kapwr_largest_load", {"SampleChar.KapwrEnergyConventionOnClkbufkapwr2"}},
    {"run.current_balance", {"Leakage.OneStateJustPastItsSanityCheckStopsTheRunNamingIt"}},
    {"vth.cc_shift", {"VthCheck.ConstantCurrentShiftMeetsTheRequestWithinOneMillivolt"}},
    {"path.delay", {"StaProof.ChainDelayAgreesWithNgspice"}},
    {"path.report_power", {"StaProof.ReportPowerAgreesWithNgspiceOnMappedDesign"}},
    {"ring.cond", {"RingStudy.RecoversTheInjectedSetsAndTheBox"}},
    {"ring.vth", {"RingStudy.RecoversTheInjectedSetsAndTheBox"}},
    {"ring.temp", {"RingStudy.RecoversTheInjectedSetsAndTheBox"}},
    {"ring.noise", {"RingStudy.EveryPathRanksOnlyRowsBelowTheirMeasuredNoiseLimit"}},
    {"ring.jitter", {"RingStudy.RanksOnlyRowsBelowTheJitterLimit"}},
    {"verify.timing", {"Verify.OneEntryJustPastItsBoundFailsAloneEachGroupSideAndTerm"}},
    {"verify.power", {"Verify.OneEntryJustPastItsBoundFailsAloneEachGroupSideAndTerm"}},
    {"verify.capacitance", {"Verify.OneEntryJustPastItsBoundFailsAloneEachGroupSideAndTerm"}},
    {"verify.leakage", {"Verify.OneEntryJustPastItsBoundFailsAloneEachGroupSideAndTerm"}},
    {"verify.constraint", {"Verify.OneEntryJustPastItsBoundFailsAloneEachGroupSideAndTerm"}},
    {"verify.min_pulse_width", {"Verify.OneEntryJustPastItsBoundFailsAloneEachGroupSideAndTerm"}},
    {"verify.max_capacitance", {"Verify.OneEntryJustPastItsBoundFailsAloneEachGroupSideAndTerm"}},
    {"verify.sense", {"Verify.OneEntryJustPastItsBoundFailsAloneEachGroupSideAndTerm"}},
    {"verify.level", {"Verify.OneEntryJustPastItsBoundFailsAloneEachGroupSideAndTerm"}},
};

std::string readFile(const std::filesystem::path &p) {
  std::ifstream in(p);
  std::stringstream s;
  s << in.rdbuf();
  return s.str();
}

// Every TEST/TEST_F name in the test sources, as Suite.Name.
std::set<std::string> definedTests() {
  std::set<std::string> out;
  static const std::regex test(R"(TEST(?:_F)?\(\s*(\w+)\s*,\s*(\w+)\s*\))");
  for (const auto &f : std::filesystem::recursive_directory_iterator(
           std::filesystem::path(YAPS_SOURCE_DIR) / "tests")) {
    if (f.path().extension() != ".cc")
      continue;
    const std::string text = readFile(f.path());
    for (std::sregex_iterator it(text.begin(), text.end(), test), end; it != end; ++it)
      out.insert((*it)[1].str() + "." + (*it)[2].str());
  }
  return out;
}

// The gates named (in backticks) on UNMET.md's row of gates without a
// check-level case.
std::set<std::string> unmetGates() {
  std::set<std::string> out;
  std::istringstream in(readFile(std::filesystem::path(YAPS_SOURCE_DIR) / "UNMET.md"));
  static const std::regex name(R"(`([a-z_]+\.[a-z_0-9]+)`)");
  for (std::string line; std::getline(in, line);)
    if (line.find("check-level cases not yet built") != std::string::npos)
      for (std::sregex_iterator it(line.begin(), line.end(), name), end; it != end; ++it)
        out.insert((*it)[1].str());
  return out;
}

} // namespace

TEST(CheckCases, EveryGateHasACheckLevelCaseOrStandsInUnmet) {
  const std::set<std::string> unmet = unmetGates();
  const std::set<std::string> tests = definedTests();
  std::set<std::string> gates;
  for (const auto &g : yaps::allGates()) {
    gates.insert(g.name);
    const bool listed = kCheckCases.count(g.name) > 0;
    const bool open = unmet.count(g.name) > 0;
    EXPECT_TRUE(listed || open) << g.name << ": no check-level case and not on UNMET.md";
    EXPECT_FALSE(listed && open) << g.name << ": has a check-level case but still on UNMET.md";
  }
  for (const auto &[gate, names] : kCheckCases) {
    EXPECT_TRUE(gates.count(gate)) << gate << " is not a gate of the registry";
    for (const auto &t : names)
      EXPECT_TRUE(tests.count(t)) << gate << ": test " << t << " is not defined";
  }
  for (const auto &g : unmet)
    EXPECT_TRUE(gates.count(g)) << g << " on UNMET.md is not a gate of the registry";
}
