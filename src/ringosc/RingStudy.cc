// SPDX-License-Identifier: Apache-2.0
#include "ringosc/RingStudy.hh"

#include "ringosc/KitMismatch.hh"

#include "spice/DeckTemplate.hh"
#include "util/Message.hh"
#include "util/Process.hh"
#include "util/TempDir.hh"

#include <algorithm>
#include <atomic>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <limits>
#include <random>
#include <set>
#include <sstream>
#include <thread>

namespace yaps::ro {

namespace {

// The papers the study follows, cited by title.
constexpr const char *kIteratingPaper =
    "A Method of Estimating Process Variation and Chip Temperature Using a Reconfigurable Ring "
    "Oscillator";
constexpr const char *kAveragingPaper =
    "Area Efficient Device-Parameter Estimation using Sensitivity-Configurable Ring Oscillator";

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
      if (!options_.spiceOptions.empty())
        p.spiceOptions = options_.spiceOptions;
    }
  if (configs_.empty())
    throw UserError("RO", 115, "no ring configuration matches the requested names");
  std::map<std::string, KitMismatch> kits;
  for (auto t : {RingTopology::Standard, RingTopology::LeakPullUp})
    for (const auto &d : ring_.devices(t)) {
      auto it = kits.find(d.model);
      if (it == kits.end())
        it = kits.emplace(d.model, KitMismatch::load(d.model)).first;
      sigmaMv_[d.name] = it->second.sigmaMv(d.wUm, d.lUm);
    }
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
                                    int stepFactor, const spice::NgspiceRunner *runner) const {
  return measuresAt({{x, needed, mismatch, cyclesFactor, stepFactor}}, runner).front();
}

std::vector<Eigen::VectorXd> RingStudy::measuresAt(const std::vector<MeasureRequest> &requests,
                                                   const spice::NgspiceRunner *runner) const {
  // Every request's decks in one pool, so that a slow deck of one condition
  // runs beside the others' instead of after them.
  struct Deck {
    size_t request;
    int config, point;
  };
  std::vector<Deck> decks;
  for (size_t q = 0; q < requests.size(); ++q) {
    std::set<std::pair<int, int>> points;
    for (int r = 0; r < static_cast<int>(rows_.size()); ++r)
      if (requests[q].needed.empty() ||
          std::count(requests[q].needed.begin(), requests[q].needed.end(), r))
        points.insert({rows_[r].config, rows_[r].point});
    for (auto [c, p] : points)
      decks.push_back({q, c, p});
  }
  const spice::NgspiceRunner &pool = runner ? *runner : runner_;
  // The temperatures the delvto map lacks are calibrated into a map of
  // their own on this pool, outside the lock, then added: the chip study
  // runs measures() from several threads, which share the map.
  {
    std::vector<double> temps;
    const auto sizes = ring_.deviceSizes();
    {
      std::lock_guard<std::mutex> guard(*delvtoLock_);
      for (const auto &q : requests)
        if ((q.x(0) != 0 || q.x(1) != 0) &&
            std::any_of(sizes.begin(), sizes.end(), [&](const chr::DeviceSize &d) {
              return !delvto_.has(d, toCondition(q.x).tempC);
            }))
          temps.push_back(toCondition(q.x).tempC);
    }
    if (!temps.empty()) {
      chr::DelvtoMap fresh(delvto_.definition());
      chr::calibrateDelvto(fresh, sizes, temps, pool.config());
      std::lock_guard<std::mutex> guard(*delvtoLock_);
      for (const auto &[key, curve] : fresh.curves())
        if (!delvto_.has(key.first, key.second))
          delvto_.add(key.first, key.second, curve);
    }
  }
  auto build = [&](double extra) {
    std::lock_guard<std::mutex> guard(*delvtoLock_);
    std::vector<spice::DeckJob> jobs;
    for (const Deck &d : decks) {
      const MeasureRequest &q = requests[d.request];
      SupplyPoint sp = configs_[d.config].points[d.point];
      sp.cycles *= q.cyclesFactor;
      sp.stepsPerPeriod *= q.stepFactor;
      // The stop time is rounded up to a power of sqrt(2) with 10 % margin, so
      // that the decks of nearby conditions share their length; the step
      // follows the predicted period itself (a smooth function of x).
      double ratio = periodRatio(d.config, d.point, q.x);
      double stop = std::pow(std::sqrt(2.0), std::ceil(std::log(1.1 * ratio) / std::log(std::sqrt(2.0))));
      jobs.push_back(buildRingDeck(ring_, configs_[d.config], sp, toCondition(q.x), delvto_,
                                   q.mismatch, extra * stop, ratio));
    }
    return jobs;
  };
  std::vector<spice::DeckResult> res;
  try {
    res = pool.run(build(1.0));
  } catch (const InternalError &e) {
    // A window too short for a slow condition fails its measures: once more
    // with three times the stop time; a second failure names the deck.
    warn("RO", 116, std::string("retrying with 3x stop time: ") + e.what());
    res = pool.run(build(3.0));
  }
  std::vector<Eigen::VectorXd> out(
      requests.size(), Eigen::VectorXd::Constant(static_cast<Eigen::Index>(rows_.size()),
                                                 std::numeric_limits<double>::quiet_NaN()));
  for (size_t k = 0; k < decks.size(); ++k) {
    const auto &pm = res[k].points.at(0);
    for (int r = 0; r < static_cast<int>(rows_.size()); ++r) {
      if (rows_[r].config != decks[k].config || rows_[r].point != decks[k].point)
        continue;
      const std::string &name = ringMeasureNames()[rows_[r].measure];
      double v = pm.at(name);
      if (!std::isfinite(v) || v <= 0)
        throw UserError("RO", 110, "deck '" + res[k].name + "': measure '" + name +
                                       "' is " + std::to_string(v) +
                                       " (the ring did not oscillate over the window)");
      out[decks[k].request](r) = v;
    }
  }
  return out;
}

Eigen::MatrixXd RingStudy::jacobian(const Eigen::Vector3d &x,
                                    const std::vector<int> &needed,
                                    const spice::NgspiceRunner *runner) const {
  const auto n = static_cast<Eigen::Index>(rows_.size());
  Eigen::MatrixXd j = Eigen::MatrixXd::Constant(n, 3, std::numeric_limits<double>::quiet_NaN());
  std::vector<MeasureRequest> requests;
  for (int a = 0; a < 3; ++a)
    for (double sign : {1.0, -1.0}) {
      Eigen::Vector3d d = Eigen::Vector3d::Zero();
      d(a) = sign * options_.diffStep(a);
      requests.push_back({x + d, needed});
    }
  const std::vector<Eigen::VectorXd> y = measuresAt(requests, runner);
  for (int a = 0; a < 3; ++a)
    j.col(a) = (y[2 * a] - y[2 * a + 1]) / (2 * options_.diffStep(a));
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
  if (noise_.empty())
    return false;
  const RowNoise &n = noise_[static_cast<size_t>(row)];
  return n.worst() < options_.noiseLimit && n.jitter < options_.jitterLimit;
}

void RingStudy::measureNoise() {
  for (int round = 0;; ++round) {
    measureNoiseOnce();
    if (round == options_.maxRefinements)
      return;
    // Points whose rows pass the noise limit but jitter past the jitter
    // limit: twice the steps per period (their other decks stay cached).
    const auto refine =
        pointsToRefine(rows_, noise_, options_.noiseLimit, options_.jitterLimit);
    if (refine.empty())
      return;
    for (auto [c, p] : refine) {
      SupplyPoint &sp = configs_[c].points[p];
      info("RO", 126, configs_[c].name + "@" + sp.label() + ": a row jitters past " +
                          f3(100 * options_.jitterLimit, "%.3g") + " %; steps per period " +
                          std::to_string(sp.stepsPerPeriod) + " -> " +
                          std::to_string(2 * sp.stepsPerPeriod));
      sp.stepsPerPeriod *= 2;
    }
  }
}

std::set<std::pair<int, int>> pointsToRefine(const std::vector<MeasureRow> &rows,
                                             const std::vector<RowNoise> &noise,
                                             double noiseLimit, double jitterLimit) {
  if (noise.size() != rows.size())
    throw InternalError("RO", 127, "noise of " + std::to_string(noise.size()) + " rows for " +
                                       std::to_string(rows.size()));
  std::set<std::pair<int, int>> out;
  for (size_t r = 0; r < rows.size(); ++r)
    if (noise[r].worst() < noiseLimit && noise[r].jitter >= jitterLimit)
      out.insert({rows[r].config, rows[r].point});
  return out;
}

void RingStudy::measureNoiseOnce() {
  // Jitter: nine conditions 0.5 mV / 0.5 mV / 0.5 °C apart along (1, 1, 1);
  // a quadratic in k takes the curvature, its rms residual (6 degrees of
  // freedom) is the jitter. All eleven measures in one pool.
  constexpr int kHalf = 4;
  constexpr double kSpacing = 0.5;
  std::vector<MeasureRequest> requests{{Eigen::Vector3d::Zero()},
                                       {Eigen::Vector3d::Zero(), {}, {}, 2, 1},
                                       {Eigen::Vector3d::Zero(), {}, {}, 1, 2}};
  for (int k = -kHalf; k <= kHalf; ++k)
    if (k != 0)
      requests.push_back({Eigen::Vector3d::Constant(k * kSpacing)});
  const std::vector<Eigen::VectorXd> m = measuresAt(requests);
  const Eigen::VectorXd &base = m[0], &c2 = m[1], &s2 = m[2];
  std::vector<Eigen::VectorXd> line;
  for (int k = -kHalf, next = 3; k <= kHalf; ++k)
    line.push_back(k == 0 ? base : m[static_cast<size_t>(next++)]);
  Eigen::MatrixXd design(2 * kHalf + 1, 3);
  for (int k = -kHalf; k <= kHalf; ++k)
    design.row(k + kHalf) << 1.0, k, double(k) * k;
  const auto qr = design.colPivHouseholderQr();
  noise_.assign(rows_.size(), {});
  for (size_t r = 0; r < rows_.size(); ++r) {
    auto i = static_cast<Eigen::Index>(r);
    noise_[r].cycles2x = c2(i) / base(i) - 1;
    noise_[r].step2x = s2(i) / base(i) - 1;
    Eigen::VectorXd y(2 * kHalf + 1);
    for (int k = 0; k < 2 * kHalf + 1; ++k)
      y(k) = line[static_cast<size_t>(k)](i) / base(i) - 1;
    const Eigen::VectorXd resid = y - design * qr.solve(y);
    noise_[r].jitter = std::sqrt(resid.squaredNorm() / double(2 * kHalf + 1 - 3));
    info("RO", 119, "noise " + rows_[r].name + ": 2x cycles " +
                        f3(100 * noise_[r].cycles2x, "%+.4f") + " %, step/2 " +
                        f3(100 * noise_[r].step2x, "%+.4f") + " %, jitter " +
                        f3(100 * noise_[r].jitter, "%.5f") + " %");
  }
}

Eigen::VectorXd RingStudy::rowNoise() const {
  if (noise_.size() != rows_.size())
    throw InternalError("RO", 123, "the rows' noise is needed before it was measured");
  Eigen::VectorXd n(static_cast<Eigen::Index>(rows_.size()));
  for (size_t r = 0; r < rows_.size(); ++r)
    n(static_cast<Eigen::Index>(r)) = std::max(noise_[r].jitter, kMeasureResolution);
  return n;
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
  prob.noise = rowNoise();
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
  info("RO", 124, "  " + std::string(inverseStopName(out.solve.stop)) + " after " +
                      std::to_string(out.solve.history.size()) + " iterations; uncertainty (" +
                      f3(out.solve.uncertainty(0)) + ", " + f3(out.solve.uncertainty(1)) + ", " +
                      f3(out.solve.uncertainty(2)) + ")");
  return out;
}

RecoveryVerdict judgeRecovery(const std::vector<InjectedResult> &results) {
  RecoveryVerdict v;
  const char *names[3] = {"dVthn", "dVthp", "dT"};
  for (const auto &r : results) {
    const std::string set = "(" + f3(r.injected(0), "%g") + ", " + f3(r.injected(1), "%g") + ", " +
                            f3(r.injected(2), "%g") + ")";
    if (!r.solve.converged)
      v.failures.push_back("set " + set + ": not converged (" +
                           inverseStopName(r.solve.stop) + ")");
    for (int a = 0; a < 3; ++a) {
      const Gate &g = gate(a < 2 ? "ring.vth" : "ring.temp");
      if (!gatePasses(g, r.error(a)))
        v.failures.push_back("set " + set + ": " + names[a] + " error " +
                             f3(r.error(a), "%+.4f") + " " + g.unit + " past " +
                             f3(g.limit, "%g") + " (" + g.name + ")");
    }
  }
  v.pass = v.failures.empty();
  return v;
}

std::vector<ChipResult> RingStudy::chipStudy() const {
  if (ranked_.empty())
    throw InternalError("RO", 125, "chipStudy() before anchor()");
  size_t maxM = static_cast<size_t>(*std::max_element(options_.topM.begin(), options_.topM.end()));
  maxM = std::min(maxM, ranked_.size());
  std::vector<int> rows;
  for (size_t t = 0; t < maxM; ++t)
    for (int r : ranked_[t].rows)
      if (std::find(rows.begin(), rows.end(), r) == rows.end())
        rows.push_back(r);
  std::vector<RingNetlist::RingDevice> devices = ring_.devices(RingTopology::Standard);
  for (const auto &d : ring_.devices(RingTopology::LeakPullUp))
    if (std::none_of(devices.begin(), devices.end(), [&](const auto &e) { return e.name == d.name; }))
      devices.push_back(d);
  const Eigen::VectorXd noise = rowNoise();
  // A chip's triple whose solution lies far outside the anchor's region
  // (mismatch can put it there) would spend up to 30 iterations of halvings
  // and new Jacobians: at most 12 iterations and 3 halvings a step, and an
  // unconverged triple is left out of the chip's averages (and counted).
  InverseOptions so = options_.solver;
  so.maxIterations = std::min(so.maxIterations, 12);
  so.maxHalvings = std::min(so.maxHalvings, 3);

  auto solveChip = [&](int chip, const spice::NgspiceRunner &runner) {
    // One generator per chip: the draws do not depend on the thread.
    std::mt19937_64 rng(static_cast<uint64_t>(options_.seed) * 1000003ULL +
                        static_cast<uint64_t>(chip));
    std::normal_distribution<double> gauss(0.0, 1.0);
    std::uniform_real_distribution<double> uni(0.0, 1.0);
    ChipResult cr;
    cr.truth = Eigen::Vector3d(options_.globalSigmaMv * gauss(rng),
                               options_.globalSigmaMv * gauss(rng),
                               options_.globalSigmaC * gauss(rng));
    Eigen::VectorXd y = Eigen::VectorXd::Zero(nominal_.size());
    for (int copy = 0; copy < options_.copies; ++copy) {
      DeviceOffsets mm;
      for (const auto &d : devices)
        mm[d.name] = sigmaMv_.at(d.name) * gauss(rng);
      Eigen::VectorXd yc = measures(cr.truth, rows, mm, 1, 1, &runner);
      for (Eigen::Index r = 0; r < yc.size(); ++r) {
        if (!std::isfinite(yc(r)))
          yc(r) = nominal_(r); // rows outside the top triples are never used
        else if (rows_[r].measure == 0) // frequency counter: whole counts per gate
          yc(r) = std::floor(yc(r) * options_.counterGateS + uni(rng)) / options_.counterGateS;
      }
      y += yc;
    }
    y /= options_.copies;
    std::vector<Eigen::Vector3d> iterated, oneShot;
    for (size_t t = 0; t < maxM; ++t) {
      const auto &triple = ranked_[t].rows;
      Eigen::Matrix3d j0;
      Eigen::Vector3d dy;
      for (int k = 0; k < 3; ++k) {
        const int r = triple[static_cast<size_t>(k)];
        j0.row(k) = jac0_.row(r) / nominal_(r);
        dy(k) = (y(r) - nominal_(r)) / nominal_(r);
      }
      oneShot.push_back(j0.fullPivLu().solve(dy));
      const std::vector<int> needed(triple.begin(), triple.end());
      InverseProblem prob;
      prob.nominal = nominal_;
      prob.noise = noise;
      prob.measures = [&](const Eigen::Vector3d &x) {
        if (x.isZero())
          return Eigen::VectorXd(nominal_);
        Eigen::VectorXd m = measures(x, needed, {}, 1, 1, &runner);
        for (Eigen::Index r = 0; r < m.size(); ++r)
          if (!std::isfinite(m(r)))
            m(r) = nominal_(r);
        return m;
      };
      prob.jacobian = [&](const Eigen::Vector3d &x) {
        if (x.isZero())
          return Eigen::MatrixXd(jac0_);
        Eigen::MatrixXd j = jacobian(x, needed, &runner);
        for (Eigen::Index r = 0; r < j.rows(); ++r)
          if (!std::isfinite(j(r, 0)))
            j.row(r) = jac0_.row(r);
        return j;
      };
      // From the chip's first converged estimate, on the anchor's Jacobian
      // (Broyden updates it; a new one only where it fails): a nearby start
      // saves iterations and leaves the converged estimate as it is.
      Eigen::Vector3d start = Eigen::Vector3d::Zero();
      if (!iterated.empty() && cr.tripleConverged.front()) {
        start = iterated.front();
        prob.initialJacobian = jac0_;
      }
      const InverseResult res = solveIterative(prob, y, triple, start, so);
      iterated.push_back(res.estimate);
      cr.tripleError.push_back(res.estimate - cr.truth);
      cr.tripleIterations.push_back(static_cast<int>(res.history.size()));
      cr.tripleEvaluations.push_back(res.evaluations);
      cr.tripleConverged.push_back(res.converged);
    }
    for (int m : options_.topM) {
      const size_t count = std::min(static_cast<size_t>(m), maxM);
      Eigen::Vector3d a = Eigen::Vector3d::Zero(), b = Eigen::Vector3d::Zero();
      int used = 0;
      for (size_t t = 0; t < count; ++t) {
        if (cr.tripleConverged[t]) {
          a += iterated[t];
          ++used;
        }
        b += oneShot[t];
      }
      cr.errorByM.push_back(used > 0 ? Eigen::Vector3d(a / used - cr.truth)
                                     : Eigen::Vector3d::Constant(std::nan("")));
      cr.oneShotErrorByM.push_back(b / static_cast<double>(count) - cr.truth);
    }
    return cr;
  };

  const int chips = options_.chips;
  std::vector<ChipResult> out(static_cast<size_t>(std::max(chips, 0)));
  int threads = options_.runner.jobs > 0 ? options_.runner.jobs
                                         : static_cast<int>(std::max(1u, std::thread::hardware_concurrency()));
  threads = std::max(1, std::min(threads, chips));
  std::atomic<int> next{0}, finished{0};
  std::mutex failLock;
  std::exception_ptr failure;
  const auto t0 = std::chrono::steady_clock::now();
  auto worker = [&] {
    spice::RunnerConfig rc = options_.runner;
    rc.jobs = 1; // one ngspice per chip thread
    rc.progress = false;
    const spice::NgspiceRunner runner(rc);
    for (int chip = next++; chip < chips; chip = next++) {
      try {
        out[static_cast<size_t>(chip)] = solveChip(chip, runner);
      } catch (...) {
        std::lock_guard<std::mutex> g(failLock);
        if (!failure)
          failure = std::current_exception();
        next = chips;
        return;
      }
      const int k = ++finished;
      const double s = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
      info("RO", 112, "chip " + std::to_string(k) + "/" + std::to_string(chips) + " done, " +
                          f3(s, "%.0f") + " s, ETA " + f3(s / k * (chips - k), "%.0f") + " s");
    }
  };
  std::vector<std::thread> pool;
  for (int i = 0; i < threads; ++i)
    pool.emplace_back(worker);
  for (auto &t : pool)
    t.join();
  if (failure)
    std::rethrow_exception(failure);
  return out;
}

std::vector<Eigen::Vector3d> injectedSets() {
  return {{-30, 30, 40}, {40, -30, 40}, {25, 40, 80}, {-30, -30, 50}};
}

std::vector<Eigen::Vector3d> boxSets() {
  return {{45, -45, -35}, {-45, 45, 75}, {45, 45, 60}, {-45, -45, -20}};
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
  for (const auto &s : boxSets())
    rep.box.push_back(study.recover(s));
  if (study.options().chips > 0)
    rep.chips = study.chipStudy();
  rep.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
  return rep;
}

namespace {

struct Spread {
  double mean = 0, se = 0, sd = 0, worst = 0, meanAbs = 0;
};

Spread spreadOf(const std::vector<double> &e) {
  Spread s;
  const double n = static_cast<double>(e.size());
  for (double v : e) {
    s.mean += v / n;
    s.meanAbs += std::abs(v) / n;
    s.worst = std::max(s.worst, std::abs(v));
  }
  double ss = 0;
  for (double v : e)
    ss += (v - s.mean) * (v - s.mean);
  s.sd = e.size() > 1 ? std::sqrt(ss / (n - 1)) : 0.0;
  s.se = s.sd / std::sqrt(n);
  return s;
}

double correlation(const std::vector<double> &a, const std::vector<double> &b) {
  const Spread sa = spreadOf(a), sb = spreadOf(b);
  double c = 0;
  for (size_t i = 0; i < a.size(); ++i)
    c += (a[i] - sa.mean) * (b[i] - sb.mean);
  c /= static_cast<double>(a.size()) - 1;
  return c / (sa.sd * sb.sd);
}

// The chip study: spreads per m and kind of estimate, the normalised error
// norm against Table 1 of kAveragingPaper, the triples' error correlation,
// and the plot.
void writeChipSection(std::ostringstream &md, const std::string &path, const RingStudy &study,
                      const std::vector<ChipResult> &chips) {
  const auto &o = study.options();
  double lo = 1e9, hi = 0;
  for (const auto &[name, sigma] : study.mismatchSigmaMv()) {
    lo = std::min(lo, sigma);
    hi = std::max(hi, sigma);
  }
  const size_t tripleCount = chips.front().tripleError.size();
  int converged = 0, solves = 0, itMax = 0;
  double itSum = 0, evSum = 0;
  for (const auto &c : chips)
    for (size_t t = 0; t < c.tripleError.size(); ++t) {
      ++solves;
      converged += c.tripleConverged[t] ? 1 : 0;
      itSum += c.tripleIterations[t];
      evSum += c.tripleEvaluations[t];
      itMax = std::max(itMax, c.tripleIterations[t]);
    }
  md << "\n## Model chips: each triple to convergence, averaged over the top m (" << chips.size()
     << " chips)\n\n"
     << "Chip = a global (ΔVthn, ΔVthp, ΔT) ~ N(0, " << f3(o.globalSigmaMv, "%g") << " mV, "
     << f3(o.globalSigmaMv, "%g") << " mV, " << f3(o.globalSigmaC, "%g")
     << " °C) (the 20 mV global σ of " << kAveragingPaper << ", section 4.1) + the kit's own vth0 mismatch on "
     << "every transistor: the term MC_MM_SWITCH·AGAUSS(0,1,1)·slope/sqrt(l·w·mult) of the device's "
     << "model bin, its slope from the kit's mismatch corner file (nfet_01v8 3.356 mV·µm, "
     << "pfet_01v8_hvt 5.5 mV·µm, ring/KitMismatch), drawn per device and added to delvto as the kit "
     << "adds it to vth0: σ " << f3(lo, "%.1f") << ".." << f3(hi, "%.1f") << " mV over the ring's "
     << study.mismatchSigmaMv().size() << " devices. " << o.copies << " cop"
     << (o.copies == 1 ? "y" : "ies") << " of each ring per chip"
     << (o.copies > 1 ? ", their measures averaged before solving (the s sensors of " + std::string(kAveragingPaper) + ", section 3)" : "")
     << "; a frequency counter of " << f3(o.counterGateS * 1e3, "%g")
     << " ms gate per copy (whole counts, random phase).\n\n"
     << "Estimates: each of the top " << tripleCount << " triples solved on simulated measures from "
     << "the nominal anchor by the injected sets' solver and stopping rule: "
     << converged << " of " << solves << " solves converged, " << f3(itSum / solves, "%.1f")
     << " iterations on average (at most " << itMax << "), " << f3(evSum / solves, "%.1f")
     << " evaluations (at most 12 iterations and 3 halvings a step; an unconverged triple is left "
     << "out of its chip's iterated averages). One-shot: the nominal-anchor linearisation of each triple (C1 "
     << "for m = 1 in " << kAveragingPaper << "; its proposed method averages these over m = 10, section 4.3).\n\n"
     << "Mean error with its standard error (σ/√chips): an estimate is unbiased when the mean lies "
     << "within two standard errors of zero.\n\n"
     << "| estimate | m | param | mean error | standard error | mean/SE | σ | mean |error| | worst |error| |\n"
     << "|---|---|---|---|---|---|---|---|---|\n";
  const char *pn[3] = {"ΔVthn mV", "ΔVthp mV", "ΔT °C"};
  const Eigen::Vector3d scale(o.globalSigmaMv, o.globalSigmaMv, o.globalSigmaC);
  std::ostringstream dat;
  std::vector<std::array<double, 2>> norms;
  for (int kind = 0; kind < 2; ++kind)
    for (size_t k = 0; k < o.topM.size(); ++k)
      for (int a = 0; a < 3; ++a) {
        std::vector<double> e;
        for (const auto &c : chips) {
          const double v = (kind == 0 ? c.errorByM : c.oneShotErrorByM)[k](a);
          if (std::isfinite(v)) // a chip none of whose top m converged
            e.push_back(v);
        }
        const Spread sp = spreadOf(e);
        md << "| " << (kind == 0 ? "iterated" : "one-shot") << " | " << o.topM[k] << " | " << pn[a]
           << " | " << f3(sp.mean, "%+.2f") << " | " << f3(sp.se, "%.2f") << " | "
           << f3(sp.se > 0 ? sp.mean / sp.se : 0.0, "%+.1f") << " | " << f3(sp.sd, "%.2f") << " | "
           << f3(sp.meanAbs, "%.2f") << " | " << f3(sp.worst, "%.2f") << " |\n";
      }
  md << "\nNormalised error norm: the mean over chips of ‖error ./ (" << f3(o.globalSigmaMv, "%g")
     << " mV, " << f3(o.globalSigmaMv, "%g") << " mV, " << f3(o.globalSigmaC, "%g")
     << " °C)‖, the global σ of each parameter (the measure of " << kAveragingPaper << ", section 4.2; its "
     << "third parameter is L, ours ΔT). Its Table 1 (section 4.3): C1 (one-shot, m = 1) 0.185, "
     << "C2 (iterated, m = 1) 0.123, its proposed method (one-shot, m = 10) 0.0943, a cut of 49%.\n\n"
     << "| m | iterated | one-shot |\n|---|---|---|\n";
  for (size_t k = 0; k < o.topM.size(); ++k) {
    double ni = 0, no = 0;
    int usedI = 0;
    for (const auto &c : chips) {
      if (c.errorByM[k].allFinite()) {
        ni += c.errorByM[k].cwiseQuotient(scale).norm();
        ++usedI;
      }
      no += c.oneShotErrorByM[k].cwiseQuotient(scale).norm() / static_cast<double>(chips.size());
    }
    ni /= std::max(usedI, 1);
    norms.push_back({ni, no});
    md << "| " << o.topM[k] << " | " << f3(ni, "%.4f") << " | " << f3(no, "%.4f") << " |\n";
    dat << o.topM[k] << " " << ni << " " << no << "\n";
  }
  if (norms.size() > 1)
    md << "\nAveraging over m = " << o.topM.back() << " against m = " << o.topM.front()
       << ": the iterated norm changes by " << f3(100 * (norms.back()[0] / norms.front()[0] - 1), "%+.1f")
       << "%, the one-shot norm by " << f3(100 * (norms.back()[1] / norms.front()[1] - 1), "%+.1f")
       << "% (" << kAveragingPaper << ", Table 1: −49%).\n";
  // Why averaging narrows as much as it does: estimates of correlated
  // triples average to less; with a mean pairwise correlation ρ the σ of an
  // m-average is σ₁·sqrt((1 + (m−1)ρ)/m).
  if (tripleCount > 1 && chips.size() > 2) {
    std::map<int, int> uses;
    for (size_t t = 0; t < tripleCount; ++t)
      for (int r : study.ranked()[t].rows)
        ++uses[r];
    auto most = std::max_element(uses.begin(), uses.end(),
                                 [](const auto &a, const auto &b) { return a.second < b.second; });
    md << "\nShared rows: the top " << tripleCount << " triples use " << uses.size()
       << " distinct measures; " << study.rows()[most->first].name << " is in " << most->second
       << " of them.\n";
    md << "\nThe triples' iterated errors across chips: mean pairwise correlation ρ over the top "
       << tripleCount << " triples, the σ ratio it predicts for the m = " << tripleCount
       << " average, sqrt((1 + (m−1)ρ)/m), and the measured one (σ of the m-average over σ of the "
          "best triple).\n\n| param | ρ | predicted σ ratio | measured σ ratio |\n|---|---|---|---|\n";
    for (int a = 0; a < 3; ++a) {
      double rho = 0;
      int pairs = 0;
      // Over the chips whose top triples all converged.
      std::vector<const ChipResult *> whole;
      for (const auto &c : chips)
        if (std::all_of(c.tripleConverged.begin(), c.tripleConverged.end(), [](bool b) { return b; }))
          whole.push_back(&c);
      std::vector<std::vector<double>> per(tripleCount);
      for (size_t t = 0; t < tripleCount; ++t)
        for (const ChipResult *c : whole)
          per[t].push_back(c->tripleError[t](a));
      for (size_t t = 0; t < tripleCount; ++t)
        for (size_t u = t + 1; u < tripleCount; ++u) {
          rho += correlation(per[t], per[u]);
          ++pairs;
        }
      rho /= pairs;
      const double m = static_cast<double>(tripleCount);
      std::vector<double> avg;
      for (const ChipResult *c : whole) {
        double v = 0;
        for (size_t t = 0; t < tripleCount; ++t)
          v += c->tripleError[t](a) / m;
        avg.push_back(v);
      }
      md << "| " << pn[a] << " | " << f3(rho, "%.3f") << " | "
         << f3(std::sqrt((1 + (m - 1) * rho) / m), "%.3f") << " | "
         << f3(spreadOf(avg).sd / spreadOf(per[0]).sd, "%.3f") << " |\n";
    }
  }
  std::filesystem::path png = std::filesystem::path(path).parent_path() / "ro_topm.png";
  ScopedTempDir plotDir("yaps-ro-plot");
  const std::filesystem::path tmp = plotDir.path();
  spice::writeTextFileAtomic((tmp / "topm.dat").string(), dat.str());
  std::string gp =
      "set terminal png size 800,500\nset output '" + std::filesystem::absolute(png).string() +
      "'\nset xlabel 'top m triples averaged'\nset ylabel 'normalised error norm'\n"
      "set key top right\nset grid\nset logscale x\nset xrange [0.8:12]\n"
      "plot 'topm.dat' u 1:2 w lp t 'Yaps, iterated', '' u 1:3 w lp t 'Yaps, one-shot', "
      "'-' u 1:2 w p pt 7 ps 1.5 t 'Table 1 of the averaging paper (C1, C2 at m=1; proposed at m=10)'\n"
      "1 0.185\n1 0.123\n10 0.0943\ne\n";
  spice::writeTextFileAtomic((tmp / "topm.gp").string(), gp);
  ProcessResult pr = runProcess({"gnuplot", "topm.gp"}, tmp.string());
  if (pr.exitCode != 0)
    throw UserError("RO", 113, "gnuplot failed on the averaging plot: " + pr.output);
  md << "\n![averaging](" << png.filename().string() << ")\n";
}

} // namespace

void writeRingReport(const std::string &path, const RingStudy &study,
                     const StudyReport &rep) {
  const auto &o = study.options();
  std::ostringstream md;
  md << "# Ring-oscillator estimation of (ΔVthn, ΔVthp, ΔT)\n\n"
     << "Generated by `yaps ro-report" << (rep.reduced ? " --reduced" : "")
     << "` in " << f3(rep.seconds, "%.0f") << " s; every number below comes from "
     << "ngspice runs of decks/ring.sp (sky130 tt, the kit's cell netlists). "
     << "Method and designs: docs/ringosc.md.\n\n## Configurations\n\n"
     << "| config | kind | supply points VPWR/KAPWR (V), steps per period | frequency limited by |\n|---|---|---|---|\n";
  for (const auto &c : study.configs()) {
    std::string pts;
    for (const auto &p : c.points)
      pts += (pts.empty() ? "" : ", ") + p.label() + " (" + std::to_string(p.stepsPerPeriod) +
             " steps)";
    md << "| " << c.name << " | " << c.kind << " | " << pts << " | " << c.limiting << " |\n";
  }
  md << "\n## Nominal measures and relative sensitivities\n\n"
     << "Central differences ±" << f3(o.diffStep(0), "%.0f") << " mV / ±"
     << f3(o.diffStep(2), "%.0f") << " °C around (0, 0, 25 °C); columns in % per "
     << f3(o.unit(0), "%.0f") << " mV, " << f3(o.unit(1), "%.0f") << " mV, "
     << f3(o.unit(2), "%.0f") << " °C. ΔVthp > 0 raises |Vthp|.\n\n"
     << "Noise: relative change of the nominal measure with twice the cycles and "
     << "with half the step; rows with noise above " << f3(100 * o.noiseLimit, "%.2f")
     << " % are not ranked. Jitter: the rms residual of a quadratic through the measure at nine "
     << "conditions (k, k, k)·0.5 mV/°C, k = −4..4 (what the solver's stopping rule and the "
     << "uncertainty use; the target and the model share the controls, so only the jitter stays "
     << "in the residual).\n\n"
     << "| measure | nominal | ΔVthn | ΔVthp | ΔT | noise 2x cycles % | noise step/2 % | jitter % |\n"
     << "|---|---|---|---|---|---|---|---|\n";
  for (size_t r = 0; r < study.rows().size(); ++r) {
    md << "| " << study.rows()[r].name << " | " << f3(study.nominal()(r), "%.6g");
    for (int a = 0; a < 3; ++a)
      md << " | " << f3(100 * study.scaledSensitivity()(r, a), "%+.3f");
    if (study.noise().empty())
      md << " | - | - | - |\n";
    else
      md << " | " << f3(100 * study.noise()[r].cycles2x, "%+.4f") << " | "
         << f3(100 * study.noise()[r].step2x, "%+.4f") << " | "
         << f3(100 * study.noise()[r].jitter, "%.5f") << " |\n";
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
      : o.solver.relinearise == Relinearise::Broyden
          ? "the nominal-anchor Jacobian updated by rank one from each step (Broyden: the secant "
            "through the two estimates, no run; steps within " +
                f3(o.solver.broydenMinSteps, "%g") +
                " uncertainties update nothing), a new one (six runs) only where a step fails the "
                "step control"
          : "chord steps on the last Jacobian, a new one (six runs) at the estimate when a "
            "step is more than " + f3(o.solver.slowRatio, "%.2g") +
                " times the one before";
  auto v3 = [](const Eigen::Vector3d &v, const char *f) {
    return "(" + f3(v(0), f) + ", " + f3(v(1), f) + ", " + f3(v(2), f) + ")";
  };
  auto setTable = [&](const std::vector<InjectedResult> &sets) {
    md << "| injected (mV, mV, °C) | recovered | error | uncertainty (1σ) | iterations | "
          "evaluations | Jacobians | stop | s |\n|---|---|---|---|---|---|---|---|---|\n";
    for (const auto &r : sets)
      md << "| " << v3(r.injected, "%.0f") << " | " << v3(r.recovered, "%.3f") << " | "
         << v3(r.error, "%+.3f") << " | " << v3(r.solve.uncertainty, "%.3f") << " | "
         << r.solve.history.size() << " | " << r.solve.evaluations << " | " << r.solve.jacobians
         << " | " << inverseStopName(r.solve.stop) << " | " << f3(r.seconds, "%.0f") << " |\n";
    const RecoveryVerdict v = judgeRecovery(sets);
    md << "\nVerdict (every set converged, errors within " << f3(gate("ring.vth").limit, "%g")
       << " mV and " << f3(gate("ring.temp").limit, "%g") << " °C, gates ring.vth and ring.temp): "
       << (v.pass ? "PASS" : "FAIL") << "\n";
    for (const auto &f : v.failures)
      md << "- " << f << "\n";
  };
  auto iterations = [&](const std::vector<InjectedResult> &sets) {
    md << "\n```\n";
    for (const auto &r : sets) {
      md << "set " << v3(r.injected, "%.0f") << "\n";
      int k = 0;
      for (const auto &it : r.solve.history)
        md << "  it " << ++k << ": x = " << v3(it.estimate, "%.3f") << " step = "
           << v3(it.step, "%+.3f") << " |res| = " << f3(it.residualNorm, "%.3e")
           << " cond = " << f3(it.cond, "%.1f") << (it.limited ? " (limited)" : "")
           << (it.halvings ? " (halved " + std::to_string(it.halvings) + "x)" : "")
           << (it.relinearised ? " (new Jacobian)" : "") << "\n";
      md << "  stop: " << inverseStopName(r.solve.stop) << "\n";
    }
    md << "```\n";
  };
  md << "\n## Injected sets (best triple, iterated from the nominal anchor)\n\n"
     << "Linearisation: " << policy << ". Step control (Deuflhard's natural monotonicity "
     << "test): a step is taken when the Newton correction at its end, on the same Jacobian, is "
     << "smaller than at its start, or is within the uncertainty; otherwise, after a new Jacobian "
     << "where the last was reused, it is halved, at most " << o.solver.maxHalvings
     << " times. Stops, converged, when every row's residual is within its measured jitter, when "
     << "the step is within the estimate's uncertainty (the rows' jitter through the Jacobian; a "
     << "small step from a reused Jacobian is taken and confirmed first), or when an unlimited "
     << "step is below "
     << o.solver.toleranceVthMv << " mV / " << o.solver.toleranceTempC << " °C; step limits "
     << o.solver.maxStepVthMv << " mV / " << o.solver.maxStepTempC << " °C. " << kIteratingPaper << " (section 5, Table 5) needs at most five moves.\n\n";
  setTable(rep.injected);
  if (!rep.box.empty()) {
    md << "\n## Sets across the box (ΔVth ±45 mV, ΔT −35..+75 °C)\n\n";
    setTable(rep.box);
  }
  md << "\nIterations:\n";
  iterations(rep.injected);
  iterations(rep.box);
  if (!rep.chips.empty())
    writeChipSection(md, path, study, rep.chips);
  spice::writeTextFileAtomic(path, md.str());
}

} // namespace yaps::ro
