// SPDX-License-Identifier: Apache-2.0
// Gate-level decks: the structural Verilog reader and the deck text (the
// condition's temperature and one delvto shift per device of every instance).
#include "char/GateDeck.hh"
#include "util/Message.hh"

#include "TestEnv.hh"

#include <gtest/gtest.h>

#include <cstdlib>
#include <fstream>
#include <sstream>

using namespace yaps;

namespace {

std::string chainText() {
  std::ifstream in(std::string(YAPS_SOURCE_DIR) + "/tests/cases/designs/chain_kapwr.v");
  std::stringstream ss;
  ss << in.rdbuf();
  return ss.str();
}

size_t count(const std::string& s, const std::string& what) {
  size_t n = 0;
  for (size_t p = s.find(what); p != std::string::npos; p = s.find(what, p + 1)) ++n;
  return n;
}

} // namespace

TEST(GateDeck, ReadsPortsAndInstances) {
  chr::GateNetlist g = chr::parseGateVerilog(chainText());
  EXPECT_EQ(g.inputs, std::vector<std::string>{"in"});
  EXPECT_EQ(g.outputs, std::vector<std::string>{"out"});
  ASSERT_EQ(g.instances.size(), 3u);
  EXPECT_EQ(g.instances[1].name, "u2");
  EXPECT_EQ(g.instances[1].cell, "sky130_fd_sc_hd__lpflow_clkbufkapwr_2");
  EXPECT_EQ(g.instances[1].pins.at("A"), "n1");
  EXPECT_EQ(g.instances[1].pins.at("X"), "n2");
  EXPECT_EQ(chr::gateNode("Data[3]"), "n_data_3_");
  EXPECT_THROW(chr::parseGateVerilog("module top(input a, output y); assign y = a; endmodule"),
               UserError);
}

TEST(GateDeck, CarriesTheConditionOnEveryInstance) {
  YAPS_REQUIRE_KIT();
  chr::GateNetlist g = chr::parseGateVerilog(chainText());
  chr::GateDeckOptions o;
  o.condition = Condition{20, -10, 108};
  // Uncalibrated (the cc definition without its calibration): an error.
  EXPECT_THROW(chr::gateDeck(g, {{"in", {0, 10, 2}}}, o, "", "x", "t"), InternalError);
  o.delvto = chr::DelvtoMap(chr::VthDefinition::Model);
  const std::string deck = chr::gateDeck(g, {{"in", {0, 10, 2}}}, o, "", "x", "t");
  EXPECT_NE(deck.find(".temp 108"), std::string::npos);
  for (const char* x : {"@m.xu1.", "@m.xu2.", "@m.xu3."})
    EXPECT_GT(count(deck, std::string("alter ") + x), 0u) << x;
  // nfet +20 mV, pfet −(−10) mV: both polarities shifted.
  EXPECT_NE(deck.find("+ (0.02)"), std::string::npos);
  EXPECT_NE(deck.find("+ (0.01)"), std::string::npos);
  // The nominal condition applies no shift; a missing stimulus is named.
  o.condition = Condition{};
  EXPECT_EQ(chr::gateDeck(g, {{"in", {0}}}, o, "", "x", "t").find("alter @m."), std::string::npos);
  EXPECT_THROW(chr::gateDeck(g, {}, o, "", "x", "t"), UserError);
}
