// SPDX-License-Identifier: Apache-2.0
#pragma once

// The base set as a designed list of direct runs over the validated box
// (ΔVthn, ΔVthp in ±50 mV, T in −40..125 C): each a characterisation of the
// cell at one condition, flattened to an entry vector and stored so that a
// later prediction needs no ngspice. Which runs, and which of them measure
// only leakage (DC operating points, a small fraction of a run's cost), is
// the design (sens/BaseDesign.hh).

#include "char/CharFlow.hh"
#include "sens/Anchor.hh"
#include "sens/EntryVector.hh"

#include <optional>
#include <string>
#include <vector>

namespace yaps {

// One condition of a design: a whole characterisation, or its leakage
// operating points alone.
struct DesignRun {
  Condition at;
  bool leakageOnly = false;
};

// One cell's runs of a design.
struct RunSet {
  std::string cell;                  // short name
  std::vector<DesignRun> runs;
  // runs × entries, in the order of flattenCell; a leakage-only run holds
  // NaN in every entry but leakage.
  Eigen::MatrixXd values;
  std::vector<EntryInfo> info;
  liberty::Cell baseCell;            // structure (the first whole run's values)
  liberty::LibraryHeader header;
  double transientsPerRun = 0;       // table points of one whole run
  double transients = 0;             // table points of every run of the set
};

// The file stem of a cell's run set: the cell, the design's name and a digest
// of its conditions and of everything else that changes values (char
// options, decks, netlist source and overrides).
std::string runSetStem(const std::string& cell, const std::string& designName,
                       const std::vector<DesignRun>& runs, const chr::FlowOptions& flow);

// Run sets live beside the anchors (<cacheDir>/anchors): <stem>.runs (text, a
// condition and a vector a run) and <stem>.lib (the base cell's Liberty).
class RunSetStore {
public:
  explicit RunSetStore(std::string dir) : dir_(std::move(dir)) {}
  // nullopt when absent; a damaged file is a warning and nullopt (rebuilt).
  std::optional<RunSet> load(const std::string& stem) const;
  void save(const std::string& stem, const RunSet& set, chr::VthDefinition vth) const;
  bool exists(const std::string& stem) const;

private:
  std::string dir_;
};

// Builds (or loads) each cell's run set; every missing run of every cell in
// one worker pool of at most flow.runner.jobs ngspice processes. `flow` is
// the run's own controls (sens/BaseDesign.hh: designFlow).
std::vector<RunSet> buildRunSets(const std::vector<std::string>& cells,
                                 const std::string& designName,
                                 const std::vector<DesignRun>& runs,
                                 const chr::FlowOptions& flow, AnchorBuildStats* stats = nullptr);

} // namespace yaps
