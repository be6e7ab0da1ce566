// SPDX-License-Identifier: Apache-2.0
// The two rewrites of the extraction path, on small texts: the tech copy
// that keeps only the wiring's resistance, and the shorting of resistors
// below 1 ohm; each just past and just inside what it changes.
#include "char/CellNetlist.hh"
#include "char/LayoutExtractor.hh"

#include <gtest/gtest.h>

using namespace yaps;

TEST(LayoutExtract, WiringTechZeroesDiffusionContactsAndWellsOfTheTypicalCorner) {
  const std::string tech = "extract\n"
                           " variants (),(orig),(si)\n"
                           " resist (pwell,isosub)/well     4400000\n"
                           " resist (nwell)/well             950000\n"
                           " resist (*ndiff,nsd)/active \t 120000\n"
                           " resist (*pdiff,*psd)/active\t 197000\n"
                           " resist ndiffres/active \t120000 0.5\n"
                           " resist (allli)/locali\t\t 12800\n"
                           " resist (allm1)/metal1\t\t   125\n"
                           " contact ndc,nsc\t\t185000\n"
                           " contact pdc,psc\t\t585000\n"
                           " contact pc,xpc\t\t\t152000\n"
                           " contact mcon\t\t\t  9300\n"
                           " variants (hrhc),(hrlc)\n"
                           " resist (*ndiff,nsd)/active 150000\n"
                           " contact pdc,psc 700000\n"
                           "end\n";
  const std::string w = chr::wiringResistanceTech(tech);
  for (const char *zeroed :
       {" resist (pwell,isosub)/well 0\n", " resist (nwell)/well 0\n",
        " resist (*ndiff,nsd)/active 0\n", " resist (*pdiff,*psd)/active 0\n",
        " contact ndc,nsc 0\n", " contact pdc,psc 0\n"})
    EXPECT_NE(w.find(zeroed), std::string::npos) << zeroed;
  // A diffusion resistor device, the wiring and the poly contact keep theirs,
  // and so does every other corner.
  for (const char *kept :
       {" resist ndiffres/active \t120000 0.5\n", " resist (allli)/locali\t\t 12800\n",
        " resist (allm1)/metal1\t\t   125\n", " contact pc,xpc\t\t\t152000\n",
        " contact mcon\t\t\t  9300\n", " resist (*ndiff,nsd)/active 150000\n",
        " contact pdc,psc 700000\n"})
    EXPECT_NE(w.find(kept), std::string::npos) << kept;
}

TEST(LayoutExtract, ResistorsBelowOneOhmAreShortedNamedNetsKeptApart) {
  const std::string text = ".subckt c A VPWR VPB X\n"
                           "X0 X.t0 A.t1 VPWR.t0 VPB.t0 sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n"
                           "R0 X X.t0 0.999\n"
                           "R1 A A.t1 1.0\n"
                           "R2 VPWR.t0 VPWR 0.02\n"
                           "R3 VPB.t0 VPB 0.5\n"
                           "R4 VPWR VPB 0.1\n"
                           "C0 X.t0 VPWR.t0 1f\n"
                           ".ends\n";
  const std::string s = chr::shortSmallResistors(text, chr::kShortedResistorOhms);
  // 0.999 ohm goes, 1.0 ohm stays; the device and capacitor follow the merge;
  // two ports tied by a small resistor stay two nets. Elements are written
  // oriented, sorted and renumbered.
  EXPECT_EQ(s, ".subckt c A VPWR VPB X\n"
               "X0 X A.t1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n"
               "R0 A A.t1 1.0\n"
               "R1 VPB VPWR 0.1\n"
               "C0 VPWR X 1f\n"
               ".ends\n");
  // Magic's run-to-run order does not change the text.
  const std::string shuffled = ".subckt c A VPWR VPB X\n"
                               "X0 X.t0 A.t1 VPWR.t0 VPB.t0 sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n"
                               "R7 VPWR VPB 0.1\n"
                               "R3 VPB.t0 VPB 0.5\n"
                               "R9 A.t1 A 1.0\n"
                               "R2 VPWR.t0 VPWR 0.02\n"
                               "R5 X X.t0 0.999\n"
                               "C4 VPWR.t0 X.t0 1f\n"
                               ".ends\n";
  EXPECT_EQ(chr::shortSmallResistors(shuffled, chr::kShortedResistorOhms), s);
  // The characteriser reads the devices on their nets either way.
  const chr::CellNetlist net = chr::CellNetlist::parse(text, "c", "test");
  ASSERT_EQ(net.devices().size(), 1u);
  EXPECT_EQ(net.devices()[0].drain, "X");
  EXPECT_EQ(net.devices()[0].gate, "A");
  EXPECT_EQ(net.nodesOf("A"), (std::vector<std::string>{"A.t1"}));
}
