// SPDX-License-Identifier: Apache-2.0
#pragma once

#include "ringosc/InverseSolver.hh"
#include "ringosc/RingOscillator.hh"
#include "util/Gates.hh"

#include <Eigen/Dense>
#include <string>
#include <vector>

namespace yaps::ro {

struct StudyOptions {
  spice::RunnerConfig runner;
  // What a requested shift means (chr::DelvtoMap): cc or model.
  chr::VthDefinition vthDefinition = chr::VthDefinition::ConstantCurrent;
  // Central-difference half steps around an anchor (mV, mV, °C).
  Eigen::Vector3d diffStep{5.0, 5.0, 5.0};
  // Column units of the reported sensitivity matrix (10 mV, 10 mV, 10 °C).
  Eigen::Vector3d unit{10.0, 10.0, 10.0};
  InverseOptions solver;
  // Chip model.
  int chips = 30;
  unsigned seed = 1;
  double pelgromMvUm = 5.0;   // σ(ΔVth) = A / sqrt(W·L), both device types
  double globalSigmaMv = 15.0; // chip-to-chip ΔVthn, ΔVthp
  double globalSigmaC = 15.0;  // ΔT
  double counterGateS = 10e-3; // frequency counter gate time
  std::vector<int> topM{1, 3, 5, 10};
  // Configurations to use (by name); empty: all of standardConfigs().
  std::vector<std::string> configNames;
  // Supply points per configuration (the first ones); 0: all.
  int maxPoints = 0;
  // When > 0, replace every point's settling cycles, measured cycles and
  // steps per period (the reduced CI study trades noise for run time).
  int skipCycles = 0, cycles = 0, stepsPerPeriod = 0;
  // Rows whose measured noise exceeds this are left out of the ranking (the
  // gate ring.noise).
  double noiseLimit = gate("ring.noise").limit;
};

// A measure's own noise at the nominal anchor: relative change of the
// measure when the window doubles (2x cycles) and when the step halves.
struct RowNoise {
  double cycles2x = 0, step2x = 0;
  double worst() const { return std::max(std::abs(cycles2x), std::abs(step2x)); }
};

// One row of the measure vector: (configuration, supply point, measure).
struct MeasureRow {
  int config = 0, point = 0, measure = 0;
  std::string name;
};

struct InjectedResult {
  Eigen::Vector3d injected, recovered, error;
  InverseResult solve;
  double seconds = 0;
};

struct ChipResult {
  Eigen::Vector3d truth;
  std::vector<Eigen::Vector3d> errorByM; // per StudyOptions::topM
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
  Eigen::VectorXd measures(const Eigen::Vector3d &x,
                           const std::vector<int> &needed = {},
                           const DeviceOffsets &mismatch = {},
                           int cyclesFactor = 1, int stepFactor = 1) const;
  // d measure / dx by central differences at x (raw units per mV, per °C).
  Eigen::MatrixXd jacobian(const Eigen::Vector3d &x,
                           const std::vector<int> &needed = {}) const;

  // The nominal anchor: measures, Jacobian, scaled relative sensitivities
  // (per unit) and the triples ranked by cond(A). The rows' noise is
  // measured first when it has not been: every path ranks by one rule.
  void anchor();
  const Eigen::VectorXd &nominal() const { return nominal_; }
  const Eigen::MatrixXd &scaledSensitivity() const { return scaled_; }
  const std::vector<RankedTriple> &ranked() const { return ranked_; }

  // Measures the noise of every row (2x cycles, step / 2) at the nominal
  // anchor (its decks cached like any); rows at or above
  // options.noiseLimit are left out of the ranking of anchor().
  void measureNoise();
  const std::vector<RowNoise> &noise() const { return noise_; }
  // A row enters the ranking only with its noise measured and below the
  // limit: a measure whose noise is unknown is not trusted.
  bool rowUsable(int row) const;

  // Injected set: "measured" values from a direct run, Newton from the
  // nominal anchor with the best triple, re-linearised by new runs as
  // options.solver.relinearise says.
  InjectedResult recover(const Eigen::Vector3d &injected) const;

  // Model chips: estimates with the nominal-anchor linearisation of the top
  // m triples (the second paper's one-shot estimate) averaged over m.
  std::vector<ChipResult> chipStudy() const;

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
  double periodRatio(int config, int point, const Eigen::Vector3d &x) const;
};

// Writes the study report (markdown) and the averaging plot (PNG, gnuplot).
struct StudyReport {
  std::vector<InjectedResult> injected;
  std::vector<ChipResult> chips;
  double seconds = 0;
  bool reduced = false;
};
// The injected sets of the issue (mV, mV, °C from 25 °C).
std::vector<Eigen::Vector3d> injectedSets();
// Anchor, the four injected sets and (chips > 0) the chip study.
StudyReport runRingStudy(RingStudy &study, bool reduced);
void writeRingReport(const std::string &path, const RingStudy &study,
                     const StudyReport &report);

} // namespace yaps::ro
