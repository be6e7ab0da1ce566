// SPDX-License-Identifier: Apache-2.0
#include "char/VthCheck.hh"
#include "util/Message.hh"

#include <gtest/gtest.h>

#include <cmath>

using namespace yaps;
using namespace yaps::chr;

namespace {

// A synthetic transistor: exponential below vth, quadratic-like above (EKV
// interpolation), so both extraction methods have something to find.
IvCurve ekv(double vth, double n = 1.4, double vt = 0.0257, double k = 1e-4,
            double step = 0.005) {
  IvCurve c;
  for (int i = 0; i <= 360; ++i) {
    double vg = i * step;
    double f = std::log1p(std::exp((vg - vth) / (2 * n * vt)));
    c.vgs.push_back(vg);
    c.id.push_back(k * f * f);
  }
  return c;
}

// Linear-region device: I = beta (Vg - Vt - Vds/2) Vds above Vt, zero below.
IvCurve linear(double vt, double vds) {
  IvCurve c;
  for (int i = 0; i <= 360; ++i) {
    double vg = i * 0.005;
    c.vgs.push_back(vg);
    c.id.push_back(std::max(0.0, 1e-3 * (vg - vt - vds / 2) * vds) + 1e-15);
  }
  return c;
}

} // namespace

TEST(VthExtract, ConstantCurrentFindsExponentialExactly) {
  IvCurve c;
  for (int i = 0; i <= 100; ++i) {
    c.vgs.push_back(i * 0.01);
    c.id.push_back(1e-12 * std::exp(c.vgs.back() / 0.04));
  }
  double v = constantCurrentVth(c, 1e-7, "synthetic");
  EXPECT_NEAR(v, 0.04 * std::log(1e5), 1e-12);
}

TEST(VthExtract, ConstantCurrentShiftFollowsCurveShift) {
  for (double dv : {-0.06, -0.01, 0.0, 0.03, 0.06}) {
    double a = constantCurrentVth(ekv(0.5), 1e-6, "a");
    double b = constantCurrentVth(ekv(0.5 + dv), 1e-6, "b");
    EXPECT_NEAR(b - a, dv, 2e-5) << dv;
  }
}

TEST(VthExtract, MaxGmLinearRecoversThreshold) {
  EXPECT_NEAR(maxGmVth(linear(0.42, 0.05), 0.05, false, "lin"), 0.42, 1e-9);
}

TEST(VthExtract, MaxGmSaturationRecoversThreshold) {
  IvCurve c;
  for (int i = 0; i <= 360; ++i) {
    double vg = i * 0.005;
    double ov = std::max(0.0, vg - 0.61);
    c.vgs.push_back(vg);
    // sqrt(I) linear above Vt; a gentle roll-off keeps the maximum unique.
    c.id.push_back(1e-4 * ov * ov / (1 + 0.1 * ov) + 1e-15);
  }
  EXPECT_NEAR(maxGmVth(c, 1.8, true, "sat"), 0.61, 3e-3);
}

TEST(VthExtract, MaxGmShiftFollowsCurveShift) {
  double a = maxGmVth(linear(0.5, 0.05), 0.05, false, "a");
  double b = maxGmVth(linear(0.53, 0.05), 0.05, false, "b");
  EXPECT_NEAR(b - a, 0.03, 1e-9);
}

TEST(VthExtract, CurveThatNeverReachesTheCurrentIsAnErrorNamingIt) {
  IvCurve c{{0, 0.1, 0.2}, {1e-12, 1e-11, 1e-10}};
  try {
    constantCurrentVth(c, 1e-6, "nfet w=1 T=25");
    FAIL();
  } catch (const InternalError &e) {
    EXPECT_NE(std::string(e.what()).find("nfet w=1 T=25"), std::string::npos);
    EXPECT_NE(std::string(e.what()).find("never reaches"), std::string::npos);
  }
  IvCurve high{{0, 0.1}, {1e-3, 2e-3}};
  EXPECT_THROW(constantCurrentVth(high, 1e-6, "x"), InternalError);
  IvCurve flat{{0, 0.1, 0.2}, {1e-9, 1e-9, 1e-9}};
  EXPECT_THROW(maxGmVth(flat, 0.05, false, "x"), InternalError);
}

TEST(VthInput, ShiftListParses) {
  auto v = parseShiftList("-60, -30,0,+10, 300");
  ASSERT_EQ(v.size(), 5u);
  EXPECT_DOUBLE_EQ(v[0], -60);
  EXPECT_DOUBLE_EQ(v[3], 10);
  EXPECT_DOUBLE_EQ(v[4], 300);
}

TEST(VthInput, ShiftBeyond300mVNamesIt) {
  try {
    parseShiftList("0,301");
    FAIL();
  } catch (const UserError &e) {
    std::string m = e.what();
    EXPECT_NE(m.find("301"), std::string::npos) << m;
    EXPECT_NE(m.find("300 mV"), std::string::npos) << m;
    EXPECT_NE(m.find("VTH-"), std::string::npos) << m;
  }
  EXPECT_THROW(parseShiftList("-300.5"), UserError);
}

TEST(VthInput, NonNumberNamesIt) {
  for (const char *bad : {"0,ten", "0,10mV", "0,,10", "nan"}) {
    try {
      parseShiftList(bad);
      FAIL() << bad;
    } catch (const UserError &e) {
      EXPECT_NE(std::string(e.what()).find("not a number"), std::string::npos)
          << e.what();
    }
  }
  try {
    parseTemperatureList("25,hot");
    FAIL();
  } catch (const UserError &e) {
    EXPECT_NE(std::string(e.what()).find("'hot'"), std::string::npos);
  }
}

TEST(VthInput, DeviceKinds) {
  auto k = parseDeviceKinds("nfet_01v8,sky130_fd_pr__pfet_01v8_hvt");
  ASSERT_EQ(k.size(), 2u);
  EXPECT_EQ(k[0], "sky130_fd_pr__nfet_01v8");
  try {
    parseDeviceKinds("nfet_01v8,pfet_01v8_lvt");
    FAIL();
  } catch (const UserError &e) {
    EXPECT_NE(std::string(e.what()).find("'pfet_01v8_lvt'"), std::string::npos);
  }
}

TEST(VthExtract, LogInterpolateIsExactOnAnExponential) {
  std::vector<double> v = {0.0, 0.1, 0.2}, y;
  for (double x : v)
    y.push_back(1e-9 * std::exp(x / 0.04));
  EXPECT_NEAR(logInterpolate(v, y, 0.15, "exp") / (1e-9 * std::exp(0.15 / 0.04)),
              1.0, 1e-12);
  EXPECT_THROW(logInterpolate(v, y, 0.25, "exp"), InternalError);
}

TEST(VthExtract, ProportionalFitFindsSlopeAndResidual) {
  std::vector<double> req = {-60, -30, 0, 30, 60};
  std::vector<double> err;
  for (double r : req)
    err.push_back(-0.1 * r);
  ProportionalFit f = fitProportional(req, err);
  EXPECT_NEAR(f.slope, -0.1, 1e-12);
  EXPECT_NEAR(f.maxResidual, 0.0, 1e-12);
  // An offset is not proportional: it shows as residual.
  for (auto &e : err)
    e += 0.5;
  f = fitProportional(req, err);
  EXPECT_NEAR(f.slope, -0.1, 1e-12);
  EXPECT_NEAR(f.maxResidual, 0.5, 1e-12);
}

TEST(VthExtract, ExitCodeSeparatesCcFailureFromABrokenShift) {
  VthCheckOptions o;
  VthCheckResult r;
  VthDevice d;
  d.model = "sky130_fd_pr__pfet_01v8_hvt";
  r.devices = {d};
  VthRow row;
  row.vdsV = 0.05;
  row.requestedMv = 30;
  row.appliedMv = 33; // the calibrated delvto of a pfet_01v8_hvt
  row.modelMv = 33;
  row.ccMv = 30.5;
  r.rows = {row};
  EXPECT_EQ(vthCheckExitCode(r, o), 0);
  r.rows[0].ccMv = 27;
  EXPECT_EQ(vthCheckExitCode(r, o), 3);
  // BSIM4's vth moving by the request instead of the applied delvto means
  // the delvto lines did not reach the device as written.
  r.rows[0].modelMv = 30;
  EXPECT_EQ(vthCheckExitCode(r, o), 4);
}
