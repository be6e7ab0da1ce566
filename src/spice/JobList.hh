// SPDX-License-Identifier: Apache-2.0
#pragma once

// Scale-out: decks written as files with a job list that GNU parallel
// (`parallel --sshloginfile`) or a Slurm array runs, each job one
// `yaps run-deck` that fills a shared cache; `yaps collect` then builds the
// Liberty files from the cache alone.

#include "spice/NgspiceRunner.hh"

#include <string>
#include <vector>

namespace yaps::spice {

struct JobListFiles {
  std::string jobList;  // one command a line
  std::string slurm;    // sbatch --array script
  size_t decks = 0;     // distinct decks written
};

// Writes <dir>/decks/<key>.sp (the deck text, byte for byte) and
// <key>.job (name, points, expected measures), <dir>/jobs.txt and
// <dir>/slurm.sh. Decks already in the list (same key) are written once.
JobListFiles writeJobList(const std::vector<DeckJob> &jobs, const std::string &dir,
                          const std::string &cacheDir, const std::string &yapsBinary,
                          const std::string &ngspiceVersion);

// Runs one deck file written by writeJobList into the cache.
DeckResult runDeckFile(const std::string &deckPath, const RunnerConfig &config);

} // namespace yaps::spice
