// SPDX-License-Identifier: Apache-2.0
#pragma once

// Anchors built from direct characterisations: the base condition and the six
// central-difference neighbours, run through chr::characterise, flattened to
// entry vectors and stored so that a later prediction needs no ngspice.

#include "char/CharFlow.hh"
#include "sens/AnchorSamples.hh"
#include "sens/EntryVector.hh"

#include <optional>
#include <string>
#include <vector>

namespace yaps {

// Central-difference steps (docs/sensitivity.md gives the measurement behind
// the defaults).
struct AnchorSteps {
  double vthnMv = 50.0;
  double vthpMv = 50.0;
  double tempC = 40.0;
  // The four mixed runs (±hn, ±hp) as well: eleven runs an anchor, not seven.
  bool mixed = true;
};

// One cell's runs (seven, or eleven with the mixed ones) at one anchor.
struct CellAnchor {
  std::string cell;            // short name
  AnchorSamples samples;
  std::vector<EntryInfo> info; // names of the entries, as flattenCell orders them
  liberty::Cell baseCell;      // structure and the base values
  liberty::LibraryHeader header;
  double transientsPerRun = 0; // table points (transients) of one direct run
};

// The file stem under which a cell's anchor is stored: the cell, the base
// condition, the steps and a digest of everything else that changes values
// (char options, netlist source and overrides).
std::string anchorStem(const std::string& cell, const Condition& base,
                       const AnchorSteps& steps, const chr::FlowOptions& flow);

// Anchor files live under <cacheDir>/anchors: <stem>.anchor (text, one vector
// a run) and <stem>.lib (the base cell as Liberty, for its structure).
class AnchorStore {
public:
  explicit AnchorStore(std::string dir) : dir_(std::move(dir)) {}
  std::optional<CellAnchor> load(const std::string& stem) const;
  void save(const std::string& stem, const CellAnchor& anchor, chr::VthDefinition vth) const;
  bool exists(const std::string& stem) const;
  const std::string& dir() const { return dir_; }

private:
  std::string dir_;
};

struct AnchorBuildStats {
  size_t characterisations = 0; // (cell, condition) runs asked of the flow
  size_t decks = 0, decksCached = 0;
  double seconds = 0;      // wall
  double deckSeconds = 0;  // ngspice seconds of the decks run (one core each)
  double transients = 0;   // table points (transients and operating points)
  AnchorBuildStats& operator+=(const AnchorBuildStats& o);
};

// A stored base cell (<stem>.lib beside an anchor or a run set): its header,
// the cell and the names of its entries; false (nothing read) when its entry
// count is not `entries`, i.e. the file does not belong to the stored values.
bool readStoredCell(const std::string& libPath, const std::string& shortCell, long entries,
                    liberty::LibraryHeader& header, liberty::Cell& cell,
                    std::vector<EntryInfo>& info);

// Builds (or loads) the anchors at `bases` for each cell, indexed
// [base][cell]. The runs of every missing one go into one worker pool of at
// most flow.runner.jobs ngspice processes.
std::vector<std::vector<CellAnchor>> buildAnchors(const std::vector<std::string>& cells,
                                                  const std::vector<Condition>& bases,
                                                  const AnchorSteps& steps,
                                                  const chr::FlowOptions& flow,
                                                  AnchorBuildStats* stats = nullptr);

// Direct characterisation of several (cell, condition) pairs, spread over at
// most flow.runner.jobs processes; results in the order of `pairs`. A pair
// marked in `leakageOnly` runs its leakage operating points alone: its cell
// holds leakage_power and cell_leakage_power and nothing else measured.
std::vector<chr::CellResult> characterisePairs(
    const std::vector<std::pair<std::string, Condition>>& pairs,
    const chr::FlowOptions& flow, std::vector<double>* transients = nullptr,
    AnchorBuildStats* stats = nullptr, liberty::LibraryHeader* header = nullptr,
    const std::vector<bool>& leakageOnly = {});

// The anchor store of a flow: <cacheDir>/anchors, or a temp folder without a cache.
std::string anchorDir(const chr::FlowOptions& flow);

} // namespace yaps
