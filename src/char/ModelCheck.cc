// SPDX-License-Identifier: Apache-2.0
#include "char/ModelCheck.hh"

#include "char/Compare.hh"
#include "liberty/LibertyParser.hh"
#include "liberty/LibertyReader.hh"
#include "liberty/LibertyWriter.hh"
#include "spice/DeckTemplate.hh"
#include "util/Message.hh"
#include "util/Text.hh"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <map>
#include <regex>
#include <set>
#include <sstream>

namespace yaps::chr {

using liberty::Cell;
using liberty::LibraryHeader;
using liberty::Table;

namespace {

// Written indices carry 6 significant digits.
constexpr double kIndexRelTol = 1e-4;

std::string fmt(const char *f, double a, double b) {
  char buf[120];
  std::snprintf(buf, sizeof buf, f, a, b);
  return buf;
}

// Picofarads per capacitive_load_unit of a header.
double picofaradsPerUnit(const LibraryHeader &h) {
  std::string u = lower(h.capacitiveLoadUnitName);
  double scale = u == "pf" ? 1.0 : u == "ff" ? 1e-3 : 0.0;
  if (scale == 0)
    throw UserError("CHK", 1, "capacitive_load_unit '" + h.capacitiveLoadUnitName +
                                  "' is neither pf nor ff");
  return scale * h.capacitiveLoadUnit;
}

bool isCapacitanceVariable(const LibraryHeader &h, const std::string &templ,
                           size_t which) {
  const liberty::TableTemplate *t = h.findTemplate(templ);
  return t && which < t->variables.size() &&
         t->variables[which].find("capacitance") != std::string::npos;
}

class Checker {
public:
  Checker(const std::string &cell, const LibraryHeader &mh,
          const LibraryHeader &dh, const ModelCheckOptions &o,
          ModelCheckResult &r)
      : cell_(cell), mh_(mh), dh_(dh), o_(o), r_(r),
        capScale_(picofaradsPerUnit(mh) / picofaradsPerUnit(dh)) {}

  void fail(const std::string &arc, const std::string &table,
            const std::string &what) {
    r_.failures.push_back(formatMessage(
        "ERROR", "CHK", 10, cell_ + " arc " + arc + " table " + table + ": " + what));
  }

  // Relative error with a floor: |m - d| / max(|d|, floor).
  void scalar(const std::string &arc, const std::string &table, double m,
              double d, double floor, const std::string &entry = "value") {
    CheckedTable t{cell_, arc, table, 1, 0, "", true};
    t.worst = std::fabs(m - d) / std::max(std::fabs(d), floor);
    t.worstEntry = entry + fmt(" model %.6g direct %.6g", m, d);
    finish(t);
  }

  void table(const std::string &arc, const std::string &name, const Table &m,
             const Table &d, double floor) {
    CheckedTable t{cell_, arc, name, 0, 0, "", true};
    if (m.values.rows() != d.values.rows() || m.values.cols() != d.values.cols()) {
      t.pass = false;
      t.worstEntry = "shape " + std::to_string(m.values.rows()) + "x" +
                     std::to_string(m.values.cols()) + " against direct " +
                     std::to_string(d.values.rows()) + "x" +
                     std::to_string(d.values.cols());
      r_.tables.push_back(t);
      fail(arc, name, t.worstEntry);
      return;
    }
    // The grid must be the same one, in the direct library's units.
    auto index = [&](const std::vector<double> &mi, const std::vector<double> &di,
                     size_t which, const char *label) {
      double scale = isCapacitanceVariable(mh_, m.templateName, which) ? capScale_ : 1;
      if (mi.size() != di.size()) {
        fail(arc, name, std::string(label) + " has " + std::to_string(mi.size()) +
                            " entries, direct " + std::to_string(di.size()));
        return false;
      }
      for (size_t k = 0; k < mi.size(); ++k)
        if (std::fabs(mi[k] * scale - di[k]) > kIndexRelTol * std::fabs(di[k])) {
          fail(arc, name, std::string(label) + " entry [" + std::to_string(k) + "]" +
                              fmt(" model %.6g direct %.6g", mi[k] * scale, di[k]));
          return false;
        }
      return true;
    };
    bool gridOk = index(m.index1, d.index1, 0, "index_1");
    gridOk = index(m.index2, d.index2, 1, "index_2") && gridOk;
    t.pass = gridOk;
    for (Eigen::Index i = 0; i < d.values.rows(); ++i)
      for (Eigen::Index j = 0; j < d.values.cols(); ++j) {
        double mv = m.values(i, j), dv = d.values(i, j);
        double e = std::fabs(mv - dv) / std::max(std::fabs(dv), floor);
        ++t.entries;
        if (e > t.worst || t.worstEntry.empty()) {
          t.worst = std::max(e, t.worst);
          char buf[240];
          std::snprintf(buf, sizeof buf, "[%ld,%ld] (index_1 %.4g, index_2 %.4g) "
                        "model %.6g direct %.6g",
                        long(i), long(j),
                        i < Eigen::Index(d.index1.size()) ? d.index1[i] : 0.0,
                        j < Eigen::Index(d.index2.size()) ? d.index2[j] : 0.0, mv, dv);
          t.worstEntry = buf;
        }
      }
    if (!gridOk) {
      r_.tables.push_back(t);
      return;
    }
    finish(t);
  }

  void text(const std::string &arc, const std::string &what, const std::string &m,
            const std::string &d) {
    if (m != d)
      fail(arc, what, "entry [0] model '" + m + "' direct '" + d + "'");
  }

  void missing(const std::string &arc, const std::string &table, bool inModel) {
    fail(arc, table, inModel ? "present in the model, missing from the direct run"
                             : "present in the direct run, missing from the model");
  }

  double capScale() const { return capScale_; }

private:
  void finish(CheckedTable &t) {
    t.pass = t.worst <= o_.tolerance;
    r_.tables.push_back(t);
    if (!t.pass) {
      char buf[80];
      std::snprintf(buf, sizeof buf, "worst error %.1f%% > %.1f%% at entry ",
                    100 * t.worst, 100 * o_.tolerance);
      fail(t.arc, t.table, buf + t.worstEntry);
    }
  }

  std::string cell_;
  const LibraryHeader &mh_, &dh_;
  const ModelCheckOptions &o_;
  ModelCheckResult &r_;
  double capScale_;
};

std::string powerKey(const liberty::InternalPower &ip) {
  return ip.relatedPin + "|" + ip.relatedPgPin + "|" + ip.when;
}

std::string powerArc(const std::string &pin, const liberty::InternalPower &ip) {
  std::string s = ip.relatedPin.empty() ? pin + " hidden" : ip.relatedPin + "->" + pin;
  s += " related_pg_pin=" + (ip.relatedPgPin.empty() ? std::string("-") : ip.relatedPgPin);
  if (!ip.when.empty())
    s += " when=" + ip.when;
  return s;
}

std::string timingArcName(const std::string &pin, const liberty::TimingArc &t) {
  std::string s = t.relatedPin + "->" + pin + " " + t.timingType;
  if (!t.when.empty())
    s += " when=" + t.when;
  return s;
}

} // namespace

const CheckedTable *ModelCheckResult::find(const std::string &cell,
                                           const std::string &arc,
                                           const std::string &table) const {
  for (const auto &t : tables)
    if (t.cell == cell && t.arc == arc && t.table == table)
      return &t;
  return nullptr;
}

Condition parseYapsCondition(const std::string &text) {
  static const std::regex re(
      R"(\s*dvthn=([-+0-9.eE]+)mV\s+dvthp=([-+0-9.eE]+)mV\s+temp=([-+0-9.eE]+)C(\s+vth=\w+)?\s*)");
  std::smatch m;
  if (!std::regex_match(text, m, re))
    throw UserError("CHK", 2, "yaps_condition '" + text +
                                  "': expected \"dvthn=..mV dvthp=..mV temp=..C "
                                  "[vth=cc|model]\"");
  return Condition{std::stod(m[1]), std::stod(m[2]), std::stod(m[3])};
}

VthDefinition parseYapsVthDefinition(const std::string &text) {
  size_t at = text.find("vth=");
  if (at == std::string::npos)
    return VthDefinition::Model;
  std::string name = text.substr(at + 4);
  name = name.substr(0, name.find_first_of(" \t"));
  return parseVthDefinition(name);
}

ModelFile readModelFile(const std::string &path) {
  liberty::Group lib = liberty::parseLibertyFile(path);
  ModelFile f;
  f.path = path;
  f.header = liberty::readHeader(lib);
  const liberty::Attribute *cond = lib.findAttribute("yaps_condition");
  if (!cond)
    throw UserError("CHK", 3, path + ": no yaps_condition attribute; only "
                                     "Liberty files written by Yaps can be checked");
  f.condition = parseYapsCondition(cond->value());
  f.vth = parseYapsVthDefinition(cond->value());
  if (const liberty::Attribute *origin = lib.findAttribute("yaps_origin"))
    f.origin = origin->value();
  for (const auto &name : liberty::cellNames(lib))
    f.cells.push_back(liberty::readCell(lib, name));
  if (f.cells.empty())
    throw UserError("CHK", 4, path + ": no cell");
  return f;
}

void checkCell(const std::string &shortCell, const Cell &model,
               const LibraryHeader &mh, const Cell &direct,
               const LibraryHeader &dh, const ModelCheckOptions &o,
               ModelCheckResult &r) {
  Checker c(shortCell, mh, dh, o, r);
  for (const char *unit : {"time_unit", "voltage_unit", "leakage_power_unit"}) {
    std::string m = unit[0] == 't' ? mh.timeUnit : unit[0] == 'v' ? mh.voltageUnit
                                                                  : mh.leakagePowerUnit;
    std::string d = unit[0] == 't' ? dh.timeUnit : unit[0] == 'v' ? dh.voltageUnit
                                                                  : dh.leakagePowerUnit;
    c.text("library", unit, m, d);
  }
  c.scalar("cell", "area", model.area, direct.area, 0);
  std::set<std::string> pinNames;
  for (const auto &p : model.pins)
    pinNames.insert(p.name);
  for (const auto &p : direct.pins)
    pinNames.insert(p.name);
  for (const auto &name : pinNames) {
    const liberty::Pin *mp = model.findPin(name), *dp = direct.findPin(name);
    if (!mp || !dp) {
      c.missing("pin " + name, "pin", mp != nullptr);
      continue;
    }
    const std::string pinArc = "pin " + name;
    c.text(pinArc, "direction", mp->direction, dp->direction);
    c.text(pinArc, "function", mp->function, dp->function);
    auto cap = [&](const char *what, const std::optional<double> &m,
                   const std::optional<double> &d) {
      if (m.has_value() != d.has_value())
        c.missing(pinArc, what, m.has_value());
      else if (m)
        c.scalar(pinArc, what, *m * c.capScale(), *d, 0);
    };
    cap("capacitance", mp->capacitance, dp->capacitance);
    cap("rise_capacitance", mp->riseCapacitance, dp->riseCapacitance);
    cap("fall_capacitance", mp->fallCapacitance, dp->fallCapacitance);
    cap("max_capacitance", mp->maxCapacitance, dp->maxCapacitance);
    if (mp->maxTransition.has_value() != dp->maxTransition.has_value())
      c.missing(pinArc, "max_transition", mp->maxTransition.has_value());
    else if (mp->maxTransition)
      c.scalar(pinArc, "max_transition", *mp->maxTransition, *dp->maxTransition, 0);

    // Timing arcs pair by (related_pin, timing_type, when).
    auto timingKey = [](const liberty::TimingArc &t) {
      return t.relatedPin + "|" + t.timingType + "|" + t.when;
    };
    for (const auto &dt : dp->timings) {
      const liberty::TimingArc *mt = nullptr;
      for (const auto &t : mp->timings)
        if (timingKey(t) == timingKey(dt))
          mt = &t;
      std::string arc = timingArcName(name, dt);
      if (!mt) {
        c.missing(arc, "timing", false);
        continue;
      }
      // The direct run measures the sense from the output's own edges
      // (Characteriser::assemble); the model's must be that one.
      c.text(arc, "timing_sense", mt->timingSense, dt.timingSense);
      std::set<std::string> tables;
      for (const auto &[n, t] : mt->tables)
        tables.insert(n);
      for (const auto &[n, t] : dt.tables)
        tables.insert(n);
      for (const auto &n : tables) {
        auto mi = mt->tables.find(n), di = dt.tables.find(n);
        if (mi == mt->tables.end() || di == dt.tables.end())
          c.missing(arc, n, mi != mt->tables.end());
        else
          c.table(arc, n, mi->second, di->second, 0);
      }
    }
    for (const auto &mt : mp->timings) {
      bool found = false;
      for (const auto &dt : dp->timings)
        found = found || timingKey(mt) == timingKey(dt);
      if (!found)
        c.missing(timingArcName(name, mt), "timing", true);
    }

    // Power groups pair by (related_pin, related_pg_pin, when): energy booked
    // to the wrong supply is a group present on one side only.
    std::map<std::string, const liberty::InternalPower *> mg, dg;
    for (const auto &ip : mp->internalPowers)
      mg[powerKey(ip)] = &ip;
    for (const auto &ip : dp->internalPowers)
      dg[powerKey(ip)] = &ip;
    // A group on one side only is named, then its energies are compared
    // with zero (no energy booked to that supply on the other side), so
    // the failure also shows the entries that moved.
    auto zeroed = [](const liberty::InternalPower &ip) {
      liberty::InternalPower z = ip;
      for (Table *t : {&z.risePower, &z.fallPower})
        t->values.setZero();
      return z;
    };
    std::vector<liberty::InternalPower> zeros;
    zeros.reserve(mg.size() + dg.size());
    for (const auto &[key, dip] : dg)
      if (!mg.count(key)) {
        c.missing(powerArc(name, *dip), "internal_power", false);
        zeros.push_back(zeroed(*dip));
        mg[key] = &zeros.back();
      }
    for (const auto &[key, mip] : mg)
      if (!dg.count(key)) {
        c.missing(powerArc(name, *mip), "internal_power", true);
        zeros.push_back(zeroed(*mip));
        dg[key] = &zeros.back();
      }
    for (const auto &[key, mip] : mg) {
      auto it = dg.find(key);
      const std::string arc = powerArc(name, *mip);
      for (bool rise : {true, false}) {
        const Table &mt = rise ? mip->risePower : mip->fallPower;
        const Table &dt = rise ? it->second->risePower : it->second->fallPower;
        const char *n = rise ? "rise_power" : "fall_power";
        if (mt.empty() != dt.empty())
          c.missing(arc, n, !mt.empty());
        else if (!mt.empty())
          c.table(arc, n, mt, dt, kEnergyFloorPj);
      }
    }
  }

  // Leakage per state, paired by `when`, and the cell's average.
  std::map<std::string, double> ml, dl;
  for (const auto &l : model.leakagePowers)
    ml[l.when] = l.value;
  for (const auto &l : direct.leakagePowers)
    dl[l.when] = l.value;
  for (const auto &[when, v] : dl) {
    auto it = ml.find(when);
    if (it == ml.end())
      c.missing("leakage when=" + when, "leakage_power", false);
    else
      c.scalar("leakage when=" + when, "leakage_power", it->second, v, 0);
  }
  for (const auto &[when, v] : ml)
    if (!dl.count(when))
      c.missing("leakage when=" + when, "leakage_power", true);
  if (model.cellLeakagePower && direct.cellLeakagePower)
    c.scalar("leakage", "cell_leakage_power", *model.cellLeakagePower,
             *direct.cellLeakagePower, 0);
}

ModelCheckResult checkModelFile(const std::string &path, FlowOptions flow,
                                const ModelCheckOptions &options) {
  ModelFile model = readModelFile(path);
  flow.charOptions.condition = model.condition;
  flow.charOptions.delvto = DelvtoMap(model.vth);
  std::vector<std::string> shortNames;
  for (const auto &c : model.cells)
    shortNames.push_back(shortCellName(c.name));
  FlowResult direct = characterise(shortNames, flow);
  ModelCheckResult r;
  for (size_t i = 0; i < model.cells.size(); ++i) {
    const CellResult *d = nullptr;
    for (const auto &cr : direct.cells)
      if (cr.shortName == shortNames[i])
        d = &cr;
    if (!d)
      throw InternalError("CHK", 5, shortNames[i] + ": no direct result");
    checkCell(shortNames[i], model.cells[i], model.header, d->cell, direct.header,
              options, r);
  }
  return r;
}

void writeMergedLibrary(const std::vector<std::string> &modelPaths,
                        const std::string &outPath, const std::string &libraryName) {
  if (modelPaths.empty())
    throw UserError("CHK", 6, "merge: no model file");
  ModelFile first = readModelFile(modelPaths.front());
  LibraryHeader header = first.header;
  std::vector<Cell> cells = first.cells;
  for (size_t i = 1; i < modelPaths.size(); ++i) {
    ModelFile f = readModelFile(modelPaths[i]);
    // The definition matters only where a threshold is shifted.
    const bool shifted = first.condition.dVthnMv != 0 || first.condition.dVthpMv != 0;
    if (f.condition.toVector() != first.condition.toVector() || (shifted && f.vth != first.vth))
      throw UserError("CHK", 7, "merge: " + f.path + " has another condition than " +
                                    first.path);
    if (f.header.timeUnit != header.timeUnit ||
        f.header.leakagePowerUnit != header.leakagePowerUnit ||
        picofaradsPerUnit(f.header) != picofaradsPerUnit(header))
      throw UserError("CHK", 8, "merge: " + f.path + " has other units than " +
                                    first.path);
    for (const auto &t : f.header.templates)
      if (!header.findTemplate(t.name))
        header.templates.push_back(t);
    cells.insert(cells.end(), f.cells.begin(), f.cells.end());
  }
  const Condition &c = first.condition;
  liberty::WriteOptions wo;
  wo.libraryName = libraryName;
  wo.comments.push_back("Yaps merged library: the cells of " +
                        std::to_string(modelPaths.size()) +
                        " characterised model files, values unchanged.");
  wo.temperature = c.tempC;
  char buf[120];
  std::snprintf(buf, sizeof buf, "dvthn=%gmV dvthp=%gmV temp=%gC vth=%s", c.dVthnMv,
                c.dVthpMv, c.tempC, vthDefinitionName(first.vth).c_str());
  wo.operatingConditionsName = libraryName;
  wo.extraStringAttributes.push_back({"yaps_condition", buf});
  wo.extraStringAttributes.push_back({"yaps_origin", "characterised"});
  wo.voltageMap = {{"VPWR", 1.8}, {"KAPWR", 1.8}, {"VGND", 0.0},
                   {"VPB", 1.8},  {"VNB", 0.0}};
  std::ostringstream os;
  liberty::writeLiberty(os, header, cells, wo);
  spice::writeTextFileAtomic(outPath, os.str());
}

std::string formatModelCheck(const ModelCheckResult &r,
                             const ModelCheckOptions &options) {
  std::ostringstream os;
  char buf[400];
  for (const auto &t : r.tables) {
    std::snprintf(buf, sizeof buf, "%-22s %-44s %-18s %3zu entries  worst %6.2f%%  %s\n",
                  t.cell.c_str(), t.arc.c_str(), t.table.c_str(), t.entries,
                  100 * t.worst, t.pass ? "ok" : "FAIL");
    os << buf;
  }
  for (const auto &f : r.failures)
    os << f << "\n";
  std::snprintf(buf, sizeof buf, "check %s: %zu tables, %zu failures (tolerance %.1f%%)\n",
                r.pass() ? "PASS" : "FAIL", r.tables.size(), r.failures.size(),
                100 * options.tolerance);
  os << buf;
  return os.str();
}

} // namespace yaps::chr
