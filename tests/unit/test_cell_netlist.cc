// SPDX-License-Identifier: Apache-2.0
#include "char/CellNetlist.hh"
#include "char/DelvtoMap.hh"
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
  const DelvtoMap model(VthDefinition::Model);
  std::string lines = n.delvtoLines("xdut", Condition{20, 30, 25}, model);
  // nfet: +20 mV added; pfet: |Vthp| up 30 mV, so 30 mV subtracted (BSIM4
  // pMOS thresholds are negative).
  EXPECT_NE(lines.find("@m.xdut.x0.msky130_fd_pr__nfet_01v8[delvto] + (0.02)"),
            std::string::npos) << lines;
  EXPECT_NE(lines.find("@m.xdut.x1.msky130_fd_pr__pfet_01v8_hvt[delvto] + (-0.03)"),
            std::string::npos) << lines;
  EXPECT_EQ(n.delvtoLines("xdut", Condition{0, 0, 85}, model), "");
  // A mismatch offset adds to the device's request.
  std::map<std::string, double> extra{{"m.xdut.x1.msky130_fd_pr__pfet_01v8_hvt", 5}};
  EXPECT_NE(n.delvtoLines("xdut", Condition{20, 30, 25}, model, &extra)
                .find("[delvto] + (-0.035)"),
            std::string::npos);
}

// The cc definition applies the calibrated delvto: a device whose measured
// threshold moves by 0.8 of delvto (nfet) or 1.25 of it (pfet) gets 25 mV
// and 16 mV for a 20 mV request; without a calibration at that temperature
// the lines are an internal error, not a silent uncalibrated shift.
TEST(CellNetlist, DelvtoLinesApplyTheCalibratedDelvto) {
  CellNetlist n = CellNetlist::parse(kNetlist, "sky130_fd_sc_hd__test_inv", "case");
  auto curve = [](double slope) {
    DelvtoCurve c;
    for (int k = -8; k <= 8; ++k) {
      c.appliedMv.push_back(25.0 * k);
      c.measuredMv.push_back(slope * 25.0 * k);
    }
    return c;
  };
  DelvtoMap map;
  map.add(DeviceSize{"sky130_fd_pr__nfet_01v8", 0.42, 0.15}, 60, curve(0.8));
  map.add(DeviceSize{"sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.15}, 60, curve(1.25));
  std::string lines = n.delvtoLines("xdut", Condition{20, 20, 60}, map);
  EXPECT_NE(lines.find("nfet_01v8[delvto] + (0.025)"), std::string::npos) << lines;
  EXPECT_NE(lines.find("pfet_01v8_hvt[delvto] + (-0.016)"), std::string::npos) << lines;
  EXPECT_THROW(n.delvtoLines("xdut", Condition{20, 20, 61}, map), InternalError);
  EXPECT_EQ(n.delvtoLines("xdut", Condition{0, 0, 61}, map), "");
}

// Junction estimate: contacted diffusion (0.29 µm) on ports and gate-driven
// nets, uncontacted (0.105 µm) on a stack's inner node; given values kept.
TEST(CellNetlist, EstimatedJunctionsByNodeKind) {
  static const char *kNand = R"(.subckt sky130_fd_sc_hd__test_nand A B VGND VNB VPB VPWR Y
X0 Y A mid VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 mid B VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.5 as=0.5 pd=3 ps=3
.ends
)";
  CellNetlist n = CellNetlist::parse(kNand, "sky130_fd_sc_hd__test_nand", "case")
                      .withEstimatedJunctions();
  const std::string &t = n.subcktText();
  // X0: drain Y (port) 0.65*0.29, source mid (stack) 0.65*0.105.
  EXPECT_NE(t.find("X0 Y A mid VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u "
                   "ad=0.1885 as=0.06825 pd=1.88 ps=1.51"),
            std::string::npos) << t;
  EXPECT_NE(t.find("X1 mid B VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u "
                   "ad=0.06825 as=0.1885 pd=1.51 ps=1.88"),
            std::string::npos) << t;
  // X2 gives its own: untouched.
  EXPECT_NE(t.find("ad=0.5 as=0.5 pd=3 ps=3\n"), std::string::npos) << t;
  EXPECT_EQ(t.find("ps=3 ad="), std::string::npos) << t;
}

// The area comes from the layout: the MACRO's SIZE in the LEF.
#include "char/CellLayout.hh"
#include "util/Message.hh"

TEST(CellLayout, AreaIsTheMacroSize) {
  const std::string lef = "MACRO a\n  SIZE 1.000 BY 2.720 ;\nEND a\n"
                          "MACRO sky130_fd_sc_hd__x\n  CLASS CORE ;\n"
                          "  SIZE 5.060 BY 2.720 ;\nEND sky130_fd_sc_hd__x\n";
  EXPECT_DOUBLE_EQ(yaps::chr::lefCellAreaFromText(lef, "sky130_fd_sc_hd__x", "t.lef"),
                   5.06 * 2.72);
  EXPECT_THROW(yaps::chr::lefCellAreaFromText(lef, "nokit_cell", "t.lef"),
               yaps::UserError);
  EXPECT_THROW(yaps::chr::lefCellAreaFromText("MACRO b\n  SIZE 1 2 ;\nEND b\n", "b",
                                              "t.lef"),
               yaps::UserError);
}
