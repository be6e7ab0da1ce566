// SPDX-License-Identifier: Apache-2.0
#pragma once

// The model checker: a Liberty model that Yaps wrote is played back against a
// direct ngspice characterisation of the same cells at the model's condition,
// entry by entry. It is the one checker for every planted fault and for the
// clean samples: no special path for faults.

#include "char/CharFlow.hh"
#include "liberty/LibertyModel.hh"

#include <string>
#include <vector>

namespace yaps::chr {

struct ModelCheckOptions {
  // Worst relative error allowed per arc table, model against direct.
  double tolerance = 0.05;
};

// One compared table (or scalar group) of one arc: cell, arc, table name,
// number of entries, worst error and the entry where it occurs.
struct CheckedTable {
  std::string cell;  // short name
  std::string arc;   // "A->X", "A->X KAPWR", "A hidden when=!SLEEP_B", "pin A", "leakage"
  std::string table; // cell_rise, rise_power, capacitance, value ...
  size_t entries = 0;
  double worst = 0;
  std::string worstEntry; // "[2,3] (slew 0.053, load 0.0119) model .. direct .."
  bool pass = true;
};

struct ModelCheckResult {
  std::vector<CheckedTable> tables;
  // One line per failure, naming cell, arc, table and entry.
  std::vector<std::string> failures;
  bool pass() const { return failures.empty(); }
  // The checked table, or nullptr.
  const CheckedTable *find(const std::string &cell, const std::string &arc,
                           const std::string &table) const;
};

// Parses the `yaps_condition` attribute: "dvthn=20mV dvthp=-10mV temp=85C".
// A malformed text throws UserError.
Condition parseYapsCondition(const std::string &text);
// Its vth= field (cc or model); without one, model (written before calibration).
VthDefinition parseYapsVthDefinition(const std::string &text);

// A Liberty file that Yaps wrote: its header, its condition and its cells.
struct ModelFile {
  std::string path;
  liberty::LibraryHeader header;
  Condition condition;
  // The definition its shifts were applied in; files without a vth= field
  // predate calibration and applied delvto = request (model).
  VthDefinition vth = VthDefinition::Model;
  std::string origin; // yaps_origin: "characterised" or "predicted"
  std::vector<liberty::Cell> cells;
};
ModelFile readModelFile(const std::string &path);

// Compares a model cell with a directly characterised one, appending to
// result. Header units of the model are applied (capacitance in its unit is
// converted to the direct library's).
void checkCell(const std::string &shortCell, const liberty::Cell &model,
               const liberty::LibraryHeader &modelHeader,
               const liberty::Cell &direct,
               const liberty::LibraryHeader &directHeader,
               const ModelCheckOptions &options, ModelCheckResult &result);

// Reads the model, characterises its cells directly at its condition with
// `flow` (runner, cache, netlist overrides; the condition is the model's) and
// checks every entry.
ModelCheckResult checkModelFile(const std::string &path, FlowOptions flow,
                                const ModelCheckOptions &options);

// Writes one library holding the cells of several model files of one
// condition (for mapping a design onto all written cells). Files of other
// conditions or with other units throw UserError.
void writeMergedLibrary(const std::vector<std::string> &modelPaths,
                        const std::string &outPath, const std::string &libraryName);

// A table of the checked tables with their worst errors, then the failures.
std::string formatModelCheck(const ModelCheckResult &r,
                             const ModelCheckOptions &options);

} // namespace yaps::chr
