// SPDX-License-Identifier: Apache-2.0
// Bad command-line input ends before any deck runs: exit 2, an id'd message
// that names the option and what was expected, and nothing written. Each
// case is the input a user mistyped, just past what the option takes.
#include "TestEnv.hh"
#include "util/Process.hh"
#include "util/TempDir.hh"

#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>

using namespace yaps;
namespace fs = std::filesystem;

namespace {

struct CliRun {
  int code;
  std::string output;
};

// Runs yaps in a fresh folder, so that a case that wrongly went on would
// leave its Liberty or its `out` folder there to be seen.
CliRun runYaps(std::vector<std::string> args, const std::string &dir) {
  args.insert(args.begin(), YAPS_BIN);
  ProcessResult r = runProcess(args, dir);
  return {r.exitCode, r.output};
}

class CliInput : public ::testing::Test {
protected:
  void SetUp() override { dir_ = makeTempDir("yaps-cli-test"); }
  void TearDown() override { fs::remove_all(dir_); }
  // Exit 2, the message id, the words that name the input, no output folder.
  void expectRefused(const std::vector<std::string> &args, const std::string &id,
                     const std::string &names) {
    CliRun r = runYaps(args, dir_);
    EXPECT_EQ(r.code, 2) << r.output;
    EXPECT_NE(r.output.find(id), std::string::npos) << r.output;
    EXPECT_NE(r.output.find(names), std::string::npos) << r.output;
    EXPECT_FALSE(fs::exists(fs::path(dir_) / "out")) << "a refused run wrote its out folder";
  }
  std::string dir_;
};

} // namespace

TEST_F(CliInput, NonFiniteConditionIsRefusedByName) {
  expectRefused({"char", "--cells", "lpflow_clkbufkapwr_2", "--dvthn", "nan"}, "[ERROR CLI-0041]",
                "--dvthn: 'nan' is not a finite number");
  expectRefused({"char", "--cells", "lpflow_clkbufkapwr_2", "--dvthp", "-inf"}, "[ERROR CLI-0041]",
                "--dvthp: '-inf' is not a finite number");
  expectRefused({"char", "--cells", "lpflow_clkbufkapwr_2", "--temp", "nan"}, "[ERROR CLI-0041]",
                "--temp: 'nan' is not a finite number");
  expectRefused({"predict", "--cells", "lpflow_clkbufkapwr_2", "--temp", "1e999"},
                "[ERROR CLI-0041]", "--temp: '1e999' is not a finite number");
  expectRefused({"char", "--cells", "lpflow_clkbufkapwr_2", "--steps-per-edge", "nan"},
                "[ERROR CLI-0041]", "--steps-per-edge: 'nan' is not a finite number");
  expectRefused({"ro-estimate", "--dvthn", "nan", "--dvthp", "0", "--dtemp", "0"},
                "[ERROR CLI-0041]", "--dvthn: 'nan'");
  expectRefused({"gates", "--check", "heldout.timing", "nan", "1"}, "[ERROR CLI-0034]",
                "'nan' is not a finite number");
}

TEST_F(CliInput, NotANumberIsCalledSoAndRangeIsJudgedJustPastEachSide) {
  expectRefused({"char", "--cells", "lpflow_clkbufkapwr_2", "--temp", "abc"}, "[ERROR CLI-0041]",
                "--temp: 'abc' is not a number");
  expectRefused({"char", "--cells", "lpflow_clkbufkapwr_2", "--dvthn", "300.001"},
                "[ERROR CLI-0041]", "'300.001' lies outside -300..300");
  expectRefused({"char", "--cells", "lpflow_clkbufkapwr_2", "--dvthn", "-300.001"},
                "[ERROR CLI-0041]", "'-300.001' lies outside -300..300");
  expectRefused({"char", "--cells", "lpflow_clkbufkapwr_2", "--temp", "400.01"},
                "[ERROR CLI-0041]", "'400.01' lies outside -273..400");
  expectRefused({"char", "--cells", "lpflow_clkbufkapwr_2", "--bisections", "3"},
                "[ERROR CLI-0041]", "--bisections: '3' lies outside 4..30");
  expectRefused({"char", "--cells", "lpflow_clkbufkapwr_2", "--bisections", "31"},
                "[ERROR CLI-0041]", "--bisections: '31' lies outside 4..30");
  expectRefused({"char", "--cells", "lpflow_clkbufkapwr_2", "--bisections", "12.5"},
                "[ERROR CLI-0041]", "'12.5' is not a whole number");
  expectRefused({"char", "--cells", "lpflow_clkbufkapwr_2", "--jobs", "-1"}, "[ERROR CLI-0041]",
                "--jobs: '-1' lies outside 0..4096");
}

TEST_F(CliInput, UnknownCommandIsNamed) {
  expectRefused({"charr", "--cells", "lpflow_clkbufkapwr_2"}, "[ERROR CLI-0040]",
                "unknown command 'charr'");
  expectRefused({"char", "--no-such-option"}, "[ERROR CLI-0041]", "--no-such-option");
}

TEST_F(CliInput, CellListsAreReadAsWritten) {
  expectRefused({"char", "--cells", ""}, "[ERROR CLI-0015]", "--cells is empty");
  expectRefused({"char", "--cells", "lpflow_clkbufkapwr_2,,lpflow_inputiso1n_1"},
                "[ERROR CLI-0016]", "has an empty item");
  // "a, b" is a list of two known cells: it gets past the list, to the next
  // check (an --out that is empty), which shows that the list was accepted.
  CliRun r = runYaps({"char", "--cells", "lpflow_clkbufkapwr_2, lpflow_inputiso1n_1", "--out", ""},
               dir_);
  EXPECT_EQ(r.code, 2);
  EXPECT_NE(r.output.find("[ERROR CLI-0050] --out is empty"), std::string::npos) << r.output;
  r = runYaps({"char", "--cells", "lpflow_clkbufkapwr_2,lpflow_clkbufkapwr_2", "--out", ""}, dir_);
  EXPECT_NE(r.output.find("[WARNING CLI-0017] --cells names lpflow_clkbufkapwr_2 twice"),
            std::string::npos)
      << r.output;
}

TEST_F(CliInput, OutputPlacesAreCheckedBeforeAnyDeck) {
  const std::string file = dir_ + "/a_file";
  std::ofstream(file) << "x";
  expectRefused({"char", "--cells", "lpflow_clkbufkapwr_2", "--out", ""}, "[ERROR CLI-0050]",
                "--out is empty");
  expectRefused({"char", "--cells", "lpflow_clkbufkapwr_2", "--out", file}, "[ERROR CLI-0051]",
                "is a file");
  expectRefused({"char", "--cells", "lpflow_clkbufkapwr_2", "--out", file + "/sub"},
                "[ERROR CLI-0052]", "cannot create the folder");
  expectRefused({"predict", "--cells", "lpflow_clkbufkapwr_2", "--out", file}, "[ERROR CLI-0051]",
                "is a file");
  expectRefused({"compare", "--cells", "lpflow_clkbufkapwr_2", "--report", dir_},
                "[ERROR CLI-0055]", "is a folder");
  expectRefused({"verify", "--lib", file, "--report", dir_}, "[ERROR CLI-0055]", "is a folder");
  // Nothing was left behind by the refused runs: no temp file, no folder.
  size_t n = 0;
  for (const auto &e : fs::directory_iterator(dir_))
    n += e.path().filename() != "a_file";
  EXPECT_EQ(n, 0u);
}

TEST_F(CliInput, SpiceOptionsAreNgspicesOwn) {
  expectRefused({"char", "--cells", "lpflow_clkbufkapwr_2", "--spice-options", "method=bogus"},
                "[ERROR SPC-0063]", "method='bogus'");
  expectRefused({"char", "--cells", "lpflow_clkbufkapwr_2", "--spice-options",
                 "method=gear foobar=3"},
                "[ERROR SPC-0060]", "'foobar' is not an ngspice option");
  expectRefused({"char", "--cells", "lpflow_clkbufkapwr_2", "--spice-options", "reltol=abc"},
                "[ERROR SPC-0062]", "reltol='abc'");
}
