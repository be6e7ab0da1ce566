// SPDX-License-Identifier: Apache-2.0
#pragma once

// Prediction of every entry of a cell at a target (ΔVthn, ΔVthp, T). Inside
// the validated box from the base set: the design's runs fitted per entry
// (sens/BaseDesign.hh). Outside it from stored anchors: per entry the linear
// model, or where its curvature error exceeds the tolerance the diagonal
// quadratic or a fitted basis model (alpha-power for timing and power,
// subthreshold for leakage); new anchors are built on a fixed lattice when
// the target lies beyond maxDistance from every anchor, so anchors are shared
// between targets and never sit on an arbitrary target.

#include "sens/Anchor.hh"
#include "sens/AnchorSet.hh"
#include "sens/BaseDesign.hh"
#include "sens/TablePredictor.hh"
#include "util/Gates.hh"

#include <map>
#include <optional>
#include <string>
#include <vector>

namespace yaps {

struct SurrogateOptions {
  // Anchor steps ±50 mV, ±50 mV, ±25 C with the mixed runs (docs/sensitivity.md).
  AnchorSteps steps{50.0, 50.0, 25.0, true};
  // Distance units per axis for nearest-anchor selection and re-anchoring:
  // threshold shifts move entries far less per unit than temperature does
  // over the validated box (docs/sensitivity.md).
  ConditionScale scale{100.0, 100.0, 42.5};
  ReanchorPolicy policy{1.25, 1.25, 8};
  // The lattice anchors snap to: ΔVth multiples of latticeVthMv, T at
  // latticeTempOriginC + multiples of latticeTempC. The defaults give the
  // base set (0, 0, −15 / 40 / 95 C): with ±50 mV steps and the mixed runs
  // their grids span ±50 mV, and every T of −40..125 C lies within 27.5 C of
  // a grid (docs/sensitivity.md has the measurement behind the choice).
  double latticeVthMv = 100.0;
  double latticeTempC = 55.0;
  double latticeTempOriginC = -15.0;
  // A target inside the validated box is served by the base set, the
  // design's runs fitted per entry (sens/BaseDesign.hh); false: by anchors
  // on the lattice as a target outside it is.
  bool baseSet = true;
  BaseDesign design = defaultBaseDesign();
  bool allowBuild = true;      // false: only stored anchors (predict without ngspice)
  // Per entry kind: tolerance of the linear model and absolute floor
  // (the measured integration noise, in the entry's unit).
  double relTolerance = 0.01;
  // Measured at the surrogate's transient controls (`yaps validate
  // --noise-study`, docs/sensitivity.md): largest |default - tight|
  // difference of one run of all seven cells at the nominal point, the
  // default (largest step 2 ps, the per-edge rule, 18 bisections) against a
  // largest step of 1 ps with reltol 1e-4 (2026-12-16, after the per-edge step rule's
  // transient rule; the latch's tight run completes now that a run stopped
  // short is re-run). Leakage is a DC operating point: its floor is the
  // op's own spread between the two runs' tolerances. The figures are the
  // floors of the held-out gates (util/Gates.hh, heldout.*).
  double floorTimingNs = gate("heldout.timing").floor;
  double floorConstraintNs = gate("heldout.constraint").floor;
  double floorPowerPj = gate("heldout.power").floor;
  double floorLeakageNw = gate("heldout.leakage").floor;
  double floorCapacitancePf = gate("heldout.capacitance").floor;
  double maxBasisFitRms = 0.02;
  // "auto" (per entry, the rule of docs/sensitivity.md), or one model for
  // every entry ("linear", "quadratic", "basis") for studies.
  std::string modelChoice = "auto";
  // "joint": timing and power entries from one weighted polynomial over the
  // runs of every stored anchor (sens/JointQuadratic.hh); the rest as "auto".
  double jointWeightRadius = 0.0;
  bool jointCubicTemperature = true;
  // Leakage with the column's joint polynomial: "fallback" (the per-entry
  // rule, subthreshold basis first, with the polynomial in log(value) where
  // no basis fits instead of the anchor's quadratic), or for every leakage
  // entry "joint" (values) or "joint-log" (log of values).
  std::string jointLeakage = "fallback";
  // Planted fault: −1 flips the sign of kvt in every basis model after its fit.
  double kvtSign = 1.0;
};

// The transient controls of the surrogate's own runs (anchors, and the direct
// runs it is validated against): tstep 2e-12 and 18 bisections. A prediction
// interpolates its anchors' runs, so their noise passes into every entry;
// at the char default (5 ps, 12 bisections) that noise is 1.05 ps on the
// smallest transitions and 1.5 ps on a constraint, 7% of a 15 ps edge; with
// 15 bisections a constraint still moved by its whole 0.18 ps resolution
// between runs (docs/sensitivity.md). Leaves a tstep the user gave alone.
void useSurrogatePrecision(chr::FlowOptions& flow, bool keepTstep = false);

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
  Condition anchor;                // the anchor that served (nearest)
  std::vector<Condition> jointAnchors; // the column the joint polynomial used (or empty)
  std::string design;              // the base set's design that served (or empty)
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
  // Adds several at once: the missing ones are built in one worker pool.
  void addAnchors(const std::vector<Condition>& bases, PredictStats* stats = nullptr);
  const std::vector<Condition>& anchors() const { return bases_; }
  const SurrogateOptions& options() const { return options_; }
  // The base set's runs (after a prediction inside the box built or loaded
  // them), and what they cost when built.
  const std::vector<RunSet>& baseSet() const { return runSets_; }
  // Builds (or loads) the base set of every cell.
  void addBaseSet(PredictStats* stats = nullptr);

private:
  struct Fitted {
    CellAnchor anchor;
    Sensitivities sens;
    // Per entry kind: the indices of its entries and its predictor.
    std::vector<std::vector<Eigen::Index>> groups;
    std::vector<TablePredictor> predictors;
  };
  Fitted fit(CellAnchor a) const;
  std::vector<CellPrediction> predictFromBaseSet(const Condition& target);
  Condition snap(const Condition& c) const;
  // The anchors whose joint polynomial serves a target: those at the same
  // threshold base as the nearest one (a column in T, whose grids the
  // polynomial's terms are made for).
  std::vector<size_t> column(size_t nearest) const;
  std::string indexPath() const;
  void saveIndex() const;

  std::vector<std::string> cells_;
  chr::FlowOptions flow_;
  SurrogateOptions options_;
  std::vector<Condition> bases_;
  std::vector<std::vector<Fitted>> fitted_; // [anchor][cell]
  std::vector<RunSet> runSets_;             // [cell]
  std::vector<DesignFit> designFits_;       // [cell]
  // --model basis on the base set: per cell, per entry kind (timing, power,
  // leakage) a basis model fitted over the runs that measured it.
  std::vector<std::vector<std::optional<BasisModel>>> designBases_;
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
