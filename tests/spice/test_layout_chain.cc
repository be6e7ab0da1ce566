// SPDX-License-Identifier: Apache-2.0
// The layout path as a chain of checks (docs/layout.md): `yaps char
// --netlist-source extracted` stops at the step that fails, naming the
// step, the cell and the first fault, and writes no Liberty; the 10% gate on
// the extracted timing median fails one cell just past it while the others
// pass, and passes it just inside.
#include "TestEnv.hh"
#include "char/CharFlow.hh"
#include "char/Compare.hh"
#include "spice/DeckTemplate.hh"
#include "liberty/LibertyParser.hh"
#include "liberty/LibertyReader.hh"
#include "char/ModelFile.hh"
#include "util/Gates.hh"
#include "verify/Reference.hh"
#include "util/Process.hh"

#include <gtest/gtest.h>

#include <filesystem>
#include <iostream>
#include <sstream>

using namespace yaps;
namespace fs = std::filesystem;

namespace {

const std::string kCases = std::string(YAPS_SOURCE_DIR) + "/tests/cases/layout/";

ProcessResult extractedChar(const std::vector<std::string> &extra, const fs::path &out) {
  std::vector<std::string> argv{YAPS_BIN, "char", "--cells", "lpflow_clkbufkapwr_2",
                                "--netlist-source", "extracted", "--jobs", "2",
                                "--cache", test::cacheDir(), "--out", out.string()};
  argv.insert(argv.end(), extra.begin(), extra.end());
  return runProcess(argv);
}

} // namespace

TEST(LayoutChain, EachStepStopsTheRunNamingCellAndFirstFault) {
  YAPS_REQUIRE_KIT();
  const fs::path dir = makeTempDir("yaps-chain");
  struct Case {
    std::string option, file, id, names;
  };
  const std::vector<Case> cases{
      {"--layout", "lpflow_clkbufkapwr_2_li1_below_rule.mag", "[ERROR LAY-0040]",
       "Local interconnect width < 0.17um (li.1) at (1.725, 0.825)-(1.735, 0.995) um"},
      {"--lvs-netlist", "lvs_clkbufkapwr_2_long_l.spice", "[ERROR LAY-0041]",
       "schematic 'MMIP0', l 0.15 against 0.3"},
      {"--lvs-netlist", "lvs_clkbufkapwr_2_pins_swapped.spice", "[ERROR LAY-0041]",
       "pin order layout 'A' schematic 'X'"},
      {"--lvs-netlist", "lvs_clkbufkapwr_2_pins_rewired.spice", "[ERROR LAY-0041]", "pin"},
  };
  for (const Case &c : cases) {
    const fs::path out = dir / c.file;
    ProcessResult r =
        extractedChar({c.option, "lpflow_clkbufkapwr_2=" + kCases + c.file}, out);
    EXPECT_EQ(r.exitCode, 2) << c.file << "\n" << r.output;
    EXPECT_NE(r.output.find(c.id + " cell lpflow_clkbufkapwr_2: "), std::string::npos)
        << r.output;
    EXPECT_NE(r.output.find(c.names), std::string::npos) << r.output;
    EXPECT_NE(r.output.find("the layout is not characterised"), std::string::npos);
    EXPECT_TRUE(fs::is_empty(out)) << c.file << ": a Liberty was written";
  }
  // The files just inside each check go through the chain to a Liberty.
  for (const auto &[option, file] :
       std::vector<std::pair<std::string, std::string>>{
           {"--layout", "lpflow_clkbufkapwr_2_li1_at_rule.mag"},
           {"--lvs-netlist", "lvs_clkbufkapwr_2_kit.spice"}}) {
    const fs::path out = dir / (file + ".ok");
    ProcessResult r = extractedChar({option, "lpflow_clkbufkapwr_2=" + kCases + file}, out);
    EXPECT_EQ(r.exitCode, 0) << file << "\n" << r.output;
    EXPECT_NE(r.output.find("[INFO LAY-0042] cell lpflow_clkbufkapwr_2: DRC clean"),
              std::string::npos)
        << r.output;
    EXPECT_TRUE(fs::exists(out / "lpflow_clkbufkapwr_2__n+0mV_p+0mV_25C.lib")) << r.output;
  }
  fs::remove_all(dir);
}

// The gate on the extracted timing median, at the check itself
// (compareWithShipped's verdict): the kit's own tables of three cells as
// "ours", each timing entry moved by a chosen fraction; one cell just past
// 10% fails alone, just inside it passes.
TEST(LayoutChain, TenPercentGateFailsOneCellJustPastAndPassesJustInside) {
  YAPS_REQUIRE_KIT();
  const liberty::Group kit = liberty::parseLibertyFile(chr::shippedLibertyPath());
  const double limit = gate("extracted.timing_median").limit;
  ASSERT_DOUBLE_EQ(limit, 0.10);
  auto planted = [&](double past) {
    chr::FlowResult r;
    r.header = liberty::readHeader(kit);
    for (const char *name : {"lpflow_clkbufkapwr_2", "lpflow_inputiso1n_1", "lpflow_clkinvkapwr_8"}) {
      chr::CellResult c;
      c.shortName = name;
      c.reference = liberty::readCell(kit, chr::fullCellName(name));
      c.cell = c.reference;
      // Every delay and transition off by the fraction: 5% on two cells,
      // 10% +- 1e-6 on lpflow_inputiso1n_1.
      const double f = c.shortName == "lpflow_inputiso1n_1" ? limit + past : 0.05;
      for (auto &pin : c.cell.pins)
        for (auto &arc : pin.timings)
          for (auto &[kind, t] : arc.tables)
            if (kind == "cell_rise" || kind == "cell_fall" || kind == "rise_transition" ||
                kind == "fall_transition")
              t.values *= 1 + f;
      r.cells.push_back(c);
    }
    return chr::compareWithShipped(r, true);
  };
  const chr::CompareSummary past = planted(1e-6), inside = planted(-1e-6);
  ASSERT_EQ(past.cells.size(), 3u);
  EXPECT_FALSE(past.pass);
  for (const auto &c : past.cells) {
    EXPECT_EQ(c.pass, c.cell != "lpflow_inputiso1n_1") << c.cell << " " << c.timingMedian;
    EXPECT_NEAR(c.timingMedian, c.cell == "lpflow_inputiso1n_1" ? 0.100001 : 0.05, 1e-9);
  }
  EXPECT_TRUE(inside.pass);
  for (const auto &c : inside.cells)
    EXPECT_TRUE(c.pass) << c.cell << " " << c.timingMedian;
}

// CI's sample of the chain (the full study of all seven cells is
// reports/vs_shipped_extracted.md): two cells, one of them a KAPWR cell,
// from their layouts through DRC, LVS and R and C extraction to Liberty,
// each within the 10% timing and 35% power medians against the kit's tables;
// then the independent reference plays one extracted Liberty back against
// the same extracted netlist.
TEST(LayoutChain, TwoCellsFromTheirLayoutsWithinTheGates) {
  YAPS_REQUIRE_KIT();
  const std::vector<std::string> cells{"lpflow_clkbufkapwr_2", "lpflow_clkinvkapwr_8"};
  chr::FlowOptions fo;
  fo.netlistSource = "extracted";
  fo.runner.cacheDir = test::cacheDir();
  fo.runner.progress = false;
  const fs::path dir = makeTempDir("yaps-chain-two");
  // The netlist the chain gives is the layout's: resistors of every net and
  // the junction areas of every device.
  const std::string rc = chr::extractedNetlist(cells[0], fo, dir.string());
  const std::string text = spice::readTextFile(rc);
  // The same layout gives the same text (Magic's own order varies from run
  // to run): the decks' hashes, and so the cache, repeat.
  const fs::path again = dir / "again";
  fs::create_directories(again);
  EXPECT_EQ(spice::readTextFile(chr::extractedNetlist(cells[0], fo, again.string())), text);
  // The wiring's resistors: the input's poly and the output's li1 have
  // theirs; the wells have none (chr::wiringResistanceTech).
  size_t onInput = 0, onOutput = 0, onWells = 0;
  std::istringstream lines(text);
  for (std::string l; std::getline(lines, l);) {
    if (l.empty() || l[0] != 'R')
      continue;
    onInput += l.find(" A.") != std::string::npos || l.find(" A ") != std::string::npos;
    onOutput += l.find(" X.") != std::string::npos || l.find(" X ") != std::string::npos;
    onWells += l.find("VPB") != std::string::npos || l.find("VNB") != std::string::npos;
  }
  EXPECT_GT(onInput, 0u) << rc;
  EXPECT_GT(onOutput, 0u) << rc;
  EXPECT_EQ(onWells, 0u) << rc;
  EXPECT_NE(text.find(" ad="), std::string::npos);

  const chr::FlowResult r = chr::characterise(cells, fo);
  const chr::CompareSummary s = chr::compareWithShipped(r, true);
  std::cout << chr::formatCompareSummary(s);
  ASSERT_EQ(s.cells.size(), 2u);
  for (const auto &c : s.cells) {
    EXPECT_LE(c.timingMedian, gate("extracted.timing_median").limit) << c.cell;
    EXPECT_LE(c.powerMedian, gate("shipped.power_median").limit) << c.cell;
    EXPECT_GT(c.timingMedian, 0.0) << c.cell; // the layout's numbers, not the kit's
  }
  EXPECT_TRUE(s.pass);

  const auto &first = r.cells.front();
  const std::string lib = (dir / chr::libertyFileName(first.shortName, fo.charOptions.condition)).string();
  chr::writeCellLibrary(lib, r.header, first.cell, first.shortName, fo.charOptions.condition,
                        fo.charOptions.delvto.definition(), "characterised");
  verify::VerifyOptions vo;
  vo.runner = fo.runner;
  vo.netlistSource = "extracted";
  vo.entries = 0; // corners and centre of every table
  const verify::VerifyResult v = verify::verifyFile(lib, vo);
  std::cout << verify::formatVerify({v}, false);
  // Every entry type of the file is played back: timing, energies, leakage, capacitance.
  for (const char *type : {"cell_rise", "cell_fall", "rise_transition", "fall_transition",
                           "rise_power", "fall_power", "leakage_power", "capacitance"})
    EXPECT_FALSE(v.find(type).empty()) << type;
  EXPECT_TRUE(v.pass());
  fs::remove_all(dir);
}
