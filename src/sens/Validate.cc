// SPDX-License-Identifier: Apache-2.0
#include "sens/Validate.hh"

#include "sens/CentralDifference.hh"
#include "spice/DeckTemplate.hh"
#include "util/Message.hh"
#include "util/Process.hh"
#include "util/Text.hh"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <limits>
#include <random>
#include <sstream>

namespace yaps {

namespace fs = std::filesystem;

const std::vector<double>& histogramEdges() {
  static const std::vector<double> e{0, 0.001, 0.003, 0.01, 0.02, 0.03, 0.05, 0.1, 0.3, 1e300};
  return e;
}

std::vector<Condition> drawHeldOutPoints(int n, unsigned seed,
                                         const std::vector<Condition>& avoid) {
  std::mt19937 rng(seed);
  std::uniform_real_distribution<double> v(-50.0, 50.0), t(-40.0, 125.0);
  std::vector<Condition> out;
  while (static_cast<int>(out.size()) < n) {
    // Rounded to 0.1 mV / 0.1 C so file names stay short.
    Condition c{std::round(v(rng) * 10) / 10, std::round(v(rng) * 10) / 10,
                std::round(t(rng) * 10) / 10};
    bool clash = std::any_of(avoid.begin(), avoid.end(), [&](const Condition& a) {
      return a.scaledDistance(c) < 1e-6;
    });
    if (!clash) out.push_back(c);
  }
  return out;
}

namespace {

double floorFor(const EntryInfo& e, const SurrogateOptions& so) {
  if (e.isConstraint()) return so.floorConstraintNs;
  switch (e.kind) {
  case EntryKind::Timing: return so.floorTimingNs;
  case EntryKind::Power: return so.floorPowerPj;
  case EntryKind::Leakage: return so.floorLeakageNw;
  case EntryKind::Capacitance: return so.floorCapacitancePf;
  }
  return 0;
}

void addTo(GroupStats& g, const EntryError& e, std::vector<double>& all) {
  all.push_back(e.error);
  if (g.histogram.empty()) g.histogram.assign(histogramEdges().size() - 1, 0);
  const auto& edges = histogramEdges();
  for (size_t b = 0; b + 1 < edges.size(); ++b)
    if (e.error >= edges[b] && e.error < edges[b + 1]) { g.histogram[b]++; break; }
  if (g.count == 0 || e.error > g.worst) { g.worst = e.error; g.worstEntry = e; }
  g.count++;
}

double median(std::vector<double> v) {
  if (v.empty()) return 0;
  std::nth_element(v.begin(), v.begin() + v.size() / 2, v.end());
  return v[v.size() / 2];
}

std::string pct(double x) {
  char b[32];
  std::snprintf(b, sizeof b, "%.3f%%", 100 * x);
  return b;
}

std::string describe(const EntryError& e) {
  std::ostringstream os;
  os.precision(6);
  os << e.info.name() << " (" << entryKindName(e.info.kind) << ", index_1 "
     << e.info.index1 << ", index_2 " << e.info.index2 << ") at "
     << chr::conditionTag(e.point) << ": predicted " << e.predicted << ", direct "
     << e.direct << ", |rel error| " << pct(e.error) << " by " << e.model
     << " from anchor " << chr::conditionTag(e.anchor);
  return os.str();
}

} // namespace

ValidateResult validateSurrogate(const std::vector<std::string>& cells,
                                 const chr::FlowOptions& flow, Surrogate& surrogate,
                                 const ValidateOptions& options) {
  ValidateResult r;
  const SurrogateOptions& so = surrogate.options();
  // Lattice points are where anchors may be built: held-out points avoid them.
  std::vector<Condition> avoid = surrogate.anchors();
  for (int i = -2; i <= 2; ++i)
    for (int j = -2; j <= 2; ++j)
      for (int k = -4; k <= 4; ++k)
        avoid.push_back({i * so.latticeVthMv, j * so.latticeVthMv,
                         so.latticeTempOriginC + k * so.latticeTempC});
  r.points = drawHeldOutPoints(options.points, options.seed, avoid);

  // Direct runs at every held-out point (cached by deck hash).
  std::vector<std::pair<std::string, Condition>> pairs;
  for (const Condition& c : r.points)
    for (const auto& cell : cells) pairs.push_back({cell, c});
  std::vector<double> transients;
  std::vector<chr::CellResult> direct = characterisePairs(pairs, flow, &transients);
  for (double t : transients) r.directTransients += t;

  // Anchors first: every point's anchor is built (or loaded) before any
  // prediction is scored, so that each point is predicted from the same
  // anchor set, whatever order the points come in (the joint model uses all).
  for (const Condition& c : r.points) surrogate.predict(c, &r.predictStats);

  for (size_t pi = 0; pi < r.points.size(); ++pi) {
    auto t0 = std::chrono::steady_clock::now();
    std::vector<CellPrediction> pred = surrogate.predict(r.points[pi]);
    r.predictSeconds += std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
    for (size_t ci = 0; ci < cells.size(); ++ci) {
      const CellPrediction& cp = pred.at(ci);
      EntryVector d = flattenCell(direct[pi * cells.size() + ci].cell, cells[ci]);
      if (d.size() != cp.values.size())
        throw InternalError("SNS", 74, "cell " + cells[ci] + ": direct and predicted entry counts differ");
      for (Eigen::Index i = 0; i < d.size(); ++i) {
        EntryError e = scoreEntry(cp.info[static_cast<size_t>(i)], cp.values(i), d.values(i), so,
                                  options.relBound);
        e.cell = cells[ci];
        e.point = r.points[pi];
        e.anchor = cp.anchor;
        e.model = cp.model[static_cast<size_t>(i)];
        r.errors.push_back(std::move(e));
      }
    }
  }
  r.anchors = surrogate.anchors();
  if (!surrogate.baseSet().empty()) {
    r.design = so.design.name;
    r.designWholeRuns = so.design.wholeRuns();
    r.designLeakageRuns = so.design.leakageRuns();
    for (const RunSet& rs : surrogate.baseSet()) {
      r.baseSetTransients += rs.transients;
      r.directRunTransients += rs.transientsPerRun;
    }
  }
  judgeHeldOut(r, options.relBound);
  return r;
}

EntryError scoreEntry(const EntryInfo& info, double predicted, double direct,
                      const SurrogateOptions& so, double relBound) {
  EntryError e;
  e.cell = info.cell;
  e.info = info;
  e.predicted = predicted;
  e.direct = direct;
  const double fl = floorFor(info, so);
  // A prediction that is not a number fails, whatever the bound.
  e.error = std::isfinite(predicted)
                ? std::abs(predicted - direct) / std::max(std::abs(direct), fl / relBound)
                : std::numeric_limits<double>::infinity();
  return e;
}

void judgeHeldOut(ValidateResult& r, double relBound) {
  r.byCellKind.clear();
  r.byArc.clear();
  r.modelUse.clear();
  r.timingAndPower = GroupStats();
  r.capacitance = GroupStats();
  r.leakage = GroupStats();
  r.withinFloorOnly = 0;
  std::map<std::string, std::vector<double>> cellKindAll, arcAll;
  std::vector<double> tpAll, capAll, leakAll;
  for (const EntryError& e : r.errors) {
    const std::string kind = entryKindName(e.info.kind);
    addTo(r.byCellKind[e.cell + " " + kind], e, cellKindAll[e.cell + " " + kind]);
    if (e.info.kind == EntryKind::Timing || e.info.kind == EntryKind::Power) {
      std::string tk = e.info.table.find("power") != std::string::npos ? "power" : "timing";
      std::string arcKey = e.cell + " " + e.info.arc() + " " + tk;
      addTo(r.byArc[arcKey], e, arcAll[arcKey]);
      addTo(r.timingAndPower, e, tpAll);
      r.withinFloorOnly += e.error <= relBound &&
                           std::abs(e.predicted - e.direct) > relBound * std::abs(e.direct);
    }
    if (e.info.kind == EntryKind::Capacitance) addTo(r.capacitance, e, capAll);
    if (e.info.kind == EntryKind::Leakage) addTo(r.leakage, e, leakAll);
    r.modelUse[kind + " " + e.model]++;
  }
  for (auto& [k, g] : r.byCellKind) g.median = median(cellKindAll[k]);
  for (auto& [k, g] : r.byArc) g.median = median(arcAll[k]);
  r.timingAndPower.median = median(tpAll);
  r.capacitance.median = median(capAll);
  r.leakage.median = median(leakAll);
  // Every predicted entry is held to its gate (heldout.*): timing, power,
  // capacitance and leakage, each within the bound or its kind's measured
  // floor; a kind with no entries passes only if it has none to judge.
  size_t over = 0;
  const EntryError* worst = nullptr;
  for (const EntryError& e : r.errors)
    if (!(e.error <= relBound)) {
      ++over;
      if (!worst || e.error > worst->error) worst = &e;
    }
  r.pass = r.timingAndPower.count > 0 && over == 0;
  if (r.pass)
    r.verdict = "PASS: worst |relative error| of timing and power entries " +
                pct(r.timingAndPower.worst) + ", of capacitances " + pct(r.capacitance.worst) +
                ", of leakage entries " + pct(r.leakage.worst) + " <= " + pct(relBound);
  else if (!worst)
    r.verdict = "FAIL: no timing or power entry was compared";
  else
    r.verdict = "FAIL: " + std::to_string(over) + " of " + std::to_string(r.errors.size()) +
                " entries exceed " + pct(relBound) +
                " and the measured noise of their kind; worst " + describe(*worst);
}

std::string writeValidateReport(const ValidateResult& r, const SurrogateOptions& so,
                                const ValidateOptions& o) {
  fs::create_directories(o.outDir);
  std::ostringstream md;
  md.precision(6);
  md << "# Surrogate validation (`yaps validate`)\n\n"
     << "Held-out points: " << r.points.size() << " (seed " << o.seed
     << "), uniform in dVthn, dVthp in +-50 mV and T in -40..125 C, none on an anchor "
        "or on the anchor lattice. Every entry predicted by `Surrogate` is compared "
        "with a direct `yaps char` run at the same point.\n\n"
     << "|rel error| = |predicted - direct| / max(|direct|, floor / " << pct(o.relBound)
     << "), so an entry passes when it is within " << pct(o.relBound)
     << " of the direct value or within the floor, the measured integration noise of one "
        "direct run (as SPICE's reltol with abstol); floors (docs/sensitivity.md): timing "
     << so.floorTimingNs << " ns (setup/hold constraints " << so.floorConstraintNs
     << " ns), power " << so.floorPowerPj << " pJ, leakage "
     << so.floorLeakageNw << " nW, capacitance " << so.floorCapacitancePf << " pF.\n\n"
     << "**" << r.verdict << "**\n\n";
  if (!r.design.empty())
    md << "Base set: design " << r.design << ", " << r.designWholeRuns
       << " characterisations and " << r.designLeakageRuns
       << " leakage operating points per cell (docs/sensitivity.md); kvt sign " << so.kvtSign
       << ". Its table points (transients and operating points) over these cells: "
       << r.baseSetTransients << ", against " << r.directRunTransients
       << " for one direct run of the same cells ("
       << (r.directRunTransients > 0 ? r.baseSetTransients / r.directRunTransients : 0)
       << " runs' worth in points; reports/bench_surrogate.md has it in seconds). "
       << (r.predictStats.build.characterisations > 0
               ? "Built here: " + std::to_string(r.predictStats.build.characterisations) +
                     " (cell, condition) runs, " + formatNumber(r.predictStats.build.seconds, 4) +
                     " s wall, " + formatNumber(r.predictStats.build.deckSeconds, 4) +
                     " ngspice seconds, " + std::to_string(r.predictStats.build.decksCached) +
                     " of " + std::to_string(r.predictStats.build.decks) +
                     " whole-run decks from the deck cache."
               : std::string("Loaded from the store (built before).")) << "\n\n";
  else
    md << "Anchor steps: dVthn " << so.steps.vthnMv << " mV, dVthp " << so.steps.vthpMv
       << " mV, T " << so.steps.tempC << " C; anchor lattice " << so.latticeVthMv
       << " mV / " << so.latticeTempC << " C from " << so.latticeTempOriginC
       << " C; max distance " << so.policy.maxDistance << " in units of ("
       << so.scale.vthnMv << " mV, " << so.scale.vthpMv << " mV, " << so.scale.tempC
       << " C); kvt sign " << so.kvtSign << ".\n\n";
  md
     << "Median |relative error| of timing and power entries: " << pct(r.timingAndPower.median)
     << " over " << r.timingAndPower.count << " comparisons; " << r.withinFloorOnly
     << " of them are more than " << pct(o.relBound)
     << " off the direct value and pass through the noise floor.\n\n";
  md << "## Points\n\n| point | nearest run (base set) or anchor that served | distance (10 mV, 10 C "
        "units) | worst timing | worst power | worst capacitance | worst leakage |\n"
        "|---|---|---|---|---|---|---|\n";
  for (const auto& p : r.points) {
    std::string a = "-";
    double dist = 0;
    std::map<EntryKind, double> w;
    for (const auto& e : r.errors)
      if (e.point.scaledDistance(p) < 1e-9) {
        a = chr::conditionTag(e.anchor);
        dist = e.anchor.scaledDistance(p);
        w[e.info.kind] = std::max(w[e.info.kind], e.error);
      }
    md << "| " << chr::conditionTag(p) << " | " << a << " | " << dist << " | "
       << pct(w[EntryKind::Timing]) << " | " << pct(w[EntryKind::Power]) << " | "
       << pct(w[EntryKind::Capacitance]) << " | " << pct(w[EntryKind::Leakage]) << " |\n";
  }
  if (!r.anchors.empty()) {
    md << "\nAnchors built or loaded: ";
    for (const auto& a : r.anchors) md << chr::conditionTag(a) << " ";
    md << "\n";
  }
  md << "\nTransients of the direct runs at the held-out points: " << r.directTransients
     << "; prediction time for all points and cells: " << r.predictSeconds << " s.\n\n";
  md << "## Per cell and entry kind\n\n| cell | kind | entries | worst | median | histogram |"
        " worst entry |\n|---|---|---|---|---|---|---|\n";
  auto hist = [](const GroupStats& g) {
    std::ostringstream h;
    for (size_t b = 0; b < g.histogram.size(); ++b) h << (b ? " " : "") << g.histogram[b];
    return h.str();
  };
  for (const auto& [k, g] : r.byCellKind) {
    auto sp = k.find(' ');
    md << "| " << k.substr(0, sp) << " | " << k.substr(sp + 1) << " | " << g.count << " | "
       << pct(g.worst) << " | " << pct(g.median) << " | " << hist(g) << " | "
       << describe(g.worstEntry) << " |\n";
  }
  md << "\nHistogram bins of |relative error|: [0, 0.1%), [0.1, 0.3%), [0.3, 1%), "
        "[1, 2%), [2, 3%), [3, 5%), [5, 10%), [10, 30%), >= 30%.\n\n";
  md << "## Per arc (timing and power tables)\n\n| cell | arc (pin/related/pg/when) | "
        "tables | entries | worst | median | histogram |\n|---|---|---|---|---|---|---|\n";
  for (const auto& [k, g] : r.byArc) {
    auto s1 = k.find(' ');
    auto s2 = k.rfind(' ');
    md << "| " << k.substr(0, s1) << " | " << k.substr(s1 + 1, s2 - s1 - 1) << " | "
       << k.substr(s2 + 1) << " | " << g.count << " | " << pct(g.worst) << " | "
       << pct(g.median) << " | " << hist(g) << " |\n";
  }
  md << "\n## Models that served\n\n| kind model | entries x points |\n|---|---|\n";
  for (const auto& [k, n] : r.modelUse) md << "| " << k << " | " << n << " |\n";

  if (o.plots) {
    // One PNG per cell: histogram of log10 |relative error| for timing and power.
    std::map<std::string, std::vector<const EntryError*>> byCell;
    for (const auto& e : r.errors)
      if (e.info.kind == EntryKind::Timing || e.info.kind == EntryKind::Power)
        byCell[e.cell].push_back(&e);
    md << "\n## Plots\n\n";
    for (const auto& [cell, es] : byCell) {
      const std::string base = o.reportName + "_" + cell;
      const std::string dat = (fs::path(o.outDir) / (base + ".dat")).string();
      std::ostringstream d;
      const double lo = -6, hi = 0, w = 0.25;
      const int nb = static_cast<int>((hi - lo) / w) + 1;
      std::vector<int> ht(nb, 0), hp(nb, 0);
      for (const auto* e : es) {
        double x = std::log10(std::max(e->error, 1e-6));
        int b = std::clamp(static_cast<int>((x - lo) / w), 0, nb - 1);
        (e->info.table.find("power") != std::string::npos ? hp : ht)[b]++;
      }
      for (int b = 0; b < nb; ++b) d << lo + (b + 0.5) * w << " " << ht[b] << " " << hp[b] << "\n";
      spice::writeTextFileAtomic(dat, d.str());
      std::ostringstream gp;
      gp << "set terminal pngcairo size 800,450\nset output '" << base << ".png'\n"
         << "set title '" << cell << ": |relative error| predicted vs direct, "
         << r.points.size() << " held-out points' noenhanced\nset xlabel 'log10 |relative error|'\n"
         << "set ylabel 'entries x points'\nset style fill solid 0.6\nset boxwidth "
         << w * 0.45 << "\nset arrow from log10(" << o.relBound << "),graph 0 to log10("
         << o.relBound << "),graph 1 nohead dt 2\nplot '" << base
         << ".dat' using ($1-" << w * 0.22 << "):2 with boxes title 'timing', '' using ($1+"
         << w * 0.22 << "):3 with boxes title 'power'\n";
      const std::string gpf = (fs::path(o.outDir) / (base + ".gp")).string();
      spice::writeTextFileAtomic(gpf, gp.str());
      ProcessResult pr = runProcess({"gnuplot", base + ".gp"}, o.outDir);
      if (pr.exitCode != 0)
        warn("SNS", 75, "gnuplot failed on " + gpf + ": " + pr.output);
      else
        md << "![" << cell << "](" << base << ".png)\n";
      fs::remove(dat);
      fs::remove(gpf);
    }
  }
  const std::string path = (fs::path(o.outDir) / (o.reportName + ".md")).string();
  spice::writeTextFileAtomic(path, md.str());
  return path;
}

NoiseResult measureNoise(const std::vector<std::string>& cells, const chr::FlowOptions& flow,
                         const std::string& tightTstep, const std::string& tightOptions) {
  NoiseResult nr;
  nr.tightTstep = tightTstep;
  nr.tightOptions = tightOptions;
  chr::FlowOptions tight = flow;
  tight.charOptions.tstep = tightTstep;
  tight.charOptions.options = tightOptions;
  std::vector<std::pair<std::string, Condition>> pairs;
  for (const auto& c : cells) pairs.push_back({c, flow.charOptions.condition});
  auto a = characterisePairs(pairs, flow);
  auto b = characterisePairs(pairs, tight);
  std::map<std::string, std::vector<double>> rel;
  for (size_t i = 0; i < cells.size(); ++i) {
    EntryVector x = flattenCell(a[i].cell, cells[i]), y = flattenCell(b[i].cell, cells[i]);
    for (Eigen::Index k = 0; k < x.size(); ++k) {
      const EntryInfo& info = x.info[static_cast<size_t>(k)];
      const std::string kind = info.isConstraint() ? "constraint" : entryKindName(info.kind);
      const double d = std::abs(x.values(k) - y.values(k));
      if (d > nr.worstAbs[kind] || !nr.worstEntry.count(kind)) {
        nr.worstAbs[kind] = d;
        std::ostringstream os;
        os.precision(6);
        os << x.info[static_cast<size_t>(k)].name() << " default " << x.values(k)
           << " tight " << y.values(k);
        nr.worstEntry[kind] = os.str();
      }
      rel[kind].push_back(d / std::max(std::abs(y.values(k)), 1e-30));
    }
  }
  for (auto& [k, v] : rel) nr.medianRel[k] = median(v);
  return nr;
}

LeakageScatter measureLeakageScatter(const std::vector<std::string>& cells,
                                     const chr::FlowOptions& flow) {
  std::vector<double> temps;
  for (int t = static_cast<int>(Condition::kMinCharTempC); t <= Condition::kMaxCharTempC; ++t)
    temps.push_back(t);
  std::vector<std::pair<std::string, Condition>> pairs;
  for (double t : temps)
    for (const auto& c : cells) pairs.push_back({c, Condition{0, 0, t}});
  const std::vector<chr::CellResult> res =
      characterisePairs(pairs, flow, nullptr, nullptr, nullptr,
                        std::vector<bool>(pairs.size(), true));
  LeakageScatter out;
  const int half = 4;
  for (size_t ci = 0; ci < cells.size(); ++ci) {
    const size_t states = res[ci].cell.leakagePowers.size();
    for (size_t st = 0; st < states; ++st) {
      std::vector<double> v;
      for (size_t ti = 0; ti < temps.size(); ++ti)
        v.push_back(res[ti * cells.size() + ci].cell.leakagePowers.at(st).value);
      for (size_t i = half; i + half < temps.size(); ++i) {
        Eigen::MatrixXd a(2 * half + 1, 3);
        Eigen::VectorXd y(2 * half + 1);
        for (int k = -half; k <= half; ++k) {
          const double x = temps[i + k] - temps[i];
          a.row(k + half) << 1, x, x * x;
          y(k + half) = std::log(v[i + k]);
        }
        const Eigen::Vector3d c = a.colPivHouseholderQr().solve(y);
        const double r = std::abs(v[i] - std::exp(c(0)));
        if (r > 0.01 * v[i] && r > out.worstAbs) {
          out.worstAbs = r;
          std::ostringstream os;
          os.precision(3);
          os << cells[ci] << " " << res[ci].cell.leakagePowers[st].when << " at " << temps[i]
             << " C: " << v[i] << " nW, " << 100 * r / v[i] << "% off its trend";
          out.where = os.str();
        }
      }
    }
  }
  return out;
}

std::string stepStudy(const std::vector<std::string>& cells, const chr::FlowOptions& flow,
                      const std::vector<double>& steps, const NoiseResult& noise,
                      const ValidateOptions& o) {
  const Condition b = flow.charOptions.condition;
  std::vector<std::pair<std::string, Condition>> pairs;
  for (const auto& cell : cells) {
    pairs.push_back({cell, b});
    for (double h : steps) {
      pairs.push_back({cell, {b.dVthnMv + h, b.dVthpMv, b.tempC}});
      pairs.push_back({cell, {b.dVthnMv - h, b.dVthpMv, b.tempC}});
      pairs.push_back({cell, {b.dVthnMv, b.dVthpMv + h, b.tempC}});
      pairs.push_back({cell, {b.dVthnMv, b.dVthpMv - h, b.tempC}});
      pairs.push_back({cell, {b.dVthnMv, b.dVthpMv, b.tempC + h}});
      pairs.push_back({cell, {b.dVthnMv, b.dVthpMv, b.tempC - h}});
    }
  }
  auto res = characterisePairs(pairs, flow);
  std::ostringstream md;
  md.precision(4);
  md << "# Step-size study (`yaps validate --step-study`)\n\nBase " << chr::conditionTag(b)
     << "; steps tried (mV for Vth, C for T):";
  for (double h : steps) md << " " << h;
  md << ". Per entry the central difference D(h) is fitted as f' + f'''h^2/6 and "
        "`chooseStepSize` minimises |f'''|h^2/6 + noise/h with the entry kind's measured "
        "noise (largest |default - tight| run difference: ";
  for (const auto& [k, v] : noise.worstAbs) md << k << " " << v << "; ";
  md << ").\n\n| cell | axis | kind | entries | median h* | 10th pct h* | 90th pct h* | "
        "median |D(hmax)-D(hmin)|/|D(hmin)| |\n|---|---|---|---|---|---|---|---|\n";
  const size_t per = 1 + 6 * steps.size();
  const char* axes[3] = {"dVthn", "dVthp", "T"};
  for (size_t ci = 0; ci < cells.size(); ++ci) {
    EntryVector base = flattenCell(res[ci * per].cell, cells[ci]);
    std::vector<EntryVector> ev;
    for (size_t j = 1; j < per; ++j) ev.push_back(flattenCell(res[ci * per + j].cell, cells[ci]));
    for (int ax = 0; ax < 3; ++ax) {
      std::map<std::string, std::vector<double>> hs, spread;
      for (Eigen::Index k = 0; k < base.size(); ++k) {
        const EntryKind kind = base.info[static_cast<size_t>(k)].kind;
        if (kind == EntryKind::Capacitance) continue;
        std::vector<DerivativeAtStep> d;
        for (size_t s = 0; s < steps.size(); ++s) {
          double plus = ev[6 * s + 2 * ax].values(k), minus = ev[6 * s + 2 * ax + 1].values(k);
          d.push_back({steps[s], (plus - minus) / (2 * steps[s])});
        }
        auto it = noise.worstAbs.find(entryKindName(kind));
        double eps = it != noise.worstAbs.end() ? it->second : 0.0;
        if (eps <= 0) eps = 1e-12;
        if (std::abs(d.front().derivative) < 1e-300) continue;
        StepChoice sc = chooseStepSize(d, eps, steps.front(), steps.back());
        hs[entryKindName(kind)].push_back(sc.step);
        spread[entryKindName(kind)].push_back(std::abs(d.back().derivative - d.front().derivative) /
                                              std::abs(d.front().derivative));
      }
      for (auto& [kind, v] : hs) {
        std::sort(v.begin(), v.end());
        md << "| " << cells[ci] << " | " << axes[ax] << " | " << kind << " | " << v.size()
           << " | " << v[v.size() / 2] << " | " << v[v.size() / 10] << " | "
           << v[v.size() * 9 / 10] << " | " << pct(median(spread[kind])) << " |\n";
      }
    }
  }
  fs::create_directories(o.outDir);
  const std::string path = (fs::path(o.outDir) / (o.reportName + "_steps.md")).string();
  spice::writeTextFileAtomic(path, md.str());
  return path;
}

} // namespace yaps
