// SPDX-License-Identifier: Apache-2.0
// Our Liberty read back by OpenSTA and Yosys: both must accept it without
// warnings. The library is the hand-written golden case, read by our reader
// and written again by our writer.
#include "liberty/LibertyReader.hh"
#include "liberty/LibertyWriter.hh"
#include "util/Process.hh"
#include "util/TempDir.hh"

#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>
#include <fstream>

using namespace yaps::liberty;
namespace fs = std::filesystem;

namespace {

const std::string sourceDir = YAPS_SOURCE_DIR;

// A fresh folder of its own, removed at the end unless YAPS_KEEP_FILES is set.
class TempDir {
public:
  const fs::path &path() const { return path_; }

private:
  yaps::ScopedTempDir dir_{"yaps_lib", std::getenv("YAPS_KEEP_FILES") != nullptr};
  fs::path path_{dir_.path()};
};

// Writes lib.lib (OpenSTA) and yaps.lib (Yosys) with our writer and returns
// the number of cells.
size_t writeLibrary(const fs::path &dir) {
  Group golden = parseLibertyFile(sourceDir + "/tests/cases/liberty/writer_golden.lib");
  LibraryHeader header = readHeader(golden);
  std::vector<Cell> cells;
  for (const std::string &name : cellNames(golden))
    cells.push_back(readCell(golden, name));
  WriteOptions options;
  options.libraryName = header.name;
  options.comments = {"Round-trip test library."};
  options.operatingConditionsName = "tt_025C_1v80";
  options.extraStringAttributes = {{"yaps_roundtrip", "1"}};
  std::ofstream out(dir / "yaps.lib");
  writeLiberty(out, header, cells, options);
  return cells.size();
}

bool onPath(const std::string &program) {
  const char *path = std::getenv("PATH");
  std::string p = path ? path : "";
  size_t i = 0;
  while (i <= p.size()) {
    size_t end = p.find(':', i);
    if (end == std::string::npos)
      end = p.size();
    if (::access((fs::path(p.substr(i, end - i)) / program).c_str(), X_OK) == 0)
      return true;
    i = end + 1;
  }
  return false;
}

} // namespace

TEST(LibertyRoundTrip, OpenStaReadsWithoutWarnings) {
  ASSERT_TRUE(onPath("sta")) << "OpenSTA's sta must be on PATH";
  TempDir dir;
  size_t cells = writeLibrary(dir.path());
  // OpenSTA takes the file from the environment, as sta/read_liberty.tcl says.
  ::setenv("YAPS_LIBERTY_FILE", (dir.path() / "yaps.lib").c_str(), 1);
  yaps::ProcessResult r = yaps::runProcess(
      {"sta", "-no_init", "-exit", sourceDir + "/sta/read_liberty.tcl"}, dir.path().string());
  EXPECT_EQ(r.exitCode, 0) << r.output;
  EXPECT_EQ(r.output.find("Warning"), std::string::npos) << r.output;
  EXPECT_EQ(r.output.find("Error"), std::string::npos) << r.output;
  EXPECT_NE(r.output.find("yaps: read " + std::to_string(cells) + " cells"),
            std::string::npos) << r.output;
}

TEST(LibertyRoundTrip, YosysReadsWithoutWarnings) {
  ASSERT_TRUE(onPath("yosys")) << "yosys must be on PATH";
  TempDir dir;
  size_t cells = writeLibrary(dir.path());
  yaps::ProcessResult r = yaps::runProcess(
      {"yosys", "-s", sourceDir + "/synth/read_liberty.ys"}, dir.path().string());
  EXPECT_EQ(r.exitCode, 0) << r.output;
  EXPECT_EQ(r.output.find("Warning"), std::string::npos) << r.output;
  EXPECT_EQ(r.output.find("ERROR"), std::string::npos) << r.output;
  EXPECT_NE(r.output.find("Imported " + std::to_string(cells) + " cell types"),
            std::string::npos) << r.output;
}

// A malformed file must fail in OpenSTA, so the first test is not vacuous.
TEST(LibertyRoundTrip, OpenStaReportsBrokenLibrary) {
  ASSERT_TRUE(onPath("sta")) << "OpenSTA's sta must be on PATH";
  TempDir dir;
  std::ofstream(dir.path() / "broken.lib")
      << "library(broken) {\n  cell(X) {\n    area : 1\n    pin(A) { direction : input; }\n";
  ::setenv("YAPS_LIBERTY_FILE", (dir.path() / "broken.lib").c_str(), 1);
  yaps::ProcessResult r = yaps::runProcess(
      {"sta", "-no_init", "-exit", sourceDir + "/sta/read_liberty.tcl"}, dir.path().string());
  EXPECT_NE(r.exitCode, 0) << r.output;
  EXPECT_NE(r.output.find("Error"), std::string::npos) << r.output;
}
