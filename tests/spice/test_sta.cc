// SPDX-License-Identifier: Apache-2.0
// OpenSTA against direct ngspice runs of the same gate-level netlist, built
// from the cells' transistor netlists (decks/netlist_tran.sp):
// - report_power on the design Yosys mapped onto the merged library, with the
//   activities of the ngspice stimulus (tests/cases/designs/iso_domain_power.sdc);
// - the delay of a three-cell chain (sum of cell delays, report_checks)
//   against the chain's transient, <= 10%.
#include "char/CellNetlist.hh"
#include "char/CharFlow.hh"
#include "spice/DeckTemplate.hh"
#include "spice/MeasureParser.hh"
#include "spice/NgspiceRunner.hh"
#include "util/Process.hh"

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
constexpr double kSlewNs = 0.05;              // 20-80%, as in the .sdc files
constexpr double kRampNs = kSlewNs / 0.6;     // a linear 0-100% ramp
// Bound on report_power against ngspice for a whole design, the mission's bound
// for whole timed paths: it sums many table look-ups at interpolated slews and
// loads (each held to 5% entry-wise), and STA propagates activities through
// the logic. Measured: internal +3.6%, total +2.5% (reports/ci_summary.md).
constexpr double kPowerBound = 0.10;

struct Instance {
  std::string cell, name;
  std::map<std::string, std::string> pins; // cell pin -> net
};

struct GateNetlist {
  std::vector<std::string> inputs, outputs;
  std::vector<Instance> instances;
};

// Reads the structural Verilog that Yosys writes (write_verilog -noattr) or
// that we write by hand: ports, wires and named-port instances.
GateNetlist parseVerilog(const std::string &text) {
  GateNetlist g;
  std::string t = std::regex_replace(text, std::regex(R"(/\*[\s\S]*?\*/|//[^\n]*)"), "");
  const std::regex port(R"(\b(input|output)\s+(?:reg\s+)?([A-Za-z_]\w*))");
  for (auto it = std::sregex_iterator(t.begin(), t.end(), port);
       it != std::sregex_iterator(); ++it) {
    auto &v = (*it)[1] == "input" ? g.inputs : g.outputs;
    if (std::find(v.begin(), v.end(), (*it)[2].str()) == v.end())
      v.push_back((*it)[2]);
  }
  std::regex inst(R"((sky130_fd_sc_hd__\w+)\s+([\w\\]+)\s*\(([^;]*)\)\s*;)");
  for (auto it = std::sregex_iterator(t.begin(), t.end(), inst);
       it != std::sregex_iterator(); ++it) {
    Instance i{(*it)[1], (*it)[2], {}};
    std::string conns = (*it)[3];
    std::regex conn(R"(\.(\w+)\s*\(\s*([\w\\]+)\s*\))");
    for (auto c = std::sregex_iterator(conns.begin(), conns.end(), conn);
         c != std::sregex_iterator(); ++c)
      i.pins[(*c)[1]] = (*c)[2];
    g.instances.push_back(i);
  }
  if (t.find("assign") != std::string::npos)
    throw std::runtime_error("netlist has an assign: not supported by the deck builder");
  return g;
}

std::string node(const std::string &net) {
  std::string s = "n_";
  for (char c : net)
    s += std::isalnum(static_cast<unsigned char>(c)) ? static_cast<char>(std::tolower(c)) : '_';
  return s;
}

std::string num(double v) {
  char buf[40];
  std::snprintf(buf, sizeof buf, "%.6g", v);
  return buf;
}

// A PULSE input: low, high every `periodNs` starting at `delayNs`; or a
// constant.
struct Stimulus {
  double level = 0;       // constant when periodNs == 0
  double periodNs = 0, delayNs = 0;
};

// Fills decks/netlist_tran.sp for a netlist: subckts from the kit, one source
// per input port, `loadPf` on every output port, the given measures.
std::string buildDeck(const GateNetlist &g, const std::map<std::string, Stimulus> &stim,
                      double loadPf, double tstopNs, const std::string &measures,
                      const std::string &prints, const std::string &title) {
  std::set<std::string> cells;
  for (const auto &i : g.instances)
    cells.insert(i.cell);
  std::string subckts, instances, sources, loads;
  std::map<std::string, chr::CellNetlist> nets;
  for (const auto &c : cells) {
    nets.emplace(c, chr::CellNetlist::load(spice::cellSpicePath(), c));
    subckts += nets.at(c).subcktText() + "\n";
  }
  for (const auto &i : g.instances) {
    std::string line = "x" + i.name;
    for (auto &ch : line)
      if (!std::isalnum(static_cast<unsigned char>(ch)))
        ch = '_';
    for (const auto &port : nets.at(i.cell).ports()) {
      auto it = i.pins.find(port);
      if (it != i.pins.end())
        line += " " + node(it->second);
      else if (port == "VPWR" || port == "KAPWR" || port == "VGND" || port == "VPB" ||
               port == "VNB")
        line += " " + std::string(port == "VPWR" ? "vpwr" : port == "KAPWR" ? "kapwr"
                                  : port == "VGND" ? "vgnd" : port == "VPB" ? "vpb" : "vnb");
      else
        throw std::runtime_error(i.name + ": pin " + port + " unconnected");
    }
    instances += line + " " + i.cell + "\n";
  }
  for (const auto &in : g.inputs) {
    const Stimulus &s = stim.at(in);
    if (s.periodNs == 0)
      sources += "v" + node(in) + " " + node(in) + " 0 " + num(s.level * kVdd) + "\n";
    else
      sources += "v" + node(in) + " " + node(in) + " 0 PULSE(0 " + num(kVdd) + " " +
                 num(s.delayNs) + "n " + num(kRampNs) + "n " + num(kRampNs) + "n " +
                 num(s.periodNs / 2 - kRampNs) + "n " + num(s.periodNs) + "n)\n";
  }
  for (const auto &out : g.outputs)
    loads += "c" + node(out) + " " + node(out) + " 0 " + num(loadPf) + "p\n";
  chr::CharOptions co;
  return spice::DeckTemplate::load("netlist_tran.sp")
      .fill({{"title", title},
             {"models", spice::modelSection()},
             {"subckts", subckts},
             {"temp", "25"},
             {"options", co.options},
             {"vdd", num(kVdd)},
             {"sources", sources},
             {"instances", instances},
             {"loads", loads},
             {"tstep", "2p"},
             {"tstop", num(tstopNs) + "n"},
             {"measures", measures},
             {"prints", prints}});
}

spice::PointMeasures runDeck(const std::string &deck, const std::string &name,
                             const std::vector<std::string> &expected) {
  fs::path path = proof::workDir() / (name + ".sp");
  spice::writeTextFileAtomic(path.string(), deck);
  ProcessResult r = runProcess({"ngspice", "-b", path.string()}, proof::workDir().string());
  EXPECT_EQ(r.exitCode, 0) << r.output;
  return spice::parseMeasures(r.output, name, 1, expected).at(0);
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
    if (!std::getenv("PDK_ROOT"))
      GTEST_SKIP() << "PDK_ROOT is not set";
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
  GateNetlist g = parseVerilog(proof::readFile(mapped));
  ASSERT_EQ(rows, static_cast<int>(g.instances.size())) << sta.output;

  // The stimulus of iso_domain_power.sdc; measured over 40 ns (a whole
  // number of periods of every input) after 40 ns of settling.
  std::map<std::string, Stimulus> stim = {
      {"clk", {0, 10, 1}}, {"a", {0, 20, 3}}, {"d", {0, 40, 6}},
      {"sleep", {0}},      {"b", {0}},        {"c", {1}}};
  std::string deck = buildDeck(
      g, stim, 0.005, 80,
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
  EXPECT_LE(std::fabs(errInternal), kPowerBound);
  EXPECT_LE(std::fabs(errTotal), kPowerBound);
}

TEST_F(StaProof, ChainDelayAgreesWithNgspice) {
  std::string lib = proof::mergedLibrary();
  std::string chain = proof::kSrc + "/tests/cases/designs/chain.v";
  ProcessResult sta = runSta("path_delay.tcl",
                             {{"YAPS_LIBERTY_FILE", lib},
                              {"YAPS_NETLIST", chain},
                              {"YAPS_SDC", proof::kSrc + "/tests/cases/designs/chain.sdc"},
                              {"YAPS_FROM", "in"},
                              {"YAPS_TO", "out"}});
  std::regex arrival(R"(([0-9.]+)\s+data arrival time)");
  std::vector<double> staDelay;
  for (auto it = std::sregex_iterator(sta.output.begin(), sta.output.end(), arrival);
       it != std::sregex_iterator(); ++it)
    staDelay.push_back(std::stod((*it)[1]));
  ASSERT_GE(staDelay.size(), 2u) << sta.output;
  // The first arrival line of each report is the data arrival (printed twice).
  double staRise = staDelay.front(), staFall = staDelay[staDelay.size() / 2];

  GateNetlist g = parseVerilog(proof::readFile(chain));
  // One rising edge of `in` at 2 ns and a falling one at 7 ns.
  std::map<std::string, Stimulus> stim = {
      {"in", {0, 10, 2 - kRampNs / 2}}, {"sleep_b", {1}}, {"sleep", {0}}};
  const std::string half = num(kVdd / 2);
  std::string deck = buildDeck(
      g, stim, 0.01, 12,
      "meas tran d_rise trig v(n_in) val=" + half + " rise=1 targ v(n_out) val=" + half +
          " rise=1\nmeas tran d_fall trig v(n_in) val=" + half +
          " fall=1 targ v(n_out) val=" + half + " fall=1",
      "d_rise d_fall", "three-cell chain");
  auto m = runDeck(deck, "chain_delay", {"d_rise", "d_fall"});
  const double ngRise = m.at("d_rise") * 1e9, ngFall = m.at("d_fall") * 1e9;
  const double eRise = (staRise - ngRise) / ngRise, eFall = (staFall - ngFall) / ngFall;
  std::printf("chain delay rise: STA %.5f ns, ngspice %.5f ns, error %+.2f%%\n"
              "chain delay fall: STA %.5f ns, ngspice %.5f ns, error %+.2f%%\n",
              staRise, ngRise, 100 * eRise, staFall, ngFall, 100 * eFall);
  EXPECT_LE(std::fabs(eRise), 0.10);
  EXPECT_LE(std::fabs(eFall), 0.10);
}

} // namespace
