// SPDX-License-Identifier: Apache-2.0
#include "liberty/LibertyReader.hh"
#include "util/Message.hh"

#include <gtest/gtest.h>

#include <algorithm>
#include <cstdlib>

using namespace yaps::liberty;

namespace {

// The shipped library, parsed once for all tests of this file.
class ShippedLibrary : public ::testing::Test {
protected:
  static void SetUpTestSuite() {
    const char *pdk = std::getenv("PDK_ROOT");
    if (!pdk)
      return;
    lib_ = std::make_unique<Group>(parseLibertyFile(
        std::string(pdk) +
        "/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"));
  }
  static void TearDownTestSuite() { lib_.reset(); }
  void SetUp() override {
    ASSERT_TRUE(lib_) << "PDK_ROOT must point at the folder holding sky130A: "
                         "these tests read the kit's shipped Liberty";
  }
  static std::unique_ptr<Group> lib_;
};
std::unique_ptr<Group> ShippedLibrary::lib_;

} // namespace

TEST(LibertyReader, SmallCase) {
  Group lib = parseLibertyFile(std::string(YAPS_SOURCE_DIR) +
                               "/tests/cases/liberty/small.lib");
  LibraryHeader h = readHeader(lib);
  EXPECT_EQ(h.name, "tiny");
  EXPECT_DOUBLE_EQ(h.nomVoltage, 1.5);
  ASSERT_EQ(h.voltageMap.size(), 2u);
  EXPECT_EQ(h.voltageMap[0].first, "VDD");
  ASSERT_NE(h.findTemplate("t2"), nullptr);
  EXPECT_EQ(h.findTemplate("t2")->indices[1], (std::vector<double>{1, 2}));
  EXPECT_EQ(cellNames(lib), (std::vector<std::string>{"INV"}));
  Cell inv = readCell(lib, "INV");
  EXPECT_DOUBLE_EQ(inv.area, 1.25);
  ASSERT_EQ(inv.pins.size(), 3u); // pin(A, B) is two pins
  ASSERT_NE(inv.findPin("B"), nullptr);
  EXPECT_DOUBLE_EQ(*inv.findPin("B")->capacitance, 0.002);
  const Table &t = inv.findPin("Y")->timings.at(0).tables.at("cell_rise");
  EXPECT_EQ(t.templateName, "t2");
  EXPECT_EQ(t.index1, (std::vector<double>{0.1, 0.2}));
  ASSERT_EQ(t.values.rows(), 2);
  ASSERT_EQ(t.values.cols(), 2);
  EXPECT_DOUBLE_EQ(t.values(1, 0), 3.0);
  EXPECT_DOUBLE_EQ(t.values(1, 1), -0.45);
}

TEST(LibertyReader, UnknownCellIsNamed) {
  Group lib = parseLibertyText("library(l) { cell(A) { area : 1; } }", "t");
  try {
    readCell(lib, "NO_SUCH_CELL");
    FAIL() << "no error";
  } catch (const yaps::UserError &e) {
    EXPECT_NE(std::string(e.what()).find("NO_SUCH_CELL"), std::string::npos);
  }
}

TEST(LibertyReader, BadNumberIsNamed) {
  Group lib = parseLibertyText("library(l) {\n nom_voltage : abc;\n}", "t");
  try {
    readHeader(lib);
    FAIL() << "no error";
  } catch (const yaps::UserError &e) {
    EXPECT_NE(std::string(e.what()).find("nom_voltage"), std::string::npos) << e.what();
    EXPECT_NE(std::string(e.what()).find("line 2"), std::string::npos) << e.what();
  }
}

TEST_F(ShippedLibrary, Header) {
  LibraryHeader h = readHeader(*lib_);
  EXPECT_EQ(h.timeUnit, "1ns");
  EXPECT_EQ(h.leakagePowerUnit, "1nW");
  EXPECT_EQ(h.capacitiveLoadUnitName, "pf");
  EXPECT_DOUBLE_EQ(h.capacitiveLoadUnit, 1.0);
  EXPECT_DOUBLE_EQ(h.slewLowerThresholdPctRise, 20);
  EXPECT_DOUBLE_EQ(h.slewLowerThresholdPctFall, 20);
  EXPECT_DOUBLE_EQ(h.slewUpperThresholdPctRise, 80);
  EXPECT_DOUBLE_EQ(h.slewUpperThresholdPctFall, 80);
  EXPECT_DOUBLE_EQ(h.nomVoltage, 1.8);
  EXPECT_DOUBLE_EQ(h.nomTemperature, 25);
  EXPECT_DOUBLE_EQ(h.defaultMaxTransition, 1.5);
  const TableTemplate *del = h.findTemplate("del_1_7_7");
  ASSERT_NE(del, nullptr);
  EXPECT_EQ(del->kind, "lu_table_template");
  EXPECT_EQ(del->variables, (std::vector<std::string>{
                                "input_net_transition", "total_output_net_capacitance"}));
  ASSERT_EQ(del->indices.size(), 2u);
  EXPECT_EQ(del->indices[0].size(), 7u);
  EXPECT_EQ(del->indices[1].size(), 7u);
  ASSERT_NE(h.findTemplate("power_outputs_1"), nullptr);
  EXPECT_EQ(h.findTemplate("power_outputs_1")->kind, "power_lut_template");
  auto has = [&](const char *name) {
    return std::any_of(h.voltageMap.begin(), h.voltageMap.end(),
                       [&](const auto &v) { return v.first == name; });
  };
  EXPECT_TRUE(has("KAPWR"));
  EXPECT_TRUE(has("VPWR"));
  EXPECT_TRUE(has("VGND"));
  EXPECT_GT(cellNames(*lib_).size(), 400u);
}

TEST_F(ShippedLibrary, IsolationBufferKapwr) {
  Cell c = readCell(*lib_, "sky130_fd_sc_hd__lpflow_isobufsrckapwr_16");
  EXPECT_TRUE(c.isIsolationCell);
  EXPECT_GT(c.area, 0);
  EXPECT_EQ(c.footprint, "sky130_fd_sc_hd__isobufsrckapwr");
  EXPECT_TRUE(c.cellLeakagePower.has_value());
  ASSERT_EQ(c.leakagePowers.size(), 4u);
  EXPECT_FALSE(c.leakagePowers[0].when.empty());
  const PgPin *kapwr = c.findPgPin("KAPWR");
  ASSERT_NE(kapwr, nullptr);
  EXPECT_EQ(kapwr->pgType, "backup_power");
  EXPECT_EQ(c.findPgPin("VPB")->physicalConnection, "device_layer");

  const Pin *sleep = c.findPin("SLEEP");
  ASSERT_NE(sleep, nullptr);
  EXPECT_TRUE(sleep->isolationCellEnablePin);
  EXPECT_EQ(sleep->relatedPowerPin, "KAPWR");
  EXPECT_TRUE(c.findPin("A")->isolationCellDataPin);
  EXPECT_TRUE(c.findPin("A")->riseCapacitance.has_value());

  const Pin *x = c.findPin("X");
  ASSERT_NE(x, nullptr);
  EXPECT_EQ(x->direction, "output");
  EXPECT_EQ(x->function, "(A&!SLEEP)");
  EXPECT_EQ(x->powerDownFunction, "(!KAPWR+VGND)");
  EXPECT_TRUE(x->maxCapacitance.has_value());
  ASSERT_EQ(x->timings.size(), 2u);
  EXPECT_EQ(x->timings[0].relatedPin, "A");
  EXPECT_EQ(x->timings[0].timingSense, "positive_unate");
  EXPECT_EQ(x->timings[1].relatedPin, "SLEEP");
  EXPECT_EQ(x->timings[1].timingSense, "negative_unate");
  EXPECT_EQ(x->timings[0].timingType, "combinational");
  const Table &rise = x->timings[0].tables.at("cell_rise");
  EXPECT_EQ(rise.templateName, "del_1_7_7");
  EXPECT_EQ(rise.values.rows(), 7);
  EXPECT_EQ(rise.values.cols(), 7);
  EXPECT_EQ(x->timings[0].tables.size(), 4u);

  ASSERT_EQ(x->internalPowers.size(), 2u);
  const InternalPower &ip = x->internalPowers[0];
  EXPECT_EQ(ip.relatedPin, "A");
  EXPECT_EQ(ip.risePower.index2.size(), 7u);
  EXPECT_EQ(ip.fallPower.index2.size(), 7u);
  EXPECT_EQ(ip.risePower.values.rows(), 7);
  // Input-pin power tables are 1-D: one row.
  const InternalPower &inPower = sleep->internalPowers.at(0);
  EXPECT_EQ(inPower.risePower.values.rows(), 1);
  EXPECT_EQ(inPower.risePower.values.cols(), 7);
  EXPECT_TRUE(inPower.risePower.index2.empty());
  EXPECT_LT(inPower.risePower.values(0, 0), 0); // negative values survive
}

TEST_F(ShippedLibrary, InputIsolationLatch) {
  Cell c = readCell(*lib_, "sky130_fd_sc_hd__lpflow_inputisolatch_1");
  ASSERT_TRUE(c.latch.has_value());
  EXPECT_EQ(c.latch->iq, "IQ");
  EXPECT_EQ(c.latch->iqn, "IQ_N");
  EXPECT_EQ(c.latch->dataIn, "D");
  EXPECT_EQ(c.latch->enable, "SLEEP_B");
  EXPECT_EQ(c.leakagePowers.size(), 6u);
  const Pin *d = c.findPin("D");
  ASSERT_NE(d, nullptr);
  const TimingArc *setup = nullptr, *hold = nullptr;
  for (const TimingArc &arc : d->timings) {
    if (arc.timingType == "setup_falling") setup = &arc;
    if (arc.timingType == "hold_falling") hold = &arc;
  }
  ASSERT_NE(setup, nullptr);
  ASSERT_NE(hold, nullptr);
  EXPECT_EQ(setup->relatedPin, "SLEEP_B");
  for (const TimingArc *arc : {setup, hold})
    for (const char *kind : {"rise_constraint", "fall_constraint"}) {
      const Table &t = arc->tables.at(kind);
      EXPECT_EQ(t.values.rows(), 3) << kind;
      EXPECT_EQ(t.values.cols(), 3) << kind;
      EXPECT_EQ(t.index1.size(), 3u);
      EXPECT_EQ(t.index2.size(), 3u);
    }
  const Pin *q = c.findPin("Q");
  ASSERT_NE(q, nullptr);
  EXPECT_EQ(q->function, "IQ");
}

TEST(LibertyReader, NumberList) {
  EXPECT_EQ(parseNumberList("0.01, 0.5,1.5 ", "x"), (std::vector<double>{0.01, 0.5, 1.5}));
  EXPECT_THROW(parseNumberList("0.1, x", "x"), yaps::UserError);
}

// nan, inf and overflows read by strtod are refused wherever a number is.
TEST(LibertyReader, NonFiniteNumbersAreRefused) {
  for (const char *bad : {"nan", "inf", "-inf", "1e999", "NaN", "infinity"}) {
    const std::string b = bad;
    struct Place {
      std::string text;
      std::string where; // what the message names
      bool cell;
    };
    const Place places[] = {
        {"library(l) {\n nom_voltage : " + b + ";\n}", "line 2: nom_voltage", false},
        {"library(l) {\n voltage_map(VPWR, " + b + ");\n}", "line 2: voltage_map", false},
        {"library(l) {\n cell(C) {\n  pin(A) {\n   capacitance : " + b + ";\n  }\n }\n}",
         "line 4: capacitance", true},
        {"library(l) {\n cell(C) {\n  pin(Y) {\n   timing() {\n    cell_rise(scalar) {\n"
         "     values(\"" + b + "\");\n    }\n   }\n  }\n }\n}",
         "line 6: cell_rise values", true},
    };
    for (const Place &p : places) {
      const Group lib = parseLibertyText(p.text, "n.lib");
      std::string msg;
      try {
        if (p.cell)
          readCell(lib, "C");
        else
          readHeader(lib);
      } catch (const yaps::UserError &e) {
        msg = e.what();
      }
      EXPECT_NE(msg.find("[ERROR LIB-0116]"), std::string::npos) << bad << ": " << msg;
      EXPECT_NE(msg.find("n.lib " + p.where), std::string::npos) << msg;
      EXPECT_NE(msg.find("expected a finite number got '" + b + "'"), std::string::npos)
          << msg;
    }
  }
  // A number too small for a double is finite: it reads as (nearly) zero.
  const Group tiny = parseLibertyText("library(l) {\n nom_voltage : 1e-400;\n}", "t");
  EXPECT_EQ(readHeader(tiny).nomVoltage, 0.0);
  EXPECT_THROW(parseNumberList("0.1, inf", "x"), yaps::UserError);
}

TEST(LibertyReader, CellDefinedTwiceIsNamed) {
  const Group lib = parseLibertyText("library(l) {\n cell(A) { area : 1; }\n"
                                     " cell(B) { area : 2; }\n"
                                     " cell(A) { area : 3; }\n}",
                                     "twice.lib");
  for (int i = 0; i < 2; ++i) {
    std::string msg;
    try {
      if (i == 0)
        cellNames(lib);
      else
        readCell(lib, "A");
    } catch (const yaps::UserError &e) {
      msg = e.what();
    }
    EXPECT_NE(msg.find("[ERROR LIB-0120]"), std::string::npos) << msg;
    EXPECT_NE(msg.find("cell 'A'"), std::string::npos) << msg;
    EXPECT_NE(msg.find("twice.lib line 2 and line 4"), std::string::npos) << msg;
  }
  // The other cell is one of a kind and reads.
  EXPECT_EQ(readCell(lib, "B").area, 2.0);
}
