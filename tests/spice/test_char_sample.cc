// SPDX-License-Identifier: Apache-2.0
// CI sample: characterise three lpflow cells afresh with ngspice, write their
// Liberty files, have OpenSTA and Yosys read them, and hold the values to the
// kit's shipped tables.
#include "util/Gates.hh"
#include "char/CharFlow.hh"
#include "char/Compare.hh"
#include "util/Process.hh"

#include "PlantedCase.hh"
#include "TestEnv.hh"

#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>
#include <iostream>

using namespace yaps;
namespace fs = std::filesystem;

namespace {

const std::vector<std::string> kSample = {
    "lpflow_clkbufkapwr_2", "lpflow_isobufsrc_4", "lpflow_inputiso1n_1"};

class SampleChar : public ::testing::Test {
protected:
  static void SetUpTestSuite() {
    if (!std::getenv("PDK_ROOT"))
      return;
    dir_ = new fs::path(makeTempDir("yaps-ci-sample"));
    chr::FlowOptions fo;
    fo.runner.cacheDir = test::cacheDir();
    result_ = new chr::FlowResult(chr::characterise(kSample, fo));
    for (const auto &c : result_->cells) {
      std::string path = (*dir_ / chr::libertyFileName(
                                      c.shortName, fo.charOptions.condition))
                             .string();
      chr::writeCellLibrary(path, result_->header, c.cell, c.shortName,
                            fo.charOptions.condition,
                            fo.charOptions.delvto.definition(), "characterised");
      files_->push_back(path);
    }
  }
  static void TearDownTestSuite() {
    delete result_;
    result_ = nullptr;
  }
  void SetUp() override {
    ASSERT_TRUE(result_) << "PDK_ROOT must point at the folder holding sky130A: "
                            "the sample cells are characterised from the kit";
  }
  static const chr::CellResult &cell(const std::string &name) {
    for (const auto &c : result_->cells)
      if (c.shortName == name)
        return c;
    throw std::runtime_error("no cell " + name);
  }
  static inline fs::path *dir_ = nullptr;
  static inline chr::FlowResult *result_ = nullptr;
  static inline std::vector<std::string> *files_ = new std::vector<std::string>;
};

TEST_F(SampleChar, OpenStaReadsEveryLibraryWithoutWarning) {
  ASSERT_EQ(files_->size(), kSample.size());
  for (const auto &f : *files_) {
    ::setenv("YAPS_LIBERTY_FILE", f.c_str(), 1);
    ProcessResult r = runProcess({"sta", "-no_init", "-exit",
                                  std::string(YAPS_SOURCE_DIR) +
                                      "/sta/read_liberty.tcl"});
    EXPECT_EQ(r.exitCode, 0) << f << "\n" << r.output;
    EXPECT_EQ(r.output.find("Warning"), std::string::npos) << f << "\n" << r.output;
    EXPECT_EQ(r.output.find("Error"), std::string::npos) << f << "\n" << r.output;
    EXPECT_NE(r.output.find("yaps: read 1 cells"), std::string::npos) << r.output;
  }
}

TEST_F(SampleChar, YosysReadsEveryLibrary) {
  for (const auto &f : *files_) {
    ProcessResult r = runProcess({"yosys", "-p", "read_liberty -lib " + f});
    EXPECT_EQ(r.exitCode, 0) << f << "\n" << r.output;
    EXPECT_EQ(r.output.find("ERROR"), std::string::npos) << r.output;
    EXPECT_NE(r.output.find("Imported 1 cell types"), std::string::npos) << r.output;
  }
}

// The energy convention (docs/energy.md): supply energy over the edge, less
// the leakage over the window and 1/2 C V^2 of the load on both edges.
TEST_F(SampleChar, KapwrEnergyConventionOnClkbufkapwr2) {
  const auto &c = cell("lpflow_clkbufkapwr_2");
  const liberty::Pin *x = c.cell.findPin("X");
  ASSERT_NE(x, nullptr);
  // The buffer draws from KAPWR only: no device of the netlist sits on VPWR.
  ASSERT_EQ(x->internalPowers.size(), 1u);
  const auto &ip = x->internalPowers[0];
  EXPECT_EQ(ip.relatedPgPin, "KAPWR");
  EXPECT_EQ(ip.relatedPin, "A");
  const auto &rise = ip.risePower.values, &fall = ip.fallPower.values;
  const liberty::Pin *rx = c.reference.findPin("X");
  const auto &refRise = rx->internalPowers[0].risePower.values;
  const auto &refFall = rx->internalPowers[0].fallPower.values;
  const int last = static_cast<int>(rise.cols()) - 1;
  std::vector<test::Item> largest;
  for (int i = 0; i < rise.rows(); ++i) {
    largest.push_back({"rise_power[" + std::to_string(i) + "]", rise(i, last), refRise(i, last)});
    largest.push_back({"fall_power[" + std::to_string(i) + "]", fall(i, last), refFall(i, last)});
  }
  // Check-level cases: one entry (the slowest slew's fall_power) just past
  // 10% and just inside, each side.
  test::expectPlantedAlone(gate("sample.kapwr_largest_load"), largest, largest.size() - 1);
  for (int i = 0; i < rise.rows(); ++i) {
    // Rise grows and fall drops with the load, as in the shipped tables;
    // fall_power is negative at the largest load.
    EXPECT_GT(rise(i, last), rise(i, 0));
    EXPECT_LT(fall(i, last), 0.0);
    EXPECT_LT(refFall(i, last), 0.0);
    // At the largest load both edges agree with the shipped values to 10%.
    EXPECT_TRUE(gatePasses(gate("sample.kapwr_largest_load"), rise(i, last), refRise(i, last)));
    EXPECT_TRUE(gatePasses(gate("sample.kapwr_largest_load"), fall(i, last), refFall(i, last)));
  }
}

TEST_F(SampleChar, MediansAgainstShippedTables) {
  chr::CompareSummary s = chr::compareWithShipped(*result_);
  std::cout << chr::formatCompareSummary(s);
  for (const auto &v : s.cells) {
    EXPECT_TRUE(gatePasses(gate(s.timingGate), v.timingMedian)) << v.cell;
    EXPECT_TRUE(gatePasses(gate(s.powerGate), v.powerMedian)) << v.cell;
  }
}

TEST_F(SampleChar, IsolationHiddenPowerPerState) {
  const auto &c = cell("lpflow_inputiso1n_1");
  const liberty::Pin *a = c.cell.findPin("A");
  ASSERT_NE(a, nullptr);
  // One VPWR group measured while SLEEP_B low holds X at 1, and one for the
  // states in which A switches X, holding the energy the X/A arc is net of:
  // with one held state, the same values (docs/energy.md).
  ASSERT_EQ(a->internalPowers.size(), 2u);
  const auto &held = a->internalPowers[0], &sw = a->internalPowers[1];
  EXPECT_EQ(held.when, "!SLEEP_B");
  EXPECT_EQ(sw.when, "SLEEP_B");
  for (const auto *g : {&held, &sw}) {
    EXPECT_EQ(g->relatedPin, "");
    EXPECT_EQ(g->relatedPgPin, "VPWR");
    EXPECT_EQ(g->risePower.values.cols(), 7);
  }
  EXPECT_TRUE(sw.risePower.values.isApprox(held.risePower.values));
  EXPECT_TRUE(sw.fallPower.values.isApprox(held.fallPower.values));
  // A rising pulls charge back into VPWR through the gate, falling draws it.
  EXPECT_LT(held.risePower.values(0, 0), 0.0);
  EXPECT_GT(held.fallPower.values(0, 0), 0.0);
  // Leakage per state from the shipped `when`s, all positive, in nW.
  EXPECT_EQ(c.cell.leakagePowers.size(), 4u);
  for (const auto &l : c.cell.leakagePowers)
    EXPECT_GT(l.value, 0.0) << l.when;
}

} // namespace
