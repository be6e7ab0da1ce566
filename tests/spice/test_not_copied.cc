// SPDX-License-Identifier: Apache-2.0
// Per-cell values are measured, not copied: Yaps reads
// only the structure of the reference Liberty (pins, functions, which arcs,
// grids, `when` states). A reference whose values are all wrong (area,
// timing_sense, capacitances, limits, every table and leakage) must give
// exactly the values that the shipped reference gives, and the area must be
// the layout's (the kit's LEF).
#include "char/CellLayout.hh"
#include "char/CharFlow.hh"
#include "liberty/LibertyParser.hh"
#include "liberty/LibertyReader.hh"
#include "liberty/LibertyWriter.hh"
#include "sens/EntryVector.hh"

#include "TestEnv.hh"

#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>
#include <fstream>

using namespace yaps;
namespace fs = std::filesystem;

namespace {

const char *kCell = "lpflow_clkbufkapwr_2";

chr::FlowOptions flow(const std::string &reference) {
  chr::FlowOptions fo;
  fo.referenceLiberty = reference;
  fo.runner.jobs = 2;
  fo.runner.progress = false;
  fo.runner.cacheDir = test::cacheDir();
  return fo;
}

// Every value of the reference cell made wrong; its structure kept.
liberty::Cell tamper(liberty::Cell c) {
  c.area *= 3;
  for (auto &p : c.pins) {
    for (auto *v : {&p.capacitance, &p.riseCapacitance, &p.fallCapacitance})
      if (*v)
        **v *= 7;
    p.maxCapacitance = 9.99;
    p.maxTransition = 7.7;
    for (auto &t : p.timings) {
      if (t.timingSense == "positive_unate")
        t.timingSense = "negative_unate";
      for (auto &[k, tb] : t.tables)
        tb.values *= 2;
    }
    for (auto &ip : p.internalPowers) {
      ip.risePower.values *= 2;
      ip.fallPower.values *= -1;
    }
  }
  for (auto &l : c.leakagePowers)
    l.value *= 10;
  if (c.cellLeakagePower)
    *c.cellLeakagePower *= 10;
  return c;
}

TEST(NotCopied, TamperedReferenceMovesNoValue) {
  YAPS_REQUIRE_KIT();
  liberty::Group lib = liberty::parseLibertyFile(chr::shippedLibertyPath());
  liberty::LibraryHeader header = liberty::readHeader(lib);
  liberty::Cell ref = liberty::readCell(lib, chr::fullCellName(kCell));
  liberty::Cell bad = tamper(ref);
  ScopedTempDir scratch("yaps-not-copied");
  const std::string path = scratch.path() + "/tampered.lib";
  {
    std::ofstream out(path);
    liberty::WriteOptions wo;
    wo.libraryName = "tampered";
    liberty::writeLiberty(out, header, {bad}, wo);
  }
  chr::FlowResult shipped = chr::characterise({kCell}, flow(""));
  chr::FlowResult tampered = chr::characterise({kCell}, flow(path));
  const liberty::Cell &s = shipped.cells.at(0).cell, &t = tampered.cells.at(0).cell;

  EntryVector es = flattenCell(s, kCell), et = flattenCell(t, kCell);
  ASSERT_EQ(es.size(), et.size());
  for (Eigen::Index i = 0; i < es.values.size(); ++i)
    EXPECT_EQ(es.values(i), et.values(i)) << es.info[static_cast<size_t>(i)].name();

  EXPECT_EQ(s.area, t.area);
  EXPECT_DOUBLE_EQ(s.area, chr::lefCellArea(chr::kitLefPath(), chr::fullCellName(kCell)));
  EXPECT_NE(t.area, bad.area);
  const liberty::Pin *xs = s.findPin("X"), *xt = t.findPin("X");
  ASSERT_TRUE(xs && xt && xs->maxCapacitance && xt->maxCapacitance);
  EXPECT_EQ(*xs->maxCapacitance, *xt->maxCapacitance);
  EXPECT_NE(*xt->maxCapacitance, 9.99);
  EXPECT_EQ(*xs->maxTransition, *xt->maxTransition);
  EXPECT_NE(*xt->maxTransition, 7.7);
  ASSERT_EQ(xt->timings.size(), 1u);
  EXPECT_EQ(xt->timings[0].timingSense, "positive_unate"); // a buffer, measured
  EXPECT_EQ(xt->timings[0].timingType, "combinational");
}

} // namespace
