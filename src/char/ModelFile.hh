// SPDX-License-Identifier: Apache-2.0
#pragma once

// A Liberty file that Yaps wrote, read back: its header, the condition in
// its yaps_condition attribute, its origin and its cells; and the merge of
// several such files into one library (for mapping a design onto all
// written cells). Playing a model back against SPICE is `yaps verify`
// (verify/Reference.hh).

#include "char/DelvtoMap.hh"
#include "liberty/LibertyModel.hh"
#include "sens/Condition.hh"

#include <string>
#include <vector>

namespace yaps::chr {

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
// Without yaps_condition a file is a UserError, or, when `requireCondition`
// is false, taken at no shift and its nom_temperature (any Liberty file).
ModelFile readModelFile(const std::string &path, bool requireCondition = true);

// Writes one library holding the cells of several model files of one
// condition (for mapping a design onto all written cells). Files of other
// conditions or with other units throw UserError.
void writeMergedLibrary(const std::vector<std::string> &modelPaths,
                        const std::string &outPath, const std::string &libraryName);

} // namespace yaps::chr
