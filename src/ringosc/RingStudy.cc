// SPDX-License-Identifier: Apache-2.0
#include "ringosc/RingStudy.hh"

#include "spice/DeckTemplate.hh"
#include "util/Message.hh"
#include "util/Process.hh"
#include "util/TempDir.hh"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <limits>
#include <random>
#include <set>
#include <sstream>

namespace yaps::ro {

namespace {

Condition toCondition(const Eigen::Vector3d &x) {
  return Condition{x(0), x(1), Condition::kReferenceTempC + x(2)};
}

std::string f3(double v, const char *f = "%.3f") {
  char buf[64];
  std::snprintf(buf, sizeof buf, f, v);
  return buf;
}

} // namespace

RingStudy::RingStudy(StudyOptions options)
    : options_(std::move(options)), ring_(RingNetlist::loadFromKit()),
      runner_(options_.runner), delvto_(options_.vthDefinition) {
  for (const auto &c : standardConfigs())
    if (options_.configNames.empty() ||
        std::count(options_.configNames.begin(), options_.configNames.end(), c.name))
      configs_.push_back(c);
  for (auto &c : configs_)
    if (options_.maxPoints > 0 && static_cast<int>(c.points.size()) > options_.maxPoints)
      c.points.resize(static_cast<size_t>(options_.maxPoints));
  for (auto &c : configs_)
    for (auto &p : c.points) {
      if (options_.skipCycles > 0)
        p.skipCycles = options_.skipCycles;
      if (options_.cycles > 0)
        p.cycles = options_.cycles;
      if (options_.stepsPerPeriod > 0)
        p.stepsPerPeriod = options_.stepsPerPeriod;
    }
  if (configs_.empty())
    throw UserError("RO", 115, "no ring configuration matches the requested names");
  for (int c = 0; c < static_cast<int>(configs_.size()); ++c)
    for (int p = 0; p < static_cast<int>(configs_[c].points.size()); ++p)
      for (int m = 0; m < static_cast<int>(ringMeasureNames().size()); ++m)
        rows_.push_back({c, p, m,
                         configs_[c].name + "@" + configs_[c].points[p].label() +
                             ":" + ringMeasureNames()[m]});
}

double RingStudy::periodRatio(int config, int point, const Eigen::Vector3d &x) const {
  // Predicted period / nominal from the anchor's frequency sensitivity
  // (exponential, as for sub-threshold currents); 1 before the anchor.
  if (jac0_.size() == 0)
    return 1.0;
  for (int r = 0; r < static_cast<int>(rows_.size()); ++r)
    if (rows_[r].config == config && rows_[r].point == point && rows_[r].measure == 0)
      return std::exp(-jac0_.row(r).dot(x) / nominal_(r));
  return 1.0;
}

Eigen::VectorXd RingStudy::measures(const Eigen::Vector3d &x,
                                    const std::vector<int> &needed,
                                    const DeviceOffsets &mismatch, int cyclesFactor,
                                    int stepFactor) const {
  std::set<std::pair<int, int>> decks;
  for (int r = 0; r < static_cast<int>(rows_.size()); ++r)
    if (needed.empty() || std::count(needed.begin(), needed.end(), r))
      decks.insert({rows_[r].config, rows_[r].point});
  std::vector<std::pair<int, int>> order(decks.begin(), decks.end());
  if (x(0) != 0 || x(1) != 0 || !mismatch.empty())
    chr::calibrateDelvto(delvto_, ring_.deviceSizes(), {toCondition(x).tempC},
                         options_.runner);
  auto build = [&](double extra) {
    std::vector<spice::DeckJob> jobs;
    for (auto [c, p] : order) {
      SupplyPoint sp = configs_[c].points[p];
      sp.cycles *= cyclesFactor;
      sp.stepsPerPeriod *= stepFactor;
      // The stop time is rounded up to a power of sqrt(2) with 10 % margin, so
      // that the decks of nearby conditions share their length; the step
      // follows the predicted period itself (a smooth function of x).
      double ratio = periodRatio(c, p, x);
      double stop = std::pow(std::sqrt(2.0), std::ceil(std::log(1.1 * ratio) / std::log(std::sqrt(2.0))));
      jobs.push_back(buildRingDeck(ring_, configs_[c], sp, toCondition(x), delvto_, mismatch,
                                   extra * stop, ratio));
    }
    return jobs;
  };
  std::vector<spice::DeckResult> res;
  try {
    res = runner_.run(build(1.0));
  } catch (const InternalError &e) {
    // A window too short for a slow condition fails its measures: once more
    // with three times the stop time; a second failure names the deck.
    warn("RO", 116, std::string("retrying with 3x stop time: ") + e.what());
    res = runner_.run(build(3.0));
  }
  Eigen::VectorXd y = Eigen::VectorXd::Constant(
      static_cast<Eigen::Index>(rows_.size()), std::numeric_limits<double>::quiet_NaN());
  for (size_t k = 0; k < order.size(); ++k) {
    const auto &pm = res[k].points.at(0);
    for (int r = 0; r < static_cast<int>(rows_.size()); ++r) {
      if (rows_[r].config != order[k].first || rows_[r].point != order[k].second)
        continue;
      const std::string &name = ringMeasureNames()[rows_[r].measure];
      double v = pm.at(name);
      if (!std::isfinite(v) || v <= 0)
        throw UserError("RO", 110, "deck '" + res[k].name + "': measure '" + name +
                                       "' is " + std::to_string(v) +
                                       " (the ring did not oscillate over the window)");
      y(r) = v;
    }
  }
  return y;
}

Eigen::MatrixXd RingStudy::jacobian(const Eigen::Vector3d &x,
                                    const std::vector<int> &needed) const {
  const auto n = static_cast<Eigen::Index>(rows_.size());
  Eigen::MatrixXd j = Eigen::MatrixXd::Constant(n, 3, std::numeric_limits<double>::quiet_NaN());
  for (int a = 0; a < 3; ++a) {
    Eigen::Vector3d d = Eigen::Vector3d::Zero();
    d(a) = options_.diffStep(a);
    Eigen::VectorXd yp = measures(x + d, needed), ym = measures(x - d, needed);
    j.col(a) = (yp - ym) / (2 * options_.diffStep(a));
  }
  return j;
}

void RingStudy::anchor() {
  if (noise_.empty())
    measureNoise();
  nominal_ = measures(Eigen::Vector3d::Zero());
  jac0_ = jacobian(Eigen::Vector3d::Zero());
  scaled_ = jac0_;
  for (Eigen::Index r = 0; r < scaled_.rows(); ++r)
    for (int a = 0; a < 3; ++a)
      scaled_(r, a) = jac0_(r, a) / nominal_(r) * options_.unit(a);
  std::vector<int> usable;
  for (int r = 0; r < static_cast<int>(rows_.size()); ++r)
    if (rowUsable(r))
      usable.push_back(r);
  Eigen::MatrixXd sub(static_cast<Eigen::Index>(usable.size()), 3);
  for (size_t k = 0; k < usable.size(); ++k)
    sub.row(static_cast<Eigen::Index>(k)) = scaled_.row(usable[k]);
  ranked_ = rankTriples(sub);
  for (auto &t : ranked_)
    for (auto &r : t.rows)
      r = usable[static_cast<size_t>(r)];
  if (ranked_.empty())
    throw UserError("RO", 117, "fewer than three usable measures to rank");
  const auto &b = ranked_.front();
  info("RO", 118, "cond(A) of the best of " + std::to_string(ranked_.size()) +
                      " triples = " + f3(b.cond, "%.2f") + ": " + rows_[b.rows[0]].name +
                      ", " + rows_[b.rows[1]].name + ", " + rows_[b.rows[2]].name);
}

bool RingStudy::rowUsable(int row) const {
  return !noise_.empty() && noise_[static_cast<size_t>(row)].worst() < options_.noiseLimit;
}

void RingStudy::measureNoise() {
  Eigen::VectorXd base = measures(Eigen::Vector3d::Zero());
  Eigen::VectorXd c2 = measures(Eigen::Vector3d::Zero(), {}, {}, 2, 1);
  Eigen::VectorXd s2 = measures(Eigen::Vector3d::Zero(), {}, {}, 1, 2);
  noise_.assign(rows_.size(), {});
  for (size_t r = 0; r < rows_.size(); ++r) {
    auto i = static_cast<Eigen::Index>(r);
    noise_[r].cycles2x = c2(i) / base(i) - 1;
    noise_[r].step2x = s2(i) / base(i) - 1;
    info("RO", 119, "noise " + rows_[r].name + ": 2x cycles " +
                        f3(100 * noise_[r].cycles2x, "%+.4f") + " %, step/2 " +
                        f3(100 * noise_[r].step2x, "%+.4f") + " %");
  }
}

InjectedResult RingStudy::recover(const Eigen::Vector3d &injected) const {
  if (ranked_.empty())
    throw InternalError("RO", 111, "recover() before anchor()");
  auto t0 = std::chrono::steady_clock::now();
  InjectedResult out;
  out.injected = injected;
  const auto &rows = ranked_.front().rows;
  std::vector<int> needed(rows.begin(), rows.end());
  Eigen::VectorXd target = measures(injected, needed);
  InverseProblem prob;
  prob.nominal = nominal_;
  int iteration = 0;
  prob.measures = [&](const Eigen::Vector3d &x) {
    info("RO", 122, "  iteration " + std::to_string(++iteration) + " at x = (" + f3(x(0)) +
                        ", " + f3(x(1)) + ", " + f3(x(2)) + ")");
    if (x.isZero())
      return Eigen::VectorXd(nominal_);
    Eigen::VectorXd y = measures(x, needed);
    for (Eigen::Index r = 0; r < y.size(); ++r)
      if (!std::isfinite(y(r)))
        y(r) = nominal_(r); // rows outside the triple are not used
    return y;
  };
  info("RO", 120, "injected " + f3(injected(0), "%.1f") + ", " + f3(injected(1), "%.1f") +
                      ", " + f3(injected(2), "%.1f") + ": triple cond(A) = " +
                      f3(ranked_.front().cond, "%.2f"));
  prob.jacobian = [&](const Eigen::Vector3d &x) {
    if (x.isZero())
      return jac0_;
    info("RO", 121, "  new Jacobian at x = (" + f3(x(0)) + ", " + f3(x(1)) + ", " + f3(x(2)) + ")");
    Eigen::MatrixXd j = jacobian(x, needed);
    for (Eigen::Index r = 0; r < j.rows(); ++r)
      if (!std::isfinite(j(r, 0)))
        j.row(r) = jac0_.row(r);
    return j;
  };
  for (Eigen::Index r = 0; r < target.size(); ++r)
    if (!std::isfinite(target(r)))
      target(r) = nominal_(r);
  out.solve = solveIterative(prob, target, rows, Eigen::Vector3d::Zero(), options_.solver);
  out.recovered = out.solve.estimate;
  out.error = out.recovered - injected;
  out.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
  return out;
}

std::vector<ChipResult> RingStudy::chipStudy() const {
  std::mt19937_64 rng(options_.seed);
  std::normal_distribution<double> gauss(0.0, 1.0);
  std::uniform_real_distribution<double> uni(0.0, 1.0);
  InverseProblem lin;
  lin.nominal = nominal_;
  lin.measures = [&](const Eigen::Vector3d &x) -> Eigen::VectorXd {
    return nominal_ + jac0_ * x;
  };
  lin.jacobian = [&](const Eigen::Vector3d &) -> Eigen::MatrixXd { return jac0_; };
  size_t maxM = *std::max_element(options_.topM.begin(), options_.topM.end());
  maxM = std::min(maxM, ranked_.size());
  std::vector<ChipResult> out;
  std::vector<RingNetlist::RingDevice> devices = ring_.devices(RingTopology::Standard);
  for (const auto &d : ring_.devices(RingTopology::LeakPullUp))
    if (std::none_of(devices.begin(), devices.end(), [&](const auto &e) { return e.name == d.name; }))
      devices.push_back(d);
  std::vector<int> usable;
  for (int r = 0; r < static_cast<int>(rows_.size()); ++r)
    if (rowUsable(r))
      usable.push_back(r);
  for (int chip = 0; chip < options_.chips; ++chip) {
    ChipResult cr;
    cr.truth = Eigen::Vector3d(options_.globalSigmaMv * gauss(rng),
                               options_.globalSigmaMv * gauss(rng),
                               options_.globalSigmaC * gauss(rng));
    DeviceOffsets mm;
    for (const auto &d : devices)
      mm[d.name] = options_.pelgromMvUm / std::sqrt(d.wUm * d.lUm) * gauss(rng);
    Eigen::VectorXd y = measures(cr.truth, usable, mm);
    for (Eigen::Index r = 0; r < y.size(); ++r)
      if (!std::isfinite(y(r)))
        y(r) = nominal_(r); // unusable rows are never in a ranked triple
    for (Eigen::Index r = 0; r < y.size(); ++r)
      if (rows_[r].measure == 0) // frequency counter: whole counts per gate
        y(r) = std::floor(y(r) * options_.counterGateS + uni(rng)) / options_.counterGateS;
    InverseOptions lo = options_.solver;
    lo.maxStepVthMv = lo.maxStepTempC = 1e9; // linear model: no curvature
    for (int m : options_.topM) {
      AveragedEstimate avg = averageTopM(lin, y, ranked_, std::min<size_t>(m, maxM),
                                         Eigen::Vector3d::Zero(), lo);
      cr.errorByM.push_back(avg.mean - cr.truth);
    }
    info("RO", 112, "chip " + std::to_string(chip + 1) + "/" +
                        std::to_string(options_.chips) + " done");
    out.push_back(cr);
  }
  return out;
}

std::vector<Eigen::Vector3d> injectedSets() {
  return {{-30, 30, 40}, {40, -30, 40}, {25, 40, 80}, {-30, -30, 50}};
}

StudyReport runRingStudy(RingStudy &study, bool reduced) {
  auto t0 = std::chrono::steady_clock::now();
  StudyReport rep;
  rep.reduced = reduced;
  study.anchor(); // measures the rows' noise first, reduced or not
  for (const auto &s : injectedSets()) {
    rep.injected.push_back(study.recover(s));
    const auto &r = rep.injected.back();
    info("RO", 114, "injected (" + f3(s(0), "%.0f") + ", " + f3(s(1), "%.0f") + ", " +
                        f3(s(2), "%.0f") + "): recovered (" + f3(r.recovered(0)) + ", " +
                        f3(r.recovered(1)) + ", " + f3(r.recovered(2)) + ")");
  }
  if (study.options().chips > 0)
    rep.chips = study.chipStudy();
  rep.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
  return rep;
}

void writeRingReport(const std::string &path, const RingStudy &study,
                     const StudyReport &rep) {
  const auto &o = study.options();
  std::ostringstream md;
  md << "# Ring-oscillator estimation of (ΔVthn, ΔVthp, ΔT)\n\n"
     << "Generated by `yaps ro-report" << (rep.reduced ? " --reduced" : "")
     << "` in " << f3(rep.seconds, "%.0f") << " s; every number below comes from "
     << "ngspice runs of decks/ring.sp (sky130 tt, the kit's cell netlists). "
     << "Method and designs: docs/ringosc.md.\n\n## Configurations\n\n"
     << "| config | kind | supply points VPWR/KAPWR (V) | frequency limited by |\n|---|---|---|---|\n";
  for (const auto &c : study.configs()) {
    std::string pts;
    for (const auto &p : c.points)
      pts += (pts.empty() ? "" : ", ") + p.label();
    md << "| " << c.name << " | " << c.kind << " | " << pts << " | " << c.limiting << " |\n";
  }
  md << "\n## Nominal measures and relative sensitivities\n\n"
     << "Central differences ±" << f3(o.diffStep(0), "%.0f") << " mV / ±"
     << f3(o.diffStep(2), "%.0f") << " °C around (0, 0, 25 °C); columns in % per "
     << f3(o.unit(0), "%.0f") << " mV, " << f3(o.unit(1), "%.0f") << " mV, "
     << f3(o.unit(2), "%.0f") << " °C. ΔVthp > 0 raises |Vthp|.\n\n"
     << "Noise: relative change of the nominal measure with twice the cycles and "
     << "with half the step; rows with noise above " << f3(100 * o.noiseLimit, "%.2f")
     << " % are not ranked.\n\n"
     << "| measure | nominal | ΔVthn | ΔVthp | ΔT | noise 2x cycles % | noise step/2 % |\n"
     << "|---|---|---|---|---|---|---|\n";
  for (size_t r = 0; r < study.rows().size(); ++r) {
    md << "| " << study.rows()[r].name << " | " << f3(study.nominal()(r), "%.6g");
    for (int a = 0; a < 3; ++a)
      md << " | " << f3(100 * study.scaledSensitivity()(r, a), "%+.3f");
    if (study.noise().empty())
      md << " | - | - |\n";
    else
      md << " | " << f3(100 * study.noise()[r].cycles2x, "%+.4f") << " | "
         << f3(100 * study.noise()[r].step2x, "%+.4f") << " |\n";
  }
  md << "\n## Best triples by cond(A) = ‖A‖₂·‖A⁻¹‖₂\n\n| rank | rows | cond(A) |\n|---|---|---|\n";
  for (size_t k = 0; k < std::min<size_t>(10, study.ranked().size()); ++k) {
    const auto &t = study.ranked()[k];
    md << "| " << k + 1 << " | " << study.rows()[t.rows[0]].name << ", "
       << study.rows()[t.rows[1]].name << ", " << study.rows()[t.rows[2]].name
       << " | " << f3(t.cond, "%.1f") << " |\n";
  }
  std::string policy =
      o.solver.relinearise == Relinearise::Always
          ? "a new Jacobian (six runs) at every estimate (Newton)"
      : o.solver.relinearise == Relinearise::Never
          ? "the nominal-anchor Jacobian throughout (chord iteration)"
          : "chord steps on the last Jacobian, a new one (six runs) at the estimate when a "
            "step is more than " + f3(o.solver.slowRatio, "%.2g") +
                " times the one before";
  md << "\n## Injected sets (best triple, iterated from the nominal anchor)\n\n"
     << "Linearisation: " << policy << ". Stops when every step component is below " << o.solver.toleranceVthMv
     << " mV / " << o.solver.toleranceTempC << " °C; step limits "
     << o.solver.maxStepVthMv << " mV / " << o.solver.maxStepTempC << " °C.\n\n"
     << "| injected (mV, mV, °C) | recovered | error | iterations | converged | s |\n|---|---|---|---|---|---|\n";
  auto v3 = [](const Eigen::Vector3d &v, const char *f) {
    return "(" + f3(v(0), f) + ", " + f3(v(1), f) + ", " + f3(v(2), f) + ")";
  };
  for (const auto &r : rep.injected)
    md << "| " << v3(r.injected, "%.0f") << " | " << v3(r.recovered, "%.3f") << " | "
       << v3(r.error, "%+.3f") << " | " << r.solve.history.size() << " | "
       << (r.solve.converged ? "yes" : "no") << " | " << f3(r.seconds, "%.0f") << " |\n";
  md << "\nIterations:\n\n```\n";
  for (const auto &r : rep.injected) {
    md << "set " << v3(r.injected, "%.0f") << "\n";
    int k = 0;
    for (const auto &it : r.solve.history)
      md << "  it " << ++k << ": x = " << v3(it.estimate, "%.3f") << " step = "
         << v3(it.step, "%+.3f") << " |res| = " << f3(it.residualNorm, "%.3e")
         << " cond = " << f3(it.cond, "%.1f") << (it.limited ? " (limited)" : "")
         << (it.relinearised ? " (new Jacobian)" : "") << "\n";
  }
  md << "```\n";
  if (!rep.chips.empty()) {
    md << "\n## Averaging over the top m triples (" << rep.chips.size() << " chips)\n\n"
       << "Chip = global (ΔVthn, ΔVthp, ΔT) ~ N(0, " << o.globalSigmaMv << " mV, "
       << o.globalSigmaMv << " mV, " << o.globalSigmaC << " °C) + per-device "
       << "mismatch (a constant-current threshold offset, applied through the calibrated delvto), Pelgrom σ = " << o.pelgromMvUm
       << " mV·µm / sqrt(W·L) on every transistor (e.g. 20 mV for 0.42/0.15) + a "
       << "frequency counter of " << o.counterGateS * 1e3
       << " ms gate (whole counts, random phase). Estimates: the nominal-anchor "
       << "linearisation of each of the top m triples, averaged (the second paper's "
       << "one-shot estimate).\n\n"
       << "| m | param | mean error | σ | worst |abs| |\n|---|---|---|---|---|\n";
    const char *pn[3] = {"ΔVthn mV", "ΔVthp mV", "ΔT °C"};
    std::ostringstream dat;
    for (size_t k = 0; k < o.topM.size(); ++k) {
      dat << o.topM[k];
      for (int a = 0; a < 3; ++a) {
        double s = 0, s2 = 0, w = 0;
        for (const auto &c : rep.chips) {
          double e = c.errorByM[k](a);
          s += e;
          s2 += e * e;
          w = std::max(w, std::abs(e));
        }
        double n = static_cast<double>(rep.chips.size());
        double mean = s / n, sd = std::sqrt(std::max(0.0, s2 / n - mean * mean));
        md << "| " << o.topM[k] << " | " << pn[a] << " | " << f3(mean, "%+.2f") << " | "
           << f3(sd, "%.2f") << " | " << f3(w, "%.2f") << " |\n";
        dat << " " << sd << " " << w;
      }
      dat << "\n";
    }
    std::filesystem::path png = std::filesystem::path(path).parent_path() / "ro_topm.png";
    ScopedTempDir plotDir("yaps-ro-plot");
    const std::filesystem::path tmp = plotDir.path();
    spice::writeTextFileAtomic((tmp / "topm.dat").string(), dat.str());
    std::string gp =
        "set terminal png size 800,500\nset output '" +
        std::filesystem::absolute(png).string() +
        "'\nset xlabel 'top m triples averaged'\nset ylabel 'error (mV or degC)'\n"
        "set key top right\nset grid\nset logscale x\n"
        "plot 'topm.dat' u 1:2 w lp t 'sigma dVthn', '' u 1:4 w lp t 'sigma dVthp', "
        "'' u 1:6 w lp t 'sigma dT', '' u 1:3 w lp dt 2 t 'worst dVthn', "
        "'' u 1:5 w lp dt 2 t 'worst dVthp', '' u 1:7 w lp dt 2 t 'worst dT'\n";
    spice::writeTextFileAtomic((tmp / "topm.gp").string(), gp);
    ProcessResult pr = runProcess({"gnuplot", "topm.gp"}, tmp.string());
    if (pr.exitCode != 0)
      throw UserError("RO", 113, "gnuplot failed on the averaging plot: " + pr.output);
    md << "\n![averaging](" << png.filename().string() << ")\n";
  }
  spice::writeTextFileAtomic(path, md.str());
}

} // namespace yaps::ro
