// SPDX-License-Identifier: Apache-2.0
#include "char/CellNetlist.hh"

#include "char/DelvtoMap.hh"

#include "spice/DeckTemplate.hh"
#include "util/Message.hh"
#include "util/Text.hh"

#include <algorithm>
#include <cctype>
#include <cstdio>
#include <sstream>

namespace yaps::chr {

namespace {

// Magic's resistance extraction (extresist) splits a net into nodes named
// <net>.t<k> (a device terminal) and <net>.n<k> (a wire node) joined by
// resistors; the cell's logic (which port feeds which device) is read on
// the net they belong to. The subckt text keeps the nodes.
std::string logicalNet(const std::string &node) {
  const size_t dot = node.rfind('.');
  if (dot == std::string::npos || dot + 2 > node.size() ||
      (node[dot + 1] != 't' && node[dot + 1] != 'n'))
    return node;
  for (size_t i = dot + 2; i < node.size(); ++i)
    if (!std::isdigit(static_cast<unsigned char>(node[i])))
      return node;
  return dot + 2 < node.size() ? node.substr(0, dot) : node;
}

// The kit writes w=420000u: a number with an SI suffix, here in metres.
double spiceNumber(const std::string &text) {
  char *end = nullptr;
  double v = std::strtod(text.c_str(), &end);
  std::string suffix = lower(end ? end : "");
  if (suffix.rfind("meg", 0) == 0) return v * 1e6;
  if (suffix.empty()) return v;
  switch (suffix[0]) {
  case 'f': return v * 1e-15;
  case 'p': return v * 1e-12;
  case 'n': return v * 1e-9;
  case 'u': return v * 1e-6;
  case 'm': return v * 1e-3;
  case 'k': return v * 1e3;
  case 'g': return v * 1e9;
  default: return v;
  }
}

} // namespace

bool Device::isNfet() const { return model.find("nfet") != std::string::npos; }
bool Device::isPfet() const { return model.find("pfet") != std::string::npos; }

CellNetlist CellNetlist::load(const std::string &spiceFile,
                              const std::string &cellName) {
  return parse(spice::readTextFile(spiceFile), cellName, spiceFile)
      .withEstimatedJunctions();
}

CellNetlist CellNetlist::withEstimatedJunctions() const {
  CellNetlist net = *this;
  // A net that no gate reads and no port names is the inner node of a series
  // stack: uncontacted diffusion between two gates. Every other net is
  // contacted diffusion.
  auto diffusionLength = [&](const std::string &n) {
    if (hasPort(n))
      return kDiffusionLengthUm;
    for (const auto &d : devices_)
      if (d.gate == n)
        return kDiffusionLengthUm;
    return kStackDiffusionLengthUm;
  };
  std::istringstream in(text_);
  std::string line, out;
  size_t k = 0;
  while (std::getline(in, line)) {
    std::vector<std::string> tok = splitWords(line);
    if (k < net.devices_.size() && !tok.empty() &&
        tok[0] == net.devices_[k].instance) {
      const Device &d = net.devices_[k++];
      bool has = false;
      for (const auto &t : tok) {
        std::string l = lower(t);
        has = has || l.rfind("ad=", 0) == 0 || l.rfind("as=", 0) == 0 ||
              l.rfind("pd=", 0) == 0 || l.rfind("ps=", 0) == 0;
      }
      if (!has) {
        // Values in µm and µm² under the kit's scale=1e-6.
        const double ld = diffusionLength(d.drain), ls = diffusionLength(d.source);
        char buf[160];
        std::snprintf(buf, sizeof buf, " ad=%.6g as=%.6g pd=%.6g ps=%.6g",
                      d.wUm * ld, d.wUm * ls, 2 * (d.wUm + ld),
                      2 * (d.wUm + ls));
        line += buf;
      }
    }
    out += line + "\n";
  }
  net.text_ = out;
  return net;
}

CellNetlist CellNetlist::parse(const std::string &text,
                               const std::string &cellName,
                               const std::string &sourceName) {
  // Join continuation lines first.
  std::istringstream in(text);
  std::vector<std::string> lines;
  std::string line;
  while (std::getline(in, line)) {
    if (!line.empty() && line.back() == '\r')
      line.pop_back();
    if (!line.empty() && line[0] == '+' && !lines.empty())
      lines.back() += " " + line.substr(1);
    else
      lines.push_back(line);
  }
  CellNetlist net;
  net.name_ = cellName;
  bool inside = false;
  for (const auto &l : lines) {
    std::vector<std::string> tok = splitWords(l);
    if (tok.empty())
      continue;
    std::string head = lower(tok[0]);
    if (!inside) {
      if (head == ".subckt" && tok.size() > 1 && tok[1] == cellName) {
        inside = true;
        net.ports_.assign(tok.begin() + 2, tok.end());
        net.text_ = l + "\n";
      }
      continue;
    }
    net.text_ += l + "\n";
    if (head == ".ends")
      break;
    if (head[0] == 'x' && tok.size() >= 6) {
      Device d;
      d.instance = tok[0];
      d.model = tok[5];
      d.drain = logicalNet(tok[1]);
      d.gate = logicalNet(tok[2]);
      d.source = logicalNet(tok[3]);
      d.bulk = logicalNet(tok[4]);
      for (int k = 1; k <= 4; ++k)
        net.nodes_[logicalNet(tok[k])].insert(tok[k]);
      for (size_t i = 6; i < tok.size(); ++i) {
        std::string k = lower(tok[i]);
        // Under the kit's `.option scale=1e-6` a size's SPICE value is in
        // µm: w=420000u is 0.42 and the extracted w=0.42 is 0.42 too.
        if (k.rfind("w=", 0) == 0) d.wUm = spiceNumber(tok[i].substr(2));
        if (k.rfind("l=", 0) == 0) d.lUm = spiceNumber(tok[i].substr(2));
      }
      if (d.isNfet() || d.isPfet())
        net.devices_.push_back(d);
    }
  }
  if (!inside)
    throw UserError("CHR", 1,
                    "cell '" + cellName + "' has no .subckt in " + sourceName);
  if (net.devices_.empty())
    throw UserError("CHR", 2,
                    "cell '" + cellName + "' in " + sourceName +
                        " has no nfet/pfet devices");
  return net;
}

std::vector<std::string> CellNetlist::nodesOf(const std::string &net) const {
  auto it = nodes_.find(net);
  if (it == nodes_.end())
    return {net};
  return {it->second.begin(), it->second.end()};
}

bool CellNetlist::hasPort(const std::string &port) const {
  return std::find(ports_.begin(), ports_.end(), port) != ports_.end();
}

std::string CellNetlist::inverterInput(const std::string &net) const {
  std::string gate;
  bool n = false, p = false;
  for (const auto &d : devices_) {
    if (d.drain != net && d.source != net)
      continue;
    const std::string &other = d.drain == net ? d.source : d.drain;
    if (!hasPort(other) || (!d.isNfet() && !d.isPfet()))
      return "";
    if (!gate.empty() && d.gate != gate)
      return "";
    gate = d.gate;
    n = n || d.isNfet();
    p = p || d.isPfet();
  }
  return n && p ? gate : "";
}

bool CellNetlist::feedsDevice(const std::string &net) const {
  for (const auto &d : devices_)
    if (d.drain == net || d.source == net)
      return true;
  return false;
}

std::string flattenedDeviceName(const std::string &xinst, const Device &d) {
  return "m." + lower(xinst) + "." + lower(d.instance) + ".m" + lower(d.model);
}

std::string CellNetlist::delvtoLines(const std::string &xinst,
                                     const Condition &c, const DelvtoMap &map,
                                     const std::map<std::string, double> *extraMv) const {
  std::string out;
  char buf[512];
  for (const auto &d : devices_) {
    std::string dev = flattenedDeviceName(xinst, d);
    const double requestedMv = d.isNfet() ? c.dVthnMv : c.dVthpMv;
    double extra = 0;
    if (extraMv) {
      auto it = extraMv->find(dev);
      if (it != extraMv->end())
        extra = it->second;
    }
    if (requestedMv == 0 && extra == 0)
      continue;
    const double appliedMv =
        map.appliedMv(DeviceSize{d.model, d.wUm, d.lUm}, c.tempC, requestedMv) + extra;
    double shiftV = (d.isNfet() ? appliedMv : -appliedMv) * 1e-3;
    std::snprintf(buf, sizeof buf,
                  "let yaps_dv = @%s[delvto] + (%.9g)\nalter @%s[delvto] = yaps_dv\n",
                  dev.c_str(), shiftV, dev.c_str());
    out += buf;
  }
  return out;
}

} // namespace yaps::chr
