// SPDX-License-Identifier: Apache-2.0
#include "char/CellNetlist.hh"
#include "util/Message.hh"

#include <gtest/gtest.h>

using namespace yaps;
using namespace yaps::chr;

static const char *kNetlist = R"(* hand-written case
.subckt sky130_fd_sc_hd__test_inv A VGND VNB VPB VPWR
+ Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
.subckt other A Y
X0 Y A 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1
.ends
)";

TEST(CellNetlist, ParsesPortsDevicesAndSizes) {
  CellNetlist n = CellNetlist::parse(kNetlist, "sky130_fd_sc_hd__test_inv", "case");
  EXPECT_EQ(n.ports(), (std::vector<std::string>{"A", "VGND", "VNB", "VPB", "VPWR", "Y"}));
  ASSERT_EQ(n.devices().size(), 2u);
  // Sizes in µm under the kit's scale=1e-6.
  EXPECT_DOUBLE_EQ(n.devices()[0].wUm, 0.42);
  EXPECT_DOUBLE_EQ(n.devices()[0].lUm, 0.15);
  EXPECT_DOUBLE_EQ(n.devices()[1].wUm, 1.0);
  EXPECT_TRUE(n.devices()[0].isNfet());
  EXPECT_TRUE(n.devices()[1].isPfet());
  EXPECT_TRUE(n.feedsDevice("VPWR"));
  EXPECT_FALSE(n.feedsDevice("A"));
  EXPECT_THROW(CellNetlist::parse(kNetlist, "no_such_cell", "case"), UserError);
}

TEST(CellNetlist, DelvtoLinesRaiseBothThresholdMagnitudes) {
  CellNetlist n = CellNetlist::parse(kNetlist, "sky130_fd_sc_hd__test_inv", "case");
  std::string lines = n.delvtoLines("xdut", Condition{20, 30, 25});
  // nfet: +20 mV added; pfet: |Vthp| up 30 mV, so 30 mV subtracted (BSIM4
  // pMOS thresholds are negative).
  EXPECT_NE(lines.find("@m.xdut.x0.msky130_fd_pr__nfet_01v8[delvto] + (0.02)"),
            std::string::npos) << lines;
  EXPECT_NE(lines.find("@m.xdut.x1.msky130_fd_pr__pfet_01v8_hvt[delvto] + (-0.03)"),
            std::string::npos) << lines;
  EXPECT_EQ(n.delvtoLines("xdut", Condition{0, 0, 85}), "");
}
