// SPDX-License-Identifier: Apache-2.0
#include "liberty/LibertyUnits.hh"

#include "liberty/LibertyModel.hh"
#include "liberty/LibertyParser.hh"
#include "util/Message.hh"
#include "util/Text.hh"

#include <cmath>
#include <cstdlib>
#include <map>
#include <utility>
#include <vector>

namespace yaps::liberty {

namespace {

struct UnitChoice {
  const char *text;
  double scale; // to Yaps's unit
};

// The values the Liberty reference lists for each unit attribute (User
// Guide, "Defining Units"); leakage_power_unit spans the decades that its
// editions list, 1pW to 1W.
const std::vector<UnitChoice> &choices(Quantity q) {
  static const std::vector<UnitChoice> time{
      {"1ps", 1e-3}, {"10ps", 1e-2}, {"100ps", 1e-1}, {"1ns", 1}};
  static const std::vector<UnitChoice> voltage{
      {"1mV", 1e-3}, {"10mV", 1e-2}, {"100mV", 1e-1}, {"1V", 1}};
  static const std::vector<UnitChoice> current{
      {"1uA", 1e-3}, {"10uA", 1e-2}, {"100uA", 1e-1}, {"1mA", 1},
      {"10mA", 1e1}, {"100mA", 1e2}, {"1A", 1e3}};
  static const std::vector<UnitChoice> resistance{
      {"1ohm", 1e-3}, {"10ohm", 1e-2}, {"100ohm", 1e-1}, {"1kohm", 1}};
  static const std::vector<UnitChoice> leakage{
      {"1pW", 1e-3}, {"10pW", 1e-2}, {"100pW", 1e-1}, {"1nW", 1},
      {"10nW", 1e1}, {"100nW", 1e2}, {"1uW", 1e3},   {"10uW", 1e4},
      {"100uW", 1e5}, {"1mW", 1e6}, {"10mW", 1e7},   {"100mW", 1e8},
      {"1W", 1e9}};
  switch (q) {
  case Quantity::Time: return time;
  case Quantity::Voltage: return voltage;
  case Quantity::Current: return current;
  case Quantity::Resistance: return resistance;
  case Quantity::LeakagePower: return leakage;
  default: break;
  }
  throw InternalError("LIB", 110, "unitScale: no unit attribute for this quantity");
}

std::string withoutBlanks(const std::string &s) {
  std::string out;
  for (char c : s)
    if (c != ' ' && c != '\t')
      out += c;
  return out;
}

std::string place(const std::string &source, int line) {
  return (source.empty() ? "" : source + " ") + "line " + std::to_string(line);
}

// The text of the allowed unit of quantity q whose scale is scale; scales
// come from the table above or from unitScale, so they match to rounding.
std::string unitText(Quantity q, double scale, const std::string &attribute) {
  const std::vector<UnitChoice> &allowed = choices(q);
  for (const UnitChoice &c : allowed)
    if (std::fabs(scale - c.scale) <= 1e-9 * c.scale)
      return c.text;
  std::string list;
  for (size_t i = 0; i < allowed.size(); ++i)
    list += std::string(i ? ", " : "") + allowed[i].text + " (" +
            formatNumber(allowed[i].scale) + ")";
  throw UserError("LIB", 122, attribute + " of scale " + formatNumber(scale) +
                                  " to Yaps's unit: no unit the Liberty reference allows has "
                                  "it; expected the scale of one of " + list);
}

// v rounded to digits significant digits, so that 0.01 * 1e3 prints as 10.
double roundToDigits(double v, int digits) {
  return std::strtod(formatNumber(v, digits).c_str(), nullptr);
}

} // namespace

double LibertyUnits::scale(Quantity q) const {
  switch (q) {
  case Quantity::Time: return time;
  case Quantity::Capacitance: return capacitance;
  case Quantity::Voltage: return voltage;
  case Quantity::Current: return current;
  case Quantity::Resistance: return resistance;
  case Quantity::LeakagePower: return leakagePower;
  case Quantity::Energy: return energy();
  case Quantity::Dimensionless: return 1;
  }
  return 1;
}

bool LibertyUnits::canonical() const {
  return time == 1 && capacitance == 1 && voltage == 1 && current == 1 &&
         resistance == 1 && leakagePower == 1;
}

double unitScale(Quantity q, const std::string &text, const std::string &context) {
  const std::vector<UnitChoice> &allowed = choices(q);
  const std::string key = lower(withoutBlanks(text));
  for (const UnitChoice &c : allowed)
    if (key == lower(c.text))
      return c.scale;
  std::string list;
  for (size_t i = 0; i < allowed.size(); ++i)
    list += std::string(i ? ", " : "") + allowed[i].text;
  throw UserError("LIB", 111, context + " '" + text + "': expected one of " + list +
                                  " (the values the Liberty reference allows)");
}

double capacitiveLoadScale(double value, const std::string &unit,
                           const std::string &context) {
  if (!std::isfinite(value) || !(value > 0))
    throw UserError("LIB", 112, context + " value '" + formatNumber(value) +
                                    "': expected a positive finite number");
  const std::string u = lower(withoutBlanks(unit));
  if (u != "ff" && u != "pf")
    throw UserError("LIB", 113, context + " unit '" + unit + "': expected ff or pf");
  return u == "ff" ? value * 1e-3 : value;
}

double capacitiveLoadScale(const std::string &value, const std::string &unit,
                           const std::string &context) {
  const char *begin = value.c_str();
  char *end = nullptr;
  const double v = std::strtod(begin, &end);
  while (end && (*end == ' ' || *end == '\t'))
    ++end;
  if (end == begin || *end != '\0' || !std::isfinite(v))
    throw UserError("LIB", 114, context + " value '" + value +
                                    "': expected a positive finite number");
  return capacitiveLoadScale(v, unit, context);
}

LibertyUnits readUnits(const Group &lib, const std::string &source) {
  LibertyUnits u;
  const std::pair<const char *, double LibertyUnits::*> simple[] = {
      {"time_unit", &LibertyUnits::time},
      {"voltage_unit", &LibertyUnits::voltage},
      {"current_unit", &LibertyUnits::current},
      {"pulling_resistance_unit", &LibertyUnits::resistance},
      {"leakage_power_unit", &LibertyUnits::leakagePower}};
  const Quantity quantities[] = {Quantity::Time, Quantity::Voltage, Quantity::Current,
                                 Quantity::Resistance, Quantity::LeakagePower};
  for (size_t i = 0; i < std::size(simple); ++i)
    if (const Attribute *a = lib.findAttribute(simple[i].first))
      u.*simple[i].second = unitScale(quantities[i], a->value(),
                                      place(source, a->line) + ": " + a->name);
  if (const Attribute *cap = lib.findAttribute("capacitive_load_unit")) {
    const std::string at = place(source, cap->line) + ": capacitive_load_unit";
    if (cap->values.size() != 2)
      throw UserError("LIB", 103, at + " needs a value and ff or pf, got " +
                                      std::to_string(cap->values.size()) + " values");
    u.capacitance = capacitiveLoadScale(cap->values[0], cap->values[1], at);
  }
  return u;
}

LibertyUnits unitsFromTexts(const UnitTexts &t, const std::string &context) {
  const std::string lead = context.empty() ? "" : context + ": ";
  LibertyUnits u;
  u.time = unitScale(Quantity::Time, t.time, lead + "time_unit");
  u.voltage = unitScale(Quantity::Voltage, t.voltage, lead + "voltage_unit");
  u.current = unitScale(Quantity::Current, t.current, lead + "current_unit");
  u.resistance = unitScale(Quantity::Resistance, t.pullingResistance,
                           lead + "pulling_resistance_unit");
  u.leakagePower = unitScale(Quantity::LeakagePower, t.leakagePower,
                             lead + "leakage_power_unit");
  u.capacitance = capacitiveLoadScale(t.capacitiveLoad, t.capacitiveLoadName,
                                      lead + "capacitive_load_unit");
  return u;
}

UnitTexts unitTexts(const LibertyUnits &u) {
  UnitTexts t;
  t.time = unitText(Quantity::Time, u.time, "time_unit");
  t.voltage = unitText(Quantity::Voltage, u.voltage, "voltage_unit");
  t.leakagePower = unitText(Quantity::LeakagePower, u.leakagePower, "leakage_power_unit");
  t.current = unitText(Quantity::Current, u.current, "current_unit");
  t.pullingResistance =
      unitText(Quantity::Resistance, u.resistance, "pulling_resistance_unit");
  if (!std::isfinite(u.capacitance) || !(u.capacitance > 0))
    throw UserError("LIB", 123, "capacitive_load_unit of scale " +
                                    formatNumber(u.capacitance) +
                                    " pF: expected a positive finite number");
  // fF below 1 pF keeps the value a round number for the usual 1ff.
  const bool femto = u.capacitance < 1;
  t.capacitiveLoad = roundToDigits(femto ? u.capacitance * 1e3 : u.capacitance, 12);
  t.capacitiveLoadName = femto ? "ff" : "pf";
  return t;
}

UnitTexts headerUnitTexts(const LibraryHeader &h) {
  UnitTexts t;
  t.time = h.timeUnit;
  t.voltage = h.voltageUnit;
  t.leakagePower = h.leakagePowerUnit;
  t.current = h.currentUnit;
  t.pullingResistance = h.pullingResistanceUnit;
  t.capacitiveLoad = h.capacitiveLoadUnit;
  t.capacitiveLoadName = h.capacitiveLoadUnitName;
  return t;
}

LibertyUnits headerUnits(const LibraryHeader &h) {
  return unitsFromTexts(headerUnitTexts(h));
}

std::optional<Quantity> tableValueQuantity(const std::string &kind) {
  static const std::map<std::string, Quantity> known{
      {"cell_rise", Quantity::Time},          {"cell_fall", Quantity::Time},
      {"rise_transition", Quantity::Time},    {"fall_transition", Quantity::Time},
      {"rise_constraint", Quantity::Time},    {"fall_constraint", Quantity::Time},
      {"rise_propagation", Quantity::Time},   {"fall_propagation", Quantity::Time},
      {"retaining_rise", Quantity::Time},     {"retaining_fall", Quantity::Time},
      {"retain_rise_slew", Quantity::Time},   {"retain_fall_slew", Quantity::Time},
      {"cell_degradation", Quantity::Time},
      {"receiver_capacitance1_rise", Quantity::Capacitance},
      {"receiver_capacitance1_fall", Quantity::Capacitance},
      {"receiver_capacitance2_rise", Quantity::Capacitance},
      {"receiver_capacitance2_fall", Quantity::Capacitance}};
  auto it = known.find(kind);
  if (it == known.end())
    return std::nullopt;
  return it->second;
}

std::optional<Quantity> variableQuantity(const std::string &variable) {
  static const std::map<std::string, Quantity> known{
      {"input_net_transition", Quantity::Time},
      {"constrained_pin_transition", Quantity::Time},
      {"related_pin_transition", Quantity::Time},
      {"input_transition_time", Quantity::Time},
      {"input_noise_width", Quantity::Time},
      {"time", Quantity::Time},
      {"total_output_net_capacitance", Quantity::Capacitance},
      {"related_out_total_output_net_capacitance", Quantity::Capacitance},
      {"equal_or_opposite_output_net_capacitance", Quantity::Capacitance},
      {"output_net_wire_cap", Quantity::Capacitance},
      {"output_net_pin_cap", Quantity::Capacitance},
      {"input_voltage", Quantity::Voltage},
      {"output_voltage", Quantity::Voltage},
      {"input_noise_height", Quantity::Voltage},
      {"normalized_voltage", Quantity::Dimensionless},
      {"fanout_number", Quantity::Dimensionless},
      {"output_net_length", Quantity::Dimensionless}};
  auto it = known.find(variable);
  if (it == known.end())
    return std::nullopt;
  return it->second;
}

} // namespace yaps::liberty
