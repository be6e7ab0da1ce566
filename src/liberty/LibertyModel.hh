// SPDX-License-Identifier: Apache-2.0
#pragma once

// The in-memory model of a Liberty library that the reader fills from the
// shipped file (structure and reference values) and the writer prints from
// our own measurements. Values are in Yaps's units whatever units a file
// states: ns, pF, V, pJ (internal power), nW (leakage), mA, kohm. The reader
// converts into them and sets the header's unit fields to them, so that the
// writer states the units its values are in.

#include <Eigen/Dense>

#include <map>
#include <optional>
#include <string>
#include <vector>

namespace yaps::liberty {

// lu_table_template / power_lut_template.
struct TableTemplate {
  std::string kind;                    // "lu_table_template" or "power_lut_template"
  std::string name;                    // "del_1_7_7"
  std::vector<std::string> variables;  // variable_1, variable_2 ...
  std::vector<std::vector<double>> indices; // index_1, index_2 ...
};

// One table: 1-D tables have one row (values.rows() == 1) and empty index2.
struct Table {
  std::string templateName;
  std::vector<double> index1;
  std::vector<double> index2;
  Eigen::MatrixXd values; // rows follow index1, columns index2
  bool empty() const { return values.size() == 0; }
};

struct LibraryHeader {
  std::string name;
  std::string timeUnit = "1ns";
  std::string voltageUnit = "1V";
  std::string leakagePowerUnit = "1nW";
  std::string currentUnit = "1mA";
  std::string pullingResistanceUnit = "1kohm";
  double capacitiveLoadUnit = 1.0;           // capacitive_load_unit(1.0, "pf")
  std::string capacitiveLoadUnitName = "pf";
  double nomVoltage = 0, nomTemperature = 0, nomProcess = 1;
  double inputThresholdPctRise = 50, inputThresholdPctFall = 50;
  double outputThresholdPctRise = 50, outputThresholdPctFall = 50;
  double slewLowerThresholdPctRise = 20, slewLowerThresholdPctFall = 20;
  double slewUpperThresholdPctRise = 80, slewUpperThresholdPctFall = 80;
  double slewDerateFromLibrary = 1;
  double defaultMaxTransition = 1.5;
  std::string delayModel = "table_lookup";
  std::vector<std::pair<std::string, double>> voltageMap; // in file order
  std::vector<TableTemplate> templates;
  const TableTemplate *findTemplate(const std::string &name) const;
};

struct TimingArc {
  std::string relatedPin;
  std::string relatedOutputPin; // min_pulse_width: the output it is judged on
  std::string timingSense; // positive_unate, negative_unate, non_unate
  std::string timingType;  // combinational, rising_edge, setup_falling, ...
  std::string when;
  // Keyed by table group name: cell_rise, cell_fall, rise_transition,
  // fall_transition, rise_constraint, fall_constraint.
  std::map<std::string, Table> tables;
};

struct InternalPower {
  std::string relatedPin;   // empty on input pins
  std::string relatedPgPin; // empty where the shipped file leaves it out
  std::string when;
  Table risePower;
  Table fallPower;
};

struct Pin {
  std::string name;
  std::string direction; // input, output
  std::string function;
  std::string relatedPowerPin, relatedGroundPin;
  std::string powerDownFunction;
  bool clock = false;
  bool isolationCellEnablePin = false;
  bool isolationCellDataPin = false;
  std::optional<double> capacitance, riseCapacitance, fallCapacitance;
  std::optional<double> maxTransition, maxCapacitance;
  std::vector<TimingArc> timings;
  std::vector<InternalPower> internalPowers;
};

struct PgPin {
  std::string name;
  std::string pgType; // primary_power, backup_power, primary_ground, nwell, pwell
  std::string voltageName;
  std::string relatedBiasPin;
  std::string physicalConnection;
};

struct LeakagePower {
  std::string when;
  double value = 0; // nW
};

struct Latch {
  std::string iq, iqn;
  std::string dataIn, enable;
};

struct Cell {
  std::string name;
  // Printed as a block comment at the top of the cell group: how values
  // that are not tables were found (max_capacitance, ...).
  std::vector<std::string> comments;
  std::string footprint;
  double area = 0;
  bool isIsolationCell = false;
  std::vector<PgPin> pgPins;
  std::vector<Pin> pins;
  std::optional<Latch> latch;
  std::vector<LeakagePower> leakagePowers;
  std::optional<double> cellLeakagePower;

  const Pin *findPin(const std::string &name) const;
  Pin *findPin(const std::string &name);
  const PgPin *findPgPin(const std::string &name) const;
};

} // namespace yaps::liberty
