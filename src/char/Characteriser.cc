// SPDX-License-Identifier: Apache-2.0
#include "char/Characteriser.hh"

#include "liberty/BoolExpr.hh"
#include "spice/DeckTemplate.hh"
#include "util/Message.hh"
#include "util/Text.hh"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <numeric>
#include <optional>
#include <set>

namespace yaps::chr {

using liberty::BoolExpr;
using liberty::Cell;
using liberty::Pin;
using liberty::Table;

namespace {

const std::string kPrefix = "sky130_fd_sc_hd__";
// Device-points beyond which an arc deck is cut (see plan()).
constexpr size_t kDeckBudget = 1200;

std::string num(double v) {
  char buf[40];
  std::snprintf(buf, sizeof buf, "%.9g", v);
  return buf;
}

std::vector<std::string> inputPins(const Cell &cell) {
  std::vector<std::string> out;
  for (const auto &p : cell.pins)
    if (p.direction == "input")
      out.push_back(p.name);
  return out;
}

// Every assignment of `vars`, in binary counting order.
std::vector<PinState> allStates(const std::vector<std::string> &vars) {
  std::vector<PinState> out;
  for (unsigned m = 0; m < (1u << vars.size()); ++m) {
    PinState s;
    for (size_t i = 0; i < vars.size(); ++i)
      s[vars[i]] = (m >> i) & 1u;
    out.push_back(s);
  }
  return out;
}

const Table *firstTable(const liberty::TimingArc &arc) {
  for (const char *k : {"cell_rise", "cell_fall", "rise_transition",
                        "fall_transition"}) {
    auto it = arc.tables.find(k);
    if (it != arc.tables.end() && !it->second.empty())
      return &it->second;
  }
  return nullptr;
}

std::string powerTemplateOf(const Pin &pin, bool output) {
  for (const auto &ip : pin.internalPowers) {
    if (!ip.risePower.empty())
      return ip.risePower.templateName;
    if (!ip.fallPower.empty())
      return ip.fallPower.templateName;
  }
  return output ? "power_outputs_1" : "power_inputs_1";
}

// DC sources that hold the side inputs of an arc or a hidden-power state.
std::string staticSources(const PinState &side, double vdd) {
  std::string out;
  for (const auto &[pin, value] : side)
    out += "v" + lower(pin) + " " + lower(pin) + " 0 " + num(value ? vdd : 0) + "\n";
  return out;
}

// PWL values of a source that holds `before` and steps to `after` at t
// (0.1 ns edge): how a latch is opened to store a value and then closed.
std::string stepPwl(double before, double t, double after) {
  return "0 " + num(before) + " " + num(t) + " " + num(before) + " " +
         num(t + 0.1e-9) + " " + num(after);
}

double median(std::vector<double> v) {
  std::sort(v.begin(), v.end());
  return v.empty() ? 0 : v[v.size() / 2];
}

} // namespace

std::string whenMinterm(const Cell &cell, const PinState &s) {
  std::string out;
  for (const auto &p : cell.pins) {
    auto it = s.find(p.name);
    if (it == s.end())
      continue;
    if (!out.empty())
      out += "&";
    out += (it->second ? "" : "!") + p.name;
  }
  return out;
}

std::string whenOfStates(const Cell &cell, const std::vector<PinState> &states) {
  std::string out;
  for (const auto &s : states)
    out += (out.empty() ? "" : "|") + whenMinterm(cell, s);
  return out;
}

PinStates hiddenPinStates(const Cell &reference, const std::string &pin) {
  PinStates out;
  const auto &latch = reference.latch;
  if (latch) {
    if (pin == latch->dataIn) {
      out.held.push_back({{latch->enable, false}});
      out.switching.push_back({{latch->enable, true}});
    }
    return out;
  }
  const Pin *outPin = nullptr;
  for (const auto &p : reference.pins)
    if (p.direction == "output")
      outPin = &p;
  if (!outPin)
    return out;
  BoolExpr f = BoolExpr::parse(outPin->function);
  std::vector<std::string> others;
  for (const auto &p : inputPins(reference))
    if (p != pin)
      others.push_back(p);
  for (auto s : allStates(others)) {
    s[pin] = false;
    bool f0 = f.evaluate(s);
    s[pin] = true;
    bool f1 = f.evaluate(s);
    s.erase(pin);
    (f0 == f1 ? out.held : out.switching).push_back(s);
  }
  return out;
}

std::string shortCellName(const std::string &cellName) {
  return cellName.rfind(kPrefix, 0) == 0 ? cellName.substr(kPrefix.size())
                                          : cellName;
}

std::string fullCellName(const std::string &shortName) {
  return shortName.rfind(kPrefix, 0) == 0 ? shortName : kPrefix + shortName;
}

Characteriser::Characteriser(liberty::LibraryHeader header, CharOptions options)
    : header_(std::move(header)), options_(std::move(options)) {}

std::string Characteriser::slewList(const std::vector<double> &v) const {
  std::string out;
  for (double x : v)
    out += (out.empty() ? "" : " ") + num(x * 1e-9);
  return out;
}

std::map<std::string, std::string>
Characteriser::commonValues(const CellPlan &plan, const std::string &title) const {
  std::string pins;
  for (const auto &port : plan.netlist.ports())
    pins += (pins.empty() ? "" : " ") + lower(port);
  return {
      {"title", title},
      {"models", spice::modelSection()},
      {"cell_subckt", plan.netlist.subcktText()},
      {"temp", num(options_.condition.tempC)},
      {"options", options_.options},
      {"vdd", num(options_.vdd)},
      {"dut_pins", pins},
      {"cell", plan.netlist.name()},
      {"delvto", plan.netlist.delvtoLines("xdut", options_.condition, options_.delvto)},
  };
}

CellPlan Characteriser::plan(const Cell &reference, const CellNetlist &netlist,
                             std::vector<spice::DeckJob> &jobs) const {
  CellPlan plan{reference, netlist, {}, {}, {}, {}, {}, {}};
  const std::string shortName = shortCellName(reference.name);
  for (const auto &pg : reference.pgPins)
    if ((pg.pgType == "primary_power" || pg.pgType == "backup_power") &&
        netlist.feedsDevice(pg.name))
      plan.supplies.push_back(pg.name);
  if (plan.supplies.empty())
    throw UserError("CHR", 10, "cell " + shortName +
                                   ": no power pin of the Liberty feeds a "
                                   "device of the netlist");
  // The nwell is tied to the power pin whose related_bias_pin it is; when
  // that pin feeds no device (lpflow_clkbufkapwr_2: every pFET sits on
  // KAPWR), to the one supply that does, since the well sits at the
  // potential of its pFETs' sources.
  for (const auto &pg : reference.pgPins)
    if (pg.pgType == "nwell")
      for (const auto &p : reference.pgPins)
        if (p.relatedBiasPin == pg.name &&
            std::find(plan.supplies.begin(), plan.supplies.end(), p.name) !=
                plan.supplies.end())
          plan.nwellSupply = p.name;
  if (plan.nwellSupply.empty() && plan.supplies.size() == 1)
    plan.nwellSupply = plan.supplies.front();
  if (plan.nwellSupply.empty())
    throw UserError("CHR", 32, "cell " + shortName +
                                   ": no supply of the Liberty is the nwell's "
                                   "bias (related_bias_pin) and the cell has "
                                   "several supplies");
  const std::vector<std::string> inputs = inputPins(reference);
  const auto &latch = reference.latch;

  const double vdd = options_.vdd;
  auto thresholds = [&](std::map<std::string, std::string> &v) {
    v["in_pct"] = num(header_.inputThresholdPctRise);
    v["out_pct"] = num(header_.outputThresholdPctRise);
    v["slew_lo_pct"] = num(header_.slewLowerThresholdPctRise);
    v["slew_hi_pct"] = num(header_.slewUpperThresholdPctRise);
    v["tstep"] = options_.tstep;
    v["window_base"] = num(options_.windowBase);
  };

  for (const auto &out : reference.pins) {
    if (out.direction != "output")
      continue;
    std::optional<BoolExpr> f;
    if (!latch)
      f = BoolExpr::parse(out.function);
    double maxLoad = 0;
    for (const auto &arc : out.timings) {
      const Table *t = firstTable(arc);
      if (t && !t->index2.empty())
        maxLoad = std::max(maxLoad, t->index2.back());
    }
    for (const auto &arc : out.timings) {
      const Table *grid = firstTable(arc);
      if (!grid || grid->index2.empty())
        continue; // constraints live on input pins
      ArcPlan a;
      a.outPin = out.name;
      a.relatedPin = arc.relatedPin;
      a.timingSense = arc.timingSense;
      a.timingType = arc.timingType;
      a.slews = grid->index1;
      a.loads = grid->index2;
      auto v = commonValues(plan, shortName + " " + a.relatedPin + "->" +
                                      a.outPin + " " + a.timingType);
      thresholds(v);
      v["slews"] = slewList(a.slews);
      std::string loads;
      for (double c : a.loads)
        loads += (loads.empty() ? "" : " ") + num(c * 1e-12);
      v["loads"] = loads;
      v["window_per_load"] = num(options_.windowAtMaxLoad / (maxLoad * 1e-12));
      v["in_node"] = lower(a.relatedPin);
      v["out_node"] = lower(a.outPin);
      if (arc.timingType == "combinational") {
        if (latch) {
          if (a.relatedPin != latch->dataIn)
            throw InternalError("CHR", 11, "cell " + shortName +
                                               ": combinational latch arc "
                                               "not from its data pin");
          a.side[latch->enable] = true; // transparent
          a.outRisesFirst = arc.timingSense != "negative_unate";
        } else {
          std::vector<std::string> others;
          for (const auto &p : inputs)
            if (p != a.relatedPin)
              others.push_back(p);
          bool found = false;
          for (auto s : allStates(others)) {
            s[a.relatedPin] = false;
            bool f0 = f->evaluate(s);
            s[a.relatedPin] = true;
            bool f1 = f->evaluate(s);
            if (f0 != f1) {
              s.erase(a.relatedPin);
              a.side = s;
              a.outRisesFirst = f1;
              found = true;
              break;
            }
          }
          if (!found)
            throw InternalError("CHR", 12, "cell " + shortName + ": " +
                                               out.function +
                                               " does not depend on " +
                                               a.relatedPin);
        }
        v["static_inputs"] = staticSources(a.side, vdd);
        v["v_in_1"] = "0";
        v["v_in_2"] = num(vdd);
        v["in_edge1"] = "rise";
        v["in_edge2"] = "fall";
        v["out_edge1"] = a.outRisesFirst ? "rise" : "fall";
        v["out_edge2"] = a.outRisesFirst ? "fall" : "rise";
        v["trans1_from"] = a.outRisesFirst ? "$&vlo" : "$&vhi";
        v["trans1_to"] = a.outRisesFirst ? "$&vhi" : "$&vlo";
        v["trans2_from"] = a.outRisesFirst ? "$&vhi" : "$&vlo";
        v["trans2_to"] = a.outRisesFirst ? "$&vlo" : "$&vhi";
        a.deck = "arc.sp";
      } else if (latch && arc.timingType == "rising_edge" &&
                 a.relatedPin == latch->enable) {
        v["data_node"] = lower(latch->dataIn);
        a.outRisesFirst = true;
        a.deck = "latch_enable.sp";
      } else {
        throw InternalError("CHR", 13, "cell " + shortName + ": timing_type " +
                                           arc.timingType +
                                           " on an output is not supported");
      }
      // Transient time goes with devices x points (isobufsrckapwr_16, 70
      // devices, 49 points: 27 s, the longest deck of the seven cells); an
      // arc beyond kDeckBudget device-points is cut into decks of whole slew
      // rows. A deck's model load costs 0.16 s, so the cut is cheap. Every
      // deck keeps two rows at least: ngspice makes a one-value vector a
      // scalar, which the deck cannot index.
      const size_t nRows = a.slews.size();
      const size_t cost = netlist.devices().size() * a.loads.size() * nRows;
      const size_t nDecks = std::max<size_t>(
          1, std::min((cost + kDeckBudget - 1) / kDeckBudget, nRows / 2));
      for (size_t k = 0; k < nDecks; ++k)
        a.firstRow.push_back(k * nRows / nDecks);
      for (size_t k = 0; k < nDecks; ++k) {
        size_t r0 = a.firstRow[k];
        size_t r1 = k + 1 < nDecks ? a.firstRow[k + 1] : nRows;
        std::vector<double> rows(a.slews.begin() + r0, a.slews.begin() + r1);
        v["slews"] = slewList(rows);
        spice::DeckJob job;
        job.name = shortName + "/" + a.relatedPin + "->" + a.outPin;
        if (nDecks > 1)
          job.name += " slews " + std::to_string(r0) + "-" + std::to_string(r1 - 1);
        job.text = spice::DeckTemplate::load(a.deck).fill(v);
        job.points = static_cast<int>(rows.size() * a.loads.size());
        {
          double ns = 0; // simulated time: two edges per point
          for (double slew : rows)
            for (double load : a.loads)
              ns += 2 * (options_.windowBase * 1e9 + 2 * slew +
                         options_.windowAtMaxLoad * 1e9 * load / maxLoad);
          job.cost = ns * static_cast<double>(netlist.devices().size());
        }
        job.expected = {"w", "q_in_1", "q_in_2", "delay1", "delay2", "trans1",
                        "trans2", "q_vpwr_1", "q_vpwr_2", "q_kapwr_1",
                        "q_kapwr_2", "q_vpb_1", "q_vpb_2", "i_vpwr_1",
                        "i_vpwr_2", "i_kapwr_1", "i_kapwr_2", "i_vpb_1",
                        "i_vpb_2"};
        if (a.deck == "latch_enable.sp")
          job.expected.push_back("q_in_3");
        a.jobs.push_back(jobs.size());
        jobs.push_back(std::move(job));
      }
      plan.arcs.push_back(std::move(a));
    }
  }

  // Hidden power: an input toggles while the others hold the output.
  const Pin *outPin = nullptr;
  for (const auto &p : reference.pins)
    if (p.direction == "output")
      outPin = &p;
  if (!outPin || plan.arcs.empty())
    throw UserError("CHR", 14, "cell " + shortName + " has no output arc");
  const ArcPlan &firstArc = plan.arcs.front();
  for (const auto &pin : inputs) {
    const PinStates states = hiddenPinStates(reference, pin);
    const std::string switchingWhen = whenOfStates(reference, states.switching);
    const Pin *ref = reference.findPin(pin);
    for (const auto &s : states.held) {
      HiddenPlan h;
      h.pin = pin;
      h.outPin = outPin->name;
      h.side = s;
      h.when = whenMinterm(reference, s);
      h.switchingWhen = switchingWhen;
      h.slews = firstArc.slews;
      for (const auto &ip : ref->internalPowers)
        if (!ip.risePower.empty())
          h.slews = ip.risePower.index1;
      h.load = firstArc.loads.front();
      auto v = commonValues(plan, shortName + " hidden " + pin + " when " +
                                      h.when);
      thresholds(v);
      v.erase("in_pct");
      v.erase("out_pct");
      v["static_inputs"] = staticSources(s, vdd);
      if (latch && pin == latch->dataIn) {
        // A closed latch holds whatever the operating point gave it, and on
        // a bistable loop that is not always a settled state (seen at
        // +17 mV, -23 mV, 61 C: Q moved by 1 V). Open it at t = 0 so that it
        // takes D = 0, and close it by 0.25 ns, before the first window.
        PinState rest = s;
        rest.erase(latch->enable);
        v["static_inputs"] = staticSources(rest, vdd) + "v" +
                             lower(latch->enable) + " " +
                             lower(latch->enable) + " 0 pwl(" +
                             stepPwl(vdd, 0.15e-9, 0) + ")\n";
      }
      v["in_node"] = lower(pin);
      v["out_node"] = lower(outPin->name);
      v["slews"] = slewList(h.slews);
      v["load"] = num(h.load * 1e-12);
      spice::DeckJob job;
      job.name = shortName + "/hidden " + pin + " when " + h.when;
      job.text = spice::DeckTemplate::load("hidden.sp").fill(v);
      job.points = static_cast<int>(h.slews.size());
      job.cost = static_cast<double>(netlist.devices().size()) * 2 *
                 (static_cast<double>(h.slews.size()) * options_.windowBase * 1e9 +
                  2 * std::accumulate(h.slews.begin(), h.slews.end(), 0.0));
      job.expected = {"w", "q_in_1", "q_in_2", "q_vpwr_1", "q_vpwr_2",
                      "q_kapwr_1", "q_kapwr_2", "q_vpb_1", "q_vpb_2",
                      "i_vpwr_1", "i_vpwr_2", "i_kapwr_1", "i_kapwr_2",
                      "i_vpb_1", "i_vpb_2", "vout_min", "vout_max"};
      h.job = jobs.size();
      jobs.push_back(std::move(job));
      plan.hidden.push_back(std::move(h));
    }
  }

  // Latch constraints: setup/hold of the data pin against the enable.
  for (const auto &pin : reference.pins) {
    if (pin.direction != "input")
      continue;
    for (const auto &arc : pin.timings) {
      bool setup = arc.timingType == "setup_falling";
      bool hold = arc.timingType == "hold_falling";
      if (!setup && !hold)
        continue;
      if (!latch || pin.name != latch->dataIn || arc.relatedPin != latch->enable)
        throw InternalError("CHR", 16, "cell " + shortName + ": " +
                                           arc.timingType + " on " + pin.name +
                                           " is not a latch data constraint");
      const Table *grid = nullptr;
      for (const char *k : {"rise_constraint", "fall_constraint"}) {
        auto it = arc.tables.find(k);
        if (it != arc.tables.end() && !it->second.empty())
          grid = &it->second;
      }
      if (!grid)
        continue;
      ConstraintPlan c;
      c.pin = pin.name;
      c.relatedPin = arc.relatedPin;
      c.timingType = arc.timingType;
      c.relatedSlews = grid->index1;
      c.constrainedSlews = grid->index2.empty() ? grid->index1 : grid->index2;
      for (bool rise : {true, false}) {
        auto v = commonValues(plan, shortName + " " + arc.timingType + " " +
                                        pin.name + (rise ? " rise" : " fall"));
        thresholds(v);
        v.erase("window_base");
        if (hold) {
          v.erase("in_pct");
          v.erase("out_pct");
        } else {
          v["d_edge"] = rise ? "rise" : "fall";
        }
        v["clk_node"] = lower(arc.relatedPin);
        v["data_node"] = lower(pin.name);
        v["out_node"] = lower(outPin->name);
        v["d_old"] = rise ? "0" : num(vdd);
        v["d_new"] = rise ? num(vdd) : "0";
        v["load"] = num(firstArc.loads.front() * 1e-12);
        v["clk_slews"] = slewList(c.relatedSlews);
        v["d_slews"] = slewList(c.constrainedSlews);
        v["iterations"] = std::to_string(options_.bisections);
        spice::DeckJob job;
        job.name = shortName + "/" + arc.timingType + " " + pin.name +
                   (rise ? " rise" : " fall");
        job.text = spice::DeckTemplate::load(setup ? "latch_setup.sp"
                                                   : "latch_hold.sp")
                       .fill(v);
        job.points =
            static_cast<int>(c.relatedSlews.size() * c.constrainedSlews.size());
        // Every point is a bisection: one transient per trial, a few ns each.
        job.cost = static_cast<double>(netlist.devices().size()) * job.points *
                   (options_.bisections + 1) * 4 * options_.windowBase * 1e9;
        job.expected = {setup ? "setup" : "hold", "resolution"};
        (rise ? c.jobRise : c.jobFall) = jobs.size();
        jobs.push_back(std::move(job));
      }
      plan.constraints.push_back(std::move(c));
    }
  }

  // Leakage: one point per `when` state of the reference.
  {
    LeakagePlan &lp = plan.leakage;
    for (const auto &lk : reference.leakagePowers) {
      BoolExpr w = BoolExpr::parse(lk.when);
      std::set<std::string> varSet = w.variables();
      std::vector<std::string> vars(varSet.begin(), varSet.end());
      bool found = false;
      for (const auto &s : allStates(vars))
        if (w.evaluate(s)) {
          lp.whens.push_back(lk.when);
          lp.states.push_back(s);
          found = true;
          break;
        }
      if (!found)
        throw UserError("CHR", 15, "cell " + shortName + ": leakage when '" +
                                       lk.when + "' is never true");
    }
    if (lp.states.empty()) {
      for (const auto &s : allStates(inputs)) {
        lp.whens.push_back(whenMinterm(reference, s));
        lp.states.push_back(s);
      }
    }
    auto v = commonValues(plan, shortName + " leakage");
    std::string sources, alters;
    for (const auto &pin : inputs)
      sources += "v" + lower(pin) + " " + lower(pin) + " 0 pwl(0 0 10n 0 10.1n 0)\n";
    for (size_t k = 0; k < lp.states.size(); ++k) {
      const PinState &s = lp.states[k];
      alters += "  if pt = " + std::to_string(k) + "\n";
      for (const auto &pin : inputs) {
        bool final = s.count(pin) ? s.at(pin) : false;
        bool setup = final;
        double tChange = 10e-9;
        if (latch) {
          bool q = s.count(outPin->name) ? s.at(outPin->name) : false;
          if (pin == latch->enable) {
            setup = true; // open, to store q
          } else if (pin == latch->dataIn) {
            setup = q;
            tChange = 15e-9; // after the latch has closed
          }
        }
        alters += "    alter @v" + lower(pin) + "[pwl] = [ " +
                  stepPwl(setup ? vdd : 0, tChange, final ? vdd : 0) + " ]\n";
      }
      alters += "  end\n";
    }
    v["input_sources"] = sources;
    v["state_alters"] = alters;
    v["points"] = std::to_string(lp.states.size());
    v["out_node"] = lower(outPin->name);
    v["load"] = num(firstArc.loads.front() * 1e-12);
    spice::DeckJob job;
    job.name = shortName + "/leakage";
    job.text = spice::DeckTemplate::load("leakage.sp").fill(v);
    job.points = static_cast<int>(lp.states.size());
    job.expected = {"i_vpwr", "i_kapwr", "vout"};
    lp.job = jobs.size();
    jobs.push_back(std::move(job));
  }
  return plan;
}

Cell Characteriser::assemble(const CellPlan &plan,
                             const std::vector<spice::DeckResult> &results) const {
  const Cell &ref = plan.reference;
  const std::string shortName = shortCellName(ref.name);
  const double vdd = options_.vdd;
  Cell cell;
  cell.name = ref.name;
  cell.footprint = ref.footprint;
  cell.area = ref.area;
  cell.isIsolationCell = ref.isIsolationCell;
  cell.pgPins = ref.pgPins;
  cell.latch = ref.latch;

  // Energy of supply `s` in window k (1 or 2) of a point, in pJ, less the
  // leakage over the window and, for the output's own supply, the 1/2 C V^2
  // that the load stores or gives back. The nwell's supply adds the nwell's
  // (VPB source) charge.
  auto energy = [&](const spice::PointMeasures &m, const std::string &s, int k,
                    double loadPf, bool outputSupply) {
    auto netCharge = [&](const std::string &key) {
      double q = m.at("q_" + key + "_" + std::to_string(k));
      double iLeak = 0.5 * (m.at("i_" + key + "_1") + m.at("i_" + key + "_2"));
      return q - iLeak * m.at("w");
    };
    double q = netCharge(lower(s));
    if (s == plan.nwellSupply)
      q += netCharge("vpb");
    double e = -vdd * q;
    if (outputSupply)
      e -= 0.5 * loadPf * 1e-12 * vdd * vdd;
    return e * 1e12;
  };
  auto checkSettled = [&](const spice::PointMeasures &m, const std::string &deck,
                          size_t point) {
    for (const char *k : {"i_vpwr_1", "i_vpwr_2", "i_kapwr_1", "i_kapwr_2",
                          "i_vpb_1", "i_vpb_2"})
      if (std::fabs(m.at(k)) > 1e-6)
        throw InternalError("CHR", 20,
                            "deck " + deck + ", point " + std::to_string(point) +
                                ": supply current " + k + " = " +
                                num(m.at(k)) +
                                " A at the end of its window: not settled, the "
                                "window is too short");
  };

  struct CapSample { std::vector<double> rise, fall; };
  std::map<std::string, CapSample> caps;

  std::map<std::string, Pin> pins;
  for (const auto &rp : ref.pins) {
    Pin p;
    p.name = rp.name;
    p.direction = rp.direction;
    p.function = rp.function;
    p.relatedPowerPin = rp.relatedPowerPin;
    p.relatedGroundPin = rp.relatedGroundPin;
    p.powerDownFunction = rp.powerDownFunction;
    p.clock = rp.clock;
    p.isolationCellEnablePin = rp.isolationCellEnablePin;
    p.isolationCellDataPin = rp.isolationCellDataPin;
    p.maxTransition = header_.defaultMaxTransition;
    pins[p.name] = p;
  }

  // Hidden power first, because the output arcs are written net of it.
  // Each input pin gets one group per supply for every state that holds the
  // output (`when` = that state, its own measured energy), and one for the
  // states in which the pin switches the output (`when` = their union),
  // valued as the mean of the held states. The output arcs are written net
  // of that mean at the arc's input slew, so in a switching state STA books
  // hidden + arc = the whole supply energy of the edge, once; in a held state
  // it books that state's hidden energy alone (docs/energy.md).
  std::map<std::string, std::map<std::string, std::pair<Table, Table>>> hidden;
  std::map<std::string, int> heldStates;
  std::map<std::string, std::string> switchingWhen;
  std::vector<std::string> hiddenPins; // in plan order
  for (const auto &h : plan.hidden) {
    const auto &res = results.at(h.job);
    auto &mean = hidden[h.pin];
    std::string pTemplate = powerTemplateOf(*ref.findPin(h.pin), false);
    auto zeroTable = [&] {
      Table tb;
      tb.templateName = pTemplate;
      tb.index1 = h.slews;
      tb.values = Eigen::MatrixXd::Zero(1, h.slews.size());
      return tb;
    };
    if (heldStates[h.pin]++ == 0) {
      hiddenPins.push_back(h.pin);
      switchingWhen[h.pin] = h.switchingWhen;
      for (const auto &s : plan.supplies)
        mean[s] = {zeroTable(), zeroTable()};
    }
    std::map<std::string, std::pair<Table, Table>> state;
    for (const auto &s : plan.supplies)
      state[s] = {zeroTable(), zeroTable()};
    for (size_t i = 0; i < h.slews.size(); ++i) {
      const auto &m = res.points.at(i);
      checkSettled(m, res.name, i);
      if (m.at("vout_max") - m.at("vout_min") > 0.1 * vdd)
        throw InternalError("CHR", 21,
                            "deck " + res.name + ", point " + std::to_string(i) +
                                ": the output moved by " +
                                num(m.at("vout_max") - m.at("vout_min")) +
                                " V while it should be held");
      for (const auto &s : plan.supplies) {
        state[s].first.values(0, i) = energy(m, s, 1, 0, false);
        state[s].second.values(0, i) = energy(m, s, 2, 0, false);
      }
    }
    for (const auto &s : plan.supplies) {
      mean[s].first.values += state[s].first.values;
      mean[s].second.values += state[s].second.values;
      liberty::InternalPower g;
      g.relatedPgPin = s;
      g.when = h.when;
      g.risePower = state[s].first;
      g.fallPower = state[s].second;
      pins[h.pin].internalPowers.push_back(g);
    }
  }
  for (const auto &pin : hiddenPins) {
    auto &power = hidden[pin];
    for (const auto &s : plan.supplies) {
      auto &[rise, fall] = power[s];
      rise.values /= heldStates[pin];
      fall.values /= heldStates[pin];
      if (switchingWhen[pin].empty())
        continue; // the pin never switches the output: no arc is net of it
      liberty::InternalPower g;
      g.relatedPgPin = s;
      g.when = switchingWhen[pin];
      g.risePower = rise;
      g.fallPower = fall;
      pins[pin].internalPowers.push_back(g);
    }
  }
  // The hidden energy of `pin` on its rising (or falling) edge at input slew
  // `slew`, linear in the slew between the hidden table's points.
  auto hiddenAt = [&](const std::string &pin, const std::string &supply,
                      bool inputRises, double slew) {
    auto p = hidden.find(pin);
    if (p == hidden.end())
      return 0.0;
    const auto &[rise, fall] = p->second.at(supply);
    const Table &tb = inputRises ? rise : fall;
    const auto &x = tb.index1;
    if (x.size() == 1 || slew <= x.front())
      return tb.values(0, 0);
    for (size_t k = 1; k < x.size(); ++k)
      if (slew <= x[k])
        return tb.values(0, k - 1) + (tb.values(0, k) - tb.values(0, k - 1)) *
                                         (slew - x[k - 1]) / (x[k] - x[k - 1]);
    return tb.values(0, x.size() - 1);
  };

  for (const auto &a : plan.arcs) {
    const size_t nl = a.loads.size();
    const Pin &refOut = *ref.findPin(a.outPin);
    liberty::TimingArc t;
    t.relatedPin = a.relatedPin;
    t.timingSense = a.timingSense;
    t.timingType = a.timingType;
    std::string delTemplate = "del_1_7_7";
    for (const auto &rt : refOut.timings)
      if (rt.relatedPin == a.relatedPin)
        if (const Table *g = firstTable(rt))
          delTemplate = g->templateName;
    auto makeTable = [&](const std::string &tmpl) {
      Table tb;
      tb.templateName = tmpl;
      tb.index1 = a.slews;
      tb.index2 = a.loads;
      tb.values = Eigen::MatrixXd::Zero(a.slews.size(), nl);
      return tb;
    };
    Table cr = makeTable(delTemplate), cf = cr, rt = cr, ft = cr;
    std::string pTemplate = powerTemplateOf(refOut, true);
    std::map<std::string, std::pair<Table, Table>> power; // supply -> rise, fall
    for (const auto &s : plan.supplies)
      power[s] = {makeTable(pTemplate), makeTable(pTemplate)};
    for (size_t i = 0; i < a.slews.size(); ++i)
      for (size_t j = 0; j < nl; ++j) {
        const auto &res = results.at(a.jobOfRow(i));
        size_t pt = a.pointOf(i, j);
        const auto &m = res.points.at(pt);
        checkSettled(m, res.name, pt);
        // Window 1 holds the output edge given by outRisesFirst.
        int kr = a.outRisesFirst ? 1 : 2, kf = a.outRisesFirst ? 2 : 1;
        cr.values(i, j) = m.at("delay" + std::to_string(kr)) * 1e9;
        cf.values(i, j) = m.at("delay" + std::to_string(kf)) * 1e9;
        rt.values(i, j) = m.at("trans" + std::to_string(kr)) * 1e9;
        ft.values(i, j) = m.at("trans" + std::to_string(kf)) * 1e9;
        // Input edge 1 rises (the data edge of arc.sp and the enable's
        // rise of latch_enable.sp); the output edge of window k comes from
        // input edge k.
        for (const auto &s : plan.supplies) {
          bool own = s == refOut.relatedPowerPin;
          power[s].first.values(i, j) =
              energy(m, s, kr, a.loads[j], own) -
              hiddenAt(a.relatedPin, s, kr == 1, a.slews[i]);
          power[s].second.values(i, j) =
              energy(m, s, kf, a.loads[j], own) -
              hiddenAt(a.relatedPin, s, kf == 1, a.slews[i]);
        }
      }
    t.tables["cell_rise"] = cr;
    t.tables["cell_fall"] = cf;
    t.tables["rise_transition"] = rt;
    t.tables["fall_transition"] = ft;
    Pin &op = pins[a.outPin];
    op.timings.push_back(t);
    for (const auto &s : plan.supplies) {
      liberty::InternalPower ip;
      ip.relatedPin = a.relatedPin;
      ip.relatedPgPin = s;
      ip.risePower = power[s].first;
      ip.fallPower = power[s].second;
      op.internalPowers.push_back(ip);
    }
    op.maxCapacitance = a.loads.back();
    // Input capacitance: charge the input source gives on each edge, at the
    // middle slew and the smallest load.
    size_t mid = a.slews.size() / 2;
    const auto &m = results.at(a.jobOfRow(mid)).points.at(a.pointOf(mid, 0));
    CapSample &cs = caps[a.relatedPin];
    cs.rise.push_back(-m.at("q_in_1") / vdd * 1e12);
    if (a.deck == "latch_enable.sp")
      cs.fall.push_back(m.at("q_in_3") / vdd * 1e12);
    else
      cs.fall.push_back(m.at("q_in_2") / vdd * 1e12);
  }

  for (const auto &c : plan.constraints) {
    liberty::TimingArc t;
    t.relatedPin = c.relatedPin;
    t.timingType = c.timingType;
    std::string tmpl = "vio_3_3_1";
    for (const auto &rt : ref.findPin(c.pin)->timings)
      if (rt.timingType == c.timingType)
        for (const auto &[k, tb] : rt.tables)
          tmpl = tb.templateName;
    const std::string key = c.timingType.rfind("setup", 0) == 0 ? "setup" : "hold";
    for (bool rise : {true, false}) {
      const auto &res = results.at(rise ? c.jobRise : c.jobFall);
      Table tb;
      tb.templateName = tmpl;
      tb.index1 = c.relatedSlews;
      tb.index2 = c.constrainedSlews;
      tb.values = Eigen::MatrixXd::Zero(c.relatedSlews.size(), c.constrainedSlews.size());
      for (size_t i = 0; i < c.relatedSlews.size(); ++i)
        for (size_t j = 0; j < c.constrainedSlews.size(); ++j) {
          const auto &m = res.points.at(i * c.constrainedSlews.size() + j);
          double value = m.at(key);
          // The search starts at +-3 ns; a result on the bound means no
          // crossing was found, which is a failure, not a value.
          if (std::fabs(std::fabs(value) - 3e-9) < 2 * m.at("resolution"))
            throw InternalError("CHR", 24,
                                "deck " + res.name + ", point " +
                                    std::to_string(i * c.constrainedSlews.size() + j) +
                                    ": " + key + " search ended on its bound (" +
                                    num(value) + " s): no pass/fail boundary");
          tb.values(i, j) = value * 1e9;
        }
      t.tables[rise ? "rise_constraint" : "fall_constraint"] = tb;
    }
    pins[c.pin].timings.push_back(t);
  }

  for (auto &[name, p] : pins) {
    if (p.direction != "input")
      continue;
    auto it = caps.find(name);
    if (it == caps.end())
      throw InternalError("CHR", 22, "cell " + shortName + ": no arc measures "
                                                           "the capacitance of " +
                                         name);
    double r = median(it->second.rise), f = median(it->second.fall);
    p.riseCapacitance = r;
    p.fallCapacitance = f;
    p.capacitance = 0.5 * (r + f);
  }

  {
    const auto &lp = plan.leakage;
    const auto &res = results.at(lp.job);
    double sum = 0;
    const Pin *outPin = nullptr;
    for (const auto &p : ref.pins)
      if (p.direction == "output")
        outPin = &p;
    for (size_t k = 0; k < lp.states.size(); ++k) {
      const auto &m = res.points.at(k);
      double pw = -vdd * (m.at("i_vpwr") + m.at("i_kapwr")) * 1e9; // nW
      // The output must sit at the state's value where the state names it.
      auto q = lp.states[k].find(outPin->name);
      if (q != lp.states[k].end()) {
        bool high = m.at("vout") > 0.5 * vdd;
        if (high != q->second)
          throw InternalError("CHR", 23,
                              "deck " + res.name + ", state " + lp.whens[k] +
                                  ": output at " + num(m.at("vout")) +
                                  " V, not the state's value");
      }
      cell.leakagePowers.push_back({lp.whens[k], pw});
      sum += pw;
    }
    cell.cellLeakagePower = sum / lp.states.size();
  }

  for (const auto &rp : ref.pins)
    cell.pins.push_back(pins[rp.name]);
  return cell;
}

} // namespace yaps::chr
