// SPDX-License-Identifier: Apache-2.0
#include "sens/Anchor.hh"

#include "liberty/LibertyParser.hh"
#include "liberty/LibertyReader.hh"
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
#include <iterator>
#include <mutex>
#include <sstream>
#include <thread>

namespace yaps {

namespace fs = std::filesystem;

std::string anchorDir(const chr::FlowOptions& flow) {
  if (!flow.runner.cacheDir.empty()) return flow.runner.cacheDir + "/anchors";
  return (fs::temp_directory_path() / "yaps-anchors").string();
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
    for (const auto& f : files) {
      std::ifstream in(f, std::ios::binary);
      all += f.filename().string() + "\n";
      all.append(std::istreambuf_iterator<char>(in), {});
    }
    return spice::sha256Hex(all);
  }();
  return digest;
}

} // namespace

std::string anchorStem(const std::string& cell, const Condition& base,
                       const AnchorSteps& steps, const chr::FlowOptions& flow) {
  std::ostringstream key;
  key.precision(17);
  const chr::CharOptions& o = flow.charOptions;
  key << "v2|" << decksDigest() << "|" << o.vdd << "|" << o.tstep << "|" << o.options << "|" << o.windowBase
      << "|" << o.windowAtMaxLoad << "|" << flow.netlistSource << "|"
      << flow.referenceLiberty;
  for (const auto& [c, f] : flow.netlists) key << "|" << c << "=" << f;
  char buf[160];
  std::snprintf(buf, sizeof buf, "__h%g_%g_%g__", steps.vthnMv, steps.vthpMv, steps.tempC);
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
  in >> word >> a.cell >> a.samples.base.dVthnMv >> a.samples.base.dVthpMv >>
      a.samples.base.tempC >> a.samples.stepVthnMv >> a.samples.stepVthpMv >>
      a.samples.stepTempC >> a.transientsPerRun >> n;
  if (!in || word != "yaps-anchor-v1" || n < 0) {
    warn("SNS", 41, "anchor file '" + data + "' is unreadable; it will be rebuilt");
    return std::nullopt;
  }
  Eigen::VectorXd* vecs[7] = {&a.samples.atBase,   &a.samples.vthnPlus,
                              &a.samples.vthnMinus, &a.samples.vthpPlus,
                              &a.samples.vthpMinus, &a.samples.tempPlus,
                              &a.samples.tempMinus};
  for (auto* v : vecs) v->resize(n);
  for (long i = 0; i < n; ++i)
    for (auto* v : vecs) in >> (*v)(i);
  if (!in) {
    warn("SNS", 42, "anchor file '" + data + "' is truncated; it will be rebuilt");
    return std::nullopt;
  }
  liberty::Group g = liberty::parseLibertyFile(lib);
  a.header = liberty::readHeader(g);
  a.baseCell = liberty::readCell(g, chr::fullCellName(a.cell));
  EntryVector ev = flattenCell(a.baseCell, a.cell);
  if (ev.size() != n) {
    warn("SNS", 43, "anchor '" + stem + "' does not match its Liberty; it will be rebuilt");
    return std::nullopt;
  }
  a.info = std::move(ev.info);
  return a;
}

bool AnchorStore::exists(const std::string& stem) const {
  return fs::exists(dir_ + "/" + stem + ".anchor") && fs::exists(dir_ + "/" + stem + ".lib");
}

void AnchorStore::save(const std::string& stem, const CellAnchor& a) const {
  fs::create_directories(dir_);
  chr::writeCellLibrary(dir_ + "/" + stem + ".lib", a.header, a.baseCell, a.cell,
                        a.samples.base, "characterised", {"Yaps anchor base run"});
  std::ostringstream os;
  os.precision(17);
  const AnchorSamples& s = a.samples;
  os << "yaps-anchor-v1 " << a.cell << " " << s.base.dVthnMv << " " << s.base.dVthpMv
     << " " << s.base.tempC << " " << s.stepVthnMv << " " << s.stepVthpMv << " "
     << s.stepTempC << " " << a.transientsPerRun << " " << s.entryCount() << "\n";
  for (Eigen::Index i = 0; i < s.entryCount(); ++i)
    os << s.atBase(i) << " " << s.vthnPlus(i) << " " << s.vthnMinus(i) << " "
       << s.vthpPlus(i) << " " << s.vthpMinus(i) << " " << s.tempPlus(i) << " "
       << s.tempMinus(i) << "\n";
  spice::writeTextFileAtomic(dir_ + "/" + stem + ".anchor", os.str());
}

std::vector<chr::CellResult> characterisePairs(
    const std::vector<std::pair<std::string, Condition>>& pairs,
    const chr::FlowOptions& flow, std::vector<double>* transients,
    AnchorBuildStats* stats, liberty::LibraryHeader* header) {
  const int jobs = flow.runner.jobs > 0
                       ? flow.runner.jobs
                       : static_cast<int>(std::max(1u, std::thread::hardware_concurrency()));
  const int threads = std::max(1, std::min<int>(jobs, static_cast<int>(pairs.size())));
  std::vector<chr::CellResult> out(pairs.size());
  std::vector<double> points(pairs.size(), 0.0);
  std::atomic<size_t> next{0};
  size_t finished = 0;
  std::mutex mu;
  std::exception_ptr failure;
  auto t0 = std::chrono::steady_clock::now();
  auto work = [&]() {
    for (;;) {
      const size_t i = next++;
      if (i >= pairs.size()) return;
      {
        std::lock_guard<std::mutex> lock(mu);
        if (failure) return;
      }
      try {
        chr::FlowOptions fo = flow;
        fo.charOptions.condition = pairs[i].second;
        fo.runner.jobs = std::max(1, jobs / threads);
        fo.runner.progress = false;
        chr::FlowResult r = chr::characterise({pairs[i].first}, fo);
        std::lock_guard<std::mutex> lock(mu);
        out[i] = std::move(r.cells.at(0));
        points[i] = r.transientPoints;
        if (header) *header = r.header;
        if (flow.runner.progress) {
          const size_t done = ++finished;
          const double el =
              std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
          std::fprintf(stderr, "[yaps] characterised %s at %s (%zu/%zu, %.0f s, ETA %.0f s)\n",
                       pairs[i].first.c_str(), chr::conditionTag(pairs[i].second).c_str(),
                       done, pairs.size(), el,
                       el / static_cast<double>(done) *
                           static_cast<double>(pairs.size() - done));
        }
        if (stats) {
          stats->characterisations++;
          stats->decks += r.decks;
          stats->decksCached += r.decksCached;
        }
      } catch (...) {
        std::lock_guard<std::mutex> lock(mu);
        if (!failure) failure = std::current_exception();
      }
    }
  };
  std::vector<std::thread> pool;
  for (int t = 0; t < threads; ++t) pool.emplace_back(work);
  for (auto& t : pool) t.join();
  if (failure) std::rethrow_exception(failure);
  if (stats)
    stats->seconds +=
        std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
  if (transients) *transients = points;
  return out;
}

std::vector<CellAnchor> buildAnchors(const std::vector<std::string>& cells,
                                     const Condition& base, const AnchorSteps& steps,
                                     const chr::FlowOptions& flow,
                                     AnchorBuildStats* stats) {
  if (!(steps.vthnMv > 0 && steps.vthpMv > 0 && steps.tempC > 0))
    throw UserError("SNS", 44, "anchor steps must be positive");
  AnchorStore store(anchorDir(flow));
  std::vector<CellAnchor> out(cells.size());
  std::vector<size_t> missing;
  for (size_t i = 0; i < cells.size(); ++i) {
    auto a = store.load(anchorStem(cells[i], base, steps, flow));
    if (a) out[i] = std::move(*a);
    else missing.push_back(i);
  }
  if (missing.empty()) return out;

  AnchorSamples proto;
  proto.base = base;
  proto.stepVthnMv = steps.vthnMv;
  proto.stepVthpMv = steps.vthpMv;
  proto.stepTempC = steps.tempC;
  const auto conds = proto.conditions();
  std::vector<std::pair<std::string, Condition>> pairs;
  for (size_t m : missing)
    for (const Condition& c : conds) pairs.push_back({cells[m], c});
  std::vector<double> transients;
  liberty::LibraryHeader header;
  std::vector<chr::CellResult> res = characterisePairs(pairs, flow, &transients, stats, &header);
  for (size_t k = 0; k < missing.size(); ++k) {
    CellAnchor& a = out[missing[k]];
    a.cell = cells[missing[k]];
    a.samples = proto;
    a.header = header;
    a.baseCell = res[k * 7].cell;
    a.transientsPerRun = transients[k * 7];
    EntryVector ev0 = flattenCell(a.baseCell, a.cell);
    a.info = ev0.info;
    Eigen::VectorXd* vecs[7] = {&a.samples.atBase,   &a.samples.vthnPlus,
                                &a.samples.vthnMinus, &a.samples.vthpPlus,
                                &a.samples.vthpMinus, &a.samples.tempPlus,
                                &a.samples.tempMinus};
    for (int j = 0; j < 7; ++j) {
      EntryVector ev = flattenCell(res[k * 7 + j].cell, a.cell);
      if (ev.size() != ev0.size())
        throw InternalError("SNS", 45, "cell " + a.cell + ": the runs of one anchor "
                                       "differ in entry count");
      *vecs[j] = ev.values;
    }
    store.save(anchorStem(a.cell, base, steps, flow), a);
  }
  return out;
}

} // namespace yaps
