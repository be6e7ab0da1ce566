// SPDX-License-Identifier: Apache-2.0
#include "liberty/LibertyReader.hh"

#include "util/Message.hh"

#include <cerrno>
#include <cstdlib>

namespace yaps::liberty {

namespace {

std::string where(const Group &g) {
  return "line " + std::to_string(g.line);
}

double toNumber(const std::string &text, const std::string &context) {
  const char *begin = text.c_str();
  char *end = nullptr;
  errno = 0;
  double v = std::strtod(begin, &end);
  while (end && (*end == ' ' || *end == '\t'))
    ++end;
  if (end == begin || *end != '\0' || errno == ERANGE)
    throw UserError("LIB", 101, context + ": expected a number got '" + text + "'");
  return v;
}

double numberAttr(const Group &g, const std::string &name, double fallback) {
  const Attribute *a = g.findAttribute(name);
  if (!a || a->values.empty())
    return fallback;
  return toNumber(a->values.front(), "line " + std::to_string(a->line) + ": " + name);
}

std::optional<double> optionalNumber(const Group &g, const std::string &name) {
  const Attribute *a = g.findAttribute(name);
  if (!a || a->values.empty())
    return std::nullopt;
  return toNumber(a->values.front(), "line " + std::to_string(a->line) + ": " + name);
}

bool boolAttr(const Group &g, const std::string &name) {
  return g.attributeValue(name) == "true";
}

std::vector<double> indexAttr(const Group &g, const std::string &name) {
  const Attribute *a = g.findAttribute(name);
  if (!a)
    return {};
  std::string joined;
  for (const std::string &v : a->values)
    joined += (joined.empty() ? "" : ",") + v;
  return parseNumberList(joined, "line " + std::to_string(a->line) + ": " + name);
}

Table readTable(const Group &g) {
  Table t;
  t.templateName = g.name();
  t.index1 = indexAttr(g, "index_1");
  t.index2 = indexAttr(g, "index_2");
  const Attribute *values = g.findAttribute("values");
  if (!values)
    return t;
  std::vector<std::vector<double>> rows;
  for (const std::string &row : values->values)
    rows.push_back(parseNumberList(row, "line " + std::to_string(values->line) +
                                            ": " + g.type + " values"));
  // A 1-D table is written either as one string or as one value per string.
  if (t.index2.empty() && rows.size() > 1) {
    bool allSingle = true;
    for (const auto &r : rows)
      allSingle = allSingle && r.size() == 1;
    if (allSingle) {
      std::vector<double> flat;
      for (const auto &r : rows)
        flat.push_back(r.front());
      rows.assign(1, flat);
    }
  }
  const size_t cols = rows.empty() ? 0 : rows.front().size();
  for (const auto &r : rows)
    if (r.size() != cols)
      throw UserError("LIB", 102, where(g) + ": " + g.type +
                                      " has rows of different lengths");
  t.values.resize(static_cast<Eigen::Index>(rows.size()), static_cast<Eigen::Index>(cols));
  for (size_t i = 0; i < rows.size(); ++i)
    for (size_t j = 0; j < cols; ++j)
      t.values(static_cast<Eigen::Index>(i), static_cast<Eigen::Index>(j)) = rows[i][j];
  return t;
}

TimingArc readTiming(const Group &g) {
  TimingArc arc;
  arc.relatedPin = g.attributeValue("related_pin");
  arc.relatedOutputPin = g.attributeValue("related_output_pin");
  arc.timingSense = g.attributeValue("timing_sense");
  arc.timingType = g.attributeValue("timing_type");
  arc.when = g.attributeValue("when");
  for (const Group &sub : g.groups)
    if (sub.findAttribute("values"))
      arc.tables[sub.type] = readTable(sub);
  return arc;
}

InternalPower readInternalPower(const Group &g) {
  InternalPower ip;
  ip.relatedPin = g.attributeValue("related_pin");
  ip.relatedPgPin = g.attributeValue("related_pg_pin");
  ip.when = g.attributeValue("when");
  if (const Group *r = g.findGroup("rise_power"))
    ip.risePower = readTable(*r);
  if (const Group *f = g.findGroup("fall_power"))
    ip.fallPower = readTable(*f);
  // "power" describes both edges alike.
  if (const Group *p = g.findGroup("power")) {
    if (ip.risePower.empty())
      ip.risePower = readTable(*p);
    if (ip.fallPower.empty())
      ip.fallPower = readTable(*p);
  }
  return ip;
}

Pin readPin(const Group &g, const std::string &name) {
  Pin pin;
  pin.name = name;
  pin.direction = g.attributeValue("direction");
  pin.function = g.attributeValue("function");
  pin.relatedPowerPin = g.attributeValue("related_power_pin");
  pin.relatedGroundPin = g.attributeValue("related_ground_pin");
  pin.powerDownFunction = g.attributeValue("power_down_function");
  pin.clock = boolAttr(g, "clock");
  pin.isolationCellEnablePin = boolAttr(g, "isolation_cell_enable_pin");
  pin.isolationCellDataPin = boolAttr(g, "isolation_cell_data_pin");
  pin.capacitance = optionalNumber(g, "capacitance");
  pin.riseCapacitance = optionalNumber(g, "rise_capacitance");
  pin.fallCapacitance = optionalNumber(g, "fall_capacitance");
  pin.maxTransition = optionalNumber(g, "max_transition");
  pin.maxCapacitance = optionalNumber(g, "max_capacitance");
  for (const Group *t : g.groupsOfType("timing"))
    pin.timings.push_back(readTiming(*t));
  for (const Group *p : g.groupsOfType("internal_power"))
    pin.internalPowers.push_back(readInternalPower(*p));
  return pin;
}

} // namespace

std::vector<double> parseNumberList(const std::string &text,
                                    const std::string &context) {
  std::vector<double> out;
  size_t i = 0;
  const size_t n = text.size();
  while (i < n) {
    while (i < n && (text[i] == ',' || text[i] == ' ' || text[i] == '\t' ||
                     text[i] == '\n' || text[i] == '\r' || text[i] == '\\'))
      ++i;
    if (i >= n)
      break;
    size_t start = i;
    while (i < n && text[i] != ',' && text[i] != ' ' && text[i] != '\t' &&
           text[i] != '\n' && text[i] != '\r')
      ++i;
    out.push_back(toNumber(text.substr(start, i - start), context));
  }
  return out;
}

LibraryHeader readHeader(const Group &lib) {
  LibraryHeader h;
  h.name = lib.name();
  h.delayModel = lib.attributeValue("delay_model", h.delayModel);
  h.timeUnit = lib.attributeValue("time_unit", h.timeUnit);
  h.voltageUnit = lib.attributeValue("voltage_unit", h.voltageUnit);
  h.leakagePowerUnit = lib.attributeValue("leakage_power_unit", h.leakagePowerUnit);
  h.currentUnit = lib.attributeValue("current_unit", h.currentUnit);
  h.pullingResistanceUnit =
      lib.attributeValue("pulling_resistance_unit", h.pullingResistanceUnit);
  if (const Attribute *cap = lib.findAttribute("capacitive_load_unit")) {
    if (cap->values.size() != 2)
      throw UserError("LIB", 103, "line " + std::to_string(cap->line) +
                                      ": capacitive_load_unit needs two values");
    h.capacitiveLoadUnit = toNumber(cap->values[0], "capacitive_load_unit");
    h.capacitiveLoadUnitName = cap->values[1];
  }
  h.nomVoltage = numberAttr(lib, "nom_voltage", h.nomVoltage);
  h.nomTemperature = numberAttr(lib, "nom_temperature", h.nomTemperature);
  h.nomProcess = numberAttr(lib, "nom_process", h.nomProcess);
  h.inputThresholdPctRise = numberAttr(lib, "input_threshold_pct_rise", h.inputThresholdPctRise);
  h.inputThresholdPctFall = numberAttr(lib, "input_threshold_pct_fall", h.inputThresholdPctFall);
  h.outputThresholdPctRise = numberAttr(lib, "output_threshold_pct_rise", h.outputThresholdPctRise);
  h.outputThresholdPctFall = numberAttr(lib, "output_threshold_pct_fall", h.outputThresholdPctFall);
  h.slewLowerThresholdPctRise = numberAttr(lib, "slew_lower_threshold_pct_rise", h.slewLowerThresholdPctRise);
  h.slewLowerThresholdPctFall = numberAttr(lib, "slew_lower_threshold_pct_fall", h.slewLowerThresholdPctFall);
  h.slewUpperThresholdPctRise = numberAttr(lib, "slew_upper_threshold_pct_rise", h.slewUpperThresholdPctRise);
  h.slewUpperThresholdPctFall = numberAttr(lib, "slew_upper_threshold_pct_fall", h.slewUpperThresholdPctFall);
  h.slewDerateFromLibrary = numberAttr(lib, "slew_derate_from_library", h.slewDerateFromLibrary);
  h.defaultMaxTransition = numberAttr(lib, "default_max_transition", h.defaultMaxTransition);
  for (const Attribute &a : lib.attributes) {
    if (a.name != "voltage_map")
      continue;
    if (a.values.size() != 2)
      throw UserError("LIB", 104, "line " + std::to_string(a.line) +
                                      ": voltage_map needs a name and a voltage");
    h.voltageMap.emplace_back(a.values[0], toNumber(a.values[1], "voltage_map"));
  }
  for (const Group &g : lib.groups) {
    if (g.type != "lu_table_template" && g.type != "power_lut_template")
      continue;
    TableTemplate t;
    t.kind = g.type;
    t.name = g.name();
    for (int i = 1;; ++i) {
      const Attribute *var = g.findAttribute("variable_" + std::to_string(i));
      if (!var)
        break;
      t.variables.push_back(var->value());
      t.indices.push_back(indexAttr(g, "index_" + std::to_string(i)));
    }
    h.templates.push_back(std::move(t));
  }
  return h;
}

std::vector<std::string> cellNames(const Group &lib) {
  std::vector<std::string> names;
  for (const Group &g : lib.groups)
    if (g.type == "cell")
      names.push_back(g.name());
  return names;
}

Cell readCell(const Group &lib, const std::string &cellName) {
  const Group *g = lib.findGroup("cell", cellName);
  if (!g)
    throw UserError("LIB", 105, "cell '" + cellName + "' is not in library '" +
                                    lib.name() + "'");
  Cell cell;
  cell.name = cellName;
  cell.area = numberAttr(*g, "area", 0);
  cell.footprint = g->attributeValue("cell_footprint");
  cell.isIsolationCell = boolAttr(*g, "is_isolation_cell");
  cell.cellLeakagePower = optionalNumber(*g, "cell_leakage_power");
  for (const Group &sub : g->groups) {
    if (sub.type == "leakage_power") {
      LeakagePower lp;
      lp.when = sub.attributeValue("when");
      lp.value = numberAttr(sub, "value", 0);
      cell.leakagePowers.push_back(lp);
    } else if (sub.type == "pg_pin") {
      PgPin pg;
      pg.name = sub.name();
      pg.pgType = sub.attributeValue("pg_type");
      pg.voltageName = sub.attributeValue("voltage_name");
      pg.relatedBiasPin = sub.attributeValue("related_bias_pin");
      pg.physicalConnection = sub.attributeValue("physical_connection");
      cell.pgPins.push_back(pg);
    } else if (sub.type == "pin") {
      for (const std::string &name : sub.args)
        cell.pins.push_back(readPin(sub, name));
    } else if (sub.type == "latch") {
      Latch latch;
      latch.iq = sub.args.size() > 0 ? sub.args[0] : "";
      latch.iqn = sub.args.size() > 1 ? sub.args[1] : "";
      latch.dataIn = sub.attributeValue("data_in");
      latch.enable = sub.attributeValue("enable");
      cell.latch = latch;
    }
  }
  return cell;
}

} // namespace yaps::liberty
