// SPDX-License-Identifier: Apache-2.0
#include "char/GateDeck.hh"

#include "char/CellNetlist.hh"
#include "spice/DeckTemplate.hh"
#include "spice/NgspiceRunner.hh"
#include "util/Message.hh"
#include "util/Text.hh"

#include <algorithm>
#include <cctype>
#include <regex>
#include <set>

namespace yaps::chr {

GateNetlist parseGateVerilog(const std::string& text) {
  GateNetlist g;
  const std::string t = std::regex_replace(text, std::regex(R"(/\*[\s\S]*?\*/|//[^\n]*)"), "");
  if (t.find("assign") != std::string::npos)
    throw UserError("CHR", 60, "netlist has an assign: the gate deck builder needs instances only");
  const std::regex port(R"(\b(input|output)\s+(?:reg\s+)?([A-Za-z_]\w*))");
  for (auto it = std::sregex_iterator(t.begin(), t.end(), port); it != std::sregex_iterator(); ++it) {
    auto& v = (*it)[1] == "input" ? g.inputs : g.outputs;
    if (std::find(v.begin(), v.end(), (*it)[2].str()) == v.end()) v.push_back((*it)[2]);
  }
  const std::regex inst(R"((sky130_fd_sc_hd__\w+)\s+([\w\\]+)\s*\(([^;]*)\)\s*;)");
  const std::regex conn(R"(\.(\w+)\s*\(\s*([\w\\]+)\s*\))");
  for (auto it = std::sregex_iterator(t.begin(), t.end(), inst); it != std::sregex_iterator(); ++it) {
    GateInstance i{(*it)[1], (*it)[2], {}};
    const std::string conns = (*it)[3];
    for (auto c = std::sregex_iterator(conns.begin(), conns.end(), conn);
         c != std::sregex_iterator(); ++c)
      i.pins[(*c)[1]] = (*c)[2];
    g.instances.push_back(i);
  }
  return g;
}

std::string gateNode(const std::string& net) {
  std::string s = "n_";
  for (char c : net)
    s += std::isalnum(static_cast<unsigned char>(c)) ? static_cast<char>(std::tolower(c)) : '_';
  return s;
}

std::vector<DeviceSize> gateDeviceSizes(const GateNetlist& g) {
  std::set<std::string> cells;
  for (const auto& i : g.instances) cells.insert(i.cell);
  std::vector<CellNetlist> nets;
  for (const auto& c : cells) nets.push_back(CellNetlist::load(spice::cellSpicePath(), c));
  return deviceSizes(nets);
}

std::string gateDeck(const GateNetlist& g, const std::map<std::string, Stimulus>& stim,
                     const GateDeckOptions& o, const std::string& measures,
                     const std::string& prints, const std::string& title) {
  std::set<std::string> cells;
  for (const auto& i : g.instances) cells.insert(i.cell);
  std::string subckts, instances, sources, loads, delvto;
  std::map<std::string, CellNetlist> nets;
  for (const auto& c : cells) {
    nets.emplace(c, CellNetlist::load(spice::cellSpicePath(), c));
    subckts += nets.at(c).subcktText() + "\n";
  }
  for (const auto& i : g.instances) {
    std::string x = "x" + i.name;
    for (auto& ch : x)
      if (!std::isalnum(static_cast<unsigned char>(ch))) ch = '_';
    std::string line = x;
    for (const auto& port : nets.at(i.cell).ports()) {
      auto it = i.pins.find(port);
      if (it != i.pins.end())
        line += " " + gateNode(it->second);
      else if (port == "VPWR" || port == "KAPWR" || port == "VGND" || port == "VPB" ||
               port == "VNB")
        line += " " + lower(port);
      else
        throw UserError("CHR", 62, "instance " + i.name + ": pin " + port + " unconnected");
    }
    instances += line + " " + i.cell + "\n";
    delvto += nets.at(i.cell).delvtoLines(x, o.condition, o.delvto);
  }
  for (const auto& in : g.inputs) {
    auto it = stim.find(in);
    if (it == stim.end())
      throw UserError("CHR", 61, "input port '" + in + "' has no stimulus");
    const Stimulus& s = it->second;
    if (s.periodNs == 0)
      sources += "v" + gateNode(in) + " " + gateNode(in) + " 0 " + formatNumber(s.level * o.vdd) + "\n";
    else
      sources += "v" + gateNode(in) + " " + gateNode(in) + " 0 PULSE(0 " + formatNumber(o.vdd) + " " +
                 formatNumber(s.delayNs) + "n " + formatNumber(o.rampNs) + "n " + formatNumber(o.rampNs) + "n " +
                 formatNumber(s.periodNs / 2 - o.rampNs) + "n " + formatNumber(s.periodNs) + "n)\n";
  }
  for (const auto& out : g.outputs)
    loads += "c" + gateNode(out) + " " + gateNode(out) + " 0 " + formatNumber(o.loadPf) + "p\n";
  return spice::DeckTemplate::load("netlist_tran.sp")
      .fill({{"title", title},
             {"models", spice::modelSection()},
             {"subckts", subckts},
             {"temp", formatNumber(o.condition.tempC)},
             {"options", o.options},
             {"vdd", formatNumber(o.vdd)},
             {"sources", sources},
             {"instances", instances},
             {"loads", loads},
             {"delvto", delvto},
             {"tstep", o.tstep},
             {"tstop", formatNumber(o.tstopNs) + "n"},
             {"measures", measures},
             {"prints", prints}});
}

} // namespace yaps::chr
