// SPDX-License-Identifier: Apache-2.0
#include "char/LatchState.hh"

#include "char/DeckValues.hh"
#include "util/Message.hh"
#include "util/Text.hh"

#include <map>
#include <set>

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
  // Q and the node that drives it, then every net that a static inverter
  // drives from a net already set: the rest of the storage loop. Q and its
  // driver alone were not enough at -40 C (lpflow_inputisolatch_1, D high,
  // Q stored low: Newton left the nodesets for the other branch); with the
  // loop's other node (a_629_21#) set too it stays.
  std::map<std::string, bool> value{{out, q}, {driver, !q}};
  std::set<std::string> nets;
  for (const auto &d : netlist.devices())
    for (const std::string *n : {&d.drain, &d.gate, &d.source})
      if (!netlist.hasPort(*n))
        nets.insert(*n);
  for (bool grew = true; grew;) {
    grew = false;
    for (const auto &n : nets) {
      if (value.count(n))
        continue;
      const std::string in = netlist.inverterInput(n);
      auto known = value.find(in);
      if (!in.empty() && known != value.end()) {
        value[n] = !known->second;
        grew = true;
      }
    }
  }
  std::string line = ".nodeset";
  for (const auto &[net, high] : value) {
    if (net == out) {
      line += " v(" + lower(net) + ")=" + spiceNumber(high ? vdd : 0);
      continue;
    }
    for (const std::string &node : netlist.nodesOf(net))
      line += " v(xdut." + lower(node) + ")=" + spiceNumber(high ? vdd : 0);
  }
  return line;
}

} // namespace yaps::chr
