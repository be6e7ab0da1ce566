// SPDX-License-Identifier: Apache-2.0
// The surrogate's own code: flattening a Liberty cell to entries and back,
// the anchor store, per-entry model choice, re-anchoring to the nearest
// anchor, held-out point drawing and the kvt planted fault, all on a
// synthetic cell whose values follow known laws.
#include "sens/Surrogate.hh"
#include "sens/Validate.hh"
#include "util/Message.hh"

#include "util/TempDir.hh"

#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <fstream>

using namespace yaps;
namespace fs = std::filesystem;

namespace {

const std::string kCell = "lpflow_synth_1";

BasisParams truthParams() {
  BasisParams p;
  p.n = PolarityParams{1.3, 1.5, 0.9};
  p.p = PolarityParams{1.5, 1.2, 1.2};
  return p;
}

// Truth laws: a delay (alpha-power), an energy (drive-like) and a leakage
// (subthreshold), each a + bn(gn − 1) + bp(gp − 1) with fixed scales.
double law(BasisKind k, const Condition& c, double a, double bn, double bp) {
  BasisModel m(k, BasisConstants(), truthParams());
  Eigen::Vector2d g = m.basis(c);
  return a + bn * (g(0) - 1) + bp * (g(1) - 1);
}

liberty::LibraryHeader header() {
  liberty::LibraryHeader h;
  h.name = "synth";
  h.nomVoltage = 1.8;
  h.nomTemperature = 25;
  h.templates = {{"lu_table_template", "del_2_2",
                  {"input_net_transition", "total_output_net_capacitance"},
                  {{0.01, 1.5}, {0.001, 0.1}}},
                 {"power_lut_template", "pwr_2_2",
                  {"input_transition_time", "total_output_net_capacitance"},
                  {{0.01, 1.5}, {0.001, 0.1}}}};
  return h;
}

liberty::Cell cellAt(const Condition& c) {
  liberty::Cell cell;
  cell.name = chr::fullCellName(kCell);
  cell.area = 5;
  cell.pgPins = {{"VGND", "primary_ground", "VGND", "", ""},
                 {"VPWR", "primary_power", "VPWR", "", ""}};
  liberty::Pin a;
  a.name = "A";
  a.direction = "input";
  a.capacitance = 0.0017;
  a.relatedPowerPin = "VPWR";
  a.relatedGroundPin = "VGND";
  liberty::Pin x;
  x.name = "X";
  x.direction = "output";
  x.function = "A";
  x.relatedPowerPin = "VPWR";
  x.relatedGroundPin = "VGND";
  liberty::TimingArc t;
  t.relatedPin = "A";
  t.timingSense = "positive_unate";
  t.timingType = "combinational";
  liberty::Table d;
  d.templateName = "del_2_2";
  d.index1 = {0.01, 1.5};
  d.index2 = {0.001, 0.1};
  d.values.resize(2, 2);
  d.values << law(BasisKind::AlphaDelay, c, 0.05, 0.03, 0.01),
      law(BasisKind::AlphaDelay, c, 0.5, 0.2, 0.25),
      law(BasisKind::AlphaDelay, c, 0.2, 0.05, 0.1),
      law(BasisKind::AlphaDelay, c, 0.9, 0.3, 0.5);
  t.tables["cell_rise"] = d;
  x.timings.push_back(t);
  liberty::InternalPower p;
  p.relatedPin = "A";
  p.relatedPgPin = "VPWR";
  p.risePower = d;
  p.risePower.templateName = "pwr_2_2";
  p.risePower.values << law(BasisKind::AlphaCurrent, c, 0.01, 0.002, 0.001),
      law(BasisKind::AlphaCurrent, c, 0.02, 0.003, 0.004),
      law(BasisKind::AlphaCurrent, c, 0.03, 0.002, 0.006),
      law(BasisKind::AlphaCurrent, c, 0.05, 0.01, 0.01);
  p.fallPower = p.risePower;
  p.fallPower.values *= 0.8;
  x.internalPowers.push_back(p);
  cell.pins = {a, x};
  cell.leakagePowers = {{"!A", law(BasisKind::Subthreshold, c, 3.0, 2.0, 1.0)},
                        {"A", law(BasisKind::Subthreshold, c, 2.0, 0.5, 1.5)}};
  cell.cellLeakagePower = 2.5;
  return cell;
}

// Stores an exact anchor at `base` in `dir`.
void storeAnchor(const chr::FlowOptions& flow, const Condition& base, const AnchorSteps& steps) {
  CellAnchor a;
  a.cell = kCell;
  a.header = header();
  a.samples.base = base;
  a.samples.stepVthnMv = steps.vthnMv;
  a.samples.stepVthpMv = steps.vthpMv;
  a.samples.stepTempC = steps.tempC;
  a.baseCell = cellAt(base);
  a.transientsPerRun = 51;
  if (steps.mixed) a.samples.mixed.assign(4, Eigen::VectorXd());
  const std::vector<Condition> cs = a.samples.allConditions();
  std::vector<Eigen::VectorXd*> v = {&a.samples.atBase,    &a.samples.vthnPlus,
                                     &a.samples.vthnMinus, &a.samples.vthpPlus,
                                     &a.samples.vthpMinus, &a.samples.tempPlus,
                                     &a.samples.tempMinus};
  for (Eigen::VectorXd& m : a.samples.mixed) v.push_back(&m);
  for (size_t j = 0; j < cs.size(); ++j) *v[j] = flattenCell(cellAt(cs[j]), kCell).values;
  AnchorStore(anchorDir(flow)).save(anchorStem(kCell, base, steps, flow), a,
                                    flow.charOptions.delvto.definition());
}

struct SurrogateFixture : ::testing::Test {
  void SetUp() override {
    dir = makeTempDir("yaps-sur");
    flow.runner.cacheDir = dir.string();
    so.allowBuild = false;
    // Anchors serve every target here, as they do outside the box; the
    // base set's design has a test of its own below.
    so.baseSet = false;
  }
  void TearDown() override { fs::remove_all(dir); }
  fs::path dir;
  chr::FlowOptions flow;
  SurrogateOptions so;
};

double worstRel(const CellPrediction& p, const Condition& c, EntryKind kind) {
  EntryVector truth = flattenCell(cellAt(c), kCell);
  double w = 0;
  for (Eigen::Index i = 0; i < truth.size(); ++i)
    if (truth.info[static_cast<size_t>(i)].kind == kind)
      w = std::max(w, std::abs(p.values(i) - truth.values(i)) / std::abs(truth.values(i)));
  return w;
}

} // namespace

TEST(SurrogateEntries, FlattenNamesAndRoundTrip) {
  liberty::Cell c = cellAt(Condition{});
  EntryVector e = flattenCell(c, kCell);
  // 1 capacitance + 4 delay + 8 power + 2 leakage + cell leakage.
  ASSERT_EQ(e.size(), 16);
  EXPECT_EQ(e.info[0].name(), "lpflow_synth_1/A////capacitance");
  EXPECT_EQ(e.info[1].name(), "lpflow_synth_1/X/A///combinational.cell_rise[0,0]");
  EXPECT_EQ(e.info[5].name(), "lpflow_synth_1/X/A/VPWR//rise_power[0,0]");
  EXPECT_EQ(e.info[2].index1, 0.01);
  EXPECT_EQ(e.info[2].index2, 0.1);
  EXPECT_EQ(e.info[13].kind, EntryKind::Leakage);
  EXPECT_EQ(e.info[13].when, "!A");
  Eigen::VectorXd v = e.values * 2.0;
  applyEntries(c, kCell, v);
  EXPECT_DOUBLE_EQ(c.pins[1].timings[0].tables["cell_rise"].values(1, 0), v(3));
  EXPECT_DOUBLE_EQ(c.pins[1].internalPowers[0].fallPower.values(1, 1), v(12));
  EXPECT_DOUBLE_EQ(*c.cellLeakagePower, v(15));
  EXPECT_THROW(applyEntries(c, kCell, Eigen::VectorXd::Zero(3)), InternalError);
}

TEST_F(SurrogateFixture, StoreRoundTripKeepsVectors) {
  storeAnchor(flow, Condition{}, so.steps);
  auto a = AnchorStore(anchorDir(flow)).load(anchorStem(kCell, Condition{}, so.steps, flow));
  ASSERT_TRUE(a.has_value());
  EXPECT_EQ(a->samples.entryCount(), 16);
  EXPECT_NEAR(a->samples.tempPlus(13), flattenCell(cellAt({0, 0, 25 + so.steps.tempC}), kCell).values(13), 1e-12);
  EXPECT_EQ(a->info[1].table, "combinational.cell_rise");
  // Another step set is another anchor.
  AnchorSteps other = so.steps;
  other.tempC = 5;
  EXPECT_FALSE(AnchorStore(anchorDir(flow)).load(anchorStem(kCell, Condition{}, other, flow)));
}

TEST_F(SurrogateFixture, PredictsNearAnchorLinearlyAndLeakageBySubthreshold) {
  storeAnchor(flow, Condition{}, so.steps);
  so.policy.maxDistance = 20; // one anchor serves the whole test
  Surrogate s({kCell}, flow, so);
  s.addAnchor(Condition{});
  const Condition near{3, -2, 27};
  auto p = s.predict(near);
  ASSERT_EQ(p.size(), 1u);
  EXPECT_EQ(p[0].model[1], "linear");
  EXPECT_LT(worstRel(p[0], near, EntryKind::Timing), 1e-3);
  // Far in T: leakage grows several-fold; the subthreshold basis serves it.
  const Condition hot{10, -10, 60};
  p = s.predict(hot);
  EXPECT_EQ(p[0].model[13], "basis-subthreshold");
  EXPECT_LT(worstRel(p[0], hot, EntryKind::Leakage), 0.02);
  EXPECT_LT(worstRel(p[0], hot, EntryKind::Timing), 0.01);
  EXPECT_LT(worstRel(p[0], hot, EntryKind::Power), 0.01);
  EXPECT_DOUBLE_EQ(p[0].transientsSaved, 51);
}

TEST_F(SurrogateFixture, FlippedKvtPushesBasisEntriesOut) {
  storeAnchor(flow, Condition{}, so.steps);
  readSurrogateFaults(std::string(YAPS_SOURCE_DIR) + "/tests/cases/faults/kvt_flipped.cfg", so);
  EXPECT_EQ(so.kvtSign, -1.0);
  so.policy.maxDistance = 20;
  Surrogate s({kCell}, flow, so);
  s.addAnchor(Condition{});
  const Condition hot{10, -10, 60};
  auto p = s.predict(hot);
  EXPECT_EQ(p[0].model[13], "basis-subthreshold");
  EXPECT_GT(worstRel(p[0], hot, EntryKind::Leakage), 0.05);
}

TEST_F(SurrogateFixture, NearestAnchorServesAndNoBuildWithoutPermission) {
  storeAnchor(flow, Condition{}, so.steps);
  storeAnchor(flow, Condition{0, 0, 85}, so.steps);
  Surrogate s({kCell}, flow, so);
  s.addAnchor(Condition{});
  s.addAnchor(Condition{0, 0, 85});
  auto p = s.predict(Condition{5, 5, 70});
  EXPECT_EQ(p[0].anchor.tempC, 85);
  p = s.predict(Condition{-5, 5, 40});
  EXPECT_EQ(p[0].anchor.tempC, 25);
  // Beyond maxDistance a lattice anchor is needed; none is stored and
  // building is off: a user error, not a crash.
  EXPECT_THROW(s.predict(Condition{50, 50, -40}), UserError);
  // The lattice point nearest the target is (0, 0, −15 C) (100 mV, 55 C
  // apart from −15 C); once stored, it serves.
  storeAnchor(flow, Condition{0, 0, -15}, so.steps);
  p = s.predict(Condition{50, 50, -40});
  EXPECT_EQ(p[0].anchor.tempC, -15);
  EXPECT_EQ(p[0].anchor.dVthnMv, 0);
}

TEST_F(SurrogateFixture, CapacityReachedPredictsFromNearest) {
  storeAnchor(flow, Condition{}, so.steps);
  so.policy.maxAnchors = 1;
  Surrogate s({kCell}, flow, so);
  s.addAnchor(Condition{});
  PredictStats st;
  auto p = s.predict(Condition{40, 40, 120}, &st);
  EXPECT_TRUE(st.capacityReached);
  EXPECT_EQ(p[0].anchor.tempC, 25);
}

TEST(SurrogateFaults, UnknownKeyIsUserError) {
  fs::path f = fs::path(makeTempDir("yaps-sur-bad")) / "bad.cfg";
  {
    std::ofstream(f) << "kvt_sgn = -1\n";
  }
  SurrogateOptions so;
  EXPECT_THROW(readSurrogateFaults(f.string(), so), UserError);
  fs::remove_all(f.parent_path());
}

TEST(SurrogateValidate, HeldOutPointsInRangeAndOffAnchors) {
  std::vector<Condition> avoid{{0, 0, 25}};
  auto pts = drawHeldOutPoints(50, 7, avoid);
  ASSERT_EQ(pts.size(), 50u);
  for (const auto& c : pts) {
    EXPECT_LE(std::abs(c.dVthnMv), 50);
    EXPECT_LE(std::abs(c.dVthpMv), 50);
    EXPECT_GE(c.tempC, -40);
    EXPECT_LE(c.tempC, 125);
    EXPECT_GT(c.scaledDistance(avoid[0]), 1e-6);
  }
  EXPECT_EQ(drawHeldOutPoints(3, 7, avoid)[2].tempC, pts[2].tempC); // seeded
}

TEST_F(SurrogateFixture, BaseSetServesTheBoxByItsDesignFit) {
  // The default design's runs of the synthetic cell, stored where the
  // surrogate looks for them (its runs' controls are part of the name).
  const BaseDesign& d = so.design;
  chr::FlowOptions runs = flow;
  useDesignControls(runs);
  RunSet set;
  set.cell = kCell;
  set.runs = d.runs;
  set.header = header();
  set.baseCell = cellAt(Condition{});
  set.info = flattenCell(set.baseCell, kCell).info;
  set.transientsPerRun = 51;
  set.values.resize(static_cast<Eigen::Index>(d.runs.size()),
                    static_cast<Eigen::Index>(set.info.size()));
  for (size_t r = 0; r < d.runs.size(); ++r) {
    Eigen::VectorXd v = flattenCell(cellAt(d.runs[r].at), kCell).values;
    if (d.runs[r].leakageOnly)
      for (size_t i = 0; i < set.info.size(); ++i)
        if (set.info[i].kind != EntryKind::Leakage) v(static_cast<Eigen::Index>(i)) = NAN;
    set.values.row(static_cast<Eigen::Index>(r)) = v.transpose();
  }
  so.baseSet = true;
  // Not stored yet, and building is off: a user error naming the cell.
  {
    Surrogate none({kCell}, flow, so);
    EXPECT_THROW(none.predict(Condition{10, 10, 50}), UserError);
  }
  RunSetStore(anchorDir(runs)).save(runSetStem(kCell, d.name, d.runs, runs), set,
                                    runs.charOptions.delvto.definition());
  so.allowBuild = true; // stored: loaded, not run
  Surrogate s({kCell}, flow, so);
  const Condition target{43.9, -27.8, 118.0};
  PredictStats st;
  auto p = s.predict(target, &st);
  EXPECT_EQ(st.build.characterisations, 0u);
  EXPECT_EQ(p[0].design, d.name);
  EXPECT_TRUE(s.anchors().empty());
  EXPECT_EQ(s.baseSet().size(), 1u);
  EXPECT_EQ(p[0].model[1].rfind("design", 0), 0u);
  EXPECT_EQ(p[0].model[13].rfind("design", 0), 0u);
  EXPECT_LT(worstRel(p[0], target, EntryKind::Timing), 0.005);
  EXPECT_LT(worstRel(p[0], target, EntryKind::Power), 0.005);
  EXPECT_LT(worstRel(p[0], target, EntryKind::Leakage), 0.05);
  // --model linear serves single anchors only: said, not ignored.
  so.modelChoice = "linear";
  Surrogate lin({kCell}, flow, so);
  EXPECT_THROW(lin.predict(target), UserError);
  // The planted kvt fault acts on the basis models over the same runs.
  so.modelChoice = "basis";
  Surrogate sound({kCell}, flow, so);
  readSurrogateFaults(std::string(YAPS_SOURCE_DIR) + "/tests/cases/faults/kvt_flipped.cfg", so);
  Surrogate bad({kCell}, flow, so);
  const Condition hot{10, -10, 100};
  auto good = sound.predict(hot);
  auto flipped = bad.predict(hot);
  EXPECT_EQ(flipped[0].model[13], "basis-subthreshold");
  EXPECT_GT(worstRel(flipped[0], hot, EntryKind::Leakage),
            10 * worstRel(good[0], hot, EntryKind::Leakage));
  // Outside the box no base set is asked for: a far target wants a lattice
  // anchor of its own, and with --max-anchors 0 none may be built.
  so.modelChoice = "auto";
  so.kvtSign = 1;
  so.policy.maxAnchors = 0;
  Surrogate far({kCell}, flow, so);
  EXPECT_THROW(far.predict(Condition{150, 0, 40}), UserError);
}
