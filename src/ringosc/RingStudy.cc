// SPDX-License-Identifier: Apache-2.0
#include "ringosc/RingStudy.hh"

#include "spice/DeckTemplate.hh"
#include "util/Message.hh"
#include "util/Process.hh"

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
      configs_(standardConfigs()), runner_(options_.runner) {
  for (int c = 0; c < static_cast<int>(configs_.size()); ++c)
    for (int p = 0; p < static_cast<int>(configs_[c].points.size()); ++p)
      for (int m = 0; m < static_cast<int>(ringMeasureNames().size()); ++m)
        rows_.push_back({c, p, m,
                         configs_[c].name + "@" + configs_[c].points[p].label() +
                             ":" + ringMeasureNames()[m]});
}

Eigen::VectorXd RingStudy::measures(const Eigen::Vector3d &x,
                                    const std::vector<int> &needed,
                                    const DeviceOffsets &mismatch) const {
  std::set<std::pair<int, int>> decks;
  for (int r = 0; r < static_cast<int>(rows_.size()); ++r)
    if (needed.empty() || std::count(needed.begin(), needed.end(), r))
      decks.insert({rows_[r].config, rows_[r].point});
  std::vector<spice::DeckJob> jobs;
  std::vector<std::pair<int, int>> order(decks.begin(), decks.end());
  for (auto [c, p] : order)
    jobs.push_back(buildRingDeck(ring_, configs_[c], configs_[c].points[p],
                                 toCondition(x), mismatch));
  std::vector<spice::DeckResult> res = runner_.run(jobs);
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
  nominal_ = measures(Eigen::Vector3d::Zero());
  jac0_ = jacobian(Eigen::Vector3d::Zero());
  scaled_ = jac0_;
  for (Eigen::Index r = 0; r < scaled_.rows(); ++r)
    for (int a = 0; a < 3; ++a)
      scaled_(r, a) = jac0_(r, a) / nominal_(r) * options_.unit(a);
  ranked_ = rankTriples(scaled_);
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
  prob.measures = [&](const Eigen::Vector3d &x) {
    Eigen::VectorXd y = measures(x, needed);
    for (Eigen::Index r = 0; r < y.size(); ++r)
      if (!std::isfinite(y(r)))
        y(r) = nominal_(r); // rows outside the triple are not used
    return y;
  };
  prob.jacobian = [&](const Eigen::Vector3d &x) {
    if (x.isZero())
      return jac0_;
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
  auto devices = ring_.devices();
  for (int chip = 0; chip < options_.chips; ++chip) {
    ChipResult cr;
    cr.truth = Eigen::Vector3d(options_.globalSigmaMv * gauss(rng),
                               options_.globalSigmaMv * gauss(rng),
                               options_.globalSigmaC * gauss(rng));
    DeviceOffsets mm;
    for (const auto &d : devices)
      mm[d.name] = options_.pelgromMvUm / std::sqrt(d.wUm * d.lUm) * gauss(rng);
    Eigen::VectorXd y = measures(cr.truth, {}, mm);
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
  study.anchor();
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
     << "| measure | nominal | ΔVthn | ΔVthp | ΔT |\n|---|---|---|---|---|\n";
  for (size_t r = 0; r < study.rows().size(); ++r) {
    md << "| " << study.rows()[r].name << " | " << f3(study.nominal()(r), "%.6g");
    for (int a = 0; a < 3; ++a)
      md << " | " << f3(100 * study.scaledSensitivity()(r, a), "%+.3f");
    md << " |\n";
  }
  md << "\n## Best triples by cond(A) = ‖A‖₂·‖A⁻¹‖₂\n\n| rank | rows | cond(A) |\n|---|---|---|\n";
  for (size_t k = 0; k < std::min<size_t>(10, study.ranked().size()); ++k) {
    const auto &t = study.ranked()[k];
    md << "| " << k + 1 << " | " << study.rows()[t.rows[0]].name << ", "
       << study.rows()[t.rows[1]].name << ", " << study.rows()[t.rows[2]].name
       << " | " << f3(t.cond, "%.1f") << " |\n";
  }
  md << "\n## Injected sets (best triple, Newton from the nominal anchor)\n\n"
     << "Stops when every step component is below " << o.solver.toleranceVthMv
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
         << " cond = " << f3(it.cond, "%.1f") << (it.limited ? " (limited)" : "") << "\n";
  }
  md << "```\n";
  if (!rep.chips.empty()) {
    md << "\n## Averaging over the top m triples (" << rep.chips.size() << " chips)\n\n"
       << "Chip = global (ΔVthn, ΔVthp, ΔT) ~ N(0, " << o.globalSigmaMv << " mV, "
       << o.globalSigmaMv << " mV, " << o.globalSigmaC << " °C) + per-device "
       << "mismatch through delvto, Pelgrom σ = " << o.pelgromMvUm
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
    auto tmp = std::filesystem::temp_directory_path() / "yaps_ro_plot";
    std::filesystem::create_directories(tmp);
    spice::writeTextFileAtomic((tmp / "topm.dat").string(), dat.str());
    std::string gp =
        "set terminal pngcairo size 800,500\nset output '" +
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
