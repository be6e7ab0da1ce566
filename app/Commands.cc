// SPDX-License-Identifier: Apache-2.0
#include "app/Commands.hh"

#include "char/CharFlow.hh"
#include "char/Compare.hh"
#include "util/Message.hh"

#include <chrono>
#include <cstdlib>
#include <filesystem>
#include <iostream>

namespace yaps::app {

namespace {

void addCondition(CLI::App *cmd, CommonArgs &a) {
  cmd->add_option("--dvthn", a.dvthn, "nMOS threshold shift, mV (|x| <= 300)")
      ->check(CLI::Range(-300.0, 300.0));
  cmd->add_option("--dvthp", a.dvthp,
                  "pMOS threshold shift, mV; positive raises |Vthp| (|x| <= 300)")
      ->check(CLI::Range(-300.0, 300.0));
  cmd->add_option("--temp", a.temp, "temperature, C (outside -40..125 is "
                                    "flagged as model extrapolation)")
      ->check(CLI::Range(-273.0, 400.0));
}

void addRunner(CLI::App *cmd, CommonArgs &a) {
  cmd->add_option("--jobs,-j", a.jobs, "parallel ngspice processes (0: all cores)")
      ->check(CLI::NonNegativeNumber);
  cmd->add_option("--cache", a.cache, "deck result cache folder");
  cmd->add_flag("--no-cache", a.noCache, "run every deck afresh");
  cmd->add_flag("--keep", a.keep, "keep decks and ngspice logs");
  cmd->add_option("--reference", a.reference,
                  "reference Liberty (default: the kit's tt_025C_1v80)");
  cmd->add_option("--netlist", a.netlists,
                  "cell=SPICE file: take that cell's subckt from the file");
}

chr::FlowOptions flowOptions(const CommonArgs &a) {
  chr::FlowOptions fo;
  fo.charOptions.condition = Condition{a.dvthn, a.dvthp, a.temp};
  fo.runner.jobs = a.jobs;
  fo.runner.keepFiles = a.keep;
  if (!a.noCache) {
    if (!a.cache.empty())
      fo.runner.cacheDir = a.cache;
    else if (const char *env = std::getenv("YAPS_CACHE"))
      fo.runner.cacheDir = env;
    else
      fo.runner.cacheDir = ".cache/ngspice";
  }
  fo.referenceLiberty = a.reference;
  for (const auto &n : a.netlists) {
    size_t eq = n.find('=');
    if (eq == std::string::npos || eq == 0 || eq + 1 == n.size())
      throw UserError("CLI", 11, "--netlist '" + n +
                                     "': expected CELL=FILE, for example "
                                     "lpflow_isobufsrc_4=tests/cases/x.spice");
    std::string cell = chr::shortCellName(n.substr(0, eq));
    if (!std::filesystem::exists(n.substr(eq + 1)))
      throw UserError("CLI", 12, "--netlist '" + n + "': file not found");
    fo.netlists[cell] = n.substr(eq + 1);
  }
  if (fo.charOptions.condition.isExtrapolatedTemperature())
    warn("CLI", 13, "temperature " + std::to_string(a.temp) +
                        " C lies outside -40..125 C: the sky130 models are "
                        "extrapolated there");
  return fo;
}

int runChar(const CommonArgs &a) {
  auto cells = chr::resolveCells(a.cells);
  chr::FlowOptions fo = flowOptions(a);
  auto t0 = std::chrono::steady_clock::now();
  chr::FlowResult r = chr::characterise(cells, fo);
  std::filesystem::create_directories(a.out);
  for (const auto &c : r.cells) {
    std::string path = a.out + "/" +
                       chr::libertyFileName(c.shortName, fo.charOptions.condition);
    chr::writeCellLibrary(path, r.header, c.cell, c.shortName,
                          fo.charOptions.condition, "characterised");
    std::cout << "wrote " << path << "\n";
  }
  double s = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0)
                 .count();
  std::cout << "characterised " << r.cells.size() << " cells: " << r.decks
            << " decks (" << r.decksCached << " cached), "
            << r.transientPoints << " table points, " << s << " s\n";
  return 0;
}

int runCompare(const CommonArgs &a) {
  auto cells = chr::resolveCells(a.cells);
  chr::FlowOptions fo = flowOptions(a);
  chr::FlowResult r = chr::characterise(cells, fo);
  std::string report = a.report.empty() ? "reports/vs_shipped.md" : a.report;
  chr::CompareSummary s = chr::compareWithShipped(r);
  chr::writeCompareReport(report, s, r);
  std::cout << chr::formatCompareSummary(s) << "wrote " << report << "\n";
  return s.pass ? 0 : 3;
}

} // namespace

void registerCommands(CLI::App &app, CommonArgs &a) {
  auto *ch = app.add_subcommand("char", "characterise cells at one condition "
                                        "with ngspice and write Liberty");
  ch->add_option("--cells", a.cells, "'all' or a comma list of lpflow cells");
  addCondition(ch, a);
  ch->add_option("--out", a.out, "output folder");
  addRunner(ch, a);

  auto *cmp = app.add_subcommand(
      "compare", "characterise at the nominal condition and compare with the "
                 "kit's shipped tables");
  cmp->add_option("--cells", a.cells, "'all' or a comma list of lpflow cells");
  cmp->add_option("--report", a.report, "report file (reports/vs_shipped.md)");
  addRunner(cmp, a);
}

int dispatch(CLI::App &app, const CommonArgs &a) {
  if (app.got_subcommand("char"))
    return runChar(a);
  if (app.got_subcommand("compare"))
    return runCompare(a);
  return 2;
}

} // namespace yaps::app
