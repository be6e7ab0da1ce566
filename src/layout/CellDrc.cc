// SPDX-License-Identifier: Apache-2.0
#include "layout/CellDrc.hh"

#include "spice/DeckTemplate.hh"
#include "spice/NgspiceRunner.hh"
#include "util/Message.hh"
#include "util/NumberText.hh"
#include "util/Process.hh"
#include "util/Text.hh"

#include <algorithm>
#include <chrono>
#include <filesystem>
#include <sstream>

namespace yaps::layout {

namespace fs = std::filesystem;

namespace {

// What the wrapper needs of a .mag file: its grid and its abutment box (the
// FIXED_BBOX property, which the kit's cells carry as their LEF size), in
// Magic's internal units.
struct MagFrame {
  std::string magscale;
  long x1 = 0, y1 = 0, x2 = 0, y2 = 0;
};

MagFrame readMagFrame(const std::string &path, const std::string &cell) {
  std::istringstream in(spice::readTextFile(path));
  MagFrame frame;
  bool boxSeen = false;
  for (std::string line; std::getline(in, line);) {
    std::vector<std::string> w = splitWords(line);
    if (w.size() == 3 && w[0] == "magscale")
      frame.magscale = w[1] + " " + w[2];
    if (w.size() == 6 && w[0] == "string" && w[1] == "FIXED_BBOX") {
      std::optional<long> v[4];
      for (int i = 0; i < 4; ++i)
        v[i] = readWholeNumber(w[2 + i]);
      if (!v[0] || !v[1] || !v[2] || !v[3])
        throw InternalError("LAY", 4,
                            "DRC of " + cell + ": cannot read the FIXED_BBOX of " + path +
                                ": '" + line + "'");
      frame.x1 = *v[0], frame.y1 = *v[1], frame.x2 = *v[2], frame.y2 = *v[3];
      boxSeen = true;
    }
  }
  if (!boxSeen || frame.magscale.empty())
    throw InternalError("LAY", 5,
                        "DRC of " + cell + ": " + path +
                            " has no magscale line or no FIXED_BBOX property, so the "
                            "wrapper cannot abut the tap to it");
  return frame;
}

std::string boxText(long x1, long y1, long x2, long y2) {
  return std::to_string(x1) + " " + std::to_string(y1) + " " + std::to_string(x2) + " " +
         std::to_string(y2);
}

// The wrapper: the cell at its own origin and, when given, the tap abutting
// its right edge, bottoms aligned, so that the tap's nwell merges with the
// cell's and its N+ and P+ taps lie within the latch-up distance. The
// children's timestamps are 0 so that Magic recomputes their bounding boxes:
// with a matching timestamp it trusts the box line, and flatten then clips
// every shape to the abutment box (the rails and the nwell reach beyond it).
std::string wrapperText(const std::string &cell, const MagFrame &c, const std::string &tap,
                        const MagFrame &t) {
  std::ostringstream s;
  s << "magic\ntech sky130A\nmagscale " << c.magscale << "\ntimestamp 0\n";
  s << "use " << cell << " cell_0\ntimestamp 0\ntransform 1 0 0 0 1 0\nbox "
    << boxText(c.x1, c.y1, c.x2, c.y2) << "\n";
  long x2 = c.x2;
  if (!tap.empty()) {
    s << "use " << tap << " tap_0\ntimestamp 0\ntransform 1 0 " << c.x2 - t.x1 << " 0 1 "
      << c.y1 - t.y1 << "\nbox " << boxText(t.x1, t.y1, t.x2, t.y2) << "\n";
    x2 += t.x2 - t.x1;
  }
  s << "<< properties >>\nstring FIXED_BBOX " << boxText(c.x1, c.y1, x2, c.y2)
    << "\n<< end >>\n";
  return s.str();
}

std::string tail(const std::string &text, size_t n) {
  return text.size() <= n ? text : "..." + text.substr(text.size() - n);
}

std::string formatBox(const DrcBox &b) {
  return "(" + formatNumber(b.x1) + " " + formatNumber(b.y1) + " " + formatNumber(b.x2) + " " +
         formatNumber(b.y2) + ") um";
}

} // namespace

std::string DrcRule::name() const {
  const size_t close = why.rfind(')');
  const size_t open = close == std::string::npos ? close : why.rfind('(', close);
  if (open == std::string::npos || close != why.find_last_not_of(" \t"))
    return why;
  return why.substr(open + 1, close - open - 1);
}

const DrcRule *DrcResult::rule(const std::string &name) const {
  for (const auto &r : rules)
    if (r.name() == name)
      return &r;
  return nullptr;
}

bool parseDrcOutput(const std::string &output, DrcResult &result) {
  std::istringstream in(output);
  bool end = false;
  auto bad = [&](const std::string &line) {
    return InternalError("LAY", 9,
                         "DRC of " + result.cell + ": cannot read Magic's line '" + line + "'");
  };
  for (std::string line; std::getline(in, line);) {
    if (line.rfind("YAPS_DRC_COUNT ", 0) == 0) {
      std::optional<long> n = readWholeNumber(line.substr(15));
      if (!n || *n < 0)
        throw bad(line);
      result.total = static_cast<int>(*n);
    } else if (line.rfind("YAPS_DRC_BOX ", 0) == 0) {
      std::istringstream words(line.substr(13));
      double v[4];
      for (double &x : v) {
        std::string w;
        words >> w;
        std::optional<double> d = readFiniteNumber(w);
        if (!d)
          throw bad(line);
        x = *d;
      }
      std::string why;
      std::getline(words, why);
      why.erase(0, why.find_first_not_of(' '));
      if (why.empty())
        throw bad(line);
      const DrcBox box{v[0], v[1], v[2], v[3]};
      auto it = std::find_if(result.rules.begin(), result.rules.end(),
                             [&](const DrcRule &r) { return r.why == why; });
      if (it == result.rules.end()) {
        result.rules.push_back(DrcRule{why, 1, box, box});
        continue;
      }
      ++it->count;
      it->extent.x1 = std::min(it->extent.x1, box.x1);
      it->extent.y1 = std::min(it->extent.y1, box.y1);
      it->extent.x2 = std::max(it->extent.x2, box.x2);
      it->extent.y2 = std::max(it->extent.y2, box.y2);
    } else if (line == "YAPS_DRC_END") {
      end = true;
    }
  }
  return end;
}

DrcResult runCellDrc(const std::string &cell, const std::string &workDir,
                     const DrcOptions &options) {
  if (cell.empty() || cell.find_first_of("/ \t\n") != std::string::npos)
    throw UserError("LAY", 10, "DRC: '" + cell + "' is not a cell name");
  const fs::path kit = spice::pdkRoot();
  const fs::path magDir = kit / "libs.ref/sky130_fd_sc_hd/mag";
  const fs::path rc = kit / "libs.tech/magic/sky130A.magicrc";
  const fs::path mag = options.magFile.empty() ? magDir / (cell + ".mag") : fs::path(options.magFile);
  const bool withTap = !options.tapCell.empty();
  const fs::path tapMag = magDir / (options.tapCell + ".mag");
  if (!options.magFile.empty() && !fs::is_regular_file(mag))
    throw UserError("LAY", 2, "DRC of " + cell + ": the layout to check, " + mag.string() +
                                  ", is not a file");
  if (!fs::is_regular_file(mag))
    throw UserError("LAY", 1, "DRC: no layout for " + cell + " at " + mag.string());
  if (withTap && !fs::is_regular_file(tapMag))
    throw UserError("LAY", 3, "DRC of " + cell + ": no layout for the well tap " +
                                  options.tapCell + " at " + tapMag.string());

  DrcResult result;
  result.cell = cell;
  result.tapCell = options.tapCell;
  result.layoutFile = mag.string();
  const MagFrame c = readMagFrame(mag.string(), cell);
  MagFrame t;
  if (withTap) {
    t = readMagFrame(tapMag.string(), cell);
    if (c.magscale != t.magscale || c.y2 - c.y1 != t.y2 - t.y1)
      throw InternalError("LAY", 6,
                          "DRC of " + cell + ": the tap " + options.tapCell +
                              " does not fit its row (cell magscale " + c.magscale +
                              ", height " + std::to_string(c.y2 - c.y1) + "; tap magscale " +
                              t.magscale + ", height " + std::to_string(t.y2 - t.y1) + ")");
  }

  // Magic reads every cell from the run folder (the script's search path),
  // so a planted layout takes the cell's own name there.
  const fs::path dir = fs::path(workDir) / ("drc_" + cell);
  result.runDir = dir.string();
  const std::string wrapper = cell + "_drc_row", flat = cell + "_drc_flat";
  try {
    fs::create_directories(dir);
    fs::copy_file(mag, dir / (cell + ".mag"), fs::copy_options::overwrite_existing);
    if (withTap)
      fs::copy_file(tapMag, dir / tapMag.filename(), fs::copy_options::overwrite_existing);
    fs::remove(dir / (flat + ".mag"));
  } catch (const fs::filesystem_error &e) {
    throw UserError("LAY", 7, "DRC of " + cell + ": cannot fill the run folder " +
                                  dir.string() + " (" + e.what() + ")");
  }
  spice::writeTextFileAtomic((dir / (wrapper + ".mag")).string(),
                             wrapperText(cell, c, options.tapCell, t));
  spice::writeTextFileAtomic((dir / "drc.tcl").string(),
                             spice::DeckTemplate::load("magic_drc.tcl")
                                 .fill({{"wrapper", wrapper}, {"flat", flat}}));

  const auto start = std::chrono::steady_clock::now();
  const ProcessResult r = runProcess(
      {"magic", "-dnull", "-noconsole", "-rcfile", rc.string(), "drc.tcl"}, dir.string());
  result.seconds =
      std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
  spice::writeTextFileAtomic((dir / "drc.log").string(), r.output);

  if (r.output.find("couldn't be read") != std::string::npos)
    throw InternalError("LAY", 8, "DRC of " + cell + ": Magic could not read a cell in " +
                                      dir.string() + ":\n" + tail(r.output, 2000));
  const bool end = parseDrcOutput(r.output, result);
  if (r.exitCode != 0 || !end)
    throw InternalError("LAY", 11, "Magic DRC of " + cell + " failed (exit " +
                                       std::to_string(r.exitCode) + ", log " +
                                       (dir / "drc.log").string() + "):\n" +
                                       tail(r.output, 2000));
  return result;
}

std::string formatDrc(const DrcResult &result) {
  std::ostringstream s;
  s << "DRC " << result.cell
    << (result.tapCell.empty() ? " alone" : " beside " + result.tapCell) << ": ";
  if (result.clean())
    s << "clean";
  else
    s << result.total << " error" << (result.total == 1 ? "" : "s") << " (Magic's count), "
      << result.rules.size() << " rule" << (result.rules.size() == 1 ? "" : "s");
  s << ", " << formatNumber(result.seconds, 3) << " s\n";
  for (const auto &r : result.rules)
    s << "  " << r.name() << ": " << r.count << " box" << (r.count == 1 ? "" : "es")
      << ", first " << formatBox(r.first) << ", all within " << formatBox(r.extent) << "; "
      << r.why << "\n";
  return s.str();
}

} // namespace yaps::layout
