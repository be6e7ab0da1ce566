// SPDX-License-Identifier: Apache-2.0
#pragma once

// `yaps verify`: an independent SPICE reference for every entry type of a
// Liberty file. From the file alone (cells, pins, related_pin, `when`,
// related_pg_pin, index values, the header's thresholds, derate and
// voltage_map, and the condition Yaps wrote in yaps_condition) it samples
// every table (its four corners, its centre and N random entries, fixed
// seed), builds a testbench per sampled entry (verify/Testbench.hh,
// decks/ref/), runs the kit's transistor netlist in ngspice through the
// runner and its cache, measures each entry as Liberty defines it, and
// compares within the bounds of verify/VerifyBounds.hh.
//
// It shares with the characteriser only the circuit under test: the cell's
// transistor netlist as the flow loads it (char/CellNetlist: junction areas
// estimated from W) and the condition's delvto lines (char/DelvtoMap,
// proven by `yaps vth-check`). No planner, deck template, window rule,
// energy accountant or measure reader of the characteriser is used.
//
// Transient controls: ngspice's truncation-error control at reltol 1e-6,
// trtol 1 (gear), with a step limit of 1 us only (it keeps the smallest
// step fine after a 1 ms hold). On lpflow_isobufsrckapwr_16 at 1.72 pF that
// is 0.7 s a point and within 0.1% of a fixed 0.25 ps run on delay and
// charge (0.4% on the fastest transition); at reltol 1e-6, trtol 0.3 the
// latch's enable deck stopped short (timestep too small). `--noise` re-runs
// every testbench at reltol 1e-7, trtol 0.1 and reports the difference per
// entry type (reports/verify.md).

#include "char/DelvtoMap.hh"
#include "char/ModelFile.hh"
#include "liberty/LibertyCheck.hh"
#include "liberty/LibertyModel.hh"
#include "sens/Condition.hh"
#include "spice/NgspiceRunner.hh"
#include "verify/VerifyBounds.hh"

#include <map>
#include <string>
#include <vector>

namespace yaps::verify {

struct VerifyOptions {
  int entries = 2;       // random entries per table, besides corners and centre
  unsigned seed = 1;
  spice::RunnerConfig runner;
  // short cell -> SPICE file (a planted fault's netlist, or Magic's).
  std::map<std::string, std::string> netlists;
  std::string netlistSource = "plain"; // plain | extracted
  std::string parasitics = "rc";       // extracted: rc | c (the characterisation's)
  std::string workDir;
  // The transient tolerances of every reference deck.
  std::string options = "method=gear reltol=1e-6 trtol=1";
  // The leakage benches add these: ngspice's default gmin (1e-12 S) puts
  // 1.8 pA across every junction at 1.8 V and its abstol (1 pA) is the size
  // of the smallest states' current.
  std::string leakageOptions = "gmin=1e-18 abstol=1e-15";
  // The finer controls of the noise study (--noise). Its leakage benches
  // keep the transient's tolerances (their value is a settled state's) and
  // take a tenfold smaller gmin instead: at reltol 1e-7 with abstol 1e-15
  // the write's edges stop short (timestep too small), and abstol 1e-16
  // fails the initial point.
  std::string noiseOptions = "method=gear reltol=1e-7 trtol=0.1";
  std::string noiseLeakageOptions = "gmin=1e-19 abstol=1e-15";
  bool noise = false;
  int bisections = 16;
  // A latch's written state is held this long before it is measured: the
  // stack nodes of a closed latch settle with time constants of 0.1-1 ms
  // (docs/leakage.md), and leakage is read over the last tenth of it.
  double holdS = 1e-3;
};

// One compared entry.
struct VerifiedEntry {
  std::string cell;  // short name
  std::string type;  // cell_rise, rise_power, hidden rise_power, leakage_power ...
  std::string where; // "A->X [2,3] slew 0.053 load 0.0119 KAPWR"
  EntryKind kind = EntryKind::Timing;
  double model = 0, reference = 0;
  double error = 0; // boundError
  bool pass = true;
  double noise = 0; // |reference - finer reference| (with --noise)
};

// The verdict on one entry: its error and pass from model, reference and
// the gate of its kind (VerifyBounds.hh). Every entry verify compares is
// judged here.
void judgeEntry(VerifiedEntry &e);

struct VerifyResult {
  std::string path;
  std::string condition; // dVthn +25 mV, dVthp -15 mV, 70 C
  std::vector<VerifiedEntry> entries;
  size_t decks = 0, decksCached = 0;
  bool pass() const;
  // Entries whose type and where contain the given texts.
  std::vector<const VerifiedEntry *> find(const std::string &type,
                                          const std::string &where = "") const;
};

// A Liberty file read for verification: chr::ModelFile (its header, cells,
// and the condition in yaps_condition; without one, no shift at the file's
// nom_temperature).
using VerifyModel = chr::ModelFile;
VerifyModel readVerifyModel(const std::string &path);

// The structural problems of the model's header and every cell
// (liberty/LibertyCheck.hh): values verify does not sample are checked too.
std::vector<liberty::LibertyProblem> checkVerifyModel(const VerifyModel &model);

// Verifies every cell of the model. A model with structural problems is a
// UserError naming the file and the entries, before any deck runs.
VerifyResult verifyModel(const VerifyModel &model, const VerifyOptions &options);
VerifyResult verifyFile(const std::string &path, const VerifyOptions &options);

// The summary table (entry type x cell: entries, worst, median, bound,
// verdict) and the failures, Markdown. An entry whose error is not finite (a
// NaN model or reference value) fails and is the worst of its row, printed
// as NaN or inf.
std::string formatVerify(const std::vector<VerifyResult> &results, bool withNoise);
// The report's form: per condition one matrix, entry types down and cells
// across, each cell "worst error (entries)" and FAIL where one fails; then
// the bounds with their reasons and the failures.
std::string formatVerifyMatrix(const std::vector<VerifyResult> &results, bool withNoise);

// The sampled entries of an n x m table: its four corners, its centre and
// `random` more (distinct where the table has room), drawn with `seed` and
// the table's key, in a fixed order.
std::vector<std::pair<size_t, size_t>> sampleEntries(size_t rows, size_t cols,
                                                     int random, unsigned seed,
                                                     const std::string &key);

} // namespace yaps::verify

namespace yaps::verify {

// A PNG beside a report: per entry kind, the histogram of log10(error /
// its bound) over every verified entry (left of 0 passes). Needs gnuplot;
// a failure is a UserError naming gnuplot's complaint.
void writeVerifyPlot(const std::vector<VerifyResult> &results, const std::string &pngPath);

} // namespace yaps::verify
