// SPDX-License-Identifier: Apache-2.0
#include "layout/CellLvs.hh"

#include "spice/DeckTemplate.hh"
#include "spice/NgspiceRunner.hh"
#include "util/Message.hh"
#include "util/Process.hh"
#include "util/Text.hh"

#include <algorithm>
#include <chrono>
#include <cstdlib>
#include <filesystem>
#include <regex>
#include <sstream>

namespace yaps::layout {

namespace fs = std::filesystem;

namespace {


bool startsWith(const std::string &s, const std::string &prefix) {
  return s.compare(0, prefix.size(), prefix) == 0;
}

// The logical lines of .subckt `cell` through its .ends: continuations
// joined, comments and blank lines dropped. Empty when absent.
std::vector<std::string> subcktLines(const std::string &text, const std::string &cell) {
  std::vector<std::string> logical;
  std::istringstream in(text);
  std::string line;
  while (std::getline(in, line)) {
    const std::string t = trim(line);
    if (t.empty() || t[0] == '*')
      continue;
    if (t[0] == '+' && !logical.empty())
      logical.back() += " " + trim(t.substr(1));
    else
      logical.push_back(t);
  }
  std::vector<std::string> out;
  for (const auto &l : logical) {
    const std::vector<std::string> w = splitWords(l);
    if (out.empty()) {
      if (w.size() >= 2 && lower(w[0]) == ".subckt" && w[1] == cell)
        out.push_back(l);
      continue;
    }
    out.push_back(l);
    if (lower(w[0]) == ".ends")
      return out;
  }
  return {}; // absent, or without its .ends
}

// The pins of a .subckt line, in order.
std::vector<std::string> subcktPins(const std::string &subcktLine) {
  std::vector<std::string> w = splitWords(subcktLine);
  std::vector<std::string> pins;
  for (size_t i = 2; i < w.size(); ++i)
    if (w[i].find('=') == std::string::npos)
      pins.push_back(w[i]);
  return pins;
}

// The device cards of a subckt counted with their m= multiplier.
int fingers(const std::vector<std::string> &lines) {
  int n = 0;
  for (const auto &l : lines) {
    if (l.empty() || std::toupper(static_cast<unsigned char>(l[0])) != 'X')
      continue;
    int m = 1;
    for (const auto &w : splitWords(l))
      if (lower(w.substr(0, 2)) == "m=")
        m = std::atoi(w.c_str() + 2);
    n += m;
  }
  return n;
}

int countDeviceCards(const std::vector<std::string> &lines) {
  return static_cast<int>(std::count_if(lines.begin(), lines.end(), [](const std::string &l) {
    return !l.empty() && std::toupper(static_cast<unsigned char>(l[0])) == 'X';
  }));
}

// "class:name" split at its last colon.
std::pair<std::string, std::string> splitInstance(const std::string &s) {
  const size_t c = s.rfind(':');
  if (c == std::string::npos)
    return {"", s};
  return {s.substr(0, c), s.substr(c + 1)};
}

std::string withoutMismatchMark(std::string s) {
  for (const char *mark : {"**Mismatch**", "**Mismatch*"}) {
    const size_t at = s.find(mark);
    if (at != std::string::npos)
      s.erase(at);
  }
  return trim(s);
}

std::string tail(const std::string &s, size_t n) {
  return s.size() <= n ? s : "..." + s.substr(s.size() - n);
}

} // namespace

const char *lvsDifferenceKindName(LvsDifferenceKind kind) {
  switch (kind) {
  case LvsDifferenceKind::Count:
    return "count";
  case LvsDifferenceKind::Net:
    return "net";
  case LvsDifferenceKind::Device:
    return "device";
  case LvsDifferenceKind::Property:
    return "property";
  case LvsDifferenceKind::Pin:
    return "pin";
  case LvsDifferenceKind::PinOrder:
    return "pin order";
  }
  return "?";
}

bool LvsResult::match() const {
  return netgenMatch && !propertyErrors && layoutPins == schematicPins;
}

const LvsDifference *LvsResult::first(LvsDifferenceKind kind) const {
  for (const auto &d : differences)
    if (d.kind == kind)
      return &d;
  return nullptr;
}

std::string kitCdlPath() {
  return spice::pdkRoot() + "/libs.ref/sky130_fd_sc_hd/cdl/sky130_fd_sc_hd.cdl";
}

std::string netgenSubckt(const std::string &netlistText, const std::string &cell) {
  const std::vector<std::string> lines = subcktLines(netlistText, cell);
  if (lines.empty())
    return "";
  std::string out;
  for (const auto &l : lines) {
    std::vector<std::string> w = splitWords(l);
    const char kind = static_cast<char>(std::toupper(static_cast<unsigned char>(l[0])));
    if (kind == 'M' && w.size() >= 6) {
      // The CDL names devices by their short model name; Magic and the
      // Netgen setup use the kit's device subcircuits (sky130_fd_pr__...).
      w[0] = "X" + w[0];
      if (!startsWith(w[5], "sky130_"))
        w[5] = "sky130_fd_pr__" + w[5];
    } else if (kind == 'X') {
      w.erase(std::remove(w.begin(), w.end(), "/"), w.end());
    }
    std::string card;
    for (const auto &word : w)
      card += (card.empty() ? "" : " ") + word;
    out += card + "\n";
  }
  return out;
}

void parseNetgenReport(const std::string &text, size_t maxDifferences, LvsResult &result) {
  std::vector<std::string> lines;
  {
    std::istringstream in(text);
    std::string line;
    while (std::getline(in, line)) {
      if (!line.empty() && line.back() == '\r')
        line.pop_back();
      lines.push_back(line);
    }
  }
  // The verdict: the last "Final result:", its text on the same line or the
  // next (a failed pin match is printed on the next).
  result.verdict.clear();
  for (size_t i = lines.size(); i-- > 0;) {
    if (!startsWith(lines[i], "Final result:"))
      continue;
    result.verdict = trim(lines[i].substr(13));
    for (size_t j = i + 1; result.verdict.empty() && j < lines.size(); ++j)
      result.verdict = trim(lines[j]);
    break;
  }
  result.propertyErrors = text.find("Property errors were found.") != std::string::npos ||
                          text.find("had property errors") != std::string::npos;
  result.netgenMatch = startsWith(result.verdict, "Circuits match") &&
                       result.verdict.find("error") == std::string::npos &&
                       !result.propertyErrors;

  // The top cell's comparison follows the last summary; the device
  // subcircuits' pin tables come before it.
  size_t from = 0;
  for (size_t i = 0; i < lines.size(); ++i)
    if (startsWith(lines[i], "Subcircuit summary:"))
      from = i;
  // Two columns split at the '|' of the table's rule (NETGEN_COLUMNS may
  // widen them); a cell's text may hold '|' itself, as in "(1|3)".
  size_t col = 43;
  for (size_t i = from; i < lines.size(); ++i)
    if (startsWith(lines[i], "---") && lines[i].find('|') != std::string::npos) {
      col = lines[i].find('|');
      break;
    }
  auto columns = [&](const std::string &l) -> std::pair<std::string, std::string> {
    if (l.size() > col && l[col] == '|')
      return {trim(l.substr(0, col)), trim(l.substr(col + 1))};
    return {trim(l), ""};
  };
  auto room = [&](LvsDifferenceKind kind) {
    return static_cast<size_t>(std::count_if(
               result.differences.begin(), result.differences.end(),
               [&](const LvsDifference &d) { return d.kind == kind; })) < maxDifferences;
  };
  auto countOf = [](const std::string &cell) {
    const size_t colon = cell.find(':');
    return colon == std::string::npos ? -1 : std::atoi(cell.c_str() + colon + 1);
  };

  static const std::regex pairRe(R"(^(\S+) vs\. (\S+):\s*$)");
  static const std::regex valueRe(
      R"re(^\s+(\S+) circuit1: "?([^"\s]+)"?\s+circuit2: "?([^"\s]+)"?)re");
  static const std::regex unmatchedRe(
      R"re(^Circuit ([12]) (\S+) instance (\S+) (?:property "(\S+)" )?has no(?: property)? match)re");
  enum class Mode { None, Net, Device, Pins };
  Mode mode = Mode::None;
  size_t open = 0; // 1 + the index of the fragment that indented lines extend
  std::string pair1, pair2; // the matched devices of property lines
  int pinRules = 0;
  for (size_t i = from; i < lines.size(); ++i) {
    const std::string &l = lines[i];
    const auto [left, right] = columns(l);
    std::smatch m;
    if (startsWith(l, "NET mismatches")) {
      mode = Mode::Net;
      open = 0;
      continue;
    }
    if (startsWith(l, "DEVICE mismatches")) {
      mode = Mode::Device;
      open = 0;
      continue;
    }
    if (startsWith(l, "Subcircuit pins:")) {
      mode = Mode::Pins;
      pinRules = 0;
      continue;
    }
    if (startsWith(l, "Netlists ") || startsWith(l, "Final result") ||
        startsWith(l, "Cell pin lists")) {
      mode = Mode::None;
      open = 0;
    }
    if (startsWith(left, "Number of devices:") || startsWith(left, "Number of nets:")) {
      const bool devices = startsWith(left, "Number of devices:");
      const int a = countOf(withoutMismatchMark(left)), b = countOf(withoutMismatchMark(right));
      (devices ? result.layoutDevices : result.layoutNets) = a;
      (devices ? result.schematicDevices : result.schematicNets) = b;
      if (l.find("**Mismatch") != std::string::npos && room(LvsDifferenceKind::Count)) {
        LvsDifference d;
        d.kind = LvsDifferenceKind::Count;
        d.property = devices ? "devices" : "nets";
        d.layoutValue = std::to_string(a);
        d.schematicValue = std::to_string(b);
        d.text = withoutMismatchMark(left) + " | " + withoutMismatchMark(right);
        result.differences.push_back(d);
      }
      continue;
    }
    if (mode == Mode::Net || mode == Mode::Device) {
      const std::string head = mode == Mode::Net ? "Net: " : "Instance: ";
      const LvsDifferenceKind kind =
          mode == Mode::Net ? LvsDifferenceKind::Net : LvsDifferenceKind::Device;
      if (startsWith(left, head) || startsWith(right, head)) {
        open = 0;
        if (!room(kind))
          continue;
        LvsDifference d;
        d.kind = kind;
        d.layout = startsWith(left, head) ? left.substr(head.size()) : left;
        d.schematic = startsWith(right, head) ? right.substr(head.size()) : right;
        if (kind == LvsDifferenceKind::Device) {
          const auto [cls, name] = splitInstance(d.layout);
          const auto [cls2, name2] = splitInstance(d.schematic);
          d.model = cls.empty() ? cls2 : cls;
          if (!cls.empty())
            d.layout = name;
          if (!cls2.empty())
            d.schematic = name2;
        }
        d.text = left + " | " + right;
        result.differences.push_back(d);
        open = result.differences.size();
      } else if (open && (!left.empty() || !right.empty()) && !startsWith(l, "---")) {
        result.differences[open - 1].text += "\n  " + left + " | " + right;
      } else if (left.empty() && right.empty()) {
        open = 0;
      }
      continue;
    }
    if (mode == Mode::Pins) {
      if (startsWith(l, "---")) {
        if (++pinRules == 2)
          mode = Mode::None;
        continue;
      }
      if (pinRules == 0 || left.empty())
        continue; // the "Circuit 1: ... | Circuit 2: ..." heading
      const std::string a = withoutMismatchMark(left), b = withoutMismatchMark(right);
      if (a != b && room(LvsDifferenceKind::Pin)) {
        LvsDifference d;
        d.kind = LvsDifferenceKind::Pin;
        d.layout = a;
        d.schematic = b;
        d.text = left + " | " + right;
        result.differences.push_back(d);
      }
      continue;
    }
    if (std::regex_match(l, m, pairRe)) {
      pair1 = m[1];
      pair2 = m[2];
      continue;
    }
    if (!pair1.empty() && std::regex_search(l, m, valueRe)) {
      if (!room(LvsDifferenceKind::Property))
        continue;
      LvsDifference d;
      d.kind = LvsDifferenceKind::Property;
      const auto [cls, name] = splitInstance(pair1);
      const auto [cls2, name2] = splitInstance(pair2);
      d.model = cls.empty() ? cls2 : cls;
      d.layout = name;
      d.schematic = name2;
      d.property = m[1];
      d.layoutValue = m[2];
      d.schematicValue = m[3];
      d.text = pair1 + " vs. " + pair2 + ": " + trim(l);
      result.differences.push_back(d);
      continue;
    }
    if (std::regex_search(l, m, unmatchedRe) && room(LvsDifferenceKind::Property)) {
      LvsDifference d;
      d.kind = LvsDifferenceKind::Property;
      d.model = m[2];
      (m[1] == "1" ? d.layout : d.schematic) = m[3];
      d.property = m[4];
      d.text = trim(l);
      result.differences.push_back(d);
    }
  }
}

LvsResult runCellLvs(const std::string &cell, const std::string &workDir,
                     const LvsOptions &options) {
  using Clock = std::chrono::steady_clock;
  const fs::path kit = spice::pdkRoot();
  const fs::path mag = options.magFile.empty()
                           ? kit / "libs.ref/sky130_fd_sc_hd/mag" / (cell + ".mag")
                           : fs::path(options.magFile);
  const fs::path rc = kit / "libs.tech/magic/sky130A.magicrc";
  const fs::path setup = kit / "libs.tech/netgen/sky130A_setup.tcl";
  if (!fs::exists(mag))
    throw UserError("LAY", 20, "LVS of " + cell + ": no layout at " + mag.string());
  for (const fs::path &p : {rc, setup})
    if (!fs::exists(p))
      throw UserError("LAY", 21,
                      "LVS of " + cell + ": the kit has no " + p.filename().string() +
                          " (expected " + p.string() + ")");

  LvsResult result;
  result.cell = cell;
  const fs::path dir = fs::path(workDir) / ("lvs_" + cell);
  fs::create_directories(dir);

  // The schematic side: the cell's .subckt alone, so that Netgen reads no
  // other cell of a 437-cell file.
  result.schematicSource = options.schematicNetlist.empty() ? kitCdlPath()
                                                            : options.schematicNetlist;
  const std::string subckt = netgenSubckt(spice::readTextFile(result.schematicSource), cell);
  if (subckt.empty())
    throw UserError("LAY", 22,
                    "LVS of " + cell + ": " + result.schematicSource + " has no .subckt " +
                        cell + " (with its .ends)");
  const fs::path schematic = dir / (cell + ".schematic.spice");
  spice::writeTextFileAtomic(schematic.string(),
                             "* " + cell + ": its .subckt from " + result.schematicSource +
                                 ", MOSFET cards written as calls of the kit's devices\n" +
                                 subckt);
  result.schematicNetlist = schematic.string();
  const std::vector<std::string> schematicLines = subcktLines(subckt, cell);
  result.schematicPins = subcktPins(schematicLines.front());
  result.schematicFingers = fingers(schematicLines);

  // The layout side: Magic on a copy of the .mag.
  const std::string layoutName = cell + ".spice";
  const fs::path layout = dir / layoutName;
  fs::remove(layout);
  // Under the cell's own name: Magic names the extracted subckt after the file.
  fs::copy_file(mag, dir / (cell + ".mag"), fs::copy_options::overwrite_existing);
  const std::string script = spice::DeckTemplate::load("magic_extract_lvs.tcl")
                                 .fill({{"mag_file", cell + ".mag"},
                                        {"spice_out", layoutName}});
  spice::writeTextFileAtomic((dir / "extract_lvs.tcl").string(), script);
  auto t0 = Clock::now();
  const ProcessResult magic = runProcess(
      {"magic", "-dnull", "-noconsole", "-rcfile", rc.string(), "extract_lvs.tcl"},
      dir.string());
  result.extractSeconds = std::chrono::duration<double>(Clock::now() - t0).count();
  if (magic.exitCode != 0 || !fs::exists(layout))
    throw InternalError("LAY", 23,
                        "LVS of " + cell + ": the Magic extraction failed (exit " +
                            std::to_string(magic.exitCode) + ", " + layoutName +
                            (fs::exists(layout) ? " written" : " not written") + "):\n" +
                            tail(magic.output, 2000));
  const std::vector<std::string> layoutLines =
      subcktLines(spice::readTextFile(layout.string()), cell);
  if (layoutLines.empty())
    throw InternalError("LAY", 24,
                        "LVS of " + cell + ": the Magic extraction " + layout.string() +
                            " holds no .subckt " + cell);
  result.layoutNetlist = layout.string();
  result.layoutPins = subcktPins(layoutLines.front());
  result.layoutTransistors = countDeviceCards(layoutLines);

  // The comparison. Netgen exits 0 even when its Tcl fails (an unreadable
  // netlist), so a missing report or verdict is the failure.
  const fs::path report = dir / "netgen_lvs.out";
  fs::remove(report);
  t0 = Clock::now();
  const ProcessResult netgen = runProcess(
      {"netgen", "-batch", "lvs", layoutName + " " + cell,
       schematic.filename().string() + " " + cell, setup.string(), report.filename().string()},
      dir.string());
  result.netgenSeconds = std::chrono::duration<double>(Clock::now() - t0).count();
  spice::writeTextFileAtomic((dir / "netgen.log").string(), netgen.output);
  if (netgen.exitCode != 0 || !fs::exists(report))
    throw InternalError("LAY", 25,
                        "LVS of " + cell + ": Netgen failed (exit " +
                            std::to_string(netgen.exitCode) + ", no report " + report.string() +
                            "):\n" + tail(netgen.output, 2000));
  result.report = report.string();
  parseNetgenReport(spice::readTextFile(report.string()), options.maxDifferences, result);
  if (result.verdict.empty())
    throw InternalError("LAY", 26,
                        "LVS of " + cell + ": Netgen's report " + report.string() +
                            " has no final result:\n" + tail(netgen.output, 2000));

  // Netgen pairs pins by name, so a .subckt line that lists the same pins in
  // another order passes it; an instance line connects by position, so
  // Yaps compares the order itself.
  std::vector<std::string> a = result.layoutPins, b = result.schematicPins;
  std::sort(a.begin(), a.end());
  std::sort(b.begin(), b.end());
  if (a == b)
    for (size_t i = 0; i < result.layoutPins.size(); ++i) {
      if (result.layoutPins[i] == result.schematicPins[i])
        continue;
      LvsDifference d;
      d.kind = LvsDifferenceKind::PinOrder;
      d.layout = result.layoutPins[i];
      d.schematic = result.schematicPins[i];
      d.text = "pin " + std::to_string(i + 1) + " of the .subckt line is " + d.layout +
               " in the layout and " + d.schematic + " in the schematic";
      result.differences.push_back(d);
    }
  return result;
}

std::string formatLvs(const LvsResult &r) {
  std::ostringstream out;
  out << "LVS " << r.cell << ": " << (r.match() ? "match" : "MISMATCH") << " (Netgen: "
      << r.verdict << (r.propertyErrors ? " Property errors were found." : "") << ")\n";
  out << "  layout " << r.layoutTransistors << " transistors -> " << r.layoutDevices
      << " devices, " << r.layoutNets << " nets; schematic " << r.schematicFingers
      << " fingers -> " << r.schematicDevices << " devices, " << r.schematicNets
      << " nets; Magic " << formatNumber(r.extractSeconds, 2) << " s, Netgen "
      << formatNumber(r.netgenSeconds, 2) << " s\n";
  for (const auto &d : r.differences) {
    out << "  " << lvsDifferenceKindName(d.kind) << ": ";
    switch (d.kind) {
    case LvsDifferenceKind::Count:
      out << d.property << " " << d.layoutValue << " (layout) vs " << d.schematicValue
          << " (schematic)";
      break;
    case LvsDifferenceKind::Property:
      out << d.model << " " << (d.layout.empty() ? "-" : d.layout) << " (layout) vs "
          << (d.schematic.empty() ? "-" : d.schematic) << " (schematic)";
      if (!d.layoutValue.empty())
        out << ": " << d.property << " " << d.layoutValue << " vs " << d.schematicValue;
      else
        out << ": " << d.text;
      break;
    case LvsDifferenceKind::Device:
      out << d.model << " " << d.layout << " (layout) vs " << d.schematic << " (schematic)";
      break;
    case LvsDifferenceKind::PinOrder:
      out << d.text;
      break;
    default:
      out << d.layout << " (layout) vs " << d.schematic << " (schematic)";
    }
    out << "\n";
  }
  if (!r.report.empty())
    out << "  report: " << r.report << "\n";
  return out.str();
}

} // namespace yaps::layout
