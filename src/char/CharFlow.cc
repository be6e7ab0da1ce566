// SPDX-License-Identifier: Apache-2.0
#include "char/CharFlow.hh"

#include "char/CellLayout.hh"
#include "char/LayoutExtractor.hh"
#include "liberty/LibertyParser.hh"
#include "liberty/LibertyReader.hh"
#include "liberty/LibertyWriter.hh"
#include "spice/DeckTemplate.hh"
#include "util/Message.hh"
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
  if (list == "all" || list.empty())
    return missionCells();
  std::vector<std::string> out;
  std::stringstream ss(list);
  std::string item;
  while (std::getline(ss, item, ',')) {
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
  return CellNetlist::load(flowNetlistPath(shortName, options),
                           fullCellName(shortName));
}

std::string flowNetlistPath(const std::string &shortName,
                            const FlowOptions &options) {
  auto it = options.netlists.find(shortName);
  std::string spiceFile;
  if (it != options.netlists.end())
    spiceFile = it->second;
  else if (options.netlistSource == "extracted")
    spiceFile = extractCellLayout(fullCellName(shortName),
                                  makeTempDir("yaps-extract", options.workDir));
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
      char *end = nullptr;
      v[i] = std::strtod(tok[i].c_str(), &end);
      if (end == tok[i].c_str() || *end)
        throw bad("'" + tok[i] + "' is not a number");
    }
    if (std::fabs(v[0]) > 300 || std::fabs(v[1]) > 300)
      throw bad("threshold shift beyond +-300 mV");
    out.push_back(Condition{v[0], v[1], v[2]});
  }
  if (out.empty())
    throw UserError("CLI", 21, path + ": no conditions");
  return out;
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
