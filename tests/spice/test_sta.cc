// SPDX-License-Identifier: Apache-2.0
// OpenSTA against direct ngspice runs of the same gate-level netlist, built
// from the cells' transistor netlists (decks/netlist_tran.sp):
// - report_power on the design Yosys mapped onto the merged library, with the
//   activities of the ngspice stimulus (tests/cases/designs/iso_domain_power.sdc);
// - the delay of a three-cell chain (sum of cell delays, report_checks)
//   against the chain's transient, <= 10%.
#include "util/Gates.hh"
#include "char/CharFlow.hh"
#include "char/GateDeck.hh"
#include "char/ModelFile.hh"
#include "liberty/Sdc.hh"
#include "verify/Reference.hh"
#include "sens/Surrogate.hh"
#include "spice/DeckTemplate.hh"
#include "spice/MeasureParser.hh"
#include "spice/NgspiceRunner.hh"
#include "util/Process.hh"
#include "util/Text.hh"

#include "PlantedCase.hh"
#include "TestEnv.hh"

#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <iostream>
#include <map>
#include <regex>
#include <set>
#include <sstream>

using namespace yaps;
namespace fs = std::filesystem;

namespace proof { // defined in test_synth.cc
extern const std::string kSrc;
fs::path workDir();
std::vector<std::pair<std::string, std::string>> writtenLibraries();
std::string mergedLibrary();
ProcessResult mapDesign(const std::string &lib, const std::string &design,
                        const std::string &mapped, const std::string &mapper);
std::string readFile(const std::string &path);
} // namespace proof

namespace {

constexpr double kVdd = 1.8;
// The ngspice side's boundary is read from the same .sdc file STA reads
// (liberty/Sdc.hh), so the two cannot differ; Spec.* holds the files to the
// spec. A linear 0-100% ramp of the 20-80% input transition (derate 1).
liberty::SdcBoundary sdcOf(const std::string &file) {
  return liberty::readSdcFile(proof::kSrc + "/tests/cases/designs/" + file);
}
double rampNsOf(const liberty::SdcBoundary &b) {
  if (!b.inputTransition)
    throw std::runtime_error(b.name + ": no set_input_transition");
  return *b.inputTransition / 0.6;
}
// Bound on report_power against ngspice for a whole design, the mission's bound
// for whole timed paths: it sums many table look-ups at interpolated slews and
// loads (each held to 5% entry-wise), and STA propagates activities through
// the logic. Measured: internal +3.6%, total +2.5% (reports/ci_summary.md).


using chr::Stimulus;

// The gate-level deck at the nominal condition with the .sdc files' slew.
std::string buildDeck(const chr::GateNetlist &g, const std::map<std::string, Stimulus> &stim,
                      double rampNs, double loadPf, double tstopNs,
                      const std::string &measures, const std::string &prints,
                      const std::string &title) {
  chr::GateDeckOptions o;
  o.vdd = kVdd;
  o.rampNs = rampNs;
  o.loadPf = loadPf;
  o.tstopNs = tstopNs;
  return chr::gateDeck(g, stim, o, measures, prints, title);
}

// Through the runner: its own folder, the kit's spinit and one solver
// thread (the house rule for every ngspice run); the deck is kept beside.
spice::PointMeasures runDeck(const std::string &deck, const std::string &name,
                             const std::vector<std::string> &expected) {
  fs::path path = proof::workDir() / (name + ".sp");
  spice::writeTextFileAtomic(path.string(), deck);
  spice::RunnerConfig rc;
  rc.progress = false;
  spice::NgspiceRunner runner(rc);
  return spice::parseMeasures(runner.simulate(name, deck), name, 1, expected).at(0);
}

ProcessResult runSta(const std::string &script, const std::map<std::string, std::string> &env) {
  for (const auto &[k, v] : env)
    ::setenv(k.c_str(), v.c_str(), 1);
  ProcessResult r = runProcess({"sta", "-no_init", "-exit", proof::kSrc + "/sta/" + script});
  EXPECT_EQ(r.exitCode, 0) << r.output;
  EXPECT_EQ(r.output.find("Warning"), std::string::npos) << r.output;
  EXPECT_EQ(r.output.find("Error"), std::string::npos) << r.output;
  return r;
}

class StaProof : public ::testing::Test {
protected:
  void SetUp() override {
    YAPS_REQUIRE_KIT();
  }
};

TEST_F(StaProof, ReportPowerAgreesWithNgspiceOnMappedDesign) {
  const std::string lib = proof::mergedLibrary();
  const std::string mapped = (proof::workDir() / "mapped_iso_domain.v").string();
  ASSERT_EQ(proof::mapDesign(lib, proof::kSrc + "/tests/cases/designs/iso_domain.v",
                             mapped, "abc").exitCode, 0);
  ProcessResult sta = runSta(
      "report_power.tcl",
      {{"YAPS_LIBERTY_FILE", lib}, {"YAPS_NETLIST", mapped},
       {"YAPS_SDC", proof::kSrc + "/tests/cases/designs/iso_domain_power.sdc"}});
  // Per instance: internal switching leakage total name.
  std::regex row(R"(^\s*([-0-9.e+]+)\s+([-0-9.e+]+)\s+([-0-9.e+]+)\s+([-0-9.e+]+)\s+(\S+)\s*$)");
  double internal = 0, switching = 0, leakage = 0;
  int rows = 0;
  std::istringstream in(sta.output);
  for (std::string line; std::getline(in, line);) {
    std::smatch m;
    if (std::regex_match(line, m, row)) {
      internal += std::stod(m[1]);
      switching += std::stod(m[2]);
      leakage += std::stod(m[3]);
      ++rows;
    }
  }
  chr::GateNetlist g = chr::parseGateVerilog(proof::readFile(mapped));
  ASSERT_EQ(rows, static_cast<int>(g.instances.size())) << sta.output;

  // The stimulus of iso_domain_power.sdc: the clock a square wave of its
  // period; an input of activity a (transitions per clock period) a square
  // wave of period 2 T / a; a held one (activity 0) at its duty. Offsets
  // keep edges apart. Measured over 40 ns (a whole number of periods of
  // every input) after 40 ns of settling.
  const liberty::SdcBoundary sdc = sdcOf("iso_domain_power.sdc");
  ASSERT_TRUE(sdc.clockPeriod.has_value());
  const double T = *sdc.clockPeriod;
  const std::map<std::string, double> offsetNs{{"a", 3}, {"d", 6}};
  std::map<std::string, Stimulus> stim = {{sdc.clockPort, {0, T, 1}}};
  for (const auto &[port, act] : sdc.activities) {
    if (act.activity > 0)
      stim[port] = {0, 2 * T / act.activity, offsetNs.count(port) ? offsetNs.at(port) : 2.0};
    else
      stim[port] = {act.duty};
  }
  ASSERT_EQ(stim.size(), 6u);
  std::string deck = buildDeck(
      g, stim, rampNsOf(sdc), sdc.loadOf("*"), 80,
      "meas tran i_vpwr avg i(vvpwr) from=40n to=80n\n"
      "meas tran i_kapwr avg i(vkapwr) from=40n to=80n",
      "i_vpwr i_kapwr", "iso_domain mapped, report_power stimulus");
  auto m = runDeck(deck, "iso_domain_power", {"i_vpwr", "i_kapwr"});
  const double supplies = -kVdd * (m.at("i_vpwr") + m.at("i_kapwr"));
  // The supplies pay the cells' internal energy, the charging of the nets the
  // cells drive (STA's instance switching power) and leakage; the input nets
  // are charged by the ideal sources, which neither side counts.
  const double directInternal = supplies - switching - leakage;
  const double staTotal = internal + switching + leakage;
  const double errInternal = (internal - directInternal) / directInternal;
  const double errTotal = (staTotal - supplies) / supplies;
  std::printf("report_power: internal %.5g W, switching %.5g W, leakage %.5g W, total %.5g W\n"
              "ngspice supplies: VPWR %.5g W, KAPWR %.5g W, total %.5g W\n"
              "internal: STA %.5g W, direct (supplies - switching - leakage) %.5g W, "
              "error %+.2f%%; total error %+.2f%%\n",
              internal, switching, leakage, staTotal, -kVdd * m.at("i_vpwr"),
              -kVdd * m.at("i_kapwr"), supplies, internal, directInternal,
              100 * errInternal, 100 * errTotal);
  const std::vector<test::Item> power{{"internal", errInternal}, {"total", errTotal}};
  EXPECT_TRUE(test::failingItems(gate("path.report_power"), power).empty());
  // Check-level cases: each figure just past 10% and just inside, each side.
  for (size_t k = 0; k < power.size(); ++k)
    test::expectPlantedAlone(gate("path.report_power"), power, k);
}

// STA's data arrival at `out` for a rising and a falling launch at `in`
// (path_delay.tcl) against the chain's transient with the same boundary, at
// the condition of the library; returns the relative errors (rise, fall).
std::pair<double, double> chainDelayError(const std::string &lib, const std::string &design,
                                          const std::string &sdc, const Condition &condition,
                                          bool inverting, const std::string &name) {
  ProcessResult sta = runSta("path_delay.tcl", {{"YAPS_LIBERTY_FILE", lib},
                                                {"YAPS_NETLIST", design},
                                                {"YAPS_SDC", sdc},
                                                {"YAPS_FROM", "in"},
                                                {"YAPS_TO", "out"}});
  std::regex arrival(R"(([0-9.]+)\s+data arrival time)");
  std::vector<double> staDelay;
  for (auto it = std::sregex_iterator(sta.output.begin(), sta.output.end(), arrival);
       it != std::sregex_iterator(); ++it)
    staDelay.push_back(std::stod((*it)[1]));
  EXPECT_GE(staDelay.size(), 2u) << sta.output;
  if (staDelay.size() < 2) return {1.0, 1.0};
  // The first arrival line of each report is the data arrival (printed twice).
  const double staRise = staDelay.front(), staFall = staDelay[staDelay.size() / 2];

  chr::GateNetlist g = chr::parseGateVerilog(proof::readFile(design));
  // One rising edge of `in` at 2 ns and a falling one half a clock period
  // later; the enables at their case-analysis levels.
  const liberty::SdcBoundary b = liberty::readSdcFile(sdc);
  const double rampNs = rampNsOf(b);
  std::map<std::string, Stimulus> stim = {{"in", {0, b.clockPeriod.value_or(10), 2 - rampNs / 2}}};
  for (const auto &[port, level] : b.caseAnalysis)
    stim[port] = {level ? 1.0 : 0.0};
  chr::GateDeckOptions o;
  o.condition = condition;
  if (condition.dVthnMv != 0 || condition.dVthpMv != 0) {
    // The same calibrated delvto the characterisation applied (DelvtoMap.hh).
    spice::RunnerConfig rc;
    if (const char *cache = std::getenv("YAPS_CACHE")) rc.cacheDir = cache;
    chr::calibrateDelvto(o.delvto, chr::gateDeviceSizes(g), {condition.tempC}, rc);
  }
  o.vdd = kVdd;
  o.rampNs = rampNs;
  o.loadPf = b.loadOf("out");
  o.tstopNs = 12;
  const std::string half = formatNumber(kVdd / 2);
  const std::string outRise = inverting ? " fall=1" : " rise=1";
  const std::string outFall = inverting ? " rise=1" : " fall=1";
  std::string deck = chr::gateDeck(
      g, stim, o,
      "meas tran d_rise trig v(n_in) val=" + half + " rise=1 targ v(n_out) val=" + half +
          outRise + "\nmeas tran d_fall trig v(n_in) val=" + half +
          " fall=1 targ v(n_out) val=" + half + outFall,
      "d_rise d_fall", name);
  auto m = runDeck(deck, name, {"d_rise", "d_fall"});
  const double ngRise = m.at("d_rise") * 1e9, ngFall = m.at("d_fall") * 1e9;
  const double eRise = (staRise - ngRise) / ngRise, eFall = (staFall - ngFall) / ngFall;
  std::printf("%s at %s: rise launch STA %.5f ns, ngspice %.5f ns, error %+.2f%%; "
              "fall launch STA %.5f ns, ngspice %.5f ns, error %+.2f%%\n",
              name.c_str(), chr::conditionTag(condition).c_str(), staRise, ngRise,
              100 * eRise, staFall, ngFall, 100 * eFall);
  return {eRise, eFall};
}

TEST_F(StaProof, ChainDelayAgreesWithNgspice) {
  auto [eRise, eFall] = chainDelayError(
      proof::mergedLibrary(), proof::kSrc + "/tests/cases/designs/chain.v",
      proof::kSrc + "/tests/cases/designs/chain.sdc", Condition{}, false, "chain_delay");
  const std::vector<test::Item> paths{{"rise launch", eRise}, {"fall launch", eFall}};
  EXPECT_TRUE(test::failingItems(gate("path.delay"), paths).empty());
  // Check-level cases: each launch's error just past 10% and just inside,
  // each side.
  for (size_t k = 0; k < paths.size(); ++k)
    test::expectPlantedAlone(gate("path.delay"), paths, k);
}

// The sensitivity model played back on a whole timed path:
// Liberty predicted by the surrogate at a held-out point, read by OpenSTA,
// against a direct ngspice run of the chain's transistor netlist at that
// point (the same delvto on every instance, the same temperature). Anchors
// are the ones SurrogateSpice builds (same cache, same cells).
TEST_F(StaProof, PredictedChainDelayAgreesWithNgspiceAtHeldOutPoint) {
  const std::vector<std::string> cells{"lpflow_clkbufkapwr_2"};
  chr::FlowOptions fo;
  fo.runner.cacheDir = test::cacheDir();
  fo.runner.jobs = 2;
  fo.runner.progress = false;
  useSurrogatePrecision(fo);
  // A point of the held-out kind: off the anchor lattice, inside the box.
  const Condition target{37.5, -41.5, 108.0};
  const std::string out = (proof::workDir() / "predicted").string();
  PredictRunResult r = predictToLiberty(cells, fo, SurrogateOptions(), target, out);
  ASSERT_EQ(r.files.size(), 1u);
  const std::string lib = (proof::workDir() / "yaps_predicted_merged.lib").string();
  chr::writeMergedLibrary(r.files, lib, "yaps_predicted_merged");
  auto [eRise, eFall] = chainDelayError(
      lib, proof::kSrc + "/tests/cases/designs/chain_kapwr.v",
      proof::kSrc + "/tests/cases/designs/chain_kapwr.sdc", target, false, "predicted_chain");
  EXPECT_TRUE(gatePasses(gate("path.delay"), eRise));
  EXPECT_TRUE(gatePasses(gate("path.delay"), eFall));
  // The predicted Liberty against the independent reference at that point,
  // every entry type (docs/verify.md).
  verify::VerifyOptions vo;
  vo.runner.cacheDir = test::cacheDir();
  vo.runner.progress = false;
  verify::VerifyResult v = verify::verifyFile(r.files[0], vo);
  std::cout << verify::formatVerify({v}, false);
  EXPECT_TRUE(v.pass());
  EXPECT_GT(v.entries.size(), 50u);
}

} // namespace
