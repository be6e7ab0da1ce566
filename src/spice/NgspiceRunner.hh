// SPDX-License-Identifier: Apache-2.0
#pragma once

#include "spice/MeasureParser.hh"

#include <atomic>
#include <memory>
#include <string>
#include <vector>

namespace yaps::spice {

// One deck: a complete ngspice text that covers `points` table points and
// prints `expected` measures for each (see MeasureParser.hh).
struct DeckJob {
  std::string name; // for messages: "lpflow_clkbufkapwr_2/A->X/arc"
  std::string text;
  int points = 1;
  std::vector<std::string> expected;
  // Relative CPU estimate, used only to start the longest decks first; 0
  // takes points x deck size. The characteriser sets devices x simulated
  // time, so that a latch deck's bisection trials count.
  double cost = 0;
};

struct DeckResult {
  std::string name;
  std::string key;
  std::vector<PointMeasures> points;
  bool fromCache = false;
  double seconds = 0; // wall time of the ngspice run, 0 when cached
};

struct RunnerConfig {
  std::string cacheDir;          // empty: no cache
  int jobs = 0;                  // 0: all cores
  std::string ngspice = "ngspice";
  std::string workDir;           // empty: a fresh folder under the temp dir
  bool keepFiles = false;        // keep decks and logs for inspection
  bool progress = true;          // progress lines on stderr
  bool cachedOnly = false;       // collect mode: a deck missing from the cache is an error
};

// A worker pool of `ngspice -b` processes. Every deck runs in its own folder
// with the kit's spinit as .spiceinit. Results are cached by deck hash. The
// first failure stops the pool and is rethrown, naming the deck.
class NgspiceRunner {
public:
  explicit NgspiceRunner(RunnerConfig config);
  std::vector<DeckResult> run(const std::vector<DeckJob> &jobs) const;
  DeckResult runOne(const DeckJob &job) const;
  const std::string &ngspiceVersion() const { return version_; }
  const RunnerConfig &config() const { return config_; }
  // Runs one deck text through ngspice and returns its whole output.
  std::string simulate(const std::string &name, const std::string &text) const;

private:
  RunnerConfig config_;
  std::string version_;
  // Why ngspice cannot run, when it cannot: the cache may still answer
  // every deck (a fully cached run needs no simulator).
  std::string missing_;
  std::shared_ptr<std::atomic<bool>> storeWarned_ = std::make_shared<std::atomic<bool>>(false);
};

// The kit's root ($PDK_ROOT/sky130A); a UserError when PDK_ROOT is unset.
std::string pdkRoot();
std::string modelLibPath();  // combined/sky130.lib.spice
// The lines of one section (tt) of modelLibPath(), includes made absolute:
// what a deck puts where it would write `.lib FILE tt` (25x faster to load).
std::string modelSection(const std::string &section = "tt");
std::string cellSpicePath(); // sky130_fd_sc_hd.spice
std::string spinitPath();    // combined/spinit

} // namespace yaps::spice
