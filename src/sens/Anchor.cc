// SPDX-License-Identifier: Apache-2.0
#include "sens/Anchor.hh"

#include "liberty/LibertyParser.hh"
#include "liberty/LibertyReader.hh"
#include "spice/NgspiceRunner.hh"
#include "spice/DeckTemplate.hh"
#include "spice/Sha256.hh"
#include "util/Message.hh"
#include "util/TokenReader.hh"

#include <algorithm>
#include <atomic>
#include <chrono>
#include <cstdio>
#include <exception>
#include <filesystem>
#include <fstream>
#include <mutex>
#include <sstream>
#include <thread>

namespace yaps {

namespace fs = std::filesystem;

std::string anchorDir(const chr::FlowOptions& flow) {
  if (!flow.runner.cacheDir.empty()) return flow.runner.cacheDir + "/anchors";
  if (!flow.workDir.empty()) return flow.workDir + "/anchors";
  throw InternalError("SNS", 72, "no cache and no work folder for the anchors: "
                                 "a Surrogate gives itself one (Surrogate::Surrogate)");
}

namespace {

// Digest of the deck templates: an anchor measured with other decks (another
// energy accounting, another window) must not serve, though the char options
// are the same.
const std::string& decksDigest() {
  static const std::string digest = [] {
    std::vector<fs::path> files;
    for (const auto& e : fs::directory_iterator(spice::decksDir()))
      if (e.path().extension() == ".sp") files.push_back(e.path());
    std::sort(files.begin(), files.end());
    std::string all;
    for (const auto& f : files)
      all += f.filename().string() + "\n" + spice::readTextFile(f.string());
    return spice::sha256Hex(all);
  }();
  return digest;
}

// The run vectors of an anchor in file and characterisation order.
std::vector<Eigen::VectorXd*> runVectors(AnchorSamples& s) {
  std::vector<Eigen::VectorXd*> v = {&s.atBase,    &s.vthnPlus, &s.vthnMinus, &s.vthpPlus,
                                     &s.vthpMinus, &s.tempPlus, &s.tempMinus};
  for (Eigen::VectorXd& m : s.mixed) v.push_back(&m);
  return v;
}

} // namespace

std::string anchorStem(const std::string& cell, const Condition& base,
                       const AnchorSteps& steps, const chr::FlowOptions& flow) {
  std::ostringstream key;
  key.precision(17);
  const chr::CharOptions& o = flow.charOptions;
  key << "v3|" << chr::vthDefinitionName(flow.charOptions.delvto.definition()) << "|" << decksDigest() << "|" << o.vdd << "|" << o.tstep << "|" << o.options << "|" << o.windowBase
      << "|" << o.windowAtMaxLoad << "|" << flow.netlistSource << "|"
      << flow.referenceLiberty;
  for (const auto& [c, f] : flow.netlists) key << "|" << c << "=" << f;
  char buf[160];
  std::snprintf(buf, sizeof buf, "__h%g_%g_%g%s__", steps.vthnMv, steps.vthpMv, steps.tempC,
                steps.mixed ? "x" : "");
  std::string stem = chr::libertyFileName(cell, base);
  stem = stem.substr(0, stem.size() - 4) + buf + spice::sha256Hex(key.str()).substr(0, 12);
  std::replace(stem.begin(), stem.end(), '.', 'p');
  return stem;
}

std::optional<CellAnchor> AnchorStore::load(const std::string& stem) const {
  const std::string data = dir_ + "/" + stem + ".anchor";
  const std::string lib = dir_ + "/" + stem + ".lib";
  if (!fs::exists(data) || !fs::exists(lib)) return std::nullopt;
  TokenReader in(data);
  CellAnchor a;
  std::string word;
  long n = 0;
  long runs = 7;
  in >> word >> a.cell >> a.samples.base.dVthnMv >> a.samples.base.dVthpMv >>
      a.samples.base.tempC >> a.samples.stepVthnMv >> a.samples.stepVthpMv >>
      a.samples.stepTempC >> a.transientsPerRun >> n;
  if (in && word == "yaps-anchor-v2") in >> runs;
  if (!in || (word != "yaps-anchor-v1" && word != "yaps-anchor-v2") || n < 0 ||
      (runs != 7 && runs != 11)) {
    warn("SNS", 41, "anchor file '" + data + "' is unreadable; it will be rebuilt");
    return std::nullopt;
  }
  if (runs == 11) a.samples.mixed.assign(4, Eigen::VectorXd());
  std::vector<Eigen::VectorXd*> vecs = runVectors(a.samples);
  for (auto* v : vecs) v->resize(n);
  for (long i = 0; i < n; ++i)
    for (auto* v : vecs) in >> (*v)(i);
  if (!in) {
    warn("SNS", 42, "anchor file '" + data + "' is truncated; it will be rebuilt");
    return std::nullopt;
  }
  if (!readStoredCell(lib, a.cell, n, a.header, a.baseCell, a.info)) {
    warn("SNS", 43, "anchor '" + stem + "' does not match its Liberty; it will be rebuilt");
    return std::nullopt;
  }
  return a;
}

AnchorBuildStats& AnchorBuildStats::operator+=(const AnchorBuildStats& o) {
  characterisations += o.characterisations;
  decks += o.decks;
  decksCached += o.decksCached;
  seconds += o.seconds;
  deckSeconds += o.deckSeconds;
  transients += o.transients;
  return *this;
}

bool readStoredCell(const std::string& libPath, const std::string& shortCell, long entries,
                    liberty::LibraryHeader& header, liberty::Cell& cell,
                    std::vector<EntryInfo>& info) {
  liberty::Group g = liberty::parseLibertyFile(libPath);
  liberty::Cell c = liberty::readCell(g, chr::fullCellName(shortCell));
  EntryVector ev = flattenCell(c, shortCell);
  if (ev.size() != entries) return false;
  header = liberty::readHeader(g);
  cell = std::move(c);
  info = std::move(ev.info);
  return true;
}

bool AnchorStore::exists(const std::string& stem) const {
  return fs::exists(dir_ + "/" + stem + ".anchor") && fs::exists(dir_ + "/" + stem + ".lib");
}

void AnchorStore::save(const std::string& stem, const CellAnchor& a,
                       chr::VthDefinition vth) const {
  fs::create_directories(dir_);
  chr::writeCellLibrary(dir_ + "/" + stem + ".lib", a.header, a.baseCell, a.cell,
                        a.samples.base, vth, "characterised", {"Yaps anchor base run"});
  std::ostringstream os;
  os.precision(17);
  const AnchorSamples& s = a.samples;
  const std::vector<const Eigen::VectorXd*> runs = s.allRuns();
  os << "yaps-anchor-v2 " << a.cell << " " << s.base.dVthnMv << " " << s.base.dVthpMv
     << " " << s.base.tempC << " " << s.stepVthnMv << " " << s.stepVthpMv << " "
     << s.stepTempC << " " << a.transientsPerRun << " " << s.entryCount() << " "
     << runs.size() << "\n";
  for (Eigen::Index i = 0; i < s.entryCount(); ++i) {
    for (size_t r = 0; r < runs.size(); ++r) os << (r ? " " : "") << (*runs[r])(i);
    os << "\n";
  }
  spice::writeTextFileAtomic(dir_ + "/" + stem + ".anchor", os.str());
}

std::vector<chr::CellResult> characterisePairs(
    const std::vector<std::pair<std::string, Condition>>& pairs,
    const chr::FlowOptions& given, std::vector<double>* transients,
    AnchorBuildStats* stats, liberty::LibraryHeader* header,
    const std::vector<bool>& leakageOnly) {
  auto onlyLeakage = [&](size_t i) { return i < leakageOnly.size() && leakageOnly[i]; };
  // Each cell's netlist file resolved once (a Magic extraction for
  // "extracted"), not again for the calibration and for every condition.
  chr::FlowOptions flow = given;
  for (const auto& [cell, c] : pairs)
    if (!flow.netlists.count(cell)) flow.netlists[cell] = chr::flowNetlistPath(cell, given);
  // One plan per distinct condition (all its cells), every deck of every plan
  // in one worker pool: no core waits for another condition's longest cell.
  struct Group {
    Condition condition;
    bool leakageOnly = false;
    std::vector<std::string> cells;
    std::vector<size_t> pairIndex;
    chr::FlowOptions options;
    chr::FlowPlan plan;
  };
  std::vector<Group> groups;
  for (size_t i = 0; i < pairs.size(); ++i) {
    auto g = std::find_if(groups.begin(), groups.end(), [&](const Group& x) {
      return x.condition.scaledDistance(pairs[i].second) < 1e-12 &&
             x.leakageOnly == onlyLeakage(i);
    });
    if (g == groups.end()) {
      groups.push_back(Group{pairs[i].second, onlyLeakage(i), {}, {}, flow, {}});
      g = groups.end() - 1;
      g->options.charOptions.condition = pairs[i].second;
      g->options.charOptions.leakageOnly = onlyLeakage(i);
    }
    g->cells.push_back(pairs[i].first);
    g->pairIndex.push_back(i);
  }
  const auto t0 = std::chrono::steady_clock::now();
  // Every condition's delvto calibration in one pool before any plan.
  {
    std::vector<std::string> cells;
    std::vector<double> temps;
    for (const Group& g : groups) {
      if (g.condition.dVthnMv == 0 && g.condition.dVthpMv == 0) continue;
      temps.push_back(g.condition.tempC);
      for (const auto& c : g.cells)
        if (std::find(cells.begin(), cells.end(), c) == cells.end()) cells.push_back(c);
    }
    std::vector<chr::CellNetlist> nets;
    for (const auto& c : cells) nets.push_back(chr::loadFlowNetlist(c, flow));
    chr::DelvtoMap map = flow.charOptions.delvto;
    chr::calibrateDelvto(map, chr::deviceSizes(nets), temps, flow.runner);
    for (Group& g : groups) g.options.charOptions.delvto = map;
  }
  // A leakage-only group plans its leakage decks alone; `slot` maps each
  // planned job to its place in the pool.
  std::vector<spice::DeckJob> jobs;
  std::vector<std::vector<long>> slot(groups.size());
  std::vector<std::string> allCells;
  for (const auto& [cell, c] : pairs)
    if (std::find(allCells.begin(), allCells.end(), cell) == allCells.end()) allCells.push_back(cell);
  const chr::FlowInputs inputs = chr::readFlowInputs(allCells, flow);
  for (size_t gi = 0; gi < groups.size(); ++gi) {
    Group& g = groups[gi];
    g.plan = chr::planFlow(g.cells, g.options, inputs);
    for (size_t j = 0; j < g.plan.jobs.size(); ++j) {
      slot[gi].push_back(static_cast<long>(jobs.size()));
      jobs.push_back(g.plan.jobs[j]);
      jobs.back().name = chr::conditionTag(g.condition) + " " + jobs.back().name;
    }
  }
  spice::NgspiceRunner runner(flow.runner);
  const std::vector<spice::DeckResult> results = runner.run(jobs);
  if (stats)
    for (const auto& r : results) {
      stats->deckSeconds += r.seconds;
      stats->transients += static_cast<double>(r.points.size());
    }

  std::vector<chr::CellResult> out(pairs.size());
  std::vector<double> points(pairs.size(), 0.0);
  for (size_t gi = 0; gi < groups.size(); ++gi) {
    const Group& g = groups[gi];
    std::vector<spice::DeckResult> mine(g.plan.jobs.size());
    for (size_t j = 0; j < mine.size(); ++j)
      if (slot[gi][j] >= 0) mine[j] = results.at(static_cast<size_t>(slot[gi][j]));
    if (g.leakageOnly) {
      for (size_t k = 0; k < g.cells.size(); ++k) {
        const chr::CellPlan& cp = g.plan.plans.at(k);
        chr::CellResult cr{g.cells[k], {}, cp.reference};
        cr.cell.name = cp.reference.name;
        chr::assembleLeakage(cp.leakage, cp.reference, g.options.charOptions.vdd, mine,
                             cr.cell);
        out[g.pairIndex[k]] = std::move(cr);
        points[g.pairIndex[k]] = static_cast<double>(cp.leakage.states.size());
      }
      if (stats) stats->characterisations += g.cells.size();
      continue;
    }
    chr::FlowResult r = chr::assembleFlow(g.plan, g.options, mine);
    if (header) *header = r.header;
    if (stats) {
      stats->characterisations += g.cells.size();
      stats->decks += r.decks;
      stats->decksCached += r.decksCached;
    }
    // Cell k owns jobs [firstJob, endJob) of its group's plan.
    for (size_t k = 0; k < g.cells.size(); ++k) {
      const chr::CellPlan& cp = g.plan.plans.at(k);
      double n = 0;
      for (size_t j = cp.firstJob; j < cp.endJob && j < mine.size(); ++j)
        n += static_cast<double>(mine[j].points.size());
      const size_t i = g.pairIndex[k];
      out[i] = std::move(r.cells.at(k));
      points[i] = n;
    }
  }
  if (stats)
    stats->seconds +=
        std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
  if (transients) *transients = points;
  return out;
}

std::vector<std::vector<CellAnchor>> buildAnchors(const std::vector<std::string>& cells,
                                                  const std::vector<Condition>& bases,
                                                  const AnchorSteps& steps,
                                                  const chr::FlowOptions& flow,
                                                  AnchorBuildStats* stats) {
  if (!(steps.vthnMv > 0 && steps.vthpMv > 0 && steps.tempC > 0))
    throw UserError("SNS", 44, "anchor steps must be positive");
  AnchorStore store(anchorDir(flow));
  std::vector<std::vector<CellAnchor>> out(bases.size(), std::vector<CellAnchor>(cells.size()));
  std::vector<std::pair<size_t, size_t>> missing; // (base, cell)
  for (size_t b = 0; b < bases.size(); ++b)
    for (size_t i = 0; i < cells.size(); ++i) {
      auto a = store.load(anchorStem(cells[i], bases[b], steps, flow));
      if (a) out[b][i] = std::move(*a);
      else missing.push_back({b, i});
    }
  if (missing.empty()) return out;

  auto proto = [&](const Condition& base) {
    AnchorSamples p;
    p.base = base;
    p.stepVthnMv = steps.vthnMv;
    p.stepVthpMv = steps.vthpMv;
    p.stepTempC = steps.tempC;
    if (steps.mixed) p.mixed.assign(4, Eigen::VectorXd());
    return p;
  };
  const size_t nr = proto(Condition{}).allConditions().size();
  // Every run of every missing (anchor, cell) in one worker pool.
  std::vector<std::pair<std::string, Condition>> pairs;
  for (const auto& [b, i] : missing)
    for (const Condition& c : proto(bases[b]).allConditions()) pairs.push_back({cells[i], c});
  std::vector<double> transients;
  liberty::LibraryHeader header;
  std::vector<chr::CellResult> res = characterisePairs(pairs, flow, &transients, stats, &header);
  for (size_t k = 0; k < missing.size(); ++k) {
    const auto [b, i] = missing[k];
    CellAnchor& a = out[b][i];
    a.cell = cells[i];
    a.samples = proto(bases[b]);
    a.header = header;
    a.baseCell = res[k * nr].cell;
    a.transientsPerRun = transients[k * nr];
    EntryVector ev0 = flattenCell(a.baseCell, a.cell);
    a.info = ev0.info;
    const std::vector<Eigen::VectorXd*> vecs = runVectors(a.samples);
    for (size_t j = 0; j < nr; ++j) {
      EntryVector ev = flattenCell(res[k * nr + j].cell, a.cell);
      if (ev.size() != ev0.size())
        throw InternalError("SNS", 45, "cell " + a.cell + ": the runs of one anchor "
                                       "differ in entry count");
      *vecs[j] = ev.values;
    }
    store.save(anchorStem(a.cell, bases[b], steps, flow), a, flow.charOptions.delvto.definition());
  }
  return out;
}

} // namespace yaps
