// SPDX-License-Identifier: Apache-2.0
// The sign of a threshold shift through the whole characterisation flow:
// lpflow_clkbufkapwr_2 characterised with ngspice at (0,0,25), (+30,0,25) and
// (0,+30,25). A higher |Vthn| slows the nMOS that pulls X down and cuts the
// leakage; a higher |Vthp| does the same for the pMOS that pulls X up.
#include "char/CharFlow.hh"

#include "TestEnv.hh"

#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>

using namespace yaps;
namespace fs = std::filesystem;

namespace {

const char *kCell = "lpflow_clkbufkapwr_2";

liberty::Cell characteriseAt(const Condition &c) {
  chr::FlowOptions fo;
  fo.charOptions.condition = c;
  fo.runner.jobs = 2;
  if (const char *cache = std::getenv("YAPS_CACHE"))
    fo.runner.cacheDir = cache;
  chr::FlowResult r = chr::characterise({kCell}, fo);
  return r.cells.at(0).cell;
}

const liberty::Table &table(const liberty::Cell &c, const std::string &group) {
  const liberty::Pin *x = c.findPin("X");
  if (!x || x->timings.empty() || !x->timings[0].tables.count(group))
    throw std::runtime_error(std::string("no ") + group + " on X");
  return x->timings[0].tables.at(group);
}

double leakage(const liberty::Cell &c) {
  if (!c.cellLeakagePower)
    throw std::runtime_error("no cell_leakage_power");
  return *c.cellLeakagePower;
}

// Every load of the fastest input slew of `group` is slower in `shifted`.
// Only the fastest slew: there the output stage's drive sets the delay. At
// slow input slews the first stage's trip point also moves with the shift and
// can win (measured: cell_rise at slew index 6, load 3 went 0.22379 ->
// 0.22265 ns at dVthp +30 mV, as a weaker pMOS lowers the first inverter's
// trip point for a rising A).
void expectFastSlewRowLonger(const liberty::Cell &base, const liberty::Cell &shifted,
                             const std::string &group, const std::string &what) {
  const auto &a = table(base, group).values, &b = table(shifted, group).values;
  ASSERT_EQ(a.rows(), b.rows());
  ASSERT_EQ(a.cols(), b.cols());
  for (int i = 0; i < 1; ++i)
    for (int j = 0; j < a.cols(); ++j)
      EXPECT_GT(b(i, j), a(i, j)) << what << " " << group << "[" << i << "," << j
                                  << "]";
}

TEST(VthSign, PositiveShiftsSlowTheirEdgeAndCutLeakage) {
  YAPS_REQUIRE_KIT();
  liberty::Cell base = characteriseAt(Condition{0, 0, 25});
  liberty::Cell n30 = characteriseAt(Condition{30, 0, 25});
  liberty::Cell p30 = characteriseAt(Condition{0, 30, 25});

  expectFastSlewRowLonger(base, n30, "cell_fall", "dVthn +30 mV");
  EXPECT_LT(leakage(n30), leakage(base)) << "dVthn +30 mV";
  expectFastSlewRowLonger(base, p30, "cell_rise", "dVthp +30 mV");
  EXPECT_LT(leakage(p30), leakage(base)) << "dVthp +30 mV";
  std::cout << "cell_fall[0,0] ns: " << table(base, "cell_fall").values(0, 0)
            << " -> " << table(n30, "cell_fall").values(0, 0)
            << " (dVthn +30); cell_rise[0,0]: "
            << table(base, "cell_rise").values(0, 0) << " -> "
            << table(p30, "cell_rise").values(0, 0)
            << " (dVthp +30); leakage nW: " << leakage(base) << " -> "
            << leakage(n30) << " (n), " << leakage(p30) << " (p)\n";
}

} // namespace
