// SPDX-License-Identifier: Apache-2.0
// The base set's own code on synthetic runs whose values follow known
// polynomials: the per-kind design fit (plain and Arrhenius coordinates,
// values and logs, leakage-only runs), the run-set store, and the held-out
// verdict of `yaps validate` with single entries planted just past its
// bound, each side and each term (relative, floor), while the rest pass.
#include "sens/BaseDesign.hh"
#include "sens/Validate.hh"
#include "util/Message.hh"
#include "util/TempDir.hh"

#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <fstream>
#include <limits>

using namespace yaps;
namespace fs = std::filesystem;

namespace {

using M = std::array<int, 3>;

// Entries of four kinds: two timing, one power (crossing zero over the
// runs), one capacitance, two leakage.
std::vector<EntryInfo> infos() {
  std::vector<EntryInfo> v(6);
  v[0].kind = v[1].kind = EntryKind::Timing;
  v[2].kind = EntryKind::Power;
  v[3].kind = EntryKind::Capacitance;
  v[4].kind = v[5].kind = EntryKind::Leakage;
  for (size_t i = 0; i < v.size(); ++i) v[i].table = "t" + std::to_string(i);
  return v;
}

KindTerms terms(KindTerms::Coordinates c, std::vector<M> m, bool log) {
  KindTerms t;
  t.coordinates = c;
  t.monomials = std::move(m);
  t.logSpace = log;
  return t;
}

std::array<KindTerms, 4> allTerms() {
  const std::vector<M> quad{M{0, 0, 0}, M{1, 0, 0}, M{0, 1, 0}, M{0, 0, 1},
                            M{0, 0, 2}, M{1, 0, 1}, M{2, 0, 0}};
  std::array<KindTerms, 4> t;
  t[static_cast<size_t>(EntryKind::Timing)] = terms(KindTerms::Coordinates::Plain, quad, true);
  t[static_cast<size_t>(EntryKind::Power)] = terms(KindTerms::Coordinates::Plain, quad, true);
  t[static_cast<size_t>(EntryKind::Capacitance)] =
      terms(KindTerms::Coordinates::Plain, {M{0, 0, 0}, M{1, 0, 0}}, false);
  t[static_cast<size_t>(EntryKind::Leakage)] =
      terms(KindTerms::Coordinates::Arrhenius, {M{0, 0, 0}, M{1, 0, 0}, M{0, 1, 0}, M{0, 0, 1}},
            true);
  return t;
}

// Values at a condition: entries 0 and 1 exp(poly) (log-fitted delays),
// entry 2 a polynomial through zero, 3 linear, 4 and 5 a subthreshold-like
// exp(a + b·n/T + c/T).
Eigen::VectorXd truth(const Condition& c) {
  const Eigen::Vector3d x = designCoordinates(c, KindTerms::Coordinates::Plain);
  const Eigen::Vector3d a = designCoordinates(c, KindTerms::Coordinates::Arrhenius);
  Eigen::VectorXd v(6);
  v(0) = std::exp(-3.0 + 0.05 * x(0) - 0.04 * x(1) + 0.2 * x(2) + 0.03 * x(2) * x(2) +
                  0.01 * x(0) * x(2) + 0.002 * x(0) * x(0));
  v(1) = std::exp(-1.2 + 0.02 * x(0) + 0.01 * x(1) + 0.05 * x(2) - 0.02 * x(2) * x(2));
  v(2) = 0.001 * x(2) + 0.0005 * x(0); // crosses zero: fitted in values
  v(3) = 0.0017 + 1e-5 * x(0);
  v(4) = std::exp(-4.0 - 1.2 * a(0) + 2.5 * a(2));
  v(5) = std::exp(-5.0 - 0.9 * a(1) + 3.0 * a(2));
  return v;
}

RunSet synthetic(bool withLeakageOnly) {
  RunSet s;
  s.cell = "lpflow_synth_1";
  s.info = infos();
  for (double t : {-40.0, 0.0, 42.5, 85.0, 125.0}) s.runs.push_back({{0, 0, t}, false});
  for (double t : {-40.0, 125.0})
    for (double n : {-50.0, 50.0}) s.runs.push_back({{n, 0, t}, false});
  s.runs.push_back({{0, 50, 42.5}, false});
  if (withLeakageOnly)
    for (double t : {-20.0, 60.0, 100.0}) s.runs.push_back({{25, -25, t}, true});
  s.values.resize(static_cast<Eigen::Index>(s.runs.size()), 6);
  for (size_t r = 0; r < s.runs.size(); ++r) {
    Eigen::VectorXd v = truth(s.runs[r].at);
    if (s.runs[r].leakageOnly)
      for (int i = 0; i < 4; ++i) v(i) = std::numeric_limits<double>::quiet_NaN();
    s.values.row(static_cast<Eigen::Index>(r)) = v.transpose();
  }
  return s;
}

} // namespace

TEST(DesignFit, RecoversItsTermsAtATargetItNeverSaw) {
  const RunSet s = synthetic(true);
  DesignFit f(s, allTerms());
  const Condition target{17.3, -23.1, 61.7};
  const Eigen::VectorXd want = truth(target), got = f.predict(target);
  for (Eigen::Index i = 0; i < want.size(); ++i)
    EXPECT_NEAR(got(i), want(i), 1e-9 * std::max(1.0, std::abs(want(i)))) << "entry " << i;
  // Delays and leakage in logs; the entry crossing zero in values.
  EXPECT_EQ(f.model()[0], "design-log");
  EXPECT_EQ(f.model()[2], "design");
  EXPECT_EQ(f.model()[4], "design-log");
  // Leakage from every run, the rest from the whole runs alone.
  EXPECT_EQ(f.runsOf(EntryKind::Leakage), static_cast<Eigen::Index>(s.runs.size()));
  EXPECT_EQ(f.runsOf(EntryKind::Timing), static_cast<Eigen::Index>(s.runs.size()) - 3);
}

TEST(DesignFit, TermsTheRunsDoNotIdentifyAreAnInternalError) {
  RunSet s = synthetic(false);
  std::array<KindTerms, 4> t = allTerms();
  // ΔVthp² needs ΔVthp at three levels; the runs step it once.
  t[static_cast<size_t>(EntryKind::Timing)].monomials.push_back(M{0, 2, 0});
  try {
    DesignFit f(s, t);
    FAIL() << "expected SNS-0086";
  } catch (const InternalError& e) {
    EXPECT_NE(std::string(e.what()).find("SNS-0086"), std::string::npos) << e.what();
    EXPECT_NE(std::string(e.what()).find("timing"), std::string::npos) << e.what();
  }
}

TEST(DesignFit, ArrheniusCoordinatesFollowTheThresholdOverKT) {
  // At the centre (42.5 C) both systems agree on the thresholds; at
  // -40 C the Arrhenius threshold coordinate grows by Tc/T.
  const Eigen::Vector3d c = designCoordinates({50, -50, 42.5}, KindTerms::Coordinates::Arrhenius);
  EXPECT_NEAR(c(0), 1.0, 1e-12);
  EXPECT_NEAR(c(1), -1.0, 1e-12);
  EXPECT_NEAR(c(2), 0.0, 1e-12);
  const Eigen::Vector3d cold = designCoordinates({50, 0, -40}, KindTerms::Coordinates::Arrhenius);
  EXPECT_NEAR(cold(0), (42.5 + 273.15) / (-40 + 273.15), 1e-12);
  const Eigen::Vector3d plain = designCoordinates({25, 0, 125}, KindTerms::Coordinates::Plain);
  EXPECT_NEAR(plain(0), 0.5, 1e-12);
  EXPECT_NEAR(plain(2), 1.0, 1e-12);
}

TEST(RunSetStore, RoundTripKeepsRunsAndUnmeasuredEntries) {
  // A stored set needs a Liberty cell for its structure: the smallest one.
  RunSet s = synthetic(true);
  liberty::Cell cell;
  cell.name = "sky130_fd_sc_hd__lpflow_synth_1";
  cell.area = 5;
  cell.pgPins = {{"VGND", "primary_ground", "VGND", "", ""},
                 {"VPWR", "primary_power", "VPWR", "", ""}};
  liberty::Pin a;
  a.name = "A";
  a.direction = "input";
  a.capacitance = 0.0017;
  cell.pins = {a};
  cell.leakagePowers = {{"!A", 0.01}, {"A", 0.02}};
  cell.cellLeakagePower = 0.015;
  s.baseCell = cell;
  s.header.name = "synth";
  s.header.nomVoltage = 1.8;
  // The cell's own entries: capacitance, two states and the cell's mean.
  s.info = flattenCell(cell, s.cell).info;
  s.values = s.values.leftCols(static_cast<Eigen::Index>(s.info.size())).eval();
  s.transientsPerRun = 51;
  s.transients = 51 * 8 + 3 * 2;
  const std::string dir = makeTempDir("yaps-runset");
  RunSetStore store(dir);
  store.save("x", s, chr::VthDefinition::ConstantCurrent);
  ASSERT_TRUE(store.exists("x"));
  auto back = store.load("x");
  ASSERT_TRUE(back.has_value());
  EXPECT_EQ(back->runs.size(), s.runs.size());
  EXPECT_EQ(back->runs.back().leakageOnly, true);
  EXPECT_DOUBLE_EQ(back->runs.back().at.tempC, 100.0);
  EXPECT_DOUBLE_EQ(back->transients, s.transients);
  for (Eigen::Index r = 0; r < s.values.rows(); ++r)
    for (Eigen::Index i = 0; i < s.values.cols(); ++i) {
      if (std::isnan(s.values(r, i))) EXPECT_TRUE(std::isnan(back->values(r, i)));
      else EXPECT_DOUBLE_EQ(back->values(r, i), s.values(r, i));
    }
  // A truncated file is read as absent (rebuilt), with a warning.
  {
    std::ofstream out(dir + "/x.runs", std::ios::trunc);
    out << "yaps-runset-v2 lpflow_synth_1 51 414 11 4\n0 0 -40 whole 1 2\n";
  }
  EXPECT_FALSE(store.load("x").has_value());
  fs::remove_all(dir);
}

namespace {

// Scored entries of every kind: `count` entries a kind at relative error
// `rel` (predicted above the direct value), magnitudes well above the floors.
ValidateResult scored(double rel, const SurrogateOptions& so) {
  ValidateResult r;
  const double bound = gate("heldout.timing").limit;
  int k = 0;
  for (EntryKind kind : {EntryKind::Timing, EntryKind::Power, EntryKind::Capacitance,
                         EntryKind::Leakage}) {
    for (int i = 0; i < 20; ++i) {
      EntryInfo info;
      info.kind = kind;
      info.cell = i % 2 ? "lpflow_clkbufkapwr_2" : "lpflow_inputisolatch_1";
      info.table = kind == EntryKind::Power ? "rise_power" : "cell_rise";
      info.row = i;
      const double direct = 0.1 + 0.01 * (k++);
      EntryError e = scoreEntry(info, direct * (1 + rel), direct, so, bound);
      e.model = "design";
      r.errors.push_back(e);
    }
  }
  return r;
}

double floorOf(EntryKind k, const SurrogateOptions& so) {
  switch (k) {
  case EntryKind::Timing: return so.floorTimingNs;
  case EntryKind::Power: return so.floorPowerPj;
  case EntryKind::Capacitance: return so.floorCapacitancePf;
  case EntryKind::Leakage: return so.floorLeakageNw;
  }
  return 0;
}

} // namespace

// The verdict `yaps validate` gives, with one entry planted just past 5% on
// either side, or just past its kind's floor near zero, while every other
// entry sits just inside: each case must fail, the all-inside one pass.
TEST(HeldOutVerdict, OneEntryJustPastTheBoundFailsEachSideAndTerm) {
  const SurrogateOptions so;
  const double bound = gate("heldout.timing").limit;
  ValidateResult inside = scored(0.999 * bound, so);
  judgeHeldOut(inside, bound);
  EXPECT_TRUE(inside.pass) << inside.verdict;

  for (EntryKind kind : {EntryKind::Timing, EntryKind::Power, EntryKind::Capacitance,
                         EntryKind::Leakage}) {
    for (double sign : {+1.0, -1.0}) {
      // Relative term: 5.01% off a value far above the floor.
      ValidateResult r = scored(0.999 * bound, so);
      for (EntryError& e : r.errors)
        if (e.info.kind == kind && e.info.row == 7) {
          e = scoreEntry(e.info, e.direct * (1 + sign * 1.002 * bound), e.direct, so, bound);
          e.model = "design";
        }
      judgeHeldOut(r, bound);
      EXPECT_FALSE(r.pass) << entryKindName(kind) << " sign " << sign << ": " << r.verdict;
      EXPECT_NE(r.verdict.find("1 of"), std::string::npos) << r.verdict;

      // Floor term: a direct value near zero, off by just past the floor
      // (fails) and just inside it (passes).
      for (double f : {1.002, 0.998}) {
        ValidateResult q = scored(0.999 * bound, so);
        for (EntryError& e : q.errors)
          if (e.info.kind == kind && e.info.row == 3) {
            const double direct = 0.1 * floorOf(kind, so);
            e = scoreEntry(e.info, direct + sign * f * floorOf(kind, so), direct, so, bound);
            e.model = "design";
          }
        judgeHeldOut(q, bound);
        EXPECT_EQ(q.pass, f < 1) << entryKindName(kind) << " floor x" << f << ": " << q.verdict;
      }
    }
  }
  // A setup/hold constraint entry: judged with its own floor (gate
  // heldout.constraint), on each side, relative and floor terms.
  const Gate &cg = gate("heldout.constraint");
  for (double sign : {+1.0, -1.0})
    for (double f : {1.002, 0.998}) {
      ValidateResult r = scored(0.999 * bound, so), q = scored(0.999 * bound, so);
      for (ValidateResult *v : {&r, &q})
        for (EntryError& e : v->errors)
          if (e.info.kind == EntryKind::Timing && e.info.row == 7) {
            e.info.table = "rise_constraint";
            const bool floor = v == &q;
            const double direct = floor ? 0.1 * so.floorConstraintNs : e.direct;
            const double off = floor ? f * so.floorConstraintNs : f * cg.limit * direct;
            e = scoreEntry(e.info, direct + sign * off, direct, so, bound);
            e.model = "design";
          }
      judgeHeldOut(r, bound);
      judgeHeldOut(q, bound);
      EXPECT_EQ(r.pass, f < 1) << "constraint relative sign " << sign << " x" << f << ": " << r.verdict;
      EXPECT_EQ(q.pass, f < 1) << "constraint floor sign " << sign << " x" << f << ": " << q.verdict;
    }
  // A prediction that is not a number fails.
  ValidateResult nan = scored(0.0, so);
  nan.errors[5] = scoreEntry(nan.errors[5].info, std::nan(""), 0.1, so, bound);
  judgeHeldOut(nan, bound);
  EXPECT_FALSE(nan.pass);
}
