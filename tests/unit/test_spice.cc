// SPDX-License-Identifier: Apache-2.0
#include "spice/DeckCache.hh"
#include "spice/DeckTemplate.hh"
#include "spice/MeasureParser.hh"
#include "spice/Sha256.hh"
#include "util/Message.hh"

#include "util/TempDir.hh"

#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>

using namespace yaps;
using namespace yaps::spice;

static std::string casePath(const std::string &name) {
  return std::string(YAPS_SOURCE_DIR) + "/tests/cases/" + name;
}

TEST(Sha256, KnownVectors) {
  EXPECT_EQ(sha256Hex(""),
            "e3b0c44298fc1c149afbf4c8996fb92427ae41e4649b934ca495991b7852b855");
  EXPECT_EQ(sha256Hex("abc"),
            "ba7816bf8f01cfea414140de5dae2223b00361a396177a9cb410ff61f20015ad");
  // Two blocks of padding (56..63 bytes of message).
  EXPECT_EQ(sha256Hex("abcdbcdecdefdefgefghfghighijhijkijkljklmklmnlmnomnopnopq"),
            "248d6a61d20638b8e5c026930c3e6039a33ce45964ff2167f6ecedd419db06c1");
}

TEST(DeckTemplate, FillsEveryPlaceholder) {
  DeckTemplate t("t.sp", "* {{title}}\n.temp {{temp}}\nv1 a 0 {{vdd}}\n");
  EXPECT_EQ(t.fill({{"title", "x"}, {"temp", "25"}, {"vdd", "1.8"}}),
            "* x\n.temp 25\nv1 a 0 1.8\n");
}

TEST(DeckTemplate, MissingAndUnusedKeysAreErrors) {
  DeckTemplate t("t.sp", ".temp {{temp}}\n");
  try {
    t.fill({});
    FAIL() << "no error for a missing key";
  } catch (const InternalError &e) {
    EXPECT_NE(std::string(e.what()).find("{{temp}}"), std::string::npos);
    EXPECT_NE(std::string(e.what()).find("t.sp"), std::string::npos);
  }
  EXPECT_THROW(t.fill({{"temp", "25"}, {"tmep", "1"}}), InternalError);
  DeckTemplate bad("b.sp", "{{oops\n");
  EXPECT_THROW(bad.fill({}), InternalError);
}

TEST(DeckTemplate, ShippedTemplatesLoad) {
  for (const char *name : {"arc.sp", "hidden.sp", "leakage.sp", "latch_enable.sp"}) {
    DeckTemplate t = DeckTemplate::load(name);
    EXPECT_EQ(t.name(), name);
  }
  EXPECT_THROW(DeckTemplate::load("no_such_deck.sp"), UserError);
}

TEST(MeasureParser, ParsesCapturedNgspiceOutput) {
  std::string out = readTextFile(casePath("spice/arc_clkbufkapwr_2.out"));
  auto pts = parseMeasures(out, "arc", 6, {"w", "delay1", "q_kapwr_1"});
  ASSERT_EQ(pts.size(), 6u);
  // Values printed by ngspice with numdgt=12, plot prefixes stripped.
  EXPECT_DOUBLE_EQ(pts[0].at("delay1"), 4.510086e-11);
  EXPECT_DOUBLE_EQ(pts[0].at("w"), 2.035333333333e-09);
  EXPECT_DOUBLE_EQ(pts[1].at("q_kapwr_1"), -4.926218e-13);
}

TEST(MeasureParser, FailedMeasureNamesDeckPointAndComplaint) {
  std::string out = readTextFile(casePath("spice/failed_measure.out"));
  try {
    parseMeasures(out, "lpflow_x/A->X", 1, {"w", "delay1", "delay2"});
    FAIL() << "a failed measure parsed";
  } catch (const InternalError &e) {
    std::string msg = e.what();
    EXPECT_NE(msg.find("lpflow_x/A->X"), std::string::npos) << msg;
    EXPECT_NE(msg.find("point 0"), std::string::npos) << msg;
    EXPECT_NE(msg.find("'delay2'"), std::string::npos) << msg;
    EXPECT_NE(msg.find("failed!"), std::string::npos) << msg;
  }
}

TEST(MeasureParser, MissingEndIsAnError) {
  EXPECT_THROW(parseMeasures("@yaps-point 0\nx = 1\n", "d", 1, {"x"}),
               InternalError);
  EXPECT_THROW(parseMeasures("@yaps-point 3\nx = 1\n@yaps-end\n", "d", 1, {"x"}),
               InternalError);
}

TEST(DeckCache, RoundTripAndCorruptionDetected) {
  ScopedTempDir dir("yaps-cache-test");
  DeckCache cache(dir.path());
  std::string key = DeckCache::key("deck text", "ngspice-45");
  EXPECT_NE(key, DeckCache::key("deck text", "ngspice-44"));
  EXPECT_NE(key, DeckCache::key("deck text ", "ngspice-45"));
  EXPECT_FALSE(cache.load(key));
  cache.store(key, "@yaps-point 0\nx = 1\n@yaps-end\n");
  ASSERT_TRUE(cache.load(key));
  EXPECT_EQ(*cache.load(key), "@yaps-point 0\nx = 1\n@yaps-end\n");
  // Truncate the entry: it must be detected, not parsed.
  std::string path = cache.pathOf(key);
  std::string text = readTextFile(path);
  std::ofstream(path, std::ios::trunc) << text.substr(0, text.size() / 2);
  EXPECT_FALSE(cache.load(key));
  // Flip a byte of the body.
  cache.store(key, "@yaps-point 0\nx = 1\n@yaps-end\n");
  text = readTextFile(path);
  text[14] = '7';
  std::ofstream(path, std::ios::trunc) << text;
  EXPECT_FALSE(cache.load(key));
}
