// SPDX-License-Identifier: Apache-2.0
#include "app/Commands.hh"

#include "app/Options.hh"

#include "char/CharFlow.hh"
#include "char/Compare.hh"
#include "char/ModelFile.hh"
#include "spice/DeckTemplate.hh"
#include "spice/SpiceOptions.hh"
#include "char/VthCheck.hh"
#include "ringosc/RingStudy.hh"
#include "sens/Validate.hh"
#include "util/Gates.hh"
#include "util/Message.hh"
#include "util/NumberText.hh"
#include "verify/Reference.hh"

#include <algorithm>
#include <chrono>
#include <cstdlib>
#include <filesystem>
#include <iostream>

namespace yaps::app {

namespace {

void addCondition(CLI::App *cmd, CommonArgs &a) {
  cmd->add_option("--dvthn", a.dvthn, "nMOS threshold shift, mV (|x| <= 300)")
      ->check(finiteIn(-300.0, 300.0));
  cmd->add_option("--dvthp", a.dvthp,
                  "pMOS threshold shift, mV; positive raises |Vthp| (|x| <= 300)")
      ->check(finiteIn(-300.0, 300.0));
  cmd->add_option("--temp", a.temp, "temperature, C (outside -40..125 is "
                                    "flagged as model extrapolation)")
      ->check(finiteIn(-273.0, 400.0));
}

void addVthDefinition(CLI::App *cmd, CommonArgs &a) {
  cmd->add_option("--vth-definition", a.vthDefinition,
                  "what a threshold shift moves: cc (default; the constant-"
                  "current threshold, 100 nA*W/L at |Vds| 50 mV, through "
                  "calibrated delvto) or model (BSIM4's vth0: delvto = shift)");
}

void addRunner(CLI::App *cmd, CommonArgs &a) {
  addVthDefinition(cmd, a);
  cmd->add_option("--jobs,-j", a.jobs, "parallel ngspice processes (0: all cores)")
      ->check(wholeIn(0, 4096));
  cmd->add_option("--cache", a.cache, "deck result cache folder");
  cmd->add_flag("--no-cache", a.noCache, "run every deck afresh");
  cmd->add_flag("--keep", a.keep, "keep decks and ngspice logs");
  cmd->add_option("--reference", a.reference,
                  "reference Liberty (default: the kit's tt_025C_1v80)");
  cmd->add_option("--netlist-source", a.netlistSource,
                  "plain (the kit's SPICE netlist) or extracted (Magic on the "
                  "kit's layout)")
      ->check(CLI::IsMember({"plain", "extracted"}));
  cmd->add_option("--parasitics", a.parasitics,
                  "extracted path: rc (default: every net's wire and contact resistance and "
                  "its capacitance) or c (capacitance only)")
      ->check(CLI::IsMember({"rc", "c"}));
  cmd->add_option("--tstep", a.tstep,
                  "the largest transient step, s (default 5e-12); each point's "
                  "step is also at most its fastest edge / --steps-per-edge");
  cmd->add_option("--steps-per-edge", a.stepsPerEdge,
                  "steps per full ramp of the fastest edge of a point (default 20)")
      ->check(finiteIn(1.0, 1000.0));
  cmd->add_option("--constraint-tstep", a.constraintTstep,
                  "the constraint searches' largest step, s (default: --tstep)");
  cmd->add_option("--bisections", a.bisections,
                  "constraint searches' steps over their 6 ns bracket (default 12: "
                  "1.46 ps)")
      ->check(wholeIn(4, 30));
  cmd->add_option("--spice-options", a.spiceOptions,
                  "the decks' .option line (default method=gear)");
  cmd->add_option("--netlist", a.netlists,
                  "cell=SPICE file: take that cell's subckt from the file");
  cmd->add_option("--layout", a.layouts,
                  "cell=.mag file: with --netlist-source extracted, check, extract and "
                  "characterise this layout instead of the kit's");
  cmd->add_option("--lvs-netlist", a.schematics,
                  "cell=netlist file: with --netlist-source extracted, hold the layout to "
                  "this .subckt in LVS instead of the kit's CDL");
}

// A transient step in seconds, as the decks print it.
std::string parseStep(const std::string &text, const std::string &option) {
  char *end = nullptr;
  const double t = std::strtod(text.c_str(), &end);
  if (end == text.c_str() || *end != '\0' || !(t > 0 && t < 1e-9))
    throw UserError("CLI", 32, option + " '" + text +
                                   "': expected a step in seconds between 0 and 1e-9, "
                                   "for example 2e-12");
  return text;
}

chr::FlowOptions flowOptions(const CommonArgs &a) {
  chr::FlowOptions fo;
  fo.charOptions.condition = Condition{a.dvthn, a.dvthp, a.temp};
  fo.charOptions.delvto = chr::DelvtoMap(chr::parseVthDefinition(a.vthDefinition));
  fo.runner.jobs = a.jobs;
  fo.runner.keepFiles = a.keep;
  fo.referenceLiberty = a.reference;
  if (!a.tstep.empty())
    fo.charOptions.tstep = parseStep(a.tstep, "--tstep");
  if (a.stepsPerEdge > 0)
    fo.charOptions.stepsPerEdge = a.stepsPerEdge;
  if (!a.constraintTstep.empty())
    fo.charOptions.constraintTstep = parseStep(a.constraintTstep, "--constraint-tstep");
  if (a.bisections > 0)
    fo.charOptions.bisections = a.bisections;
  if (!a.spiceOptions.empty()) {
    spice::checkOptionLine(a.spiceOptions);
    fo.charOptions.options = a.spiceOptions;
  }
  fo.netlistSource = a.netlistSource;
  fo.parasitics = a.parasitics;
  auto cellFiles = [](const std::vector<std::string> &items, const std::string &option,
                      std::map<std::string, std::string> &into) {
    for (const auto &n : items) {
      size_t eq = n.find('=');
      if (eq == std::string::npos || eq == 0 || eq + 1 == n.size())
        throw UserError("CLI", 11, option + " '" + n +
                                       "': expected CELL=FILE, for example "
                                       "lpflow_isobufsrc_4=tests/cases/x.spice");
      std::string cell = chr::shortCellName(n.substr(0, eq));
      if (!std::filesystem::is_regular_file(n.substr(eq + 1)))
        throw UserError("CLI", 12, option + " '" + n + "': file not found");
      into[cell] = n.substr(eq + 1);
    }
  };
  cellFiles(a.netlists, "--netlist", fo.netlists);
  cellFiles(a.layouts, "--layout", fo.layouts);
  cellFiles(a.schematics, "--lvs-netlist", fo.schematics);
  if ((!fo.layouts.empty() || !fo.schematics.empty()) && a.netlistSource != "extracted")
    throw UserError("CLI", 18, "--layout and --lvs-netlist belong to --netlist-source "
                               "extracted (the layout path)");
  if (!a.noCache) {
    if (!a.cache.empty())
      fo.runner.cacheDir = a.cache;
    else if (const char *env = std::getenv("YAPS_CACHE"))
      fo.runner.cacheDir = env;
    else
      fo.runner.cacheDir = ".cache/ngspice";
  }
  if (fo.charOptions.condition.isExtrapolatedTemperature())
    warn("CLI", 13, "temperature " + std::to_string(a.temp) +
                        " C lies outside -40..125 C: the sky130 models are "
                        "extrapolated there");
  return fo;
}

// Once every option and output place has been checked: the cache folder is
// made (or dropped with a warning), so that a refused run creates nothing.
void prepareCache(spice::RunnerConfig &runner) {
  runner.cacheDir = usableCacheDir(runner.cacheDir);
}

int runChar(const CommonArgs &a) {
  auto cells = chr::resolveCells(a.cells);
  chr::FlowOptions fo = flowOptions(a);
  prepareOutDir(a.out, "--out");
  prepareCache(fo.runner);
  auto t0 = std::chrono::steady_clock::now();
  chr::FlowResult r = chr::characterise(cells, fo);
  for (const auto &c : r.cells) {
    std::string path = a.out + "/" +
                       chr::libertyFileName(c.shortName, fo.charOptions.condition);
    std::vector<std::string> notes{chr::controlsNote(fo.charOptions)};
    if (fo.netlistSource == "extracted")
      notes.push_back("The transistor netlist is the kit's layout (libs.ref/sky130_fd_sc_hd/mag) after "
                      "DRC and LVS, extracted by Magic with the wiring's " +
                      std::string(fo.parasitics == "rc" ? "resistance and capacitance" : "capacitance") +
                      " (docs/layout.md).");
    chr::writeCellLibrary(path, r.header, c.cell, c.shortName,
                          fo.charOptions.condition,
                          fo.charOptions.delvto.definition(), "characterised", notes);
    std::cout << "wrote " << path << "\n";
  }
  double s = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0)
                 .count();
  std::cout << "characterised " << r.cells.size() << " cells: " << r.decks
            << " decks (" << r.decksCached << " cached), "
            << r.transientPoints << " table points, " << s << " s\n";
  return 0;
}

int runCompare(CLI::App &cmd, const CommonArgs &a) {
  auto cells = chr::resolveCells(a.cells);
  std::string report = cmd.count("--report") ? a.report : "reports/vs_shipped.md";
  chr::FlowOptions fo = flowOptions(a);
  prepareReportPath(report, "--report");
  prepareCache(fo.runner);
  chr::FlowResult r = chr::characterise(cells, fo);
  chr::CompareSummary s = chr::compareWithShipped(r, fo.netlistSource == "extracted");
  chr::writeCompareReport(report, s, r);
  std::cout << chr::formatCompareSummary(s) << "wrote " << report << "\n";
  return s.pass ? 0 : 3;
}

// Reads a vth-check list option, or the default when it was not given.
std::string listOption(CLI::App &cmd, const char *name) {
  CLI::Option *opt = cmd.get_option(name);
  return opt->count() ? opt->as<std::string>() : std::string();
}

int runVthCheck(CLI::App &cmd, const CommonArgs &a) {
  chr::VthCheckOptions o;
  o.definition = chr::parseVthDefinition(a.vthDefinition);
  if (auto s = listOption(cmd, "--shifts"); !s.empty())
    o.shiftsMv = chr::parseShiftList(s);
  if (auto s = listOption(cmd, "--temps"); !s.empty())
    o.tempsC = chr::parseTemperatureList(s);
  if (auto s = listOption(cmd, "--kinds"); !s.empty())
    o.kinds = chr::parseDeviceKinds(s);
  for (double t : o.tempsC)
    if (Condition{0, 0, t}.isExtrapolatedTemperature())
      warn("CLI", 33, "temperature " + std::to_string(t) +
                          " C lies outside -40..125 C: the sky130 models are "
                          "extrapolated there");
  std::string report = cmd.count("--out") ? a.report : "reports/vth_check.md";
  chr::FlowOptions fo = flowOptions(a);
  prepareReportPath(report, "--out");
  prepareCache(fo.runner);
  chr::VthCheckResult r = chr::runVthCheck(o, fo.runner);
  chr::writeVthReport(report, r, o);
  for (const auto &kind : o.kinds) {
    double cc = r.worstCcLowMv(kind), model = r.worstModelMv(kind);
    std::cout << kind << ": BSIM4 vth vs applied delvto worst " << model << " mV "
              << (model <= o.boundMv ? "PASS" : "FAIL (delvto path, see report)")
              << "; worst |cc dVth - requested| at low Vds " << cc << " mV "
              << (cc <= o.boundMv ? "PASS" : "FAIL (constant current, see report)")
              << "\n";
  }
  int status = chr::vthCheckExitCode(r, o);
  std::cout << "vth-check (threshold definition "
            << chr::vthDefinitionName(o.definition) << "): delvto path "
            << (r.thresholdProofHolds(o) ? "PASS" : "FAIL")
            << ", constant-current bound " << (r.pass(o) ? "PASS" : "FAIL")
            << " (exit " << status << "), " << r.seconds << " s; wrote " << report
            << "\n";
  return status;
}

ro::StudyOptions roOptions(CLI::App &cmd, const CommonArgs &a) {
  ro::StudyOptions o;
  o.vthDefinition = chr::parseVthDefinition(a.vthDefinition);
  o.runner.jobs = a.jobs > 0 ? a.jobs : 3;
  if (!a.noCache)
    o.runner.cacheDir = a.cache.empty() ? ".cache/ngspice" : a.cache;
  o.runner.keepFiles = a.keep;
  if (cmd.count("--chips"))
    o.chips = cmd.get_option("--chips")->as<int>();
  if (cmd.count("--seed"))
    o.seed = cmd.get_option("--seed")->as<unsigned>();
  if (cmd.count("--top-m"))
    o.topM = {1, cmd.get_option("--top-m")->as<int>()};
  if (cmd.count("--copies"))
    o.copies = cmd.get_option("--copies")->as<int>();
  return o;
}

int runRoEstimate(CLI::App &cmd, const CommonArgs &a) {
  ro::StudyOptions o = roOptions(cmd, a);
  prepareCache(o.runner);
  if (!cmd.count("--chips"))
    o.chips = 0;
  ro::RingStudy study(o);
  study.anchor();
  Eigen::Vector3d x(cmd.get_option("--dvthn")->as<double>(),
                    cmd.get_option("--dvthp")->as<double>(),
                    cmd.get_option("--dtemp")->as<double>());
  ro::InjectedResult r = study.recover(x);
  const auto &t = study.ranked().front();
  std::cout.precision(6);
  std::cout << "triple: " << study.rows()[t.rows[0]].name << ", "
            << study.rows()[t.rows[1]].name << ", " << study.rows()[t.rows[2]].name
            << "  cond(A) = " << t.cond << "\n";
  int k = 0;
  for (const auto &it : r.solve.history)
    std::cout << "iteration " << ++k << ": " << it.estimate.transpose()
              << "  step " << it.step.transpose() << "\n";
  std::cout << "injected  " << x.transpose() << "\nrecovered " << r.recovered.transpose()
            << "\nerror     " << r.error.transpose()
            << "\nuncertainty (1 sigma, from the rows' measured noise) "
            << r.solve.uncertainty.transpose() << "\nstop: " << inverseStopName(r.solve.stop)
            << " after " << r.solve.history.size() << " iterations\n";
  if (o.chips > 0) {
    auto chips = study.chipStudy();
    for (size_t c = 0; c < chips.size(); ++c)
      for (size_t m = 0; m < o.topM.size(); ++m)
        std::cout << "chip " << c + 1 << " truth " << chips[c].truth.transpose()
                  << " top-" << o.topM[m] << " error " << chips[c].errorByM[m].transpose()
                  << "\n";
  }
  return r.solve.converged ? 0 : 3;
}

int runRoReport(CLI::App &cmd, const CommonArgs &a) {
  ro::StudyOptions o = roOptions(cmd, a);
  bool reduced = cmd.count("--reduced") > 0;
  if (reduced && !cmd.count("--chips"))
    o.chips = 4;
  std::string out = cmd.count("--out") ? a.report : "reports/ro.md";
  prepareReportPath(out, "--out");
  prepareCache(o.runner);
  ro::RingStudy study(o);
  ro::StudyReport rep = ro::runRingStudy(study, reduced);
  ro::writeRingReport(out, study, rep);
  std::vector<ro::InjectedResult> all = rep.injected;
  all.insert(all.end(), rep.box.begin(), rep.box.end());
  const ro::RecoveryVerdict v = ro::judgeRecovery(all);
  for (const auto &f : v.failures)
    std::cout << "ro-report: " << f << "\n";
  std::cout << "ro-report: " << rep.seconds << " s; recovered sets " << (v.pass ? "PASS" : "FAIL")
            << "; wrote " << out << "\n";
  return v.pass ? 0 : 3;
}

// `yaps gates`: the registry as a Markdown table, or one judgement
// (--check NAME VALUE [REFERENCE]: exit 0 inside the bound, 3 past it).
int runGates(CLI::App &cmd) {
  if (cmd.count("--check")) {
    auto args = cmd.get_option("--check")->as<std::vector<std::string>>();
    const auto &all = allGates();
    if (std::none_of(all.begin(), all.end(), [&](const Gate &x) { return args[0] == x.name; }))
      throw UserError("CLI", 22, "gates --check: no gate named '" + args[0] +
                                     "' (yaps gates lists them)");
    const Gate &g = gate(args.at(0));
    auto number = [&](const std::string &t) {
      std::string why;
      const std::optional<double> v = readFiniteNumber(t, &why);
      if (!v)
        throw UserError("CLI", 34, "gates --check " + args[0] + ": '" + t + "' " + why);
      return *v;
    };
    const double value = number(args.at(1));
    const double ref = args.size() > 2 ? number(args[2]) : 0.0;
    if (g.form == GateForm::Relative && args.size() < 3)
      throw UserError("CLI", 35, "gates --check " + args[0] +
                                     ": a relative gate needs a reference value too");
    const bool pass = gatePasses(g, value, ref);
    std::cout << g.name << " " << gateBoundText(g) << ": " << args[1]
              << (args.size() > 2 ? " against " + args[2] : std::string()) << " "
              << (pass ? "passes" : "FAILS") << "\n";
    return pass ? 0 : 3;
  }
  std::cout << "| gate | bound | reason | applied in |\n|---|---|---|---|\n";
  for (const auto &g : allGates())
    std::cout << "| " << g.name << " | " << gateBoundText(g) << " | " << g.reason << " | "
              << g.where << " |\n";
  return 0;
}

int runVerify(CLI::App &cmd, const CommonArgs &a) {
  verify::VerifyOptions o;
  if (cmd.count("--report"))
    prepareReportPath(a.report, "--report");
  chr::FlowOptions fo = flowOptions(a);
  prepareCache(fo.runner);
  o.runner = fo.runner;
  o.netlists = fo.netlists;
  o.netlistSource = fo.netlistSource;
  o.parasitics = fo.parasitics;
  if (cmd.count("--entries"))
    o.entries = cmd.get_option("--entries")->as<int>();
  if (cmd.count("--seed"))
    o.seed = cmd.get_option("--seed")->as<unsigned>();
  o.noise = cmd.count("--noise") > 0;
  std::vector<verify::VerifyResult> results;
  for (const auto &lib : cmd.get_option("--lib")->as<std::vector<std::string>>())
    results.push_back(verify::verifyFile(lib, o));
  const std::string table = verify::formatVerify(results, o.noise);
  std::cout << table;
  bool pass = true;
  size_t entries = 0, decks = 0, cached = 0;
  for (const auto &r : results) {
    pass = pass && r.pass();
    entries += r.entries.size();
    decks += r.decks;
    cached += r.decksCached;
  }
  if (!a.report.empty()) {
    std::string text = "# yaps verify\n\n";
    for (const auto &r : results)
      text += "- `" + r.path + "`\n";
    text += "\n" + std::to_string(entries) + " entries, " + std::to_string(decks) +
            " reference decks (" + std::to_string(cached) + " cached), --entries " +
            std::to_string(o.entries) + " --seed " + std::to_string(o.seed) + ": " +
            (pass ? "PASS" : "FAIL") + "\n\n" + verify::formatVerifyMatrix(results, o.noise);
    // The plot beside the report: verify.md -> verify.png.
    std::filesystem::path png = a.report;
    png.replace_extension(".png");
    verify::writeVerifyPlot(results, png.string());
    text += "\n![error against bound per entry kind](" + png.filename().string() + ")\n";
    spice::writeTextFileAtomic(a.report, text);
    std::cout << "wrote " << a.report << " and " << png.string() << "\n";
  }
  std::cout << "verify: " << entries << " entries, " << (pass ? "PASS" : "FAIL") << "\n";
  return pass ? 0 : 3;
}

// Surrogate options from the predict/validate command line.
SurrogateOptions surrogateOptions(CLI::App &cmd) {
  SurrogateOptions so;
  if (cmd.count("--max-anchors"))
    so.policy.maxAnchors = cmd.get_option("--max-anchors")->as<size_t>();
  if (cmd.count("--fault"))
    readSurrogateFaults(cmd.get_option("--fault")->as<std::string>(), so);
  if (cmd.count("--no-build"))
    so.allowBuild = false;
  if (cmd.count("--steps")) {
    auto h = cmd.get_option("--steps")->as<std::vector<double>>();
    if (h.size() != 3 || h[0] <= 0 || h[1] <= 0 || h[2] <= 0)
      throw UserError("CLI", 30, "--steps: expected three positive numbers hn,hp,hT "
                                 "(mV, mV, C), for example 20,20,40");
    so.steps.vthnMv = h[0];
    so.steps.vthpMv = h[1];
    so.steps.tempC = h[2];
  }
  if (cmd.count("--no-mixed"))
    so.steps.mixed = false;
  if (cmd.count("--model"))
    so.modelChoice = cmd.get_option("--model")->as<std::string>();
  if (cmd.count("--joint-radius"))
    so.jointWeightRadius = cmd.get_option("--joint-radius")->as<double>();
  if (cmd.count("--no-joint-cubic"))
    so.jointCubicTemperature = false;
  if (cmd.count("--joint-leakage"))
    so.jointLeakage = cmd.get_option("--joint-leakage")->as<std::string>();
  if (cmd.count("--lattice-temp")) {
    auto t = cmd.get_option("--lattice-temp")->as<std::vector<double>>();
    if (t.size() != 2 || !(t[0] > 0))
      throw UserError("CLI", 31, "--lattice-temp: expected the spacing and the origin in C, "
                                 "for example 85,0");
    so.latticeTempC = t[0];
    so.latticeTempOriginC = t[1];
  }
  if (cmd.count("--max-distance"))
    so.policy.maxDistance = so.policy.maxStep =
        cmd.get_option("--max-distance")->as<double>();
  return so;
}

int runPredict(CLI::App &cmd, const CommonArgs &a) {
  auto cells = chr::resolveCells(a.cells);
  chr::FlowOptions fo = flowOptions(a);
  prepareOutDir(a.out, "--out");
  prepareCache(fo.runner);
  useSurrogatePrecision(fo, !a.tstep.empty());
  SurrogateOptions so = surrogateOptions(cmd);
  PredictRunResult r = predictToLiberty(cells, fo, so, fo.charOptions.condition, a.out);
  for (const auto &f : r.files)
    std::cout << "wrote " << f << "\n";
  for (const auto &[k, n] : r.modelUse)
    std::cout << "model " << k << ": " << n << " entries\n";
  std::cout << "predicted " << r.files.size() << " cells in " << r.seconds << " s; ";
  if (r.stats.build.characterisations > 0)
    std::cout << "built first: " << r.stats.build.characterisations
              << " (cell, condition) runs of the base set or anchors, " << r.stats.build.transients
              << " table points, " << r.stats.build.seconds << " s wall, "
              << r.stats.build.deckSeconds << " ngspice seconds; ";
  else
    std::cout << "base set or anchors loaded, no ngspice; ";
  std::cout << "saved " << r.transientsSaved << " ngspice transients against a direct run\n";
  return 0;
}

int runValidate(CLI::App &cmd, const CommonArgs &a) {
  auto cells = chr::resolveCells(a.cells);
  chr::FlowOptions fo = flowOptions(a);
  prepareOutDir(a.out, "--out");
  prepareCache(fo.runner);
  useSurrogatePrecision(fo, !a.tstep.empty());
  SurrogateOptions so = surrogateOptions(cmd);
  ValidateOptions vo;
  vo.outDir = a.out;
  if (cmd.count("--points"))
    vo.points = cmd.get_option("--points")->as<int>();
  if (cmd.count("--seed"))
    vo.seed = cmd.get_option("--seed")->as<unsigned>();
  if (cmd.count("--name"))
    vo.reportName = cmd.get_option("--name")->as<std::string>();
  if (cmd.count("--noise-study") || cmd.count("--step-study")) {
    const std::string tightTstep =
        cmd.count("--tight-tstep") ? cmd.get_option("--tight-tstep")->as<std::string>() : "1e-12";
    const std::string tightOptions = cmd.count("--tight-options")
                                         ? cmd.get_option("--tight-options")->as<std::string>()
                                         : "method=gear reltol=1e-4";
    NoiseResult nr = measureNoise(cells, fo, tightTstep, tightOptions);
    for (const auto &[k, v] : nr.worstAbs)
      std::cout << "noise " << k << ": largest |default - tight| " << v
                << ", median relative " << nr.medianRel[k] << " ("
                << nr.worstEntry[k] << ")\n";
    const LeakageScatter ls = measureLeakageScatter(cells, fo);
    std::cout << "noise leakage scatter about its trend in T: " << ls.worstAbs << " nW ("
              << ls.where << ")\n";
    if (cmd.count("--step-study"))
      std::cout << "wrote "
                << stepStudy(cells, fo, {5, 10, 20}, nr, vo) << "\n";
    return 0;
  }
  Surrogate s(cells, fo, so);
  s.loadStoredAnchors();
  ValidateResult r = validateSurrogate(cells, fo, s, vo);
  std::string path = writeValidateReport(r, so, vo);
  std::cout << r.verdict << "\nmedian " << r.timingAndPower.median << "; wrote "
            << path << "\n";
  return r.pass ? 0 : 3;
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

  auto *vth = app.add_subcommand(
      "vth-check", "sweep V_GS of every device kind and size the cells use and "
                   "prove the threshold shift that delvto applies");
  vth->add_option("--out", a.report, "report file (reports/vth_check.md)");
  vth->add_option("--shifts", "requested shifts, mV (-60,-30,-10,0,10,30,60)");
  vth->add_option("--temps", "temperatures, C (-40,25,125)");
  vth->add_option("--kinds", "device kinds (nfet_01v8,special_nfet_01v8,"
                             "pfet_01v8_hvt)");
  vth->add_option("--jobs,-j", a.jobs, "parallel ngspice processes (0: all cores)")
      ->check(wholeIn(0, 4096));
  vth->add_option("--cache", a.cache, "deck result cache folder");
  vth->add_flag("--no-cache", a.noCache, "run every deck afresh");
  vth->add_flag("--keep", a.keep, "keep decks and ngspice logs");
  addVthDefinition(vth, a);

  auto *gat = app.add_subcommand(
      "gates", "print the registry of pass/fail bounds (name, bound, reason, where), or "
               "judge one value with --check");
  gat->add_option("--check", "NAME VALUE [REFERENCE]: exit 0 inside the gate, 3 past it")
      ->expected(2, 3);

  auto *ver = app.add_subcommand(
      "verify", "play every entry type of Liberty files back against an independent "
                "ngspice reference (decks/ref/) and check each within its bound");
  ver->add_option("--lib", "Liberty file(s) to verify")->required()->expected(1, 1000);
  ver->add_option("--entries", "random entries per table, besides corners and centre (2)")
      ->check(wholeIn(0, 1000));
  ver->add_option("--seed", "random seed of the sampled entries (1)")->check(wholeIn(0, 4294967295L));
  ver->add_option("--report", a.report, "write the table to this Markdown file");
  ver->add_flag("--noise", "re-run every reference deck at finer tolerances and report "
                           "the difference");
  addRunner(ver, a);

  auto *roe = app.add_subcommand(
      "ro-estimate", "inject (dVthn, dVthp, dT) into the lpflow rings, recover "
                     "it from their frequencies and energies");
  roe->add_option("--dvthn", "injected nMOS threshold shift, mV")
      ->required()
      ->check(finiteIn(-300.0, 300.0));
  roe->add_option("--dvthp", "injected pMOS threshold shift, mV (+ raises |Vthp|)")
      ->required()
      ->check(finiteIn(-300.0, 300.0));
  roe->add_option("--dtemp", "injected temperature change from 25 C")
      ->required()
      ->check(finiteIn(-298.0, 375.0));
  roe->add_option("--chips", "model chips with mismatch (default 0)")->check(wholeIn(0, 100000));
  roe->add_option("--seed", "chip random seed (1)")->check(wholeIn(0, 4294967295L));
  roe->add_option("--top-m", "average the top m triples (chips only)")->check(wholeIn(1, 1000));
  roe->add_option("--copies", "copies of each ring per chip, averaged before solving (1)")
      ->check(wholeIn(1, 1000));
  roe->add_option("--jobs,-j", a.jobs, "parallel ngspice processes (default 3)")
      ->check(wholeIn(0, 4096));
  roe->add_option("--cache", a.cache, "deck result cache folder");
  roe->add_flag("--no-cache", a.noCache, "run every deck afresh");
  roe->add_flag("--keep", a.keep, "keep decks and ngspice logs");
  addVthDefinition(roe, a);

  auto *ror = app.add_subcommand(
      "ro-report", "the ring-oscillator study: sensitivities, triples, the four "
                   "injected sets and the top-m averaging over model chips");
  ror->add_option("--out", a.report, "report file (reports/ro.md)");
  ror->add_flag("--reduced", "CI form: the four sets and 4 chips");
  ror->add_option("--chips", "model chips (30)")->check(wholeIn(0, 100000));
  ror->add_option("--seed", "chip random seed (1)")->check(wholeIn(0, 4294967295L));
  ror->add_option("--top-m", "largest m besides 1")->check(wholeIn(1, 1000));
  ror->add_option("--copies", "copies of each ring per chip, averaged before solving (1)")
      ->check(wholeIn(1, 1000));
  ror->add_option("--jobs,-j", a.jobs, "parallel ngspice processes (default 3)")
      ->check(wholeIn(0, 4096));
  ror->add_option("--cache", a.cache, "deck result cache folder");
  ror->add_flag("--no-cache", a.noCache, "run every deck afresh");
  ror->add_flag("--keep", a.keep, "keep decks and ngspice logs");
  addVthDefinition(ror, a);

  auto *pre = app.add_subcommand(
      "predict", "predict Liberty at a condition from stored anchors (sensitivity "
                 "surrogate), building anchors where needed");
  pre->add_option("--cells", a.cells, "'all' or a comma list of lpflow cells");
  addCondition(pre, a);
  pre->add_option("--out", a.out, "output folder");
  pre->add_option("--max-anchors", "most anchors kept (8)")->check(wholeIn(1, 1000));
  pre->add_option("--max-distance", "scaled distance beyond which a new anchor is built")
      ->check(finiteIn(0.0, 1e6));
  pre->add_flag("--no-mixed", "anchors of seven runs, without the four mixed (+-hn, +-hp) runs");
  pre->add_option("--steps", "anchor steps hn,hp,hT in mV, mV, C")
      ->delimiter(',')
      ->expected(3)
      ->check(finiteIn(1e-3, 300.0));
  pre->add_option("--model", "auto (the base set's design fit inside the box, the per-entry rule of anchors outside), basis (the basis models over the same runs), or, for anchors, linear, quadratic, joint")
      ->check(CLI::IsMember({"auto", "linear", "quadratic", "basis", "joint"}));
  pre->add_option("--joint-radius", "joint model: run weight 1/(1+(d/r)^2), d in 10 mV / 10 C units (0: equal)")
      ->check(finiteIn(0.0, 1e6));
  pre->add_flag("--no-joint-cubic", "joint model: no T^3 term (by default one when four or more temperatures are run)");
  pre->add_option("--joint-leakage", "leakage: fallback (subthreshold basis, else the joint polynomial in log), joint (values) or joint-log")
      ->check(CLI::IsMember({"fallback", "joint", "joint-log"}));
  pre->add_option("--lattice-temp", "anchor lattice in T: spacing,origin in C (85,0)")
      ->delimiter(',')
      ->expected(2)
      ->check(finiteIn(-273.0, 400.0));
  pre->add_option("--fault", "planted-fault file (tests/cases/faults/kvt_flipped.cfg)");
  pre->add_flag("--no-build", "use stored anchors only, never run ngspice");
  addRunner(pre, a);

  auto *val = app.add_subcommand(
      "validate", "compare surrogate predictions with direct runs at held-out points");
  val->add_option("--cells", a.cells, "'all' or a comma list of lpflow cells");
  val->add_option("--points", "held-out points (8)")->check(wholeIn(1, 10000));
  val->add_option("--seed", "random seed (1)")->check(wholeIn(0, 4294967295L));
  val->add_option("--out", a.out, "report folder (reports)");
  val->add_option("--name", "report name (validate)");
  val->add_option("--max-anchors", "most anchors kept (8)")->check(wholeIn(1, 1000));
  val->add_option("--max-distance", "scaled distance beyond which a new anchor is built")
      ->check(finiteIn(0.0, 1e6));
  val->add_flag("--no-mixed", "anchors of seven runs, without the four mixed (+-hn, +-hp) runs");
  val->add_option("--steps", "anchor steps hn,hp,hT in mV, mV, C")
      ->delimiter(',')
      ->expected(3)
      ->check(finiteIn(1e-3, 300.0));
  val->add_option("--model", "auto (the base set's design fit inside the box, the per-entry rule of anchors outside), basis (the basis models over the same runs), or, for anchors, linear, quadratic, joint")
      ->check(CLI::IsMember({"auto", "linear", "quadratic", "basis", "joint"}));
  val->add_option("--joint-radius", "joint model: run weight 1/(1+(d/r)^2), d in 10 mV / 10 C units (0: equal)")
      ->check(finiteIn(0.0, 1e6));
  val->add_flag("--no-joint-cubic", "joint model: no T^3 term (by default one when four or more temperatures are run)");
  val->add_option("--joint-leakage", "leakage: fallback (subthreshold basis, else the joint polynomial in log), joint (values) or joint-log")
      ->check(CLI::IsMember({"fallback", "joint", "joint-log"}));
  val->add_option("--lattice-temp", "anchor lattice in T: spacing,origin in C (85,0)")
      ->delimiter(',')
      ->expected(2)
      ->check(finiteIn(-273.0, 400.0));
  val->add_option("--fault", "planted-fault file (tests/cases/faults/kvt_flipped.cfg)");
  val->add_flag("--no-build", "use stored anchors only, never build one");
  addCondition(val, a); // the base of --noise-study / --step-study
  val->add_flag("--noise-study", "measure integration noise (default vs tight runs)");
  val->add_option("--tight-tstep", "noise study: the tight run's tstep (1e-12)");
  val->add_option("--tight-options", "noise study: the tight run's .option line (method=gear reltol=1e-4)");
  val->add_flag("--step-study", "measure derivatives at several steps");
  addRunner(val, a);
}

int dispatch(CLI::App &app, const CommonArgs &a) {
  if (app.got_subcommand("ro-estimate"))
    return runRoEstimate(*app.get_subcommand("ro-estimate"), a);
  if (app.got_subcommand("ro-report"))
    return runRoReport(*app.get_subcommand("ro-report"), a);
  if (app.got_subcommand("gates"))
    return runGates(*app.get_subcommand("gates"));
  if (app.got_subcommand("verify"))
    return runVerify(*app.get_subcommand("verify"), a);
  if (app.got_subcommand("predict"))
    return runPredict(*app.get_subcommand("predict"), a);
  if (app.got_subcommand("validate")) {
    CommonArgs v = a;
    if (!app.get_subcommand("validate")->count("--out"))
      v.out = "reports";
    return runValidate(*app.get_subcommand("validate"), v);
  }
  if (app.got_subcommand("char"))
    return runChar(a);
  if (app.got_subcommand("compare"))
    return runCompare(*app.get_subcommand("compare"), a);
  if (app.got_subcommand("vth-check"))
    return runVthCheck(*app.get_subcommand("vth-check"), a);
  return 2;
}

} // namespace yaps::app
