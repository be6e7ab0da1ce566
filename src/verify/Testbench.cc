// SPDX-License-Identifier: Apache-2.0
#include "verify/Testbench.hh"

#include "spice/DeckTemplate.hh"
#include "util/Message.hh"
#include "util/Text.hh"

#include <algorithm>
#include <cmath>

namespace yaps::verify {

namespace {

// An edge starts this long after its window opens, so the window holds all
// of it and the static current before it is the previous window's end.
constexpr double kEdgeLeadS = 50e-12;
// The quiet time before the first window over which the starting state's
// static current is averaged.
constexpr double kPreAverageS = 0.3e-9;

std::string num(double v) { return formatNumber(v, 13); }

// The pg_pins that deliver energy: every one at a non-zero voltage.
std::vector<std::string> poweredPins(const BenchFrame &f) {
  std::vector<std::string> out;
  for (const auto &[pin, v] : f.pgVoltage)
    if (v != 0)
      out.push_back(pin);
  return out;
}

struct Timed {
  double a = 0, b = 0, edge = 0;
};

std::vector<Timed> timeline(const Testbench &tb) {
  std::vector<Timed> t;
  double at = tb.startS;
  for (const auto &e : tb.events) {
    t.push_back({at, at + e.windowS, at + kEdgeLeadS});
    at += e.windowS;
  }
  return t;
}

} // namespace

std::string sourceOf(const std::string &pin) { return "v_" + lower(pin); }
std::string nodeOf(const std::string &pin) { return lower(pin); }

double rampOfSlew(const BenchFrame &f, double slewS) {
  return slewS * f.derate / ((f.slewHiPct - f.slewLoPct) / 100.0);
}

double transitionOf(const BenchFrame &f, const WindowResult &w) {
  if (w.slewTime >= 1e3)
    return -1;
  return w.slewTime / f.derate;
}

std::map<std::string, std::string> frameValues(const BenchFrame &f,
                                               const std::string &title) {
  std::string supplies;
  for (const auto &[pin, v] : f.pgVoltage)
    supplies += sourceOf(pin) + " " + nodeOf(pin) + " 0 " + num(v) + "\n";
  std::string ports;
  for (const auto &p : f.ports) {
    bool known = f.pgVoltage.count(p) ||
                 std::find(f.inputs.begin(), f.inputs.end(), p) != f.inputs.end() ||
                 std::find(f.outputs.begin(), f.outputs.end(), p) != f.outputs.end();
    if (!known)
      throw UserError("VER", 23, "cell " + f.cell + ": netlist port " + p +
                                     " is no pin or pg_pin of the Liberty cell");
    ports += (ports.empty() ? "" : " ") + nodeOf(p);
  }
  return {
      {"title", title},
      {"models", spice::modelSection()},
      {"cell_subckt", f.subckt},
      {"temp", num(f.tempC)},
      {"options", f.options},
      {"supplies", supplies},
      {"dut_pins", ports},
      {"cell", f.cell},
      {"delvto", f.delvto},
  };
}

spice::DeckJob sequenceDeck(const BenchFrame &f, const Testbench &tb) {
  if (tb.events.empty())
    throw InternalError("VER", 20, tb.name + ": a testbench without events");
  const std::vector<Timed> t = timeline(tb);
  // A little past the last window, so that measures at its end find data.
  const double tstop = t.back().b + 0.1e-9;

  // Every input's PWL also holds its level at each window's end and at the
  // start of each averaging span: breakpoints that make ngspice put a time
  // point there, so that no mean is taken over a span it stepped across.
  std::vector<double> marks{tb.startS - kPreAverageS, tb.startS};
  for (size_t k = 0; k < tb.events.size(); ++k) {
    marks.push_back(t[k].b - tb.events[k].averageS);
    marks.push_back(t[k].b);
  }
  std::string inputs;
  for (const auto &pin : f.inputs) {
    auto it = tb.initial.find(pin);
    if (it == tb.initial.end())
      throw InternalError("VER", 21, tb.name + ": input " + pin + " has no start level");
    bool level = it->second;
    std::vector<std::pair<double, bool>> corners{{0.0, level}};
    std::vector<std::pair<double, double>> edges; // spans the pin is moving
    for (size_t k = 0; k < tb.events.size(); ++k) {
      const Event &e = tb.events[k];
      if (e.pin != pin)
        continue;
      if (e.rise == level)
        throw InternalError("VER", 22, tb.name + ": event " + std::to_string(k) +
                                           " moves " + pin + " to the level it has");
      corners.emplace_back(t[k].edge, level);
      level = e.rise;
      corners.emplace_back(t[k].edge + e.rampS, level);
      edges.emplace_back(t[k].edge, t[k].edge + e.rampS);
    }
    const std::vector<std::pair<double, bool>> edgeCorners = corners;
    for (double m : marks) {
      bool moving = false;
      for (const auto &[s0, s1] : edges)
        moving = moving || (m >= s0 - 1e-15 && m <= s1 + 1e-15);
      if (moving || m <= 0)
        continue;
      // The level at m: the last corner before it.
      bool at = edgeCorners.front().second;
      for (const auto &[tc, lc] : edgeCorners)
        if (tc <= m)
          at = lc;
      corners.emplace_back(m, at);
    }
    std::sort(corners.begin(), corners.end());
    std::string pwl;
    double last = -1;
    for (const auto &[tc, lc] : corners) {
      if (tc <= last + 1e-16)
        continue;
      pwl += (pwl.empty() ? "" : " ") + num(tc) + " " + num(lc ? f.vdd : 0);
      last = tc;
    }
    inputs += sourceOf(pin) + " " + nodeOf(pin) + " 0 pwl(" + pwl + ")\n";
  }

  const std::vector<std::string> powered = poweredPins(f);
  const double vmid = f.vdd * f.inPct / 100, vomid = f.vdd * f.outPct / 100;
  const double vlo = f.vdd * f.slewLoPct / 100, vhi = f.vdd * f.slewHiPct / 100;
  const std::string out = "v(" + nodeOf(tb.out) + ")";
  std::string meas;
  std::vector<std::string> names;
  auto m = [&](const std::string &name, const std::string &text) {
    meas += "meas tran " + name + " " + text + "\n";
    names.push_back(name);
  };
  // Crossings that may not happen read -1 (a failed measure leaves it).
  auto crossing = [&](const std::string &name, const std::string &signal,
                      double level, const Timed &w) {
    meas += "let " + name + " = -1\n";
    m(name, "when " + signal + "=" + num(level) + " cross=1 from=" + num(w.a) +
                " to=" + num(w.b));
  };
  const double pre0 = tb.startS - kPreAverageS;
  for (const auto &p : powered)
    m("ib_" + lower(p) + "_pre", "avg i(" + sourceOf(p) + ") from=" + num(pre0) +
                                     " to=" + num(tb.startS));
  for (size_t k = 0; k < tb.events.size(); ++k) {
    const Event &e = tb.events[k];
    const Timed &w = t[k];
    const std::string s = std::to_string(k);
    if (!e.pin.empty()) {
      crossing("tin" + s, "v(" + nodeOf(e.pin) + ")", vmid, w);
      m("q_in" + s, "integ i(" + sourceOf(e.pin) + ") from=" + num(w.a) + " to=" +
                        num(w.b));
    }
    auto span = [&](const std::string &name, const std::string &trig, double v0,
                    const std::string &targ, double v1) {
      meas += "let " + name + " = 1e3\n";
      m(name, "trig " + trig + " val=" + num(v0) + " td=" + num(w.a) + " cross=1 targ " + targ +
                  " val=" + num(v1) + " td=" + num(w.a) + " cross=1");
    };
    if (!e.pin.empty())
      span("dly" + s, "v(" + nodeOf(e.pin) + ")", vmid, out, vomid);
    span("slw" + s, out, vlo, out, vhi);
    m("va" + s, "find " + out + " at=" + num(w.a));
    m("vb" + s, "find " + out + " at=" + num(w.b));
    for (const auto &p : powered) {
      m("q_" + lower(p) + s, "integ i(" + sourceOf(p) + ") from=" + num(w.a) +
                                 " to=" + num(w.b));
      m("ib_" + lower(p) + s, "avg i(" + sourceOf(p) + ") from=" +
                                  num(w.b - e.averageS) + " to=" + num(w.b));
    }
  }
  std::string prints;
  for (size_t i = 0; i < names.size(); i += 16) {
    prints += "print";
    for (size_t j = i; j < std::min(names.size(), i + 16); ++j)
      prints += " " + names[j];
    prints += "\n";
  }

  std::map<std::string, std::string> v = frameValues(f, tb.name);
  if (!tb.options.empty())
    v["options"] = tb.options;
  v["inputs"] = inputs;
  v["load"] = "cload " + nodeOf(tb.out) + " 0 " + num(std::max(tb.loadF, 1e-21));
  v["tstep"] = "1e-12";
  v["tstop"] = num(tstop);
  // ngspice's smallest step is 1e-11 of the step limit: with no limit on a
  // 1 ms hold it is 10 fs, too coarse for the edges that follow (timestep
  // too small); 1 us puts it at 0.01 fs and costs a thousand steps a ms.
  v["tmax"] = num(std::min(tstop, 1e-6));
  v["measures"] = meas;
  v["prints"] = prints;
  spice::DeckJob job;
  job.name = tb.name;
  job.text = spice::DeckTemplate::load("ref/sequence.sp").fill(v);
  job.points = 1;
  job.expected = names;
  job.cost = tstop * 1e9 * static_cast<double>(f.subckt.size()) * 1e-3;
  return job;
}

BenchResult readSequence(const BenchFrame &f, const Testbench &tb,
                         const spice::DeckResult &result) {
  const spice::PointMeasures &p = result.points.at(0);
  const std::vector<Timed> t = timeline(tb);
  const std::vector<std::string> powered = poweredPins(f);
  BenchResult r;
  for (size_t k = 0; k < tb.events.size(); ++k) {
    const std::string s = std::to_string(k);
    WindowResult w;
    w.a = t[k].a;
    w.b = t[k].b;
    if (!tb.events[k].pin.empty()) {
      w.tin = p.at("tin" + s);
      w.charge["in"] = p.at("q_in" + s);
      if (w.tin < 0)
        throw InternalError("VER", 24, "deck " + tb.name + ": input " +
                                           tb.events[k].pin + " does not cross " +
                                           "its threshold in window " + s);
    }
    if (!tb.events[k].pin.empty())
      w.delay = p.at("dly" + s);
    w.slewTime = std::fabs(p.at("slw" + s));
    w.va = p.at("va" + s);
    w.vb = p.at("vb" + s);
    for (const auto &pin : powered) {
      w.charge[pin] = p.at("q_" + lower(pin) + s);
      w.iEnd[pin] = p.at("ib_" + lower(pin) + s);
      w.iStart[pin] = k == 0 ? p.at("ib_" + lower(pin) + "_pre")
                             : r.windows[k - 1].iEnd.at(pin);
    }
    r.windows.push_back(w);
  }
  return r;
}

} // namespace yaps::verify
