// SPDX-License-Identifier: Apache-2.0
// The readings every typed number, option line and written file goes
// through: each refuses the input just past what it takes.
#include "TestEnv.hh"
#include "spice/DeckTemplate.hh"
#include "spice/SpiceOptions.hh"
#include "util/Message.hh"
#include "util/NumberText.hh"

#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>
#include <fstream>

using namespace yaps;
namespace fs = std::filesystem;

TEST(NumberText, FiniteNumbersOnly) {
  EXPECT_EQ(readFiniteNumber("12.5").value(), 12.5);
  EXPECT_EQ(readFiniteNumber(" -3e2 ").value(), -300.0);
  std::string why;
  for (const char *bad : {"nan", "NaN", "inf", "-inf", "1e999", "-1e999"}) {
    EXPECT_FALSE(readFiniteNumber(bad, &why)) << bad;
    EXPECT_EQ(why, "is not a finite number") << bad;
  }
  for (const char *bad : {"", "abc", "12abc", "1,5", "--1"}) {
    EXPECT_FALSE(readFiniteNumber(bad, &why)) << bad;
    EXPECT_EQ(why, "is not a number") << bad;
  }
  // A subnormal is a finite number, even though strtod flags its range.
  EXPECT_TRUE(readFiniteNumber("1e-310"));
}

TEST(NumberText, RangeJustPastEachSide) {
  EXPECT_EQ(numberInRangeProblem("300", -300, 300), "");
  EXPECT_EQ(numberInRangeProblem("-300", -300, 300), "");
  EXPECT_EQ(numberInRangeProblem("300.0001", -300, 300), "'300.0001' lies outside -300..300");
  EXPECT_EQ(numberInRangeProblem("-300.0001", -300, 300), "'-300.0001' lies outside -300..300");
  EXPECT_EQ(numberInRangeProblem("nan", -300, 300), "'nan' is not a finite number");
  EXPECT_EQ(wholeInRangeProblem("4", 4, 30), "");
  EXPECT_EQ(wholeInRangeProblem("3", 4, 30), "'3' lies outside 4..30");
  EXPECT_EQ(wholeInRangeProblem("31", 4, 30), "'31' lies outside 4..30");
  EXPECT_EQ(wholeInRangeProblem("4.0", 4, 30), "'4.0' is not a whole number");
  EXPECT_EQ(wholeInRangeProblem("99999999999999999999", 4, 30),
            "'99999999999999999999' is too large");
}

TEST(SpiceOptions, TheLineIsNgspicesOwn) {
  EXPECT_NO_THROW(spice::checkOptionLine("method=gear"));
  EXPECT_NO_THROW(spice::checkOptionLine("method=trap reltol=1e-4 abstol=1p vntol=1u trtol=1"));
  EXPECT_NO_THROW(spice::checkOptionLine("gmin=1e-18 abstol=1e-15 klu"));
  auto refused = [](const std::string &line) {
    try {
      spice::checkOptionLine(line);
    } catch (const UserError &e) {
      return std::string(e.what());
    }
    return std::string();
  };
  EXPECT_NE(refused("method=bogus").find("[ERROR SPC-0063]"), std::string::npos);
  EXPECT_NE(refused("method=gear foobar=3").find("[ERROR SPC-0060]"), std::string::npos);
  EXPECT_NE(refused("reltol=abc").find("[ERROR SPC-0062]"), std::string::npos);
  EXPECT_NE(refused("reltol").find("[ERROR SPC-0062]"), std::string::npos);
  EXPECT_NE(refused("klu=1").find("[ERROR SPC-0061]"), std::string::npos);
  EXPECT_NE(refused("  ").find("[ERROR SPC-0064]"), std::string::npos);
}

// ngspice's own words when it drops an option (its log of
// tests/cases/spice/rejected_options.sp): a deck that prints them is an
// error, not a run with other controls.
TEST(SpiceOptions, NgspiceRejectionsAreFoundInItsLog) {
  const std::string log =
      spice::readTextFile(std::string(YAPS_SOURCE_DIR) + "/tests/cases/spice/rejected_options.out");
  const std::string r = spice::rejectedOptions(log);
  EXPECT_NE(r.find("bad type given for option reltol"), std::string::npos) << r;
  EXPECT_NE(r.find("unsupported integration method"), std::string::npos) << r;
  const std::string clean = spice::readTextFile(std::string(YAPS_SOURCE_DIR) +
                                                "/tests/cases/spice/arc_clkbufkapwr_2.out");
  EXPECT_EQ(spice::rejectedOptions(clean), "");
}

TEST(AtomicWrite, AFailedWriteLeavesNoTempFile) {
  const fs::path dir = makeTempDir("yaps-atomic-test");
  // The target is a folder with a file in it: the rename into place fails.
  fs::create_directories(dir / "target");
  std::ofstream(dir / "target" / "x") << "x";
  try {
    spice::writeTextFileAtomic((dir / "target").string(), "text");
    ADD_FAILURE() << "a write onto a folder succeeded";
  } catch (const UserError &e) {
    EXPECT_NE(std::string(e.what()).find("[ERROR SPC-0009]"), std::string::npos) << e.what();
  }
  // Its parent is a file: the folder cannot be made.
  std::ofstream(dir / "file") << "x";
  EXPECT_THROW(spice::writeTextFileAtomic((dir / "file" / "a.lib").string(), "text"), UserError);
  size_t n = 0;
  for (const auto &e : fs::directory_iterator(dir))
    n += e.path().filename().string().find(".tmp.") != std::string::npos;
  EXPECT_EQ(n, 0u);
  spice::writeTextFileAtomic((dir / "ok.lib").string(), "text");
  EXPECT_EQ(spice::readTextFile((dir / "ok.lib").string()), "text");
  fs::remove_all(dir);
}

// A test run alone, without YAPS_CACHE (ctest -R Fault), still shares one
// cache between the parts of itself, and with its next run.
TEST(TestEnv, CacheWithoutYapsCacheIsOneFolder) {
  const char *saved = std::getenv("YAPS_CACHE");
  const std::string keep = saved ? saved : "";
  ::unsetenv("YAPS_CACHE");
  const std::string a = test::cacheDir(), b = test::cacheDir();
  if (saved)
    ::setenv("YAPS_CACHE", keep.c_str(), 1);
  EXPECT_FALSE(a.empty());
  EXPECT_EQ(a, b);
  EXPECT_EQ(a, std::string(YAPS_TEST_CACHE));
}
