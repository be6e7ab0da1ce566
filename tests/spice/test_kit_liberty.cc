// SPDX-License-Identifier: Apache-2.0
// The structural check against the kit's own Liberty files: every corner of
// sky130_fd_sc_hd reads (units, numbers, nesting, one cell a name) and every
// cell passes every check, so the bounds of liberty/LibertyCheck.hh hold for
// the tables of the field, not only for Yaps's.
#include "TestEnv.hh"
#include "liberty/LibertyCheck.hh"
#include "liberty/LibertyParser.hh"
#include "liberty/LibertyReader.hh"
#include "spice/NgspiceRunner.hh"

#include <gtest/gtest.h>

#include <filesystem>

using namespace yaps;
namespace fs = std::filesystem;

TEST(KitLiberty, EveryCornerReadsAndPassesTheStructuralCheck) {
  YAPS_REQUIRE_KIT();
  const fs::path dir = fs::path(spice::pdkRoot()) / "libs.ref/sky130_fd_sc_hd/lib";
  size_t files = 0, cells = 0;
  for (const auto &e : fs::directory_iterator(dir)) {
    if (e.path().extension() != ".lib")
      continue;
    const liberty::Group lib = liberty::parseLibertyFile(e.path().string());
    const liberty::LibraryHeader h = liberty::readHeader(lib);
    std::vector<liberty::Cell> all;
    for (const std::string &name : liberty::cellNames(lib))
      all.push_back(liberty::readCell(lib, name));
    const auto problems = liberty::checkLibrary(h, all);
    EXPECT_TRUE(problems.empty()) << e.path() << "\n" << liberty::formatProblems(problems);
    EXPECT_GT(all.size(), 400u) << e.path();
    ++files;
    cells += all.size();
  }
  EXPECT_EQ(files, 18u);
  std::cout << files << " corner files, " << cells << " cells checked\n";
}
