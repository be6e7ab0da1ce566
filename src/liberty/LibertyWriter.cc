// SPDX-License-Identifier: Apache-2.0
#include "liberty/LibertyWriter.hh"

#include "liberty/BoolExpr.hh"
#include "util/Message.hh"

#include <cmath>
#include <cstdio>
#include <optional>
#include <set>

namespace yaps::liberty {

namespace {

std::string formatNumber(double v) {
  char buf[32];
  std::snprintf(buf, sizeof buf, "%.10g", v);
  return buf;
}

std::string quote(const std::string &s) { return "\"" + s + "\""; }

// values / scale, joined; a scale of 1 leaves every value as it is.
std::string joinNumbers(const std::vector<double> &values, double scale = 1) {
  std::string s;
  for (size_t i = 0; i < values.size(); ++i)
    s += (i ? ", " : "") + formatNumber(values[i] / scale);
  return s;
}

// Liberty text with indentation owned by the group nesting, so no caller
// counts spaces.
class Emitter {
public:
  explicit Emitter(std::ostream &out) : out_(out) {}

  void simple(const std::string &name, const std::string &rawValue) {
    line(name + " : " + rawValue + ";");
  }
  void string(const std::string &name, const std::string &value) {
    simple(name, quote(value));
  }
  void number(const std::string &name, double value) {
    simple(name, formatNumber(value));
  }
  void flag(const std::string &name, bool value) {
    simple(name, value ? "true" : "false");
  }
  // name(a, b, ...); with each argument given as it is to be printed.
  void complex(const std::string &name, const std::vector<std::string> &rawArgs) {
    std::string s = name + "(";
    for (size_t i = 0; i < rawArgs.size(); ++i)
      s += (i ? ", " : "") + rawArgs[i];
    line(s + ");");
  }
  // name("row", \ "row", ...); one row per line.
  void rows(const std::string &name, const std::vector<std::string> &rowTexts) {
    if (rowTexts.size() <= 1) {
      complex(name, {quote(rowTexts.empty() ? "" : rowTexts.front())});
      return;
    }
    std::string lead = name + "(";
    for (size_t i = 0; i < rowTexts.size(); ++i) {
      bool last = i + 1 == rowTexts.size();
      line((i ? std::string(lead.size(), ' ') : lead) + quote(rowTexts[i]) +
           (last ? ");" : ", \\"));
    }
  }
  void comment(const std::vector<std::string> &lines) {
    if (lines.empty())
      return;
    line("/*");
    for (std::string l : lines) {
      for (size_t p; (p = l.find("*/")) != std::string::npos;)
        l.replace(p, 2, "* /");
      line(l.empty() ? std::string() : "  " + l);
    }
    line("*/");
  }

  // Opens "type(args) {" and closes it when the returned scope ends.
  class Scope {
  public:
    explicit Scope(Emitter &e) : e_(e) {}
    Scope(const Scope &) = delete;
    Scope &operator=(const Scope &) = delete;
    ~Scope() {
      --e_.depth_;
      e_.line("}");
    }
  private:
    Emitter &e_;
  };

  [[nodiscard]] Scope group(const std::string &type,
                            const std::vector<std::string> &quotedArgs) {
    std::string s = type + "(";
    for (size_t i = 0; i < quotedArgs.size(); ++i)
      s += (i ? ", " : "") + quote(quotedArgs[i]);
    line(s + ") {");
    ++depth_;
    return Scope(*this);
  }

private:
  void line(const std::string &text) {
    if (!text.empty())
      out_ << std::string(static_cast<size_t>(depth_) * 2, ' ') << text;
    out_ << '\n';
  }

  std::ostream &out_;
  int depth_ = 0;
};

// The internal_power tables with their attribute names, so that each name is
// bound to its member once and a rise table cannot land under "fall_power".
struct PowerTableSlot {
  const char *name;
  Table InternalPower::*table;
};
constexpr PowerTableSlot powerTableSlots[] = {
    {"rise_power", &InternalPower::risePower},
    {"fall_power", &InternalPower::fallPower},
};

// The template kinds tables name, as the reader looks them up.
constexpr const char *timingTemplateKind = "lu_table_template";
constexpr const char *powerTemplateKind = "power_lut_template";

// The unit attributes as a message names them.
std::string describe(const UnitTexts &t) {
  return "time_unit \"" + t.time + "\", voltage_unit \"" + t.voltage +
         "\", leakage_power_unit \"" + t.leakagePower + "\", current_unit \"" + t.current +
         "\", pulling_resistance_unit \"" + t.pullingResistance +
         "\", capacitive_load_unit(" + formatNumber(t.capacitiveLoad) + ", \"" +
         t.capacitiveLoadName + "\")";
}

class LibertyWriter {
public:
  LibertyWriter(std::ostream &out, const LibraryHeader &header,
                const std::vector<Cell> &cells, const WriteOptions &options)
      : e_(out), header_(header), cells_(cells), options_(options),
        units_(options.units.value_or(LibertyUnits{})) {}

  void write() {
    checkHeaderUnits();
    // Without a choice Yaps's units print in the header's own spelling.
    texts_ = options_.units ? unitTexts(*options_.units) : headerUnitTexts(header_);
    checkCells();
    checkTemplateUnits();
    std::string name = options_.libraryName.empty() ? header_.name : options_.libraryName;
    if (name.empty())
      throw UserError("LIB", 301, "writeLiberty: the library has no name");
    auto lib = e_.group("library", {name});
    e_.comment(options_.comments);
    writeHeader();
    for (const Cell &cell : cells_)
      writeCell(cell);
  }

private:
  // The values in memory are in Yaps's units, which readHeader names in the
  // header; a header naming others leaves the values' units unknown.
  void checkHeaderUnits() const {
    bool yaps = false;
    try {
      yaps = headerUnits(header_).canonical();
    } catch (const UserError &) {
      // A unit no Liberty reader allows is not Yaps's either.
    }
    if (!yaps)
      throw UserError("LIB", 121,
                      "writeLiberty: the header states " + describe(headerUnitTexts(header_)) +
                          ", but values in memory are in Yaps's units (" +
                          describe(UnitTexts{}) +
                          "), as readHeader leaves them; keep the header's unit fields at "
                          "those and choose the printed units with WriteOptions::units");
  }

  bool converting() const { return !units_.canonical(); }

  // v, in Yaps's unit of q, in the printed unit.
  double out(double v, Quantity q) const { return v / units_.scale(q); }

  // The template a table on name reads back with: of kind first, else any.
  const TableTemplate *templateFor(const std::string &name, const char *kind) const {
    for (const TableTemplate &t : header_.templates)
      if (t.name == name && (t.kind.empty() ? timingTemplateKind : t.kind) == kind)
        return &t;
    return header_.findTemplate(name);
  }

  // The scale of index_(n+1) on variables, from the unit of its variable;
  // 1 while printing in Yaps's units, which keep every axis as it is.
  double axisScale(const std::vector<std::string> &variables, size_t n,
                   const std::string &context) const {
    if (!converting())
      return 1;
    if (n >= variables.size())
      throw UserError("LIB", 126, context + ": index_" + std::to_string(n + 1) +
                                      " has no variable_" + std::to_string(n + 1) +
                                      " in its template, so its unit is unknown and it "
                                      "cannot be printed in units other than Yaps's");
    std::optional<Quantity> q = variableQuantity(variables[n]);
    if (!q)
      throw UserError("LIB", 125, context + ": index_" + std::to_string(n + 1) +
                                      " is on variable '" + variables[n] +
                                      "', of no unit Yaps knows, so it cannot be printed "
                                      "in units other than Yaps's");
    return units_.scale(*q);
  }

  const std::vector<std::string> &tableVariables(const Table &t, const char *kind) const {
    static const std::vector<std::string> none;
    const TableTemplate *tmpl = templateFor(t.templateName, kind);
    return tmpl ? tmpl->variables : none;
  }

  // A table's own axes must have a unit before anything is printed.
  void checkTableUnits(const Table &t, const char *kind, const std::string &context) const {
    if (t.empty() || !converting())
      return;
    const std::vector<std::string> &vars = tableVariables(t, kind);
    if (!t.index1.empty())
      axisScale(vars, 0, context);
    if (!t.index2.empty())
      axisScale(vars, 1, context);
  }

  void checkTemplateUnits() const {
    for (const TableTemplate &t : header_.templates)
      if (usedTemplates_.count(t.name))
        for (size_t i = 0; i < t.indices.size(); ++i)
          if (!t.indices[i].empty())
            axisScale(t.variables, i, "table template '" + t.name + "'");
  }

  // The checks below turn what OpenSTA would warn about (unknown template,
  // table shape not matching its axes, non-increasing axis, unknown port in
  // related_pin/related_pg_pin/function/when) into errors before writing.
  void checkTable(const Table &t, const std::string &context) {
    if (t.empty())
      return;
    if (!t.values.allFinite())
      throw UserError("LIB", 304, context + ": table has a NaN or infinite value");
    if (t.templateName.empty() || t.templateName == "scalar") {
      if (t.values.size() != 1)
        throw UserError("LIB", 302, context + ": a table of " +
                                        std::to_string(t.values.size()) +
                                        " values needs a template");
      return;
    }
    const TableTemplate *tmpl = header_.findTemplate(t.templateName);
    if (!tmpl)
      throw UserError("LIB", 303, context + ": table template '" + t.templateName +
                                      "' is not in the library header");
    usedTemplates_.insert(t.templateName);
    auto axis = [&](size_t i, const std::vector<double> &own) -> const std::vector<double> & {
      static const std::vector<double> none;
      if (!own.empty())
        return own;
      return i < tmpl->indices.size() ? tmpl->indices[i] : none;
    };
    const std::vector<double> &i1 = axis(0, t.index1);
    const std::vector<double> &i2 = axis(1, t.index2);
    for (const std::vector<double> *ax : {&i1, &i2})
      for (size_t k = 1; k < ax->size(); ++k)
        if (!((*ax)[k] > (*ax)[k - 1]))
          throw UserError("LIB", 305, context + ": table index values do not increase");
    const size_t dims = tmpl->variables.size();
    const size_t rows = static_cast<size_t>(t.values.rows());
    const size_t cols = static_cast<size_t>(t.values.cols());
    bool ok = dims == 1 ? rows == 1 && cols == i1.size()
                        : dims == 2 && rows == i1.size() && cols == i2.size();
    if (!ok)
      throw UserError("LIB", 306, context + ": table of " + std::to_string(rows) +
                                      "x" + std::to_string(cols) +
                                      " values does not match its " +
                                      std::to_string(dims) + "-D axes (" +
                                      std::to_string(i1.size()) + ", " +
                                      std::to_string(i2.size()) + ")");
  }

  // names may list several pins separated by spaces, as related_pin allows.
  void checkNames(const std::set<std::string> &known, const std::string &names,
                  const std::string &context) {
    size_t i = 0;
    while (i < names.size()) {
      size_t end = names.find(' ', i);
      if (end == std::string::npos)
        end = names.size();
      std::string name = names.substr(i, end - i);
      if (!name.empty() && !known.count(name))
        throw UserError("LIB", 307, context + ": '" + name + "' is not a pin of the cell");
      i = end + 1;
    }
  }

  void checkExpr(const std::set<std::string> &known, const std::string &text,
                 const std::string &context) {
    if (text.empty())
      return;
    for (const std::string &v : BoolExpr::parse(text).variables())
      checkNames(known, v, context + " \"" + text + "\"");
  }

  void checkCells() {
    for (const Cell &cell : cells_) {
      std::set<std::string> signals, supplies;
      for (const Pin &pin : cell.pins)
        signals.insert(pin.name);
      if (cell.latch) {
        signals.insert(cell.latch->iq);
        signals.insert(cell.latch->iqn);
      }
      for (const PgPin &pg : cell.pgPins)
        supplies.insert(pg.name);
      std::set<std::string> all = signals;
      all.insert(supplies.begin(), supplies.end());
      const std::string c = "cell " + cell.name;
      for (const LeakagePower &lp : cell.leakagePowers)
        checkExpr(signals, lp.when, c + " leakage_power when");
      if (cell.latch) {
        checkExpr(signals, cell.latch->dataIn, c + " latch data_in");
        checkExpr(signals, cell.latch->enable, c + " latch enable");
      }
      for (const Pin &pin : cell.pins) {
        const std::string ctx = c + " pin " + pin.name;
        checkExpr(signals, pin.function, ctx + " function");
        checkExpr(all, pin.powerDownFunction, ctx + " power_down_function");
        checkNames(supplies, pin.relatedPowerPin, ctx + " related_power_pin");
        checkNames(supplies, pin.relatedGroundPin, ctx + " related_ground_pin");
        for (const TimingArc &arc : pin.timings) {
          checkNames(signals, arc.relatedPin, ctx + " timing related_pin");
          checkNames(signals, arc.relatedOutputPin, ctx + " timing related_output_pin");
          checkExpr(signals, arc.when, ctx + " timing when");
          for (const auto &[kind, table] : arc.tables) {
            checkTable(table, ctx + " " + kind);
            if (converting() && !table.empty() && !tableValueQuantity(kind))
              throw UserError("LIB", 124, ctx + " " + kind + ": table '" + kind +
                                              "' holds values of no unit Yaps knows, so "
                                              "they cannot be printed in units other than "
                                              "Yaps's");
            checkTableUnits(table, timingTemplateKind, ctx + " " + kind);
          }
        }
        for (const InternalPower &ip : pin.internalPowers) {
          checkNames(signals, ip.relatedPin, ctx + " internal_power related_pin");
          checkNames(supplies, ip.relatedPgPin, ctx + " internal_power related_pg_pin");
          checkExpr(signals, ip.when, ctx + " internal_power when");
          for (const PowerTableSlot &slot : powerTableSlots) {
            checkTable(ip.*slot.table, ctx + " " + slot.name);
            checkTableUnits(ip.*slot.table, powerTemplateKind, ctx + " " + slot.name);
          }
        }
      }
    }
  }

  void writeHeader() {
    for (const auto &[attr, value] : options_.extraStringAttributes)
      e_.complex("define", {attr, "library", "string"});
    e_.complex("technology", {"cmos"});
    e_.string("delay_model", header_.delayModel);
    e_.string("time_unit", texts_.time);
    e_.string("voltage_unit", texts_.voltage);
    e_.string("leakage_power_unit", texts_.leakagePower);
    e_.string("current_unit", texts_.current);
    e_.string("pulling_resistance_unit", texts_.pullingResistance);
    e_.complex("capacitive_load_unit", {formatNumber(texts_.capacitiveLoad),
                                        quote(texts_.capacitiveLoadName)});
    e_.number("nom_process", header_.nomProcess);
    // The characterised condition, which is also the operating condition
    // written below (Liberty: nom_* name the characterisation point).
    e_.number("nom_temperature", options_.temperature);
    e_.number("nom_voltage", out(options_.voltage, Quantity::Voltage));
    e_.number("input_threshold_pct_rise", header_.inputThresholdPctRise);
    e_.number("input_threshold_pct_fall", header_.inputThresholdPctFall);
    e_.number("output_threshold_pct_rise", header_.outputThresholdPctRise);
    e_.number("output_threshold_pct_fall", header_.outputThresholdPctFall);
    e_.number("slew_lower_threshold_pct_rise", header_.slewLowerThresholdPctRise);
    e_.number("slew_lower_threshold_pct_fall", header_.slewLowerThresholdPctFall);
    e_.number("slew_upper_threshold_pct_rise", header_.slewUpperThresholdPctRise);
    e_.number("slew_upper_threshold_pct_fall", header_.slewUpperThresholdPctFall);
    e_.number("slew_derate_from_library", header_.slewDerateFromLibrary);
    e_.number("default_max_transition", out(header_.defaultMaxTransition, Quantity::Time));
    for (const auto &[attr, value] : options_.extraStringAttributes)
      e_.string(attr, value);

    const auto &vmap = options_.voltageMap.empty() ? header_.voltageMap : options_.voltageMap;
    for (const auto &[supply, volts] : vmap)
      e_.complex("voltage_map", {quote(supply), formatNumber(out(volts, Quantity::Voltage))});

    const std::string opName = options_.operatingConditionsName.empty()
                                   ? std::string("nominal")
                                   : options_.operatingConditionsName;
    {
      auto oc = e_.group("operating_conditions", {opName});
      e_.number("process", header_.nomProcess);
      e_.number("temperature", options_.temperature);
      e_.number("voltage", out(options_.voltage, Quantity::Voltage));
      e_.string("tree_type", "balanced_tree");
    }
    e_.string("default_operating_conditions", opName);

    for (const TableTemplate &t : header_.templates) {
      if (!usedTemplates_.count(t.name))
        continue;
      auto g = e_.group(t.kind.empty() ? "lu_table_template" : t.kind, {t.name});
      for (size_t i = 0; i < t.variables.size(); ++i)
        e_.simple("variable_" + std::to_string(i + 1), t.variables[i]);
      for (size_t i = 0; i < t.indices.size(); ++i)
        if (!t.indices[i].empty())
          e_.complex("index_" + std::to_string(i + 1),
                     {quote(joinNumbers(t.indices[i], axisScale(t.variables, i, t.name)))});
    }
  }

  // values hold quantity q; the axes take the units of the variables of
  // the template of templateKind that the table names.
  void writeTable(const std::string &kind, const Table &t, Quantity q,
                  const char *templateKind) {
    if (t.empty())
      return;
    auto g = e_.group(kind, {t.templateName.empty() ? std::string("scalar") : t.templateName});
    const std::vector<std::string> &vars = tableVariables(t, templateKind);
    if (!t.index1.empty())
      e_.complex("index_1", {quote(joinNumbers(t.index1, axisScale(vars, 0, kind)))});
    if (!t.index2.empty())
      e_.complex("index_2", {quote(joinNumbers(t.index2, axisScale(vars, 1, kind)))});
    const double scale = units_.scale(q);
    std::vector<std::string> rowTexts;
    for (Eigen::Index r = 0; r < t.values.rows(); ++r) {
      std::vector<double> row(static_cast<size_t>(t.values.cols()));
      for (Eigen::Index c = 0; c < t.values.cols(); ++c)
        row[static_cast<size_t>(c)] = t.values(r, c);
      rowTexts.push_back(joinNumbers(row, scale));
    }
    e_.rows("values", rowTexts);
  }

  void stringIfSet(const std::string &name, const std::string &value) {
    if (!value.empty())
      e_.string(name, value);
  }
  void numberIfSet(const std::string &name, const std::optional<double> &value, Quantity q) {
    if (value)
      e_.number(name, out(*value, q));
  }

  void writeCell(const Cell &cell) {
    auto g = e_.group("cell", {cell.name});
    e_.comment(cell.comments);
    if (cell.area > 0)
      e_.number("area", cell.area);
    stringIfSet("cell_footprint", cell.footprint);
    if (cell.isIsolationCell)
      e_.flag("is_isolation_cell", true);
    for (const LeakagePower &lp : cell.leakagePowers) {
      auto l = e_.group("leakage_power", {});
      e_.number("value", out(lp.value, Quantity::LeakagePower));
      stringIfSet("when", lp.when);
    }
    numberIfSet("cell_leakage_power", cell.cellLeakagePower, Quantity::LeakagePower);
    for (const PgPin &pg : cell.pgPins) {
      auto p = e_.group("pg_pin", {pg.name});
      stringIfSet("pg_type", pg.pgType);
      stringIfSet("voltage_name", pg.voltageName.empty() ? pg.name : pg.voltageName);
      stringIfSet("related_bias_pin", pg.relatedBiasPin);
      stringIfSet("physical_connection", pg.physicalConnection);
    }
    if (cell.latch) {
      auto l = e_.group("latch", {cell.latch->iq, cell.latch->iqn});
      stringIfSet("data_in", cell.latch->dataIn);
      stringIfSet("enable", cell.latch->enable);
    }
    for (const Pin &pin : cell.pins)
      writePin(pin);
  }

  void writePin(const Pin &pin) {
    auto g = e_.group("pin", {pin.name});
    stringIfSet("direction", pin.direction);
    stringIfSet("function", pin.function);
    stringIfSet("related_power_pin", pin.relatedPowerPin);
    stringIfSet("related_ground_pin", pin.relatedGroundPin);
    stringIfSet("power_down_function", pin.powerDownFunction);
    if (pin.clock)
      e_.flag("clock", true);
    if (pin.isolationCellEnablePin)
      e_.flag("isolation_cell_enable_pin", true);
    if (pin.isolationCellDataPin)
      e_.flag("isolation_cell_data_pin", true);
    numberIfSet("capacitance", pin.capacitance, Quantity::Capacitance);
    numberIfSet("rise_capacitance", pin.riseCapacitance, Quantity::Capacitance);
    numberIfSet("fall_capacitance", pin.fallCapacitance, Quantity::Capacitance);
    numberIfSet("max_transition", pin.maxTransition, Quantity::Time);
    numberIfSet("max_capacitance", pin.maxCapacitance, Quantity::Capacitance);
    for (const TimingArc &arc : pin.timings) {
      auto t = e_.group("timing", {});
      stringIfSet("related_pin", arc.relatedPin);
      stringIfSet("related_output_pin", arc.relatedOutputPin);
      stringIfSet("timing_sense", arc.timingSense);
      stringIfSet("timing_type", arc.timingType);
      stringIfSet("when", arc.when);
      for (const auto &[kind, table] : arc.tables)
        writeTable(kind, table, tableValueQuantity(kind).value_or(Quantity::Dimensionless),
                   timingTemplateKind);
    }
    for (const InternalPower &ip : pin.internalPowers) {
      if (ip.risePower.empty() && ip.fallPower.empty())
        continue;
      auto p = e_.group("internal_power", {});
      stringIfSet("related_pin", ip.relatedPin);
      stringIfSet("related_pg_pin", ip.relatedPgPin);
      stringIfSet("when", ip.when);
      for (const PowerTableSlot &slot : powerTableSlots)
        writeTable(slot.name, ip.*slot.table, Quantity::Energy, powerTemplateKind);
    }
  }

  Emitter e_;
  const LibraryHeader &header_;
  const std::vector<Cell> &cells_;
  const WriteOptions &options_;
  // Scales from Yaps's units to the printed ones, and their attributes.
  const LibertyUnits units_;
  UnitTexts texts_;
  std::set<std::string> usedTemplates_;
};

} // namespace

void writeLiberty(std::ostream &out, const LibraryHeader &header,
                  const std::vector<Cell> &cells, const WriteOptions &options) {
  LibertyWriter(out, header, cells, options).write();
}

} // namespace yaps::liberty
