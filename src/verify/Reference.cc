// SPDX-License-Identifier: Apache-2.0
#include "verify/Reference.hh"

#include "char/CellName.hh"
#include "char/CellNetlist.hh"
#include "char/LayoutExtractor.hh"
#include "char/ModelFile.hh"
#include "liberty/LibertyParser.hh"
#include "liberty/LibertyReader.hh"
#include "spice/DeckTemplate.hh"
#include "util/Message.hh"
#include "util/Process.hh"
#include "util/TempDir.hh"
#include "util/Text.hh"
#include "verify/CellLogic.hh"
#include "verify/Testbench.hh"

#include <algorithm>
#include <filesystem>
#include <cmath>
#include <random>
#include <regex>
#include <set>

namespace yaps::verify {

using liberty::Cell;
using liberty::LibraryHeader;
using liberty::Pin;
using liberty::Table;

namespace {

// Window of an edge: long enough for the slowest output to settle at its
// load. The weakest output of the seven cells (lpflow_inputiso1n_1's X)
// makes a 1.5 ns transition at 0.14 pF, about 11 ns/pF; 40 ns/pF leaves it
// four transitions to settle. ngspice's step grows on the flat part, so a
// long window costs little.
constexpr double kWindowBaseS = 2e-9;
constexpr double kWindowPerRamp = 3;
constexpr double kWindowPerFarad = 40e-9 / 1e-12;
constexpr double kAverageS = 0.3e-9;
// How often a cell's windows are made three times as long when one did not
// settle, before the settle check stops the run.
constexpr int kWindowExtensions = 2;
// A window has settled when the output is near a rail and no supply
// carries more than a static current at its end (gates run.settled_level,
// run.settled_current).

std::string num(double v, int digits = 6) { return formatNumber(v, digits); }

// Units of a header, SI per Liberty unit; liberty/LibertyUnits.hh reads the
// unit fields and refuses any the Liberty reference does not allow.
struct Units {
  double time = 1e-9, cap = 1e-12, leak = 1e-9, volt = 1;
  explicit Units(const LibraryHeader &h) {
    const liberty::LibertyUnits u = liberty::headerUnits(h);
    time = u.time * 1e-9;
    cap = u.capacitance * 1e-12;
    leak = u.leakagePower * 1e-9;
    volt = u.voltage;
  }
  // Internal power tables hold energy in capacitance unit x voltage unit^2.
  double energy() const { return cap * volt * volt; }
};

// Linear interpolation (and extrapolation) of a table, Liberty-style.
double interp1(const std::vector<double> &x, const std::vector<double> &y, double at) {
  if (x.size() == 1)
    return y[0];
  size_t i = 0;
  while (i + 2 < x.size() && at > x[i + 1])
    ++i;
  const double t = (at - x[i]) / (x[i + 1] - x[i]);
  return y[i] + t * (y[i + 1] - y[i]);
}

double lookup(const Table &t, double a, double b) {
  if (t.index2.empty()) {
    std::vector<double> y(t.values.cols());
    for (int j = 0; j < t.values.cols(); ++j)
      y[j] = t.values(0, j);
    return interp1(t.index1, y, a);
  }
  std::vector<double> col(t.index1.size());
  for (size_t i = 0; i < t.index1.size(); ++i) {
    std::vector<double> row(t.index2.size());
    for (size_t j = 0; j < t.index2.size(); ++j)
      row[j] = t.values(i, j);
    col[i] = interp1(t.index2, row, b);
  }
  return interp1(t.index1, col, a);
}

uint32_t fnv1a(const std::string &s) {
  uint32_t h = 2166136261u;
  for (unsigned char c : s) {
    h ^= c;
    h *= 16777619u;
  }
  return h;
}

double median(std::vector<double> v) {
  if (v.empty())
    return 0;
  std::sort(v.begin(), v.end());
  const size_t n = v.size();
  return n % 2 ? v[n / 2] : 0.5 * (v[n / 2 - 1] + v[n / 2]);
}

// Which index of a table template is the input slew and which the load.
struct Axes {
  bool slewFirst = true; // index_1 is the input transition
  bool hasLoad = false;
};
Axes axesOf(const LibraryHeader &h, const Table &t) {
  Axes a;
  a.hasLoad = !t.index2.empty();
  if (const liberty::TableTemplate *tt = h.findTemplate(t.templateName))
    if (!tt->variables.empty() &&
        tt->variables[0].find("capacitance") != std::string::npos)
      a.slewFirst = false;
  return a;
}

// A measured edge of a testbench: its window, the pin, its direction and
// the cell's state just before it.
struct MeasuredEdge {
  size_t window = 0;
  std::string pin;
  bool rise = true;
  CellState before;
  bool measured = true; // counted for power and timing
  // The output's level the cell's logic gives after the edge.
  bool expectOut = false;
};

// Builds a sequence testbench and tracks the cell's logical state.
class Sequence {
public:
  Sequence(const CellLogic &logic, std::string name, std::string out, double loadF)
      : logic_(logic) {
    tb_.name = std::move(name);
    tb_.out = std::move(out);
    tb_.loadF = loadF;
  }
  void start(const CellState &s) {
    cur_ = s;
    cur_.stored = logic_.hasLatch() ? logic_.latchNext(s) : false;
    tb_.initial = s.inputs;
  }
  void edge(const std::string &pin, bool rise, double ramp, double window,
            bool measured) {
    MeasuredEdge m;
    m.window = tb_.events.size();
    m.pin = pin;
    m.rise = rise;
    m.before = cur_;
    m.measured = measured;
    tb_.events.push_back({pin, rise, ramp, window, kAverageS});
    cur_.inputs[pin] = rise;
    if (logic_.hasLatch())
      cur_.stored = logic_.latchNext(cur_);
    m.expectOut = logic_.output(tb_.out, cur_);
    edges_.push_back(m);
  }
  void wait(double window, double average) {
    tb_.events.push_back({"", true, 0, window, average});
  }
  // Moves `pin` to `level` if it is not there (an unmeasured edge).
  void set(const std::string &pin, bool level, double ramp, double window) {
    if (cur_.inputs.at(pin) != level)
      edge(pin, level, ramp, window, false);
  }
  const CellState &state() const { return cur_; }
  Testbench &bench() { return tb_; }
  const std::vector<MeasuredEdge> &edges() const { return edges_; }

private:
  const CellLogic &logic_;
  Testbench tb_;
  CellState cur_;
  std::vector<MeasuredEdge> edges_;
};

// A planned sequence bench and what it serves.
struct SeqPlan {
  enum Kind { Arc, Hidden, Leakage, MaxCap } kind = Arc;
  Testbench tb;
  std::vector<MeasuredEdge> edges;
  // Arc: the timing group (output pin, index into its timings) and entry.
  std::string outPin;
  size_t timing = 0;
  size_t i = 0, j = 0;
  double slewLib = 0, loadLib = 0; // in Liberty units
  bool capPoint = false;           // the capacitance point of its arc
  // Hidden: the input pin and its group; Leakage: the group index.
  std::string pin;
  size_t group = 0;
  size_t job = 0;
};

struct BisectPlan {
  enum Kind { Setup, Hold, PulseWidth } kind = Setup;
  std::string pin;      // the constrained pin (or the pulsed one)
  size_t timing = 0;
  std::string table;    // rise_constraint / fall_constraint
  size_t i = 0, j = 0;
  double relSlew = 0, conSlew = 0; // Liberty units
  bool lowMayPass = false;          // min_pulse_width: the ramp itself may pass
  std::vector<spice::DeckJob> decks; // one, or two (both data values) for a pulse width
  std::vector<size_t> jobs;          // their indices in the run's job list
};

struct TruthPlan {
  std::vector<CellState> states;
  std::string out;
  spice::DeckJob deck;
  size_t job = 0;
};

} // namespace

void judgeEntry(VerifiedEntry &e) {
  const EntryBound &b = boundOf(e.kind);
  e.error = boundError(b, e.model, e.reference);
  e.pass = withinBound(b, e.model, e.reference);
}

bool VerifyResult::pass() const {
  for (const auto &e : entries)
    if (!e.pass)
      return false;
  return true;
}

std::vector<const VerifiedEntry *> VerifyResult::find(const std::string &type,
                                                      const std::string &where) const {
  std::vector<const VerifiedEntry *> out;
  for (const auto &e : entries)
    if (e.type == type && e.where.find(where) != std::string::npos)
      out.push_back(&e);
  return out;
}

std::vector<std::pair<size_t, size_t>> sampleEntries(size_t rows, size_t cols,
                                                     int random, unsigned seed,
                                                     const std::string &key) {
  std::vector<std::pair<size_t, size_t>> out;
  auto add = [&](size_t i, size_t j) {
    if (std::find(out.begin(), out.end(), std::make_pair(i, j)) == out.end())
      out.emplace_back(i, j);
  };
  if (rows == 0 || cols == 0)
    return out;
  add(0, 0);
  add(0, cols - 1);
  add(rows - 1, 0);
  add(rows - 1, cols - 1);
  add(rows / 2, cols / 2);
  std::mt19937 rng(seed ^ fnv1a(key));
  const size_t room = rows * cols;
  for (int k = 0, tries = 0; k < random && out.size() < room && tries < 1000; ++tries) {
    size_t i = rng() % rows, j = rng() % cols;
    if (std::find(out.begin(), out.end(), std::make_pair(i, j)) != out.end())
      continue;
    out.emplace_back(i, j);
    ++k;
  }
  return out;
}

VerifyModel readVerifyModel(const std::string &path) {
  return chr::readModelFile(path, false);
}

namespace {

class CellVerifier {
public:
  CellVerifier(const VerifyModel &model, const Cell &cell, const VerifyOptions &o,
               const chr::CellNetlist &netlist, const std::string &delvto,
               const std::string &spiceOptions, bool noisePass, double windowScale = 1)
      : noisePass_(noisePass), windowScale_(windowScale), model_(model), h_(model.header), cell_(cell), o_(o), units_(model.header),
        logic_(cell), net_(netlist), short_(chr::shortCellName(cell.name)) {
    frame_.cell = netlist.name();
    frame_.subckt = netlist.subcktText();
    frame_.ports = netlist.ports();
    frame_.delvto = delvto;
    frame_.tempC = model.condition.tempC;
    for (const auto &[name, v] : h_.voltageMap)
      for (const auto &pg : cell.pgPins)
        if (pg.voltageName == name || pg.name == name)
          frame_.pgVoltage[pg.name] = v * units_.volt;
    for (const auto &pg : cell.pgPins)
      if (!frame_.pgVoltage.count(pg.name))
        throw UserError("VER", 45, "cell " + cell.name + " pg_pin " + pg.name +
                                       ": no voltage_map entry for it");
    frame_.inputs = logic_.inputs();
    frame_.outputs = logic_.outputs();
    frame_.vdd = 0;
    for (const auto &[pin, v] : frame_.pgVoltage)
      frame_.vdd = std::max(frame_.vdd, v);
    frame_.inPct = h_.inputThresholdPctRise;
    frame_.outPct = h_.outputThresholdPctRise;
    frame_.slewLoPct = h_.slewLowerThresholdPctRise;
    frame_.slewHiPct = h_.slewUpperThresholdPctRise;
    frame_.derate = h_.slewDerateFromLibrary;
    if (h_.inputThresholdPctFall != frame_.inPct ||
        h_.outputThresholdPctFall != frame_.outPct ||
        h_.slewLowerThresholdPctFall != frame_.slewLoPct ||
        h_.slewUpperThresholdPctFall != frame_.slewHiPct)
      throw UserError("VER", 46, model.path + ": rise and fall thresholds differ; the "
                                              "reference measures one set");
    frame_.options = spiceOptions;
    bookNwell();
  }

  void plan(std::vector<spice::DeckJob> &jobs, std::map<std::string, size_t> &byText) {
    auto add = [&](spice::DeckJob job) {
      auto it = byText.find(job.text);
      if (it != byText.end())
        return it->second;
      jobs.push_back(std::move(job));
      byText.emplace(jobs.back().text, jobs.size() - 1);
      return jobs.size() - 1;
    };
    planArcs();
    planHidden();
    planLeakage();
    planMaxCap();
    planConstraints();
    for (auto &s : seqs_)
      s.job = add(sequenceDeck(frame_, s.tb));
    for (auto &b : bisects_)
      for (auto &d : b.decks)
        b.jobs.push_back(add(std::move(d)));
    planTruth();
    for (auto &t : truths_)
      t.job = add(std::move(t.deck));
  }

  // Reads the sequence benches' measures from the run's results, once.
  void read(const std::vector<spice::DeckResult> &results) {
    seq_.clear();
    for (const auto &s : seqs_)
      seq_.push_back(readSequence(frame_, s.tb, results.at(s.job)));
  }

  // After read(): every entry against the model.
  void evaluate(const std::vector<spice::DeckResult> &results,
                std::vector<VerifiedEntry> &out) {
    out_ = &out;
    const std::vector<BenchResult> &seq = seq_;
    for (size_t k = 0; k < seqs_.size(); ++k)
      checkSettled(seqs_[k].tb, seq[k]);
    evaluateArcs(seq);
    evaluatePower(seq);
    evaluateLeakage(seq);
    evaluateMaxCap(seq);
    evaluateBisects(results);
    evaluateTruth(results);
    evaluateLatch(seq);
  }

private:
  bool noisePass_;
  double windowScale_; // every edge window times this (after one did not settle)
  const VerifyModel &model_;
  const LibraryHeader &h_;
  const Cell &cell_;
  const VerifyOptions &o_;
  Units units_;
  CellLogic logic_;
  const chr::CellNetlist &net_;
  std::string short_;
  BenchFrame frame_;
  // Supplies that carry internal_power, and where the nwell's charge goes.
  std::vector<std::string> supplies_;
  std::map<std::string, std::string> nwellTo_; // nwell pg_pin -> supply
  std::vector<SeqPlan> seqs_;
  std::vector<BenchResult> seq_; // their measures (read())
  std::vector<BisectPlan> bisects_;
  std::vector<TruthPlan> truths_;
  std::vector<VerifiedEntry> *out_ = nullptr;

  // --- frame ---------------------------------------------------------------

  // The nwell is tied to a supply in the chip: its charge is booked to the
  // power pin whose related_bias_pin it is, or, where that pin feeds no
  // device of the netlist, to the one supply that does (docs/energy.md).
  void bookNwell() {
    for (const auto &pg : cell_.pgPins)
      if ((pg.pgType == "primary_power" || pg.pgType == "backup_power") &&
          net_.feedsDevice(pg.name))
        supplies_.push_back(pg.name);
    for (const auto &pg : cell_.pgPins) {
      if (pg.pgType != "nwell")
        continue;
      std::string to;
      for (const auto &p : cell_.pgPins)
        if (p.relatedBiasPin == pg.name && net_.feedsDevice(p.name))
          to = p.name;
      if (to.empty() && supplies_.size() == 1)
        to = supplies_[0];
      if (to.empty())
        throw UserError("VER", 47, "cell " + cell_.name + ": nwell " + pg.name +
                                       " is tied to no supply that feeds a device");
      nwellTo_[pg.name] = to;
    }
  }

  double loadF(double lib) const { return lib * units_.cap; }
  double slewS(double lib) const { return lib * units_.time; }
  double window(double ramp, double load) const {
    return windowScale_ * (kWindowBaseS + kWindowPerRamp * ramp + kWindowPerFarad * load);
  }

  std::string benchName(const std::string &what) const { return short_ + "/ref " + what; }

public:
  // The first window of this cell's benches that has not settled ("deck,
  // window k: why"), or empty.
  std::string firstUnsettled() const {
    for (size_t k = 0; k < seqs_.size(); ++k)
      try {
        checkSettled(seqs_[k].tb, seq_[k]);
      } catch (const InternalError &e) {
        return e.what();
      }
    return "";
  }

private:
  void checkSettled(const Testbench &tb, const BenchResult &r) const {
    for (size_t k = 0; k < r.windows.size(); ++k) {
      const WindowResult &w = r.windows[k];
      const double lvl = std::min(std::fabs(w.vb), std::fabs(w.vb - frame_.vdd));
      if (!gatePasses(gate("run.settled_level"), lvl / frame_.vdd))
        throw InternalError("VER", 48, "deck " + tb.name + ", window " + std::to_string(k) +
                                           ": the output ends at " + num(w.vb) +
                                           " V, not settled at a rail");
      for (const auto &[pin, i] : w.iEnd)
        if (!gatePasses(gate("run.settled_current"), std::fabs(i)))
          throw InternalError("VER", 49, "deck " + tb.name + ", window " +
                                             std::to_string(k) + ": " + pin + " carries " +
                                             num(i) + " A at the window's end");
    }
  }

  void entry(const std::string &type, const std::string &where, EntryKind kind,
             double model, double reference) {
    VerifiedEntry e;
    e.cell = short_;
    e.type = type;
    e.where = where;
    e.kind = kind;
    e.model = model;
    e.reference = reference;
    judgeEntry(e);
    out_->push_back(e);
  }

  // The latch's write: enable active, data at `stored`; then every other
  // input moves to its level in `target` (the enable last but one, data
  // last), and the state is held for holdS. Without a latch the sequence
  // starts in the target state.
  Sequence prepared(const std::string &name, const std::string &out, double load,
                    const CellState &target, double ramp) {
    Sequence seq(logic_, name, out, load);
    if (!logic_.hasLatch()) {
      seq.start(target);
      return seq;
    }
    CellState write = target;
    const std::string &e = logic_.enablePin(), &d = logic_.dataPin();
    bool active = false;
    for (bool v : {false, true}) {
      CellState t = target;
      t.inputs[e] = v;
      if (logic_.enabled(t.inputs))
        active = v;
    }
    write.inputs[e] = active;
    write.inputs[d] = target.stored;
    // data_in may be inverted: pick the level whose data is the stored value.
    for (bool v : {false, true}) {
      CellState t = write;
      t.inputs[d] = v;
      t.stored = target.stored;
      if (logic_.latchNext(t) == target.stored)
        write.inputs[d] = v;
    }
    write.stored = target.stored;
    seq.start(write);
    const double w = window(ramp, load);
    seq.set(e, target.inputs.at(e), ramp, w);
    seq.set(d, target.inputs.at(d), ramp, w);
    if (seq.state().stored != target.stored)
      throw InternalError("VER", 50, name + ": the write did not store the state's value");
    if (!seq.edges().empty() || !logic_.enabled(target.inputs))
      seq.wait(o_.holdS, kAverageS);
    return seq;
  }

  // --- arcs ----------------------------------------------------------------

  static bool isEdgeType(const std::string &t) {
    return t == "rising_edge" || t == "falling_edge";
  }
  static bool isArcType(const std::string &t) {
    return t.empty() || t == "combinational" || isEdgeType(t);
  }

  const Table &gridOf(const liberty::TimingArc &t) const {
    for (const char *n : {"cell_rise", "cell_fall", "rise_transition", "fall_transition"})
      if (t.tables.count(n))
        return t.tables.at(n);
    throw UserError("VER", 51, "cell " + cell_.name + ": an arc from " + t.relatedPin +
                                   " without delay tables");
  }

  std::pair<double, double> slewLoad(const Table &t, size_t i, size_t j) const {
    Axes a = axesOf(h_, t);
    if (!a.hasLoad)
      return {t.index1.at(i), 0};
    return a.slewFirst ? std::make_pair(t.index1.at(i), t.index2.at(j))
                       : std::make_pair(t.index2.at(j), t.index1.at(i));
  }

  // One arc testbench at an input slew and a load (Liberty units).
  SeqPlan arcBench(const Pin &out, size_t ti, double slewLib, double loadLib) {
    const liberty::TimingArc &t = out.timings[ti];
    const std::string &p = t.relatedPin;
    const double ramp = rampOfSlew(frame_, slewS(slewLib));
    const double load = loadF(loadLib);
    const double w = window(ramp, load);
    SeqPlan sp;
    sp.kind = SeqPlan::Arc;
    sp.outPin = out.name;
    sp.timing = ti;
    sp.slewLib = slewLib;
    sp.loadLib = loadLib;
    // Named by the point alone, so that the same point asked twice (a
    // corner and the max_capacitance check) is one deck.
    const std::string name = benchName(p + "->" + out.name + " slew " + num(slewLib) +
                                       " load " + num(loadLib));
    if (isEdgeType(t.timingType)) {
      if (!logic_.hasLatch() || logic_.enablePin() != p)
        throw UserError("VER", 52, "cell " + cell_.name + ": " + t.timingType +
                                       " arc from " + p + ", which is no latch enable");
      // Open the latch on a data value it does not hold, both ways: Q moves
      // on the opening edges, and must not on the closing ones.
      CellState s = logic_.statesOf("", p).front();
      const std::string &d = logic_.dataPin();
      bool activeRise = [&] {
        CellState x = s;
        x.inputs[p] = true;
        return logic_.enabled(x.inputs);
      }();
      CellState target = s;
      target.inputs[p] = !activeRise;
      target.stored = false;
      target.inputs[d] = false;
      Sequence seq = prepared(name, out.name, load, target, ramp);
      for (int both = 0; both < 2; ++both) {
        seq.set(d, !seq.state().inputs.at(d), ramp, w);
        seq.edge(p, activeRise, ramp, w, true);
        seq.edge(p, !activeRise, ramp, w, false);
      }
      sp.tb = seq.bench();
      sp.edges = seq.edges();
    } else {
      CellState s = logic_.sensitising(p, out.name);
      Sequence seq = prepared(name, out.name, load, s, ramp);
      seq.edge(p, true, ramp, w, true);
      seq.edge(p, false, ramp, w, true);
      sp.tb = seq.bench();
      sp.edges = seq.edges();
    }
    return sp;
  }

  // Calls f(output pin, timing index, timing) for every delay arc.
  template <class F> void forEachArc(F f) const {
    for (const auto &out : cell_.pins) {
      if (out.direction != "output")
        continue;
      for (size_t ti = 0; ti < out.timings.size(); ++ti)
        if (isArcType(out.timings[ti].timingType))
          f(out, ti, out.timings[ti]);
    }
  }

  void planArcs() {
    forEachArc([&](const Pin &out, size_t ti, const liberty::TimingArc &t) {
      const Table &g = gridOf(t);
      const size_t rows = g.index1.size(), cols = std::max<size_t>(1, g.index2.size());
      auto pts = sampleEntries(rows, cols, o_.entries, o_.seed,
                               short_ + "/" + t.relatedPin + "->" + out.name);
      // The capacitance point: the middle slew, the smallest load.
      Axes ax = axesOf(h_, g);
      std::pair<size_t, size_t> cap = ax.slewFirst ? std::make_pair(rows / 2, size_t{0})
                                                   : std::make_pair(size_t{0}, cols / 2);
      if (std::find(pts.begin(), pts.end(), cap) == pts.end())
        pts.push_back(cap);
      for (const auto &[i, j] : pts) {
        auto [slew, load] = slewLoad(g, i, j);
        SeqPlan sp = arcBench(out, ti, slew, load);
        sp.i = i;
        sp.j = j;
        sp.capPoint = std::make_pair(i, j) == cap;
        seqs_.push_back(std::move(sp));
      }
    });
  }

  // Energy each supply delivers over a window, less the static current of
  // the states at its ends and, for the output's supply when it switched,
  // half the load's C·V² (docs/energy.md: the kit's convention). J.
  std::map<std::string, double> energies(const WindowResult &w, const std::string &out,
                                         double loadF, bool switched) const {
    std::map<std::string, double> e;
    auto raw = [&](const std::string &pin) {
      const double v = frame_.pgVoltage.at(pin);
      const double q = w.charge.at(pin) -
                       0.5 * (w.iStart.at(pin) + w.iEnd.at(pin)) * (w.b - w.a);
      return -v * q;
    };
    for (const auto &s : supplies_)
      e[s] = raw(s);
    for (const auto &[nw, to] : nwellTo_)
      e[to] += raw(nw);
    if (switched) {
      const Pin *op = cell_.findPin(out);
      const std::string &rp = op ? op->relatedPowerPin : "";
      if (e.count(rp)) {
        const double v = frame_.pgVoltage.at(rp);
        e[rp] -= 0.5 * loadF * v * v;
      }
    }
    return e;
  }

  bool switched(const WindowResult &w) const {
    return std::fabs(w.vb - w.va) > 0.5 * frame_.vdd;
  }

  // The model's energy for an edge of `pin` in state `before` (Liberty
  // units): every group of the pin whose when holds, and when the output
  // switched, every output group related to the pin. Empty when the model
  // has no group for the supply.
  std::optional<double> modelEnergy(const MeasuredEdge &m, const std::string &supply,
                                    const std::string &outPin, bool outRise, bool sw,
                                    double slewLib, double loadLib,
                                    std::string *groups) const {
    std::optional<double> sum;
    const Pin *p = cell_.findPin(m.pin);
    for (const auto &ip : p->internalPowers) {
      if (ip.relatedPgPin != supply || !logic_.satisfies(ip.when, m.before))
        continue;
      const Table &t = m.rise ? ip.risePower : ip.fallPower;
      if (t.empty())
        continue;
      sum = sum.value_or(0) + lookup(t, slewLib, 0);
      if (groups)
        *groups += std::string(*groups == "" ? "" : " + ") + m.pin + " when " +
                   (ip.when.empty() ? "(none)" : ip.when);
    }
    if (sw) {
      const Pin *op = cell_.findPin(outPin);
      for (const auto &ip : op->internalPowers) {
        if (ip.relatedPin != m.pin || ip.relatedPgPin != supply ||
            !logic_.satisfies(ip.when, m.before))
          continue;
        const Table &t = outRise ? ip.risePower : ip.fallPower;
        if (t.empty())
          continue;
        Axes a = axesOf(h_, t);
        sum = sum.value_or(0) + (a.slewFirst ? lookup(t, slewLib, loadLib)
                                             : lookup(t, loadLib, slewLib));
        if (groups)
          *groups += std::string(*groups == "" ? "" : " + ") + outPin + "/" + m.pin;
      }
    }
    return sum;
  }

  // Every supply: the model's energy against the reference's. A supply the
  // model has no group for must deliver no more than the power floor.
  void comparePower(const std::string &type, const std::string &where,
                    const MeasuredEdge &m, const WindowResult &w, const std::string &out,
                    bool outRise, bool sw, double slewLib, double loadLib) {
    std::map<std::string, double> e = energies(w, out, loadF(loadLib), sw);
    std::set<std::string> pgs(supplies_.begin(), supplies_.end());
    for (const auto &pg : cell_.pgPins)
      if (pg.pgType == "primary_power" || pg.pgType == "backup_power")
        pgs.insert(pg.name);
    for (const auto &s : pgs) {
      std::string groups;
      std::optional<double> mv =
          modelEnergy(m, s, out, outRise, sw, slewLib, loadLib, &groups);
      const double ref = e.count(s) ? e.at(s) / units_.energy() : 0.0;
      if (!mv && !e.count(s))
        continue; // neither feeds nor is booked: nothing to compare
      entry(type, where + " " + s + (groups.empty() ? " (no group)" : " = " + groups),
            EntryKind::Power, mv.value_or(0), ref);
    }
  }

  static int senseCode(const std::string &s) {
    return s == "positive_unate" ? 1 : s == "negative_unate" ? -1 : 0;
  }
  static int typeCode(const std::string &t) {
    return t == "rising_edge" ? 1 : t == "falling_edge" ? -1 : 0;
  }

  void evaluateArcs(const std::vector<BenchResult> &seq) {
    // Per arc: the directions seen, for timing_sense and timing_type.
    struct Seen {
      bool same = false, opposite = false, onRise = false, onFall = false;
      std::vector<double> capRise, capFall;
    };
    std::map<std::pair<std::string, size_t>, Seen> seen;
    for (size_t k = 0; k < seqs_.size(); ++k) {
      const SeqPlan &sp = seqs_[k];
      if (sp.kind != SeqPlan::Arc)
        continue;
      const Pin &out = *cell_.findPin(sp.outPin);
      const liberty::TimingArc &t = out.timings[sp.timing];
      Seen &sn = seen[{sp.outPin, sp.timing}];
      const std::string arc = t.relatedPin + "->" + sp.outPin;
      const std::string at = "[" + std::to_string(sp.i) + "," + std::to_string(sp.j) +
                             "] slew " + num(sp.slewLib) + " load " + num(sp.loadLib);
      std::map<std::string, double> worst; // per table: the worst (largest) value
      for (const auto &m : sp.edges) {
        if (m.pin != t.relatedPin)
          continue;
        const WindowResult &w = seq[k].windows[m.window];
        const bool sw = switched(w);
        if (sp.capPoint) {
          const double c = w.charge.at("in") / frame_.vdd / units_.cap;
          (m.rise ? sn.capRise : sn.capFall).push_back(m.rise ? -c : c);
        }
        if (sw) {
          const bool outRise = w.vb > w.va;
          (outRise == m.rise ? sn.same : sn.opposite) = true;
          (m.rise ? sn.onRise : sn.onFall) = true;
        }
        if (!m.measured)
          continue;
        if (!sw)
          throw InternalError("VER", 53, "deck " + seqs_[k].tb.name + ", window " +
                                             std::to_string(m.window) + ": " + sp.outPin +
                                             " does not switch on " + t.relatedPin +
                                             "'s edge in " + m.before.label());
        const bool outRise = w.vb > w.va;
        if (w.delay >= 1e3 || transitionOf(frame_, w) < 0)
          throw InternalError("VER", 54, "deck " + seqs_[k].tb.name + ", window " +
                                             std::to_string(m.window) +
                                             ": an output crossing is missing");
        const double delay = w.delay / units_.time;
        const double tr = transitionOf(frame_, w) / units_.time;
        const std::string dk = outRise ? "cell_rise" : "cell_fall";
        const std::string tk = outRise ? "rise_transition" : "fall_transition";
        worst[dk] = worst.count(dk) ? std::max(worst[dk], delay) : delay;
        worst[tk] = worst.count(tk) ? std::max(worst[tk], tr) : tr;
        comparePower(outRise ? "rise_power" : "fall_power", arc + " " + at, m, w,
                     sp.outPin, outRise, true, sp.slewLib, sp.loadLib);
      }
      for (const auto &[table, ref] : worst) {
        auto it = t.tables.find(table);
        if (it == t.tables.end()) {
          entry(table, arc + " " + at + " (no table)", EntryKind::Timing, 0, ref);
          continue;
        }
        entry(table, arc + " " + at, EntryKind::Timing, it->second.values(sp.i, sp.j), ref);
      }
    }
    for (const auto &[key, sn] : seen) {
      const Pin &out = *cell_.findPin(key.first);
      const liberty::TimingArc &t = out.timings[key.second];
      const std::string arc = t.relatedPin + "->" + key.first;
      if (!sn.onRise && !sn.onFall)
        throw InternalError("VER", 55, "cell " + short_ + " " + arc +
                                           ": the output never switched");
      const int sense = sn.same && !sn.opposite ? 1 : sn.opposite && !sn.same ? -1 : 0;
      const int type = sn.onRise && !sn.onFall ? 1 : sn.onFall && !sn.onRise ? -1 : 0;
      entry("timing_sense", arc + " " + t.timingSense, EntryKind::Sense,
            senseCode(t.timingSense), sense);
      entry("timing_type", arc + " " + t.timingType, EntryKind::Sense,
            typeCode(t.timingType), type);
      if (!sn.capRise.empty() && !sn.capFall.empty()) {
        const double r = median(sn.capRise), f = median(sn.capFall);
        capSeen_[t.relatedPin].first.push_back(r);
        capSeen_[t.relatedPin].second.push_back(f);
      }
    }
    for (const auto &[pin, rf] : capSeen_) {
      const Pin *p = cell_.findPin(pin);
      const double r = median(rf.first), f = median(rf.second);
      auto cmp = [&](const char *name, const std::optional<double> &m, double ref) {
        if (!m) {
          entry(name, pin + " (not written)", EntryKind::Capacitance, 0, ref);
          return;
        }
        entry(name, pin, EntryKind::Capacitance, *m, ref);
      };
      cmp("capacitance", p->capacitance, 0.5 * (r + f));
      cmp("rise_capacitance", p->riseCapacitance, r);
      cmp("fall_capacitance", p->fallCapacitance, f);
    }
  }
  std::map<std::string, std::pair<std::vector<double>, std::vector<double>>> capSeen_;

  // --- hidden power ----------------------------------------------------------

  // Per input pin with groups: the sampled slews; per held group, one bench
  // per state and slew.
  void planHidden() {
    for (const auto &p : cell_.pins) {
      if (p.direction != "input" || p.internalPowers.empty())
        continue;
      const Table *grid = nullptr;
      for (const auto &ip : p.internalPowers)
        if (!ip.risePower.empty())
          grid = &ip.risePower;
      if (!grid)
        continue;
      auto pts = sampleEntries(1, grid->index1.size(), o_.entries, o_.seed,
                               short_ + "/hidden " + p.name);
      for (size_t g = 0; g < p.internalPowers.size(); ++g) {
        const auto &ip = p.internalPowers[g];
        std::vector<CellState> states = logic_.statesOf(ip.when, p.name);
        bool held = !states.empty();
        for (const auto &s : states)
          held = held && logic_.holds(p.name, s);
        if (!held)
          continue;
        for (const auto &[zero, j] : pts) {
          (void)zero;
          const double slew = grid->index1.at(j);
          const double ramp = rampOfSlew(frame_, slewS(slew));
          const std::string out = logic_.outputs().front();
          const double w = window(ramp, 0);
          for (size_t si = 0; si < states.size(); ++si) {
            Sequence seq = prepared(benchName("hidden " + p.name + " when " + ip.when +
                                              " state " + std::to_string(si) + " slew " +
                                              num(slew)),
                                    out, 0, states[si], ramp);
            seq.edge(p.name, true, ramp, w, true);
            seq.edge(p.name, false, ramp, w, true);
            SeqPlan sp;
            sp.kind = SeqPlan::Hidden;
            sp.tb = seq.bench();
            sp.edges = seq.edges();
            sp.pin = p.name;
            sp.group = g;
            sp.i = j;
            sp.slewLib = slew;
            sp.outPin = out;
            seqs_.push_back(std::move(sp));
          }
        }
      }
    }
  }

  void evaluatePower(const std::vector<BenchResult> &seq) {
    // (pin, group, slew index, supply, rise) -> reference energies of the
    // group's states, for the groups that hold and the mean the switching
    // groups carry.
    std::map<std::tuple<std::string, size_t, size_t, std::string, bool>, std::vector<double>>
        held;
    for (size_t k = 0; k < seqs_.size(); ++k) {
      const SeqPlan &sp = seqs_[k];
      if (sp.kind != SeqPlan::Hidden)
        continue;
      const Pin *p = cell_.findPin(sp.pin);
      const auto &ip = p->internalPowers[sp.group];
      for (const auto &m : sp.edges) {
        if (!m.measured)
          continue;
        const WindowResult &w = seq[k].windows[m.window];
        if (switched(w))
          throw InternalError("VER", 56, "deck " + sp.tb.name + ": the output moved in a "
                                                                "state that holds it");
        const std::string type = std::string("hidden ") + (m.rise ? "rise_power" : "fall_power");
        comparePower(type, sp.pin + " when " + (ip.when.empty() ? "(none)" : ip.when) + " [" +
                               std::to_string(sp.i) + "] slew " + num(sp.slewLib) + " " +
                               m.before.label(),
                     m, w, sp.outPin, false, false, sp.slewLib, 0);
        std::map<std::string, double> e = energies(w, sp.outPin, 0, false);
        for (const auto &[s, v] : e)
          held[{sp.pin, sp.group, sp.i, s, m.rise}].push_back(v / units_.energy());
      }
    }
    // Switching groups: the mean of the pin's held groups (docs/energy.md),
    // each held group's value the mean of its states.
    std::map<std::tuple<std::string, size_t, std::string, bool>, std::vector<double>> means;
    for (const auto &[key, v] : held) {
      double sum = 0;
      for (double x : v)
        sum += x;
      means[{std::get<0>(key), std::get<2>(key), std::get<3>(key), std::get<4>(key)}]
          .push_back(sum / v.size());
    }
    for (const auto &p : cell_.pins) {
      if (p.direction != "input")
        continue;
      for (const auto &ip : p.internalPowers) {
        std::vector<CellState> states = logic_.statesOf(ip.when, p.name);
        bool switching = !states.empty();
        for (const auto &s : states)
          switching = switching && !logic_.holds(p.name, s);
        if (!switching)
          continue;
        for (const auto &[key, v] : means) {
          const auto &[pin, j, supply, rise] = key;
          if (pin != p.name || supply != ip.relatedPgPin)
            continue;
          double ref = 0;
          for (double x : v)
            ref += x;
          ref /= v.size();
          const Table &t = rise ? ip.risePower : ip.fallPower;
          const double slew = t.index1.at(j);
          entry(std::string("hidden ") + (rise ? "rise_power" : "fall_power") + " (switching)",
                p.name + " when " + ip.when + " [" + std::to_string(j) + "] slew " + num(slew) +
                    " " + supply + " = mean of the held groups",
                EntryKind::Power, lookup(t, slew, 0), ref);
        }
      }
    }
  }

  // --- leakage ---------------------------------------------------------------

  void planLeakage() {
    for (size_t g = 0; g < cell_.leakagePowers.size(); ++g) {
      const auto &lp = cell_.leakagePowers[g];
      std::vector<CellState> states = logic_.statesOf(lp.when);
      if (states.empty())
        throw UserError("VER", 57, "cell " + cell_.name + ": leakage when \"" + lp.when +
                                       "\" names no state the cell can be in");
      for (size_t si = 0; si < states.size(); ++si) {
        const std::string out = logic_.outputs().front();
        const double ramp = 100e-12; // the write's edges
        Sequence seq = prepared(benchName("leakage when " + lp.when + " state " +
                                          std::to_string(si)),
                                out, 0, states[si], ramp);
        // The state held for holdS; leakage over its last tenth.
        seq.wait(o_.holdS, 0.1 * o_.holdS);
        SeqPlan sp;
        sp.kind = SeqPlan::Leakage;
        sp.tb = seq.bench();
        sp.tb.options = noisePass_ ? o_.options + " " + o_.noiseLeakageOptions
                                   : frame_.options + " " + o_.leakageOptions;
        sp.edges = seq.edges();
        sp.group = g;
        seqs_.push_back(std::move(sp));
      }
    }
  }

  void evaluateLeakage(const std::vector<BenchResult> &seq) {
    std::map<size_t, std::vector<double>> perGroup;
    for (size_t k = 0; k < seqs_.size(); ++k) {
      const SeqPlan &sp = seqs_[k];
      if (sp.kind != SeqPlan::Leakage)
        continue;
      const WindowResult &w = seq[k].windows.back();
      double p = 0;
      for (const auto &[pin, i] : w.iEnd)
        p += -frame_.pgVoltage.at(pin) * i;
      perGroup[sp.group].push_back(p / units_.leak);
    }
    std::vector<double> means;
    for (const auto &[g, v] : perGroup) {
      double s = 0;
      for (double x : v)
        s += x;
      const double ref = s / v.size();
      means.push_back(ref);
      const auto &lp = cell_.leakagePowers[g];
      entry("leakage_power", "when " + (lp.when.empty() ? std::string("(none)") : lp.when),
            EntryKind::Leakage, lp.value, ref);
    }
    if (cell_.cellLeakagePower && !means.empty()) {
      double s = 0;
      for (double x : means)
        s += x;
      entry("cell_leakage_power", "mean of the when states", EntryKind::Leakage,
            *cell_.cellLeakagePower, s / means.size());
    }
  }

  // --- limits ----------------------------------------------------------------

  void planMaxCap() {
    forEachArc([&](const Pin &out, size_t ti, const liberty::TimingArc &t) {
      if (!out.maxCapacitance)
        return;
      const Table &g = gridOf(t);
      Axes ax = axesOf(h_, g);
      const std::vector<double> &slews = ax.slewFirst ? g.index1 : g.index2;
      for (double slew : {slews.front(), slews.back()}) {
        SeqPlan sp = arcBench(out, ti, slew, *out.maxCapacitance);
        sp.kind = SeqPlan::MaxCap;
        seqs_.push_back(std::move(sp));
      }
    });
  }

  void evaluateMaxCap(const std::vector<BenchResult> &seq) {
    for (const auto &out : cell_.pins) {
      if (out.direction != "output" || !out.maxCapacitance)
        continue;
      double worst = 0, slewLimit = 0, largestLoad = 0;
      for (size_t k = 0; k < seqs_.size(); ++k) {
        const SeqPlan &sp = seqs_[k];
        if (sp.kind != SeqPlan::MaxCap || sp.outPin != out.name)
          continue;
        const liberty::TimingArc &t = out.timings[sp.timing];
        const Table &g = gridOf(t);
        Axes ax = axesOf(h_, g);
        const std::vector<double> &slews = ax.slewFirst ? g.index1 : g.index2;
        const std::vector<double> &loads = ax.slewFirst ? g.index2 : g.index1;
        slewLimit = std::max(slewLimit, slews.back());
        largestLoad = std::max(largestLoad, loads.back());
        for (const auto &m : sp.edges) {
          if (m.pin != t.relatedPin || !m.measured)
            continue;
          const WindowResult &w = seq[k].windows[m.window];
          if (switched(w))
            worst = std::max(worst, transitionOf(frame_, w) / units_.time);
        }
      }
      if (slewLimit == 0)
        continue;
      const double cmax = *out.maxCapacitance;
      const bool atLargest = std::fabs(cmax - largestLoad) <= 1e-4 * largestLoad;
      // At the grid's largest load the limit only has to hold; below it the
      // worst transition must reach the largest characterised slew there.
      const double ref = atLargest && worst <= slewLimit ? slewLimit : worst;
      entry("max_capacitance",
            out.name + " " + num(cmax) + ": worst transition there against the slew limit " +
                num(slewLimit) + (atLargest ? " (the largest load: at most)" : ""),
            EntryKind::MaxCap, slewLimit, ref);
      if (out.maxTransition)
        entry("max_transition", out.name + ": the worst transition at max_capacitance",
              EntryKind::Timing, *out.maxTransition, worst);
    }
    // Inputs: the largest slew the pin's tables are characterised at (each
    // of those corners is itself played back above).
    for (const auto &in : cell_.pins) {
      if (in.direction != "input" || !in.maxTransition)
        continue;
      double largest = 0;
      forEachArc([&](const Pin &, size_t, const liberty::TimingArc &t) {
        if (t.relatedPin != in.name)
          return;
        const Table &g = gridOf(t);
        Axes ax = axesOf(h_, g);
        largest = std::max(largest, (ax.slewFirst ? g.index1 : g.index2).back());
      });
      if (largest > 0)
        entry("max_transition", in.name + ": the largest slew its arcs are played back at",
              EntryKind::Timing, *in.maxTransition, largest);
    }
  }

  // --- constraints and pulse widths -------------------------------------------

  // A bisection deck: the inputs' PWL corners as fixed times plus k*x.
  struct Corner {
    double t0, k;
    bool level;
  };
  // How a trial of a bisection passes.
  enum class Criterion {
    PushOut, // setup: new level within 1.1x the early change's delay, and kept
    Glitch,  // hold: the old level kept within 10% of VDD from the closing on
    Final,   // min_pulse_width: the new level within 10% of VDD over the last ns
  };

  spice::DeckJob bisectDeck(const std::string &name,
                            const std::map<std::string, std::vector<Corner>> &pwl,
                            const std::map<std::string, bool> &initial, const std::string &out,
                            const std::string &dataPin, bool expect, Criterion crit,
                            double from, double check, double lo, double hi, double tstop,
                            double loadF) {
    std::map<std::string, std::string> v = frameValues(frame_, name);
    std::string inputs, alters;
    int n = 0;
    for (const auto &pin : frame_.inputs) {
      const bool l0 = initial.at(pin);
      std::string fixed = "0 " + num(l0 ? frame_.vdd : 0, 10);
      std::string alter = "0 " + num(l0 ? frame_.vdd : 0, 10);
      auto it = pwl.find(pin);
      if (it != pwl.end())
        for (const auto &c : it->second) {
          const std::string var = "p" + std::to_string(n++);
          alters += "  let " + var + " = " + num(c.t0, 12) + " + " + num(c.k, 3) + " * x\n";
          alter += " $&" + var + " " + num(c.level ? frame_.vdd : 0, 10);
          fixed += " " + num(c.t0 + c.k * hi, 12) + " " + num(c.level ? frame_.vdd : 0, 10);
        }
      inputs += sourceOf(pin) + " " + nodeOf(pin) + " 0 pwl(" + fixed + ")\n";
      if (it != pwl.end())
        alters += "  alter @" + sourceOf(pin) + "[pwl] = [ " + alter + " ]\n";
    }
    const std::string q = "v(" + nodeOf(out) + ")";
    const std::string level = num(expect ? frame_.vdd : 0, 10);
    // A step limit of 50 ps: the max/min measures over the last ns need
    // points there, which truncation-error control alone may step across.
    // A trial whose transient stops short counts in `short` (read as an
    // error, never as a pass or a fail); its verdict starts at 0, so a
    // measure it lost cannot leave the last trial's verdict behind.
    const std::string tran = "  tran 1e-12 " + num(tstop, 10) + " 0 50e-12\n"
                             "  let cut = time[length(time) - 1] lt " + num(tstop * 0.999, 10) +
                             "\n  set cutv = \"$&cut\"\n  let okt = 0\n";
    // The output's 50% crossing after the data's (1 s when there is none).
    const std::string dq = "  let dq = 1\n  meas tran dq trig v(" + nodeOf(dataPin) +
                           ") val=" + num(frame_.vdd * frame_.inPct / 100) +
                           " cross=1 targ " + q + " val=" +
                           num(frame_.vdd * frame_.outPct / 100) + " cross=1\n";
    std::string trial = alters + tran;
    std::string prepare;
    if (crit == Criterion::PushOut) {
      prepare = "let x = hi\n" + alters + tran + dq +
                "  set d0v = \"$&dq\"\n  destroy all\nlet d0 = $d0v\nlet short = short + $cutv\n";
      trial += dq;
      trial += "  meas tran qend find " + q + " at=" + num(check, 10) + "\n";
      trial += "  let okt = (dq le 1.1 * d0) * (abs(qend - " + level + ") lt vdd / 10)\n";
    } else {
      trial += "  meas tran qmax max " + q + " from=" + num(from, 10) + " to=" + num(check, 10) + "\n";
      trial += "  meas tran qmin min " + q + " from=" + num(from, 10) + " to=" + num(check, 10) + "\n";
      trial += "  let okt = (abs(qmax - " + level + ") lt vdd / 10) * (abs(qmin - " + level +
               ") lt vdd / 10)\n";
    }
    trial += "  set okv = \"$&okt\"\n  destroy all\n  let ok = $okv\n  let short = short + $cutv\n";
    v["inputs"] = inputs;
    v["load"] = "cload " + nodeOf(out) + " 0 " + num(std::max(loadF, 1e-21), 10);
    v["lo"] = num(lo, 12);
    v["hi"] = num(hi, 12);
    v["vdd"] = num(frame_.vdd, 10);
    v["prepare"] = prepare;
    v["trial"] = trial;
    v["bisections"] = std::to_string(o_.bisections);
    spice::DeckJob job;
    job.name = name;
    job.text = spice::DeckTemplate::load("ref/bisect.sp").fill(v);
    job.points = 1;
    job.expected = {"okhi", "oklo", "lo", "hi", "d0", "short"};
    job.cost = (o_.bisections + 3) * tstop * 1e9 * frame_.subckt.size() * 1e-3;
    return job;
  }

  // The smallest load the output's arcs are characterised at (F): the load
  // of the constraint and pulse-width benches.
  double smallestLoadF(const std::string &out) const {
    double least = 0;
    for (const auto &t : cell_.findPin(out)->timings)
      if (isArcType(t.timingType)) {
        const Table &g = gridOf(t);
        Axes ax = axesOf(h_, g);
        const std::vector<double> &loads = ax.slewFirst ? g.index2 : g.index1;
        if (!loads.empty() && (least == 0 || loads.front() < least))
          least = loads.front();
      }
    return loadF(least);
  }

  // Levels at which the latch is open and closed, and its data's level for a
  // stored value.
  bool activeLevel() const {
    CellState s = logic_.statesOf("").front();
    s.inputs[logic_.enablePin()] = true;
    return logic_.enabled(s.inputs);
  }

  void planConstraints() {
    for (const auto &p : cell_.pins) {
      for (size_t ti = 0; ti < p.timings.size(); ++ti) {
        const auto &t = p.timings[ti];
        const bool setup = t.timingType.rfind("setup_", 0) == 0;
        const bool hold = t.timingType.rfind("hold_", 0) == 0;
        const bool mpw = t.timingType == "min_pulse_width";
        if (!setup && !hold && !mpw)
          continue;
        if (!logic_.hasLatch() || t.relatedPin != logic_.enablePin())
          throw UserError("VER", 58, "cell " + cell_.name + " pin " + p.name + ": " +
                                         t.timingType + " related to " + t.relatedPin +
                                         ", which is no latch enable");
        for (const auto &[table, tb] : t.tables) {
          if (table != "rise_constraint" && table != "fall_constraint")
            continue;
          const bool twoD = !tb.index2.empty();
          auto pts = sampleEntries(tb.index1.size(), twoD ? tb.index2.size() : 1, o_.entries,
                                   o_.seed, short_ + "/" + p.name + " " + t.timingType + " " + table);
          for (const auto &[i, j] : pts) {
            BisectPlan b;
            b.kind = setup ? BisectPlan::Setup : hold ? BisectPlan::Hold : BisectPlan::PulseWidth;
            b.pin = p.name;
            b.timing = ti;
            b.table = table;
            b.i = i;
            b.j = j;
            // related_pin_transition first in our templates; read the
            // template's variables where it says otherwise.
            bool relFirst = true;
            if (const auto *tt = h_.findTemplate(tb.templateName))
              if (!tt->variables.empty() &&
                  tt->variables[0].find("constrained") != std::string::npos)
                relFirst = false;
            const double a = tb.index1.at(i), c = twoD ? tb.index2.at(j) : a;
            b.relSlew = relFirst ? a : c;
            b.conSlew = relFirst ? c : a;
            b.lowMayPass = mpw;
            if (mpw)
              for (bool d : {true, false})
                b.decks.push_back(pulseDeck(b, t, d));
            else
              b.decks.push_back(constraintDeck(b, t, setup));
            bisects_.push_back(std::move(b));
          }
        }
      }
    }
  }

  // Setup: data moves to its new level x before the closing edge's 50%
  // point, and Q must end at the new level. Hold: data moves x after it,
  // and Q must keep the old level. The smallest passing x is the entry.
  spice::DeckJob constraintDeck(const BisectPlan &b, const liberty::TimingArc &t, bool setup) {
    const std::string &e = logic_.enablePin(), &d = b.pin;
    const bool closingRise = t.timingType.size() > 6 &&
                             t.timingType.substr(t.timingType.size() - 6) == "rising";
    const bool active = activeLevel();
    if (closingRise != !active)
      throw UserError("VER", 59, "cell " + cell_.name + ": " + t.timingType + " on " + e +
                                     ", whose closing edge goes the other way");
    const bool newLevel = b.table == "rise_constraint";
    const double re = rampOfSlew(frame_, slewS(b.relSlew));
    const double rd = rampOfSlew(frame_, slewS(b.conSlew));
    const double span = 2e-9 + 2 * re + 2 * rd;
    const double tc = 1e-9 + span + rd;
    std::map<std::string, bool> init;
    for (const auto &in : frame_.inputs)
      init[in] = false;
    init[e] = active;
    init[d] = !newLevel;
    CellState s;
    s.inputs = init;
    if (logic_.latchNext(s) != !newLevel)
      throw UserError("VER", 60, "cell " + cell_.name + ": " + d + " is not the latch's data");
    std::map<std::string, std::vector<Corner>> pwl;
    pwl[e] = {{tc - re / 2, 0, active}, {tc + re / 2, 0, !active}};
    const double sign = setup ? -1 : 1;
    pwl[d] = {{tc - rd / 2, sign, !newLevel}, {tc + rd / 2, sign, newLevel}};
    const double check = tc + span + 5e-9;
    const std::string out = logic_.outputs().front();
    const bool expect = setup ? newLevel : !newLevel;
    return bisectDeck(benchName(d + " " + t.timingType + " " + b.table + " [" +
                                std::to_string(b.i) + "," + std::to_string(b.j) + "] " +
                                e + " slew " + num(b.relSlew) + " " + d + " slew " +
                                num(b.conSlew)),
                      pwl, init, out, d, logic_.output(out, [&] {
                        CellState x;
                        x.inputs = init;
                        x.inputs[e] = !active;
                        x.stored = expect;
                        return x;
                      }()),
                      setup ? Criterion::PushOut : Criterion::Glitch, tc - re / 2, check,
                      -span, span, check + 1e-9, smallestLoadF(out));
  }

  // min_pulse_width: the latch opens for a pulse x wide (50% to 50%) on data
  // it does not hold; Q must take the data. Searched from the pulse's own
  // ramp (the narrowest pulse whose edges are whole), which may pass.
  spice::DeckJob pulseDeck(const BisectPlan &b, const liberty::TimingArc &t, bool data) {
    const std::string &e = logic_.enablePin(), &d = logic_.dataPin();
    const bool active = activeLevel();
    const bool highPulse = b.table == "rise_constraint";
    if (highPulse != active)
      throw UserError("VER", 61, "cell " + cell_.name + ": min_pulse_width " + b.table +
                                     " on " + e + " pulses it to its closed level");
    const double re = rampOfSlew(frame_, slewS(b.relSlew));
    std::map<std::string, bool> init;
    for (const auto &in : frame_.inputs)
      init[in] = false;
    init[e] = active;
    init[d] = !data;
    const double t1 = 0.5e-9, t2 = t1 + re + 2e-9, tp = t2 + 2e-9 + re;
    std::map<std::string, std::vector<Corner>> pwl;
    pwl[e] = {{t1, 0, active},           {t1 + re, 0, !active},
              {tp - re / 2, 0, !active}, {tp + re / 2, 0, active},
              {tp - re / 2, 1, active},  {tp + re / 2, 1, !active}};
    pwl[d] = {{t2, 0, !data}, {t2 + re, 0, data}};
    const double hi = re + 4e-9;
    const double check = tp + hi + 8e-9;
    const std::string out = logic_.outputs().front();
    CellState x;
    x.inputs = init;
    x.inputs[e] = !active;
    x.inputs[d] = data;
    x.stored = data;
    return bisectDeck(benchName(e + " min_pulse_width " + b.table + " [" + std::to_string(b.i) +
                                "] slew " + num(b.relSlew) + " data " + (data ? "1" : "0")),
                      pwl, init, out, d, logic_.output(out, x), Criterion::Final, check - 1e-9,
                      check, re * 1.001, hi, check + 1e-9, smallestLoadF(out));
  }

  void evaluateBisects(const std::vector<spice::DeckResult> &results) {
    for (const auto &b : bisects_) {
      double value = 0;
      for (size_t job : b.jobs) {
        const spice::PointMeasures &m = results.at(job).points.at(0);
        if (m.at("short") > 0)
          throw InternalError("VER", 68, "deck " + results.at(job).name + ": " +
                                             num(m.at("short")) +
                                             " bisection trials stopped short of their end");
        if (m.at("okhi") < 0.5)
          throw InternalError("VER", 62, "deck " + results.at(job).name +
                                             ": the search's upper end does not pass");
        double v = m.at("hi");
        if (m.at("oklo") > 0.5) {
          if (!b.lowMayPass)
            throw InternalError("VER", 63, "deck " + results.at(job).name +
                                               ": the search's lower end passes: no boundary");
          v = m.at("lo");
        }
        value = std::max(value, v);
        if (b.kind != BisectPlan::PulseWidth)
          value = v;
      }
      const Pin *p = cell_.findPin(b.pin);
      const liberty::TimingArc &t = p->timings[b.timing];
      const Table &tb = t.tables.at(b.table);
      const double model = tb.index2.empty() ? tb.values(0, b.i) : tb.values(b.i, b.j);
      const std::string where = b.pin + " " + t.timingType + " [" + std::to_string(b.i) +
                                (tb.index2.empty() ? "" : "," + std::to_string(b.j)) + "] " +
                                t.relatedPin + " slew " + num(b.relSlew) +
                                (tb.index2.empty() ? "" : " " + b.pin + " slew " + num(b.conSlew));
      entry(b.kind == BisectPlan::PulseWidth ? "min_pulse_width" : b.table, where,
            b.kind == BisectPlan::PulseWidth ? EntryKind::PulseWidth : EntryKind::Constraint,
            model, value / units_.time);
    }
  }

  // --- function and latch ----------------------------------------------------

  void planTruth() {
    for (const auto &out : logic_.outputs()) {
      TruthPlan tp;
      tp.out = out;
      for (const auto &s : logic_.statesOf(""))
        if (!logic_.isSequential(out) || logic_.enabled(s.inputs))
          if (std::find_if(tp.states.begin(), tp.states.end(), [&](const CellState &x) {
                return x.inputs == s.inputs;
              }) == tp.states.end())
            tp.states.push_back(s);
      std::map<std::string, std::string> v =
          frameValues(frame_, benchName("truth table of " + out));
      std::string inputs, points;
      for (const auto &pin : frame_.inputs)
        inputs += sourceOf(pin) + " " + nodeOf(pin) + " 0 0\n";
      for (size_t k = 0; k < tp.states.size(); ++k) {
        for (const auto &[pin, l] : tp.states[k].inputs)
          points += "alter " + sourceOf(pin) + " = " + num(l ? frame_.vdd : 0) + "\n";
        points += "op\nlet vo = v(" + nodeOf(out) + ")\necho \"@yaps-point " +
                  std::to_string(k) + "\"\nprint vo\ndestroy all\n";
      }
      v["inputs"] = inputs;
      v["points"] = points;
      spice::DeckJob job;
      job.name = benchName("truth table of " + out);
      job.text = spice::DeckTemplate::load("ref/truth.sp").fill(v);
      job.points = static_cast<int>(tp.states.size());
      job.expected = {"vo"};
      tp.deck = std::move(job);
      truths_.push_back(std::move(tp));
    }
  }

  void evaluateTruth(const std::vector<spice::DeckResult> &results) {
    for (const auto &tp : truths_) {
      const Pin *p = cell_.findPin(tp.out);
      for (size_t k = 0; k < tp.states.size(); ++k) {
        const double v = results.at(tp.job).points.at(k).at("vo") / frame_.vdd;
        entry("function", tp.out + " = " + p->function + " at " + tp.states[k].label(),
              EntryKind::Level, logic_.output(tp.out, tp.states[k]) ? 1.0 : 0.0, v);
      }
    }
  }

  // The latch: after every edge of the enable arc's capacitance-point
  // sequence, Q at the level the latch group gives (held when closed, the
  // data when open).
  void evaluateLatch(const std::vector<BenchResult> &seq) {
    if (!logic_.hasLatch())
      return;
    for (size_t k = 0; k < seqs_.size(); ++k) {
      const SeqPlan &sp = seqs_[k];
      if (sp.kind != SeqPlan::Arc || !sp.capPoint)
        continue;
      const Pin &out = *cell_.findPin(sp.outPin);
      if (!isEdgeType(out.timings[sp.timing].timingType))
        continue;
      const BenchResult &r = seq[k];
      for (const auto &m : sp.edges) {
        const WindowResult &w = r.windows[m.window];
        CellState after = m.before;
        after.inputs[m.pin] = m.rise;
        const std::string where = std::string("Q after ") + m.pin + (m.rise ? " rises" : " falls") +
                                  " in " + m.before.label() + " (stored " +
                                  (m.before.stored ? "1" : "0") + ")";
        entry("latch", where, EntryKind::Level, m.expectOut ? 1.0 : 0.0, w.vb / frame_.vdd);
      }
    }
  }
};

} // namespace

std::vector<liberty::LibertyProblem> checkVerifyModel(const VerifyModel &model) {
  return liberty::checkLibrary(model.header, model.cells);
}

namespace {

// Whether error a ranks at or above error b in a worst column: a non-finite
// error (a NaN model or reference value) ranks above every finite one, and
// NaN above inf, since NaN comparisons alone would skip it.
bool ranksAtOrAbove(double a, double b) {
  auto rank = [](double e) { return std::isnan(e) ? 2 : std::isinf(e) ? 1 : 0; };
  if (rank(a) != rank(b))
    return rank(a) > rank(b);
  return rank(a) > 0 || a >= b;
}

// The error a table shows: NaN where the model or reference is NaN (the
// bound's error of a NaN reference reads 0), inf where one is infinite.
double shownError(const VerifiedEntry &e) {
  if (std::isnan(e.model) || std::isnan(e.reference))
    return NAN;
  if (std::isinf(e.model) || std::isinf(e.reference))
    return INFINITY;
  return e.error;
}

// An entry fails on its verdict, and always where its error is not finite.
bool entryFails(const VerifiedEntry &e) { return !e.pass || !std::isfinite(shownError(e)); }

// A non-finite number by name (NaN, inf); else its given finite form.
std::string nonFiniteOr(double v, const std::string &finite) {
  if (std::isnan(v))
    return "NaN";
  if (std::isinf(v))
    return v > 0 ? "inf" : "-inf";
  return finite;
}

} // namespace

VerifyResult verifyModel(const VerifyModel &model, const VerifyOptions &options) {
  // Verify plays back sampled entries only; a broken value anywhere else
  // would pass unseen, so the whole file is checked before any deck runs.
  const std::vector<liberty::LibertyProblem> problems = checkVerifyModel(model);
  if (!problems.empty())
    throw UserError("VER", 70,
                    model.path + ": " + std::to_string(problems.size()) + " entr" +
                        (problems.size() == 1 ? "y fails" : "ies fail") +
                        " the Liberty sanity check, nothing simulated; the first is " +
                        problems.front().where() + ":\n" + liberty::formatProblems(problems));
  VerifyResult result;
  result.path = model.path;
  {
    char buf[120];
    std::snprintf(buf, sizeof buf, "dVthn %+g mV, dVthp %+g mV, %g C", model.condition.dVthnMv,
                  model.condition.dVthpMv, model.condition.tempC);
    result.condition = buf;
  }
  spice::NgspiceRunner runner(options.runner);

  // The circuit under test: the cell's netlist as the flow loads it, and the
  // condition's delvto.
  std::vector<chr::CellNetlist> nets;
  for (const auto &cell : model.cells) {
    const std::string shortName = chr::shortCellName(cell.name);
    std::string file;
    auto it = options.netlists.find(shortName);
    if (it != options.netlists.end())
      file = it->second;
    else if (options.netlistSource == "extracted")
      file = chr::extractCellLayout(cell.name,
                                    makeTempDir("yaps-verify-extract", options.workDir), "",
                                    options.parasitics == "rc");
    else if (options.netlistSource == "plain")
      file = spice::cellSpicePath();
    else
      throw UserError("VER", 64, "--netlist-source '" + options.netlistSource +
                                     "': expected plain or extracted");
    nets.push_back(chr::CellNetlist::load(file, cell.name));
  }
  chr::DelvtoMap delvto(model.vth);
  const Condition &c = model.condition;
  if (c.dVthnMv != 0 || c.dVthpMv != 0)
    chr::calibrateDelvto(delvto, chr::deviceSizes(nets), {c.tempC}, options.runner);

  // A cell whose window did not settle (a weak or faulty netlist drives its
  // load slower than the windows allow) is planned again with every window
  // three times as long, at most twice; then the settle check stops the run.
  auto runAll = [&](const std::string &spiceOptions, std::vector<VerifiedEntry> &entries) {
    std::vector<double> scale(model.cells.size(), 1.0);
    for (int attempt = 0;; ++attempt) {
      std::vector<std::unique_ptr<CellVerifier>> vs;
      std::vector<spice::DeckJob> jobs;
      std::map<std::string, size_t> byText;
      for (size_t i = 0; i < model.cells.size(); ++i) {
        vs.push_back(std::make_unique<CellVerifier>(
            model, model.cells[i], options, nets[i], nets[i].delvtoLines("xdut", c, delvto),
            spiceOptions, spiceOptions != options.options, scale[i]));
        vs.back()->plan(jobs, byText);
      }
      info("VER", 65, model.path + ": " + std::to_string(jobs.size()) + " reference decks");
      std::vector<spice::DeckResult> results = runner.run(jobs);
      for (const auto &r : results) {
        ++result.decks;
        result.decksCached += r.fromCache;
      }
      for (auto &v : vs)
        v->read(results);
      bool again = false;
      for (size_t i = 0; i < vs.size() && attempt < kWindowExtensions; ++i) {
        const std::string why = vs[i]->firstUnsettled();
        if (why.empty())
          continue;
        scale[i] *= 3;
        again = true;
        info("VER", 67, model.cells[i].name + ": " + why + "; every window x" +
                            num(scale[i]) + " and again");
      }
      if (again)
        continue;
      for (auto &v : vs)
        v->evaluate(results, entries);
      break;
    }
  };
  runAll(options.options, result.entries);
  if (options.noise) {
    std::vector<VerifiedEntry> fine;
    runAll(options.noiseOptions, fine);
    for (auto &e : result.entries)
      for (const auto &f : fine)
        if (f.cell == e.cell && f.type == e.type && f.where == e.where)
          e.noise = std::fabs(f.reference - e.reference);
  }
  return result;
}

VerifyResult verifyFile(const std::string &path, const VerifyOptions &options) {
  return verifyModel(readVerifyModel(path), options);
}

std::string formatVerify(const std::vector<VerifyResult> &results, bool withNoise) {
  struct Row {
    size_t n = 0, failed = 0;
    std::vector<double> errors;
    double worst = 0, noise = 0;
    std::string worstWhere;
    EntryKind kind = EntryKind::Timing;
  };
  std::map<std::pair<std::string, std::string>, Row> rows; // (type, cell)
  std::vector<const VerifiedEntry *> failures;
  for (const auto &r : results)
    for (const auto &e : r.entries) {
      Row &row = rows[{e.type, e.cell}];
      row.kind = e.kind;
      ++row.n;
      const double error = shownError(e);
      // A NaN sorts nowhere: it counts as the largest error in the median.
      row.errors.push_back(std::isnan(error) ? INFINITY : error);
      row.noise = std::max(row.noise, e.noise);
      if (ranksAtOrAbove(error, row.worst)) {
        row.worst = error;
        row.worstWhere = e.where + ": model " + num(e.model) + " reference " + num(e.reference);
      }
      if (entryFails(e)) {
        ++row.failed;
        failures.push_back(&e);
      }
    }
  std::string s = "| entry type | cell | entries | worst | median | bound | verdict |" +
                  std::string(withNoise ? " reference noise |" : "") + "\n";
  s += "|---|---|---|---|---|---|---|" + std::string(withNoise ? "---|" : "") + "\n";
  auto pct = [](const EntryBound &b, double e) {
    if (b.form == GateForm::Relative)
      return nonFiniteOr(e, num(100 * e, 3) + "%");
    return nonFiniteOr(e, num(e, 3) + " " + b.unit);
  };
  for (const auto &[key, row] : rows) {
    const EntryBound &b = boundOf(row.kind);
    const std::string bound = gateBoundText(b);
    s += "| " + key.first + " | " + key.second + " | " + std::to_string(row.n) + " | " +
         pct(b, row.worst) + " | " + pct(b, median(row.errors)) + " | " + bound + " | " +
         (row.failed ? "FAIL (" + std::to_string(row.failed) + ")" : "pass") + " |" +
         (withNoise ? " " + num(row.noise, 3) + " " + b.unit + " |" : "") + "\n";
  }
  if (!failures.empty()) {
    s += "\nFailures:\n\n";
    for (const auto *e : failures)
      s += "- " + e->cell + " " + e->type + " " + e->where + ": model " +
           nonFiniteOr(e->model, num(e->model)) + " reference " +
           nonFiniteOr(e->reference, num(e->reference)) + " (error " +
           nonFiniteOr(shownError(*e), num(e->error, 3)) + ")\n";
  }
  return s;
}

} // namespace yaps::verify

namespace yaps::verify {

std::string formatVerifyMatrix(const std::vector<VerifyResult> &results, bool withNoise) {
  std::vector<std::string> conditions, cells, types;
  auto addUnique = [](std::vector<std::string> &v, const std::string &x) {
    if (std::find(v.begin(), v.end(), x) == v.end())
      v.push_back(x);
  };
  struct Cellv {
    size_t n = 0, failed = 0;
    double worst = 0;
  };
  std::map<std::tuple<std::string, std::string, std::string>, Cellv> m;
  std::map<std::string, EntryKind> kindOf;
  std::map<std::string, double> noiseOf;
  std::vector<const VerifiedEntry *> failures;
  for (const auto &r : results) {
    addUnique(conditions, r.condition);
    for (const auto &e : r.entries) {
      addUnique(cells, e.cell);
      addUnique(types, e.type);
      kindOf[e.type] = e.kind;
      Cellv &c = m[{r.condition, e.type, e.cell}];
      ++c.n;
      if (ranksAtOrAbove(shownError(e), c.worst))
        c.worst = shownError(e);
      noiseOf[e.type] = std::max(noiseOf[e.type], e.noise);
      if (entryFails(e)) {
        ++c.failed;
        failures.push_back(&e);
      }
    }
  }
  std::sort(cells.begin(), cells.end());
  std::sort(types.begin(), types.end());
  auto shown = [](const EntryBound &b, double e) {
    return nonFiniteOr(e, b.form == GateForm::Relative ? num(100 * e, 2) + "%"
                                                     : num(e, 2) + " " + b.unit);
  };
  std::string s;
  for (const auto &cond : conditions) {
    s += "### " + cond + "\n\n| entry type | bound |";
    for (const auto &c : cells)
      s += " " + c.substr(c.find('_') + 1) + " |";
    s += "\n|---|---|";
    for (size_t i = 0; i < cells.size(); ++i)
      s += "---|";
    s += "\n";
    for (const auto &t : types) {
      const EntryBound &b = boundOf(kindOf[t]);
      const std::string bound = gateBoundText(b);
      s += "| " + t + " | " + bound + " |";
      for (const auto &c : cells) {
        auto it = m.find({cond, t, c});
        if (it == m.end()) {
          s += " |";
          continue;
        }
        s += " " + shown(b, it->second.worst) + " (" + std::to_string(it->second.n) + ")" +
             (it->second.failed ? " **FAIL**" : "") + " |";
      }
      s += "\n";
    }
    s += "\n";
  }
  if (withNoise) {
    s += "Reference noise: the largest |reference - reference at reltol 1e-7, trtol 0.1| per "
         "entry type, in the entry's unit.\n\n| entry type | noise |\n|---|---|\n";
    for (const auto &t : types)
      s += "| " + t + " | " + num(noiseOf[t], 3) + " " + boundOf(kindOf[t]).unit + " |\n";
    s += "\n";
  }
  s += "Bounds (the gate registry, src/util/Gates.cc, `yaps gates`): an entry passes when "
       "|model - reference| <= max(limit x |reference|, floor); its error is |model - reference| "
       "/ max(|reference|, floor / limit). Senses and levels bound |model - reference|.\n\n";
  for (const Gate *b : allBounds())
    s += "- " + std::string(b->name) + " (" + gateBoundText(*b) + "): " + b->reason + "\n";
  if (!failures.empty()) {
    s += "\nFailures:\n\n";
    for (const auto *e : failures)
      s += "- " + e->cell + " " + e->type + " " + e->where + ": model " +
           nonFiniteOr(e->model, num(e->model)) + " reference " +
           nonFiniteOr(e->reference, num(e->reference)) + "\n";
  }
  return s;
}

} // namespace yaps::verify

namespace yaps::verify {

void writeVerifyPlot(const std::vector<VerifyResult> &results, const std::string &pngPath) {
  namespace fs = std::filesystem;
  const double lo = -6, hi = 1, w = 0.25;
  const int nb = static_cast<int>((hi - lo) / w);
  std::vector<std::string> kinds;
  std::map<std::string, std::vector<int>> hist;
  for (const auto &r : results)
    for (const auto &e : r.entries) {
      const EntryBound &b = boundOf(e.kind);
      if (e.kind == EntryKind::Sense || e.kind == EntryKind::Level)
        continue; // codes and levels: exact or near zero, nothing to show
      const std::string k = b.name;
      if (!hist.count(k)) {
        kinds.push_back(k);
        hist[k] = std::vector<int>(nb, 0);
      }
      // A non-finite error (a NaN entry) falls in the last bin, past the bound.
      double x = std::log10(std::max(e.error / boundLimit(b), 1e-6));
      if (!(x < hi))
        x = hi - w / 2;
      hist[k][std::clamp(static_cast<int>((x - lo) / w), 0, nb - 1)]++;
    }
  size_t entries = 0;
  for (const auto &r : results)
    entries += r.entries.size();
  const fs::path dir = makeTempDir("yaps-verify-plot");
  std::string dat;
  for (int b = 0; b < nb; ++b) {
    dat += num(lo + (b + 0.5) * w);
    for (const auto &k : kinds)
      dat += " " + std::to_string(hist[k][b]);
    dat += "\n";
  }
  spice::writeTextFileAtomic((dir / "plot.dat").string(), dat);
  std::string gp = "set terminal pngcairo size 900,480 noenhanced\nset output '" +
                   fs::absolute(pngPath).string() + "'\nset title 'yaps verify: " +
                   std::to_string(entries) + " entries, " + std::to_string(results.size()) +
                   " Liberty files' noenhanced\nset xlabel 'log10(error / bound)  (< 0 passes)'\n"
                   "set ylabel 'entries'\nset logscale y\nset yrange [0.8:*]\n"
                   "set arrow from 0,graph 0 to 0,graph 1 nohead dt 2\nset key top left\nplot ";
  for (size_t i = 0; i < kinds.size(); ++i)
    gp += std::string(i ? ", " : "") + "'plot.dat' using 1:($" + std::to_string(i + 2) +
          ">0?$" + std::to_string(i + 2) + ":1/0) with linespoints title '" + kinds[i] + "'";
  gp += "\n";
  spice::writeTextFileAtomic((dir / "plot.gp").string(), gp);
  ProcessResult pr = runProcess({"gnuplot", "plot.gp"}, dir.string());
  fs::remove_all(dir);
  if (pr.exitCode != 0)
    throw UserError("VER", 66, "gnuplot failed on the verify plot: " + pr.output);
}

} // namespace yaps::verify
