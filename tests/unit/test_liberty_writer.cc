// SPDX-License-Identifier: Apache-2.0
#include "liberty/LibertyReader.hh"
#include "liberty/LibertyWriter.hh"
#include "util/Message.hh"

#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

using namespace yaps::liberty;

namespace {

const std::string goldenPath =
    std::string(YAPS_SOURCE_DIR) + "/tests/cases/liberty/writer_golden.lib";

// A table whose values are distinct per position and per offset, so a
// transposed or swapped table is noticed.
Table makeTable(const std::string &tmpl, std::vector<double> i1,
                std::vector<double> i2, double offset) {
  Table t;
  t.templateName = tmpl;
  t.index1 = std::move(i1);
  t.index2 = std::move(i2);
  const Eigen::Index rows = t.index2.empty() ? 1 : static_cast<Eigen::Index>(t.index1.size());
  const Eigen::Index cols = t.index2.empty() ? static_cast<Eigen::Index>(t.index1.size())
                                             : static_cast<Eigen::Index>(t.index2.size());
  t.values.resize(rows, cols);
  for (Eigen::Index r = 0; r < rows; ++r)
    for (Eigen::Index c = 0; c < cols; ++c)
      t.values(r, c) = offset + 0.1 * static_cast<double>(r) + 0.01 * static_cast<double>(c) + 1.234567e-4;
  return t;
}

LibraryHeader makeHeader() {
  LibraryHeader h;
  h.name = "yaps_test";
  h.nomVoltage = 1.8;
  h.nomTemperature = 25;
  h.nomProcess = 1;
  h.voltageMap = {{"VPWR", 1.8}, {"VGND", 0}};
  h.templates = {
      {"lu_table_template", "del_2_2", {"input_net_transition", "total_output_net_capacitance"},
       {{0.01, 1.5}, {0.0005, 0.5}}},
      {"lu_table_template", "vio_2_2", {"related_pin_transition", "constrained_pin_transition"},
       {{0.01, 1.5}, {0.01, 1.5}}},
      {"power_lut_template", "pwr_out_2_2", {"input_transition_time", "total_output_net_capacitance"},
       {{0.01, 1.5}, {0.0005, 0.5}}},
      {"power_lut_template", "pwr_in_3", {"input_transition_time"}, {{0.01, 0.1, 1.5}}},
      {"lu_table_template", "constraint_3", {"related_pin_transition"}, {{0.01, 0.1, 1.5}}},
      {"lu_table_template", "unused_template", {"input_net_transition"}, {{1, 2}}},
  };
  return h;
}

std::vector<PgPin> pgPins(bool kapwr) {
  std::vector<PgPin> pins;
  if (kapwr)
    pins.push_back({"KAPWR", "backup_power", "KAPWR", "", ""});
  pins.push_back({"VGND", "primary_ground", "VGND", "VNB", ""});
  pins.push_back({"VNB", "pwell", "VNB", "", "device_layer"});
  pins.push_back({"VPB", "nwell", "VPB", "", "device_layer"});
  pins.push_back({"VPWR", "primary_power", "VPWR", "VPB", ""});
  return pins;
}

Pin inputPin(const std::string &name, double cap, const std::string &power) {
  Pin p;
  p.name = name;
  p.direction = "input";
  p.relatedPowerPin = power;
  p.relatedGroundPin = "VGND";
  p.capacitance = cap;
  p.riseCapacitance = cap * 1.05;
  p.fallCapacitance = cap * 0.95;
  p.maxTransition = 1.5;
  InternalPower ip;
  ip.relatedPgPin = power;
  ip.risePower = makeTable("pwr_in_3", {0.01, 0.1, 1.5}, {}, 0.003);
  ip.fallPower = makeTable("pwr_in_3", {0.01, 0.1, 1.5}, {}, -0.002);
  p.internalPowers.push_back(ip);
  return p;
}

std::vector<Cell> makeCells() {
  const std::vector<double> slew{0.01, 1.5}, load{0.0005, 0.5};
  Cell iso;
  iso.name = "yaps_test__isobuf_1";
  iso.footprint = "yaps_test__isobuf";
  iso.area = 12.5;
  iso.isIsolationCell = true;
  iso.leakagePowers = {{"A&!SLEEP", 0.0123}, {"!A&SLEEP", 0.00456}};
  iso.cellLeakagePower = 0.0084;
  iso.pgPins = pgPins(true);
  Pin a = inputPin("A", 0.0021, "VPWR");
  a.isolationCellDataPin = true;
  Pin sleep = inputPin("SLEEP", 0.0042, "KAPWR");
  sleep.isolationCellEnablePin = true;
  Pin x;
  x.name = "X";
  x.direction = "output";
  x.function = "(A&!SLEEP)";
  x.relatedPowerPin = "KAPWR";
  x.relatedGroundPin = "VGND";
  x.powerDownFunction = "(!KAPWR+VGND)";
  x.maxCapacitance = 0.5;
  x.maxTransition = 1.5;
  const char *related[] = {"A", "SLEEP"};
  const char *sense[] = {"positive_unate", "negative_unate"};
  for (int k = 0; k < 2; ++k) {
    TimingArc arc;
    arc.relatedPin = related[k];
    arc.timingSense = sense[k];
    arc.timingType = "combinational";
    arc.tables["cell_rise"] = makeTable("del_2_2", slew, load, 0.2 + k);
    arc.tables["cell_fall"] = makeTable("del_2_2", slew, load, 0.3 + k);
    arc.tables["rise_transition"] = makeTable("del_2_2", slew, load, 0.04 + k);
    arc.tables["fall_transition"] = makeTable("del_2_2", slew, load, 0.05 + k);
    x.timings.push_back(arc);
    InternalPower ip;
    ip.relatedPin = related[k];
    ip.relatedPgPin = "KAPWR";
    ip.risePower = makeTable("pwr_out_2_2", slew, load, 0.1 + k);
    ip.fallPower = makeTable("pwr_out_2_2", slew, load, -0.5 - k);
    x.internalPowers.push_back(ip);
  }
  x.internalPowers.push_back(InternalPower{}); // empty: not written
  iso.pins = {a, sleep, x};

  Cell latch;
  latch.name = "yaps_test__inputisolatch_1";
  latch.footprint = "yaps_test__inputisolatch";
  latch.area = 13.75;
  latch.isIsolationCell = true;
  latch.leakagePowers = {{"D&SLEEP_B&Q", 0.004}, {"!D&SLEEP_B&!Q", 0.01}};
  latch.pgPins = pgPins(false);
  latch.latch = Latch{"IQ", "IQ_N", "D", "SLEEP_B"};
  Pin d = inputPin("D", 0.0016, "VPWR");
  d.isolationCellDataPin = true;
  for (const char *type : {"setup_falling", "hold_falling"}) {
    TimingArc arc;
    arc.relatedPin = "SLEEP_B";
    arc.timingType = type;
    arc.tables["rise_constraint"] = makeTable("vio_2_2", slew, slew, 0.11);
    arc.tables["fall_constraint"] = makeTable("vio_2_2", slew, slew, -0.13);
    d.timings.push_back(arc);
  }
  Pin en = inputPin("SLEEP_B", 0.0017, "VPWR");
  en.clock = true;
  en.isolationCellEnablePin = true;
  {
    TimingArc mpw;
    mpw.relatedPin = "SLEEP_B";
    mpw.relatedOutputPin = "Q";
    mpw.timingType = "min_pulse_width";
    mpw.tables["rise_constraint"] = makeTable("constraint_3", {0.01, 0.1, 1.5}, {}, 0.2);
    en.timings.push_back(mpw);
  }
  latch.comments = {"pin Q: max_capacitance 0.2 pF is the largest characterised load"};
  Pin q;
  q.name = "Q";
  q.direction = "output";
  q.function = "IQ";
  q.relatedPowerPin = "VPWR";
  q.relatedGroundPin = "VGND";
  q.maxCapacitance = 0.2;
  for (const char *rel : {"D", "SLEEP_B"}) {
    TimingArc arc;
    arc.relatedPin = rel;
    arc.timingSense = std::string(rel) == "D" ? "positive_unate" : "non_unate";
    arc.timingType = std::string(rel) == "D" ? "combinational" : "rising_edge";
    arc.tables["cell_rise"] = makeTable("del_2_2", slew, load, 0.25);
    arc.tables["cell_fall"] = makeTable("del_2_2", slew, load, 0.35);
    arc.tables["rise_transition"] = makeTable("del_2_2", slew, load, 0.045);
    arc.tables["fall_transition"] = makeTable("del_2_2", slew, load, 0.055);
    q.timings.push_back(arc);
  }
  latch.pins = {d, en, q};
  return {iso, latch};
}

WriteOptions makeOptions() {
  WriteOptions o;
  o.libraryName = "yaps_test_tt_025C_1v80";
  o.comments = {"Written by the Yaps writer test.", "Values are made up."};
  o.operatingConditionsName = "tt_025C_1v80";
  o.extraStringAttributes = {{"yaps_version", "test"}};
  o.voltageMap = {{"VPWR", 1.8}, {"KAPWR", 1.8}, {"VGND", 0}, {"VPB", 1.8}, {"VNB", 0}};
  return o;
}

std::string writeToString() {
  std::ostringstream out;
  writeLiberty(out, makeHeader(), makeCells(), makeOptions());
  return out.str();
}

void expectTablesEqual(const Table &a, const Table &b, const std::string &what) {
  EXPECT_EQ(a.templateName, b.templateName) << what;
  EXPECT_EQ(a.index1, b.index1) << what;
  EXPECT_EQ(a.index2, b.index2) << what;
  ASSERT_EQ(a.values.rows(), b.values.rows()) << what;
  ASSERT_EQ(a.values.cols(), b.values.cols()) << what;
  EXPECT_TRUE(a.values.isApprox(b.values, 1e-9)) << what;
}

} // namespace

// Set YAPS_UPDATE_GOLDEN=1 to rewrite the golden file after a deliberate change.
TEST(LibertyWriter, Golden) {
  std::string text = writeToString();
  if (std::getenv("YAPS_UPDATE_GOLDEN"))
    std::ofstream(goldenPath) << text; // then compared like any run
  std::ifstream in(goldenPath);
  ASSERT_TRUE(in) << goldenPath;
  std::stringstream golden;
  golden << in.rdbuf();
  EXPECT_EQ(text, golden.str());
}

TEST(LibertyWriter, LeavesOutEmptyAndUnused) {
  std::string text = writeToString();
  EXPECT_EQ(text.find("unused_template"), std::string::npos);
  EXPECT_NE(text.find("define(yaps_version, library, string);"), std::string::npos);
  EXPECT_NE(text.find("default_operating_conditions : \"tt_025C_1v80\";"), std::string::npos);
  // Two output power groups on X; the empty third one is left out.
  Group lib = parseLibertyText(text, "written");
  Cell iso = readCell(lib, "yaps_test__isobuf_1");
  EXPECT_EQ(iso.findPin("X")->internalPowers.size(), 2u);
}

TEST(LibertyWriter, RoundTrip) {
  LibraryHeader header = makeHeader();
  std::vector<Cell> cells = makeCells();
  WriteOptions options = makeOptions();
  std::ostringstream out;
  writeLiberty(out, header, cells, options);
  Group lib = parseLibertyText(out.str(), "written");

  LibraryHeader h = readHeader(lib);
  EXPECT_EQ(h.name, options.libraryName);
  EXPECT_EQ(h.timeUnit, header.timeUnit);
  EXPECT_EQ(h.leakagePowerUnit, header.leakagePowerUnit);
  EXPECT_EQ(h.capacitiveLoadUnitName, header.capacitiveLoadUnitName);
  EXPECT_DOUBLE_EQ(h.nomVoltage, header.nomVoltage);
  EXPECT_DOUBLE_EQ(h.slewUpperThresholdPctFall, header.slewUpperThresholdPctFall);
  EXPECT_DOUBLE_EQ(h.defaultMaxTransition, header.defaultMaxTransition);
  EXPECT_EQ(h.voltageMap, options.voltageMap);
  ASSERT_EQ(h.templates.size(), 5u); // every one but unused_template
  for (const TableTemplate &t : h.templates) {
    const TableTemplate *orig = header.findTemplate(t.name);
    ASSERT_NE(orig, nullptr);
    EXPECT_EQ(t.kind, orig->kind);
    EXPECT_EQ(t.variables, orig->variables);
    EXPECT_EQ(t.indices, orig->indices);
  }
  const Group *oc = lib.findGroup("operating_conditions", "tt_025C_1v80");
  ASSERT_NE(oc, nullptr);
  EXPECT_EQ(oc->attributeValue("temperature"), "25");
  EXPECT_EQ(lib.attributeValue("yaps_version"), "test");

  ASSERT_EQ(cellNames(lib).size(), cells.size());
  for (const Cell &orig : cells) {
    Cell c = readCell(lib, orig.name);
    EXPECT_EQ(c.footprint, orig.footprint);
    EXPECT_DOUBLE_EQ(c.area, orig.area);
    EXPECT_EQ(c.isIsolationCell, orig.isIsolationCell);
    EXPECT_EQ(c.cellLeakagePower, orig.cellLeakagePower);
    ASSERT_EQ(c.leakagePowers.size(), orig.leakagePowers.size());
    for (size_t i = 0; i < c.leakagePowers.size(); ++i) {
      EXPECT_EQ(c.leakagePowers[i].when, orig.leakagePowers[i].when);
      EXPECT_DOUBLE_EQ(c.leakagePowers[i].value, orig.leakagePowers[i].value);
    }
    ASSERT_EQ(c.pgPins.size(), orig.pgPins.size());
    for (size_t i = 0; i < c.pgPins.size(); ++i) {
      EXPECT_EQ(c.pgPins[i].name, orig.pgPins[i].name);
      EXPECT_EQ(c.pgPins[i].pgType, orig.pgPins[i].pgType);
      EXPECT_EQ(c.pgPins[i].voltageName, orig.pgPins[i].voltageName);
      EXPECT_EQ(c.pgPins[i].relatedBiasPin, orig.pgPins[i].relatedBiasPin);
      EXPECT_EQ(c.pgPins[i].physicalConnection, orig.pgPins[i].physicalConnection);
    }
    EXPECT_EQ(c.latch.has_value(), orig.latch.has_value());
    if (c.latch && orig.latch) {
      EXPECT_EQ(c.latch->iq, orig.latch->iq);
      EXPECT_EQ(c.latch->iqn, orig.latch->iqn);
      EXPECT_EQ(c.latch->dataIn, orig.latch->dataIn);
      EXPECT_EQ(c.latch->enable, orig.latch->enable);
    }
    ASSERT_EQ(c.pins.size(), orig.pins.size());
    for (size_t i = 0; i < c.pins.size(); ++i) {
      const Pin &p = c.pins[i], &o = orig.pins[i];
      const std::string where = orig.name + "/" + o.name;
      EXPECT_EQ(p.name, o.name);
      EXPECT_EQ(p.direction, o.direction) << where;
      EXPECT_EQ(p.function, o.function) << where;
      EXPECT_EQ(p.relatedPowerPin, o.relatedPowerPin) << where;
      EXPECT_EQ(p.relatedGroundPin, o.relatedGroundPin) << where;
      EXPECT_EQ(p.powerDownFunction, o.powerDownFunction) << where;
      EXPECT_EQ(p.clock, o.clock) << where;
      EXPECT_EQ(p.isolationCellEnablePin, o.isolationCellEnablePin) << where;
      EXPECT_EQ(p.isolationCellDataPin, o.isolationCellDataPin) << where;
      EXPECT_EQ(p.capacitance, o.capacitance) << where;
      EXPECT_EQ(p.riseCapacitance, o.riseCapacitance) << where;
      EXPECT_EQ(p.fallCapacitance, o.fallCapacitance) << where;
      EXPECT_EQ(p.maxTransition, o.maxTransition) << where;
      EXPECT_EQ(p.maxCapacitance, o.maxCapacitance) << where;
      ASSERT_EQ(p.timings.size(), o.timings.size()) << where;
      for (size_t k = 0; k < p.timings.size(); ++k) {
        const TimingArc &pa = p.timings[k], &oa = o.timings[k];
        EXPECT_EQ(pa.relatedPin, oa.relatedPin) << where;
        EXPECT_EQ(pa.relatedOutputPin, oa.relatedOutputPin) << where;
        EXPECT_EQ(pa.timingSense, oa.timingSense) << where;
        EXPECT_EQ(pa.timingType, oa.timingType) << where;
        EXPECT_EQ(pa.when, oa.when) << where;
        ASSERT_EQ(pa.tables.size(), oa.tables.size()) << where;
        for (const auto &[kind, table] : oa.tables)
          expectTablesEqual(pa.tables.at(kind), table, where + " " + kind);
      }
      size_t written = 0;
      for (const InternalPower &ip : o.internalPowers) {
        if (ip.risePower.empty() && ip.fallPower.empty())
          continue;
        ASSERT_LT(written, p.internalPowers.size()) << where;
        const InternalPower &rp = p.internalPowers[written++];
        EXPECT_EQ(rp.relatedPin, ip.relatedPin) << where;
        EXPECT_EQ(rp.relatedPgPin, ip.relatedPgPin) << where;
        EXPECT_EQ(rp.when, ip.when) << where;
        expectTablesEqual(rp.risePower, ip.risePower, where + " rise_power");
        expectTablesEqual(rp.fallPower, ip.fallPower, where + " fall_power");
      }
      EXPECT_EQ(written, p.internalPowers.size()) << where;
    }
  }
}

TEST(LibertyWriter, MissingTemplateIsNamed) {
  std::vector<Cell> cells = makeCells();
  cells[0].pins[2].timings[0].tables["cell_rise"].templateName = "no_such_template";
  std::ostringstream out;
  try {
    writeLiberty(out, makeHeader(), cells, makeOptions());
    FAIL() << "no error";
  } catch (const yaps::UserError &e) {
    EXPECT_NE(std::string(e.what()).find("no_such_template"), std::string::npos);
  }
}

// Each of these would make OpenSTA warn; the writer refuses them instead.
TEST(LibertyWriter, RefusesWhatOpenStaWarnsAbout) {
  auto expectRefused = [](std::vector<Cell> cells, const char *needle) {
    std::ostringstream out;
    try {
      writeLiberty(out, makeHeader(), cells, makeOptions());
      ADD_FAILURE() << "no error for " << needle;
    } catch (const yaps::UserError &e) {
      EXPECT_NE(std::string(e.what()).find(needle), std::string::npos) << e.what();
    }
  };
  {
    std::vector<Cell> cells = makeCells();
    cells[0].pins[2].timings[0].relatedPin = "Z";
    expectRefused(cells, "'Z' is not a pin");
  }
  {
    std::vector<Cell> cells = makeCells();
    cells[0].pins[2].internalPowers[0].relatedPgPin = "VDD";
    expectRefused(cells, "'VDD' is not a pin");
  }
  {
    std::vector<Cell> cells = makeCells();
    cells[0].leakagePowers[0].when = "Q&!SLEEP";
    expectRefused(cells, "'Q' is not a pin");
  }
  {
    std::vector<Cell> cells = makeCells();
    cells[0].pins[2].timings[0].tables["cell_rise"].index1 = {0.5, 0.1};
    expectRefused(cells, "do not increase");
  }
  {
    std::vector<Cell> cells = makeCells();
    cells[0].pins[0].internalPowers[0].risePower.values.resize(1, 2);
    cells[0].pins[0].internalPowers[0].risePower.values << 0.1, 0.2;
    expectRefused(cells, "does not match");
  }
  {
    std::vector<Cell> cells = makeCells();
    cells[0].pins[2].timings[1].tables["cell_fall"].values(0, 0) = std::nan("");
    expectRefused(cells, "NaN");
  }
}

// nom_temperature and nom_voltage name the characterised condition, not the
// reference header's 25 C (Liberty: the characterisation point).
TEST(LibertyWriter, NominalConditionIsTheCharacterisedOne) {
  WriteOptions o = makeOptions();
  o.temperature = 70;
  o.voltage = 1.6;
  std::ostringstream out;
  writeLiberty(out, makeHeader(), makeCells(), o);
  LibraryHeader h = readHeader(parseLibertyText(out.str(), "written"));
  EXPECT_DOUBLE_EQ(h.nomTemperature, 70);
  EXPECT_DOUBLE_EQ(h.nomVoltage, 1.6);
  EXPECT_NE(makeHeader().nomTemperature, 70);
}
