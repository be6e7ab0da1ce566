// SPDX-License-Identifier: Apache-2.0
#pragma once

// Prints a library header and cells as Liberty that OpenSTA and Yosys read
// without warnings.

#include "liberty/LibertyModel.hh"
#include "liberty/LibertyUnits.hh"

#include <optional>
#include <ostream>
#include <string>
#include <utility>
#include <vector>

namespace yaps::liberty {

struct WriteOptions {
  std::string libraryName; // empty: the header's name
  // Printed as one block comment after the library line.
  std::vector<std::string> comments;
  // The characterisation condition: nom_temperature and nom_voltage, and the
  // one operating_conditions group.
  double temperature = 25;
  double voltage = 1.8;
  std::string operatingConditionsName; // empty: "nominal"
  // Library-level user attributes, each declared with
  // define(name, library, string) so that readers accept them.
  std::vector<std::pair<std::string, std::string>> extraStringAttributes;
  // VPWR, KAPWR, VGND, VPB, VNB; empty: the header's voltage_map.
  std::vector<std::pair<std::string, double>> voltageMap;
  // The units every value is printed in, with their unit attributes, e.g.
  // unitsFromTexts(texts) with texts.time = "1ps"; unset: Yaps's units, as
  // the header's unit fields name them. The values in memory stay in Yaps's
  // units either way.
  std::optional<LibertyUnits> units;
};

// Writes one library. Only templates named by some table are written; a
// table naming a template the header lacks throws UserError. The header's
// unit fields must name Yaps's units, which the values are in (readHeader
// leaves them so); other units throw UserError. Outside Yaps's units a table
// or axis whose unit Yaps does not know throws UserError, as the reader does.
void writeLiberty(std::ostream &out, const LibraryHeader &header,
                  const std::vector<Cell> &cells, const WriteOptions &options);

} // namespace yaps::liberty
