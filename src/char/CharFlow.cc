// SPDX-License-Identifier: Apache-2.0
#include "char/CharFlow.hh"

#include "char/CellLayout.hh"
#include "char/LayoutExtractor.hh"
#include "layout/CellDrc.hh"
#include "layout/CellLvs.hh"
#include "liberty/LibertyCheck.hh"
#include "liberty/LibertyParser.hh"
#include "liberty/LibertyReader.hh"
#include "liberty/LibertyWriter.hh"
#include "spice/DeckTemplate.hh"
#include "util/Cleanup.hh"
#include "util/Message.hh"
#include "util/NumberText.hh"
#include "util/TempDir.hh"
#include "util/Text.hh"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <sstream>

namespace yaps::chr {

const std::vector<std::string> &missionCells() {
  static const std::vector<std::string> cells = {
      "lpflow_inputiso0p_1",      "lpflow_inputiso1n_1",
      "lpflow_isobufsrc_4",       "lpflow_isobufsrckapwr_16",
      "lpflow_clkbufkapwr_2",     "lpflow_clkinvkapwr_8",
      "lpflow_inputisolatch_1"};
  return cells;
}

std::vector<std::string> resolveCells(const std::string &list) {
  if (trim(list) == "all")
    return missionCells();
  if (trim(list).empty())
    throw UserError("CLI", 15, "--cells is empty: expected 'all' or a comma list of "
                               "lpflow cells, for example lpflow_clkbufkapwr_2,lpflow_inputiso1n_1");
  std::vector<std::string> out;
  std::stringstream ss(list);
  std::string item;
  while (std::getline(ss, item, ',')) {
    // "a, b" as lists are written in prose: blanks around a name are not part of it.
    item = trim(item);
    if (item.empty())
      throw UserError("CLI", 16, "--cells '" + list + "' has an empty item: expected a comma "
                                                      "list of cell names");
    item = shortCellName(item);
    if (std::find(missionCells().begin(), missionCells().end(), item) ==
        missionCells().end()) {
      std::string known;
      for (const auto &c : missionCells())
        known += " " + c;
      throw UserError("CLI", 10, "unknown cell '" + item +
                                     "' in --cells; expected 'all' or a comma "
                                     "list of:" + known);
    }
    if (std::find(out.begin(), out.end(), item) != out.end()) {
      warn("CLI", 17, "--cells names " + item + " twice: characterised once");
      continue;
    }
    out.push_back(item);
  }
  return out;
}

std::string shippedLibertyPath() {
  return spice::pdkRoot() +
         "/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib";
}

FlowInputs readFlowInputs(const std::vector<std::string> &cells,
                          const FlowOptions &options) {
  const std::string refPath = options.referenceLiberty.empty()
                                  ? shippedLibertyPath()
                                  : options.referenceLiberty;
  FlowInputs in;
  in.library = liberty::parseLibertyFile(refPath);
  // The kit's LEF (1.4 MB): each cell's area.
  in.lef = spice::readTextFile(kitLefPath());
  for (const auto &shortName : cells)
    in.netlists.emplace(shortName, loadFlowNetlist(shortName, options));
  return in;
}

FlowPlan planFlow(const std::vector<std::string> &cells,
                  const FlowOptions &options) {
  return planFlow(cells, options, readFlowInputs(cells, options));
}

FlowPlan planFlow(const std::vector<std::string> &cells,
                  const FlowOptions &options, const FlowInputs &inputs) {
  FlowPlan fp{liberty::readHeader(inputs.library), cells, {}, {}};
  std::vector<CellNetlist> nets;
  for (const auto &shortName : cells) {
    auto it = inputs.netlists.find(shortName);
    if (it == inputs.netlists.end())
      throw InternalError("CHR", 91, "planFlow: no netlist read for " + shortName);
    nets.push_back(it->second);
  }
  CharOptions co = options.charOptions;
  const Condition &c = co.condition;
  if (c.dVthnMv != 0 || c.dVthpMv != 0)
    calibrateDelvto(co.delvto, deviceSizes(nets), {c.tempC}, options.runner);
  Characteriser ch(fp.header, co);
  for (size_t i = 0; i < cells.size(); ++i) {
    liberty::Cell ref = liberty::readCell(inputs.library, fullCellName(cells[i]));
    fp.plans.push_back(ch.plan(ref, nets[i], fp.jobs));
    fp.plans.back().area = lefCellAreaFromText(inputs.lef, ref.name, kitLefPath());
  }
  return fp;
}

CellNetlist loadFlowNetlist(const std::string &shortName,
                            const FlowOptions &options) {
  const std::string path = flowNetlistPath(shortName, options);
  CellNetlist net = CellNetlist::load(path, fullCellName(shortName));
  // The layout path's run folder (DRC, LVS, extraction) goes once its
  // netlist is read, unless the decks and logs are kept.
  if (options.netlistSource == "extracted" && !options.netlists.count(shortName) &&
      !options.runner.keepFiles) {
    const std::filesystem::path run = std::filesystem::path(path).parent_path().parent_path();
    std::error_code ec;
    std::filesystem::remove_all(run, ec);
    untrackScratch(run.string());
  } else if (options.netlistSource == "extracted" && !options.netlists.count(shortName)) {
    info("LAY", 43, "cell " + shortName + ": the layout path's files are kept in " +
                        std::filesystem::path(path).parent_path().parent_path().string());
  }
  return net;
}

std::string extractedNetlist(const std::string &shortName, const FlowOptions &options,
                             const std::string &workDir) {
  const std::string cell = fullCellName(shortName);
  auto given = [](const std::map<std::string, std::string> &m, const std::string &k) {
    auto it = m.find(k);
    return it == m.end() ? std::string() : it->second;
  };
  layout::DrcOptions dro;
  dro.magFile = given(options.layouts, shortName);
  const layout::DrcResult drc = layout::runCellDrc(cell, workDir, dro);
  if (!drc.clean()) {
    const layout::DrcRule &r = drc.rules.front();
    char box[160];
    std::snprintf(box, sizeof box, "(%g, %g)-(%g, %g) um", r.first.x1, r.first.y1, r.first.x2,
                  r.first.y2);
    throw UserError("LAY", 40, "cell " + shortName + ": DRC of " + drc.layoutFile + " finds " +
                                   std::to_string(drc.total) + " faults; first: " + r.why +
                                   " at " + box + " (" + std::to_string(r.count) +
                                   " boxes); the layout is not characterised");
  }
  layout::LvsOptions lvo;
  lvo.schematicNetlist = given(options.schematics, shortName);
  lvo.magFile = dro.magFile;
  const layout::LvsResult lvs = layout::runCellLvs(cell, workDir, lvo);
  if (!lvs.match()) {
    std::string first = lvs.verdict;
    if (!lvs.differences.empty()) {
      const layout::LvsDifference &d = lvs.differences.front();
      first = std::string(layout::lvsDifferenceKindName(d.kind)) + " layout '" + d.layout +
              "' schematic '" + d.schematic + "'";
      if (!d.property.empty())
        first += ", " + d.property + " " + d.layoutValue + " against " + d.schematicValue;
    }
    throw UserError("LAY", 41, "cell " + shortName + ": LVS against " + lvs.schematicSource +
                                   " fails; first difference: " + first +
                                   "; the layout is not characterised");
  }
  info("LAY", 42, "cell " + shortName + ": DRC clean beside " + drc.tapCell + ", LVS match (" +
                      std::to_string(lvs.layoutTransistors) + " transistors); extracting " +
                      (options.parasitics == "c" ? "C" : "R and C"));
  if (options.parasitics != "rc" && options.parasitics != "c")
    throw UserError("CLI", 19, "--parasitics '" + options.parasitics + "': expected rc or c");
  return extractCellLayout(cell, workDir, dro.magFile, options.parasitics == "rc");
}

std::string flowNetlistPath(const std::string &shortName,
                            const FlowOptions &options) {
  auto it = options.netlists.find(shortName);
  std::string spiceFile;
  if (it != options.netlists.end())
    spiceFile = it->second;
  else if (options.netlistSource == "extracted")
    spiceFile = extractedNetlist(shortName, options, makeTempDir("yaps-extract", options.workDir));
  else if (options.netlistSource == "plain")
    spiceFile = spice::cellSpicePath();
  else
    throw UserError("CLI", 14, "--netlist-source '" + options.netlistSource +
                                   "': expected plain or extracted");
  return spiceFile;
}

FlowResult assembleFlow(const FlowPlan &fp, const FlowOptions &options,
                        const std::vector<spice::DeckResult> &results) {
  FlowResult result;
  result.header = fp.header;
  Characteriser ch(fp.header, options.charOptions);
  for (const auto &r : results) {
    ++result.decks;
    result.decksCached += r.fromCache;
    result.transientPoints += r.points.size();
  }
  for (size_t i = 0; i < fp.plans.size(); ++i)
    result.cells.push_back(
        {fp.cells[i], ch.assemble(fp.plans[i], results), fp.plans[i].reference});
  return result;
}

FlowResult characterise(const std::vector<std::string> &cells,
                        const FlowOptions &options) {
  FlowPlan fp = planFlow(cells, options);
  spice::NgspiceRunner runner(options.runner);
  return assembleFlow(fp, options, runner.run(fp.jobs));
}

std::vector<Condition> readConditionsFile(const std::string &path) {
  std::istringstream in(spice::readTextFile(path));
  std::string line;
  std::vector<Condition> out;
  int n = 0;
  while (std::getline(in, line)) {
    ++n;
    size_t hash = line.find('#');
    if (hash != std::string::npos)
      line.resize(hash);
    std::vector<std::string> tok = splitWords(line);
    if (tok.empty())
      continue;
    auto bad = [&](const std::string &why) {
      return UserError("CLI", 20, path + ":" + std::to_string(n) + ": " + why +
                                      " (expected 'dvthn_mV dvthp_mV temp_C')");
    };
    if (tok.size() != 3)
      throw bad(std::to_string(tok.size()) + " fields");
    double v[3];
    for (int i = 0; i < 3; ++i) {
      std::string why;
      std::optional<double> x = readFiniteNumber(tok[i], &why);
      if (!x)
        throw bad("'" + tok[i] + "' " + why);
      v[i] = *x;
    }
    if (std::fabs(v[0]) > 300 || std::fabs(v[1]) > 300)
      throw bad("threshold shift beyond +-300 mV");
    if (v[2] < -273 || v[2] > 400)
      throw bad("temperature " + tok[2] + " C outside -273..400 C");
    out.push_back(Condition{v[0], v[1], v[2]});
  }
  if (out.empty())
    throw UserError("CLI", 21, path + ": no conditions");
  return out;
}

std::string controlsNote(const CharOptions &o) {
  return "ngspice controls: .option " + o.options + "; largest transient step " + o.tstep +
         " s, at most 1/" + formatNumber(o.stepsPerEdge) +
         " of the fastest edge; constraint searches: largest step " + o.bisectionTstep() +
         " s, " + std::to_string(o.bisections) + " bisections.";
}

std::string conditionTag(const Condition &c) {
  char buf[96];
  std::snprintf(buf, sizeof buf, "n%+gmV_p%+gmV_%gC", c.dVthnMv, c.dVthpMv,
                c.tempC);
  std::string s = buf;
  std::replace(s.begin(), s.end(), '.', 'p');
  return s;
}

std::string libertyFileName(const std::string &shortCell, const Condition &c) {
  return shortCell + "__" + conditionTag(c) + ".lib";
}

void writeCellLibrary(const std::string &path,
                      const liberty::LibraryHeader &header,
                      const liberty::Cell &cell, const std::string &shortCell,
                      const Condition &c, VthDefinition vth,
                      const std::string &origin,
                      const std::vector<std::string> &notes) {
  // What we measured or predicted must pass the structural check before it
  // is written: a failure is a fault of ours or a forged deck cache, and no
  // file (not even a temporary one) is left for a reader to take.
  const std::vector<liberty::LibertyProblem> problems = liberty::checkLibrary(header, {cell});
  if (!problems.empty())
    throw InternalError("CHR", 100,
                        path + ": not written, the " + origin + " model of " + shortCell +
                            " fails the Liberty sanity check at " + problems.front().where() +
                            " (" + std::to_string(problems.size()) + " problem" +
                            (problems.size() == 1 ? "" : "s") + "):\n" +
                            liberty::formatProblems(problems));
  liberty::WriteOptions wo;
  std::string tag = conditionTag(c);
  std::string libName = "yaps_" + shortCell + "__" + tag;
  std::replace(libName.begin(), libName.end(), '+', 'P');
  std::replace(libName.begin(), libName.end(), '-', 'M');
  wo.libraryName = libName;
  char buf[200];
  std::snprintf(buf, sizeof buf,
                "Yaps %s model of %s at dVthn = %+g mV, dVthp = %+g mV, T = %g C",
                origin.c_str(), shortCell.c_str(), c.dVthnMv, c.dVthpMv, c.tempC);
  wo.comments.push_back(buf);
  wo.comments.push_back("Every value comes from ngspice runs of the kit's "
                        "transistor netlist (sky130 tt models).");
  bool conditionalHidden = false;
  for (const auto &p : cell.pins)
    for (const auto &ip : p.internalPowers)
      conditionalHidden = conditionalHidden ||
                          (p.direction == "input" && !ip.when.empty());
  if (conditionalHidden) {
    wo.comments.push_back("Input-pin internal_power: one group per state that "
                          "holds the output (its `when`, the energy measured "
                          "there), and one whose `when` is the states in "
                          "which the pin switches the output:");
    wo.comments.push_back("that group holds exactly the hidden energy the "
                          "output arcs' internal_power is net of, so a toggle "
                          "that switches the output costs hidden + arc = the "
                          "whole supply energy, once (docs/energy.md).");
    if (origin != "characterised")
      wo.comments.push_back("In this " + origin + " model each table is "
                            "predicted on its own, so that holds to the "
                            "prediction's accuracy.");
  }
  for (const auto &n : notes)
    wo.comments.push_back(n);
  wo.temperature = c.tempC;
  wo.voltage = 1.8;
  wo.operatingConditionsName = "yaps_" + tag;
  std::replace(wo.operatingConditionsName.begin(),
               wo.operatingConditionsName.end(), '+', 'P');
  std::replace(wo.operatingConditionsName.begin(),
               wo.operatingConditionsName.end(), '-', 'M');
  std::snprintf(buf, sizeof buf, "dvthn=%gmV dvthp=%gmV temp=%gC vth=%s", c.dVthnMv,
                c.dVthpMv, c.tempC, vthDefinitionName(vth).c_str());
  wo.extraStringAttributes.push_back({"yaps_condition", buf});
  wo.comments.push_back(vth == VthDefinition::ConstantCurrent
                            ? "Threshold shifts move each device's constant-current threshold "
                              "(100 nA*W/L at |Vds| = 50 mV) by the request, through calibrated delvto."
                            : "Threshold shifts are applied to BSIM4's vth0 as delvto itself.");
  wo.extraStringAttributes.push_back({"yaps_origin", origin});
  if (c.isExtrapolatedTemperature()) {
    wo.comments.push_back("WARNING: temperature outside -40..125 C: model "
                          "extrapolation.");
    wo.extraStringAttributes.push_back({"yaps_model_extrapolation", "true"});
  }
  wo.voltageMap = {{"VPWR", 1.8}, {"KAPWR", 1.8}, {"VGND", 0.0},
                   {"VPB", 1.8},  {"VNB", 0.0}};
  std::ostringstream os;
  liberty::writeLiberty(os, header, {cell}, wo);
  spice::writeTextFileAtomic(path, os.str());
}

} // namespace yaps::chr
