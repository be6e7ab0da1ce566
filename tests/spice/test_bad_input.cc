// SPDX-License-Identifier: Apache-2.0
// What a run does with bad surroundings, run as a user runs it (the yaps
// binary, one cell): a cache that is a file, a cache whose entry was forged
// with a valid checksum, no ngspice on PATH, and SIGTERM halfway.
#include "TestEnv.hh"
#include "char/CharFlow.hh"
#include "liberty/LibertyParser.hh"
#include "liberty/LibertyReader.hh"
#include "liberty/LibertyUnits.hh"
#include "liberty/LibertyWriter.hh"
#include "spice/DeckCache.hh"
#include "spice/DeckTemplate.hh"
#include "util/Process.hh"

#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>
#include <iostream>
#include <regex>
#include <sstream>

using namespace yaps;
namespace fs = std::filesystem;

namespace {

const char *kCell = "lpflow_clkbufkapwr_2";
const char *kLib = "lpflow_clkbufkapwr_2__n+0mV_p+0mV_25C.lib";

ProcessResult yapsChar(const std::string &cache, const std::string &out,
                       const std::vector<std::string> &env = {}) {
  std::vector<std::string> argv{"env"};
  argv.insert(argv.end(), env.begin(), env.end());
  for (const char *a : {YAPS_BIN, "char", "--cells", kCell, "--jobs", "2"})
    argv.push_back(a);
  argv.insert(argv.end(), {"--cache", cache, "--out", out});
  return runProcess(argv);
}

std::string cacheCopyPath(const fs::path &dir);

// A copy of the shared cache: the run reads what earlier tests stored and
// what it changes stays its own.
std::string cacheCopy(const fs::path &dir) {
  const fs::path c = dir / "cache";
  fs::create_directories(c);
  if (fs::exists(test::cacheDir()))
    fs::copy(test::cacheDir(), c, fs::copy_options::recursive | fs::copy_options::skip_existing);
  return c.string();
}

// The copy made once per folder.
std::string cacheCopyPath(const fs::path &dir) {
  return fs::exists(dir / "cache") ? (dir / "cache").string() : cacheCopy(dir);
}

} // namespace

// A cache that cannot be used is a warning and the run goes on; the Liberty
// says which ngspice controls made it.
TEST(BadInputSpice, FileValuedCacheWarnsAndTheRunGoesOn) {
  YAPS_REQUIRE_KIT();
  const fs::path dir = makeTempDir("yaps-bad-cache");
  std::ofstream(dir / "cache") << "not a folder";
  ProcessResult r = yapsChar((dir / "cache").string(), (dir / "out").string());
  EXPECT_EQ(r.exitCode, 0) << r.output;
  EXPECT_NE(r.output.find("[WARNING CLI-0056] deck cache"), std::string::npos) << r.output;
  ASSERT_TRUE(fs::exists(dir / "out" / kLib)) << r.output;
  const std::string lib = spice::readTextFile((dir / "out" / kLib).string());
  EXPECT_NE(lib.find("ngspice controls: .option method=gear; largest transient step 5e-12 s"),
            std::string::npos);
  EXPECT_EQ(spice::readTextFile((dir / "cache").string()), "not a folder");
  fs::remove_all(dir);
}

// A fully cached run needs no simulator: the same bytes with ngspice off
// PATH. Then one entry of the cache is forged (a valid checksum, an output
// that crosses 1 ns before its input): the output check names the entry and
// no Liberty is written.
TEST(BadInputSpice, CachedRunWithoutNgspiceAndForgedEntryCaught) {
  YAPS_REQUIRE_KIT();
  const fs::path dir = makeTempDir("yaps-forged");
  const std::string cache = cacheCopy(dir);
  ProcessResult first = yapsChar(cache, (dir / "a").string());
  ASSERT_EQ(first.exitCode, 0) << first.output;
  ProcessResult offline = yapsChar(cache, (dir / "b").string(), {"PATH=/nonexistent"});
  ASSERT_EQ(offline.exitCode, 0) << offline.output;
  EXPECT_NE(offline.output.find("[INFO SPC-0047] ngspice is not available"), std::string::npos)
      << offline.output;
  EXPECT_EQ(spice::readTextFile((dir / "a" / kLib).string()),
            spice::readTextFile((dir / "b" / kLib).string()));

  // Forge every arc entry's first edge: tout1 = tin1 - 1 ns.
  // ngspice prints a measure as "tout1 = v" or, through `print`,
  // "tran1.tout1    =  v".
  const std::regex tin(R"(^(?:\S+\.)?tin1\s*=\s*(\S+)\s*$)"),
      tout(R"(^((?:\S+\.)?tout1)\s*=\s*\S+\s*$)");
  size_t forged = 0;
  for (const auto &e : fs::recursive_directory_iterator(cache)) {
    if (e.path().extension() != ".meas")
      continue;
    std::istringstream in(spice::readTextFile(e.path().string()));
    std::string line, body;
    double tin1 = 0;
    bool changed = false;
    while (std::getline(in, line)) {
      if (line.rfind("@yaps-cache-sha256 ", 0) == 0)
        break;
      std::smatch m;
      if (std::regex_match(line, m, tin))
        tin1 = std::stod(m[1]);
      if (std::regex_match(line, m, tout) && tin1 != 0) {
        line = m.str(1) + " = " + std::to_string(tin1 - 1e-9);
        changed = true;
      }
      body += line + "\n";
    }
    if (!changed)
      continue;
    const std::string key = e.path().stem().string();
    spice::DeckCache(cache).store(key, body);
    ++forged;
  }
  ASSERT_GT(forged, 0u);
  ProcessResult bad = yapsChar(cache, (dir / "c").string());
  std::cout << bad.output.substr(bad.output.find("[ERROR")) << "\n";
  EXPECT_NE(bad.exitCode, 0) << bad.output;
  EXPECT_NE(bad.output.find("[ERROR CHR-01"), std::string::npos) << bad.output;
  EXPECT_NE(bad.output.find("cell_"), std::string::npos) << bad.output;
  EXPECT_FALSE(fs::exists(dir / "c" / kLib));
  fs::remove_all(dir);
}

// SIGTERM halfway: the ngspice processes stop, the scratch folders go, and
// the message says so. (`timeout` sends it; the run takes minutes.)
TEST(BadInputSpice, SigtermLeavesNoScratchAndNoNgspice) {
  YAPS_REQUIRE_KIT();
  const fs::path dir = makeTempDir("yaps-sigterm");
  fs::create_directories(dir / "tmp");
  ProcessResult r = runProcess({"env", "TMPDIR=" + (dir / "tmp").string(), "timeout", "-s",
                                "TERM", "8", YAPS_BIN, "char", "--cells",
                                "lpflow_inputisolatch_1", "--jobs", "2", "--no-cache", "--out",
                                (dir / "out").string()});
  EXPECT_EQ(r.exitCode, 124) << r.output; // timeout's code: it had to stop the run
  EXPECT_NE(r.output.find("[WARNING PRC-0010] interrupted by SIGTERM"), std::string::npos)
      << r.output;
  std::vector<std::string> left;
  for (const auto &e : fs::directory_iterator(dir / "tmp"))
    left.push_back(e.path().filename().string());
  EXPECT_TRUE(left.empty()) << left.size() << " scratch entries left, e.g. " << left.front();
  // No process still runs in a folder of the run's TMPDIR (/proc/<pid>/cwd).
  std::vector<std::string> running;
  for (const auto &e : fs::directory_iterator("/proc")) {
    std::error_code ec;
    const fs::path cwd = fs::read_symlink(e.path() / "cwd", ec);
    if (!ec && cwd.string().rfind((dir / "tmp").string(), 0) == 0)
      running.push_back(e.path().filename().string());
  }
  EXPECT_TRUE(running.empty()) << running.size() << " processes still run in the scratch";
  EXPECT_FALSE(fs::exists(dir / "out" / "lpflow_inputisolatch_1__n+0mV_p+0mV_25C.lib"));
  fs::remove_all(dir);
}

// A reference Liberty in other units (ps, fF, mV, pW) is read in its units:
// the characterisation it guides is the same, byte for byte, as the one
// guided by the same reference in ns and pF, and the header says ns and pF.
TEST(BadInputSpice, ReferenceInOtherUnitsGivesTheSameLiberty) {
  YAPS_REQUIRE_KIT();
  const fs::path dir = makeTempDir("yaps-units");
  const liberty::Group kit = liberty::parseLibertyFile(chr::shippedLibertyPath());
  const liberty::LibraryHeader header = liberty::readHeader(kit);
  const liberty::Cell cell = liberty::readCell(kit, chr::fullCellName(kCell));
  auto writeReference = [&](const std::string &name, const liberty::UnitTexts *units) {
    liberty::WriteOptions wo;
    wo.temperature = header.nomTemperature;
    wo.voltage = header.nomVoltage;
    if (units)
      wo.units = liberty::unitsFromTexts(*units);
    std::ofstream out(dir / name);
    liberty::writeLiberty(out, header, {cell}, wo);
    return (dir / name).string();
  };
  liberty::UnitTexts other;
  other.time = "1ps";
  other.capacitiveLoad = 1;
  other.capacitiveLoadName = "ff";
  other.voltage = "1mV";
  other.leakagePower = "1pW";
  const std::string nsPf = writeReference("ref_ns_pf.lib", nullptr);
  const std::string psFf = writeReference("ref_ps_ff.lib", &other);
  EXPECT_NE(spice::readTextFile(psFf).find("time_unit : \"1ps\""), std::string::npos);
  auto run = [&](const std::string &ref, const std::string &out) {
    return runProcess({YAPS_BIN, "char", "--cells", kCell, "--jobs", "2", "--cache",
                       cacheCopyPath(dir), "--reference", ref, "--out", (dir / out).string()});
  };
  ProcessResult a = run(nsPf, "a"), b = run(psFf, "b");
  ASSERT_EQ(a.exitCode, 0) << a.output;
  ASSERT_EQ(b.exitCode, 0) << b.output;
  const std::string la = spice::readTextFile((dir / "a" / kLib).string());
  const std::string lb = spice::readTextFile((dir / "b" / kLib).string());
  EXPECT_EQ(la, lb);
  EXPECT_NE(lb.find("time_unit : \"1ns\""), std::string::npos);
  EXPECT_NE(lb.find("capacitive_load_unit(1, \"pf\")"), std::string::npos);
  fs::remove_all(dir);
}
