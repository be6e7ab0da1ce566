// SPDX-License-Identifier: Apache-2.0
#include "char/Characteriser.hh"

#include "char/DeckValues.hh"
#include "char/LatchState.hh"
#include "char/PinLimits.hh"
#include "liberty/BoolExpr.hh"
#include "spice/DeckTemplate.hh"
#include "util/Gates.hh"
#include "util/Message.hh"
#include "util/Text.hh"

#include <algorithm>
#include <cmath>
#include <numeric>
#include <optional>
#include <set>

namespace yaps::chr {

using liberty::BoolExpr;
using liberty::Cell;
using liberty::Pin;
using liberty::Table;

namespace {

// Device-points beyond which an arc deck is cut (see plan()).
constexpr size_t kDeckBudget = 1200;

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

// DC sources that hold the side inputs of an arc or a hidden-power state; a
// state's output pin (a latch's stored Q) is set by .nodeset, not driven.
std::string staticSources(const Cell &cell, const PinState &side, double vdd) {
  std::string out;
  for (const auto &[pin, value] : side) {
    const Pin *p = cell.findPin(pin);
    if (p && p->direction != "input")
      continue;
    out += "v" + lower(pin) + " " + lower(pin) + " 0 " +
           spiceNumber(value ? vdd : 0) + "\n";
  }
  return out;
}

double median(std::vector<double> v) {
  std::sort(v.begin(), v.end());
  return v.empty() ? 0 : v[v.size() / 2];
}


} // namespace

PinStates hiddenPinStates(const Cell &reference, const std::string &pin) {
  PinStates out;
  const auto &latch = reference.latch;
  if (latch) {
    const std::string q = latchOutputPin(reference);
    if (pin == latch->dataIn) {
      out.held.push_back({{latch->enable, false}});
      out.switching.push_back({{latch->enable, true}});
    } else if (pin == latch->enable && !q.empty()) {
      // The enable moves Q only when it opens on a D that Q does not hold.
      for (bool d : {false, true})
        for (bool stored : {false, true})
          (d == stored ? out.held : out.switching)
              .push_back({{latch->dataIn, d}, {q, stored}});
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

Characteriser::Characteriser(liberty::LibraryHeader header, CharOptions options)
    : header_(std::move(header)), options_(std::move(options)) {}

CellPlan Characteriser::plan(const Cell &reference, const CellNetlist &netlist,
                             std::vector<spice::DeckJob> &jobs) const {
  checkThresholds(header_);
  CellPlan plan;
  plan.reference = reference;
  plan.netlist = netlist;
  plan.firstJob = jobs.size();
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
  if (options_.leakageOnly) {
    // The operating points alone (the surrogate's leakage grid): no
    // transient deck is written.
    plan.leakage = planLeakage(options_, reference, netlist, jobs);
    plan.endJob = jobs.size();
    return plan;
  }
  const std::vector<std::string> inputs = inputPins(reference);
  const auto &latch = reference.latch;
  const double vdd = options_.vdd;
  const double rampFrac =
      (header_.slewUpperThresholdPctRise - header_.slewLowerThresholdPctRise) / 100;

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
      a.timingType = arc.timingType;
      a.slews = grid->index1;
      a.loads = grid->index2;
      DeckValues v = commonDeckValues(options_, netlist,
                                      shortName + " " + a.relatedPin + "->" +
                                          a.outPin + " " + a.timingType);
      addThresholdValues(v, header_);
      addTransientValues(v, options_, options_.stepsPerEdge);
      v["window_base"] = spiceNumber(options_.windowBase);
      v["loads"] = faradsList(a.loads);
      v["window_per_load"] =
          spiceNumber(options_.windowAtMaxLoad / (maxLoad * 1e-12));
      v["in_node"] = lower(a.relatedPin);
      v["out_node"] = lower(a.outPin);
      if (arc.timingType == "combinational") {
        if (latch) {
          if (a.relatedPin != latch->dataIn)
            throw InternalError("CHR", 11, "cell " + shortName +
                                               ": combinational latch arc "
                                               "not from its data pin");
          a.side[latch->enable] = true; // transparent
          a.outRisesFirst = out.function == latch->iq;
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
        v["static_inputs"] = staticSources(reference, a.side, vdd);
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
        v["slews"] = secondsList(rows);
        spice::DeckJob job;
        job.name = shortName + "/" + a.relatedPin + "->" + a.outPin;
        if (nDecks > 1)
          job.name += " slews " + std::to_string(r0) + "-" + std::to_string(r1 - 1);
        job.text = spice::DeckTemplate::load(a.deck).fill(v);
        job.points = static_cast<int>(rows.size() * a.loads.size());
        {
          double steps = 0; // simulated time over the step: two edges a point
          for (double slew : rows)
            for (double load : a.loads)
              steps += 2 *
                       (options_.windowBase + 2 * slew * 1e-9 +
                        options_.windowAtMaxLoad * load / maxLoad) /
                       largestStep(options_, slew * 1e-9 / rampFrac, options_.stepsPerEdge);
          job.cost = steps * static_cast<double>(netlist.devices().size());
        }
        job.expected = {"w",      "step",   "tries",    "tin1",     "tin2",
                        "tout1",  "tout2",  "tlo1",     "thi1",     "tlo2",
                        "thi2",   "vout_a", "vout_b",   "vout_c",   "q_in_1",
                        "q_in_2", "q_vpwr_1", "q_vpwr_2", "q_kapwr_1",
                        "q_kapwr_2", "q_vpb_1", "q_vpb_2", "i_vpwr_1",
                        "i_vpwr_2", "i_kapwr_1", "i_kapwr_2", "i_vpb_1",
                        "i_vpb_2"};
        if (a.deck == "latch_enable.sp")
          for (const char *k : {"q_in_3", "vout_d", "vhold_min", "vhold_max"})
            job.expected.push_back(k);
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
      DeckValues v = commonDeckValues(options_, netlist,
                                      shortName + " hidden " + pin + " when " +
                                          h.when);
      addThresholdValues(v, header_);
      v.erase("in_pct");
      v.erase("out_pct");
      addTransientValues(v, options_, options_.hiddenStepsPerEdge);
      v["window_base"] = spiceNumber(options_.windowBase);
      v["static_inputs"] = staticSources(reference, s, vdd);
      v["nodesets"] = "";
      auto stored = s.find(outPin->name);
      if (stored != s.end()) {
        // The enable's states name the stored Q: the deck starts closed with
        // Q there (.nodeset), and the enable's first edge opens the latch on
        // a D equal to it.
        v["nodesets"] = latchNodesets(reference, netlist, stored->second, vdd);
      } else if (latch && pin == latch->dataIn) {
        // D toggling while the latch is closed: the deck starts from the
        // settled closed state that the `when` names, the operating point
        // with Q (and its storage loop) set low by .nodeset. Without the
        // nodesets the operating point of the bistable loop was not always
        // a stored state (seen at +17 mV, -23 mV, 61 C: Q moved by 1 V);
        // opening the latch at t = 0 and closing it 0.25 ns before the
        // first window instead left the input tri-state's floating node
        // unsettled (it settles over about 1 ms), and the energy 8-12%
        // below the settled state's (reports/verify.md, verify_extracted.md).
        v["nodesets"] = latchNodesets(reference, netlist, false, vdd);
      }
      v["in_node"] = lower(pin);
      v["out_node"] = lower(outPin->name);
      v["slews"] = secondsList(h.slews);
      v["load"] = spiceNumber(h.load * 1e-12);
      spice::DeckJob job;
      job.name = shortName + "/hidden " + pin + " when " + h.when;
      job.text = spice::DeckTemplate::load("hidden.sp").fill(v);
      job.points = static_cast<int>(h.slews.size());
      {
        double steps = 0;
        for (double slew : h.slews)
          steps += 2 * (options_.windowBase + 2 * slew * 1e-9) /
                   largestStep(options_, slew * 1e-9 / rampFrac, options_.hiddenStepsPerEdge);
        job.cost = steps * static_cast<double>(netlist.devices().size());
      }
      job.expected = {"w", "step", "tries", "q_in_1", "q_in_2", "q_vpwr_1",
                      "q_vpwr_2", "q_kapwr_1", "q_kapwr_2", "q_vpb_1",
                      "q_vpb_2", "i_vpwr_1", "i_vpwr_2", "i_kapwr_1",
                      "i_kapwr_2", "i_vpb_1", "i_vpb_2", "vout_min", "vout_max"};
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
        DeckValues v = commonDeckValues(options_, netlist,
                                        shortName + " " + arc.timingType + " " +
                                            pin.name + (rise ? " rise" : " fall"));
        addThresholdValues(v, header_);
        addTransientValues(v, options_, options_.constraintStepsPerEdge, true);
        if (hold) {
          v.erase("in_pct");
          v.erase("out_pct");
        } else {
          v["d_edge"] = rise ? "rise" : "fall";
        }
        v["clk_node"] = lower(arc.relatedPin);
        v["data_node"] = lower(pin.name);
        v["out_node"] = lower(outPin->name);
        v["d_old"] = rise ? "0" : spiceNumber(vdd);
        v["d_new"] = rise ? spiceNumber(vdd) : "0";
        v["load"] = spiceNumber(firstArc.loads.front() * 1e-12);
        v["clk_slews"] = secondsList(c.relatedSlews);
        v["d_slews"] = secondsList(c.constrainedSlews);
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
        double steps = 0;
        for (double cs : c.relatedSlews)
          for (double ds : c.constrainedSlews)
            steps += (options_.bisections + 1) * 4 * options_.windowBase /
                     largestStep(options_, std::min(cs, ds) * 1e-9 / rampFrac,
                                 options_.constraintStepsPerEdge, true);
        job.cost = steps * static_cast<double>(netlist.devices().size());
        job.expected = {setup ? "setup" : "hold", "resolution", "step", "short"};
        (rise ? c.jobRise : c.jobFall) = jobs.size();
        jobs.push_back(std::move(job));
      }
      plan.constraints.push_back(std::move(c));
    }
  }

  plan.pulseWidths = planPulseWidths(options_, header_, reference, netlist,
                                     firstArc.loads.front(), jobs);
  plan.leakage = planLeakage(options_, reference, netlist, jobs);
  plan.endJob = jobs.size();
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
  if (!(plan.area > 0))
    throw InternalError("CHR", 90, "cell " + shortName + ": planned without "
                                   "its layout's area (CellPlan::area)");
  cell.area = plan.area;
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
      if (!gatePasses(gate("run.settled_current"), std::fabs(m.at(k))))
        throw InternalError("CHR", 20,
                            "deck " + deck + ", point " + std::to_string(point) +
                                ": supply current " + k + " = " +
                                spiceNumber(m.at(k)) +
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
      if (!gatePasses(gate("run.held_output"), (m.at("vout_max") - m.at("vout_min")) / vdd))
        throw InternalError("CHR", 21,
                            "deck " + res.name + ", point " + std::to_string(i) +
                                ": the output moved by " +
                                spiceNumber(m.at("vout_max") - m.at("vout_min")) +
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
    const bool enableArc = a.deck == "latch_enable.sp";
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
    // The output's direction in each window, measured: the same at every
    // point of the arc, full swing, and what the function says.
    std::optional<bool> risesIn1, risesIn2;
    for (size_t i = 0; i < a.slews.size(); ++i)
      for (size_t j = 0; j < nl; ++j) {
        const auto &res = results.at(a.jobOfRow(i));
        size_t pt = a.pointOf(i, j);
        const auto &m = res.points.at(pt);
        const std::string where = "deck " + res.name + ", point " + std::to_string(pt);
        checkSettled(m, res.name, pt);
        // Window k's output levels before and after its edge.
        const double v1a = m.at("vout_a"), v1b = m.at("vout_b");
        const double v2a = enableArc ? m.at("vout_c") : m.at("vout_b");
        const double v2b = enableArc ? m.at("vout_d") : m.at("vout_c");
        bool up[3];
        for (int k : {1, 2}) {
          const double from = k == 1 ? v1a : v2a, to = k == 1 ? v1b : v2b;
          const std::string ks = std::to_string(k);
          if (std::fabs(to - from) < 0.8 * vdd)
            throw InternalError("CHR", 82, where + ": the output moved from " +
                                               spiceNumber(from) + " to " +
                                               spiceNumber(to) + " V in window " +
                                               ks + ": the edge does not switch it");
          up[k] = to > from;
          if ((m.at("thi" + ks) > m.at("tlo" + ks)) != up[k])
            throw InternalError("CHR", 83, where + ": window " + ks +
                                               " crosses its slew thresholds "
                                               "against its levels' direction");
        }
        if (up[1] == up[2] && !enableArc)
          throw InternalError("CHR", 84, where + ": the output moves the same "
                                                 "way on the input's rising and "
                                                 "falling edge");
        if (enableArc && !gatePasses(gate("run.held_output"),
                                     std::fabs(m.at("vhold_max") - m.at("vhold_min")) / vdd))
          throw InternalError("CHR", 85,
                              where + ": Q moved by " +
                                  spiceNumber(m.at("vhold_max") - m.at("vhold_min")) +
                                  " V while the enable closed: the arc is not "
                                  "edge-triggered on the rising enable");
        if (risesIn1 && (*risesIn1 != up[1] || *risesIn2 != up[2]))
          throw InternalError("CHR", 86, where + ": the output's direction "
                                                 "differs from the arc's other "
                                                 "points");
        risesIn1 = up[1];
        risesIn2 = up[2];
        const int kr = up[1] ? 1 : 2, kf = up[1] ? 2 : 1;
        auto delay = [&](int k) {
          return (m.at("tout" + std::to_string(k)) - m.at("tin" + std::to_string(k))) * 1e9;
        };
        auto trans = [&](int k) {
          return std::fabs(m.at("thi" + std::to_string(k)) -
                           m.at("tlo" + std::to_string(k))) * 1e9;
        };
        cr.values(i, j) = delay(kr);
        cf.values(i, j) = delay(kf);
        rt.values(i, j) = trans(kr);
        ft.values(i, j) = trans(kf);
        // The input rises in window 1 of both decks; in arc.sp it falls in
        // window 2, in latch_enable.sp it rises again (the enable opens).
        auto inputRises = [&](int k) { return k == 1 || enableArc; };
        for (const auto &s : plan.supplies) {
          bool own = s == refOut.relatedPowerPin;
          power[s].first.values(i, j) =
              energy(m, s, kr, a.loads[j], own) -
              hiddenAt(a.relatedPin, s, inputRises(kr), a.slews[i]);
          power[s].second.values(i, j) =
              energy(m, s, kf, a.loads[j], own) -
              hiddenAt(a.relatedPin, s, inputRises(kf), a.slews[i]);
        }
      }
    // timing_sense and timing_type from the measured directions. On arc.sp
    // the input rises then falls: the output following it is positive_unate,
    // against it negative_unate, and both input edges moved it:
    // combinational. On latch_enable.sp both edges are the enable rising,
    // with Q rising on one and falling on the other (non_unate), and Q held
    // while it fell (rising_edge).
    liberty::TimingArc t;
    t.relatedPin = a.relatedPin;
    if (enableArc) {
      t.timingSense = *risesIn1 != *risesIn2 ? "non_unate"
                      : *risesIn1          ? "positive_unate"
                                           : "negative_unate";
      t.timingType = "rising_edge";
    } else {
      t.timingSense = *risesIn1 ? "positive_unate" : "negative_unate";
      t.timingType = "combinational";
      if (*risesIn1 != a.outRisesFirst)
        throw InternalError("CHR", 87,
                            "cell " + shortName + " " + a.relatedPin + "->" +
                                a.outPin + ": the netlist's output " +
                                (*risesIn1 ? "rises" : "falls") + " on a rising " +
                                a.relatedPin + ", its function '" +
                                refOut.function + "' says it " +
                                (a.outRisesFirst ? "rises" : "falls"));
    }
    if (t.timingType != a.timingType)
      throw InternalError("CHR", 88, "cell " + shortName + " " + a.relatedPin +
                                         "->" + a.outPin + ": measured " +
                                         t.timingType + ", the reference has " +
                                         a.timingType);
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
    // Input capacitance: charge the input source gives on each edge, at the
    // middle slew and the smallest load.
    size_t mid = a.slews.size() / 2;
    const auto &m = results.at(a.jobOfRow(mid)).points.at(a.pointOf(mid, 0));
    CapSample &cs = caps[a.relatedPin];
    cs.rise.push_back(-m.at("q_in_1") / vdd * 1e12);
    if (enableArc)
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
          const size_t pt = i * c.constrainedSlews.size() + j;
          const auto &m = res.points.at(pt);
          if (m.at("short") > 0)
            throw InternalError("CHR", 89, "deck " + res.name + ", point " +
                                               std::to_string(pt) + ": " +
                                               spiceNumber(m.at("short")) +
                                               " bisection trials stopped short after "
                                               "their re-runs or lost a measure");
          double value = m.at(key);
          // The search starts at +-3 ns; a result on the bound means no
          // crossing was found, which is a failure, not a value.
          if (std::fabs(std::fabs(value) - 3e-9) < 2 * m.at("resolution"))
            throw InternalError("CHR", 24,
                                "deck " + res.name + ", point " +
                                    std::to_string(pt) + ": " + key +
                                    " search ended on its bound (" +
                                    spiceNumber(value) + " s): no pass/fail boundary");
          tb.values(i, j) = value * 1e9;
        }
      t.tables[rise ? "rise_constraint" : "fall_constraint"] = tb;
    }
    pins[c.pin].timings.push_back(t);
  }

  std::vector<PulseWidthResult> widths = assemblePulseWidths(plan.pulseWidths, results);
  for (const auto &w : widths) {
    pins[w.pin].timings.push_back(w.arc);
    std::string limited;
    for (size_t i = 0; i < w.edgeLimited.size(); ++i)
      if (w.edgeLimited[i])
        limited += (limited.empty() ? "" : ", ") +
                   spiceNumber(w.arc.tables.at("rise_constraint").index1[i]);
    if (!limited.empty())
      cell.comments.push_back(
          "pin " + w.pin + ": min_pulse_width at slew " + limited +
          " ns is the pulse's own ramp (slew / slew threshold span): a pulse "
          "that wide already sets the latch, and none is narrower than its edges");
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

  assembleLeakage(plan.leakage, ref, vdd, results, cell);

  for (const auto &rp : ref.pins)
    cell.pins.push_back(pins[rp.name]);
  applyPinLimits(cell);
  return cell;
}

} // namespace yaps::chr
