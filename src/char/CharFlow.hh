// SPDX-License-Identifier: Apache-2.0
#pragma once

// The whole direct-characterisation flow for a list of cells at one
// condition: read the reference structure, plan decks, run them in the
// worker pool, assemble and write one Liberty file per cell.

#include "char/Characteriser.hh"
#include "liberty/LibertyParser.hh"

#include <string>
#include <vector>

namespace yaps::chr {

// The seven lpflow cells of the mission, short names.
const std::vector<std::string> &missionCells();
// Resolves "all" or a comma list of short names; unknown names are UserErrors.
std::vector<std::string> resolveCells(const std::string &list);

// The shipped tt_025C_1v80 Liberty of the kit.
std::string shippedLibertyPath();

struct FlowOptions {
  CharOptions charOptions;
  spice::RunnerConfig runner;
  std::string referenceLiberty;              // empty: the shipped file
  std::map<std::string, std::string> netlists; // short cell -> SPICE file override
  // "plain": the kit's schematic netlist; "extracted": Magic on the kit's
  // layout (adds junction areas and wiring capacitance).
  std::string netlistSource = "plain";
  std::string workDir; // scratch for extraction; empty: the temp dir
  // The extracted path's inputs in place of the kit's (short cell -> file):
  // a layout (.mag) to check, extract and characterise, and a schematic
  // netlist to hold it to in LVS.
  std::map<std::string, std::string> layouts, schematics;
  // The extracted path's parasitics: "rc" (every net's resistance and
  // capacitance) or "c" (capacitance only).
  std::string parasitics = "rc";
};

struct CellResult {
  std::string shortName;
  liberty::Cell cell;
  liberty::Cell reference;
};

struct FlowResult {
  liberty::LibraryHeader header;
  std::vector<CellResult> cells;
  size_t decks = 0, decksCached = 0;
  double transientPoints = 0;
};

FlowResult characterise(const std::vector<std::string> &cells,
                        const FlowOptions &options);

// The extracted path of one cell, each step a check that stops the run:
// DRC of the layout beside its tap cell (Magic), LVS against the kit's CDL
// (Magic and Netgen), then extraction with every net's resistance and
// capacitance (Magic). Returns the extracted SPICE file in workDir; a DRC
// fault or an LVS difference is a UserError naming the step, the cell and
// the first fault (docs/layout.md).
std::string extractedNetlist(const std::string &shortName, const FlowOptions &options,
                             const std::string &workDir);

// The two halves of characterise(): the decks of every cell, and the cells
// built from the decks' results (indexed like FlowPlan::jobs).
struct FlowPlan {
  liberty::LibraryHeader header;
  std::vector<std::string> cells;
  std::vector<CellPlan> plans;
  std::vector<spice::DeckJob> jobs;
};
// What a plan reads from the reference Liberty, the kit's LEF and the cells'
// netlists: read once and shared by the plans of many conditions (the
// surrogate's base set plans 141 of them; reading is 0.6 s a plan).
struct FlowInputs {
  liberty::Group library;
  std::string lef;
  std::map<std::string, CellNetlist> netlists; // short name -> netlist
};
FlowInputs readFlowInputs(const std::vector<std::string> &cells,
                          const FlowOptions &options);
// Calibrates the condition's delvto (DelvtoMap.hh) where options.charOptions
// lacks it, running those small decks first.
FlowPlan planFlow(const std::vector<std::string> &cells,
                  const FlowOptions &options);
// The same from inputs read before (they must hold every cell).
FlowPlan planFlow(const std::vector<std::string> &cells,
                  const FlowOptions &options, const FlowInputs &inputs);
// The transistor netlist a flow characterises for a cell: an override, the
// kit's plain netlist, or Magic's extraction of its layout.
CellNetlist loadFlowNetlist(const std::string &shortName,
                            const FlowOptions &options);
// Its SPICE file (extracting the layout first for "extracted").
std::string flowNetlistPath(const std::string &shortName,
                            const FlowOptions &options);
FlowResult assembleFlow(const FlowPlan &plan, const FlowOptions &options,
                        const std::vector<spice::DeckResult> &results);

// A conditions file: one "dvthn_mV dvthp_mV temp_C" a line; '#' starts a
// comment. Bad lines are UserErrors naming file and line.
std::vector<Condition> readConditionsFile(const std::string &path);

// File and library names carry the cell and the condition:
// lpflow_clkbufkapwr_2__n+0mV_p+0mV_25C.lib
std::string conditionTag(const Condition &c);
std::string libertyFileName(const std::string &shortCell, const Condition &c);

// The transient controls a characterisation ran with, as one comment line
// of the Liberty it writes (the .option line, the steps, the bisections), so
// that a file says how its numbers were made.
std::string controlsNote(const CharOptions &options);

// Writes one cell's library. `origin` is "characterised" or "predicted";
// notes are extra comment lines (anchors used, ...). `yaps_condition` names
// the threshold definition the shifts were applied in (vth=cc or vth=model).
void writeCellLibrary(const std::string &path, const liberty::LibraryHeader &header,
                      const liberty::Cell &cell, const std::string &shortCell,
                      const Condition &c, VthDefinition vth,
                      const std::string &origin,
                      const std::vector<std::string> &notes = {});

} // namespace yaps::chr
