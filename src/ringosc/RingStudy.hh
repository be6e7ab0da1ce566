// SPDX-License-Identifier: Apache-2.0
#pragma once

#include "ringosc/InverseSolver.hh"
#include "ringosc/RingOscillator.hh"
#include "util/Gates.hh"

#include <Eigen/Dense>
#include <map>
#include <memory>
#include <mutex>
#include <set>
#include <string>
#include <vector>

namespace yaps::ro {

// The relative resolution of a measure as decks/ring.sp prints it
// (numdgt = 12): the solver's noise is never below it.
constexpr double kMeasureResolution = 1e-10;

inline InverseOptions broydenSolver() {
  InverseOptions o;
  o.relinearise = Relinearise::Broyden;
  return o;
}

struct StudyOptions {
  spice::RunnerConfig runner;
  // What a requested shift means (chr::DelvtoMap): cc or model.
  chr::VthDefinition vthDefinition = chr::VthDefinition::ConstantCurrent;
  // Central-difference half steps around an anchor (mV, mV, °C).
  Eigen::Vector3d diffStep{5.0, 5.0, 5.0};
  // Column units of the reported sensitivity matrix (10 mV, 10 mV, 10 °C).
  Eigen::Vector3d unit{10.0, 10.0, 10.0};
  // Broyden: the nominal Jacobian (the anchor's, no run) updated by the
  // secant of every step, a simulated one only where a step fails to lower
  // the residual.
  InverseOptions solver = broydenSolver();
  // Chip model: a global shift per chip (20 mV on each threshold, as in
  // "Area Efficient Device-Parameter Estimation using Sensitivity-
  // Configurable Ring Oscillator", section 4.1) and temperature, the kit's
  // own vth0 mismatch per device (KitMismatch), and a frequency counter.
  int chips = 30;
  unsigned seed = 1;
  double globalSigmaMv = 20.0; // chip-to-chip ΔVthn, ΔVthp
  double globalSigmaC = 15.0;  // ΔT
  double counterGateS = 10e-3; // frequency counter gate time
  // Copies of every ring on a chip, each with its own mismatch; a chip's
  // measures are their mean (the s sensors of that paper, section 3).
  int copies = 1;
  std::vector<int> topM{1, 3, 5, 10};
  // Configurations to use (by name); empty: all of standardConfigs().
  std::vector<std::string> configNames;
  // Supply points per configuration (the first ones); 0: all.
  int maxPoints = 0;
  // When > 0, replace every point's settling cycles, measured cycles and
  // steps per period (the reduced CI study trades noise for run time).
  int skipCycles = 0, cycles = 0, stepsPerPeriod = 0;
  // When not empty, every point's .option line.
  std::string spiceOptions;
  // Rows whose measured noise exceeds this are left out of the ranking (the
  // gate ring.noise).
  double noiseLimit = gate("ring.noise").limit;
  // Rows whose jitter exceeds this are left out too, after their point got
  // twice the steps per period up to maxRefinements times (gate ring.jitter).
  double jitterLimit = gate("ring.jitter").limit;
  int maxRefinements = 1;
};

// A measure's own noise at the nominal anchor: relative change of the
// measure when the window doubles (2x cycles) and when the step halves (how
// far the measure is from converged controls: the ranking's filter), and its
// jitter between nearby conditions (what the solver can resolve: the target
// and the model share the controls, so only the jitter stays in the
// residual).
struct RowNoise {
  double cycles2x = 0, step2x = 0;
  double jitter = 0; // rms residual of a quadratic over nine conditions 0.5 apart
  double worst() const { return std::max(std::abs(cycles2x), std::abs(step2x)); }
};

// One row of the measure vector: (configuration, supply point, measure).
struct MeasureRow {
  int config = 0, point = 0, measure = 0;
  std::string name;
};

// The supply points (config, point) holding a row under the noise limit but
// at or over the jitter limit: measureNoise gives them twice the steps.
std::set<std::pair<int, int>> pointsToRefine(const std::vector<MeasureRow> &rows,
                                             const std::vector<RowNoise> &noise,
                                             double noiseLimit, double jitterLimit);

struct InjectedResult {
  Eigen::Vector3d injected, recovered, error;
  InverseResult solve; // its uncertainty from the rows' measured noise
  double seconds = 0;
};

// The verdict on recovered sets: every set converged and each recovered
// value within its gate (ring.vth, ring.temp) of the injected one.
struct RecoveryVerdict {
  bool pass = true;
  std::vector<std::string> failures; // one line per set and value out
};
RecoveryVerdict judgeRecovery(const std::vector<InjectedResult> &results);

struct ChipResult {
  Eigen::Vector3d truth;
  // Per StudyOptions::topM: the mean over the top m triples of each triple's
  // estimate iterated to convergence, and of its one-shot estimate (the
  // nominal-anchor linearisation, C1 of the same paper, section 4.3) minus
  // the truth.
  std::vector<Eigen::Vector3d> errorByM, oneShotErrorByM;
  // Per triple (the top max(topM)): iterated estimate minus truth, its
  // iterations, evaluations and whether it converged.
  std::vector<Eigen::Vector3d> tripleError;
  std::vector<int> tripleIterations, tripleEvaluations;
  std::vector<bool> tripleConverged;
};

// Builds and runs ring decks, and turns them into the measure vector, the
// sensitivity matrix and the inverse solve at anchors chosen by the solver.
class RingStudy {
public:
  explicit RingStudy(StudyOptions options);

  const std::vector<RingConfig> &configs() const { return configs_; }
  const std::vector<MeasureRow> &rows() const { return rows_; }
  const StudyOptions &options() const { return options_; }

  // Every measure at x = (ΔVthn mV, ΔVthp mV, ΔT °C from 25 °C); only the
  // decks holding `needed` rows are run (others NaN); empty: all.
  // runner: the pool to run on (the study's own when null).
  Eigen::VectorXd measures(const Eigen::Vector3d &x,
                           const std::vector<int> &needed = {},
                           const DeviceOffsets &mismatch = {},
                           int cyclesFactor = 1, int stepFactor = 1,
                           const spice::NgspiceRunner *runner = nullptr) const;
  // One measures() call of a batch.
  struct MeasureRequest {
    Eigen::Vector3d x;
    std::vector<int> needed = {};
    DeviceOffsets mismatch = {};
    int cyclesFactor = 1, stepFactor = 1;
  };
  // Several measures() at once: every request's decks run in one pool.
  std::vector<Eigen::VectorXd> measuresAt(const std::vector<MeasureRequest> &requests,
                                          const spice::NgspiceRunner *runner = nullptr) const;
  // d measure / dx by central differences at x (raw units per mV, per °C).
  Eigen::MatrixXd jacobian(const Eigen::Vector3d &x,
                           const std::vector<int> &needed = {},
                           const spice::NgspiceRunner *runner = nullptr) const;

  // The nominal anchor: measures, Jacobian, scaled relative sensitivities
  // (per unit) and the triples ranked by cond(A). The rows' noise is
  // measured first when it has not been: every path ranks by one rule.
  void anchor();
  const Eigen::VectorXd &nominal() const { return nominal_; }
  const Eigen::MatrixXd &scaledSensitivity() const { return scaled_; }
  const std::vector<RankedTriple> &ranked() const { return ranked_; }

  // Measures the noise of every row (2x cycles, step / 2, and the jitter
  // over nine conditions (k, k, k)·0.5 mV/°C, k = −4..4) at the nominal
  // anchor (its decks cached like any). A supply point with a row below the
  // noise limit but above the jitter limit gets twice the steps per period
  // and is measured again, options.maxRefinements times at most; rows at or
  // above either limit are left out of the ranking of anchor().
  void measureNoise();
  const std::vector<RowNoise> &noise() const { return noise_; }
  // A row enters the ranking only with its noise measured and below the
  // limit: a measure whose noise is unknown is not trusted.
  bool rowUsable(int row) const;

  // Each row's relative noise for the solver: its measured jitter between
  // nearby conditions, at least kMeasureResolution.
  Eigen::VectorXd rowNoise() const;

  // Injected set: "measured" values from a direct run, Newton from the
  // nominal anchor with the best triple, re-linearised by new runs as
  // options.solver.relinearise says, stopped by the rows' noise.
  InjectedResult recover(const Eigen::Vector3d &injected) const;

  // Model chips, each solved with each of the top max(topM) triples by
  // Newton to convergence on simulated measures (the nominal Jacobian
  // reused while steps contract), averaged over the top m; chips run in
  // parallel, one ngspice each, options.runner.jobs at a time.
  std::vector<ChipResult> chipStudy() const;
  // The device mismatch σ (mV) of every ring device, from the kit.
  const std::map<std::string, double> &mismatchSigmaMv() const { return sigmaMv_; }

private:
  StudyOptions options_;
  RingNetlist ring_;
  std::vector<RingConfig> configs_;
  std::vector<MeasureRow> rows_;
  spice::NgspiceRunner runner_;
  // Calibrated per temperature as the study reaches it (measures()).
  mutable chr::DelvtoMap delvto_;
  Eigen::VectorXd nominal_;
  Eigen::MatrixXd jac0_, scaled_;
  std::vector<RankedTriple> ranked_;
  std::vector<RowNoise> noise_;
  std::map<std::string, double> sigmaMv_; // per flattened device
  // Guards delvto_ (calibrated as temperatures are reached) across the
  // chip threads.
  std::unique_ptr<std::mutex> delvtoLock_ = std::make_unique<std::mutex>();
  double periodRatio(int config, int point, const Eigen::Vector3d &x) const;
  void measureNoiseOnce();
};

// Writes the study report (markdown) and the averaging plot (PNG, gnuplot).
struct StudyReport {
  std::vector<InjectedResult> injected, box;
  std::vector<ChipResult> chips;
  double seconds = 0;
  bool reduced = false;
};
// The injected sets of the specification (mV, mV, °C from 25 °C).
std::vector<Eigen::Vector3d> injectedSets();
// Sets across the box (ΔVth ±45 mV, ΔT −35..+75 °C, two below 25 °C).
std::vector<Eigen::Vector3d> boxSets();
// Anchor, the four injected sets, the box sets and (chips > 0) the chip study.
StudyReport runRingStudy(RingStudy &study, bool reduced);
void writeRingReport(const std::string &path, const RingStudy &study,
                     const StudyReport &report);

} // namespace yaps::ro
