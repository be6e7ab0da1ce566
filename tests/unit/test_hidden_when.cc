// SPDX-License-Identifier: Apache-2.0
// Hidden power's `when` states: the held states and their complement from the
// output function (and a latch's enable), and distinct entry names for the
// groups of one pin that differ only in `when`.
#include "char/Characteriser.hh"
#include "sens/EntryVector.hh"

#include <gtest/gtest.h>

#include <set>

using namespace yaps;

namespace {

liberty::Pin pin(const std::string &name, const std::string &dir,
                 const std::string &function = "") {
  liberty::Pin p;
  p.name = name;
  p.direction = dir;
  p.function = function;
  return p;
}

// lpflow_isobufsrc_4: X = !SLEEP & A.
liberty::Cell isobufsrc() {
  liberty::Cell c;
  c.name = "sky130_fd_sc_hd__lpflow_isobufsrc_4";
  c.pins = {pin("A", "input"), pin("SLEEP", "input"),
            pin("X", "output", "(!SLEEP&A)")};
  return c;
}

liberty::Table row(double v) {
  liberty::Table t;
  t.templateName = "power_inputs_1";
  t.index1 = {0.01, 1.5};
  t.values.resize(1, 2);
  t.values << v, 2 * v;
  return t;
}

} // namespace

TEST(HiddenWhen, IsolationCellStatesAndComplement) {
  liberty::Cell c = isobufsrc();
  chr::PinStates a = chr::hiddenPinStates(c, "A");
  ASSERT_EQ(a.held.size(), 1u);
  EXPECT_EQ(chr::whenMinterm(c, a.held[0]), "SLEEP");
  EXPECT_EQ(chr::whenOfStates(c, a.switching), "!SLEEP");
  chr::PinStates s = chr::hiddenPinStates(c, "SLEEP");
  ASSERT_EQ(s.held.size(), 1u);
  EXPECT_EQ(chr::whenMinterm(c, s.held[0]), "!A");
  EXPECT_EQ(chr::whenOfStates(c, s.switching), "A");
}

TEST(HiddenWhen, BufferHasNoHeldState) {
  liberty::Cell c;
  c.pins = {pin("A", "input"), pin("X", "output", "A")};
  chr::PinStates a = chr::hiddenPinStates(c, "A");
  EXPECT_TRUE(a.held.empty());
  EXPECT_EQ(a.switching.size(), 1u);
}

TEST(HiddenWhen, ThreeInputsJoinMinterms) {
  // X = A&B&C: A is held in three states, switches in one.
  liberty::Cell c;
  c.pins = {pin("A", "input"), pin("B", "input"), pin("C", "input"),
            pin("X", "output", "A&B&C")};
  chr::PinStates a = chr::hiddenPinStates(c, "A");
  EXPECT_EQ(chr::whenOfStates(c, a.held), "!B&!C|B&!C|!B&C");
  EXPECT_EQ(chr::whenOfStates(c, a.switching), "B&C");
}

TEST(HiddenWhen, LatchDataPin) {
  liberty::Cell c;
  c.pins = {pin("D", "input"), pin("SLEEP_B", "input"),
            pin("Q", "output", "IQ")};
  c.latch = liberty::Latch{"IQ", "IQN", "D", "SLEEP_B"};
  chr::PinStates d = chr::hiddenPinStates(c, "D");
  EXPECT_EQ(chr::whenOfStates(c, d.held), "!SLEEP_B");
  EXPECT_EQ(chr::whenOfStates(c, d.switching), "SLEEP_B");
  // The enable holds Q when it toggles on a D that Q holds; it switches Q
  // when it opens on the other D. Those states name the stored output.
  chr::PinStates e = chr::hiddenPinStates(c, "SLEEP_B");
  EXPECT_EQ(chr::whenOfStates(c, e.held), "!D&!Q|D&Q");
  EXPECT_EQ(chr::whenOfStates(c, e.switching), "!D&Q|D&!Q");
}

TEST(HiddenWhen, EntryNamesCarryTheWhen) {
  liberty::Cell c = isobufsrc();
  for (const char *when : {"SLEEP", "!SLEEP"}) {
    liberty::InternalPower ip;
    ip.relatedPgPin = "VPWR";
    ip.when = when;
    ip.risePower = row(0.01);
    ip.fallPower = row(0.02);
    c.pins[0].internalPowers.push_back(ip);
  }
  EntryVector e = flattenCell(c, "lpflow_isobufsrc_4");
  ASSERT_EQ(e.size(), 8);
  std::set<std::string> names;
  for (const auto &i : e.info)
    names.insert(i.name());
  EXPECT_EQ(names.size(), 8u);
  EXPECT_TRUE(names.count("lpflow_isobufsrc_4/A//VPWR/SLEEP/rise_power[0,1]"));
  EXPECT_TRUE(names.count("lpflow_isobufsrc_4/A//VPWR/!SLEEP/rise_power[0,1]"));
}
