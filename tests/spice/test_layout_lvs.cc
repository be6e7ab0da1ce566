// SPDX-License-Identifier: Apache-2.0
// LVS of the seven lpflow cells (Magic's extraction of the kit's layout
// against the kit's CDL, under the kit's Netgen setup), and planted
// schematics of lpflow_clkbufkapwr_2 in tests/cases/layout/ that must fail
// and name what was changed, beside the unmodified copy that must match.
#include "layout/CellLvs.hh"
#include "spice/DeckTemplate.hh"
#include "spice/NgspiceRunner.hh"
#include "util/Message.hh"
#include "util/TempDir.hh"

#include "TestEnv.hh"

#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>
#include <functional>
#include <iostream>
#include <sstream>

using namespace yaps;
using namespace yaps::layout;
namespace fs = std::filesystem;

namespace {

const std::string kClkbuf = "sky130_fd_sc_hd__lpflow_clkbufkapwr_2";

std::string fixture(const std::string &name) {
  return std::string(YAPS_SOURCE_DIR) + "/tests/cases/layout/" + name;
}

bool keepFiles() { return std::getenv("YAPS_KEEP_FILES") != nullptr; }

LvsResult lvsWith(const std::string &schematic, const std::string &workDir) {
  LvsOptions o;
  o.schematicNetlist = schematic;
  LvsResult r = runCellLvs(kClkbuf, workDir, o);
  std::cout << formatLvs(r);
  return r;
}

// The device cards of the kit's plain SPICE netlist for a cell: an account
// of its transistors made apart from both sides of the comparison.
int kitSpiceTransistors(const std::string &cell) {
  const std::string subckt =
      netgenSubckt(spice::readTextFile(spice::cellSpicePath()), cell);
  std::istringstream in(subckt);
  int n = 0;
  for (std::string line; std::getline(in, line);)
    n += !line.empty() && line[0] == 'X';
  return n;
}

// The cards of the cell's .subckt that differ between two netlist files.
int differingCards(const std::string &a, const std::string &b) {
  std::istringstream ia(netgenSubckt(spice::readTextFile(a), kClkbuf));
  std::istringstream ib(netgenSubckt(spice::readTextFile(b), kClkbuf));
  int n = 0;
  std::string la, lb;
  while (std::getline(ia, la) && std::getline(ib, lb))
    n += la != lb;
  EXPECT_TRUE(ia.eof() || !std::getline(ib, lb)) << "card counts differ: " << a << " " << b;
  return n;
}

TEST(LayoutLvs, EveryLpflowCellMatchesTheKitCdl) {
  YAPS_REQUIRE_KIT();
  ScopedTempDir dir("yaps-lvs", keepFiles());
  const std::vector<std::string> cells{"inputiso0p_1",      "inputiso1n_1",  "isobufsrc_4",
                                       "isobufsrckapwr_16", "clkbufkapwr_2", "clkinvkapwr_8",
                                       "inputisolatch_1"};
  for (const auto &shortName : cells) {
    const std::string cell = "sky130_fd_sc_hd__lpflow_" + shortName;
    const LvsResult r = runCellLvs(cell, dir.path());
    std::cout << formatLvs(r);
    std::cout << "[lvs] " << cell << ": " << r.layoutTransistors << " transistors, "
              << r.layoutDevices << " devices and " << r.layoutNets
              << " nets compared, Magic " << r.extractSeconds << " s, Netgen "
              << r.netgenSeconds << " s\n";
    EXPECT_TRUE(r.match()) << formatLvs(r);
    EXPECT_EQ(r.verdict, "Circuits match uniquely.") << cell;
    EXPECT_FALSE(r.propertyErrors) << cell;
    EXPECT_TRUE(r.differences.empty()) << formatLvs(r);
    EXPECT_EQ(r.schematicSource, kitCdlPath());
    // Three accounts of the transistors: Magic's cards, the CDL's devices
    // counted with m, the kit's plain SPICE netlist.
    EXPECT_EQ(r.layoutTransistors, r.schematicFingers) << cell;
    EXPECT_EQ(r.layoutTransistors, kitSpiceTransistors(cell)) << cell;
    EXPECT_GE(r.layoutTransistors, 2) << cell;
    // Netgen's counts after merging parallel fingers.
    EXPECT_EQ(r.layoutDevices, r.schematicDevices) << cell;
    EXPECT_EQ(r.layoutNets, r.schematicNets) << cell;
    EXPECT_GT(r.layoutDevices, 0) << cell;
    EXPECT_LE(r.layoutDevices, r.layoutTransistors) << cell;
    EXPECT_EQ(r.layoutPins, r.schematicPins) << cell;
    EXPECT_TRUE(fs::exists(r.report)) << cell;
  }
}

TEST(LayoutLvs, TheUnmodifiedFixtureMatchesAndEachPlantedOneHoldsOneChange) {
  YAPS_REQUIRE_KIT();
  const std::string kit = fixture("lvs_clkbufkapwr_2_kit.spice");
  // The fixture is the kit's .subckt, card for card.
  EXPECT_EQ(netgenSubckt(spice::readTextFile(kit), kClkbuf),
            netgenSubckt(spice::readTextFile(kitCdlPath()), kClkbuf));
  EXPECT_EQ(differingCards(kit, fixture("lvs_clkbufkapwr_2_long_l.spice")), 1);
  EXPECT_EQ(differingCards(kit, fixture("lvs_clkbufkapwr_2_pins_swapped.spice")), 1);
  EXPECT_EQ(differingCards(kit, fixture("lvs_clkbufkapwr_2_pins_rewired.spice")), 4);

  ScopedTempDir dir("yaps-lvs-kitcopy", keepFiles());
  const LvsResult r = lvsWith(kit, dir.path());
  EXPECT_TRUE(r.match()) << formatLvs(r);
  EXPECT_EQ(r.verdict, "Circuits match uniquely.");
  EXPECT_TRUE(r.differences.empty());
  EXPECT_EQ(r.schematicSource, kit);
  EXPECT_EQ(r.layoutTransistors, 6);
  EXPECT_EQ(r.schematicFingers, 6);
}

TEST(LayoutLvs, ADoubledLengthFailsAndNamesTheDeviceAndBothLengths) {
  YAPS_REQUIRE_KIT();
  ScopedTempDir dir("yaps-lvs-long-l", keepFiles());
  const LvsResult r = lvsWith(fixture("lvs_clkbufkapwr_2_long_l.spice"), dir.path());
  EXPECT_FALSE(r.match());
  EXPECT_FALSE(r.netgenMatch);
  EXPECT_TRUE(r.propertyErrors);
  // The topology matches; the length does not.
  EXPECT_EQ(r.verdict, "Circuits match uniquely.");
  const LvsDifference *d = r.first(LvsDifferenceKind::Property);
  ASSERT_NE(d, nullptr) << formatLvs(r);
  EXPECT_EQ(d->schematic, "MMIP0");
  EXPECT_EQ(d->model, "sky130_fd_pr__pfet_01v8_hvt");
  EXPECT_EQ(d->property, "l");
  EXPECT_DOUBLE_EQ(std::stod(d->layoutValue), 0.15);
  EXPECT_DOUBLE_EQ(std::stod(d->schematicValue), 0.3);
  EXPECT_EQ(r.differences.size(), 1u) << formatLvs(r);
  EXPECT_NE(formatLvs(r).find("MMIP0"), std::string::npos);
}

TEST(LayoutLvs, PinsSwappedInTheSubcktLineFailAndAreNamed) {
  YAPS_REQUIRE_KIT();
  ScopedTempDir dir("yaps-lvs-swapped", keepFiles());
  const LvsResult r = lvsWith(fixture("lvs_clkbufkapwr_2_pins_swapped.spice"), dir.path());
  EXPECT_FALSE(r.match());
  // Netgen pairs pins by name, so it passes a reordered .subckt line; the
  // order check names the two pins.
  EXPECT_TRUE(r.netgenMatch);
  EXPECT_EQ(r.verdict, "Circuits match uniquely.");
  ASSERT_EQ(r.differences.size(), 2u) << formatLvs(r);
  for (const auto &d : r.differences)
    EXPECT_EQ(d.kind, LvsDifferenceKind::PinOrder);
  EXPECT_EQ(r.differences[0].layout, "A");
  EXPECT_EQ(r.differences[0].schematic, "X");
  EXPECT_EQ(r.differences[1].layout, "X");
  EXPECT_EQ(r.differences[1].schematic, "A");
  EXPECT_EQ(r.layoutPins.front(), "A");
  EXPECT_EQ(r.schematicPins.front(), "X");
}

TEST(LayoutLvs, PinsRewiredInTheDevicesFailInNetgenAndAreNamed) {
  YAPS_REQUIRE_KIT();
  ScopedTempDir dir("yaps-lvs-rewired", keepFiles());
  const LvsResult r = lvsWith(fixture("lvs_clkbufkapwr_2_pins_rewired.spice"), dir.path());
  EXPECT_FALSE(r.match());
  EXPECT_FALSE(r.netgenMatch);
  EXPECT_EQ(r.verdict, "Top level cell failed pin matching.");
  const LvsDifference *d = r.first(LvsDifferenceKind::Pin);
  ASSERT_NE(d, nullptr) << formatLvs(r);
  EXPECT_TRUE((d->layout == "A" && d->schematic == "X") ||
              (d->layout == "X" && d->schematic == "A"))
      << formatLvs(r);
  EXPECT_EQ(r.first(LvsDifferenceKind::PinOrder), nullptr);
}

// The directory on PATH that holds `program`.
std::string directoryOf(const std::string &program) {
  std::istringstream path(std::getenv("PATH") ? std::getenv("PATH") : "");
  for (std::string d; std::getline(path, d, ':');)
    if (!d.empty() && fs::exists(fs::path(d) / program))
      return d;
  return "";
}

// Sets PATH for the scope and puts the old one back.
class ScopedPath {
public:
  explicit ScopedPath(const std::string &path) : old_(std::getenv("PATH")) {
    ::setenv("PATH", path.c_str(), 1);
  }
  ~ScopedPath() { ::setenv("PATH", old_.c_str(), 1); }

private:
  std::string old_;
};

template <class E> std::string messageOf(const std::function<void()> &f) {
  try {
    f();
  } catch (const E &e) {
    return e.what();
  }
  return "";
}

TEST(LayoutLvs, BadInputAndFailedToolsAreNamed) {
  YAPS_REQUIRE_KIT();
  ScopedTempDir dir("yaps-lvs-errors", keepFiles());
  std::string m = messageOf<UserError>(
      [&] { runCellLvs("sky130_fd_sc_hd__lpflow_nocell_1", dir.path()); });
  EXPECT_NE(m.find("LAY-0020"), std::string::npos) << m;
  EXPECT_NE(m.find("lpflow_nocell_1"), std::string::npos) << m;

  LvsOptions other;
  other.schematicNetlist = fixture("lvs_clkbufkapwr_2_kit.spice");
  m = messageOf<UserError>([&] {
    runCellLvs("sky130_fd_sc_hd__lpflow_clkinvkapwr_8", dir.path(), other);
  });
  EXPECT_NE(m.find("LAY-0022"), std::string::npos) << m;
  EXPECT_NE(m.find("lvs_clkbufkapwr_2_kit.spice"), std::string::npos) << m;
  EXPECT_NE(m.find("lpflow_clkinvkapwr_8"), std::string::npos) << m;

  // No Magic on PATH: the extraction step fails, by name.
  {
    ScopedTempDir empty("yaps-lvs-nopath");
    ScopedPath path(empty.path() + ":/usr/bin:/bin");
    m = messageOf<InternalError>([&] { runCellLvs(kClkbuf, dir.path()); });
  }
  EXPECT_NE(m.find("LAY-0023"), std::string::npos) << m;
  EXPECT_NE(m.find(kClkbuf), std::string::npos) << m;
  EXPECT_NE(m.find("Magic extraction"), std::string::npos) << m;

  // Magic but no Netgen: the comparison step fails, by name.
  const std::string magicDir = directoryOf("magic");
  ASSERT_FALSE(magicDir.empty());
  {
    ScopedTempDir onlyMagic("yaps-lvs-onlymagic");
    fs::create_symlink(fs::path(magicDir) / "magic", fs::path(onlyMagic.path()) / "magic");
    ScopedPath path(onlyMagic.path() + ":/usr/bin:/bin");
    ASSERT_EQ(directoryOf("netgen"), "") << "netgen is on /usr/bin or /bin";
    m = messageOf<InternalError>([&] { runCellLvs(kClkbuf, dir.path()); });
  }
  EXPECT_NE(m.find("LAY-0025"), std::string::npos) << m;
  EXPECT_NE(m.find(kClkbuf), std::string::npos) << m;
  EXPECT_NE(m.find("Netgen failed"), std::string::npos) << m;
}

} // namespace
