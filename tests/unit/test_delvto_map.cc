// SPDX-License-Identifier: Apache-2.0
// The delvto calibration's inversion and its errors, on synthetic curves and
// on a captured calibration deck result (no simulator).
#include "char/DelvtoMap.hh"
#include "char/ModelFile.hh"
#include "util/Message.hh"

#include <gtest/gtest.h>

#include <cmath>

using namespace yaps;
using namespace yaps::chr;

namespace {

// measured = a·d + b·d² + c·d³ on a 25 mV grid over ±400 mV.
DelvtoCurve cubicCurve(double a, double b, double c) {
  DelvtoCurve k;
  for (int i = -16; i <= 16; ++i) {
    double d = 25.0 * i;
    k.appliedMv.push_back(d);
    k.measuredMv.push_back(a * d + b * d * d + c * d * d * d);
  }
  return k;
}

TEST(DelvtoCurve, InvertsASmoothCurveBetweenGridPoints) {
  // The pfet_01v8_hvt shape at 125 C: the cc shift falls ~12% short, with a
  // little curvature. The inverse is checked by the forward relation.
  const double a = 0.88, b = 1.2e-4, c = 2e-8;
  DelvtoCurve k = cubicCurve(a, b, c);
  for (double r : {-300.0, -60.0, -10.0, 0.0, 7.5, 30.0, 60.0, 299.0}) {
    double d = k.applied(r, "case");
    EXPECT_NEAR(a * d + b * d * d + c * d * d * d, r, 1e-3) << r;
  }
  // On a grid point the inverse is the grid value.
  EXPECT_NEAR(k.applied(k.measuredMv[20], "case"), k.appliedMv[20], 1e-9);
  EXPECT_EQ(k.applied(0, "case"), 0.0);
}

TEST(DelvtoCurve, RequestOutsideTheCalibratedRangeIsAUserError) {
  DelvtoCurve k = cubicCurve(0.5, 0, 0); // measured spans ±200 mV only
  try {
    k.applied(250, "pfet_01v8_hvt w=1 l=0.15 at 25 C");
    FAIL() << "no error";
  } catch (const UserError &e) {
    EXPECT_NE(std::string(e.what()).find("pfet_01v8_hvt w=1 l=0.15"), std::string::npos);
    EXPECT_NE(std::string(e.what()).find("250"), std::string::npos);
  }
}

TEST(DelvtoMap, ModelDefinitionAppliesTheRequestAndCcNeedsACalibration) {
  DeviceSize n{"sky130_fd_pr__nfet_01v8", 0.42, 0.15};
  DelvtoMap model(VthDefinition::Model);
  EXPECT_TRUE(model.has(n, 37));
  EXPECT_EQ(model.appliedMv(n, 37, 23.5), 23.5);
  DelvtoMap cc;
  EXPECT_FALSE(cc.has(n, 37));
  EXPECT_EQ(cc.appliedMv(n, 37, 0), 0.0); // nothing to apply
  EXPECT_THROW(cc.appliedMv(n, 37, 10), InternalError);
  cc.add(n, 37, cubicCurve(1.02, 0, 0));
  EXPECT_TRUE(cc.has(n, 37));
  EXPECT_NEAR(cc.appliedMv(n, 37, 10.2), 10.0, 1e-9);
  EXPECT_FALSE(cc.has(n, 37.5));
}

TEST(DelvtoMap, DefinitionNamesParseAndBadOnesAreNamed) {
  EXPECT_EQ(parseVthDefinition("cc"), VthDefinition::ConstantCurrent);
  EXPECT_EQ(parseVthDefinition("model"), VthDefinition::Model);
  EXPECT_EQ(vthDefinitionName(VthDefinition::Model), "model");
  try {
    parseVthDefinition("bsim");
    FAIL() << "no error";
  } catch (const UserError &e) {
    EXPECT_NE(std::string(e.what()).find("'bsim'"), std::string::npos);
  }
}

spice::DeckResult result(const std::vector<std::pair<double, double>> &points) {
  spice::DeckResult r;
  r.name = "delvto-calibration/nfet_01v8/w0.42_l0.15/25C";
  for (auto [d, cc] : points)
    r.points.push_back({{"d", d}, {"cc", cc}});
  return r;
}

TEST(DelvtoMap, ReadsACalibrationDeckAndRejectsANonRisingThreshold) {
  // Grid in V as the deck prints it, 0 printed as a rounding residue.
  DelvtoCurve k = readDelvtoCurve(result(
      {{-0.05, 0.6500}, {-0.025, 0.6752}, {4.8e-17, 0.7000}, {0.025, 0.7251}, {0.05, 0.7503}}));
  ASSERT_EQ(k.appliedMv.size(), 5u);
  EXPECT_EQ(k.appliedMv[2], 0.0);
  EXPECT_NEAR(k.measuredMv[0], -50.0, 1e-9);
  EXPECT_NEAR(k.measuredMv[4], 50.3, 1e-9);
  try {
    readDelvtoCurve(result({{-0.025, 0.68}, {0.0, 0.70}, {0.025, 0.69}, {0.05, 0.75}}));
    FAIL() << "no error";
  } catch (const InternalError &e) {
    EXPECT_NE(std::string(e.what()).find("delvto-calibration/nfet_01v8"), std::string::npos);
  }
  EXPECT_THROW(readDelvtoCurve(result({{-0.025, 0.68}, {0.025, 0.72}})), InternalError);
}

} // namespace

namespace {

// A Liberty's yaps_condition names the definition; files without one were
// written when delvto was the request.
TEST(DelvtoMap, LibertyConditionCarriesTheDefinition) {
  EXPECT_EQ(parseYapsVthDefinition("dvthn=20mV dvthp=-10mV temp=85C vth=cc"),
            VthDefinition::ConstantCurrent);
  EXPECT_EQ(parseYapsVthDefinition("dvthn=20mV dvthp=-10mV temp=85C"), VthDefinition::Model);
  Condition c = parseYapsCondition("dvthn=20mV dvthp=-10mV temp=85C vth=model");
  EXPECT_EQ(c.dVthpMv, -10.0);
  EXPECT_THROW(parseYapsVthDefinition("dvthn=0mV dvthp=0mV temp=25C vth=bsim"), UserError);
}

} // namespace
