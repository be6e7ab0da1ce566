// SPDX-License-Identifier: Apache-2.0
#include "char/LayoutExtractor.hh"

#include "spice/DeckTemplate.hh"
#include "spice/NgspiceRunner.hh"
#include "util/Message.hh"
#include "util/Process.hh"

#include "util/Text.hh"

#include <cctype>
#include <cstdlib>
#include <filesystem>
#include <algorithm>
#include <functional>
#include <map>
#include <sstream>
#include <tuple>
#include <vector>

namespace yaps::chr {

namespace fs = std::filesystem;

std::string extractCellLayout(const std::string &cell, const std::string &workDir,
                              const std::string &magFile, bool resistance) {
  const std::string kit = spice::pdkRoot();
  fs::path mag = magFile.empty() ? fs::path(kit) / "libs.ref/sky130_fd_sc_hd/mag" / (cell + ".mag")
                                 : fs::path(magFile);
  fs::path rc = fs::path(kit) / "libs.tech/magic/sky130A.magicrc";
  if (!fs::exists(mag))
    throw UserError("CHR", 30, "no layout for " + cell + " at " + mag.string());
  fs::path dir = fs::path(workDir) / ("extract_" + cell);
  fs::create_directories(dir);
  if (resistance) {
    // The kit's tech and rc, copied into the run folder with the wiring's
    // resistance only (wiringResistanceTech); the kit is never written.
    const fs::path tech = fs::path(kit) / "libs.tech/magic/sky130A.tech";
    spice::writeTextFileAtomic((dir / "sky130A_wiring.tech").string(),
                               wiringResistanceTech(spice::readTextFile(tech.string())));
    std::string rcText = spice::readTextFile(rc.string());
    const std::string load = "tech load $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech";
    const size_t at = rcText.find(load);
    if (at == std::string::npos)
      throw InternalError("CHR", 34, rc.string() + " does not load the tech as '" + load +
                                         "': the wiring-only tech cannot be put in its place");
    rcText.replace(at, load.size(), "tech load " + (dir / "sky130A_wiring.tech").string());
    spice::writeTextFileAtomic((dir / "sky130A_wiring.magicrc").string(), rcText);
    rc = dir / "sky130A_wiring.magicrc";
  }
  // Under the cell's own name: Magic names the extracted subckt after the file.
  fs::copy_file(mag, dir / (cell + ".mag"), fs::copy_options::overwrite_existing);
  std::string out = cell + ".spice";
  std::string script = spice::DeckTemplate::load("magic_extract.tcl")
                           .fill({{"mag_file", cell + ".mag"},
                                  {"resistance", resistance ? "on" : "off"},
                                  {"spice_out", out}});
  spice::writeTextFileAtomic((dir / "extract.tcl").string(), script);
  ProcessResult r = runProcess({"magic", "-dnull", "-noconsole", "-rcfile",
                                rc.string(), "extract.tcl"},
                               dir.string());
  if (r.exitCode != 0 || !fs::exists(dir / out))
    throw InternalError("CHR", 31, "Magic extraction of " + cell +
                                       " failed (exit " +
                                       std::to_string(r.exitCode) + "):\n" +
                                       r.output.substr(0, 2000));
  const std::string merged = cell + ".rc.spice";
  spice::writeTextFileAtomic((dir / merged).string(),
                             shortSmallResistors(spice::readTextFile((dir / out).string()),
                                                 kShortedResistorOhms));
  return (dir / merged).string();
}

std::string wiringResistanceTech(const std::string &tech) {
  std::istringstream in(tech);
  std::string line, out;
  // The typical corner's block: from "variants (),(orig),(si)" to the next
  // "variants" line.
  int block = 0;
  size_t changed = 0;
  while (std::getline(in, line)) {
    std::vector<std::string> w = splitWords(line);
    if (!w.empty() && w[0] == "variants")
      block = (block == 0 && line.find("(),(orig),(si)") != std::string::npos) ? 1
              : block == 1                                               ? 2
                                                                         : block;
    if (block == 1 && w.size() >= 3 && (w[0] == "resist" || w[0] == "contact")) {
      const std::string &types = w[1];
      const bool wellOrDiff =
          w[0] == "resist" && (types.find("well") != std::string::npos ||
                               ((types.find("diff") != std::string::npos ||
                                 types.find("sd") != std::string::npos) &&
                                types.find("res") == std::string::npos));
      bool diffContact = false;
      for (const char *c : {"ndc", "pdc", "nsc", "psc", "ndic", "pdic"})
        diffContact = diffContact || (w[0] == "contact" && types.find(c) != std::string::npos);
      if (wellOrDiff || diffContact) {
        line = " " + w[0] + " " + types + " 0";
        for (size_t k = 3; k < w.size(); ++k)
          line += " " + w[k];
        ++changed;
      }
    }
    out += line + "\n";
  }
  if (changed == 0)
    throw InternalError("CHR", 35, "the kit's Magic tech has no typical-corner resistances "
                                   "for diffusion, its contacts and the wells");
  return out;
}

std::string shortSmallResistors(const std::string &text, double ohms) {
  // Joined lines first ("+" continues a line), then one pass to find the
  // groups of nodes joined by small resistors, one pass to rename.
  std::vector<std::string> lines;
  {
    std::istringstream in(text);
    std::string l;
    while (std::getline(in, l)) {
      if (!l.empty() && l[0] == '+' && !lines.empty())
        lines.back() += " " + l.substr(1);
      else
        lines.push_back(l);
    }
  }
  std::map<std::string, std::string> parent;
  std::function<std::string(const std::string &)> root = [&](const std::string &n) {
    auto it = parent.find(n);
    if (it == parent.end() || it->second == n)
      return n;
    return it->second = root(it->second);
  };
  // A node Magic made (net.t3, net.n12) gives way to a named one.
  auto made = [](const std::string &n) { return n.find('.') != std::string::npos; };
  std::vector<bool> drop(lines.size(), false);
  for (size_t i = 0; i < lines.size(); ++i) {
    std::vector<std::string> t = splitWords(lines[i]);
    if (t.size() < 4 || (t[0][0] != 'R' && t[0][0] != 'r'))
      continue;
    char *end = nullptr;
    const double r = std::strtod(t[3].c_str(), &end);
    if (end == t[3].c_str() || !(r < ohms))
      continue;
    std::string a = root(t[1]), b = root(t[2]);
    // Two named nets (two ports tied in the cell) stay apart: each keeps
    // the current its own supply carries.
    if (a != b && !made(a) && !made(b))
      continue;
    if (a != b) {
      if (made(a))
        parent[a] = b;
      else
        parent[b] = a;
    }
    drop[i] = true;
  }
  // Magic writes the coupling capacitors (and some resistors) in an order
  // and orientation that change from run to run; the same layout must give
  // the same text, so that a deck's hash (the cache key) and its numbers
  // repeat. Two-terminal elements are oriented (smaller node first), sorted
  // and renumbered per kind, and written where the first of them stood.
  std::map<char, std::vector<std::tuple<std::string, std::string, std::string>>> twoTerminal;
  std::map<char, size_t> firstAt;
  std::vector<std::string> kept;
  for (size_t i = 0; i < lines.size(); ++i) {
    if (drop[i])
      continue;
    std::vector<std::string> t = splitWords(lines[i]);
    const char kind = t.empty() ? ' ' : static_cast<char>(std::toupper(t[0][0]));
    if ((kind == 'R' || kind == 'C') && t.size() == 4) {
      std::string a = root(t[1]), b = root(t[2]);
      if (b < a)
        std::swap(a, b);
      if (!firstAt.count(kind)) {
        firstAt[kind] = kept.size();
        kept.push_back(std::string(1, kind)); // placeholder
      }
      twoTerminal[kind].emplace_back(a, b, t[3]);
      continue;
    }
    // A device (d g s b) on the merged nodes; any other line as it is.
    if (kind == 'X' && t.size() >= 5) {
      std::string l = t[0];
      for (size_t k = 1; k < t.size(); ++k)
        l += " " + (k < 5 ? root(t[k]) : t[k]);
      kept.push_back(l);
      continue;
    }
    kept.push_back(lines[i]);
  }
  std::string out;
  for (size_t i = 0; i < kept.size(); ++i) {
    const char kind = kept[i].size() == 1 ? kept[i][0] : ' ';
    if ((kind == 'R' || kind == 'C') && firstAt.count(kind) && firstAt[kind] == i) {
      auto &elements = twoTerminal[kind];
      std::sort(elements.begin(), elements.end());
      size_t n = 0;
      for (const auto &[a, b, v] : elements)
        out += std::string(1, kind) + std::to_string(n++) + " " + a + " " + b + " " + v + "\n";
      continue;
    }
    out += kept[i] + "\n";
  }
  return out;
}

} // namespace yaps::chr
