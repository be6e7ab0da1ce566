// SPDX-License-Identifier: Apache-2.0
// Every unit the Liberty reference allows reads to its scale, and a library
// written in it reads to the same numbers in ns, pF, V, pJ and nW as the
// library written in those units.
#include "liberty/LibertyReader.hh"
#include "liberty/LibertyUnits.hh"
#include "util/Message.hh"

#include <gtest/gtest.h>

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <ostream>
#include <string>
#include <vector>

using namespace yaps::liberty;

namespace {

// The units a test library states, with their scales to Yaps's units.
struct FileUnits {
  std::string time = "1ns", voltage = "1V", leakage = "1nW", current = "1mA",
              resistance = "1kohm", capValue = "1", capUnit = "pf";
  double timeScale = 1, capScale = 1, voltageScale = 1, leakageScale = 1;
};

// One library's values in Yaps's units; the test writes them in the units
// under test and expects them back.
constexpr double kNomVoltage = 1.8;          // V
constexpr double kDefaultMaxTransition = 1.5; // ns
constexpr double kDelIndex1[] = {0.01, 0.5};  // ns
constexpr double kDelIndex2[] = {0.0005, 0.05}; // pF
constexpr double kPwrIndex1[] = {0.02, 0.4};  // ns
constexpr double kPwrIndex2[] = {0.001, 0.1}; // pF
constexpr double kRiseIndex1[] = {0.03, 0.6}; // ns
constexpr double kRiseIndex2[] = {0.002, 0.08}; // pF
constexpr double kCellRise[2][2] = {{0.11, 0.22}, {0.33, 0.44}};       // ns
constexpr double kRiseTransition[2][2] = {{0.05, 0.4}, {0.07, 0.45}};  // ns
constexpr double kRisePower[2][2] = {{0.004, 0.005}, {0.006, 0.007}};  // pJ
constexpr double kFallPower[2][2] = {{0.0031, 0.0042}, {0.0053, 0.0064}}; // pJ
constexpr double kCapacitance = 0.0017;     // pF
constexpr double kRiseCapacitance = 0.0016; // pF
constexpr double kMaxCapacitance = 0.15;    // pF
constexpr double kMaxTransition = 1.2;      // ns
constexpr double kLeakage = 3.5;            // nW
constexpr double kCellLeakage = 2.5;        // nW
constexpr double kArea = 3.75;              // not a unit of these

std::string num(double v) {
  char buf[40];
  std::snprintf(buf, sizeof buf, "%.17g", v);
  return buf;
}

std::string list(const double (&v)[2], double scale) {
  return "\"" + num(v[0] / scale) + ", " + num(v[1] / scale) + "\"";
}

std::string rows(const double (&v)[2][2], double scale) {
  return list(v[0], scale) + ", " + list(v[1], scale);
}

// A library with one cell, its values written in units u.
std::string libraryText(const FileUnits &u) {
  const double t = u.timeScale, c = u.capScale, v = u.voltageScale, l = u.leakageScale;
  const double e = c * v * v;
  return "library (units) {\n"
         "  time_unit : \"" + u.time + "\";\n"
         "  voltage_unit : \"" + u.voltage + "\";\n"
         "  leakage_power_unit : \"" + u.leakage + "\";\n"
         "  current_unit : \"" + u.current + "\";\n"
         "  pulling_resistance_unit : \"" + u.resistance + "\";\n"
         "  capacitive_load_unit (" + u.capValue + ", " + u.capUnit + ");\n"
         "  nom_voltage : " + num(kNomVoltage / v) + ";\n"
         "  default_max_transition : " + num(kDefaultMaxTransition / t) + ";\n"
         "  voltage_map (VPWR, " + num(kNomVoltage / v) + ");\n"
         "  voltage_map (VGND, 0);\n"
         "  lu_table_template (del_2x2) {\n"
         "    variable_1 : input_net_transition;\n"
         "    variable_2 : total_output_net_capacitance;\n"
         "    index_1 (" + list(kDelIndex1, t) + ");\n"
         "    index_2 (" + list(kDelIndex2, c) + ");\n"
         "  }\n"
         "  power_lut_template (pwr_2x2) {\n"
         "    variable_1 : input_transition_time;\n"
         "    variable_2 : total_output_net_capacitance;\n"
         "    index_1 (" + list(kPwrIndex1, t) + ");\n"
         "    index_2 (" + list(kPwrIndex2, c) + ");\n"
         "  }\n"
         "  cell (INV) {\n"
         "    area : " + num(kArea) + ";\n"
         "    cell_leakage_power : " + num(kCellLeakage / l) + ";\n"
         "    leakage_power () { when : \"A\"; value : " + num(kLeakage / l) + "; }\n"
         "    pin (A) {\n"
         "      direction : input;\n"
         "      capacitance : " + num(kCapacitance / c) + ";\n"
         "      rise_capacitance : " + num(kRiseCapacitance / c) + ";\n"
         "      max_transition : " + num(kMaxTransition / t) + ";\n"
         "    }\n"
         "    pin (Y) {\n"
         "      direction : output;\n"
         "      function : \"!A\";\n"
         "      max_capacitance : " + num(kMaxCapacitance / c) + ";\n"
         "      timing () {\n"
         "        related_pin : \"A\";\n"
         "        cell_rise (del_2x2) {\n"
         "          index_1 (" + list(kRiseIndex1, t) + ");\n"
         "          index_2 (" + list(kRiseIndex2, c) + ");\n"
         "          values (" + rows(kCellRise, t) + ");\n"
         "        }\n"
         "        rise_transition (del_2x2) {\n"
         "          values (" + rows(kRiseTransition, t) + ");\n"
         "        }\n"
         "      }\n"
         "      internal_power () {\n"
         "        related_pin : \"A\";\n"
         "        rise_power (pwr_2x2) {\n"
         "          index_1 (" + list(kPwrIndex1, t) + ");\n"
         "          index_2 (" + list(kPwrIndex2, c) + ");\n"
         "          values (" + rows(kRisePower, e) + ");\n"
         "        }\n"
         "        fall_power (pwr_2x2) {\n"
         "          values (" + rows(kFallPower, e) + ");\n"
         "        }\n"
         "      }\n"
         "    }\n"
         "  }\n"
         "}\n";
}

// a and b agree to rounding.
void expectNear(double a, double b, const std::string &what) {
  EXPECT_NEAR(a, b, 1e-12 * std::max(std::fabs(a), std::fabs(b)) + 1e-300) << what;
}

void expectVector(const std::vector<double> &got, const double (&want)[2],
                  const std::string &what) {
  ASSERT_EQ(got.size(), 2u) << what;
  for (size_t i = 0; i < 2; ++i)
    expectNear(got[i], want[i], what + "[" + std::to_string(i) + "]");
}

void expectTable(const Table &got, const double (&want)[2][2], const std::string &what) {
  ASSERT_EQ(got.values.rows(), 2) << what;
  ASSERT_EQ(got.values.cols(), 2) << what;
  for (int i = 0; i < 2; ++i)
    for (int j = 0; j < 2; ++j)
      expectNear(got.values(i, j), want[i][j], what);
}

// The header and cell read from text, checked against the values above.
void expectYapsValues(const std::string &text) {
  Group lib = parseLibertyText(text, "units.lib");
  LibraryHeader h = readHeader(lib);
  EXPECT_EQ(h.timeUnit, "1ns");
  EXPECT_EQ(h.voltageUnit, "1V");
  EXPECT_EQ(h.leakagePowerUnit, "1nW");
  EXPECT_EQ(h.currentUnit, "1mA");
  EXPECT_EQ(h.pullingResistanceUnit, "1kohm");
  EXPECT_EQ(h.capacitiveLoadUnit, 1.0);
  EXPECT_EQ(h.capacitiveLoadUnitName, "pf");
  expectNear(h.nomVoltage, kNomVoltage, "nom_voltage");
  expectNear(h.defaultMaxTransition, kDefaultMaxTransition, "default_max_transition");
  ASSERT_EQ(h.voltageMap.size(), 2u);
  expectNear(h.voltageMap[0].second, kNomVoltage, "voltage_map VPWR");
  EXPECT_EQ(h.voltageMap[1].second, 0.0);
  const TableTemplate *del = h.findTemplate("del_2x2");
  ASSERT_NE(del, nullptr);
  ASSERT_EQ(del->indices.size(), 2u);
  expectVector(del->indices[0], kDelIndex1, "del_2x2 index_1");
  expectVector(del->indices[1], kDelIndex2, "del_2x2 index_2");
  const TableTemplate *pwr = h.findTemplate("pwr_2x2");
  ASSERT_NE(pwr, nullptr);
  ASSERT_EQ(pwr->indices.size(), 2u);
  expectVector(pwr->indices[0], kPwrIndex1, "pwr_2x2 index_1");
  expectVector(pwr->indices[1], kPwrIndex2, "pwr_2x2 index_2");

  Cell cell = readCell(lib, "INV");
  EXPECT_EQ(cell.area, kArea);
  ASSERT_TRUE(cell.cellLeakagePower.has_value());
  expectNear(*cell.cellLeakagePower, kCellLeakage, "cell_leakage_power");
  ASSERT_EQ(cell.leakagePowers.size(), 1u);
  expectNear(cell.leakagePowers[0].value, kLeakage, "leakage_power value");
  const Pin *a = cell.findPin("A");
  ASSERT_NE(a, nullptr);
  ASSERT_TRUE(a->capacitance && a->riseCapacitance && a->maxTransition);
  expectNear(*a->capacitance, kCapacitance, "capacitance");
  expectNear(*a->riseCapacitance, kRiseCapacitance, "rise_capacitance");
  expectNear(*a->maxTransition, kMaxTransition, "max_transition");
  const Pin *y = cell.findPin("Y");
  ASSERT_NE(y, nullptr);
  ASSERT_TRUE(y->maxCapacitance.has_value());
  expectNear(*y->maxCapacitance, kMaxCapacitance, "max_capacitance");
  ASSERT_EQ(y->timings.size(), 1u);
  const Table &rise = y->timings[0].tables.at("cell_rise");
  expectVector(rise.index1, kRiseIndex1, "cell_rise index_1");
  expectVector(rise.index2, kRiseIndex2, "cell_rise index_2");
  expectTable(rise, kCellRise, "cell_rise");
  expectTable(y->timings[0].tables.at("rise_transition"), kRiseTransition, "rise_transition");
  ASSERT_EQ(y->internalPowers.size(), 1u);
  const InternalPower &ip = y->internalPowers[0];
  expectVector(ip.risePower.index1, kPwrIndex1, "rise_power index_1");
  expectVector(ip.risePower.index2, kPwrIndex2, "rise_power index_2");
  expectTable(ip.risePower, kRisePower, "rise_power");
  expectTable(ip.fallPower, kFallPower, "fall_power");
}

// The UserError text that f throws, or "" when it throws none.
template <class F> std::string errorOf(F f) {
  try {
    f();
  } catch (const yaps::UserError &e) {
    return e.what();
  }
  return "";
}

bool has(const std::string &text, const std::string &part) {
  return text.find(part) != std::string::npos;
}

struct UnitCase {
  Quantity quantity;
  std::string text;  // as written after the attribute; "value unit" for capacitance
  double scale;      // to Yaps's unit
};

// Names a case in gtest's failure messages.
void PrintTo(const UnitCase &c, std::ostream *out) { *out << c.text << " (scale " << c.scale << ")"; }

std::string caseName(const ::testing::TestParamInfo<UnitCase> &info) {
  std::string name;
  for (char ch : info.param.text)
    name += std::isalnum(static_cast<unsigned char>(ch)) ? ch : '_';
  return name;
}

class LibertyUnitScale : public ::testing::TestWithParam<UnitCase> {};

} // namespace

// Each allowed unit has its scale and, where values carry it, a library in
// it reads to the values of the same library in Yaps's units.
TEST_P(LibertyUnitScale, ScaleAndValues) {
  const UnitCase &c = GetParam();
  FileUnits u;
  if (c.quantity == Quantity::Capacitance) {
    const size_t space = c.text.find(' ');
    u.capValue = c.text.substr(0, space);
    u.capUnit = c.text.substr(space + 1);
    EXPECT_DOUBLE_EQ(capacitiveLoadScale(u.capValue, u.capUnit, "t"), c.scale);
    u.capScale = c.scale;
  } else {
    EXPECT_DOUBLE_EQ(unitScale(c.quantity, c.text, "t"), c.scale);
    switch (c.quantity) {
    case Quantity::Time: u.time = c.text; u.timeScale = c.scale; break;
    case Quantity::Voltage: u.voltage = c.text; u.voltageScale = c.scale; break;
    case Quantity::LeakagePower: u.leakage = c.text; u.leakageScale = c.scale; break;
    case Quantity::Current: u.current = c.text; break;
    case Quantity::Resistance: u.resistance = c.text; break;
    default: FAIL() << "no unit attribute for this case";
    }
  }
  // Current and resistance carry no value Yaps reads: the library still
  // reads, with the same numbers.
  expectYapsValues(libraryText(u));
  expectYapsValues(libraryText(FileUnits{}));
  const LibertyUnits read = readUnits(parseLibertyText(libraryText(u), "u.lib"), "u.lib");
  EXPECT_DOUBLE_EQ(read.scale(c.quantity), c.scale);
}

INSTANTIATE_TEST_SUITE_P(LibertyTimeUnit, LibertyUnitScale,
                         ::testing::Values(UnitCase{Quantity::Time, "1ps", 1e-3},
                                           UnitCase{Quantity::Time, "10ps", 1e-2},
                                           UnitCase{Quantity::Time, "100ps", 0.1},
                                           UnitCase{Quantity::Time, "1ns", 1}),
                         caseName);

INSTANTIATE_TEST_SUITE_P(LibertyVoltageUnit, LibertyUnitScale,
                         ::testing::Values(UnitCase{Quantity::Voltage, "1mV", 1e-3},
                                           UnitCase{Quantity::Voltage, "10mV", 1e-2},
                                           UnitCase{Quantity::Voltage, "100mV", 0.1},
                                           UnitCase{Quantity::Voltage, "1V", 1}),
                         caseName);

INSTANTIATE_TEST_SUITE_P(LibertyCurrentUnit, LibertyUnitScale,
                         ::testing::Values(UnitCase{Quantity::Current, "1uA", 1e-3},
                                           UnitCase{Quantity::Current, "10uA", 1e-2},
                                           UnitCase{Quantity::Current, "100uA", 0.1},
                                           UnitCase{Quantity::Current, "1mA", 1},
                                           UnitCase{Quantity::Current, "10mA", 10},
                                           UnitCase{Quantity::Current, "100mA", 100},
                                           UnitCase{Quantity::Current, "1A", 1000}),
                         caseName);

INSTANTIATE_TEST_SUITE_P(LibertyResistanceUnit, LibertyUnitScale,
                         ::testing::Values(UnitCase{Quantity::Resistance, "1ohm", 1e-3},
                                           UnitCase{Quantity::Resistance, "10ohm", 1e-2},
                                           UnitCase{Quantity::Resistance, "100ohm", 0.1},
                                           UnitCase{Quantity::Resistance, "1kohm", 1}),
                         caseName);

INSTANTIATE_TEST_SUITE_P(LibertyLeakagePowerUnit, LibertyUnitScale,
                         ::testing::Values(UnitCase{Quantity::LeakagePower, "1pW", 1e-3},
                                           UnitCase{Quantity::LeakagePower, "10pW", 1e-2},
                                           UnitCase{Quantity::LeakagePower, "100pW", 0.1},
                                           UnitCase{Quantity::LeakagePower, "1nW", 1},
                                           UnitCase{Quantity::LeakagePower, "10nW", 10},
                                           UnitCase{Quantity::LeakagePower, "100nW", 100},
                                           UnitCase{Quantity::LeakagePower, "1uW", 1e3},
                                           UnitCase{Quantity::LeakagePower, "10uW", 1e4},
                                           UnitCase{Quantity::LeakagePower, "100uW", 1e5},
                                           UnitCase{Quantity::LeakagePower, "1mW", 1e6},
                                           UnitCase{Quantity::LeakagePower, "10mW", 1e7},
                                           UnitCase{Quantity::LeakagePower, "100mW", 1e8},
                                           UnitCase{Quantity::LeakagePower, "1W", 1e9}),
                         caseName);

// capacitive_load_unit takes any positive value of ff or pf.
INSTANTIATE_TEST_SUITE_P(LibertyCapacitiveLoadUnit, LibertyUnitScale,
                         ::testing::Values(UnitCase{Quantity::Capacitance, "1 ff", 1e-3},
                                           UnitCase{Quantity::Capacitance, "10 ff", 1e-2},
                                           UnitCase{Quantity::Capacitance, "0.5 ff", 5e-4},
                                           UnitCase{Quantity::Capacitance, "1 pf", 1},
                                           UnitCase{Quantity::Capacitance, "0.1 pf", 0.1}),
                         caseName);

TEST(LibertyUnits, CaseAndBlanksDoNotMatter) {
  EXPECT_DOUBLE_EQ(unitScale(Quantity::Time, "1PS", "t"), 1e-3);
  EXPECT_DOUBLE_EQ(unitScale(Quantity::Time, " 100 Ps ", "t"), 0.1);
  EXPECT_DOUBLE_EQ(unitScale(Quantity::Voltage, "1mv", "t"), 1e-3);
  EXPECT_DOUBLE_EQ(unitScale(Quantity::Resistance, "1KOHM", "t"), 1);
  EXPECT_DOUBLE_EQ(unitScale(Quantity::LeakagePower, "1NW", "t"), 1);
  EXPECT_DOUBLE_EQ(capacitiveLoadScale("1", "FF", "t"), 1e-3);
}

// Internal power is capacitance unit x voltage unit^2: fF and mV make the
// energy unit 1e-9 pJ.
TEST(LibertyUnits, EnergyIsCapacitanceTimesVoltageSquared) {
  FileUnits u;
  u.capUnit = "ff";
  u.capScale = 1e-3;
  u.voltage = "1mV";
  u.voltageScale = 1e-3;
  const std::string text = libraryText(u);
  const LibertyUnits read = readUnits(parseLibertyText(text, "e.lib"), "e.lib");
  EXPECT_DOUBLE_EQ(read.energy(), 1e-9);
  EXPECT_DOUBLE_EQ(read.scale(Quantity::Energy), 1e-9);
  expectYapsValues(text);
}

// A library in ps and fF written back by readHeader names ns and pF, so the
// header and its values agree.
TEST(LibertyUnits, HeaderNamesTheUnitsOfItsValues) {
  FileUnits u;
  u.time = "1ps";
  u.timeScale = 1e-3;
  u.capUnit = "ff";
  u.capScale = 1e-3;
  LibraryHeader h = readHeader(parseLibertyText(libraryText(u), "h.lib"));
  const LibertyUnits back = headerUnits(h);
  EXPECT_TRUE(back.canonical());
  EXPECT_DOUBLE_EQ(h.defaultMaxTransition, kDefaultMaxTransition);
}

TEST(LibertyUnits, UnknownUnitsAreRefused) {
  struct Bad {
    Quantity q;
    const char *text;
  };
  for (const Bad &b : {Bad{Quantity::Time, "1fs"}, Bad{Quantity::Time, "2ns"},
                       Bad{Quantity::Time, "1us"}, Bad{Quantity::Time, "ns"},
                       Bad{Quantity::Voltage, "1kV"}, Bad{Quantity::Current, "1nA"},
                       Bad{Quantity::Resistance, "1Mohm"},
                       Bad{Quantity::LeakagePower, "1fW"}}) {
    const std::string msg = errorOf([&] { unitScale(b.q, b.text, "here"); });
    EXPECT_TRUE(has(msg, "[ERROR LIB-0111]")) << b.text << ": " << msg;
    EXPECT_TRUE(has(msg, std::string("'") + b.text + "'")) << msg;
    EXPECT_TRUE(has(msg, "here")) << msg;
  }
  EXPECT_TRUE(has(errorOf([] { unitScale(Quantity::Time, "1fs", "t"); }),
                  "1ps, 10ps, 100ps, 1ns"));
  EXPECT_TRUE(has(errorOf([] { capacitiveLoadScale("1", "nf", "t"); }), "LIB-0113"));
  EXPECT_TRUE(has(errorOf([] { capacitiveLoadScale("0", "pf", "t"); }), "LIB-0112"));
  EXPECT_TRUE(has(errorOf([] { capacitiveLoadScale("-1", "ff", "t"); }), "LIB-0112"));
  for (const char *value : {"nan", "inf", "1e999", "x"})
    EXPECT_TRUE(has(errorOf([&] { capacitiveLoadScale(value, "pf", "t"); }), "LIB-0114"))
        << value;
}

// readHeader and readCell both refuse a library in a unit they cannot read,
// naming the line, the attribute and the text.
TEST(LibertyUnits, ReaderNamesAnUnknownUnit) {
  FileUnits u;
  u.time = "1fs";
  const Group lib = parseLibertyText(libraryText(u), "fs.lib");
  for (const std::string &msg : {errorOf([&] { readHeader(lib); }),
                                 errorOf([&] { readCell(lib, "INV"); })}) {
    EXPECT_TRUE(has(msg, "[ERROR LIB-0111]")) << msg;
    EXPECT_TRUE(has(msg, "fs.lib line 2: time_unit '1fs'")) << msg;
    EXPECT_TRUE(has(msg, "1ps, 10ps, 100ps, 1ns")) << msg;
  }
  u = FileUnits{};
  u.capValue = "nan";
  const std::string cap = errorOf([&] { readHeader(parseLibertyText(libraryText(u), "c.lib")); });
  EXPECT_TRUE(has(cap, "LIB-0114")) << cap;
  EXPECT_TRUE(has(cap, "c.lib line 7: capacitive_load_unit")) << cap;
  const std::string two = errorOf([] {
    readHeader(parseLibertyText("library(l) {\n capacitive_load_unit(1);\n}", "t"));
  });
  EXPECT_TRUE(has(two, "LIB-0103")) << two;
}

// In a library in Yaps's units a table of unknown kind or variable is kept
// as written; in another unit it cannot be converted and is refused.
TEST(LibertyUnits, UnconvertibleTablesAreRefusedOutsideYapsUnits) {
  auto text = [](const std::string &timeUnit, const std::string &variable,
                 const std::string &tableKind, const std::string &templateName) {
    return "library(l) {\n"
           " time_unit : \"" + timeUnit + "\";\n"
           " lu_table_template(t1) {\n"
           "  variable_1 : " + variable + ";\n"
           "  index_1(\"1, 2\");\n"
           " }\n"
           " cell(C) {\n"
           "  pin(Y) {\n"
           "   timing() {\n"
           "    " + tableKind + "(" + templateName + ") {\n"
           "     index_1(\"1, 2\");\n"
           "     values(\"3, 4\");\n"
           "    }\n"
           "   }\n"
           "  }\n"
           " }\n"
           "}\n";
  };
  auto read = [](const std::string &t) {
    Group lib = parseLibertyText(t, "v.lib");
    readHeader(lib);
    return readCell(lib, "C");
  };
  // Kept as written in ns.
  Cell kept = read(text("1ns", "foo_variable", "foo_table", "t1"));
  EXPECT_EQ(kept.findPin("Y")->timings[0].tables.at("foo_table").values(0, 1), 4.0);
  EXPECT_EQ(kept.findPin("Y")->timings[0].tables.at("foo_table").index1,
            (std::vector<double>{1, 2}));
  Cell ps = read(text("1ps", "input_net_transition", "cell_rise", "t1"));
  EXPECT_DOUBLE_EQ(ps.findPin("Y")->timings[0].tables.at("cell_rise").values(0, 1), 4e-3);
  EXPECT_DOUBLE_EQ(ps.findPin("Y")->timings[0].tables.at("cell_rise").index1[1], 2e-3);

  const std::string var = errorOf([&] { read(text("1ps", "foo_variable", "cell_rise", "t1")); });
  EXPECT_TRUE(has(var, "LIB-0118")) << var;
  EXPECT_TRUE(has(var, "v.lib line 5")) << var;
  EXPECT_TRUE(has(var, "'foo_variable'")) << var;
  const std::string kind = errorOf([&] { read(text("1ps", "input_net_transition", "foo_table", "t1")); });
  EXPECT_TRUE(has(kind, "LIB-0119")) << kind;
  EXPECT_TRUE(has(kind, "v.lib line 10")) << kind;
  EXPECT_TRUE(has(kind, "'foo_table'")) << kind;
  const std::string tmpl = errorOf([&] { read(text("1ps", "input_net_transition", "cell_rise", "gone")); });
  EXPECT_TRUE(has(tmpl, "LIB-0117")) << tmpl;
  EXPECT_TRUE(has(tmpl, "v.lib line 11")) << tmpl;
  EXPECT_TRUE(has(tmpl, "'gone'")) << tmpl;
}

// A table's own variable_N is used before its template's.
TEST(LibertyUnits, OwnVariablesComeBeforeTheTemplates) {
  const std::string text = "library(l) {\n"
                           " time_unit : \"1ps\";\n"
                           " capacitive_load_unit(1, ff);\n"
                           " lu_table_template(t2) {\n"
                           "  variable_1 : input_net_transition;\n"
                           "  variable_2 : total_output_net_capacitance;\n"
                           " }\n"
                           " cell(C) {\n"
                           "  pin(Y) {\n"
                           "   timing() {\n"
                           "    cell_rise(t2) {\n"
                           "     variable_1 : total_output_net_capacitance;\n"
                           "     variable_2 : input_net_transition;\n"
                           "     index_1(\"10, 20\");\n"
                           "     index_2(\"30, 40\");\n"
                           "     values(\"1, 2\", \"3, 4\");\n"
                           "    }\n"
                           "   }\n"
                           "  }\n"
                           " }\n"
                           "}\n";
  Cell c = readCell(parseLibertyText(text, "own.lib"), "C");
  const Table &t = c.findPin("Y")->timings[0].tables.at("cell_rise");
  EXPECT_DOUBLE_EQ(t.index1[0], 10e-3); // fF to pF
  EXPECT_DOUBLE_EQ(t.index2[1], 40e-3); // ps to ns
  EXPECT_DOUBLE_EQ(t.values(1, 1), 4e-3);
}

// Units chosen by their Liberty texts: every allowed text builds its scale,
// and the scale prints back in the reference's spelling.
TEST(LibertyUnits, TextsBuildScalesThatPrintBack) {
  struct Case {
    Quantity q;
    std::string UnitTexts::*field;
    std::vector<std::pair<std::string, double>> allowed;
  };
  const Case cases[] = {
      {Quantity::Time, &UnitTexts::time, {{"1ps", 1e-3}, {"10ps", 1e-2}, {"100ps", 0.1}, {"1ns", 1}}},
      {Quantity::Voltage, &UnitTexts::voltage,
       {{"1mV", 1e-3}, {"10mV", 1e-2}, {"100mV", 0.1}, {"1V", 1}}},
      {Quantity::Current, &UnitTexts::current,
       {{"1uA", 1e-3}, {"10uA", 1e-2}, {"100uA", 0.1}, {"1mA", 1}, {"10mA", 10},
        {"100mA", 100}, {"1A", 1e3}}},
      {Quantity::Resistance, &UnitTexts::pullingResistance,
       {{"1ohm", 1e-3}, {"10ohm", 1e-2}, {"100ohm", 0.1}, {"1kohm", 1}}},
      {Quantity::LeakagePower, &UnitTexts::leakagePower,
       {{"1pW", 1e-3}, {"10pW", 1e-2}, {"100pW", 0.1}, {"1nW", 1}, {"10nW", 10},
        {"100nW", 100}, {"1uW", 1e3}, {"10uW", 1e4}, {"100uW", 1e5}, {"1mW", 1e6},
        {"10mW", 1e7}, {"100mW", 1e8}, {"1W", 1e9}}}};
  for (const Case &c : cases)
    for (const auto &[text, scale] : c.allowed) {
      UnitTexts t;
      t.*c.field = text;
      const LibertyUnits u = unitsFromTexts(t, "t");
      EXPECT_DOUBLE_EQ(u.scale(c.q), scale) << text;
      EXPECT_EQ(u.capacitance, 1.0) << text;
      EXPECT_EQ(unitTexts(u).*c.field, text);
      // Another spelling prints in the reference's.
      UnitTexts upper;
      std::string shouted = text;
      std::transform(shouted.begin(), shouted.end(), shouted.begin(),
                     [](unsigned char ch) { return std::toupper(ch); });
      upper.*c.field = shouted;
      EXPECT_EQ(unitTexts(unitsFromTexts(upper)).*c.field, text) << shouted;
    }
  const UnitTexts yaps = unitTexts(LibertyUnits{});
  EXPECT_EQ(yaps.time, "1ns");
  EXPECT_EQ(yaps.voltage, "1V");
  EXPECT_EQ(yaps.leakagePower, "1nW");
  EXPECT_EQ(yaps.current, "1mA");
  EXPECT_EQ(yaps.pullingResistance, "1kohm");
  EXPECT_EQ(yaps.capacitiveLoad, 1.0);
  EXPECT_EQ(yaps.capacitiveLoadName, "pf");
}

// The capacitive load unit prints in fF below 1 pF and in pF from it.
TEST(LibertyUnits, CapacitiveLoadPrintsInFfBelowOnePf) {
  struct Case {
    double value;
    const char *name;
    double scale;
    double printedValue;
    const char *printedName;
  };
  for (const Case &c : {Case{1, "ff", 1e-3, 1, "ff"}, Case{10, "ff", 1e-2, 10, "ff"},
                        Case{0.5, "FF", 5e-4, 0.5, "ff"}, Case{0.1, "pf", 0.1, 100, "ff"},
                        Case{1, "pf", 1, 1, "pf"}, Case{2.5, "pf", 2.5, 2.5, "pf"},
                        Case{1000, "ff", 1, 1, "pf"}}) {
    UnitTexts t;
    t.capacitiveLoad = c.value;
    t.capacitiveLoadName = c.name;
    const LibertyUnits u = unitsFromTexts(t);
    EXPECT_DOUBLE_EQ(u.capacitance, c.scale) << c.value << c.name;
    const UnitTexts back = unitTexts(u);
    EXPECT_EQ(back.capacitiveLoad, c.printedValue) << c.value << c.name;
    EXPECT_EQ(back.capacitiveLoadName, c.printedName) << c.value << c.name;
  }
}

TEST(LibertyUnits, TextsAndScalesOfNoUnitAreRefused) {
  UnitTexts t;
  t.time = "1fs";
  std::string msg = errorOf([&] { unitsFromTexts(t, "output"); });
  EXPECT_TRUE(has(msg, "[ERROR LIB-0111] output: time_unit '1fs'")) << msg;
  t = UnitTexts{};
  t.capacitiveLoadName = "nf";
  EXPECT_TRUE(has(errorOf([&] { unitsFromTexts(t); }), "LIB-0113"));

  LibertyUnits u;
  u.time = 0.5;
  msg = errorOf([&] { unitTexts(u); });
  EXPECT_TRUE(has(msg, "[ERROR LIB-0122] time_unit of scale 0.5")) << msg;
  EXPECT_TRUE(has(msg, "1ps (0.001), 10ps (0.01), 100ps (0.1), 1ns (1)")) << msg;
  u = LibertyUnits{};
  u.leakagePower = 1e10;
  EXPECT_TRUE(has(errorOf([&] { unitTexts(u); }), "LIB-0122] leakage_power_unit of scale 1e+10"));
  for (double bad : {0.0, -1e-3, std::nan("")}) {
    u = LibertyUnits{};
    u.capacitance = bad;
    msg = errorOf([&] { unitTexts(u); });
    EXPECT_TRUE(has(msg, "[ERROR LIB-0123] capacitive_load_unit")) << bad << ": " << msg;
  }
}

// The tables of a timing group hold times, except the receiver capacitances.
TEST(LibertyUnits, TimingTableKindsHaveTheirQuantity) {
  for (const char *kind : {"cell_rise", "cell_fall", "rise_transition", "fall_transition",
                           "rise_constraint", "fall_constraint", "cell_degradation"})
    EXPECT_EQ(tableValueQuantity(kind), Quantity::Time) << kind;
  for (const char *kind : {"receiver_capacitance1_rise", "receiver_capacitance2_fall"})
    EXPECT_EQ(tableValueQuantity(kind), Quantity::Capacitance) << kind;
  EXPECT_FALSE(tableValueQuantity("foo_table").has_value());
  EXPECT_FALSE(tableValueQuantity("rise_power").has_value());
}
