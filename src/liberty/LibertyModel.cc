// SPDX-License-Identifier: Apache-2.0
#include "liberty/LibertyModel.hh"

namespace yaps::liberty {

const TableTemplate *LibraryHeader::findTemplate(const std::string &templateName) const {
  for (const TableTemplate &t : templates)
    if (t.name == templateName)
      return &t;
  return nullptr;
}

const Pin *Cell::findPin(const std::string &pinName) const {
  for (const Pin &p : pins)
    if (p.name == pinName)
      return &p;
  return nullptr;
}

Pin *Cell::findPin(const std::string &pinName) {
  for (Pin &p : pins)
    if (p.name == pinName)
      return &p;
  return nullptr;
}

const PgPin *Cell::findPgPin(const std::string &pinName) const {
  for (const PgPin &p : pgPins)
    if (p.name == pinName)
      return &p;
  return nullptr;
}

} // namespace yaps::liberty
