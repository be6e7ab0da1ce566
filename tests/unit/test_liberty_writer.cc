// SPDX-License-Identifier: Apache-2.0
#include "liberty/LibertyReader.hh"
#include "liberty/LibertyWriter.hh"
#include "util/Message.hh"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <optional>
#include <sstream>
#include <string>
#include <vector>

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

// Printing in other units: the sample characterised model, written in each
// unit the Liberty reference allows, states that unit, prints its values
// scaled into it and reads back to the same values in Yaps's units.
namespace {

const std::string samplePath =
    std::string(YAPS_SOURCE_DIR) + "/samples/lpflow_clkbufkapwr_2__n+0mV_p+0mV_25C.lib";
const std::string sampleCell = "sky130_fd_sc_hd__lpflow_clkbufkapwr_2";

struct Sample {
  LibraryHeader header;
  Cell cell;
};

Sample readSample() {
  const Group lib = parseLibertyFile(samplePath);
  return {readHeader(lib), readCell(lib, sampleCell)};
}

// The options the sample was written with, so that its condition, comments
// and library attributes come out as in the file.
WriteOptions sampleOptions(const LibraryHeader &h) {
  WriteOptions o;
  o.comments = {"Yaps characterised model of lpflow_clkbufkapwr_2 at dVthn = +0 mV, "
                "dVthp = +0 mV, T = 25 C",
                "Every value comes from ngspice runs of the kit's transistor netlist "
                "(sky130 tt models).",
                "ngspice controls: .option method=gear; largest transient step 5e-12 s, at most "
                "1/20 of the fastest edge; constraint searches: largest step 5e-12 s, 12 "
                "bisections.",
                "Threshold shifts move each device's constant-current threshold "
                "(100 nA*W/L at |Vds| = 50 mV) by the request, through calibrated delvto."};
  o.temperature = h.nomTemperature;
  o.voltage = h.nomVoltage;
  o.operatingConditionsName = "yaps_nP0mV_pP0mV_25C";
  o.extraStringAttributes = {{"yaps_condition", "dvthn=0mV dvthp=0mV temp=25C vth=cc"},
                             {"yaps_origin", "characterised"}};
  return o;
}

std::string writeSample(const Sample &s, const WriteOptions &o) {
  std::ostringstream out;
  writeLiberty(out, s.header, {s.cell}, o);
  return out.str();
}

std::string readFile(const std::string &path) {
  std::ifstream in(path);
  std::stringstream ss;
  ss << in.rdbuf();
  return ss.str();
}

// a and b agree within 1e-9 of the larger.
void expectClose(double a, double b, const std::string &what) {
  EXPECT_LE(std::fabs(a - b), 1e-9 * std::max(std::fabs(a), std::fabs(b))) << what;
}

void expectClose(const std::vector<double> &a, const std::vector<double> &b,
                 const std::string &what) {
  ASSERT_EQ(a.size(), b.size()) << what;
  for (size_t i = 0; i < a.size(); ++i)
    expectClose(a[i], b[i], what + "[" + std::to_string(i) + "]");
}

void expectClose(const std::optional<double> &a, const std::optional<double> &b,
                 const std::string &what) {
  ASSERT_EQ(a.has_value(), b.has_value()) << what;
  if (a)
    expectClose(*a, *b, what);
}

void expectClose(const Table &a, const Table &b, const std::string &what) {
  EXPECT_EQ(a.templateName, b.templateName) << what;
  expectClose(a.index1, b.index1, what + " index_1");
  expectClose(a.index2, b.index2, what + " index_2");
  ASSERT_EQ(a.values.rows(), b.values.rows()) << what;
  ASSERT_EQ(a.values.cols(), b.values.cols()) << what;
  for (Eigen::Index r = 0; r < a.values.rows(); ++r)
    for (Eigen::Index c = 0; c < a.values.cols(); ++c)
      expectClose(a.values(r, c), b.values(r, c),
                  what + " values[" + std::to_string(r) + "][" + std::to_string(c) + "]");
}

// Every number the header and cell hold agrees with the original.
void expectSameValues(const Sample &got, const Sample &want) {
  const LibraryHeader &h = got.header, &w = want.header;
  expectClose(h.nomVoltage, w.nomVoltage, "nom_voltage");
  expectClose(h.nomTemperature, w.nomTemperature, "nom_temperature");
  expectClose(h.nomProcess, w.nomProcess, "nom_process");
  expectClose(h.defaultMaxTransition, w.defaultMaxTransition, "default_max_transition");
  expectClose(h.slewLowerThresholdPctRise, w.slewLowerThresholdPctRise, "slew_lower_rise");
  expectClose(h.slewUpperThresholdPctFall, w.slewUpperThresholdPctFall, "slew_upper_fall");
  ASSERT_EQ(h.voltageMap.size(), w.voltageMap.size());
  for (size_t i = 0; i < h.voltageMap.size(); ++i) {
    EXPECT_EQ(h.voltageMap[i].first, w.voltageMap[i].first);
    expectClose(h.voltageMap[i].second, w.voltageMap[i].second,
                "voltage_map " + w.voltageMap[i].first);
  }
  ASSERT_EQ(h.templates.size(), w.templates.size());
  for (size_t i = 0; i < h.templates.size(); ++i) {
    EXPECT_EQ(h.templates[i].name, w.templates[i].name);
    EXPECT_EQ(h.templates[i].kind, w.templates[i].kind);
    EXPECT_EQ(h.templates[i].variables, w.templates[i].variables);
    ASSERT_EQ(h.templates[i].indices.size(), w.templates[i].indices.size());
    for (size_t k = 0; k < h.templates[i].indices.size(); ++k)
      expectClose(h.templates[i].indices[k], w.templates[i].indices[k],
                  w.templates[i].name + " index_" + std::to_string(k + 1));
  }

  const Cell &c = got.cell, &o = want.cell;
  expectClose(c.area, o.area, "area");
  expectClose(c.cellLeakagePower, o.cellLeakagePower, "cell_leakage_power");
  ASSERT_EQ(c.leakagePowers.size(), o.leakagePowers.size());
  for (size_t i = 0; i < c.leakagePowers.size(); ++i) {
    EXPECT_EQ(c.leakagePowers[i].when, o.leakagePowers[i].when);
    expectClose(c.leakagePowers[i].value, o.leakagePowers[i].value,
                "leakage_power " + o.leakagePowers[i].when);
  }
  ASSERT_EQ(c.pins.size(), o.pins.size());
  for (size_t i = 0; i < c.pins.size(); ++i) {
    const Pin &p = c.pins[i], &q = o.pins[i];
    const std::string where = "pin " + q.name;
    EXPECT_EQ(p.name, q.name);
    expectClose(p.capacitance, q.capacitance, where + " capacitance");
    expectClose(p.riseCapacitance, q.riseCapacitance, where + " rise_capacitance");
    expectClose(p.fallCapacitance, q.fallCapacitance, where + " fall_capacitance");
    expectClose(p.maxTransition, q.maxTransition, where + " max_transition");
    expectClose(p.maxCapacitance, q.maxCapacitance, where + " max_capacitance");
    ASSERT_EQ(p.timings.size(), q.timings.size()) << where;
    for (size_t k = 0; k < p.timings.size(); ++k) {
      ASSERT_EQ(p.timings[k].tables.size(), q.timings[k].tables.size()) << where;
      for (const auto &[kind, table] : q.timings[k].tables) {
        ASSERT_TRUE(p.timings[k].tables.count(kind)) << where << " " << kind;
        expectClose(p.timings[k].tables.at(kind), table, where + " " + kind);
      }
    }
    ASSERT_EQ(p.internalPowers.size(), q.internalPowers.size()) << where;
    for (size_t k = 0; k < p.internalPowers.size(); ++k) {
      expectClose(p.internalPowers[k].risePower, q.internalPowers[k].risePower,
                  where + " rise_power");
      expectClose(p.internalPowers[k].fallPower, q.internalPowers[k].fallPower,
                  where + " fall_power");
    }
  }
}

bool contains(const std::string &text, const std::string &part) {
  return text.find(part) != std::string::npos;
}

struct OutputUnits {
  std::string name; // names the test
  UnitTexts texts;
  // Lines or parts of lines the output holds: the unit attribute and values
  // of the sample in that unit.
  std::vector<std::string> printed;
};

void PrintTo(const OutputUnits &c, std::ostream *out) { *out << c.name; }

std::string outputName(const ::testing::TestParamInfo<OutputUnits> &info) {
  return info.param.name;
}

OutputUnits timeUnit(const std::string &unit, std::vector<std::string> printed) {
  UnitTexts t;
  t.time = unit;
  printed.insert(printed.begin(), "  time_unit : \"" + unit + "\";\n");
  return {"time_" + unit, t, printed};
}

OutputUnits voltageUnit(const std::string &unit, std::vector<std::string> printed) {
  UnitTexts t;
  t.voltage = unit;
  printed.insert(printed.begin(), "  voltage_unit : \"" + unit + "\";\n");
  return {"voltage_" + unit, t, printed};
}

// cellLeakage and whenA as printed: cell_leakage_power and the first
// leakage_power value.
OutputUnits leakageUnit(const std::string &unit, const std::string &cellLeakage,
                        const std::string &whenA) {
  UnitTexts t;
  t.leakagePower = unit;
  return {"leakage_" + unit, t,
          {"  leakage_power_unit : \"" + unit + "\";\n",
           "    cell_leakage_power : " + cellLeakage + ";\n", "      value : " + whenA + ";\n"}};
}

// The sample's cell_rise[0][0] (0.0539148 ns) as Yaps prints it.
const std::string cellRiseNs = "values(\"0.0539148, 0.0585168, ";

OutputUnits currentUnit(const std::string &unit) {
  UnitTexts t;
  t.current = unit;
  return {"current_" + unit, t, {"  current_unit : \"" + unit + "\";\n", cellRiseNs}};
}

OutputUnits resistanceUnit(const std::string &unit) {
  UnitTexts t;
  t.pullingResistance = unit;
  return {"resistance_" + unit, t,
          {"  pulling_resistance_unit : \"" + unit + "\";\n", cellRiseNs}};
}

// capacitive_load_unit(value, name) is printed as shown.
OutputUnits capacitanceUnit(const std::string &id, double value, const std::string &name,
                            const std::string &shown, std::vector<std::string> printed) {
  UnitTexts t;
  t.capacitiveLoad = value;
  t.capacitiveLoadName = name;
  printed.insert(printed.begin(), "  capacitive_load_unit(" + shown + ");\n");
  return {"capacitance_" + id, t, printed};
}

class LibertyWriterUnits : public ::testing::TestWithParam<OutputUnits> {};

} // namespace

TEST_P(LibertyWriterUnits, RoundTrip) {
  const OutputUnits &c = GetParam();
  const Sample original = readSample();
  WriteOptions o = sampleOptions(original.header);
  o.units = unitsFromTexts(c.texts, "test");
  const std::string text = writeSample(original, o);
  for (const std::string &part : c.printed)
    EXPECT_TRUE(contains(text, part)) << "missing: " << part;

  const Group lib = parseLibertyText(text, "written");
  const Sample back{readHeader(lib), readCell(lib, sampleCell)};
  EXPECT_EQ(back.header.timeUnit, "1ns");
  EXPECT_EQ(back.header.capacitiveLoadUnitName, "pf");
  expectSameValues(back, original);
  // operating_conditions is not part of the header; its voltage is read here.
  const Group *oc = lib.findGroup("operating_conditions", o.operatingConditionsName);
  ASSERT_NE(oc, nullptr);
  expectClose(parseNumberList(oc->attributeValue("voltage"), "voltage").at(0) *
                  o.units->voltage,
              original.header.nomVoltage, "operating_conditions voltage");
}

INSTANTIATE_TEST_SUITE_P(
    LibertyWriterTimeUnit, LibertyWriterUnits,
    ::testing::Values(
        timeUnit("1ps", {"values(\"53.9148, 58.5168, ", "default_max_transition : 1500;\n",
                         " max_transition : 1490.618;\n",
                         "index_1(\"1000, 2000, 3000, 4000, 5000, 6000, 7000\");\n",
                         "index_1(\"10, 23.0506, 53.1329, 122.474, 282.311, 650.743, 1500\");\n"}),
        timeUnit("10ps", {"values(\"5.39148, 5.85168, ", "default_max_transition : 150;\n",
                          " max_transition : 149.0618;\n",
                          "index_1(\"1, 2.30506, 5.31329, 12.2474, 28.2311, 65.0743, 150\");\n"}),
        timeUnit("100ps", {"values(\"0.539148, 0.585168, ", "default_max_transition : 15;\n",
                           " max_transition : 14.90618;\n",
                           "index_1(\"0.1, 0.230506, 0.531329, 1.22474, 2.82311, 6.50743, 15\""}),
        timeUnit("1ns", {cellRiseNs, "default_max_transition : 1.5;\n",
                         " max_transition : 1.490618;\n"})),
    outputName);

// Pin A's capacitance (0.001708661667 pF), pin X's max_capacitance
// (0.281992 pF), and rise_power[0][0] (0.009733374493 pJ), whose unit is the
// capacitance unit x voltage unit^2.
INSTANTIATE_TEST_SUITE_P(
    LibertyWriterCapacitiveLoadUnit, LibertyWriterUnits,
    ::testing::Values(
        capacitanceUnit("1ff", 1, "ff", "1, \"ff\"",
                        {" capacitance : 1.708661667;\n", " max_capacitance : 281.992;\n",
                         "index_2(\"0.5, 1.43719, 4.13104, 11.8742, 34.1309, 98.1054, 281.992\"",
                         "index_2(\"1000, 2000, 3000, 4000, 5000, 6000, 7000\");\n",
                         "values(\"9.733374493, 11.40139506, "}),
        capacitanceUnit("10ff", 10, "ff", "10, \"ff\"",
                        {" capacitance : 0.1708661667;\n", " max_capacitance : 28.1992;\n",
                         "index_2(\"0.05, 0.143719, 0.413104, 1.18742, 3.41309, 9.81054, 28.1992\"",
                         "values(\"0.9733374493, 1.140139506, "}),
        capacitanceUnit("100ff", 100, "ff", "100, \"ff\"",
                        {" capacitance : 0.01708661667;\n", " max_capacitance : 2.81992;\n",
                         "values(\"0.09733374493, 0.1140139506, "}),
        capacitanceUnit("0_5ff", 0.5, "ff", "0.5, \"ff\"",
                        {" capacitance : 3.417323334;\n", " max_capacitance : 563.984;\n",
                         "values(\"19.46674899, 22.80279012, "}),
        capacitanceUnit("1pf", 1, "pf", "1, \"pf\"",
                        {" capacitance : 0.001708661667;\n", " max_capacitance : 0.281992;\n",
                         "values(\"0.009733374493, 0.01140139506, "}),
        // Below 1 pF the unit is printed in fF, from it in pF.
        capacitanceUnit("0_1pf", 0.1, "pf", "100, \"ff\"",
                        {" capacitance : 0.01708661667;\n", " max_capacitance : 2.81992;\n"}),
        capacitanceUnit("1000ff", 1000, "ff", "1, \"pf\"",
                        {" capacitance : 0.001708661667;\n", " max_capacitance : 0.281992;\n"})),
    outputName);

// nom_voltage, voltage_map and the operating voltage (1.8 V), and
// rise_power[0][0] (0.009733374493 pJ) in pF x voltage unit^2.
INSTANTIATE_TEST_SUITE_P(
    LibertyWriterVoltageUnit, LibertyWriterUnits,
    ::testing::Values(
        voltageUnit("1mV", {"  nom_voltage : 1800;\n", "  voltage_map(\"VPWR\", 1800);\n",
                            "  voltage_map(\"VGND\", 0);\n", " voltage : 1800;\n",
                            "values(\"9733.374493, 11401.39506, "}),
        voltageUnit("10mV", {"  nom_voltage : 180;\n", "  voltage_map(\"KAPWR\", 180);\n",
                             " voltage : 180;\n", "values(\"97.33374493, 114.0139506, "}),
        voltageUnit("100mV", {"  nom_voltage : 18;\n", "  voltage_map(\"VPB\", 18);\n",
                              " voltage : 18;\n", "values(\"0.9733374493, 1.140139506, "}),
        voltageUnit("1V", {"  nom_voltage : 1.8;\n", "  voltage_map(\"VPWR\", 1.8);\n",
                           " voltage : 1.8;\n", "values(\"0.009733374493, 0.01140139506, "})),
    outputName);

// cell_leakage_power (0.004144667422 nW) and the leakage_power when "A"
// (0.002818356486 nW).
INSTANTIATE_TEST_SUITE_P(
    LibertyWriterLeakagePowerUnit, LibertyWriterUnits,
    ::testing::Values(
        leakageUnit("1pW", "4.144667422", "2.818356486"),
        leakageUnit("10pW", "0.4144667422", "0.2818356486"),
        leakageUnit("100pW", "0.04144667422", "0.02818356486"),
        leakageUnit("1nW", "0.004144667422", "0.002818356486"),
        leakageUnit("10nW", "0.0004144667422", "0.0002818356486"),
        leakageUnit("100nW", "4.144667422e-05", "2.818356486e-05"),
        leakageUnit("1uW", "4.144667422e-06", "2.818356486e-06"),
        leakageUnit("10uW", "4.144667422e-07", "2.818356486e-07"),
        leakageUnit("100uW", "4.144667422e-08", "2.818356486e-08"),
        leakageUnit("1mW", "4.144667422e-09", "2.818356486e-09"),
        leakageUnit("10mW", "4.144667422e-10", "2.818356486e-10"),
        leakageUnit("100mW", "4.144667422e-11", "2.818356486e-11"),
        leakageUnit("1W", "4.144667422e-12", "2.818356486e-12")),
    outputName);

// No value Yaps writes is a current or a resistance: the unit is stated and
// the times stay in ns.
INSTANTIATE_TEST_SUITE_P(LibertyWriterCurrentUnit, LibertyWriterUnits,
                         ::testing::Values(currentUnit("1uA"), currentUnit("10uA"),
                                           currentUnit("100uA"), currentUnit("1mA"),
                                           currentUnit("10mA"), currentUnit("100mA"),
                                           currentUnit("1A")),
                         outputName);

INSTANTIATE_TEST_SUITE_P(LibertyWriterResistanceUnit, LibertyWriterUnits,
                         ::testing::Values(resistanceUnit("1ohm"), resistanceUnit("10ohm"),
                                           resistanceUnit("100ohm"), resistanceUnit("1kohm")),
                         outputName);

// Every unit changed at once: internal power is then in fF x mV^2 = 1e-9 pJ.
INSTANTIATE_TEST_SUITE_P(
    LibertyWriterAllUnits, LibertyWriterUnits,
    ::testing::Values(OutputUnits{
        "ps_ff_mV_pW_uA_ohm",
        UnitTexts{"1ps", "1mV", "1pW", "1uA", "1ohm", 1, "ff"},
        {"  time_unit : \"1ps\";\n", "  voltage_unit : \"1mV\";\n",
         "  leakage_power_unit : \"1pW\";\n", "  current_unit : \"1uA\";\n",
         "  pulling_resistance_unit : \"1ohm\";\n", "  capacitive_load_unit(1, \"ff\");\n",
         "values(\"53.9148, 58.5168, ", " capacitance : 1.708661667;\n",
         "  nom_voltage : 1800;\n", "cell_leakage_power : 4.144667422;\n",
         "values(\"9733374.493, 11401395.06, "}}),
    outputName);

// Without a choice of units the writer prints Yaps's units, as it always
// has: the sample, written from what the reader makes of it, is the file
// byte for byte once its cell comment is restored.
TEST(LibertyWriterOutputUnits, SampleIsWrittenAsItWas) {
  Sample s = readSample();
  s.cell.comments = {"pin X: max_capacitance 0.281992 pF is the largest characterised load: "
                     "its worst transition there, 1.490618 ns, stays under the largest "
                     "characterised slew (1.5 ns)"};
  const WriteOptions plain = sampleOptions(s.header);
  const std::string text = writeSample(s, plain);
  EXPECT_EQ(text, readFile(samplePath));

  WriteOptions yaps = plain;
  yaps.units = unitsFromTexts(UnitTexts{});
  EXPECT_EQ(writeSample(s, yaps), text);
  EXPECT_TRUE(contains(text, "  time_unit : \"1ns\";\n"));
  EXPECT_TRUE(contains(text, "  capacitive_load_unit(1, \"pf\");\n"));
  EXPECT_TRUE(contains(text, cellRiseNs));
}

// The header's unit fields name the units of the values in memory; any but
// Yaps's is refused rather than printed or converted by a guess.
TEST(LibertyWriterOutputUnits, HeaderInOtherUnitsIsRefused) {
  const Sample s = readSample();
  auto error = [&](const LibraryHeader &h, const WriteOptions &o) -> std::string {
    std::ostringstream out;
    try {
      writeLiberty(out, h, {s.cell}, o);
    } catch (const yaps::UserError &e) {
      EXPECT_EQ(out.str(), "") << "printed before the error";
      return e.what();
    }
    return "";
  };
  WriteOptions ps = sampleOptions(s.header);
  ps.units = unitsFromTexts([] {
    UnitTexts t;
    t.time = "1ps";
    return t;
  }());
  for (const WriteOptions &o : {sampleOptions(s.header), ps}) {
    LibraryHeader h = s.header;
    h.timeUnit = "1ps";
    std::string msg = error(h, o);
    EXPECT_TRUE(contains(msg, "[ERROR LIB-0121]")) << msg;
    EXPECT_TRUE(contains(msg, "time_unit \"1ps\"")) << msg;
    EXPECT_TRUE(contains(msg, "WriteOptions::units")) << msg;
    h = s.header;
    h.capacitiveLoadUnitName = "ff";
    msg = error(h, o);
    EXPECT_TRUE(contains(msg, "capacitive_load_unit(1, \"ff\")")) << msg;
    h = s.header;
    h.voltageUnit = "1kV"; // no Liberty unit at all
    msg = error(h, o);
    EXPECT_TRUE(contains(msg, "[ERROR LIB-0121]")) << msg;
    EXPECT_TRUE(contains(msg, "voltage_unit \"1kV\"")) << msg;
  }
  // Another spelling of Yaps's units is accepted and printed as it is.
  LibraryHeader h = s.header;
  h.timeUnit = "1NS";
  std::ostringstream out;
  writeLiberty(out, h, {s.cell}, sampleOptions(s.header));
  EXPECT_TRUE(contains(out.str(), "  time_unit : \"1NS\";\n"));
}

// Outside Yaps's units a value or axis of no known unit cannot be converted:
// it is refused before anything is printed, as the reader refuses it; in
// Yaps's units it is printed as it is.
TEST(LibertyWriterOutputUnits, UnconvertibleTablesAreRefused) {
  const Sample s = readSample();
  WriteOptions ps = sampleOptions(s.header);
  UnitTexts t;
  t.time = "1ps";
  ps.units = unitsFromTexts(t);
  auto error = [&](const LibraryHeader &h, const Cell &c) -> std::string {
    std::ostringstream out;
    try {
      writeLiberty(out, h, {c}, ps);
    } catch (const yaps::UserError &e) {
      EXPECT_EQ(out.str(), "") << "printed before the error";
      return e.what();
    }
    return "";
  };
  const Pin &x = s.cell.pins.at(1);
  ASSERT_EQ(x.name, "X");
  {
    Cell c = s.cell;
    c.pins[1].timings[0].tables["foo_table"] = x.timings[0].tables.at("cell_rise");
    const std::string msg = error(s.header, c);
    EXPECT_TRUE(contains(msg, "[ERROR LIB-0124]")) << msg;
    EXPECT_TRUE(contains(msg, "pin X foo_table")) << msg;
    std::ostringstream out;
    writeLiberty(out, s.header, {c}, sampleOptions(s.header));
    EXPECT_TRUE(contains(out.str(), "foo_table(\"del_1_7_7\") {\n"));
  }
  {
    LibraryHeader h = s.header;
    for (TableTemplate &tmpl : h.templates)
      if (tmpl.name == "del_1_7_7")
        tmpl.variables[1] = "foo_variable";
    const std::string msg = error(h, s.cell);
    EXPECT_TRUE(contains(msg, "[ERROR LIB-0125]")) << msg;
    EXPECT_TRUE(contains(msg, "'foo_variable'")) << msg;
    std::ostringstream out;
    writeLiberty(out, h, {s.cell}, sampleOptions(s.header));
    EXPECT_TRUE(contains(out.str(), "variable_2 : foo_variable;\n"));
  }
  {
    LibraryHeader h = s.header;
    h.templates.push_back({"lu_table_template", "one_var", {"input_net_transition"},
                           {{0.01, 1.5}, {0.1, 0.2}}});
    Cell c = s.cell;
    Table table;
    table.templateName = "one_var";
    table.index1 = {0.01, 1.5};
    table.values.resize(1, 2);
    table.values << 0.1, 0.2;
    c.pins[1].timings[0].tables["cell_rise"] = table;
    const std::string msg = error(h, c);
    EXPECT_TRUE(contains(msg, "[ERROR LIB-0126]")) << msg;
    EXPECT_TRUE(contains(msg, "table template 'one_var'")) << msg;
    EXPECT_TRUE(contains(msg, "index_2 has no variable_2")) << msg;
  }
}

// Each timing table kind the reader converts is printed in the unit the
// reader reads it in: 100ps and 1fF tell a time from a capacitance.
TEST(LibertyWriterOutputUnits, TableKindsReadBackInTheirUnits) {
  const Sample s = readSample();
  const Table rise = s.cell.pins.at(1).timings.at(0).tables.at("cell_rise");
  const std::vector<std::pair<std::string, double>> kinds{
      {"rise_constraint", 0.1},  {"fall_constraint", 0.1}, {"rise_propagation", 0.1},
      {"fall_propagation", 0.1}, {"retaining_rise", 0.1},  {"retaining_fall", 0.1},
      {"retain_rise_slew", 0.1}, {"retain_fall_slew", 0.1}, {"cell_degradation", 0.1},
      {"receiver_capacitance1_rise", 1e-3}, {"receiver_capacitance1_fall", 1e-3},
      {"receiver_capacitance2_rise", 1e-3}, {"receiver_capacitance2_fall", 1e-3}};
  Cell c = s.cell;
  for (const auto &[kind, scale] : kinds)
    c.pins[1].timings[0].tables[kind] = rise;
  UnitTexts t;
  t.time = "100ps";
  t.capacitiveLoadName = "ff";
  WriteOptions o = sampleOptions(s.header);
  o.units = unitsFromTexts(t);
  std::ostringstream out;
  writeLiberty(out, s.header, {c}, o);
  const Group lib = parseLibertyText(out.str(), "kinds");
  const Cell back = readCell(lib, sampleCell);
  const Group *pinX = lib.findGroup("cell", sampleCell)->findGroup("pin", "X");
  const Group &timing = *pinX->findGroup("timing");
  for (const auto &[kind, scale] : kinds) {
    expectClose(back.pins.at(1).timings.at(0).tables.at(kind), rise, kind);
    // values[0][0] (0.0539148 ns) as printed, in that kind's unit.
    const std::string printed = timing.findGroup(kind)->findAttribute("values")->values.at(0);
    expectClose(parseNumberList(printed, kind).at(0), 0.0539148 / scale, kind + " printed");
  }
}
