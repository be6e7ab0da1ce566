// SPDX-License-Identifier: Apache-2.0
#include "liberty/LibertyReader.hh"

#include "liberty/LibertyUnits.hh"
#include "util/Message.hh"
#include "util/NumberText.hh"

#include <cmath>
#include <cstdlib>
#include <map>
#include <utility>

namespace yaps::liberty {

namespace {

// "file line 12", or "line 12" for a group parsed without a name.
std::string place(const Group &lib, int line) {
  return (lib.source.empty() ? "" : lib.source + " ") + "line " + std::to_string(line);
}

double toNumber(const std::string &text, const std::string &context) {
  // "nan", "inf" and overflows such as "1e999" are refused: no Liberty value
  // is infinite, and one would spread through every interpolation.
  std::string why;
  const std::optional<double> v = readFiniteNumber(text, &why);
  if (v)
    return *v;
  if (why == "is not a finite number")
    throw UserError("LIB", 116, context + ": expected a finite number got '" + text + "'");
  throw UserError("LIB", 101, context + ": expected a number got '" + text + "'");
}

bool boolAttr(const Group &g, const std::string &name) {
  return g.attributeValue(name) == "true";
}

// The variable_N values of a table or template, in order; empty when it has
// none of its own.
std::vector<std::string> ownVariables(const Group &g) {
  std::vector<std::string> vars;
  for (int i = 1;; ++i) {
    const Attribute *var = g.findAttribute("variable_" + std::to_string(i));
    if (!var)
      break;
    vars.push_back(var->value());
  }
  return vars;
}

// Reads from one library group, bringing every value from the units its
// header states into Yaps's (LibertyUnits.hh).
class Reader {
public:
  explicit Reader(const Group &lib) : lib_(lib), units_(readUnits(lib, lib.source)) {}

  const LibertyUnits &units() const { return units_; }

  std::string at(int line) const { return place(lib_, line); }

  double number(const Attribute &a, Quantity q) const {
    return toNumber(a.value(), at(a.line) + ": " + a.name) * units_.scale(q);
  }

  double numberAttr(const Group &g, const std::string &name, double fallback,
                    Quantity q) const {
    const Attribute *a = g.findAttribute(name);
    return a && !a->values.empty() ? number(*a, q) : fallback;
  }

  std::optional<double> optionalNumber(const Group &g, const std::string &name,
                                       Quantity q) const {
    const Attribute *a = g.findAttribute(name);
    if (!a || a->values.empty())
      return std::nullopt;
    return number(*a, q);
  }

  // index_n of a table or template, converted by the unit of its variable.
  std::vector<double> index(const Group &g, int n,
                            const std::vector<std::string> &variables) const {
    const std::string name = "index_" + std::to_string(n);
    const Attribute *a = g.findAttribute(name);
    if (!a)
      return {};
    std::string joined;
    for (const std::string &v : a->values)
      joined += (joined.empty() ? "" : ",") + v;
    std::vector<double> out = parseNumberList(joined, at(a->line) + ": " + name);
    const double scale = axisScale(g, *a, n, variables);
    for (double &v : out)
      v *= scale;
    return out;
  }

  TableTemplate readTemplate(const Group &g) const {
    TableTemplate t;
    t.kind = g.type;
    t.name = g.name();
    t.variables = ownVariables(g);
    for (size_t i = 0; i < t.variables.size(); ++i)
      t.indices.push_back(index(g, static_cast<int>(i) + 1, t.variables));
    return t;
  }

  // A table group whose values are in quantity q; its axes take the unit of
  // its own variables, else of its template's (a templateKind group).
  Table readTable(const Group &g, Quantity q, const char *templateKind) const {
    Table t;
    t.templateName = g.name();
    std::vector<std::string> variables = ownVariables(g);
    if (variables.empty() && !units_.canonical())
      if (const Group *tmpl = findTemplate(g.name(), templateKind))
        variables = ownVariables(*tmpl);
    t.index1 = index(g, 1, variables);
    t.index2 = index(g, 2, variables);
    const Attribute *values = g.findAttribute("values");
    if (!values)
      return t;
    std::vector<std::vector<double>> rows;
    for (const std::string &row : values->values)
      rows.push_back(parseNumberList(row, at(values->line) + ": " + g.type + " values"));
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
        throw UserError("LIB", 102, at(g.line) + ": " + g.type +
                                        " has rows of different lengths");
    const double scale = units_.scale(q);
    t.values.resize(static_cast<Eigen::Index>(rows.size()), static_cast<Eigen::Index>(cols));
    for (size_t i = 0; i < rows.size(); ++i)
      for (size_t j = 0; j < cols; ++j)
        t.values(static_cast<Eigen::Index>(i), static_cast<Eigen::Index>(j)) =
            rows[i][j] * scale;
    return t;
  }

  TimingArc readTiming(const Group &g) const {
    TimingArc arc;
    arc.relatedPin = g.attributeValue("related_pin");
    arc.relatedOutputPin = g.attributeValue("related_output_pin");
    arc.timingSense = g.attributeValue("timing_sense");
    arc.timingType = g.attributeValue("timing_type");
    arc.when = g.attributeValue("when");
    for (const Group &sub : g.groups) {
      if (!sub.findAttribute("values"))
        continue;
      std::optional<Quantity> q = tableValueQuantity(sub.type);
      if (!q && !units_.canonical())
        throw UserError("LIB", 119, at(sub.line) + ": table '" + sub.type +
                                        "' holds values of no unit Yaps knows, so they "
                                        "cannot be brought from the library's units into "
                                        "ns, pF, V");
      arc.tables[sub.type] = readTable(sub, q.value_or(Quantity::Dimensionless),
                                       "lu_table_template");
    }
    return arc;
  }

  InternalPower readInternalPower(const Group &g) const {
    InternalPower ip;
    ip.relatedPin = g.attributeValue("related_pin");
    ip.relatedPgPin = g.attributeValue("related_pg_pin");
    ip.when = g.attributeValue("when");
    auto read = [&](const Group &t) {
      return readTable(t, Quantity::Energy, "power_lut_template");
    };
    if (const Group *r = g.findGroup("rise_power"))
      ip.risePower = read(*r);
    if (const Group *f = g.findGroup("fall_power"))
      ip.fallPower = read(*f);
    // "power" describes both edges alike.
    if (const Group *p = g.findGroup("power")) {
      if (ip.risePower.empty())
        ip.risePower = read(*p);
      if (ip.fallPower.empty())
        ip.fallPower = read(*p);
    }
    return ip;
  }

  Pin readPin(const Group &g, const std::string &name) const {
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
    pin.capacitance = optionalNumber(g, "capacitance", Quantity::Capacitance);
    pin.riseCapacitance = optionalNumber(g, "rise_capacitance", Quantity::Capacitance);
    pin.fallCapacitance = optionalNumber(g, "fall_capacitance", Quantity::Capacitance);
    pin.maxTransition = optionalNumber(g, "max_transition", Quantity::Time);
    pin.maxCapacitance = optionalNumber(g, "max_capacitance", Quantity::Capacitance);
    for (const Group *t : g.groupsOfType("timing"))
      pin.timings.push_back(readTiming(*t));
    for (const Group *p : g.groupsOfType("internal_power"))
      pin.internalPowers.push_back(readInternalPower(*p));
    return pin;
  }

private:
  // The template group called name, of kind first, else of any template kind.
  const Group *findTemplate(const std::string &name, const char *kind) const {
    if (templates_.empty())
      for (const Group &g : lib_.groups)
        if (g.type == "lu_table_template" || g.type == "power_lut_template")
          templates_.emplace(std::make_pair(g.type, g.name()), &g);
    auto it = templates_.find({kind, name});
    if (it != templates_.end())
      return it->second;
    for (const auto &[key, g] : templates_)
      if (key.second == name)
        return g;
    return nullptr;
  }

  // The scale of index_n of g; 1 while the library is in Yaps's units.
  double axisScale(const Group &g, const Attribute &a, int n,
                   const std::vector<std::string> &variables) const {
    if (units_.canonical())
      return 1;
    const std::string what = g.type + "(" + g.name() + ") " + a.name;
    if (static_cast<size_t>(n) > variables.size())
      throw UserError("LIB", 117, at(a.line) + ": " + what + " has no variable_" +
                                      std::to_string(n) + " of its own or in a template '" +
                                      g.name() + "' of this library, so its unit is "
                                      "unknown and it cannot be brought into ns, pF, V");
    const std::string &var = variables[static_cast<size_t>(n) - 1];
    std::optional<Quantity> q = variableQuantity(var);
    if (!q)
      throw UserError("LIB", 118, at(a.line) + ": " + what + " is on variable '" + var +
                                      "', of no unit Yaps knows, so it cannot be brought "
                                      "from the library's units into ns, pF, V");
    return units_.scale(*q);
  }

  const Group &lib_;
  LibertyUnits units_;
  // Filled on first use: (kind, name) to template group.
  mutable std::map<std::pair<std::string, std::string>, const Group *> templates_;
};

// Throws the error for a cell defined twice, naming both places.
[[noreturn]] void duplicateCell(const Group &lib, const std::string &name, int first,
                                int second) {
  throw UserError("LIB", 120, "library '" + lib.name() + "': cell '" + name +
                                  "' is defined twice, at " + place(lib, first) +
                                  " and line " + std::to_string(second) +
                                  "; expected each cell once");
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
  const Reader r(lib);
  LibraryHeader h;
  h.name = lib.name();
  h.delayModel = lib.attributeValue("delay_model", h.delayModel);
  // The values below are in Yaps's units, whatever the file states, and so
  // are the unit fields (LibraryHeader's defaults).
  h.timeUnit = "1ns";
  h.voltageUnit = "1V";
  h.leakagePowerUnit = "1nW";
  h.currentUnit = "1mA";
  h.pullingResistanceUnit = "1kohm";
  h.capacitiveLoadUnit = 1.0;
  h.capacitiveLoadUnitName = "pf";
  const Quantity none = Quantity::Dimensionless;
  h.nomVoltage = r.numberAttr(lib, "nom_voltage", h.nomVoltage, Quantity::Voltage);
  h.nomTemperature = r.numberAttr(lib, "nom_temperature", h.nomTemperature, none);
  h.nomProcess = r.numberAttr(lib, "nom_process", h.nomProcess, none);
  h.inputThresholdPctRise = r.numberAttr(lib, "input_threshold_pct_rise", h.inputThresholdPctRise, none);
  h.inputThresholdPctFall = r.numberAttr(lib, "input_threshold_pct_fall", h.inputThresholdPctFall, none);
  h.outputThresholdPctRise = r.numberAttr(lib, "output_threshold_pct_rise", h.outputThresholdPctRise, none);
  h.outputThresholdPctFall = r.numberAttr(lib, "output_threshold_pct_fall", h.outputThresholdPctFall, none);
  h.slewLowerThresholdPctRise = r.numberAttr(lib, "slew_lower_threshold_pct_rise", h.slewLowerThresholdPctRise, none);
  h.slewLowerThresholdPctFall = r.numberAttr(lib, "slew_lower_threshold_pct_fall", h.slewLowerThresholdPctFall, none);
  h.slewUpperThresholdPctRise = r.numberAttr(lib, "slew_upper_threshold_pct_rise", h.slewUpperThresholdPctRise, none);
  h.slewUpperThresholdPctFall = r.numberAttr(lib, "slew_upper_threshold_pct_fall", h.slewUpperThresholdPctFall, none);
  h.slewDerateFromLibrary = r.numberAttr(lib, "slew_derate_from_library", h.slewDerateFromLibrary, none);
  h.defaultMaxTransition = r.numberAttr(lib, "default_max_transition", h.defaultMaxTransition, Quantity::Time);
  for (const Attribute &a : lib.attributes) {
    if (a.name != "voltage_map")
      continue;
    if (a.values.size() != 2)
      throw UserError("LIB", 104, r.at(a.line) + ": voltage_map needs a name and a voltage");
    h.voltageMap.emplace_back(a.values[0],
                              toNumber(a.values[1], r.at(a.line) + ": voltage_map") *
                                  r.units().voltage);
  }
  for (const Group &g : lib.groups)
    if (g.type == "lu_table_template" || g.type == "power_lut_template")
      h.templates.push_back(r.readTemplate(g));
  return h;
}

std::vector<std::string> cellNames(const Group &lib) {
  std::vector<std::string> names;
  std::map<std::string, int> lines;
  for (const Group &g : lib.groups) {
    if (g.type != "cell")
      continue;
    auto [it, added] = lines.emplace(g.name(), g.line);
    if (!added)
      duplicateCell(lib, g.name(), it->second, g.line);
    names.push_back(g.name());
  }
  return names;
}

Cell readCell(const Group &lib, const std::string &cellName) {
  const Group *g = nullptr;
  for (const Group &c : lib.groups) {
    if (c.type != "cell" || c.name() != cellName)
      continue;
    if (g)
      duplicateCell(lib, cellName, g->line, c.line);
    g = &c;
  }
  if (!g)
    throw UserError("LIB", 105, "cell '" + cellName + "' is not in library '" +
                                    lib.name() + "'");
  const Reader r(lib);
  Cell cell;
  cell.name = cellName;
  cell.area = r.numberAttr(*g, "area", 0, Quantity::Dimensionless);
  cell.footprint = g->attributeValue("cell_footprint");
  cell.isIsolationCell = boolAttr(*g, "is_isolation_cell");
  cell.cellLeakagePower = r.optionalNumber(*g, "cell_leakage_power", Quantity::LeakagePower);
  for (const Group &sub : g->groups) {
    if (sub.type == "leakage_power") {
      LeakagePower lp;
      lp.when = sub.attributeValue("when");
      lp.value = r.numberAttr(sub, "value", 0, Quantity::LeakagePower);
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
        cell.pins.push_back(r.readPin(sub, name));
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
