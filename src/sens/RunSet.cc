// SPDX-License-Identifier: Apache-2.0
#include "sens/RunSet.hh"

#include "liberty/LibertyParser.hh"
#include "liberty/LibertyReader.hh"
#include "spice/DeckTemplate.hh"
#include "spice/Sha256.hh"
#include "util/Message.hh"
#include "util/TokenReader.hh"

#include <algorithm>
#include <cstdlib>
#include <cmath>
#include <filesystem>
#include <limits>
#include <sstream>

namespace yaps {

namespace fs = std::filesystem;

std::string runSetStem(const std::string& cell, const std::string& designName,
                       const std::vector<DesignRun>& runs, const chr::FlowOptions& flow) {
  // The anchors' digest covers the char options, decks and netlists; the
  // design's conditions and the constraint searches' controls are added.
  std::ostringstream key;
  key.precision(17);
  key << "runset-v2|" << flow.charOptions.bisectionTstep() << "|"
      << flow.charOptions.bisections;
  for (const DesignRun& r : runs)
    key << "|" << r.at.dVthnMv << "," << r.at.dVthpMv << "," << r.at.tempC
        << (r.leakageOnly ? "L" : "");
  const std::string anchor = anchorStem(cell, Condition{}, AnchorSteps{}, flow);
  std::string stem = chr::shortCellName(cell) + "__design-" + designName + "__" +
                     anchor.substr(anchor.rfind("__") + 2) + "_" +
                     spice::sha256Hex(key.str()).substr(0, 12);
  return stem;
}

std::optional<RunSet> RunSetStore::load(const std::string& stem) const {
  const std::string data = dir_ + "/" + stem + ".runs";
  const std::string lib = dir_ + "/" + stem + ".lib";
  if (!fs::exists(data) || !fs::exists(lib)) return std::nullopt;
  TokenReader in(data);
  RunSet s;
  std::string word;
  long runs = 0, n = 0;
  in >> word >> s.cell >> s.transientsPerRun >> s.transients >> runs >> n;
  if (!in || word != "yaps-runset-v2" || runs <= 0 || n <= 0) {
    warn("SNS", 80, "run set file '" + data + "' is unreadable; it will be rebuilt");
    return std::nullopt;
  }
  // The Liberty first: a leakage-only run stores its leakage entries alone,
  // in entry order, and the entry kinds say which those are.
  if (!readStoredCell(lib, s.cell, n, s.header, s.baseCell, s.info)) {
    warn("SNS", 82, "run set '" + stem + "' does not match its Liberty; it will be rebuilt");
    return std::nullopt;
  }
  s.values.setConstant(runs, n, std::numeric_limits<double>::quiet_NaN());
  for (long r = 0; r < runs; ++r) {
    DesignRun d;
    std::string what;
    in >> d.at.dVthnMv >> d.at.dVthpMv >> d.at.tempC >> what;
    d.leakageOnly = what == "leakage";
    s.runs.push_back(d);
    for (long i = 0; i < n && in; ++i) {
      if (d.leakageOnly && s.info[static_cast<size_t>(i)].kind != EntryKind::Leakage) continue;
      in >> s.values(r, i);
    }
  }
  if (!in) {
    warn("SNS", 81, "run set file '" + data + "' is truncated or damaged; it will be rebuilt");
    return std::nullopt;
  }
  return s;
}

bool RunSetStore::exists(const std::string& stem) const {
  return fs::exists(dir_ + "/" + stem + ".runs") && fs::exists(dir_ + "/" + stem + ".lib");
}

void RunSetStore::save(const std::string& stem, const RunSet& s, chr::VthDefinition vth) const {
  fs::create_directories(dir_);
  const auto whole = std::find_if(s.runs.begin(), s.runs.end(),
                                  [](const DesignRun& r) { return !r.leakageOnly; });
  chr::writeCellLibrary(dir_ + "/" + stem + ".lib", s.header, s.baseCell, s.cell,
                        whole == s.runs.end() ? Condition{} : whole->at, vth, "characterised",
                        {"Yaps base-set run"});
  std::ostringstream os;
  os.precision(17);
  os << "yaps-runset-v2 " << s.cell << " " << s.transientsPerRun << " " << s.transients << " "
     << s.runs.size() << " " << s.values.cols() << "\n";
  for (size_t r = 0; r < s.runs.size(); ++r) {
    const DesignRun& d = s.runs[r];
    os << d.at.dVthnMv << " " << d.at.dVthpMv << " " << d.at.tempC << " "
       << (d.leakageOnly ? "leakage" : "whole");
    for (Eigen::Index i = 0; i < s.values.cols(); ++i)
      if (!d.leakageOnly || s.info[static_cast<size_t>(i)].kind == EntryKind::Leakage)
        os << " " << s.values(static_cast<Eigen::Index>(r), i);
    os << "\n";
  }
  spice::writeTextFileAtomic(dir_ + "/" + stem + ".runs", os.str());
}

std::vector<RunSet> buildRunSets(const std::vector<std::string>& cells,
                                 const std::string& designName,
                                 const std::vector<DesignRun>& runs,
                                 const chr::FlowOptions& flow, AnchorBuildStats* stats) {
  const auto whole = std::find_if(runs.begin(), runs.end(),
                                  [](const DesignRun& r) { return !r.leakageOnly; });
  if (whole == runs.end())
    throw InternalError("SNS", 83, "design '" + designName + "' has no whole run");
  RunSetStore store(anchorDir(flow));
  std::vector<RunSet> out(cells.size());
  std::vector<size_t> missing;
  for (size_t i = 0; i < cells.size(); ++i) {
    auto s = store.load(runSetStem(cells[i], designName, runs, flow));
    if (s) out[i] = std::move(*s);
    else missing.push_back(i);
  }
  if (missing.empty()) return out;

  std::vector<std::pair<std::string, Condition>> pairs;
  std::vector<bool> leakageOnly;
  for (size_t i : missing)
    for (const DesignRun& r : runs) {
      pairs.push_back({cells[i], r.at});
      leakageOnly.push_back(r.leakageOnly);
    }
  std::vector<double> transients;
  liberty::LibraryHeader header;
  AnchorBuildStats local;
  std::vector<chr::CellResult> res =
      characterisePairs(pairs, flow, &transients, &local, &header, leakageOnly);
  if (stats) *stats += local;
  const size_t nr = runs.size();
  const size_t baseRun = static_cast<size_t>(whole - runs.begin());
  for (size_t k = 0; k < missing.size(); ++k) {
    RunSet& s = out[missing[k]];
    s.cell = cells[missing[k]];
    s.runs = runs;
    s.header = header;
    s.baseCell = res[k * nr + baseRun].cell;
    s.transientsPerRun = transients[k * nr + baseRun];
    EntryVector ev0 = flattenCell(s.baseCell, s.cell);
    s.info = ev0.info;
    s.values.resize(static_cast<Eigen::Index>(nr), ev0.size());
    for (size_t j = 0; j < nr; ++j) {
      const Eigen::Index row = static_cast<Eigen::Index>(j);
      s.transients += transients[k * nr + j];
      if (!runs[j].leakageOnly) {
        EntryVector ev = flattenCell(res[k * nr + j].cell, s.cell);
        if (ev.size() != ev0.size())
          throw InternalError("SNS", 84, "cell " + s.cell + ": the runs of one design "
                                         "differ in entry count");
        s.values.row(row) = ev.values.transpose();
        continue;
      }
      // Leakage alone: the base cell's entries with this run's leakage, the
      // rest not measured.
      liberty::Cell c = s.baseCell;
      c.leakagePowers = res[k * nr + j].cell.leakagePowers;
      c.cellLeakagePower = res[k * nr + j].cell.cellLeakagePower;
      EntryVector ev = flattenCell(c, s.cell);
      if (ev.size() != ev0.size() || c.leakagePowers.size() != s.baseCell.leakagePowers.size())
        throw InternalError("SNS", 85, "cell " + s.cell + ": a leakage-only run has other "
                                       "states than the whole runs");
      for (Eigen::Index i = 0; i < ev.size(); ++i)
        s.values(row, i) = ev.info[static_cast<size_t>(i)].kind == EntryKind::Leakage
                               ? ev.values(i)
                               : std::numeric_limits<double>::quiet_NaN();
    }
    store.save(runSetStem(s.cell, designName, runs, flow), s, flow.charOptions.delvto.definition());
  }
  return out;
}

} // namespace yaps
