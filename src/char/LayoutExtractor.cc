// SPDX-License-Identifier: Apache-2.0
#include "char/LayoutExtractor.hh"

#include "spice/DeckTemplate.hh"
#include "spice/NgspiceRunner.hh"
#include "util/Message.hh"
#include "util/Process.hh"

#include <filesystem>

namespace yaps::chr {

namespace fs = std::filesystem;

std::string extractCellLayout(const std::string &cell, const std::string &workDir) {
  const std::string kit = spice::pdkRoot();
  fs::path mag = fs::path(kit) / "libs.ref/sky130_fd_sc_hd/mag" / (cell + ".mag");
  fs::path rc = fs::path(kit) / "libs.tech/magic/sky130A.magicrc";
  if (!fs::exists(mag))
    throw UserError("CHR", 30, "no layout for " + cell + " at " + mag.string());
  fs::path dir = fs::path(workDir) / ("extract_" + cell);
  fs::create_directories(dir);
  fs::copy_file(mag, dir / mag.filename(), fs::copy_options::overwrite_existing);
  std::string out = cell + ".spice";
  std::string script = spice::DeckTemplate::load("magic_extract.tcl")
                           .fill({{"mag_file", mag.filename().string()},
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
  return (dir / out).string();
}

} // namespace yaps::chr
