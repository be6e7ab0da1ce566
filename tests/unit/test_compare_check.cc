// SPDX-License-Identifier: Apache-2.0
// `yaps compare`'s verdict at its own limits: per cell, the timing median
// (25% plain, 10% extracted) and the power median (35%). On three cells with
// the kit's structure (pins, arcs, indices) and tables of this test's own
// making, every timing or power table of one cell is off by just past the
// limit while the other two sit at half of it: the verdict fails on that cell
// alone; just inside, it passes.
#include "char/CharFlow.hh"
#include "char/Compare.hh"
#include "liberty/LibertyParser.hh"
#include "liberty/LibertyReader.hh"
#include "util/Gates.hh"

#include "PlantedCase.hh"
#include "TestEnv.hh"

#include <gtest/gtest.h>

using namespace yaps;

namespace {

// The same values for every table of a cell: 0.05 + 0.01 i + 0.02 j (ns or
// pJ), far above the energy floor so that the relative term governs.
void ownValues(liberty::Table &t) {
  for (Eigen::Index i = 0; i < t.values.rows(); ++i)
    for (Eigen::Index j = 0; j < t.values.cols(); ++j)
      t.values(i, j) = 0.05 + 0.01 * double(i) + 0.02 * double(j);
}

bool isDelayOrSlew(const std::string &kind) {
  return kind == "cell_rise" || kind == "cell_fall" || kind == "rise_transition" ||
         kind == "fall_transition";
}

} // namespace

TEST(CompareCheck, OneCellJustPastEachMedianFailsAlone) {
  YAPS_REQUIRE_KIT();
  const liberty::Group kit = liberty::parseLibertyFile(chr::shippedLibertyPath());
  const std::vector<const char *> cells{"lpflow_clkbufkapwr_2", "lpflow_inputiso1n_1",
                                        "lpflow_isobufsrc_4"};
  const char *plantedCell = "lpflow_inputiso1n_1";
  struct Case {
    const char *gate;
    bool extracted, power;
  };
  for (const Case &c : {Case{"shipped.timing_median", false, false},
                        Case{"extracted.timing_median", true, false},
                        Case{"shipped.power_median", false, true}}) {
    const Gate &g = gate(c.gate);
    for (const auto &p : test::plantsFor(g)) {
      chr::FlowResult r;
      r.header = liberty::readHeader(kit);
      for (const char *name : cells) {
        chr::CellResult cr;
        cr.shortName = name;
        cr.reference = liberty::readCell(kit, chr::fullCellName(name));
        for (auto &pin : cr.reference.pins) {
          for (auto &arc : pin.timings)
            for (auto &[kind, t] : arc.tables)
              ownValues(t);
          for (auto &ip : pin.internalPowers) {
            ownValues(ip.risePower);
            ownValues(ip.fallPower);
          }
        }
        cr.cell = cr.reference;
        const double f = std::string(name) == plantedCell ? p.value : 0.5 * g.limit;
        for (auto &pin : cr.cell.pins) {
          if (!c.power)
            for (auto &arc : pin.timings)
              for (auto &[kind, t] : arc.tables)
                if (isDelayOrSlew(kind))
                  t.values *= 1 + f;
          if (c.power)
            for (auto &ip : pin.internalPowers) {
              ip.risePower.values *= 1 + f;
              ip.fallPower.values *= 1 + f;
            }
        }
        r.cells.push_back(cr);
      }
      const chr::CompareSummary s = chr::compareWithShipped(r, c.extracted);
      ASSERT_EQ(s.cells.size(), cells.size());
      EXPECT_EQ(s.pass, p.passes) << c.gate << " " << p.label;
      for (const auto &v : s.cells) {
        const double median = c.power ? v.powerMedian : v.timingMedian;
        const bool planted = v.cell == plantedCell;
        EXPECT_EQ(v.pass, planted ? p.passes : true) << c.gate << " " << p.label << " " << v.cell;
        EXPECT_NEAR(median, planted ? p.value : 0.5 * g.limit, 1e-9) << c.gate << " " << v.cell;
      }
    }
  }
}
