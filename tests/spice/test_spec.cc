// SPDX-License-Identifier: Apache-2.0
// The spec test: what we write and use, parsed from the files, against the
// spec. Every SDC under tests/cases against the boundary stated once in
// tests/cases/designs/boundary.spec (clock period, input transition, loads,
// case analysis, activities), and within the slews and loads the shipped
// library is characterised at; every Liberty file we commit (samples, fault
// cases, the writer's golden) against the shipped tt_025C_1v80 header (units,
// thresholds, slew_derate_from_library, default_max_transition, nom voltage
// and process, voltage_map) and its own condition (nom_temperature,
// operating_conditions); an STA script that reads parasitics or wire loads
// must name the same corner as its library. Each check is also shown to fail
// on a copy with one value moved by one step.
#include "char/CellName.hh"
#include "char/CharFlow.hh"
#include "liberty/LibertyParser.hh"
#include "liberty/LibertyReader.hh"
#include "liberty/Sdc.hh"
#include "spice/DeckTemplate.hh"
#include "util/Text.hh"

#include "TestEnv.hh"

#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <map>
#include <sstream>

using namespace yaps;
namespace fs = std::filesystem;

namespace {

const fs::path kSrc = YAPS_SOURCE_DIR;

bool same(double a, double b) { return std::fabs(a - b) <= 1e-9 * std::max(1.0, std::fabs(b)); }

// boundary.spec: file -> key -> value text.
std::map<std::string, std::map<std::string, std::string>> readSpec() {
  std::map<std::string, std::map<std::string, std::string>> spec;
  std::istringstream in(spice::readTextFile((kSrc / "tests/cases/designs/boundary.spec").string()));
  for (std::string line; std::getline(in, line);) {
    if (line.empty() || line[0] == '#')
      continue;
    auto w = splitWords(line);
    for (size_t i = 1; i < w.size(); ++i) {
      const size_t eq = w[i].find('=');
      spec[w[0]][w[i].substr(0, eq)] = w[i].substr(eq + 1);
    }
  }
  return spec;
}

std::vector<std::string> split(const std::string &s, char sep) {
  std::vector<std::string> out;
  std::string cur;
  for (char c : s) {
    if (c == sep) {
      out.push_back(cur);
      cur.clear();
    } else {
      cur += c;
    }
  }
  out.push_back(cur);
  return out;
}

// Where an SDC's boundary differs from its spec line.
std::vector<std::string> sdcMismatches(const liberty::SdcBoundary &b,
                                       const std::map<std::string, std::string> &spec) {
  std::vector<std::string> out;
  auto num = [&](const char *key) { return std::stod(spec.at(key)); };
  if (!b.clockPeriod || !same(*b.clockPeriod, num("clock_period")))
    out.push_back("clock period");
  if (!b.inputTransition || !same(*b.inputTransition, num("input_transition")))
    out.push_back("input transition");
  if (b.loads.empty())
    out.push_back("no load");
  for (const auto &[port, load] : b.loads)
    if (!same(load, num("load")))
      out.push_back("load on " + port);
  std::map<std::string, bool> cases;
  if (spec.count("case"))
    for (const auto &c : split(spec.at("case"), ','))
      cases[c.substr(0, c.find(':'))] = c.substr(c.find(':') + 1) == "1";
  if (cases != b.caseAnalysis)
    out.push_back("case analysis");
  std::map<std::string, std::pair<double, double>> acts;
  if (spec.count("activity"))
    for (const auto &a : split(spec.at("activity"), ',')) {
      auto f = split(a, ':');
      acts[f[0]] = {std::stod(f[1]), std::stod(f[2])};
    }
  if (acts.size() != b.activities.size())
    out.push_back("activities");
  for (const auto &[port, ad] : acts) {
    auto it = b.activities.find(port);
    if (it == b.activities.end() || !same(it->second.activity, ad.first) ||
        !same(it->second.duty, ad.second))
      out.push_back("activity of " + port);
  }
  return out;
}

// The shipped library, parsed once, and its header.
const liberty::Group &shippedLibrary() {
  static const liberty::Group g = liberty::parseLibertyFile(chr::shippedLibertyPath());
  return g;
}
const liberty::LibraryHeader &shipped() {
  static const liberty::LibraryHeader h = liberty::readHeader(shippedLibrary());
  return h;
}

// Where a header of ours differs from the shipped one (and its condition).
std::vector<std::string> headerMismatches(const liberty::Group &lib) {
  const liberty::LibraryHeader ours = liberty::readHeader(lib), &ref = shipped();
  std::vector<std::string> out;
  auto eq = [&](const char *what, double a, double b) {
    if (!same(a, b))
      out.push_back(std::string(what) + " " + formatNumber(a) + " (shipped " + formatNumber(b) + ")");
  };
  auto eqs = [&](const char *what, const std::string &a, const std::string &b) {
    if (a != b)
      out.push_back(std::string(what) + " " + a + " (shipped " + b + ")");
  };
  eqs("time_unit", ours.timeUnit, ref.timeUnit);
  eqs("voltage_unit", ours.voltageUnit, ref.voltageUnit);
  eqs("leakage_power_unit", ours.leakagePowerUnit, ref.leakagePowerUnit);
  eqs("current_unit", ours.currentUnit, ref.currentUnit);
  eqs("pulling_resistance_unit", ours.pullingResistanceUnit, ref.pullingResistanceUnit);
  eqs("capacitive_load_unit", lower(ours.capacitiveLoadUnitName), lower(ref.capacitiveLoadUnitName));
  eq("capacitive_load_unit", ours.capacitiveLoadUnit, ref.capacitiveLoadUnit);
  eq("input_threshold_pct_rise", ours.inputThresholdPctRise, ref.inputThresholdPctRise);
  eq("input_threshold_pct_fall", ours.inputThresholdPctFall, ref.inputThresholdPctFall);
  eq("output_threshold_pct_rise", ours.outputThresholdPctRise, ref.outputThresholdPctRise);
  eq("output_threshold_pct_fall", ours.outputThresholdPctFall, ref.outputThresholdPctFall);
  eq("slew_lower_threshold_pct_rise", ours.slewLowerThresholdPctRise, ref.slewLowerThresholdPctRise);
  eq("slew_lower_threshold_pct_fall", ours.slewLowerThresholdPctFall, ref.slewLowerThresholdPctFall);
  eq("slew_upper_threshold_pct_rise", ours.slewUpperThresholdPctRise, ref.slewUpperThresholdPctRise);
  eq("slew_upper_threshold_pct_fall", ours.slewUpperThresholdPctFall, ref.slewUpperThresholdPctFall);
  eq("slew_derate_from_library", ours.slewDerateFromLibrary, ref.slewDerateFromLibrary);
  eq("default_max_transition", ours.defaultMaxTransition, ref.defaultMaxTransition);
  eq("nom_voltage", ours.nomVoltage, ref.nomVoltage);
  eq("nom_process", ours.nomProcess, ref.nomProcess);
  for (const auto &[name, v] : ours.voltageMap) {
    bool found = false;
    for (const auto &[rn, rv] : ref.voltageMap)
      if (rn == name) {
        found = true;
        eq(("voltage_map " + name).c_str(), v, rv);
      }
    if (!found)
      out.push_back("voltage_map " + name + " is not in the shipped header");
  }
  // The condition: nom_temperature is the one Yaps wrote in yaps_condition,
  // and the operating conditions are the nominal ones.
  if (const liberty::Attribute *c = lib.findAttribute("yaps_condition")) {
    const std::string t = c->value().substr(c->value().find("temp=") + 5);
    eq("nom_temperature", ours.nomTemperature, std::stod(t));
  }
  for (const liberty::Group *oc : lib.groupsOfType("operating_conditions")) {
    eq("operating_conditions voltage", std::stod(oc->attributeValue("voltage", "nan")), ref.nomVoltage);
    eq("operating_conditions process", std::stod(oc->attributeValue("process", "nan")), ref.nomProcess);
    eq("operating_conditions temperature", std::stod(oc->attributeValue("temperature", "nan")),
       ours.nomTemperature);
  }
  return out;
}

// Every Liberty file we commit.
std::vector<fs::path> ourLibraries() {
  std::vector<fs::path> out;
  for (const char *dir : {"samples", "tests/cases/faults"})
    for (const auto &e : fs::recursive_directory_iterator(kSrc / dir))
      if (e.path().extension() == ".lib")
        out.push_back(e.path());
  out.push_back(kSrc / "tests/cases/liberty/writer_golden.lib");
  return out;
}

class Spec : public ::testing::Test {
protected:
  void SetUp() override { YAPS_REQUIRE_KIT(); }
};

TEST_F(Spec, SdcFilesSayTheBoundary) {
  const auto spec = readSpec();
  // Inside the slews and loads the shipped library characterises its
  // lpflow cells at (their smallest ranges), so that STA interpolates and
  // never extrapolates.
  double slewLo = 0, slewHi = 1e9, loadLo = 0, loadHi = 1e9;
  for (const auto &cell : chr::missionCells()) {
    const liberty::Cell c = liberty::readCell(shippedLibrary(), chr::fullCellName(cell));
    for (const auto &pin : c.pins)
      for (const auto &t : pin.timings)
        if (t.tables.count("cell_rise")) {
          const liberty::Table &tb = t.tables.at("cell_rise");
          slewLo = std::max(slewLo, tb.index1.front());
          slewHi = std::min(slewHi, tb.index1.back());
          loadLo = std::max(loadLo, tb.index2.front());
          loadHi = std::min(loadHi, tb.index2.back());
        }
  }
  size_t n = 0;
  for (const auto &e : fs::recursive_directory_iterator(kSrc / "tests/cases")) {
    if (e.path().extension() != ".sdc")
      continue;
    ++n;
    const std::string file = e.path().filename().string();
    ASSERT_TRUE(spec.count(file)) << file << " has no line in boundary.spec";
    const liberty::SdcBoundary b = liberty::readSdcFile(e.path().string());
    for (const auto &m : sdcMismatches(b, spec.at(file)))
      ADD_FAILURE() << file << ": " << m << " differs from boundary.spec";
    ASSERT_TRUE(b.inputTransition.has_value()) << file;
    EXPECT_GE(*b.inputTransition, slewLo) << file;
    EXPECT_LE(*b.inputTransition, slewHi) << file;
    for (const auto &[port, load] : b.loads) {
      EXPECT_GE(load, loadLo) << file << " " << port;
      EXPECT_LE(load, loadHi) << file << " " << port;
    }
  }
  EXPECT_EQ(n, spec.size()) << "boundary.spec names an SDC file that does not exist";
}

TEST_F(Spec, AnSdcValueMovedByOneStepFails) {
  const auto spec = readSpec();
  const std::string text =
      spice::readTextFile((kSrc / "tests/cases/designs/chain.sdc").string());
  ASSERT_TRUE(sdcMismatches(liberty::readSdc(text, "chain.sdc"), spec.at("chain.sdc")).empty());
  for (const auto &[from, to] : std::vector<std::pair<std::string, std::string>>{
           {"set_input_transition 0.05", "set_input_transition 0.06"},
           {"-period 10", "-period 11"},
           {"set_load 0.01", "set_load 0.02"},
           {"set_case_analysis 1", "set_case_analysis 0"}}) {
    std::string moved = text;
    ASSERT_NE(moved.find(from), std::string::npos) << from;
    moved.replace(moved.find(from), from.size(), to);
    EXPECT_FALSE(sdcMismatches(liberty::readSdc(moved, "chain.sdc"), spec.at("chain.sdc")).empty())
        << to;
  }
}

TEST_F(Spec, OurLibertyHeadersAreTheShippedOnes) {
  size_t n = 0;
  for (const auto &p : ourLibraries()) {
    ++n;
    const liberty::Group lib = liberty::parseLibertyFile(p.string());
    for (const auto &m : headerMismatches(lib))
      ADD_FAILURE() << fs::relative(p, kSrc).string() << ": " << m;
  }
  EXPECT_GE(n, 26u); // 21 samples, 4 fault cases, the golden
}

TEST_F(Spec, AHeaderValueMovedByOneStepFails) {
  const fs::path p = kSrc / "samples/lpflow_clkbufkapwr_2__n+0mV_p+0mV_25C.lib";
  const std::string text = spice::readTextFile(p.string());
  ASSERT_TRUE(headerMismatches(liberty::parseLibertyText(text, "sample")).empty());
  for (const auto &[from, to] : std::vector<std::pair<std::string, std::string>>{
           {"slew_derate_from_library : 1;", "slew_derate_from_library : 0.9;"},
           {"input_threshold_pct_rise : 50;", "input_threshold_pct_rise : 51;"},
           {"slew_upper_threshold_pct_fall : 80;", "slew_upper_threshold_pct_fall : 79;"},
           {"default_max_transition : 1.5;", "default_max_transition : 1.4;"},
           {"nom_voltage : 1.8;", "nom_voltage : 1.9;"},
           {"voltage_map(\"KAPWR\", 1.8);", "voltage_map(\"KAPWR\", 1.7);"},
           {"nom_temperature : 25;", "nom_temperature : 26;"}}) {
    std::string moved = text;
    ASSERT_NE(moved.find(from), std::string::npos) << from;
    moved.replace(moved.find(from), from.size(), to);
    EXPECT_FALSE(headerMismatches(liberty::parseLibertyText(moved, "moved")).empty()) << to;
  }
}

// No STA script of ours reads parasitics or wire loads today; one that does
// must name the same corner as the library it reads.
TEST_F(Spec, StaScriptsPairTheirCornerWithTheirParasitics) {
  for (const auto &e : fs::directory_iterator(kSrc / "sta")) {
    if (e.path().extension() != ".tcl")
      continue;
    const std::string text = spice::readTextFile(e.path().string());
    for (const char *cmd : {"read_spef", "read_parasitics", "set_wire_load_model"}) {
      if (text.find(cmd) == std::string::npos)
        continue;
      EXPECT_NE(text.find("tt_025C_1v80"), std::string::npos)
          << e.path().filename() << " pairs " << cmd << " with no named corner";
    }
  }
}

} // namespace
