// SPDX-License-Identifier: Apache-2.0
#pragma once

// The units a Liberty header states, read into scales to the units Yaps
// works in, so that a value read in any unit the Liberty reference allows
// comes out in ns, pF, V, pJ, nW, mA or kohm; and the texts of such units,
// so that the writer can print in any of them.

#include <optional>
#include <string>

namespace yaps::liberty {

struct Attribute;
struct Group;
struct LibraryHeader;

// What a number measures; each has one unit inside Yaps.
enum class Quantity {
  Time,         // ns
  Capacitance,  // pF
  Voltage,      // V
  Current,      // mA
  Resistance,   // kohm
  LeakagePower, // nW
  Energy,       // pJ: internal power is capacitance x voltage^2
  Dimensionless // kept as written
};

// Scales from a library's units to Yaps's: a number in the library's unit
// times the scale is the number in Yaps's unit.
struct LibertyUnits {
  double time = 1;
  double capacitance = 1;
  double voltage = 1;
  double current = 1;
  double resistance = 1;
  double leakagePower = 1;

  // Liberty states internal power in capacitance unit x voltage unit^2.
  double energy() const { return capacitance * voltage * voltage; }
  double scale(Quantity q) const;
  // True when every scale is 1, so that nothing needs converting.
  bool canonical() const;
};

// The scale of one simple unit attribute (time_unit, voltage_unit,
// current_unit, pulling_resistance_unit, leakage_power_unit), case-
// insensitive. A value the Liberty reference does not list throws UserError
// naming context, the text and the allowed values. q is Time, Voltage,
// Current, Resistance or LeakagePower.
double unitScale(Quantity q, const std::string &text, const std::string &context);

// The scale of capacitive_load_unit(value, ff|pf) to pF; a unit other than ff
// or pf, or a value that is not a positive finite number, throws UserError.
double capacitiveLoadScale(const std::string &value, const std::string &unit,
                           const std::string &context);
double capacitiveLoadScale(double value, const std::string &unit,
                           const std::string &context);

// The unit attributes as a library prints them; the defaults name Yaps's
// units, in the order of LibraryHeader's unit fields.
struct UnitTexts {
  std::string time = "1ns";
  std::string voltage = "1V";
  std::string leakagePower = "1nW";
  std::string current = "1mA";
  std::string pullingResistance = "1kohm";
  double capacitiveLoad = 1; // capacitive_load_unit(1, "pf")
  std::string capacitiveLoadName = "pf";
};

// The scales of the units texts name, so that a caller can choose units by
// their Liberty names. A text the Liberty reference does not allow throws
// UserError naming context (may be empty) and the attribute.
LibertyUnits unitsFromTexts(const UnitTexts &texts, const std::string &context = "");

// The Liberty texts of units, in the spelling of the Liberty reference; the
// capacitive load unit is ff below 1 pF and pf from it. A scale that no
// allowed unit has throws UserError, so no printed unit is a guess.
UnitTexts unitTexts(const LibertyUnits &units);

// The quantity the values of a timing table group (cell_rise, ...) hold, or
// nullopt for a kind Yaps does not know.
std::optional<Quantity> tableValueQuantity(const std::string &kind);

// The units a library group states; an absent attribute means Yaps's unit.
// Messages name source (the file, may be empty) and the attribute's line.
LibertyUnits readUnits(const Group &library, const std::string &source);

// The texts of a header's unit fields, as they are.
UnitTexts headerUnitTexts(const LibraryHeader &header);

// The units a header's unit fields state (after readHeader, Yaps's own).
LibertyUnits headerUnits(const LibraryHeader &header);

// The quantity a table variable (variable_N of a template) measures, or
// nullopt for a variable Yaps does not know.
std::optional<Quantity> variableQuantity(const std::string &variable);

} // namespace yaps::liberty
