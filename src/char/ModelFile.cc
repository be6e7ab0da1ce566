// SPDX-License-Identifier: Apache-2.0
#include "char/ModelFile.hh"

#include "liberty/LibertyCheck.hh"
#include "liberty/LibertyParser.hh"
#include "liberty/LibertyReader.hh"
#include "liberty/LibertyWriter.hh"
#include "spice/DeckTemplate.hh"
#include "util/Message.hh"
#include "util/NumberText.hh"
#include "util/Text.hh"

#include <cstdio>
#include <regex>
#include <sstream>

namespace yaps::chr {

using liberty::Cell;
using liberty::LibraryHeader;

namespace {

// Picofarads per capacitive_load_unit of a header.
double picofaradsPerUnit(const LibraryHeader &h) {
  std::string u = lower(h.capacitiveLoadUnitName);
  double scale = u == "pf" ? 1.0 : u == "ff" ? 1e-3 : 0.0;
  if (scale == 0)
    throw UserError("CHK", 1, "capacitive_load_unit '" + h.capacitiveLoadUnitName +
                                  "' is neither pf nor ff");
  return scale * h.capacitiveLoadUnit;
}

} // namespace

Condition parseYapsCondition(const std::string &text) {
  static const std::regex re(
      R"(\s*dvthn=([-+0-9.eE]+)mV\s+dvthp=([-+0-9.eE]+)mV\s+temp=([-+0-9.eE]+)C(\s+vth=\w+)?\s*)");
  std::smatch m;
  if (!std::regex_match(text, m, re))
    throw UserError("CHK", 2, "yaps_condition '" + text +
                                  "': expected \"dvthn=..mV dvthp=..mV temp=..C "
                                  "[vth=cc|model]\"");
  double v[3];
  for (int i = 0; i < 3; ++i) {
    std::optional<double> x = readFiniteNumber(m[i + 1]);
    if (!x)
      throw UserError("CHK", 5, "yaps_condition '" + text + "': '" + std::string(m[i + 1]) +
                                    "' is not a finite number");
    v[i] = *x;
  }
  return Condition{v[0], v[1], v[2]};
}

VthDefinition parseYapsVthDefinition(const std::string &text) {
  size_t at = text.find("vth=");
  if (at == std::string::npos)
    return VthDefinition::Model;
  std::string name = text.substr(at + 4);
  name = name.substr(0, name.find_first_of(" \t"));
  return parseVthDefinition(name);
}

ModelFile readModelFile(const std::string &path, bool requireCondition) {
  liberty::Group lib = liberty::parseLibertyFile(path);
  ModelFile f;
  f.path = path;
  f.header = liberty::readHeader(lib);
  const liberty::Attribute *cond = lib.findAttribute("yaps_condition");
  if (!cond && requireCondition)
    throw UserError("CHK", 3, path + ": no yaps_condition attribute; only "
                                     "Liberty files written by Yaps can be read here");
  f.condition = cond ? parseYapsCondition(cond->value())
                     : Condition{0, 0, f.header.nomTemperature};
  f.vth = cond ? parseYapsVthDefinition(cond->value()) : VthDefinition::Model;
  if (const liberty::Attribute *origin = lib.findAttribute("yaps_origin"))
    f.origin = origin->value();
  for (const auto &name : liberty::cellNames(lib))
    f.cells.push_back(liberty::readCell(lib, name));
  if (f.cells.empty())
    throw UserError("CHK", 4, path + ": no cell");
  return f;
}

void writeMergedLibrary(const std::vector<std::string> &modelPaths,
                        const std::string &outPath, const std::string &libraryName) {
  if (modelPaths.empty())
    throw UserError("CHK", 6, "merge: no model file");
  ModelFile first = readModelFile(modelPaths.front());
  LibraryHeader header = first.header;
  std::vector<Cell> cells = first.cells;
  std::vector<std::string> sources(cells.size(), first.path); // the file of each cell
  for (size_t i = 1; i < modelPaths.size(); ++i) {
    ModelFile f = readModelFile(modelPaths[i]);
    // The definition matters only where a threshold is shifted.
    const bool shifted = first.condition.dVthnMv != 0 || first.condition.dVthpMv != 0;
    if (f.condition.toVector() != first.condition.toVector() || (shifted && f.vth != first.vth))
      throw UserError("CHK", 7, "merge: " + f.path + " has another condition than " +
                                    first.path);
    if (f.header.timeUnit != header.timeUnit ||
        f.header.leakagePowerUnit != header.leakagePowerUnit ||
        picofaradsPerUnit(f.header) != picofaradsPerUnit(header))
      throw UserError("CHK", 8, "merge: " + f.path + " has other units than " +
                                    first.path);
    for (const auto &t : f.header.templates)
      if (!header.findTemplate(t.name))
        header.templates.push_back(t);
    cells.insert(cells.end(), f.cells.begin(), f.cells.end());
    sources.resize(cells.size(), f.path);
  }
  // The merge copies values unchanged, so a header or cell that fails the
  // structural check came so from its file (hand-edited, or written before
  // the check): the user's to replace, and nothing is written.
  const std::vector<liberty::LibertyProblem> headerProblems = liberty::checkHeader(header);
  if (!headerProblems.empty())
    throw UserError("CHR", 102, "merge: " + outPath + " not written: the header of " +
                                    first.path + " fails the Liberty sanity check:\n" +
                                    liberty::formatProblems(headerProblems));
  for (size_t i = 0; i < cells.size(); ++i) {
    const std::vector<liberty::LibertyProblem> problems = liberty::checkCell(header, cells[i]);
    if (!problems.empty())
      throw UserError("CHR", 101,
                      "merge: " + outPath + " not written: " + sources[i] +
                          " fails the Liberty sanity check at " + problems.front().where() +
                          " (" + std::to_string(problems.size()) + " problem" +
                          (problems.size() == 1 ? "" : "s") + "):\n" +
                          liberty::formatProblems(problems));
  }
  const Condition &c = first.condition;
  liberty::WriteOptions wo;
  wo.libraryName = libraryName;
  wo.comments.push_back("Yaps merged library: the cells of " +
                        std::to_string(modelPaths.size()) +
                        " characterised model files, values unchanged.");
  wo.temperature = c.tempC;
  char buf[120];
  std::snprintf(buf, sizeof buf, "dvthn=%gmV dvthp=%gmV temp=%gC vth=%s", c.dVthnMv,
                c.dVthpMv, c.tempC, vthDefinitionName(first.vth).c_str());
  wo.operatingConditionsName = libraryName;
  wo.extraStringAttributes.push_back({"yaps_condition", buf});
  wo.extraStringAttributes.push_back({"yaps_origin", "characterised"});
  wo.voltageMap = {{"VPWR", 1.8}, {"KAPWR", 1.8}, {"VGND", 0.0},
                   {"VPB", 1.8},  {"VNB", 0.0}};
  std::ostringstream os;
  liberty::writeLiberty(os, header, cells, wo);
  spice::writeTextFileAtomic(outPath, os.str());
}

} // namespace yaps::chr
