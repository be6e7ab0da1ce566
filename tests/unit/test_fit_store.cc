// SPDX-License-Identifier: Apache-2.0
#include "sens/Anchor.hh"
#include "sens/FitStore.hh"

#include "util/TempDir.hh"

#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <fstream>

using namespace yaps;
namespace fs = std::filesystem;

namespace {

// A synthetic anchor: entries that follow the alpha-power law exactly, so the
// fit has something real to recover and store.
CellAnchor syntheticAnchor() {
  CellAnchor a;
  a.cell = "lpflow_clkbufkapwr_2";
  a.samples.base = Condition{0, 0, 25};
  a.samples.stepVthnMv = 20;
  a.samples.stepVthpMv = 20;
  a.samples.stepTempC = 40;
  BasisParams truth;
  truth.n = PolarityParams{1.3, 1.4, 0.9};
  truth.p = PolarityParams{1.5, 1.1, 1.2};
  BasisModel m(BasisKind::AlphaCurrent, BasisConstants(), truth);
  const auto conds = a.samples.conditions();
  Eigen::VectorXd* vecs[7] = {&a.samples.atBase,   &a.samples.vthnPlus, &a.samples.vthnMinus,
                              &a.samples.vthpPlus, &a.samples.vthpMinus, &a.samples.tempPlus,
                              &a.samples.tempMinus};
  for (int j = 0; j < 7; ++j) {
    const Eigen::Vector2d b = m.basis(conds[static_cast<size_t>(j)]);
    vecs[j]->resize(3);
    for (int i = 0; i < 3; ++i) (*vecs[j])(i) = 0.1 * (i + 1) + 0.05 * (b(0) - 1) + 0.02 * i * (b(1) - 1);
  }
  return a;
}

std::string tempFile(const std::string& name) {
  return (fs::path(makeTempDir("yaps-fitstore")) / name).string();
}

} // namespace

TEST(FitStore, RoundTripGivesTheSamePredictionsBitForBit) {
  CellAnchor a = syntheticAnchor();
  const auto condArr = a.samples.conditions();
  const std::vector<Condition> conds(condArr.begin(), condArr.end());
  BasisModel fitted(BasisKind::AlphaCurrent);
  StoredFit sf;
  sf.kind = BasisKind::AlphaCurrent;
  sf.report = fitted.fit(conds, a.samples.valuesByCondition());
  sf.fitted = true;
  sf.params = fitted.params();
  sf.coefficients = fitted.coefficients();
  StoredFit failed;
  failed.kind = BasisKind::Subthreshold;
  failed.failure = "too few entries\nsecond line";

  const std::string key = fitKey(a, BasisConstants(), BasisFitOptions());
  const std::string path = tempFile("roundtrip.fit");
  saveFits(path, key, {sf, failed, StoredFit()});
  auto back = loadFits(path, key);
  ASSERT_TRUE(back.has_value());
  ASSERT_EQ(back->size(), 3u);
  EXPECT_FALSE((*back)[1].fitted);
  EXPECT_EQ((*back)[1].failure, "too few entries second line");
  EXPECT_FALSE((*back)[2].fitted);
  EXPECT_TRUE((*back)[2].failure.empty());

  BasisModel restored(BasisKind::AlphaCurrent);
  restored.restore((*back)[0].params, (*back)[0].coefficients, (*back)[0].report);
  const Condition target{17, -23, 61};
  const Eigen::VectorXd p0 = fitted.predict(target), p1 = restored.predict(target);
  for (Eigen::Index i = 0; i < p0.size(); ++i) EXPECT_EQ(p0(i), p1(i)) << "entry " << i;
  EXPECT_EQ(restored.lastFit().entryRmsRelative, fitted.lastFit().entryRmsRelative);
  EXPECT_NEAR(restored.params().p.alpha, 1.5, 1e-6); // the law's alpha, recovered and kept
}

TEST(FitStore, AnotherAnchorOrDamagedFileIsRefitNotTrusted) {
  CellAnchor a = syntheticAnchor();
  const std::string key = fitKey(a, BasisConstants(), BasisFitOptions());
  CellAnchor b = a;
  b.samples.tempPlus(1) *= 1.0 + 1e-15; // one entry, one ulp-scale change
  EXPECT_NE(fitKey(b, BasisConstants(), BasisFitOptions()), key);
  BasisConstants other;
  other.vth0nV = 0.5;
  EXPECT_NE(fitKey(a, other, BasisFitOptions()), key);

  StoredFit sf;
  sf.fitted = true;
  sf.coefficients = Eigen::MatrixXd::Ones(3, 3);
  sf.report.entryRmsRelative = Eigen::VectorXd::Zero(3);
  const std::string path = tempFile("damaged.fit");
  saveFits(path, key, {sf});
  EXPECT_FALSE(loadFits(path, "another-key").has_value());
  EXPECT_FALSE(loadFits(tempFile("missing.fit"), key).has_value());
  { // cut the file inside its coefficient rows
    std::ifstream in(path);
    std::string all((std::istreambuf_iterator<char>(in)), {});
    std::ofstream(path) << all.substr(0, all.size() - 20);
  }
  EXPECT_FALSE(loadFits(path, key).has_value());
}

TEST(FitStore, RestoreRejectsMismatchedShapes) {
  BasisModel m(BasisKind::AlphaDelay);
  BasisFitReport r;
  r.entryRmsRelative = Eigen::VectorXd::Zero(2);
  EXPECT_THROW(m.restore(BasisParams(), Eigen::MatrixXd::Ones(3, 3), r), std::exception);
}
