// SPDX-License-Identifier: Apache-2.0
#include "char/LatchState.hh"

#include "char/DeckValues.hh"
#include "util/Message.hh"
#include "util/Text.hh"

namespace yaps::chr {

std::string latchOutputPin(const liberty::Cell &reference) {
  if (!reference.latch)
    return "";
  for (const auto &p : reference.pins)
    if (p.direction == "output" &&
        (p.function == reference.latch->iq || p.function == reference.latch->iqn))
      return p.name;
  return "";
}

std::string latchNodesets(const liberty::Cell &reference,
                          const CellNetlist &netlist, bool q, double vdd) {
  const std::string out = latchOutputPin(reference);
  const std::string driver = out.empty() ? "" : netlist.inverterInput(out);
  if (driver.empty())
    throw InternalError("CHR", 71,
                        "cell " + reference.name +
                            ": the latch output '" + out +
                            "' is not driven by a static inverter, so Yaps "
                            "cannot set its stored value with .nodeset");
  return ".nodeset v(" + lower(out) + ")=" + spiceNumber(q ? vdd : 0) +
         " v(xdut." + lower(driver) + ")=" + spiceNumber(q ? 0 : vdd);
}

} // namespace yaps::chr
