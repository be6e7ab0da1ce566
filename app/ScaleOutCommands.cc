// SPDX-License-Identifier: Apache-2.0
// yaps plan / run-deck / collect: the scale-out path (parsing and dispatch).
#include "app/Commands.hh"

#include "app/Options.hh"

#include "char/CharFlow.hh"
#include "spice/JobList.hh"
#include "util/Message.hh"

#include <filesystem>
#include <iostream>
#include <unistd.h>

namespace yaps::app {

namespace {

struct ScaleOutArgs {
  std::string cells = "all";
  std::string conditions;
  std::string dir = "plan";
  std::string cache = ".cache/ngspice";
  std::string out = "out";
  std::string deck;
  std::string netlistSource = "plain";
  std::string vthDefinition = "cc";
};

ScaleOutArgs &args() {
  // CLI11 binds options to storage that outlives parsing; one per process.
  static ScaleOutArgs a;
  return a;
}

std::string selfPath() {
  char buf[4096];
  ssize_t n = ::readlink("/proc/self/exe", buf, sizeof buf - 1);
  if (n <= 0)
    return "yaps";
  buf[n] = 0;
  return buf;
}

chr::FlowOptions options(const ScaleOutArgs &a, const Condition &c) {
  chr::FlowOptions fo;
  fo.charOptions.condition = c;
  fo.runner.cacheDir = a.cache;
  fo.netlistSource = a.netlistSource;
  // plan runs the condition's delvto calibration decks into the cache at
  // once (they are small); collect reads them back like every deck.
  fo.charOptions.delvto = chr::DelvtoMap(chr::parseVthDefinition(a.vthDefinition));
  return fo;
}

int runPlan(const ScaleOutArgs &a) {
  auto cells = chr::resolveCells(a.cells);
  auto conditions = chr::readConditionsFile(a.conditions);
  prepareOutDir(a.dir, "--out");
  // The jobs fill this cache and collect reads it: it must take writes.
  prepareOutDir(a.cache, "--cache");
  std::vector<spice::DeckJob> all;
  for (const auto &c : conditions) {
    chr::FlowPlan fp = chr::planFlow(cells, options(a, c));
    all.insert(all.end(), fp.jobs.begin(), fp.jobs.end());
  }
  spice::RunnerConfig rc;
  rc.cacheDir = a.cache;
  spice::NgspiceRunner runner(rc);
  spice::JobListFiles f =
      spice::writeJobList(all, a.dir, a.cache, selfPath(), runner.ngspiceVersion());
  std::cout << "planned " << f.decks << " decks for " << cells.size()
            << " cells x " << conditions.size() << " conditions\n"
            << "  GNU parallel: parallel --jobs N < " << f.jobList << "\n"
            << "  (across hosts: parallel --sshloginfile HOSTS --jobs N < "
            << f.jobList << ", with the cache on a shared folder)\n"
            << "  Slurm:        sbatch " << f.slurm << "\n"
            << "then: yaps collect --cells " << a.cells << " --conditions "
            << a.conditions << " --cache " << a.cache << " --out DIR\n";
  return 0;
}

int runRunDeck(const ScaleOutArgs &a) {
  spice::RunnerConfig rc;
  rc.cacheDir = a.cache;
  rc.jobs = 1;
  rc.progress = false;
  spice::DeckResult r = spice::runDeckFile(a.deck, rc);
  std::cout << r.name << ": " << r.points.size() << " points"
            << (r.fromCache ? " (cached)" : "") << "\n";
  return 0;
}

int runCollect(const ScaleOutArgs &a) {
  auto cells = chr::resolveCells(a.cells);
  auto conditions = chr::readConditionsFile(a.conditions);
  prepareOutDir(a.out, "--out");
  for (const auto &c : conditions) {
    chr::FlowOptions fo = options(a, c);
    fo.runner.cachedOnly = true;
    fo.runner.progress = false;
    chr::FlowResult r = chr::characterise(cells, fo);
    for (const auto &cr : r.cells) {
      std::string path = a.out + "/" + chr::libertyFileName(cr.shortName, c);
      chr::writeCellLibrary(path, r.header, cr.cell, cr.shortName, c,
                            fo.charOptions.delvto.definition(),
                            "characterised", {chr::controlsNote(fo.charOptions)});
      std::cout << "wrote " << path << "\n";
    }
  }
  return 0;
}

} // namespace

void registerScaleOutCommands(CLI::App &app) {
  ScaleOutArgs &a = args();
  auto *plan = app.add_subcommand(
      "plan", "write every deck of a sweep as a job list for GNU parallel or Slurm");
  plan->add_option("--cells", a.cells, "'all' or a comma list of lpflow cells");
  plan->add_option("--conditions", a.conditions,
                   "file: one 'dvthn_mV dvthp_mV temp_C' a line")
      ->required()
      ->check(CLI::ExistingFile);
  plan->add_option("--out", a.dir, "job folder (plan)");
  plan->add_option("--cache", a.cache, "shared cache folder the jobs fill");
  plan->add_option("--netlist-source", a.netlistSource, "plain or extracted")
      ->check(CLI::IsMember({"plain", "extracted"}));
  plan->add_option("--vth-definition", a.vthDefinition,
                  "cc (default: shifts move the constant-current threshold) or model");

  auto *rd = app.add_subcommand("run-deck", "run one deck of a job list into the cache");
  rd->add_option("deck", a.deck, "deck file written by yaps plan")
      ->required()
      ->check(CLI::ExistingFile);
  rd->add_option("--cache", a.cache, "cache folder");

  auto *col = app.add_subcommand(
      "collect", "build the Liberty files of a planned sweep from the cache alone");
  col->add_option("--cells", a.cells, "'all' or a comma list of lpflow cells");
  col->add_option("--conditions", a.conditions, "the conditions file of yaps plan")
      ->required()
      ->check(CLI::ExistingFile);
  col->add_option("--cache", a.cache, "the cache the jobs filled");
  col->add_option("--out", a.out, "output folder");
  col->add_option("--netlist-source", a.netlistSource, "plain or extracted")
      ->check(CLI::IsMember({"plain", "extracted"}));
  col->add_option("--vth-definition", a.vthDefinition,
                  "cc (default: shifts move the constant-current threshold) or model");
}

int dispatchScaleOutCommands(CLI::App &app) {
  if (app.got_subcommand("plan"))
    return runPlan(args());
  if (app.got_subcommand("run-deck"))
    return runRunDeck(args());
  if (app.got_subcommand("collect"))
    return runCollect(args());
  return -1;
}

} // namespace yaps::app
