// SPDX-License-Identifier: Apache-2.0
#include "sens/Surrogate.hh"

#include "char/PinLimits.hh"
#include "sens/BaseDesign.hh"
#include "sens/CentralDifference.hh"
#include "sens/FitStore.hh"
#include "sens/JointQuadratic.hh"
#include "spice/DeckTemplate.hh"
#include "util/Message.hh"
#include "util/NumberText.hh"
#include "util/TempDir.hh"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <optional>
#include <set>
#include <sstream>
#include <tuple>

namespace yaps {

namespace fs = std::filesystem;

void useSurrogatePrecision(chr::FlowOptions& flow, bool keepTstep) {
  if (!keepTstep) flow.charOptions.tstep = "2e-12";
  flow.charOptions.bisections = 18;
}

void readSurrogateFaults(const std::string& path, SurrogateOptions& options) {
  std::ifstream in(path);
  if (!in) throw UserError("SNS", 51, "fault file '" + path + "' not found");
  std::string line;
  while (std::getline(in, line)) {
    auto hash = line.find('#');
    if (hash != std::string::npos) line.erase(hash);
    auto eq = line.find('=');
    std::string key = line.substr(0, eq);
    key.erase(std::remove_if(key.begin(), key.end(), ::isspace), key.end());
    if (key.empty()) continue;
    if (eq == std::string::npos)
      throw UserError("SNS", 52, path + ": expected key = value, got '" + line + "'");
    std::string why;
    const std::optional<double> x = readFiniteNumber(line.substr(eq + 1), &why);
    if (!x)
      throw UserError("SNS", 93, path + ": '" + line.substr(eq + 1) + "' " + why +
                                     " (expected key = number)");
    const double v = *x;
    if (key == "kvt_sign") options.kvtSign = v;
    else throw UserError("SNS", 50, path + ": unknown fault key '" + key + "'");
  }
}

namespace {

Eigen::VectorXd slice(const Eigen::VectorXd& v, const std::vector<Eigen::Index>& idx) {
  Eigen::VectorXd out(static_cast<Eigen::Index>(idx.size()));
  for (size_t k = 0; k < idx.size(); ++k) out(static_cast<Eigen::Index>(k)) = v(idx[k]);
  return out;
}

Sensitivities sliceSens(const Sensitivities& s, const std::vector<Eigen::Index>& idx) {
  Sensitivities o;
  o.base = s.base;
  o.atBase = slice(s.atBase, idx);
  o.kn = slice(s.kn, idx);
  o.kp = slice(s.kp, idx);
  o.kT = slice(s.kT, idx);
  o.curvN = slice(s.curvN, idx);
  o.curvP = slice(s.curvP, idx);
  o.curvT = slice(s.curvT, idx);
  if (s.curvNP.size() > 0) o.curvNP = slice(s.curvNP, idx);
  return o;
}

constexpr int kKinds = 4;
// Half-width in ΔVth of the box that the base set spans and validate samples.
constexpr double kBoxVthMv = 50.0;

} // namespace

Surrogate::Surrogate(std::vector<std::string> cells, chr::FlowOptions flow,
                     SurrogateOptions options)
    : cells_(std::move(cells)), flow_(std::move(flow)), options_(options) {
  // Without a cache the anchors live for this run only, in a folder of its own.
  if (flow_.runner.cacheDir.empty() && flow_.workDir.empty())
    flow_.workDir = makeTempDir("yaps-anchors");
}

std::string Surrogate::indexPath() const {
  std::string stem = anchorStem("index", Condition{}, options_.steps, flow_);
  return anchorDir(flow_) + "/" + stem.substr(stem.rfind("__") + 2) + ".index";
}

void Surrogate::saveIndex() const {
  std::set<std::tuple<double, double, double>> all;
  {
    std::ifstream in(indexPath());
    double a, b, c;
    while (in >> a >> b >> c) all.insert({a, b, c});
  }
  for (const Condition& c : bases_) all.insert({c.dVthnMv, c.dVthpMv, c.tempC});
  std::ostringstream os;
  os.precision(17);
  for (const auto& [a, b, c] : all) os << a << " " << b << " " << c << "\n";
  spice::writeTextFileAtomic(indexPath(), os.str());
}

void Surrogate::loadStoredAnchors() {
  // Only the conditions: an anchor is read and fitted when it first serves,
  // so a prediction costs one anchor's fit however many are stored.
  std::ifstream in(indexPath());
  double a, b, c;
  AnchorStore store(anchorDir(flow_));
  while (in >> a >> b >> c) {
    Condition base{a, b, c};
    if (std::find_if(bases_.begin(), bases_.end(), [&](const Condition& x) {
          return x.scaledDistance(base) < 1e-9;
        }) != bases_.end())
      continue;
    bool all = true;
    for (const auto& cell : cells_)
      all = all && store.exists(anchorStem(cell, base, options_.steps, flow_));
    if (!all) continue; // not stored for every cell
    bases_.push_back(base);
    fitted_.emplace_back();
  }
}

Surrogate::Fitted Surrogate::fit(CellAnchor a) const {
  Fitted f;
  f.sens = centralDifference(a.samples);
  f.groups.assign(kKinds, {});
  for (size_t i = 0; i < a.info.size(); ++i)
    f.groups[static_cast<int>(a.info[i].kind)].push_back(static_cast<Eigen::Index>(i));
  const BasisConstants constants;
  const BasisFitOptions fitOptions;

  // The basis fits of this anchor: read back if stored for these values and
  // options, else fitted now and stored beside the anchor.
  const AnchorSteps steps{a.samples.stepVthnMv, a.samples.stepVthpMv, a.samples.stepTempC,
                          a.samples.hasMixed()};
  const std::string fitPath =
      anchorDir(flow_) + "/" + anchorStem(a.cell, a.samples.base, steps, flow_) + ".fit";
  const std::string key = fitKey(a, constants, fitOptions);
  std::optional<std::vector<StoredFit>> stored = loadFits(fitPath, key);
  if (stored && stored->size() != static_cast<size_t>(kKinds)) stored.reset();
  std::vector<StoredFit> fits(kKinds);
  if (stored) {
    fits = std::move(*stored);
  } else {
    a.samples.validate();
    const std::vector<Condition> conds = a.samples.allConditions();
    const std::vector<const Eigen::VectorXd*> runs = a.samples.allRuns();
    for (int k = 0; k < kKinds; ++k) {
      const EntryKind kind = static_cast<EntryKind>(k);
      if (f.groups[k].empty() || kind == EntryKind::Capacitance) continue;
      Eigen::MatrixXd v(static_cast<Eigen::Index>(runs.size()),
                        static_cast<Eigen::Index>(f.groups[k].size()));
      for (size_t r = 0; r < runs.size(); ++r)
        for (size_t j = 0; j < f.groups[k].size(); ++j)
          v(static_cast<Eigen::Index>(r), static_cast<Eigen::Index>(j)) = (*runs[r])(f.groups[k][j]);
      StoredFit& sf = fits[static_cast<size_t>(k)];
      sf.kind = kind == EntryKind::Timing  ? BasisKind::AlphaDelay
                : kind == EntryKind::Power ? BasisKind::AlphaCurrent
                                           : BasisKind::Subthreshold;
      BasisModel bm(sf.kind, constants);
      try {
        sf.report = bm.fit(conds, v, fitOptions);
        sf.fitted = true;
        sf.params = bm.params();
        sf.coefficients = bm.coefficients();
      } catch (const std::exception& e) {
        sf.failure = e.what();
      }
    }
    try {
      saveFits(fitPath, key, fits);
    } catch (const std::exception& e) {
      warn("SNS", 62, "basis fits of " + a.cell + " not stored (" + e.what() +
                          "); they are redone next time");
    }
  }

  for (int k = 0; k < kKinds; ++k) {
    PredictorOptions po;
    po.relTolerance = options_.relTolerance;
    po.maxBasisFitRms = options_.maxBasisFitRms;
    const EntryKind kind = static_cast<EntryKind>(k);
    po.absFloor = kind == EntryKind::Timing    ? options_.floorTimingNs
                  : kind == EntryKind::Power   ? options_.floorPowerPj
                  : kind == EntryKind::Leakage ? options_.floorLeakageNw
                                               : options_.floorCapacitancePf;
    TablePredictor tp(sliceSens(f.sens, f.groups[k]), po);
    const StoredFit& sf = fits[static_cast<size_t>(k)];
    if (sf.fitted) {
      BasisModel bm(sf.kind, constants);
      bm.restore(sf.params, sf.coefficients, sf.report);
      bm.setKvtSign(options_.kvtSign);
      tp.addBasis(std::move(bm));
    } else if (!sf.failure.empty()) {
      warn("SNS", 53, "cell " + a.cell + ": " + entryKindName(kind) +
                          " basis fit failed, linear/quadratic only: " + sf.failure);
    }
    f.predictors.push_back(std::move(tp));
  }
  f.anchor = std::move(a);
  return f;
}

Condition Surrogate::snap(const Condition& c) const {
  auto r = [](double x, double g, double o) { return o + g * std::round((x - o) / g); };
  Condition s{r(c.dVthnMv, options_.latticeVthMv, 0), r(c.dVthpMv, options_.latticeVthMv, 0),
              r(c.tempC, options_.latticeTempC, options_.latticeTempOriginC)};
  return s;
}

void Surrogate::addAnchor(const Condition& base, PredictStats* stats) {
  addAnchors({base}, stats);
}

void Surrogate::addAnchors(const std::vector<Condition>& wanted, PredictStats* stats) {
  std::vector<Condition> fresh;
  for (const Condition& c : wanted) {
    const auto same = [&](const Condition& b) { return b.scaledDistance(c) < 1e-9; };
    if (std::none_of(bases_.begin(), bases_.end(), same) &&
        std::none_of(fresh.begin(), fresh.end(), same))
      fresh.push_back(c);
  }
  if (fresh.empty()) return;
  AnchorBuildStats bs;
  std::vector<std::vector<CellAnchor>> an;
  if (options_.allowBuild) {
    an = buildAnchors(cells_, fresh, options_.steps, flow_, &bs);
  } else {
    AnchorStore store(anchorDir(flow_));
    for (const Condition& base : fresh) {
      an.emplace_back();
      for (const auto& cell : cells_) {
        auto a = store.load(anchorStem(cell, base, options_.steps, flow_));
        if (!a)
          throw UserError("SNS", 54, "no stored anchor for " + cell + " at " +
                                         chr::conditionTag(base) +
                                         " and building anchors is not allowed");
        an.back().push_back(std::move(*a));
      }
    }
  }
  for (size_t i = 0; i < fresh.size(); ++i) {
    std::vector<Fitted> f;
    for (auto& a : an[i]) f.push_back(fit(std::move(a)));
    bases_.push_back(fresh[i]);
    fitted_.push_back(std::move(f));
  }
  if (stats) {
    stats->anchorsBuilt += bs.characterisations > 0 ? fresh.size() : 0;
    stats->build += bs;
  }
  if (options_.allowBuild) saveIndex();
}

std::vector<size_t> Surrogate::column(size_t nearest) const {
  std::vector<size_t> out;
  const Condition& b = bases_.at(nearest);
  for (size_t i = 0; i < bases_.size(); ++i)
    if (std::abs(bases_[i].dVthnMv - b.dVthnMv) < 1e-9 &&
        std::abs(bases_[i].dVthpMv - b.dVthpMv) < 1e-9)
      out.push_back(i);
  return out;
}

void Surrogate::addBaseSet(PredictStats* stats) {
  if (!runSets_.empty()) return;
  chr::FlowOptions flow = flow_;
  useDesignControls(flow);
  AnchorBuildStats bs;
  if (options_.allowBuild) {
    runSets_ = buildRunSets(cells_, options_.design.name, options_.design.runs, flow, &bs);
  } else {
    RunSetStore store(anchorDir(flow));
    for (const auto& cell : cells_) {
      auto s = store.load(runSetStem(cell, options_.design.name, options_.design.runs, flow));
      if (!s)
        throw UserError("SNS", 87, "no stored base set for " + cell + " (design " +
                                       options_.design.name +
                                       ") and building it is not allowed (--no-build)");
      runSets_.push_back(std::move(*s));
    }
  }
  for (const RunSet& rs : runSets_) designFits_.emplace_back(rs, options_.design.terms);
  if (stats) stats->build += bs;
}

std::vector<CellPrediction> Surrogate::predictFromBaseSet(const Condition& target) {
  const bool basis = options_.modelChoice == "basis";
  if (options_.modelChoice != "auto" && options_.modelChoice != "joint" && !basis)
    throw UserError("SNS", 88, "--model " + options_.modelChoice +
                                   " serves single anchors (targets outside the box); the base "
                                   "set is served by its design fit (auto) or by --model basis");
  if (basis && designBases_.empty()) {
    // The basis models over the runs that measured each kind (the planted
    // kvt fault acts on them after their fit).
    const BasisConstants constants;
    const BasisFitOptions fitOptions;
    for (const RunSet& rs : runSets_) {
      std::vector<std::optional<BasisModel>> per(kKinds);
      for (int k = 0; k < kKinds; ++k) {
        const EntryKind kind = static_cast<EntryKind>(k);
        if (kind == EntryKind::Capacitance) continue;
        std::vector<Eigen::Index> cols;
        for (size_t i = 0; i < rs.info.size(); ++i)
          if (rs.info[i].kind == kind) cols.push_back(static_cast<Eigen::Index>(i));
        if (cols.empty()) continue;
        std::vector<Condition> conds;
        std::vector<Eigen::Index> rows;
        for (Eigen::Index r = 0; r < rs.values.rows(); ++r)
          if (std::isfinite(rs.values(r, cols.front()))) {
            rows.push_back(r);
            conds.push_back(rs.runs[static_cast<size_t>(r)].at);
          }
        Eigen::MatrixXd v(static_cast<Eigen::Index>(rows.size()),
                          static_cast<Eigen::Index>(cols.size()));
        for (size_t r = 0; r < rows.size(); ++r)
          for (size_t j = 0; j < cols.size(); ++j)
            v(static_cast<Eigen::Index>(r), static_cast<Eigen::Index>(j)) =
                rs.values(rows[r], cols[j]);
        BasisModel bm(kind == EntryKind::Timing  ? BasisKind::AlphaDelay
                      : kind == EntryKind::Power ? BasisKind::AlphaCurrent
                                                 : BasisKind::Subthreshold,
                      constants);
        try {
          bm.fit(conds, v, fitOptions);
          bm.setKvtSign(options_.kvtSign);
          per[static_cast<size_t>(k)] = std::move(bm);
        } catch (const std::exception& e) {
          warn("SNS", 89, "cell " + rs.cell + ": " + entryKindName(kind) +
                              " basis fit over the base set failed, the design fit serves: " +
                              e.what());
        }
      }
      designBases_.push_back(std::move(per));
    }
  }
  std::vector<CellPrediction> out;
  for (size_t ci = 0; ci < runSets_.size(); ++ci) {
    const RunSet& rs = runSets_[ci];
    CellPrediction cp;
    cp.cell = rs.cell;
    cp.header = rs.header;
    cp.info = rs.info;
    cp.design = options_.design.name;
    cp.values = designFits_[ci].predict(target);
    cp.model = designFits_[ci].model();
    cp.flagged.assign(rs.info.size(), false);
    // The nearest whole run, for the report.
    double best = 1e300;
    for (const DesignRun& r : rs.runs) {
      const double d = r.at.scaledDistance(target, options_.scale);
      if (!r.leakageOnly && d < best) { best = d; cp.anchor = r.at; }
    }
    cp.anchorDistance = best;
    cp.transientsSaved = rs.transientsPerRun;
    if (basis) {
      for (int k = 0; k < kKinds; ++k) {
        const auto& bm = designBases_.at(ci)[static_cast<size_t>(k)];
        if (!bm) continue;
        const Eigen::VectorXd v = bm->predict(target);
        Eigen::Index j = 0;
        for (size_t i = 0; i < rs.info.size(); ++i)
          if (static_cast<int>(rs.info[i].kind) == k) {
            cp.values(static_cast<Eigen::Index>(i)) = v(j++);
            cp.model[i] = bm->kind() == BasisKind::Subthreshold ? "basis-subthreshold"
                                                                : "basis-alpha";
          }
      }
    }
    cp.libertyCell = rs.baseCell;
    applyEntries(cp.libertyCell, cp.cell, cp.values);
    chr::applyPinLimits(cp.libertyCell);
    out.push_back(std::move(cp));
  }
  return out;
}

std::vector<CellPrediction> Surrogate::predict(const Condition& target, PredictStats* stats) {
  // A target inside the validated box: the base set's design serves it.
  const bool inBox = std::abs(target.dVthnMv) <= kBoxVthMv &&
                     std::abs(target.dVthpMv) <= kBoxVthMv &&
                     target.tempC >= Condition::kMinCharTempC &&
                     target.tempC <= Condition::kMaxCharTempC;
  if (options_.baseSet && inBox) {
    addBaseSet(stats);
    return predictFromBaseSet(target);
  }
  // Re-anchor while the policy asks for it; new anchors sit on the lattice.
  for (int guard = 0; guard < 16; ++guard) {
    AnchorSet set(options_.scale);
    for (const Condition& b : bases_) {
      AnchorSamples s;
      s.base = b;
      s.atBase = s.vthnPlus = s.vthnMinus = s.vthpPlus = s.vthpMinus = s.tempPlus =
          s.tempMinus = Eigen::VectorXd::Zero(1);
      set.add(s);
    }
    AnchorProposal p = set.propose(target, options_.policy);
    if (p.action == AnchorProposal::Action::UseExisting) break;
    if (p.action == AnchorProposal::Action::CapacityReached) {
      if (stats) stats->capacityReached = true;
      if (bases_.empty()) throw UserError("SNS", 55, "--max-anchors 0: no anchor may be built");
      warn("SNS", 56, "target " + chr::conditionTag(target) + " lies " +
                          std::to_string(p.distance) +
                          " scaled units from the nearest anchor and --max-anchors is "
                          "reached: predicting from it anyway");
      break;
    }
    Condition where = snap(p.where);
    const bool known = std::any_of(bases_.begin(), bases_.end(), [&](const Condition& b) {
      return b.scaledDistance(where) < 1e-9;
    });
    if (known) {
      // The lattice point is already an anchor: try the lattice point nearest the target itself.
      where = snap(target);
      if (std::any_of(bases_.begin(), bases_.end(),
                      [&](const Condition& b) { return b.scaledDistance(where) < 1e-9; }))
        break;
    }
    addAnchor(where, stats);
  }

  size_t best = 0;
  double bestD = 1e300;
  for (size_t i = 0; i < bases_.size(); ++i) {
    double d = bases_[i].scaledDistance(target, options_.scale);
    if (d < bestD) { bestD = d; best = i; }
  }
  if (stats) stats->anchorsUsed = bases_.size();
  // Timing and power come from the joint polynomial over every anchor's runs
  // when two or more anchors are stored ("auto"): on the 8 held-out points of
  // docs/sensitivity.md it halved the entries over 5% and cut the median
  // error threefold against the single-anchor per-entry rule.
  const std::vector<size_t> col = column(best);
  const bool joint = options_.modelChoice == "joint" ||
                     (options_.modelChoice == "auto" && col.size() >= 2);
  for (size_t ai : col) {
    if (!fitted_.at(ai).empty() || (ai != best && !joint)) continue;
    AnchorStore store(anchorDir(flow_));
    for (const auto& cell : cells_) {
      auto an = store.load(anchorStem(cell, bases_[ai], options_.steps, flow_));
      if (!an)
        throw UserError("SNS", 57, "stored anchor for " + cell + " at " +
                                       chr::conditionTag(bases_[ai]) + " is unreadable");
      fitted_[ai].push_back(fit(std::move(*an)));
    }
  }
  std::vector<CellPrediction> out;
  for (size_t ci = 0; ci < fitted_.at(best).size(); ++ci) {
    Fitted& f = fitted_.at(best)[ci];
    JointFit jf;
    if (joint) {
      std::vector<const AnchorSamples*> all;
      for (size_t ai : col) all.push_back(&fitted_[ai][ci].anchor.samples);
      JointOptions jo;
      jo.weightRadius = options_.jointWeightRadius;
      jo.cubicTemperature = options_.jointCubicTemperature;
      jo.logFloor = options_.floorLeakageNw;
      for (const EntryInfo& e : f.anchor.info)
        jo.logEntry.push_back(options_.jointLeakage != "joint" &&
                              e.kind == EntryKind::Leakage);
      jf = jointPolynomial(all, target, jo);
    }
    CellPrediction cp;
    cp.cell = f.anchor.cell;
    cp.header = f.anchor.header;
    cp.info = f.anchor.info;
    cp.anchor = bases_[best];
    if (joint)
      for (size_t ai : col) cp.jointAnchors.push_back(bases_[ai]);
    cp.anchorDistance = bestD;
    cp.transientsSaved = f.anchor.transientsPerRun;
    const Eigen::Index n = f.sens.entryCount();
    cp.values.resize(n);
    cp.model.assign(static_cast<size_t>(n), "linear");
    cp.flagged.assign(static_cast<size_t>(n), false);
    for (int k = 0; k < kKinds; ++k) {
      if (f.groups[k].empty()) continue;
      Prediction p = f.predictors[k].predict(target);
      for (size_t j = 0; j < f.groups[k].size(); ++j) {
        const Eigen::Index i = f.groups[k][j];
        const Eigen::Index jj = static_cast<Eigen::Index>(j);
        double v = p.values(jj);
        std::string m = entryModelName(p.model[j]);
        if (options_.modelChoice == "linear") {
          v = f.predictors[k].sensitivities().predictLinear(target)(jj);
          m = "linear";
        } else if (options_.modelChoice == "quadratic") {
          v = f.predictors[k].sensitivities().predictLinear(target)(jj) +
              p.linearCurvatureError(jj);
          m = "quadratic";
        } else if (options_.modelChoice == "basis" &&
                   !f.predictors[k].bases().empty()) {
          v = f.predictors[k].bases()[0].predict(jj, target);
          m = f.predictors[k].bases()[0].kind() == BasisKind::Subthreshold
                  ? "basis-subthreshold" : "basis-alpha";
        } else if (joint && (static_cast<EntryKind>(k) == EntryKind::Timing ||
                             static_cast<EntryKind>(k) == EntryKind::Power ||
                             (options_.jointLeakage != "fallback" &&
                              static_cast<EntryKind>(k) == EntryKind::Leakage))) {
          v = jf.values(i);
          m = "joint";
        } else if (p.beyondTolerance[j] && joint &&
                   static_cast<EntryKind>(k) == EntryKind::Leakage) {
          // No basis fitted well enough: the column's polynomial in
          // log(leakage), which stays positive where the anchor's quadratic
          // in values went negative (docs/sensitivity.md).
          v = jf.values(i);
          m = "joint";
        } else if (p.beyondTolerance[j]) {
          // No basis fitted well enough: the diagonal quadratic of the anchor.
          v += p.linearCurvatureError(jj);
          m = "quadratic";
        }
        cp.values(i) = v;
        cp.model[static_cast<size_t>(i)] = m;
      }
    }
    cp.libertyCell = f.anchor.baseCell;
    applyEntries(cp.libertyCell, cp.cell, cp.values);
    // max_capacitance and max_transition follow the predicted transitions.
    chr::applyPinLimits(cp.libertyCell);
    out.push_back(std::move(cp));
  }
  return out;
}

} // namespace yaps

namespace yaps {

PredictRunResult predictToLiberty(const std::vector<std::string>& cells,
                                  const chr::FlowOptions& flow, const SurrogateOptions& so,
                                  const Condition& target, const std::string& outDir) {
  auto t0 = std::chrono::steady_clock::now();
  PredictRunResult r;
  Surrogate s(cells, flow, so);
  s.loadStoredAnchors();
  std::vector<CellPrediction> pred = s.predict(target, &r.stats);
  fs::create_directories(outDir);
  for (const CellPrediction& p : pred) {
    std::map<std::string, size_t> use;
    for (const auto& m : p.model) use[m]++;
    std::ostringstream note;
    if (!p.design.empty())
      note << "Predicted by the Yaps sensitivity surrogate from the base set (design " << p.design
           << ": " << so.design.wholeRuns() << " characterisations and " << so.design.leakageRuns()
           << " leakage operating points over dVth +-50 mV, -40..125 C; nearest run "
           << chr::conditionTag(p.anchor) << ")";
    else
      note << "Predicted by the Yaps sensitivity surrogate from anchor "
           << chr::conditionTag(p.anchor) << " (steps " << so.steps.vthnMv << " mV, "
           << so.steps.vthpMv << " mV, " << so.steps.tempC << " C"
           << (so.steps.mixed ? ", mixed runs" : "") << "; scaled distance " << p.anchorDistance
           << ")";
    if (!p.jointAnchors.empty()) {
      note << "; joint polynomial over the runs of anchors";
      for (const Condition& c : p.jointAnchors) note << " " << chr::conditionTag(c);
    }
    note << "; models:";
    for (const auto& [m, n] : use) {
      note << " " << m << " " << n;
      r.modelUse[p.cell + " " + m] += n;
    }
    if (so.kvtSign != 1.0) note << "; PLANTED FAULT kvt sign " << so.kvtSign;
    // The runs it was predicted from name their ngspice controls: the base
    // set's own (useDesignControls), an anchor's those of this flow.
    chr::FlowOptions runs = flow;
    if (!p.design.empty())
      useDesignControls(runs);
    const std::string path = outDir + "/" + chr::libertyFileName(p.cell, target);
    chr::writeCellLibrary(path, p.header, p.libertyCell, p.cell, target,
                          flow.charOptions.delvto.definition(), "predicted",
                          {note.str(), "The runs' " + chr::controlsNote(runs.charOptions)});
    r.files.push_back(path);
    r.transientsSaved += p.transientsSaved;
  }
  r.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
  return r;
}

} // namespace yaps
