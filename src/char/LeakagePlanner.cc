// SPDX-License-Identifier: Apache-2.0
#include "char/LeakagePlanner.hh"

#include "char/CellName.hh"
#include "char/CellNetlist.hh"
#include "char/DeckValues.hh"
#include "char/LatchState.hh"
#include "liberty/BoolExpr.hh"
#include "spice/DeckTemplate.hh"
#include "util/Gates.hh"
#include "util/Message.hh"
#include "util/Text.hh"

#include <algorithm>
#include <cmath>
#include <map>
#include <optional>
#include <set>

namespace yaps::chr {

namespace {

const liberty::Pin *outputPin(const liberty::Cell &cell) {
  for (const auto &p : cell.pins)
    if (p.direction == "output")
      return &p;
  return nullptr;
}

} // namespace

LeakagePlan planLeakage(const CharOptions &options,
                        const liberty::Cell &reference,
                        const CellNetlist &netlist,
                        std::vector<spice::DeckJob> &jobs) {
  const std::string name = shortCellName(reference.name);
  const std::vector<std::string> inputs = inputPins(reference);
  const liberty::Pin *out = outputPin(reference);
  if (!out)
    throw UserError("CHR", 79, "cell " + name + " has no output pin");
  LeakagePlan plan;
  // One state per `when` of the reference: its first satisfying assignment.
  for (const auto &lk : reference.leakagePowers) {
    liberty::BoolExpr w = liberty::BoolExpr::parse(lk.when);
    std::set<std::string> varSet = w.variables();
    std::vector<std::string> vars(varSet.begin(), varSet.end());
    bool found = false;
    for (const auto &s : allStates(vars))
      if (w.evaluate(s)) {
        plan.states.push_back({lk.when, s, 0, 0});
        found = true;
        break;
      }
    if (!found)
      throw UserError("CHR", 15, "cell " + name + ": leakage when '" + lk.when +
                                     "' is never true");
  }
  if (plan.states.empty())
    for (const auto &s : allStates(inputs))
      plan.states.push_back({whenMinterm(reference, s), s, 0, 0});

  // A latch's states are grouped by the value they store (their .nodeset);
  // a combinational cell's all share one deck.
  const std::string latchOut = latchOutputPin(reference);
  std::map<std::string, std::vector<size_t>> groups; // nodesets -> states
  for (size_t k = 0; k < plan.states.size(); ++k) {
    std::string nodesets;
    if (!latchOut.empty()) {
      auto q = plan.states[k].state.find(latchOut);
      if (q == plan.states[k].state.end())
        throw UserError("CHR", 72, "cell " + name + ": leakage when '" +
                                       plan.states[k].when +
                                       "' does not name the stored output " +
                                       latchOut);
      nodesets = latchNodesets(reference, netlist, q->second, options.vdd);
    }
    groups[nodesets].push_back(k);
  }
  for (const auto &[nodesets, members] : groups) {
    DeckValues v = commonDeckValues(options, netlist, name + " leakage");
    std::string sources, alters, currents;
    for (const auto &pin : inputs) {
      sources += "v" + lower(pin) + " " + lower(pin) + " 0 0\n";
      currents += (currents.empty() ? "" : " + ") + std::string("i(v") + lower(pin) + ")";
    }
    for (size_t p = 0; p < members.size(); ++p) {
      LeakageState &st = plan.states[members[p]];
      st.job = jobs.size();
      st.point = p;
      alters += "  if pt = " + std::to_string(p) + "\n";
      for (const auto &pin : inputs) {
        auto it = st.state.find(pin);
        bool high = it != st.state.end() && it->second;
        alters += "    alter v" + lower(pin) + " dc = " +
                  spiceNumber(high ? options.vdd : 0) + "\n";
      }
      alters += "  end\n";
    }
    v["gmin"] = spiceNumber(options.gmin);
    v["input_sources"] = sources;
    v["input_currents"] = currents.empty() ? "0" : currents;
    v["state_alters"] = alters;
    v["points"] = std::to_string(members.size());
    v["out_node"] = lower(out->name);
    v["nodesets"] = nodesets;
    spice::DeckJob job;
    job.name = name + "/leakage";
    if (groups.size() > 1)
      job.name += " " + latchOut + "=" +
                  (plan.states[members.front()].state.at(latchOut) ? "1" : "0");
    job.text = spice::DeckTemplate::load("leakage.sp").fill(v);
    job.points = static_cast<int>(members.size());
    job.expected = {"i_vpwr", "i_kapwr", "i_vpb", "i_vnb", "i_vgnd", "i_in", "vout"};
    jobs.push_back(std::move(job));
  }
  return plan;
}

std::vector<LeakageBreakdown>
assembleLeakage(const LeakagePlan &plan, const liberty::Cell &reference,
                double vdd, const std::vector<spice::DeckResult> &results,
                liberty::Cell &cell) {
  const liberty::Pin *out = outputPin(reference);
  const std::string latchOut = latchOutputPin(reference);
  std::optional<liberty::BoolExpr> f;
  if (latchOut.empty())
    f = liberty::BoolExpr::parse(out->function);
  std::vector<LeakageBreakdown> breakdown;
  double sum = 0;
  for (const auto &st : plan.states) {
    const auto &res = results.at(st.job);
    const auto &m = res.points.at(st.point);
    const std::string where = "deck " + res.name + ", state " + st.when;
    // The output must sit at the state's value: the stored one of a latch,
    // the function's of a combinational cell.
    bool expectHigh;
    if (!latchOut.empty()) {
      expectHigh = st.state.at(latchOut);
    } else {
      PinState full = st.state;
      for (const auto &pin : inputPins(reference))
        full.emplace(pin, false);
      expectHigh = f->evaluate(full);
    }
    const double vout = m.at("vout");
    if (!gatePasses(gate("run.held_output"), std::fabs(vout - (expectHigh ? vdd : 0)) / vdd))
      throw InternalError("CHR", 23, where + ": output at " + spiceNumber(vout) +
                                         " V, not the state's value");
    // Every current leaves through some pin: they sum to zero, to ngspice's
    // own precision (seen: 1.4e-4 of the largest pin current, the same at
    // reltol 1e-9, vntol 1e-12 and abstol 1e-18). A pin left out of the sum
    // would miss by its whole current.
    const double currents[] = {m.at("i_vpwr"), m.at("i_kapwr"), m.at("i_vpb"),
                               m.at("i_vnb"),  m.at("i_vgnd"),  m.at("i_in")};
    double total = 0, largest = 0;
    for (double i : currents) {
      total += i;
      largest = std::max(largest, std::fabs(i));
    }
    if (!gatePasses(gate("run.current_balance"), largest + total, largest))
      throw InternalError("CHR", 73, where + ": the pin currents sum to " +
                                         spiceNumber(total) + " A, not zero");
    LeakageBreakdown b;
    b.when = st.when;
    b.vpwr = -vdd * m.at("i_vpwr") * 1e9;
    b.kapwr = -vdd * m.at("i_kapwr") * 1e9;
    b.vpb = -vdd * m.at("i_vpb") * 1e9;
    b.total = b.vpwr + b.kapwr + b.vpb;
    if (!(b.total > 0))
      throw InternalError("CHR", 74, where + ": leakage power " +
                                         spiceNumber(b.total) +
                                         " nW is not positive (VPWR " +
                                         spiceNumber(b.vpwr) + ", KAPWR " +
                                         spiceNumber(b.kapwr) + ", VPB " +
                                         spiceNumber(b.vpb) + " nW)");
    cell.leakagePowers.push_back({st.when, b.total});
    sum += b.total;
    breakdown.push_back(b);
  }
  cell.cellLeakagePower = sum / static_cast<double>(plan.states.size());
  return breakdown;
}

} // namespace yaps::chr
