// SPDX-License-Identifier: Apache-2.0
// The kit's threshold mismatch: which slope a device's bin names, and its σ.
#include "ringosc/KitMismatch.hh"
#include "util/Message.hh"

#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>

using yaps::ro::KitMismatch;

namespace {

// Two bins in the kit's layout: the first names vth0_slope, the second
// vth0_slope1 (as bins 29, 31 and 38 of nfet_01v8 do).
const char *kPm3 = R"(.subckt sky130_fd_pr__nfet_01v8 d g s b mult=1
.model sky130_fd_pr__nfet_01v8__model.0 nmos
* DC IV MOS Parameters
+ lmin = 1.45e-07 lmax = 1.55e-07 wmin = 4.15e-07 wmax = 4.25e-07
+ level = 54.0
*(mismatch parameter sky130_fd_pr__nfet_01v8__vth0_slope_spectre)
+ vth0 = {0.49439+sky130_fd_pr__nfet_01v8__vth0_diff_0+MC_MM_SWITCH*AGAUSS(0,1.0,1)*(sky130_fd_pr__nfet_01v8__vth0_slope/sqrt(l*w*mult))}
.model sky130_fd_pr__nfet_01v8__model.1 nmos
+ lmin = 1.45e-07 lmax = 1.55e-07 wmin = 9.95e-07 wmax = 1.005e-6
+ vth0 = {0.45+sky130_fd_pr__nfet_01v8__vth0_diff_1+MC_MM_SWITCH*AGAUSS(0,1.0,1)*(sky130_fd_pr__nfet_01v8__vth0_slope1/sqrt(l*w*mult))} lvth0 = 1e-9
.ends
)";
const char *kCorner = R"(* SKY130 Spice File.
.param sky130_fd_pr__nfet_01v8__toxe_slope=3.443e-03
.param sky130_fd_pr__nfet_01v8__vth0_slope=3.356e-03
.param sky130_fd_pr__nfet_01v8__vth0_slope1=7.356e-03
)";

} // namespace

TEST(KitMismatch, EachBinNamesItsOwnSlope) {
  const KitMismatch m = KitMismatch::parse("sky130_fd_pr__nfet_01v8", kPm3, kCorner);
  ASSERT_EQ(m.bins().size(), 2u);
  std::string name;
  EXPECT_DOUBLE_EQ(m.slopeVum(0.42, 0.15, &name), 3.356e-3);
  EXPECT_EQ(name, "sky130_fd_pr__nfet_01v8__vth0_slope");
  EXPECT_DOUBLE_EQ(m.slopeVum(1.0, 0.15, &name), 7.356e-3);
  EXPECT_EQ(name, "sky130_fd_pr__nfet_01v8__vth0_slope1");
  // σ = slope / sqrt(W·L), um: 3.356 mV·um / sqrt(0.063 um²) = 13.37 mV.
  EXPECT_NEAR(m.sigmaMv(0.42, 0.15), 13.3706, 1e-3);
  EXPECT_NEAR(m.sigmaMv(1.0, 0.15), 18.9928, 1e-3);
  // Sizes between or beyond the bins.
  EXPECT_THROW(m.slopeVum(0.65, 0.15), yaps::UserError);
  EXPECT_THROW(m.slopeVum(0.42, 0.155), yaps::UserError);
  EXPECT_THROW(m.slopeVum(0.43, 0.15), yaps::UserError);
}

TEST(KitMismatch, RefusesFilesItCannotRead) {
  // A slope the corner file does not define.
  std::string noSlope1 = kCorner;
  noSlope1.erase(noSlope1.find(".param sky130_fd_pr__nfet_01v8__vth0_slope1"));
  EXPECT_THROW(KitMismatch::parse("sky130_fd_pr__nfet_01v8", kPm3, noSlope1), yaps::UserError);
  // No bins of that model.
  EXPECT_THROW(KitMismatch::parse("sky130_fd_pr__pfet_01v8_hvt", kPm3, kCorner), yaps::UserError);
  // A slope that is not a number.
  std::string bad = kCorner;
  bad.replace(bad.find("3.356e-03"), 9, "nan");
  EXPECT_THROW(KitMismatch::parse("sky130_fd_pr__nfet_01v8", kPm3, bad), yaps::UserError);
  EXPECT_THROW(KitMismatch::load("sky130_fd_pr__nokit_01v8"), yaps::UserError);
}

// The installed kit: every ring device's bin exists and names a slope of its
// own model's corner file (nfet 3.356 or 7.356 mV·um, pfet_01v8_hvt 5.5).
TEST(KitMismatch, InstalledKitCoversTheRingDevices) {
  if (!std::getenv("PDK_ROOT"))
    GTEST_FAIL() << "PDK_ROOT is not set";
  const KitMismatch n = KitMismatch::load("sky130_fd_pr__nfet_01v8");
  const KitMismatch p = KitMismatch::load("sky130_fd_pr__pfet_01v8_hvt");
  EXPECT_GT(n.bins().size(), 30u);
  EXPECT_NEAR(n.slopeVum(0.42, 0.15), 3.356e-3, 1e-12);
  EXPECT_NEAR(p.slopeVum(1.0, 0.15), 5.5e-3, 1e-12);
  EXPECT_NEAR(p.sigmaMv(1.0, 0.15), 5.5 / std::sqrt(0.15), 1e-9);
}
