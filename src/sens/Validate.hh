// SPDX-License-Identifier: Apache-2.0
#pragma once

// Held-out validation of the surrogate against direct characterisation,
// the integration-noise measurement behind the absolute floors and the
// step-size study behind the anchor steps.

#include "sens/Surrogate.hh"

#include <string>
#include <vector>

namespace yaps {

struct ValidateOptions {
  int points = 8;
  unsigned seed = 1;
  std::string outDir = "reports";
  std::string reportName = "validate"; // <outDir>/<name>.md and <name>_*.png
  // Worst |relative error| allowed: the held-out gates' limit (heldout.*).
  double relBound = gate("heldout.timing").limit;
  bool plots = true;
};

struct EntryError {
  std::string cell;
  EntryInfo info;
  Condition point;
  Condition anchor;
  double predicted = 0, direct = 0;
  // |p − d| / max(|d|, floor / relBound): at most relBound when the entry is
  // within relBound of d or within the measured noise floor of d.
  double error = 0;
  std::string model;
};

struct GroupStats {
  size_t count = 0;
  double worst = 0, median = 0;
  EntryError worstEntry;
  std::vector<size_t> histogram; // bins of histogramEdges()
};

struct ValidateResult {
  std::vector<Condition> points;
  std::vector<Condition> anchors;
  std::vector<EntryError> errors;
  std::map<std::string, GroupStats> byCellKind; // "cell kind"
  std::map<std::string, GroupStats> byArc;      // "cell arc table-kind"
  std::map<std::string, size_t> modelUse;       // "kind model" -> entries
  GroupStats timingAndPower;
  GroupStats capacitance;
  GroupStats leakage;
  // Timing and power entries more than relBound off |direct| that pass only
  // through the noise floor.
  size_t withinFloorOnly = 0;
  bool pass = false;
  std::string verdict; // why it failed, naming the worst entry
  double directTransients = 0, predictSeconds = 0;
  // What the base set cost: its table points (transients and operating
  // points) over every cell, those of one direct run of the same cells, and
  // when it was built here, its wall and ngspice seconds.
  std::string design;
  size_t designWholeRuns = 0, designLeakageRuns = 0;
  double baseSetTransients = 0, directRunTransients = 0;
  PredictStats predictStats;
};

// Relative-error bin edges of the histograms (fractions).
const std::vector<double>& histogramEdges();

// N points uniform in ΔVth ±50 mV, T −40..125 C, redrawn if within 1e-6 of
// an anchor or of the anchor lattice.
std::vector<Condition> drawHeldOutPoints(int n, unsigned seed,
                                         const std::vector<Condition>& avoid);

// One entry scored: |predicted − direct| / max(|direct|, floor / relBound),
// with the floor of the entry's kind (SurrogateOptions::floor*); a
// prediction that is not a finite number scores infinity.
EntryError scoreEntry(const EntryInfo& info, double predicted, double direct,
                      const SurrogateOptions& so, double relBound);
// The verdict over r.errors: the groups, medians and histograms, and pass
// only when every entry (timing, power, capacitance, leakage) scores at most
// relBound. The check `yaps validate` gives; the tests plant single entries
// past it.
void judgeHeldOut(ValidateResult& r, double relBound);

ValidateResult validateSurrogate(const std::vector<std::string>& cells,
                                 const chr::FlowOptions& flow, Surrogate& surrogate,
                                 const ValidateOptions& options);

// Writes <outDir>/<name>.md and PNG histograms (gnuplot); returns the .md path.
std::string writeValidateReport(const ValidateResult& r, const SurrogateOptions& so,
                                const ValidateOptions& options);

// Integration noise: the same condition run with the default transient
// controls and with tightened ones; per entry kind the largest |difference|.
struct NoiseResult {
  std::map<std::string, double> worstAbs; // kind -> largest |default − tight|
  std::map<std::string, double> medianRel;
  std::map<std::string, std::string> worstEntry; // kind -> entry name and values
  std::string tightTstep, tightOptions;
};
NoiseResult measureNoise(const std::vector<std::string>& cells, const chr::FlowOptions& flow,
                         const std::string& tightTstep, const std::string& tightOptions);

// The scatter of one run's leakage about its own trend: every leakage state
// at (0, 0, T), T every 1 C over -40..125 C, each value against a quadratic
// in log(value) through its eight neighbours; the largest |residual| (nW)
// among residuals over 1% of their value (noise, where curvature stays far
// below), with the state and temperature. The floor of gate heldout.leakage.
struct LeakageScatter {
  double worstAbs = 0;
  std::string where;
};
LeakageScatter measureLeakageScatter(const std::vector<std::string>& cells,
                                     const chr::FlowOptions& flow);

// Step study: derivative estimates at several steps per axis, chooseStepSize
// per entry with the measured noise; written to <outDir>/<name>_steps.md.
std::string stepStudy(const std::vector<std::string>& cells, const chr::FlowOptions& flow,
                      const std::vector<double>& steps, const NoiseResult& noise,
                      const ValidateOptions& options);

} // namespace yaps
