// SPDX-License-Identifier: Apache-2.0
#include "liberty/LibertyCheck.hh"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <optional>
#include <utility>

namespace yaps::liberty {

namespace {

using Id = LibertyCheckId;

// Numbers as the file prints them, and NaN as a user would search for it.
std::string numberText(double v) {
  if (std::isnan(v))
    return "NaN";
  if (std::isinf(v))
    return v > 0 ? "inf" : "-inf";
  char buf[32];
  std::snprintf(buf, sizeof buf, "%.10g", v);
  return buf;
}

std::string quoted(const std::string &s) { return "\"" + s + "\""; }

// What an axis of a table holds, from its template's variable.
enum class AxisKind { Slew, Load, Other };

AxisKind kindOfVariable(const std::string &variable) {
  if (variable.find("transition") != std::string::npos)
    return AxisKind::Slew;
  if (variable.find("capacitance") != std::string::npos)
    return AxisKind::Load;
  return AxisKind::Other;
}

// One axis of a table as the file gives it: the table's own index, or its
// template's where the table has none.
struct Axis {
  const std::vector<double> *values = nullptr;
  std::string name; // "index_1", or "template del_1_7_7 index_1"
  AxisKind kind = AxisKind::Other;
  size_t size() const { return values ? values->size() : 0; }
};

// The table's axes and dimension (0: scalar). A table whose template the
// header lacks is read as the writer's tables are: index_1 the input slew,
// index_2 the load, or two slews for a constraint.
struct TableAxes {
  size_t dims = 0;
  Axis axes[2];
};

TableAxes axesOf(const LibraryHeader &header, const Table &t, bool constraint) {
  static const std::vector<double> none;
  TableAxes a;
  const TableTemplate *tmpl = header.findTemplate(t.templateName);
  const bool scalar = t.templateName.empty() || t.templateName == "scalar";
  if (scalar && t.index1.empty() && t.index2.empty())
    return a;
  if (tmpl)
    a.dims = std::min<size_t>(tmpl->variables.size(), 2);
  else
    a.dims = t.index2.empty() ? 1 : 2;
  const std::vector<double> *own[2] = {&t.index1, &t.index2};
  for (size_t i = 0; i < a.dims; ++i) {
    Axis &ax = a.axes[i];
    const std::string index = "index_" + std::to_string(i + 1);
    if (!own[i]->empty() || !tmpl || i >= tmpl->indices.size()) {
      ax.values = own[i];
      ax.name = index;
    } else {
      ax.values = &tmpl->indices[i];
      ax.name = "template " + tmpl->name + " " + index;
    }
    if (tmpl && i < tmpl->variables.size())
      ax.kind = kindOfVariable(tmpl->variables[i]);
    else
      ax.kind = i == 0 || constraint ? AxisKind::Slew : AxisKind::Load;
  }
  return a;
}

// The sign an entry type must have.
enum class Sign { Any, Positive, NonNegative, Delay };

// The edge of the input that drives a delay table: rising, falling, or
// either (non_unate, or a sense the file does not give).
enum class InputEdge { Rise, Fall, Either };

InputEdge inputEdgeOf(const TimingArc &arc, bool outputRises) {
  if (arc.timingType == "rising_edge")
    return InputEdge::Rise;
  if (arc.timingType == "falling_edge")
    return InputEdge::Fall;
  if (arc.timingSense == "positive_unate")
    return outputRises ? InputEdge::Rise : InputEdge::Fall;
  if (arc.timingSense == "negative_unate")
    return outputRises ? InputEdge::Fall : InputEdge::Rise;
  return InputEdge::Either;
}

// How long before its input_threshold crossing the input ramp starts, per
// ns of slew: the ramp is linear and full-swing, slew x derate across the
// slew thresholds' span. 0 where the header's thresholds give no span
// (checkHeader reports those).
double rampShare(const LibraryHeader &h, bool rise) {
  const double in = rise ? h.inputThresholdPctRise : h.inputThresholdPctFall;
  const double lo = rise ? h.slewLowerThresholdPctRise : h.slewLowerThresholdPctFall;
  const double hi = rise ? h.slewUpperThresholdPctRise : h.slewUpperThresholdPctFall;
  const double derate = h.slewDerateFromLibrary;
  if (!(hi > lo) || !(derate > 0) || !std::isfinite(in + lo + hi + derate))
    return 0;
  return std::max(0.0, derate * in / (hi - lo));
}

class CellChecker {
public:
  CellChecker(const LibraryHeader &header, const Cell &cell,
              std::vector<LibertyProblem> &out)
      : header_(header), cell_(cell), out_(out) {}

  void run() {
    if (!std::isfinite(cell_.area))
      add(Id::NonFiniteValue, "area", cell_.area, "a finite number");
    for (const LeakagePower &lp : cell_.leakagePowers)
      value("leakage_power" + whenText(lp.when) + " value", lp.value, Sign::NonNegative,
            Id::LeakageNegative);
    if (cell_.cellLeakagePower)
      value("cell_leakage_power", *cell_.cellLeakagePower, Sign::NonNegative,
            Id::CellLeakageNegative);
    for (const Pin &pin : cell_.pins)
      checkPin(pin);
  }

private:
  static std::string whenText(const std::string &when) {
    return when.empty() ? std::string() : " when " + quoted(when);
  }

  void add(Id id, const std::string &entry, double found, const std::string &expected) {
    LibertyProblem p;
    p.id = id;
    p.cell = cell_.name;
    p.entry = entry;
    p.value = found;
    p.expected = expected;
    out_.push_back(std::move(p));
  }

  // A value against its sign; a non-finite value is reported as such alone.
  void value(const std::string &entry, double v, Sign sign, Id signId, double bound = 0,
             const std::string &boundWhy = "") {
    if (!std::isfinite(v)) {
      add(Id::NonFiniteValue, entry, v, "a finite number");
      return;
    }
    switch (sign) {
    case Sign::Any:
      return;
    case Sign::Positive:
      if (!(v > 0))
        add(signId, entry, v, "> 0");
      return;
    case Sign::NonNegative:
      if (!(v >= 0))
        add(signId, entry, v, ">= 0");
      return;
    case Sign::Delay:
      if (v < bound)
        add(signId, entry, v, ">= " + numberText(bound) + boundWhy);
      return;
    }
  }

  void positiveIfSet(const std::string &entry, const std::optional<double> &v, Id signId) {
    if (v)
      value(entry, *v, Sign::Positive, signId);
  }

  void checkPin(const Pin &pin) {
    const std::string p = "pin " + pin.name + " ";
    positiveIfSet(p + "capacitance", pin.capacitance, Id::CapacitanceNotPositive);
    positiveIfSet(p + "rise_capacitance", pin.riseCapacitance, Id::CapacitanceNotPositive);
    positiveIfSet(p + "fall_capacitance", pin.fallCapacitance, Id::CapacitanceNotPositive);
    positiveIfSet(p + "max_transition", pin.maxTransition, Id::MaxTransitionNotPositive);
    positiveIfSet(p + "max_capacitance", pin.maxCapacitance, Id::MaxCapacitanceNotPositive);
    for (const TimingArc &arc : pin.timings) {
      std::string t = p + "timing";
      if (!arc.relatedPin.empty())
        t += " related_pin " + arc.relatedPin;
      if (!arc.timingType.empty() && arc.timingType != "combinational")
        t += " timing_type " + arc.timingType;
      t += whenText(arc.when);
      for (const auto &[kind, table] : arc.tables)
        checkArcTable(arc, kind, table, t + " " + kind);
    }
    for (const InternalPower &ip : pin.internalPowers) {
      std::string w = p + "internal_power";
      if (!ip.relatedPin.empty())
        w += " related_pin " + ip.relatedPin;
      if (!ip.relatedPgPin.empty())
        w += " related_pg_pin " + ip.relatedPgPin;
      w += whenText(ip.when);
      // Energies may be negative: a supply can take charge back.
      table(ip.risePower, w + " rise_power", false, Sign::Any, Id::NonFiniteValue);
      table(ip.fallPower, w + " fall_power", false, Sign::Any, Id::NonFiniteValue);
    }
  }

  void checkArcTable(const TimingArc &arc, const std::string &kind, const Table &t,
                     const std::string &where) {
    const bool constraint = kind.find("constraint") != std::string::npos;
    if (arc.timingType == "min_pulse_width") {
      table(t, where, constraint, Sign::Positive, Id::PulseWidthNotPositive);
    } else if (kind == "rise_transition" || kind == "fall_transition") {
      // An output turning off drives no edge: the kit writes such a
      // transition as a scalar 0.
      const bool off = arc.timingType == "three_state_disable";
      table(t, where, constraint, off ? Sign::NonNegative : Sign::Positive,
            Id::TransitionNotPositive);
      loadTrend(t, where, false);
    } else if (kind == "cell_rise" || kind == "cell_fall") {
      table(t, where, constraint, Sign::Delay, Id::DelayBeforeInput,
            inputEdgeOf(arc, kind == "cell_rise"));
      loadTrend(t, where, true);
    } else {
      // Setup, hold, recovery and removal constraints may be negative.
      table(t, where, constraint, Sign::Any, Id::NonFiniteValue);
    }
  }

  void checkAxis(const Axis &ax, const std::string &where) {
    if (!ax.values)
      return;
    const std::vector<double> &v = *ax.values;
    for (size_t k = 0; k < v.size(); ++k) {
      const std::string at = where + " " + ax.name + "[" + std::to_string(k) + "]";
      if (!std::isfinite(v[k])) {
        add(Id::NonFiniteIndex, at, v[k], "a finite number");
        continue;
      }
      if (k > 0 && std::isfinite(v[k - 1]) && !(v[k] > v[k - 1]))
        add(Id::IndexNotIncreasing, at, v[k],
            "> " + numberText(v[k - 1]) + " (" + ax.name + "[" + std::to_string(k - 1) +
                "]): an index increases strictly");
      if (ax.kind == AxisKind::Slew && !(v[k] > 0))
        add(Id::SlewIndexNotPositive, at, v[k], "> 0 (a transition)");
      if (ax.kind == AxisKind::Load && !(v[k] >= 0))
        add(Id::LoadIndexNegative, at, v[k], ">= 0 (a capacitance)");
    }
  }

  // Axes, shape and every value of one table.
  void table(const Table &t, const std::string &where, bool constraint, Sign sign, Id signId,
             InputEdge edge = InputEdge::Either) {
    if (t.empty())
      return;
    const TableAxes a = axesOf(header_, t, constraint);
    for (size_t i = 0; i < a.dims; ++i)
      checkAxis(a.axes[i], where);
    const size_t rows = static_cast<size_t>(t.values.rows());
    const size_t cols = static_cast<size_t>(t.values.cols());
    if (a.dims == 0) {
      if (rows * cols != 1)
        add(Id::ShapeIndex1, where + " values", static_cast<double>(rows * cols),
            "1 value (a scalar table)");
    } else if (a.dims == 1) {
      if (rows != 1)
        add(Id::ShapeIndex2, where + " values", static_cast<double>(rows),
            "1 row (a 1-D table)");
      if (cols != a.axes[0].size())
        add(Id::ShapeIndex1, where + " values", static_cast<double>(cols),
            std::to_string(a.axes[0].size()) + " columns, the length of " + a.axes[0].name);
    } else {
      if (rows != a.axes[0].size())
        add(Id::ShapeIndex1, where + " values", static_cast<double>(rows),
            std::to_string(a.axes[0].size()) + " rows, the length of " + a.axes[0].name);
      if (cols != a.axes[1].size())
        add(Id::ShapeIndex2, where + " values", static_cast<double>(cols),
            std::to_string(a.axes[1].size()) + " columns, the length of " + a.axes[1].name);
    }
    for (size_t r = 0; r < rows; ++r)
      for (size_t c = 0; c < cols; ++c) {
        const double v = t.values(static_cast<Eigen::Index>(r), static_cast<Eigen::Index>(c));
        std::string at = where;
        if (a.dims == 2)
          at += " [" + std::to_string(r) + "," + std::to_string(c) + "]";
        else if (a.dims == 1 || rows * cols > 1)
          at += " [" + std::to_string(c) + "]";
        if (sign != Sign::Delay) {
          value(at, v, sign, signId);
          continue;
        }
        const double slew = slewAt(a, r, c);
        const double bound = delayBound(slew, edge);
        value(at, v, sign, signId, bound,
              " at slew " + numberText(slew) +
                  ": a delay may be negative, but not earlier than the input ramp's start");
      }
  }

  // A delay or transition table along its load axis (class comment in
  // LibertyCheck.hh for the bounds and their measurement).
  void loadTrend(const Table &t, const std::string &where, bool delay) {
    if (t.empty())
      return;
    const TableAxes a = axesOf(header_, t, false);
    if (a.dims != 2 || a.axes[1].kind != AxisKind::Load ||
        a.axes[1].size() != static_cast<size_t>(t.values.cols()))
      return;
    constexpr double kJump = 100, kDrop = 10, kFloorNs = 0.005;
    // A fall within one run's noise (the timing floor of the noise study,
    // 1.42e-4 ns, docs/sensitivity.md) or 0.1% is not a fall.
    constexpr double kFallNoiseNs = 2e-4, kFallRel = 1e-3;
    const std::vector<double> &load = *a.axes[1].values;
    for (Eigen::Index r = 0; r < t.values.rows(); ++r)
      for (Eigen::Index c = 0; c + 1 < t.values.cols(); ++c) {
        const double v0 = t.values(r, c), v1 = t.values(r, c + 1);
        const double l0 = load[static_cast<size_t>(c)], l1 = load[static_cast<size_t>(c + 1)];
        if (!std::isfinite(v0) || !std::isfinite(v1) || !(l1 > l0))
          continue;
        const std::string at = where + " [" + std::to_string(r) + "," + std::to_string(c + 1) + "]";
        const std::string prev = " (" + numberText(v0) + " at [" + std::to_string(r) + "," +
                                 std::to_string(c) + "])";
        if (delay && v1 < v0 - std::max(kFallRel * std::fabs(v0), kFallNoiseNs))
          add(Id::DelayFallsWithLoad, at, v1,
              ">= " + numberText(v0) + prev + ": a delay does not fall as the load grows");
        if (v0 >= kFloorNs && l0 > 0 && v1 > kJump * v0 * l1 / l0)
          add(Id::TimingJumpWithLoad, at, v1,
              "<= " + numberText(kJump * v0 * l1 / l0) + ", 100 x its neighbour" + prev +
                  " x the load ratio");
        if (!delay && v0 >= kFloorNs && v1 < v0 / kDrop)
          add(Id::TimingJumpWithLoad, at, v1,
              ">= " + numberText(v0 / kDrop) + ", a tenth of its neighbour" + prev);
      }
  }

  // The input slew at an entry: the value of the table's slew axis there; 0
  // (a step) where the table has none.
  static double slewAt(const TableAxes &a, size_t r, size_t c) {
    for (size_t i = 0; i < a.dims; ++i) {
      if (a.axes[i].kind != AxisKind::Slew)
        continue;
      const size_t k = a.dims == 1 ? c : (i == 0 ? r : c);
      return k < a.axes[i].size() ? (*a.axes[i].values)[k] : 0.0;
    }
    return 0.0;
  }

  // The earliest a delay may be at this input slew; non_unate takes the
  // more lenient of the two edges.
  double delayBound(double slew, InputEdge edge) const {
    const double rise = rampShare(header_, true), fall = rampShare(header_, false);
    const double share = edge == InputEdge::Rise   ? rise
                         : edge == InputEdge::Fall ? fall
                                                   : std::max(rise, fall);
    return -slew * share;
  }

  const LibraryHeader &header_;
  const Cell &cell_;
  std::vector<LibertyProblem> &out_;
};

} // namespace

std::vector<LibertyCheckId> allLibertyCheckIds() {
  return {Id::NonFiniteValue,          Id::NonFiniteIndex,
          Id::IndexNotIncreasing,      Id::SlewIndexNotPositive,
          Id::DelayFallsWithLoad,      Id::TimingJumpWithLoad,
          Id::LoadIndexNegative,       Id::ShapeIndex1,
          Id::ShapeIndex2,             Id::TransitionNotPositive,
          Id::CapacitanceNotPositive,  Id::MaxCapacitanceNotPositive,
          Id::MaxTransitionNotPositive, Id::LeakageNegative,
          Id::CellLeakageNegative,     Id::DelayBeforeInput,
          Id::PulseWidthNotPositive,   Id::HeaderThresholds};
}

std::string LibertyProblem::where() const {
  return (cell.empty() ? std::string("library") : "cell " + cell) + " " + entry;
}

std::string LibertyProblem::text() const {
  char idText[16];
  std::snprintf(idText, sizeof idText, "LIB-%04d", static_cast<int>(id));
  return std::string(idText) + " " + where() + " = " + numberText(value) + ": expected " +
         expected;
}

std::vector<LibertyProblem> checkHeader(const LibraryHeader &h) {
  std::vector<LibertyProblem> out;
  auto add = [&](const std::string &entry, double v, const std::string &expected) {
    LibertyProblem p;
    p.id = Id::HeaderThresholds;
    p.entry = entry;
    p.value = v;
    p.expected = expected;
    out.push_back(std::move(p));
  };
  const std::pair<const char *, double> pct[] = {
      {"input_threshold_pct_rise", h.inputThresholdPctRise},
      {"input_threshold_pct_fall", h.inputThresholdPctFall},
      {"output_threshold_pct_rise", h.outputThresholdPctRise},
      {"output_threshold_pct_fall", h.outputThresholdPctFall},
      {"slew_lower_threshold_pct_rise", h.slewLowerThresholdPctRise},
      {"slew_lower_threshold_pct_fall", h.slewLowerThresholdPctFall},
      {"slew_upper_threshold_pct_rise", h.slewUpperThresholdPctRise},
      {"slew_upper_threshold_pct_fall", h.slewUpperThresholdPctFall}};
  for (const auto &[name, v] : pct)
    if (!(v >= 0 && v <= 100))
      add(name, v, "a percentage in 0..100");
  if (!(h.slewUpperThresholdPctRise > h.slewLowerThresholdPctRise))
    add("slew_upper_threshold_pct_rise", h.slewUpperThresholdPctRise,
        "> slew_lower_threshold_pct_rise (" + numberText(h.slewLowerThresholdPctRise) + ")");
  if (!(h.slewUpperThresholdPctFall > h.slewLowerThresholdPctFall))
    add("slew_upper_threshold_pct_fall", h.slewUpperThresholdPctFall,
        "> slew_lower_threshold_pct_fall (" + numberText(h.slewLowerThresholdPctFall) + ")");
  if (!(h.slewDerateFromLibrary > 0) || !std::isfinite(h.slewDerateFromLibrary))
    add("slew_derate_from_library", h.slewDerateFromLibrary, "a finite number > 0");
  return out;
}

std::vector<LibertyProblem> checkCell(const LibraryHeader &header, const Cell &cell) {
  std::vector<LibertyProblem> out;
  CellChecker(header, cell, out).run();
  return out;
}

std::vector<LibertyProblem> checkLibrary(const LibraryHeader &header,
                                         const std::vector<Cell> &cells) {
  std::vector<LibertyProblem> out = checkHeader(header);
  for (const Cell &c : cells) {
    std::vector<LibertyProblem> p = checkCell(header, c);
    out.insert(out.end(), p.begin(), p.end());
  }
  return out;
}

std::string formatProblems(const std::vector<LibertyProblem> &problems, size_t limit) {
  std::string s;
  const size_t shown = std::min(limit, problems.size());
  for (size_t i = 0; i < shown; ++i)
    s += (i ? "\n- " : "- ") + problems[i].text();
  if (problems.size() > shown)
    s += "\n… and " + std::to_string(problems.size() - shown) + " more";
  return s;
}

} // namespace yaps::liberty
