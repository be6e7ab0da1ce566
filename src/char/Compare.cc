// SPDX-License-Identifier: Apache-2.0
#include "char/Compare.hh"

#include "util/Gates.hh"

#include "char/Characteriser.hh"
#include "spice/DeckTemplate.hh"
#include "util/Message.hh"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <sstream>

namespace yaps::chr {

using liberty::Cell;
using liberty::Table;

namespace {

double quantile(std::vector<double> v, double q) {
  if (v.empty())
    return 0;
  std::sort(v.begin(), v.end());
  double pos = q * (v.size() - 1);
  size_t lo = static_cast<size_t>(std::floor(pos));
  size_t hi = std::min(lo + 1, v.size() - 1);
  return v[lo] + (pos - lo) * (v[hi] - v[lo]);
}

// Reference values at our grid points. The shipped grids match ours up to
// rounding of the index values, so entries pair by position.
void compareTable(KindStats &k, const Table &ours, const Table &ref,
                  double floor, const std::string &where,
                  std::vector<TableStats> *tables = nullptr) {
  size_t first = k.errors.size();
  if (ours.values.rows() != ref.values.rows() ||
      ours.values.cols() != ref.values.cols())
    throw InternalError("CMP", 1, where + ": table shape " +
                                      std::to_string(ours.values.rows()) + "x" +
                                      std::to_string(ours.values.cols()) +
                                      " differs from the reference's " +
                                      std::to_string(ref.values.rows()) + "x" +
                                      std::to_string(ref.values.cols()));
  for (Eigen::Index i = 0; i < ours.values.rows(); ++i)
    for (Eigen::Index j = 0; j < ours.values.cols(); ++j) {
      double r = ref.values(i, j), o = ours.values(i, j);
      double e = std::fabs(o - r) / std::max(std::fabs(r), floor);
      k.errors.push_back(e);
      if (e > k.worst) {
        k.worst = e;
        char buf[200];
        std::snprintf(buf, sizeof buf, "%s[%ld,%ld] ours %.5g ref %.5g",
                      where.c_str(), long(i), long(j), o, r);
        k.worstWhere = buf;
      }
    }
  if (tables) {
    TableStats t;
    t.cell = k.cell;
    t.table = where;
    t.isTiming = k.isTiming;
    std::vector<double> e(k.errors.begin() + first, k.errors.end());
    t.median = quantile(e, 0.5);
    t.worst = e.empty() ? 0 : *std::max_element(e.begin(), e.end());
    for (Eigen::Index i = 0; i < ours.values.rows(); ++i)
      for (Eigen::Index j = 0; j < ours.values.cols(); ++j) {
        double r = ref.values(i, j), o = ours.values(i, j);
        if (std::fabs(o - r) / std::max(std::fabs(r), floor) == t.worst) {
          char buf[200];
          std::snprintf(buf, sizeof buf, "[%ld,%ld] ours %.5g reference %.5g",
                        long(i), long(j), o, r);
          t.worstWhere = buf;
        }
      }
    tables->push_back(t);
  }
}

// Our groups of one arc summed over supplies (the shipped file has one group
// without related_pg_pin).
// Adds t into sum (sum takes t's grid when empty).
void accumulate(Table &sum, const Table &t) {
  if (sum.empty())
    sum = t;
  else
    sum.values += t.values;
}

Table sumPower(const liberty::Pin &pin, const std::string &relatedPin,
               bool rise, bool input) {
  Table sum;
  for (const auto &ip : pin.internalPowers) {
    if (ip.relatedPin != relatedPin)
      continue;
    const Table &t = rise ? ip.risePower : ip.fallPower;
    if (t.empty())
      continue;
    accumulate(sum, t);
    if (input)
      break; // one `when` state: the first state's supplies only
  }
  return sum;
}

Table sumPowerWhen(const liberty::Pin &pin, const std::string &when, bool rise) {
  Table sum;
  for (const auto &ip : pin.internalPowers) {
    if (!ip.relatedPin.empty() || ip.when != when)
      continue;
    const Table &t = rise ? ip.risePower : ip.fallPower;
    accumulate(sum, t);
  }
  return sum;
}

// Our hidden power of an input pin to set against the kit's unconditional
// group: the complement group (`when` = the states in which the pin switches
// the output), else the mean over the held states' groups; supplies summed.
Table hiddenForCompare(const Cell &reference, const liberty::Pin &ours,
                       bool rise) {
  PinStates states = hiddenPinStates(reference, ours.name);
  if (!states.switching.empty()) {
    Table t = sumPowerWhen(ours, whenOfStates(reference, states.switching), rise);
    if (!t.empty())
      return t;
  }
  Table mean;
  int n = 0;
  for (const auto &s : states.held) {
    Table t = sumPowerWhen(ours, whenMinterm(reference, s), rise);
    if (t.empty())
      continue;
    accumulate(mean, t);
    ++n;
  }
  if (n > 1)
    mean.values /= n;
  return mean;
}

} // namespace

CompareSummary compareWithShipped(const FlowResult &result, bool extracted) {
  CompareSummary s;
  if (extracted)
    s.timingGate = "extracted.timing_median";
  s.timingBound = gate(s.timingGate).limit;
  s.powerBound = gate(s.powerGate).limit;
  for (const auto &cr : result.cells) {
    const Cell &ours = cr.cell, &ref = cr.reference;
    std::map<std::string, KindStats> kinds;
    auto kind = [&](const std::string &name, bool timing) -> KindStats & {
      KindStats &k = kinds[name];
      k.cell = cr.shortName;
      k.kind = name;
      k.isTiming = timing;
      k.isPower = !timing && name.find("power") != std::string::npos;
      return k;
    };
    for (const auto &rp : ref.pins) {
      const liberty::Pin *op = ours.findPin(rp.name);
      if (!op)
        throw InternalError("CMP", 2, cr.shortName + ": pin " + rp.name +
                                          " missing from our cell");
      for (const auto &rt : rp.timings) {
        const liberty::TimingArc *ot = nullptr;
        for (const auto &t : op->timings)
          if (t.relatedPin == rt.relatedPin && t.timingType == rt.timingType)
            ot = &t;
        if (!ot)
          continue; // constraints we do not characterise yet
        for (const auto &[name, table] : rt.tables) {
          auto it = ot->tables.find(name);
          if (it == ot->tables.end())
            continue;
          // Timing medians cover delays and transitions; constraints are
          // reported as their own kind.
          bool delayOrSlew = name == "cell_rise" || name == "cell_fall" ||
                             name == "rise_transition" ||
                             name == "fall_transition";
          // Constraints are their own kind per timing type: a setup and a
          // min_pulse_width table are not one population.
          const std::string kindName =
              delayOrSlew ? name : rt.timingType + " " + name;
          compareTable(kind(kindName, delayOrSlew), it->second, table, 0,
                       rp.name + " " + rt.relatedPin + " " + name +
                           (rt.timingType == "combinational"
                                ? ""
                                : " (" + rt.timingType + ")"),
                       &s.tables);
        }
      }
      bool input = rp.direction == "input";
      for (const auto &ri : rp.internalPowers) {
        for (bool rise : {true, false}) {
          const Table &rtab = rise ? ri.risePower : ri.fallPower;
          if (rtab.empty())
            continue;
          Table otab;
          if (input) {
            // Hidden power: the kit's group is unconditional, booked on
            // every toggle, and its output arcs are net of it; ours are net
            // of our complement group (the states in which the pin switches
            // the output), so that is the one compared. A pin that never
            // switches the output has none: the mean of its held states.
            otab = hiddenForCompare(cr.reference, *op, rise);
          } else {
            otab = sumPower(*op, ri.relatedPin, rise, false);
          }
          if (otab.empty())
            continue;
          compareTable(kind(input ? "hidden_power" : "output_power", false),
                       otab, rtab, kEnergyFloorPj,
                       rp.name + " " + ri.relatedPin + (rise ? " rise_power" : " fall_power"),
                       &s.tables);
        }
      }
      if (input && rp.capacitance && op->capacitance) {
        KindStats &k = kind("capacitance", false);
        double e = std::fabs(*op->capacitance - *rp.capacitance) / *rp.capacitance;
        k.errors.push_back(e);
        if (e > k.worst) {
          k.worst = e;
          k.worstWhere = rp.name;
        }
      }
    }
    for (const auto &rl : ref.leakagePowers)
      for (const auto &ol : ours.leakagePowers)
        if (ol.when == rl.when) {
          KindStats &k = kind("leakage", false);
          double e = std::fabs(ol.value - rl.value) / std::fabs(rl.value);
          k.errors.push_back(e);
          if (e > k.worst) {
            k.worst = e;
            k.worstWhere = rl.when;
          }
        }
    CellVerdict v;
    v.cell = cr.shortName;
    std::vector<double> timing, power;
    for (auto &[name, k] : kinds) {
      k.median = quantile(k.errors, 0.5);
      k.p90 = quantile(k.errors, 0.9);
      if (k.isTiming)
        timing.insert(timing.end(), k.errors.begin(), k.errors.end());
      if (k.isPower)
        power.insert(power.end(), k.errors.begin(), k.errors.end());
      s.kinds.push_back(k);
    }
    v.timingMedian = quantile(timing, 0.5);
    v.powerMedian = quantile(power, 0.5);
    if (kinds.count("leakage"))
      v.leakageMedian = kinds.at("leakage").median;
    v.pass = !timing.empty() && !power.empty() &&
             gatePasses(gate(s.timingGate), v.timingMedian) &&
             gatePasses(gate(s.powerGate), v.powerMedian);
    s.cells.push_back(v);
  }
  s.pass = !s.cells.empty();
  for (const auto &c : s.cells)
    s.pass = s.pass && c.pass;
  return s;
}

const TableStats *findTable(const CompareSummary &s, const std::string &cell,
                            const std::string &table) {
  for (const auto &t : s.tables)
    if (t.cell == cell && t.table == table)
      return &t;
  return nullptr;
}

std::string formatCompareSummary(const CompareSummary &s) {
  std::ostringstream os;
  char buf[200];
  for (const auto &c : s.cells) {
    std::snprintf(buf, sizeof buf,
                  "%-26s timing median %5.1f%% (<= %.0f%%)  power median %5.1f%% "
                  "(<= %.0f%%)  %s  leakage median %.1f%%\n",
                  c.cell.c_str(), 100 * c.timingMedian, 100 * s.timingBound,
                  100 * c.powerMedian, 100 * s.powerBound,
                  c.pass ? "ok" : "FAIL", 100 * c.leakageMedian);
    os << buf;
  }
  return os.str();
}

void writeCompareReport(const std::string &path, const CompareSummary &s,
                        const FlowResult &result) {
  std::ostringstream os;
  os << "# Yaps against the shipped sky130_fd_sc_hd__tt_025C_1v80 tables\n\n"
     << "Our ngspice characterisation at the nominal condition (tt, 25 C, "
        "1.8 V, no threshold shift) of the kit's "
     << (s.timingGate == "extracted.timing_median" ? "transistor netlists extracted from its layout (Magic)"
                                                   : "plain transistor netlists")
     << ", "
        "compared entry by entry with the shipped tables. Error = |ours - "
        "shipped| / max(|shipped|, floor); the floor is 0 for timing and "
     << kEnergyFloorPj * 1000
     << " fJ for energies, our measured integration noise (the largest energy "
        "difference between default and tightened transient controls, "
        "`yaps validate --noise-study`, docs/sensitivity.md), where near-zero "
        "entries (fall_power crossing zero with the load) would otherwise give "
        "meaningless ratios. Power kinds "
        "sum our per-supply groups, since the shipped file has one group "
        "per arc. Hidden power: the kit's input-pin groups carry no `when`; "
        "ours has one per held state and one for the states in which the "
        "pin switches the output (the energy our output arcs are net of, "
        "the mean of the held states), and the kit's is compared with that "
        "complement group (with the mean of the held states where a pin "
        "never switches the output). Bounds (the gate registry, `yaps gates`): median timing "
     << gateBoundText(gate(s.timingGate)) << " (" << s.timingGate << "), median power "
     << gateBoundText(gate(s.powerGate)) << " (" << s.powerGate << ") per "
        "cell. Leakage is each `when` state's DC operating point, every "
        "supply's current counted (the nwell's booked to the supply that "
        "biases it), gmin 1e-18 (docs/leakage.md); its median per cell has no "
        "bound yet, and where it is above 35% it stands in UNMET.md. "
        "Constraints (setup, hold, min_pulse_width) are kinds of their own, "
        "outside the timing median.\n\n"
     << "| cell | timing median | power median | verdict | leakage median |\n"
        "|---|---|---|---|---|\n";
  char buf[300];
  for (const auto &c : s.cells) {
    std::snprintf(buf, sizeof buf, "| %s | %.1f%% | %.1f%% | %s | %.1f%% |\n",
                  c.cell.c_str(), 100 * c.timingMedian, 100 * c.powerMedian,
                  c.pass ? "pass" : "FAIL", 100 * c.leakageMedian);
    os << buf;
  }
  os << "\n| cell | kind | entries | median | p90 | worst (where) |\n"
        "|---|---|---|---|---|---|\n";
  for (const auto &k : s.kinds) {
    std::snprintf(buf, sizeof buf, "| %s | %s | %zu | %.1f%% | %.1f%% | %.1f%% (%s) |\n",
                  k.cell.c_str(), k.kind.c_str(), k.errors.size(),
                  100 * k.median, 100 * k.p90, 100 * k.worst,
                  k.worstWhere.c_str());
    os << buf;
  }
  os << "\n## Per arc table\n\n| cell | table | median | worst (entry) |\n"
        "|---|---|---|---|\n";
  for (const auto &t : s.tables) {
    std::snprintf(buf, sizeof buf, "| %s | %s | %.1f%% | %.1f%% %s |\n",
                  t.cell.c_str(), t.table.c_str(), 100 * t.median,
                  100 * t.worst, t.worstWhere.c_str());
    os << buf;
  }
  os << "\n" << result.decks << " decks, " << result.transientPoints
     << " table points.\n";
  spice::writeTextFileAtomic(path, os.str());
}

} // namespace yaps::chr
