// SPDX-License-Identifier: Apache-2.0
#include "spice/JobList.hh"

#include "spice/DeckCache.hh"
#include "spice/DeckTemplate.hh"
#include "util/Message.hh"

#include <filesystem>
#include <set>
#include <sstream>

namespace yaps::spice {

namespace fs = std::filesystem;

JobListFiles writeJobList(const std::vector<DeckJob> &jobs, const std::string &dir,
                          const std::string &cacheDir, const std::string &yapsBinary,
                          const std::string &ngspiceVersion) {
  fs::create_directories(fs::path(dir) / "decks");
  std::set<std::string> seen;
  std::ostringstream list;
  JobListFiles files;
  const std::string absDir = fs::absolute(dir).string();
  const std::string absCache = fs::absolute(cacheDir).string();
  for (const auto &job : jobs) {
    std::string key = DeckCache::key(job.text, ngspiceVersion);
    if (!seen.insert(key).second)
      continue;
    std::string base = absDir + "/decks/" + key;
    writeTextFileAtomic(base + ".sp", job.text);
    std::string expect;
    for (const auto &e : job.expected)
      expect += (expect.empty() ? "" : ",") + e;
    writeTextFileAtomic(base + ".job", "name=" + job.name + "\npoints=" +
                                           std::to_string(job.points) +
                                           "\nexpect=" + expect + "\n");
    list << yapsBinary << " run-deck " << base << ".sp --cache " << absCache
         << "\n";
    ++files.decks;
  }
  files.jobList = absDir + "/jobs.txt";
  writeTextFileAtomic(files.jobList, list.str());
  files.slurm = absDir + "/slurm.sh";
  writeTextFileAtomic(
      files.slurm,
      "#!/bin/bash\n"
      "# Yaps deck array: one ngspice deck per task, results into the shared cache.\n"
      "#SBATCH --job-name=yaps-decks\n"
      "#SBATCH --array=1-" + std::to_string(files.decks) + "\n"
      "#SBATCH --cpus-per-task=1\n"
      "set -euo pipefail\n"
      "line=$(sed -n \"${SLURM_ARRAY_TASK_ID}p\" \"" + files.jobList + "\")\n"
      "eval \"$line\"\n");
  return files;
}

DeckResult runDeckFile(const std::string &deckPath, const RunnerConfig &config) {
  if (deckPath.size() < 3 || deckPath.substr(deckPath.size() - 3) != ".sp")
    throw UserError("SPC", 50, "run-deck: '" + deckPath + "' is not a .sp deck file");
  std::string metaPath = deckPath.substr(0, deckPath.size() - 3) + ".job";
  DeckJob job;
  job.text = readTextFile(deckPath);
  std::istringstream meta(readTextFile(metaPath));
  std::string line;
  while (std::getline(meta, line)) {
    size_t eq = line.find('=');
    if (eq == std::string::npos)
      continue;
    std::string k = line.substr(0, eq), v = line.substr(eq + 1);
    if (k == "name")
      job.name = v;
    else if (k == "points")
      job.points = std::stoi(v);
    else if (k == "expect") {
      std::stringstream ss(v);
      std::string e;
      while (std::getline(ss, e, ','))
        job.expected.push_back(e);
    }
  }
  if (job.name.empty() || job.points <= 0 || job.expected.empty())
    throw UserError("SPC", 51, "run-deck: '" + metaPath +
                                   "' lacks name=, points= or expect=");
  NgspiceRunner runner(config);
  return runner.runOne(job);
}

} // namespace yaps::spice
