// SPDX-License-Identifier: Apache-2.0
// The structural check of Liberty values (liberty/LibertyCheck.hh): for each
// check one entry just past its limit fails alone and just inside passes;
// every committed sample passes; the writers refuse a cell that fails and
// leave no file behind.
#include "char/CharFlow.hh"
#include "char/ModelFile.hh"
#include "liberty/LibertyCheck.hh"
#include "liberty/LibertyParser.hh"
#include "liberty/LibertyReader.hh"
#include "liberty/LibertyWriter.hh"
#include "util/Message.hh"
#include "util/TempDir.hh"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <limits>
#include <regex>
#include <set>
#include <sstream>
#include <string>
#include <vector>

namespace fs = std::filesystem;
using namespace yaps;
using namespace yaps::liberty;

namespace {

const std::string kSrc = YAPS_SOURCE_DIR;
const std::string kClkbuf = kSrc + "/samples/lpflow_clkbufkapwr_2__n+0mV_p+0mV_25C.lib";
const std::string kLatch = kSrc + "/samples/lpflow_inputisolatch_1__n+0mV_p+0mV_25C.lib";
constexpr double kNaN = std::numeric_limits<double>::quiet_NaN();

struct Model {
  LibraryHeader header;
  Cell cell;
};

Model readModel(const Group &lib) {
  const std::vector<std::string> names = cellNames(lib);
  EXPECT_EQ(names.size(), 1u);
  return {readHeader(lib), readCell(lib, names.at(0))};
}

Model readSample(const std::string &path) { return readModel(parseLibertyFile(path)); }

Pin &pinOf(Cell &c, const std::string &name) {
  Pin *p = c.findPin(name);
  if (!p)
    throw std::runtime_error("no pin " + name);
  return *p;
}

TimingArc &arcOf(Cell &c, const std::string &out, const std::string &related,
                 const std::string &type = "") {
  for (TimingArc &t : pinOf(c, out).timings)
    if (t.relatedPin == related && (type.empty() || t.timingType == type))
      return t;
  throw std::runtime_error("no arc " + related + "->" + out);
}

std::string listed(const std::vector<LibertyProblem> &ps) { return formatProblems(ps, 1000); }

// Exactly one problem, of the given check, at an entry whose name ends as given.
void expectOne(const std::vector<LibertyProblem> &ps, LibertyCheckId id,
               const std::string &entryEnd) {
  ASSERT_EQ(ps.size(), 1u) << listed(ps);
  EXPECT_EQ(static_cast<int>(ps[0].id), static_cast<int>(id)) << ps[0].text();
  const std::string &e = ps[0].entry;
  EXPECT_TRUE(e.size() >= entryEnd.size() &&
              e.compare(e.size() - entryEnd.size(), entryEnd.size(), entryEnd) == 0)
      << "'" << e << "' does not end with '" << entryEnd << "'";
}

// A header with rise and fall input thresholds apart, and one cell whose
// output Y has an arc of each sense, to tell which edge's ramp bounds a delay.
const char *kSenses = R"(
library (senses) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 30;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  lu_table_template (t2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
  cell (SENSES) {
    pin (A) { direction : input; capacitance : 0.002; }
    pin (B) { direction : input; capacitance : 0.002; }
    pin (C) { direction : input; capacitance : 0.002; }
    pin (Y) {
      direction : output;
      function : "A&!B^C";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (t2) { index_1 ("0.1, 0.6"); index_2 ("0, 0.01"); values ("0.1, 0.2", "0.3, 0.4"); }
        cell_fall (t2) { index_1 ("0.1, 0.6"); index_2 ("0, 0.01"); values ("0.1, 0.2", "0.3, 0.4"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (t2) { index_1 ("0.1, 0.6"); index_2 ("0, 0.01"); values ("0.1, 0.2", "0.3, 0.4"); }
      }
      timing () {
        related_pin : "C";
        timing_sense : non_unate;
        cell_rise (t2) { index_1 ("0.1, 0.6"); index_2 ("0, 0.01"); values ("0.1, 0.2", "0.3, 0.4"); }
      }
    }
  }
}
)";

Model senses() { return readModel(parseLibertyText(kSenses, "senses.lib")); }

// --- the samples ------------------------------------------------------------------

TEST(LibertyCheck, EverySamplePasses) {
  size_t top = 0, nested = 0;
  for (const auto &e : fs::recursive_directory_iterator(kSrc + "/samples")) {
    if (!e.is_regular_file() || e.path().extension() != ".lib")
      continue;
    (e.path().parent_path() == fs::path(kSrc + "/samples") ? top : nested)++;
    const Group lib = parseLibertyFile(e.path().string());
    const LibraryHeader h = readHeader(lib);
    std::vector<Cell> cells;
    for (const auto &name : cellNames(lib))
      cells.push_back(readCell(lib, name));
    EXPECT_EQ(cells.size(), 1u) << e.path();
    const std::vector<LibertyProblem> ps = checkLibrary(h, cells);
    EXPECT_TRUE(ps.empty()) << e.path() << ":\n" << listed(ps);
  }
  EXPECT_EQ(top, 7u);
  EXPECT_EQ(nested, 14u); // the shifted condition, and the cells from their layouts
}

TEST(LibertyCheck, TheSmallTextPasses) {
  Model m = senses();
  EXPECT_TRUE(checkCell(m.header, m.cell).empty()) << listed(checkCell(m.header, m.cell));
  EXPECT_TRUE(checkHeader(m.header).empty());
}

// --- signs ------------------------------------------------------------------------

TEST(LibertyCheck, TransitionMustBePositive) {
  Model m = readSample(kClkbuf);
  Table &t = arcOf(m.cell, "X", "A").tables.at("rise_transition");
  // At the smallest load, so that no load-axis neighbour judges it too.
  for (double bad : {0.0, -1e-6}) {
    t.values(2, 0) = bad;
    const auto ps = checkCell(m.header, m.cell);
    expectOne(ps, LibertyCheckId::TransitionNotPositive,
              "pin X timing related_pin A rise_transition [2,0]");
    EXPECT_EQ(ps.at(0).cell, "sky130_fd_sc_hd__lpflow_clkbufkapwr_2");
    EXPECT_DOUBLE_EQ(ps.at(0).value, bad);
    EXPECT_EQ(ps.at(0).expected, "> 0");
  }
  t.values(2, 0) = 1e-6;
  EXPECT_TRUE(checkCell(m.header, m.cell).empty());
}

TEST(LibertyCheck, ThreeStateDisableTransitionMayBeZero) {
  // The kit writes the transition of an output turning off as a scalar 0.
  Model m = readSample(kClkbuf);
  TimingArc &arc = arcOf(m.cell, "X", "A");
  arc.tables.at("fall_transition").values(0, 0) = 0;
  expectOne(checkCell(m.header, m.cell), LibertyCheckId::TransitionNotPositive,
            "fall_transition [0,0]");
  arc.timingType = "three_state_disable";
  EXPECT_TRUE(checkCell(m.header, m.cell).empty()) << listed(checkCell(m.header, m.cell));
  arc.tables.at("fall_transition").values(0, 0) = -1e-6;
  expectOne(checkCell(m.header, m.cell), LibertyCheckId::TransitionNotPositive,
            "timing_type three_state_disable fall_transition [0,0]");
}

TEST(LibertyCheck, CapacitancesMustBePositive) {
  Model m = readSample(kClkbuf);
  Pin &a = pinOf(m.cell, "A");
  ASSERT_TRUE(a.capacitance.has_value());
  EXPECT_NEAR(*a.capacitance, 0.001708661667, 1e-15);
  a.capacitance = 0.0;
  auto ps = checkCell(m.header, m.cell);
  expectOne(ps, LibertyCheckId::CapacitanceNotPositive, "pin A capacitance");
  EXPECT_EQ(ps.at(0).text(), "LIB-0148 cell sky130_fd_sc_hd__lpflow_clkbufkapwr_2 pin A "
                             "capacitance = 0: expected > 0");
  a.capacitance = 1e-9;
  a.fallCapacitance = 0.0;
  expectOne(checkCell(m.header, m.cell), LibertyCheckId::CapacitanceNotPositive,
            "pin A fall_capacitance");
  a.fallCapacitance = 1e-9;
  EXPECT_TRUE(checkCell(m.header, m.cell).empty());

  Pin &x = pinOf(m.cell, "X");
  x.maxCapacitance = 0.0;
  expectOne(checkCell(m.header, m.cell), LibertyCheckId::MaxCapacitanceNotPositive,
            "pin X max_capacitance");
  x.maxCapacitance = 1e-6;
  x.maxTransition = -1e-6;
  expectOne(checkCell(m.header, m.cell), LibertyCheckId::MaxTransitionNotPositive,
            "pin X max_transition");
  x.maxTransition = 1e-6;
  EXPECT_TRUE(checkCell(m.header, m.cell).empty());
}

TEST(LibertyCheck, LeakageMustNotBeNegative) {
  Model m = readSample(kClkbuf);
  ASSERT_EQ(m.cell.leakagePowers.size(), 2u);
  m.cell.leakagePowers[1].value = -1e-9;
  auto ps = checkCell(m.header, m.cell);
  expectOne(ps, LibertyCheckId::LeakageNegative, "leakage_power when \"!A\" value");
  EXPECT_EQ(ps.at(0).expected, ">= 0");
  m.cell.leakagePowers[1].value = 0;
  EXPECT_TRUE(checkCell(m.header, m.cell).empty());
  m.cell.cellLeakagePower = -1e-9;
  expectOne(checkCell(m.header, m.cell), LibertyCheckId::CellLeakageNegative,
            "cell_leakage_power");
  m.cell.cellLeakagePower = 0.0;
  EXPECT_TRUE(checkCell(m.header, m.cell).empty());
}

TEST(LibertyCheck, NegativeEnergyPasses) {
  Model m = readSample(kClkbuf);
  InternalPower &ip = pinOf(m.cell, "X").internalPowers.at(0);
  ip.risePower.values(3, 3) = -0.5;
  ip.fallPower.values(0, 6) = -1e-3;
  EXPECT_TRUE(checkCell(m.header, m.cell).empty()) << listed(checkCell(m.header, m.cell));
}

TEST(LibertyCheck, NegativeConstraintsPassAndPulseWidthMustBePositive) {
  Model m = readSample(kLatch);
  Table &hold = arcOf(m.cell, "D", "SLEEP_B", "hold_falling").tables.at("rise_constraint");
  hold.values(0, 0) = -0.9;
  Table &setup = arcOf(m.cell, "D", "SLEEP_B", "setup_falling").tables.at("fall_constraint");
  setup.values(2, 2) = -0.9;
  EXPECT_TRUE(checkCell(m.header, m.cell).empty()) << listed(checkCell(m.header, m.cell));

  Table &mpw = arcOf(m.cell, "SLEEP_B", "SLEEP_B", "min_pulse_width").tables.at("rise_constraint");
  EXPECT_NEAR(mpw.values(0, 1), 0.8333333333, 1e-12);
  mpw.values(0, 1) = 0;
  expectOne(checkCell(m.header, m.cell), LibertyCheckId::PulseWidthNotPositive,
            "pin SLEEP_B timing related_pin SLEEP_B timing_type min_pulse_width "
            "rise_constraint [1]");
  mpw.values(0, 1) = 1e-6;
  EXPECT_TRUE(checkCell(m.header, m.cell).empty());
}

// --- delays -----------------------------------------------------------------------

TEST(LibertyCheck, DelayMayBeNegativeButNotBeforeTheInputRamp) {
  Model m = readSample(kClkbuf);
  Table &t = arcOf(m.cell, "X", "A").tables.at("cell_rise");
  ASSERT_DOUBLE_EQ(t.index1.at(6), 1.5);
  // positive_unate: the input rises; its 20-80% slew of 1.5 ns is a 0-100%
  // ramp of 2.5 ns that starts 1.25 ns before its 50% crossing.
  const double bound = -1.25;
  t.values(6, 0) = bound - 1e-6;
  auto ps = checkCell(m.header, m.cell);
  expectOne(ps, LibertyCheckId::DelayBeforeInput, "pin X timing related_pin A cell_rise [6,0]");
  EXPECT_EQ(ps.at(0).expected,
            ">= -1.25 at slew 1.5: a delay may be negative, but not earlier than the input "
            "ramp's start");
  EXPECT_EQ(ps.at(0).text().find('\n'), std::string::npos);
  t.values(6, 0) = bound + 1e-6;
  EXPECT_TRUE(checkCell(m.header, m.cell).empty());
  // At the smallest slew the same delay is far before the ramp.
  t.values(0, 0) = -0.01;
  expectOne(checkCell(m.header, m.cell), LibertyCheckId::DelayBeforeInput, "cell_rise [0,0]");
}

// --- along the load axis ------------------------------------------------------------

TEST(LibertyCheck, DelayDoesNotFallWithLoad) {
  Model m = readSample(kClkbuf);
  Table &t = arcOf(m.cell, "X", "A").tables.at("cell_fall");
  const double before = t.values(3, 2);
  // A fall is allowed within max(0.1%, 2e-4 ns) of the smaller load's delay.
  const double allowed = std::max(1e-3 * std::fabs(before), 2e-4);
  t.values(3, 3) = before - allowed - 1e-7;
  auto ps = checkCell(m.header, m.cell);
  expectOne(ps, LibertyCheckId::DelayFallsWithLoad, "pin X timing related_pin A cell_fall [3,3]");
  t.values(3, 3) = before - allowed + 1e-7;
  EXPECT_TRUE(checkCell(m.header, m.cell).empty()) << listed(checkCell(m.header, m.cell));
}

TEST(LibertyCheck, NoJumpAlongTheLoad) {
  Model m = readSample(kClkbuf);
  TimingArc &arc = arcOf(m.cell, "X", "A");
  const std::vector<double> &load = arc.tables.at("cell_rise").index2;
  ASSERT_GT(load.at(6), load.at(5));
  for (const char *kind : {"cell_rise", "fall_transition"}) {
    Model k = m;
    Table &t = arcOf(k.cell, "X", "A").tables.at(kind);
    const double v5 = t.values(4, 5);
    ASSERT_GE(v5, 0.005) << kind;
    const double bound = 100 * v5 * load[6] / load[5];
    t.values(4, 6) = bound * (1 + 1e-9);
    expectOne(checkCell(k.header, k.cell), LibertyCheckId::TimingJumpWithLoad,
              std::string(kind) + " [4,6]");
    t.values(4, 6) = bound * (1 - 1e-9);
    EXPECT_TRUE(checkCell(k.header, k.cell).empty()) << kind;
    // The value of the sample 10^6 too large at the last load: caught
    // without any simulation.
    Model big = m;
    arcOf(big.cell, "X", "A").tables.at(kind).values(4, 6) *= 1e6;
    EXPECT_FALSE(checkCell(big.header, big.cell).empty()) << kind;
  }
  // A transition does not drop below a tenth of its smaller-load neighbour.
  Table &tr = arc.tables.at("rise_transition");
  const double v2 = tr.values(1, 2);
  ASSERT_GE(v2, 0.005);
  tr.values(1, 3) = v2 / 10 * (1 - 1e-9);
  auto ps = checkCell(m.header, m.cell);
  ASSERT_EQ(ps.size(), 1u) << listed(ps);
  EXPECT_EQ(static_cast<int>(ps[0].id), static_cast<int>(LibertyCheckId::TimingJumpWithLoad));
  tr.values(1, 3) = v2 / 10 * (1 + 1e-9);
  // The next load's value may now be a jump from the lowered one: only the
  // drop itself is judged here.
  for (const LibertyProblem &p : checkCell(m.header, m.cell))
    EXPECT_EQ(p.entry.find("rise_transition [1,3]"), std::string::npos) << p.text();
}

TEST(LibertyCheck, TheInputEdgeFollowsTheSense) {
  // At slew 0.6 the rising input's ramp starts 0.6 x 50/60 = 0.5 ns before
  // its threshold, the falling input's 0.6 x 30/60 = 0.3 ns.
  struct Case {
    const char *related, *table;
    double bound;
  };
  for (const Case &c : {Case{"A", "cell_rise", -0.5}, Case{"A", "cell_fall", -0.3},
                        Case{"B", "cell_rise", -0.3}, Case{"C", "cell_rise", -0.5}}) {
    Model m = senses();
    Table &t = arcOf(m.cell, "Y", c.related).tables.at(c.table);
    t.values(1, 0) = c.bound - 1e-6;
    expectOne(checkCell(m.header, m.cell), LibertyCheckId::DelayBeforeInput,
              std::string("related_pin ") + c.related + " " + c.table + " [1,0]");
    t.values(1, 0) = c.bound + 1e-6;
    EXPECT_TRUE(checkCell(m.header, m.cell).empty()) << c.related << " " << c.table;
  }
}

// --- axes, shape, NaN --------------------------------------------------------------

TEST(LibertyCheck, IndexMustIncreaseStrictly) {
  Model m = readSample(kClkbuf);
  Table &t = arcOf(m.cell, "X", "A").tables.at("cell_fall");
  const double i3 = t.index2.at(3);
  t.index2.at(4) = i3; // equal neighbours
  auto ps = checkCell(m.header, m.cell);
  expectOne(ps, LibertyCheckId::IndexNotIncreasing, "cell_fall index_2[4]");
  EXPECT_DOUBLE_EQ(ps.at(0).value, 0.0118742);
  t.index2.at(4) = i3 * 0.5; // decreasing
  expectOne(checkCell(m.header, m.cell), LibertyCheckId::IndexNotIncreasing,
            "cell_fall index_2[4]");
  t.index2.at(4) = i3 * 1.0001;
  EXPECT_TRUE(checkCell(m.header, m.cell).empty());
}

TEST(LibertyCheck, SlewAxesArePositiveAndLoadAxesNotNegative) {
  Model m = readSample(kClkbuf);
  Table &t = arcOf(m.cell, "X", "A").tables.at("rise_transition");
  t.index1.at(0) = 0;
  expectOne(checkCell(m.header, m.cell), LibertyCheckId::SlewIndexNotPositive,
            "rise_transition index_1[0]");
  t.index1.at(0) = 1e-6;
  EXPECT_TRUE(checkCell(m.header, m.cell).empty());
  t.index2.at(0) = -1e-6;
  expectOne(checkCell(m.header, m.cell), LibertyCheckId::LoadIndexNegative,
            "rise_transition index_2[0]");
  t.index2.at(0) = 0;
  EXPECT_TRUE(checkCell(m.header, m.cell).empty());
}

TEST(LibertyCheck, ShapeMatchesTheIndices) {
  Model m = readSample(kClkbuf);
  Table &t = arcOf(m.cell, "X", "A").tables.at("cell_fall");
  t.index1.pop_back(); // 6 slews for 7 rows
  auto ps = checkCell(m.header, m.cell);
  expectOne(ps, LibertyCheckId::ShapeIndex1, "cell_fall values");
  EXPECT_DOUBLE_EQ(ps.at(0).value, 7);
  EXPECT_EQ(ps.at(0).expected, "6 rows, the length of index_1");

  Model n = readSample(kLatch);
  Table &power = pinOf(n.cell, "D").internalPowers.at(0).risePower;
  ASSERT_EQ(power.values.rows(), 1);
  ASSERT_EQ(power.values.cols(), 7);
  power.values.conservativeResize(2, 7); // a 1-D table has one row
  power.values.row(1) = power.values.row(0);
  expectOne(checkCell(n.header, n.cell), LibertyCheckId::ShapeIndex2, "rise_power values");
}

TEST(LibertyCheck, NaNFails) {
  Model m = readSample(kClkbuf);
  arcOf(m.cell, "X", "A").tables.at("cell_fall").values(3, 4) = kNaN;
  auto ps = checkCell(m.header, m.cell);
  expectOne(ps, LibertyCheckId::NonFiniteValue, "cell_fall [3,4]");
  EXPECT_TRUE(std::isnan(ps.at(0).value));
  EXPECT_NE(ps.at(0).text().find("= NaN: expected a finite number"), std::string::npos)
      << ps.at(0).text();

  // In an energy, which has no sign to break, and in an index and a scalar.
  Model e = readSample(kClkbuf);
  pinOf(e.cell, "X").internalPowers.at(0).fallPower.values(1, 1) = kNaN;
  expectOne(checkCell(e.header, e.cell), LibertyCheckId::NonFiniteValue, "fall_power [1,1]");
  Model i = readSample(kClkbuf);
  arcOf(i.cell, "X", "A").tables.at("cell_rise").index1.at(2) = kNaN;
  expectOne(checkCell(i.header, i.cell), LibertyCheckId::NonFiniteIndex,
            "cell_rise index_1[2]");
  Model s = readSample(kClkbuf);
  pinOf(s.cell, "A").riseCapacitance = kNaN;
  expectOne(checkCell(s.header, s.cell), LibertyCheckId::NonFiniteValue,
            "pin A rise_capacitance");
}

TEST(LibertyCheck, HeaderThresholdsGiveASpan) {
  Model m = senses();
  m.header.slewUpperThresholdPctFall = 20;
  const auto ps = checkHeader(m.header);
  ASSERT_EQ(ps.size(), 1u) << listed(ps);
  EXPECT_EQ(static_cast<int>(ps[0].id), 155);
  EXPECT_EQ(ps[0].where(), "library slew_upper_threshold_pct_fall");
  EXPECT_EQ(checkLibrary(m.header, {m.cell}).size(), 1u);
}

// --- the list ---------------------------------------------------------------------

TEST(LibertyCheck, FormatterListsTwentyAndCountsTheRest) {
  Model m = readSample(kClkbuf);
  Table &t = arcOf(m.cell, "X", "A").tables.at("cell_fall");
  for (int k = 0; k < 25; ++k)
    t.values(k / 7, k % 7) = kNaN;
  const auto ps = checkCell(m.header, m.cell);
  ASSERT_EQ(ps.size(), 25u);
  const std::string text = formatProblems(ps);
  EXPECT_EQ(std::count(text.begin(), text.end(), '\n'), 20); // 20 problems, then the rest
  EXPECT_NE(text.find("- LIB-0140 cell sky130_fd_sc_hd__lpflow_clkbufkapwr_2 pin X timing "
                      "related_pin A cell_fall [0,0] = NaN"),
            std::string::npos)
      << text;
  EXPECT_NE(text.find("cell_fall [2,5] = NaN"), std::string::npos) << text; // the 20th
  EXPECT_EQ(text.find("cell_fall [2,6]"), std::string::npos) << text;       // the 21st
  const std::string tail = "\n… and 5 more";
  EXPECT_EQ(text.substr(text.size() - tail.size()), tail) << text;
  EXPECT_EQ(formatProblems({}), "");
}

TEST(LibertyCheck, IdsAreUniqueAndOnlyTheirs) {
  std::set<int> ids;
  for (LibertyCheckId id : allLibertyCheckIds()) {
    const int n = static_cast<int>(id);
    EXPECT_TRUE(ids.insert(n).second) << n;
    EXPECT_GE(n, 140);
    EXPECT_LE(n, 169);
  }
  EXPECT_EQ(ids.size(), 18u);
  // No message of the LIB module elsewhere uses one of the check's ids.
  const std::regex re(R"re(\(\s*"LIB"\s*,\s*(1[4-6][0-9])\s*,)re");
  for (const char *folder : {"/src", "/app"})
    for (const auto &e : fs::recursive_directory_iterator(kSrc + folder)) {
      if (!e.is_regular_file())
        continue;
      std::ifstream in(e.path());
      std::stringstream ss;
      ss << in.rdbuf();
      const std::string text = ss.str();
      std::smatch hit;
      EXPECT_FALSE(std::regex_search(text, hit, re))
          << e.path() << " uses LIB-" << hit.str(1) << ", an id of the Liberty check";
    }
}

// --- the writers ------------------------------------------------------------------

std::vector<std::string> filesIn(const std::string &dir) {
  std::vector<std::string> out;
  for (const auto &e : fs::directory_iterator(dir))
    out.push_back(e.path().filename().string());
  return out;
}

TEST(LibertyCheck, WriterRefusesACellThatFailsAndLeavesNoFile) {
  ScopedTempDir dir("yaps-check-writer");
  const std::string path = dir.path() + "/out.lib";
  Model m = readSample(kClkbuf);
  const Condition nominal{0, 0, 25};
  Cell broken = m.cell;
  arcOf(broken, "X", "A").tables.at("cell_rise").values(6, 0) = -10;
  std::string message;
  try {
    chr::writeCellLibrary(path, m.header, broken, "lpflow_clkbufkapwr_2", nominal,
                          chr::VthDefinition::ConstantCurrent, "characterised");
  } catch (const InternalError &e) {
    message = e.what();
  }
  EXPECT_NE(message.find("[ERROR CHR-0100]"), std::string::npos) << message;
  EXPECT_NE(message.find("cell sky130_fd_sc_hd__lpflow_clkbufkapwr_2 pin X timing related_pin A "
                         "cell_rise [6,0]"),
            std::string::npos)
      << message;
  EXPECT_NE(message.find("- LIB-0153 "), std::string::npos) << message;
  EXPECT_NE(message.find("= -10: expected >= -1.25"), std::string::npos) << message;
  EXPECT_TRUE(filesIn(dir.path()).empty()) << filesIn(dir.path()).front();

  chr::writeCellLibrary(path, m.header, m.cell, "lpflow_clkbufkapwr_2", nominal,
                        chr::VthDefinition::ConstantCurrent, "characterised");
  ASSERT_EQ(filesIn(dir.path()), std::vector<std::string>{"out.lib"});
  Model back = readSample(path);
  EXPECT_DOUBLE_EQ(arcOf(back.cell, "X", "A").tables.at("cell_rise").values(6, 0), 0.175059);
}

TEST(LibertyCheck, MergeRefusesAFileThatFails) {
  ScopedTempDir dir("yaps-check-merge");
  // A model file with a negative transition, written past the check as a
  // hand edit or an older Yaps would have.
  const Group lib = parseLibertyFile(kClkbuf);
  Model m = readModel(lib);
  arcOf(m.cell, "X", "A").tables.at("fall_transition").values(1, 1) = -0.02;
  WriteOptions wo;
  wo.libraryName = "edited";
  wo.extraStringAttributes.push_back({"yaps_condition", "dvthn=0mV dvthp=0mV temp=25C vth=cc"});
  const std::string edited = dir.path() + "/edited.lib";
  {
    std::ofstream out(edited);
    writeLiberty(out, m.header, {m.cell}, wo);
  }
  const std::string merged = dir.path() + "/merged.lib";
  std::string message;
  try {
    chr::writeMergedLibrary({kClkbuf, edited}, merged, "merged");
  } catch (const UserError &e) {
    message = e.what();
  }
  EXPECT_NE(message.find("[ERROR CHR-0101]"), std::string::npos) << message;
  EXPECT_NE(message.find(edited), std::string::npos) << message;
  EXPECT_NE(message.find("fall_transition [1,1] = -0.02: expected > 0"), std::string::npos)
      << message;
  EXPECT_FALSE(fs::exists(merged));
  EXPECT_EQ(filesIn(dir.path()), std::vector<std::string>{"edited.lib"});
}

} // namespace
