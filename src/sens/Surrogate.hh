// SPDX-License-Identifier: Apache-2.0
#pragma once

// Prediction of every entry of a cell at a target (ΔVthn, ΔVthp, T) from
// stored anchors: per entry the linear model, or where its curvature error
// exceeds the tolerance the diagonal quadratic or a fitted basis model
// (alpha-power for timing and power, subthreshold for leakage). New anchors
// are built on a fixed lattice when the target lies beyond maxDistance from
// every anchor, so anchors are shared between targets and never sit on an
// arbitrary target.

#include "sens/Anchor.hh"
#include "sens/AnchorSet.hh"
#include "sens/TablePredictor.hh"

#include <map>
#include <string>
#include <vector>

namespace yaps {

struct SurrogateOptions {
  AnchorSteps steps;
  // Distance units per axis for nearest-anchor selection and re-anchoring:
  // threshold shifts move entries far less per unit than temperature does
  // over the validated box (docs/sensitivity.md).
  ConditionScale scale{100.0, 100.0, 42.5};
  ReanchorPolicy policy{1.25, 1.25, 8};
  // The lattice new anchors snap to: ΔVth multiples of latticeVthMv, T at
  // latticeTempOriginC + multiples of latticeTempC. The defaults put anchors
  // at ΔVth = 0 and T = 0 and 85 C, so every point of ±50 mV,
  // −40..125 C lies within 1.25 scaled units of one.
  double latticeVthMv = 100.0;
  double latticeTempC = 85.0;
  double latticeTempOriginC = 0.0;
  Condition firstAnchor;       // (0, 0, 25 C)
  bool allowBuild = true;      // false: only stored anchors (predict without ngspice)
  // Per entry kind: tolerance of the linear model and absolute floor
  // (the measured integration noise, in the entry's unit).
  double relTolerance = 0.01;
  // Measured (docs/sensitivity.md, `yaps validate --noise-study`): largest
  // |default − tight| difference over lpflow_clkbufkapwr_2 and
  // lpflow_isobufsrc_4 at the nominal point, tstep 5e-12 vs 1e-12 with
  // reltol 1e-4 (with --tstep 2e-12: 1.48e-4 ns, 1.62e-4 pJ, 5.4e-7 pF; capacitance
  // here 1.98e-6 pF).
  // Leakage is a DC operating point: no integration noise, only a guard
  // against division by zero.
  double floorTimingNs = 1.05e-3;
  double floorPowerPj = 9.7e-4;
  double floorLeakageNw = 1e-6;
  double floorCapacitancePf = 2.0e-6;
  double maxBasisFitRms = 0.02;
  // "auto" (per entry, the rule of docs/sensitivity.md), or one model for
  // every entry ("linear", "quadratic", "basis") for studies.
  std::string modelChoice = "auto";
  // "joint": timing and power entries from one weighted polynomial over the
  // runs of every stored anchor (sens/JointQuadratic.hh); the rest as "auto".
  double jointWeightRadius = 0.0;
  bool jointCubicTemperature = false;
  // Planted fault: −1 flips the sign of kvt in every basis model after its fit.
  double kvtSign = 1.0;
};

// Reads "kvt_sign = -1" style key = value lines (tests/cases/faults/kvt_flipped.cfg);
// an unknown key is a UserError (SNS-0050).
void readSurrogateFaults(const std::string& path, SurrogateOptions& options);

struct CellPrediction {
  std::string cell;
  liberty::Cell libertyCell;       // structure of the anchor, predicted values
  liberty::LibraryHeader header;
  std::vector<EntryInfo> info;
  Eigen::VectorXd values;
  std::vector<std::string> model;  // per entry: linear, quadratic, basis-alpha, basis-subthreshold
  std::vector<bool> flagged;       // no model met the tolerance estimate
  Condition anchor;                // the anchor that served
  double anchorDistance = 0;       // scaled
  double transientsSaved = 0;      // of a direct run at the target
};

struct PredictStats {
  size_t anchorsBuilt = 0, anchorsUsed = 0;
  bool capacityReached = false;
  AnchorBuildStats build;
};

class Surrogate {
public:
  Surrogate(std::vector<std::string> cells, chr::FlowOptions flow, SurrogateOptions options);

  // Loads the anchors listed in the store's index for these cells.
  void loadStoredAnchors();
  // Makes sure an anchor serves the target (building on the lattice while
  // allowed), then predicts every cell.
  std::vector<CellPrediction> predict(const Condition& target, PredictStats* stats = nullptr);
  // Adds (building if not stored) an anchor at `base`.
  void addAnchor(const Condition& base, PredictStats* stats = nullptr);
  const std::vector<Condition>& anchors() const { return bases_; }
  const SurrogateOptions& options() const { return options_; }

private:
  struct Fitted {
    CellAnchor anchor;
    Sensitivities sens;
    // Per entry kind: the indices of its entries and its predictor.
    std::vector<std::vector<Eigen::Index>> groups;
    std::vector<TablePredictor> predictors;
  };
  Fitted fit(CellAnchor a) const;
  Condition snap(const Condition& c) const;
  std::string indexPath() const;
  void saveIndex() const;

  std::vector<std::string> cells_;
  chr::FlowOptions flow_;
  SurrogateOptions options_;
  std::vector<Condition> bases_;
  std::vector<std::vector<Fitted>> fitted_; // [anchor][cell]
};

} // namespace yaps

namespace yaps {

struct PredictRunResult {
  std::vector<std::string> files;
  double transientsSaved = 0;
  double seconds = 0;
  PredictStats stats;
  std::map<std::string, size_t> modelUse; // "cell model" -> entries
};

// `yaps predict`: loads stored anchors, re-anchors if allowed and needed,
// predicts every cell at the target and writes one Liberty file per cell
// with the same name as `yaps char` would, marked predicted.
PredictRunResult predictToLiberty(const std::vector<std::string>& cells,
                                  const chr::FlowOptions& flow, const SurrogateOptions& so,
                                  const Condition& target, const std::string& outDir);

} // namespace yaps
