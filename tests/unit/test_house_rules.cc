// SPDX-License-Identifier: Apache-2.0
// The house rules that a reading of the tree can check: every message id
// used once; nothing skipped or disabled that UNMET.md does not name; no
// fixed temporary path; every ngspice run through the runner (its own folder,
// one solver thread); limits by count, never by seconds; .gitignore hides
// .spef, .def and .log and every such fixture a test reads is committed; a
// wrong kit is a clear error.
#include "spice/NgspiceRunner.hh"
#include "util/Message.hh"
#include "util/Process.hh"
#include "util/TempDir.hh"

#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <map>
#include <regex>
#include <set>
#include <sstream>
#include <string>
#include <vector>

namespace fs = std::filesystem;
using namespace yaps;

namespace {

const fs::path kSrc = YAPS_SOURCE_DIR;

std::string readAll(const fs::path &p) {
  std::ifstream in(p);
  std::stringstream ss;
  ss << in.rdbuf();
  return ss.str();
}

// Every source file below the given folders (relative to the tree).
std::vector<fs::path> sources(const std::vector<std::string> &folders,
                              const std::set<std::string> &exts = {".cc", ".hh"}) {
  std::vector<fs::path> out;
  for (const auto &f : folders)
    for (const auto &e : fs::recursive_directory_iterator(kSrc / f))
      if (e.is_regular_file() && exts.count(e.path().extension().string()))
        out.push_back(e.path());
  return out;
}

std::string rel(const fs::path &p) { return fs::relative(p, kSrc).string(); }

// The ids a text uses: Module-id for every UserError, InternalError, warn
// and info, with its place.
std::vector<std::pair<std::string, std::string>> messageIds(const std::string &text,
                                                            const std::string &file) {
  static const std::regex re(
      R"re(\b(UserError|InternalError|warn|info)\s*\(\s*"([A-Z]+)"\s*,\s*([0-9]+)\s*,)re");
  std::vector<std::pair<std::string, std::string>> out;
  for (auto it = std::sregex_iterator(text.begin(), text.end(), re); it != std::sregex_iterator();
       ++it) {
    const size_t line = std::count(text.begin(), text.begin() + it->position(), '\n') + 1;
    out.emplace_back((*it)[2].str() + "-" + (*it)[3].str(), file + ":" + std::to_string(line));
  }
  return out;
}

TEST(HouseRules, MessageIdsAreUnique) {
  std::map<std::string, std::vector<std::string>> where;
  for (const auto &p : sources({"src", "app"}))
    for (const auto &[id, at] : messageIds(readAll(p), rel(p)))
      where[id].push_back(at);
  EXPECT_GT(where.size(), 100u); // the scan finds the messages
  for (const auto &[id, at] : where)
    if (at.size() > 1) {
      std::string list;
      for (const auto &a : at)
        list += " " + a;
      ADD_FAILURE() << "message id " << id << " is used " << at.size() << " times:" << list;
    }
}

TEST(HouseRules, TheIdScanSeesAReusedId) {
  const std::string text = "throw UserError(\"ABC\", 7, \"x\");\nwarn(\n \"ABC\", 7, \"y\");\n";
  auto ids = messageIds(text, "t.cc");
  ASSERT_EQ(ids.size(), 2u);
  EXPECT_EQ(ids[0].first, "ABC-7");
  EXPECT_EQ(ids[1].first, "ABC-7");
  EXPECT_EQ(ids[1].second, "t.cc:2");
}

// A skipped or disabled test must stand in UNMET.md, by name.
TEST(HouseRules, NothingSkippedOrDisabledThatUnmetDoesNotName) {
  const std::string unmet = readAll(kSrc / "UNMET.md");
  ASSERT_FALSE(unmet.empty()) << "UNMET.md is missing";
  // The markers, built so that this file does not match itself.
  const std::vector<std::string> markers{std::string("DISABLED") + "_",
                                         std::string("GTEST") + "_SKIP",
                                         std::string("DISABLED") + " TRUE"};
  std::vector<fs::path> files = sources({"tests"}, {".cc", ".hh", ".txt"});
  files.push_back(kSrc / "tests" / "CMakeLists.txt");
  for (const auto &p : files) {
    const std::string text = readAll(p);
    std::istringstream in(text);
    std::string line;
    int n = 0;
    while (std::getline(in, line)) {
      ++n;
      for (const auto &m : markers) {
        const size_t at = line.find(m);
        if (at == std::string::npos)
          continue;
        // The name that follows the marker (a test) must be in UNMET.md.
        std::smatch name;
        const std::string rest = line.substr(at);
        std::regex_search(rest, name, std::regex(R"(\w+)"));
        EXPECT_NE(unmet.find(name.str()), std::string::npos)
            << rel(p) << ":" << n << " skips or disables '" << name.str()
            << "' and UNMET.md does not name it";
      }
    }
  }
}

// CI runs every test: no exclusion in the test command or CI's script.
TEST(HouseRules, CiExcludesNoTest) {
  const std::regex exclude(R"re(ctest[^\n]*(\s-E\s|--exclude-regex|-LE\s|--label-exclude))re");
  for (const char *f : {"scripts/test.sh", ".ci/run"}) {
    const std::string text = readAll(kSrc / f);
    ASSERT_FALSE(text.empty()) << f;
    EXPECT_FALSE(std::regex_search(text, exclude)) << f << " excludes tests from ctest";
  }
}

TEST(HouseRules, NoFixedTemporaryPath) {
  const std::string slashTmp = std::string("\"/") + "tmp";
  for (const auto &p : sources({"src", "app", "tests"})) {
    const std::string text = readAll(p);
    EXPECT_EQ(text.find(slashTmp), std::string::npos)
        << rel(p) << " names a fixed temporary path; use util/TempDir (mkdtemp)";
  }
}

TEST(HouseRules, EveryNgspiceRunGoesThroughTheRunner) {
  const std::regex direct(R"re("ngspice"\s*,\s*"-b")re");
  for (const auto &p : sources({"src", "app", "tests"})) {
    if (rel(p) == "src/spice/NgspiceRunner.cc")
      continue;
    const std::string text = readAll(p);
    EXPECT_FALSE(std::regex_search(text, direct))
        << rel(p) << " runs ngspice itself; NgspiceRunner::simulate gives it a folder of its "
                     "own and one solver thread";
  }
  // The runner's own .spiceinit and every deck template ask for one thread.
  EXPECT_NE(readAll(kSrc / "src/spice/NgspiceRunner.cc").find("set num_threads=1"),
            std::string::npos);
  for (const auto &e : fs::recursive_directory_iterator(kSrc / "decks"))
    if (e.path().extension() == ".sp")
      EXPECT_NE(readAll(e.path()).find("set num_threads=1"), std::string::npos)
          << rel(e.path());
}

TEST(HouseRules, LimitsByCountNotBySeconds) {
  const std::string cmake = readAll(kSrc / "tests/CMakeLists.txt");
  EXPECT_EQ(cmake.find(std::string("TIME") + "OUT"), std::string::npos)
      << "tests/CMakeLists.txt sets a time limit";
  const std::regex timed(R"(EXPECT_(LT|LE|GT|GE)\s*\(\s*\w*(seconds|elapsed|wall)\w*)");
  for (const auto &p : sources({"tests"})) {
    const std::string text = readAll(p);
    EXPECT_FALSE(std::regex_search(text, timed))
        << rel(p) << " asserts a time; a speed figure belongs in the benchmark";
  }
}

TEST(HouseRules, ParasiticsAndLogsAreHiddenAndTheirFixturesCommitted) {
  const std::string ignore = readAll(kSrc / ".gitignore");
  for (const char *pat : {"*.spef", "*.def", "*.log"})
    EXPECT_NE(ignore.find(pat), std::string::npos) << ".gitignore does not hide " << pat;
  ProcessResult r = runProcess({"git", "-C", kSrc.string(), "ls-files", "tests"});
  ASSERT_EQ(r.exitCode, 0) << "git ls-files: " << r.output;
  std::set<std::string> tracked;
  std::istringstream in(r.output);
  for (std::string line; std::getline(in, line);)
    tracked.insert(line);
  for (const char *folder : {"tests/cases", "tests/fixtures"}) {
    if (!fs::exists(kSrc / folder))
      continue;
    for (const auto &e : fs::recursive_directory_iterator(kSrc / folder)) {
      const std::string ext = e.path().extension().string();
      if (e.is_regular_file() && (ext == ".spef" || ext == ".def" || ext == ".log"))
        EXPECT_TRUE(tracked.count(rel(e.path())))
            << rel(e.path()) << " is read by a test but not committed (git add -f)";
    }
  }
}

// A PDK_ROOT that holds no sky130A: a clear error naming what was expected.
TEST(HouseRules, AWrongKitIsAClearError) {
  ScopedTempDir dir("yaps-nokit");
  const fs::path root = fs::path(dir.path()) / "nokit";
  fs::create_directories(root);
  const char *old = std::getenv("PDK_ROOT");
  const std::string saved = old ? old : "";
  ::setenv("PDK_ROOT", root.c_str(), 1);
  std::string message;
  try {
    spice::pdkRoot();
  } catch (const UserError &e) {
    message = e.what();
  }
  if (old)
    ::setenv("PDK_ROOT", saved.c_str(), 1);
  else
    ::unsetenv("PDK_ROOT");
  EXPECT_NE(message.find("SPC-"), std::string::npos) << message;
  EXPECT_NE(message.find("sky130A"), std::string::npos) << message;
  EXPECT_NE(message.find("nokit"), std::string::npos) << message;
}

} // namespace
