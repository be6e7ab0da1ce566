// SPDX-License-Identifier: Apache-2.0
// The model checker (`yaps check`) on the clean samples and on the planted
// faults of tests/cases/faults/ (written by make_faults.py there). The same
// checker, with the same 5% tolerance, must pass the clean files and fail
// every fault through the affected entry, with a message naming cell, arc,
// table and entry.
#include "char/ModelCheck.hh"

#include <gtest/gtest.h>

#include <algorithm>
#include <cstdlib>
#include <filesystem>
#include <iostream>
#include <thread>

using namespace yaps;
namespace fs = std::filesystem;

namespace {

const std::string kSrc = YAPS_SOURCE_DIR;
const std::string kTag = "__n+0mV_p+0mV_25C.lib";

chr::FlowOptions flow() {
  chr::FlowOptions fo;
  const char *cache = std::getenv("YAPS_CACHE");
  fo.runner.cacheDir =
      cache ? cache : (fs::temp_directory_path() / "yaps-ci-cache").string();
  fo.runner.jobs = static_cast<int>(
      std::min(3u, std::max(1u, std::thread::hardware_concurrency())));
  return fo;
}

chr::ModelCheckResult check(const std::string &model,
                            const chr::FlowOptions &fo = flow()) {
  chr::ModelCheckOptions o;
  chr::ModelCheckResult r = chr::checkModelFile(model, fo, o);
  std::cout << chr::formatModelCheck(r, o);
  return r;
}

// The failure lines that name every one of the given words.
size_t failuresNaming(const chr::ModelCheckResult &r,
                      const std::vector<std::string> &words) {
  size_t n = 0;
  for (const auto &f : r.failures) {
    bool all = true;
    for (const auto &w : words)
      all = all && f.find(w) != std::string::npos;
    n += all;
  }
  return n;
}

class ModelCheck : public ::testing::Test {
protected:
  void SetUp() override {
    if (!std::getenv("PDK_ROOT"))
      GTEST_SKIP() << "PDK_ROOT is not set";
  }
};

// The CI sample cells' committed models pass against fresh direct runs
// (the same decks as SampleChar, so the deck cache serves them).
TEST_F(ModelCheck, CleanSamplesPass) {
  for (const char *cell :
       {"lpflow_clkbufkapwr_2", "lpflow_isobufsrc_4", "lpflow_inputiso1n_1"}) {
    chr::ModelCheckResult r = check(kSrc + "/samples/" + cell + kTag);
    EXPECT_TRUE(r.pass()) << cell;
    EXPECT_GT(r.tables.size(), 10u) << cell;
    for (const auto &t : r.tables)
      EXPECT_LE(t.worst, 0.05) << t.cell << " " << t.arc << " " << t.table;
  }
}

TEST_F(ModelCheck, RiseFallSwapIsCaught) {
  auto r = check(kSrc + "/tests/cases/faults/inputiso1n_1_rise_fall_swapped.lib");
  EXPECT_FALSE(r.pass());
  for (const char *table : {"cell_rise", "cell_fall"}) {
    const auto *t = r.find("lpflow_inputiso1n_1", "A->X combinational", table);
    ASSERT_NE(t, nullptr) << table;
    EXPECT_GT(t->worst, 0.05) << table;
    EXPECT_EQ(failuresNaming(r, {"lpflow_inputiso1n_1", "A->X", table, "entry ["}), 1u);
  }
  // Nothing else moved.
  for (const auto &t : r.tables) {
    if (t.table != "cell_rise" && t.table != "cell_fall") {
      EXPECT_LE(t.worst, 0.05) << t.arc << " " << t.table;
    }
  }
}

TEST_F(ModelCheck, CapacitanceUnitOffBy1000IsCaught) {
  auto r = check(kSrc + "/tests/cases/faults/isobufsrc_4_cap_in_fF.lib");
  EXPECT_FALSE(r.pass());
  const auto *t = r.find("lpflow_isobufsrc_4", "pin A", "capacitance");
  ASSERT_NE(t, nullptr);
  EXPECT_NEAR(t->worst, 999, 1); // 1000x the value: error 99900%
  EXPECT_EQ(failuresNaming(r, {"lpflow_isobufsrc_4", "pin A", "capacitance", "entry"}), 1u);
  EXPECT_EQ(r.failures.size(), 1u);
}

TEST_F(ModelCheck, WrongTimingSenseIsCaught) {
  auto r = check(kSrc + "/tests/cases/faults/isobufsrc_4_wrong_sense.lib");
  EXPECT_FALSE(r.pass());
  EXPECT_EQ(failuresNaming(r, {"lpflow_isobufsrc_4", "SLEEP->X", "timing_sense",
                               "model 'positive_unate' direct 'negative_unate'"}),
            1u);
  EXPECT_EQ(r.failures.size(), 1u);
}

TEST_F(ModelCheck, KapwrEnergyBookedToVpwrIsCaught) {
  auto r = check(kSrc + "/tests/cases/faults/clkbufkapwr_2_energy_on_vpwr.lib");
  EXPECT_FALSE(r.pass());
  // Both groups are named, and their energies moved out of tolerance: the
  // model books 0 to KAPWR (direct: the whole energy) and the whole energy to
  // VPWR (direct: no device on VPWR, 0).
  EXPECT_EQ(failuresNaming(r, {"related_pg_pin=KAPWR", "internal_power", "missing from the model"}), 1u);
  EXPECT_EQ(failuresNaming(r, {"related_pg_pin=VPWR", "internal_power", "missing from the direct run"}), 1u);
  for (const char *supply : {"KAPWR", "VPWR"})
    for (const char *table : {"rise_power", "fall_power"}) {
      const auto *t = r.find("lpflow_clkbufkapwr_2",
                             std::string("A->X related_pg_pin=") + supply, table);
      ASSERT_NE(t, nullptr) << supply << " " << table;
      EXPECT_GT(t->worst, 0.05) << supply << " " << table;
      EXPECT_EQ(failuresNaming(r, {"lpflow_clkbufkapwr_2", supply, table, "entry ["}), 1u);
    }
}

// A transistor netlist fault: the model is the clean sample, the direct run
// takes the faulty subckt; only the values can reveal it.
TEST_F(ModelCheck, DoubledPullUpLengthOfInputiso1n1IsCaught) {
  chr::FlowOptions fo = flow();
  fo.netlists["lpflow_inputiso1n_1"] =
      kSrc + "/tests/cases/faults/inputiso1n_1_pullup_2L.spice";
  auto r = check(kSrc + "/samples/lpflow_inputiso1n_1" + kTag, fo);
  EXPECT_FALSE(r.pass());
  const auto *t = r.find("lpflow_inputiso1n_1", "A->X combinational", "cell_rise");
  ASSERT_NE(t, nullptr);
  std::cout << "A->X cell_rise worst " << 100 * t->worst << "% " << t->worstEntry << "\n";
  EXPECT_GT(t->worst, 0.05);
  EXPECT_EQ(failuresNaming(r, {"lpflow_inputiso1n_1", "A->X", "cell_rise", "entry ["}), 1u);
}

} // namespace
