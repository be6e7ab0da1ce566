// SPDX-License-Identifier: Apache-2.0
// Yosys maps a small design onto every Liberty library written
// (synth/map.tcl): one design per one-cell library that uses that cell's
// function, and a power-domain design on the merged library of all cells.
// The libraries of the CI sample cells are written afresh (deck cache shared
// with SampleChar); the other four cells' are the committed samples/ files.
#include "char/CharFlow.hh"
#include "char/ModelFile.hh"
#include "util/Process.hh"

#include "TestEnv.hh"

#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <sstream>
#include <thread>

using namespace yaps;
namespace fs = std::filesystem;

namespace proof {

extern const std::string kSrc;
const std::string kSrc = YAPS_SOURCE_DIR;

fs::path workDir() {
  // One folder for the whole test process (the suite's tests share it).
  static const fs::path d = makeTempDir("yaps-ci-proof");
  return d;
}

// (short cell name, Liberty path) for all seven cells.
std::vector<std::pair<std::string, std::string>> writtenLibraries() {
  static const std::vector<std::string> fresh = {
      "lpflow_clkbufkapwr_2", "lpflow_isobufsrc_4", "lpflow_inputiso1n_1"};
  chr::FlowOptions fo;
  fo.runner.cacheDir = test::cacheDir();
  fo.runner.jobs = static_cast<int>(
      std::min(3u, std::max(1u, std::thread::hardware_concurrency())));
  chr::FlowResult r = chr::characterise(fresh, fo);
  std::vector<std::pair<std::string, std::string>> libs;
  const Condition nominal;
  for (const auto &c : r.cells) {
    std::string path = (workDir() / chr::libertyFileName(c.shortName, nominal)).string();
    chr::writeCellLibrary(path, r.header, c.cell, c.shortName, nominal,
                          chr::VthDefinition::ConstantCurrent, "characterised");
    libs.push_back({c.shortName, path});
  }
  for (const auto &cell : chr::missionCells())
    if (std::find(fresh.begin(), fresh.end(), cell) == fresh.end())
      libs.push_back({cell, kSrc + "/samples/" + chr::libertyFileName(cell, nominal)});
  return libs;
}

std::string mergedLibrary() {
  std::vector<std::string> paths;
  for (const auto &[cell, path] : writtenLibraries())
    paths.push_back(path);
  std::string out = (workDir() / "yaps_lpflow_merged.lib").string();
  chr::writeMergedLibrary(paths, out, "yaps_lpflow_merged");
  return out;
}

ProcessResult mapDesign(const std::string &lib, const std::string &design,
                        const std::string &mapped, const std::string &mapper) {
  ::setenv("YAPS_LIBERTY_FILE", lib.c_str(), 1);
  ::setenv("YAPS_DESIGN", design.c_str(), 1);
  ::setenv("YAPS_MAPPED", mapped.c_str(), 1);
  ::setenv("YAPS_MAPPER", mapper.c_str(), 1);
  return runProcess({"yosys", "-c", kSrc + "/synth/map.tcl"}, workDir().string());
}

std::string readFile(const std::string &path) {
  std::ifstream in(path);
  std::stringstream ss;
  ss << in.rdbuf();
  return ss.str();
}

} // namespace proof

namespace {

class Synth : public ::testing::Test {
protected:
  void SetUp() override {
    YAPS_REQUIRE_KIT();
  }
};

// Yosys warnings that are about the design or the host, not the library's
// syntax: the latch the latch design asks for, ABC's note that a network
// without flip-flops is combinational, ABC's note that seven lpflow cells hold
// no plain AND2/NAND2/OR2/NOR2 (true: it maps with AND-NOT/OR-NOT cells), a
// scl cache in /tmp shared with other users, and Yosys' closing count.
bool expectedWarning(const std::string &line) {
  return line.find("Latch inferred") != std::string::npos ||
         line.find("The network is combinational") != std::string::npos ||
         line.find("cannot detect the AND2, NAND2, OR2, and NOR2") != std::string::npos ||
         line.find("unique messages") != std::string::npos ||
         line.find("yosys-liberty-scl-cache") != std::string::npos ||
         line.find("Merged scl conversion failed") != std::string::npos;
}

void expectCleanLog(const ProcessResult &r, const std::string &what) {
  EXPECT_EQ(r.exitCode, 0) << what << "\n" << r.output;
  EXPECT_EQ(r.output.find("ERROR"), std::string::npos) << what << "\n" << r.output;
  std::istringstream in(r.output);
  for (std::string line; std::getline(in, line);)
    if (line.find("Warning") != std::string::npos && !expectedWarning(line))
      ADD_FAILURE() << what << ": " << line;
}

TEST_F(Synth, EveryOneCellLibraryMapsItsFunction) {
  for (const auto &[cell, lib] : proof::writtenLibraries()) {
    std::string design = proof::kSrc + "/tests/cases/designs/" +
                         cell.substr(std::string("lpflow_").size()) + ".v";
    std::string mapped = (proof::workDir() / ("mapped_" + cell + ".v")).string();
    ProcessResult r = proof::mapDesign(lib, design, mapped, "extract");
    expectCleanLog(r, cell);
    std::string net = proof::readFile(mapped);
    EXPECT_NE(net.find("sky130_fd_sc_hd__" + cell + " "), std::string::npos)
        << cell << "\n" << net;
    std::cout << cell << ": mapped onto its one-cell library\n";
  }
}

TEST_F(Synth, MergedLibraryMapsIsolationDesign) {
  std::string lib = proof::mergedLibrary();
  std::string mapped = (proof::workDir() / "mapped_iso_domain.v").string();
  ProcessResult r = proof::mapDesign(
      lib, proof::kSrc + "/tests/cases/designs/iso_domain.v", mapped, "abc");
  expectCleanLog(r, "iso_domain");
  std::string net = proof::readFile(mapped);
  for (const auto &cell : chr::missionCells())
    EXPECT_NE(net.find("sky130_fd_sc_hd__" + cell + " "), std::string::npos) << cell;
  // ABC mapped the plain logic (y and ~sleep) onto our cells: instances
  // that Yosys named, besides the hand-instantiated ones.
  EXPECT_NE(net.find(" _1_ ("), std::string::npos) << net;
  std::cout << net;
}

TEST_F(Synth, OpenStaReadsMergedLibraryWithoutWarning) {
  std::string lib = proof::mergedLibrary();
  ::setenv("YAPS_LIBERTY_FILE", lib.c_str(), 1);
  ProcessResult r = runProcess(
      {"sta", "-no_init", "-exit", proof::kSrc + "/sta/read_liberty.tcl"});
  EXPECT_EQ(r.exitCode, 0) << r.output;
  EXPECT_EQ(r.output.find("Warning"), std::string::npos) << r.output;
  EXPECT_EQ(r.output.find("Error"), std::string::npos) << r.output;
  EXPECT_NE(r.output.find("yaps: read 7 cells"), std::string::npos) << r.output;
}

} // namespace
