// SPDX-License-Identifier: Apache-2.0
#include "spice/NgspiceRunner.hh"

#include "spice/DeckCache.hh"
#include "spice/DeckTemplate.hh"
#include "spice/SpiceOptions.hh"
#include "util/Cleanup.hh"
#include "util/Message.hh"
#include "util/Process.hh"
#include "util/TempDir.hh"
#include "util/Text.hh"

#include <algorithm>
#include <atomic>
#include <chrono>
#include <cstdlib>
#include <exception>
#include <filesystem>
#include <fstream>
#include <map>
#include <sstream>
#include <mutex>
#include <thread>
#include <sched.h>
#include <unistd.h>

namespace yaps::spice {

namespace fs = std::filesystem;

std::string pdkRoot() {
  const char *root = std::getenv("PDK_ROOT");
  if (!root || !*root)
    throw UserError("SPC", 40,
                    "PDK_ROOT is not set: point it at the folder that holds "
                    "sky130A");
  std::string p = std::string(root) + "/sky130A";
  if (!fs::exists(p))
    throw UserError("SPC", 41, "no sky130A kit under PDK_ROOT (" + p + ")");
  return p;
}

std::string modelLibPath() {
  return pdkRoot() + "/libs.tech/combined/sky130.lib.spice";
}
// ngspice's `.lib FILE tt` reads every section of sky130.lib.spice with all
// of their includes before it keeps one: about 4 s a process. The same
// section's own lines, with each include made absolute, load in about 0.15 s
// and give the same models (same parameters, same files), so every deck takes
// its models this way. Read afresh from the kit each process; never stored.
std::string modelSection(const std::string &section) {
  static std::mutex lock;
  static std::map<std::string, std::string> done;
  std::lock_guard<std::mutex> guard(lock);
  auto hit = done.find(section);
  if (hit != done.end())
    return hit->second;
  const fs::path lib = modelLibPath();
  std::ifstream in(lib);
  if (!in)
    throw UserError("SPC", 52, "cannot read the model library " + lib.string());
  std::ostringstream out;
  out << "* models: section " << section << " of " << lib.string()
      << ", its lines with includes made absolute\n";
  bool inside = false, closed = false;
  std::string line;
  while (std::getline(in, line)) {
    std::vector<std::string> w = splitWords(line);
    std::string head = w.empty() ? "" : lower(w[0]);
    if (!inside) {
      inside = head == ".lib" && w.size() == 2 && w[1] == section;
      continue;
    }
    if (head == ".endl") {
      closed = true;
      break;
    }
    if ((head == ".include" || head == ".inc" || head == ".lib") &&
        w.size() >= 2) {
      std::string file = w[1];
      if (file.size() >= 2 && (file.front() == '"' || file.front() == '\''))
        file = file.substr(1, file.size() - 2);
      fs::path f = fs::path(file).is_absolute() ? fs::path(file)
                                                : lib.parent_path() / file;
      if (!fs::exists(f))
        throw UserError("SPC", 53,
                        "section " + section + " of " + lib.string() +
                            " includes " + f.string() + ", which is missing");
      out << w[0] << " \"" << f.string() << "\"";
      for (size_t i = 2; i < w.size(); ++i)
        out << ' ' << w[i];
      out << '\n';
      continue;
    }
    out << line << '\n';
  }
  if (!closed)
    throw UserError("SPC", 54,
                    "no section '" + section + "' (.lib " + section +
                        " ... .endl) in " + lib.string());
  return done[section] = out.str();
}

std::string cellSpicePath() {
  return pdkRoot() + "/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice";
}
std::string spinitPath() { return pdkRoot() + "/libs.tech/combined/spinit"; }

NgspiceRunner::NgspiceRunner(RunnerConfig config) : config_(std::move(config)) {
  if (config_.jobs <= 0) {
    // The cores this process may run on (taskset, cgroups), not the machine's.
    cpu_set_t set;
    CPU_ZERO(&set);
    if (::sched_getaffinity(0, sizeof set, &set) == 0)
      config_.jobs = std::max(1, CPU_COUNT(&set));
    else
      config_.jobs = std::max(1u, std::thread::hardware_concurrency());
  }
  ProcessResult r = runProcess({config_.ngspice, "--version"});
  const fs::path versionFile =
      config_.cacheDir.empty() ? fs::path() : fs::path(config_.cacheDir) / "ngspice.version";
  if (r.exitCode != 0) {
    missing_ = "cannot run '" + config_.ngspice + " --version': " + r.output;
    // A cache made by an ngspice that is gone still answers the decks it
    // holds: their keys name the version that made them.
    std::error_code ec;
    if (!versionFile.empty() && fs::exists(versionFile, ec)) {
      version_ = readTextFile(versionFile.string());
      info("SPC", 47, "ngspice is not available (" + config_.ngspice +
                          "); decks are answered from the cache " + config_.cacheDir +
                          ", made by " + version_);
      return;
    }
    throw UserError("SPC", 42, missing_);
  }
  for (size_t at = 0; at < r.output.size();) {
    size_t nl = r.output.find('\n', at);
    std::string line = r.output.substr(at, nl - at);
    if (line.find("ngspice-") != std::string::npos) {
      version_ = line;
      break;
    }
    if (nl == std::string::npos)
      break;
    at = nl + 1;
  }
  if (version_.empty())
    version_ = r.output;
  if (!versionFile.empty()) {
    std::error_code ec;
    if (!fs::exists(versionFile, ec) || readTextFile(versionFile.string()) != version_) {
      try {
        writeTextFileAtomic(versionFile.string(), version_);
      } catch (const std::exception &) {
        // A cache that cannot be written is read only; the runner says so
        // when it first fails to store a result.
      }
    }
  }
}

std::string NgspiceRunner::simulate(const std::string &name,
                                    const std::string &text) const {
  if (!missing_.empty())
    throw UserError("SPC", 49, "deck " + name + " is not in the cache and must run, but " +
                                   missing_);
  // A fresh folder per deck (mkdtemp), under workDir when one is given.
  const fs::path dir = makeTempDir("yaps-ngspice", config_.workDir);
  if (config_.keepFiles)
    untrackScratch(dir.string());
  // One solver thread per ngspice: the pool runs one process per core, and
  // ngspice's default of two threads per process only contends for them.
  writeTextFileAtomic((dir / ".spiceinit").string(),
                      readTextFile(spinitPath()) + "\nset num_threads=1\n");
  writeTextFileAtomic((dir / "deck.sp").string(), text);
  ProcessResult r = runProcess({config_.ngspice, "-b", "deck.sp"}, dir.string());
  if (config_.keepFiles)
    writeTextFileAtomic((dir / "ngspice.out").string(), r.output);
  else {
    std::error_code ec;
    fs::remove_all(dir, ec);
    untrackScratch(dir.string());
  }
  if (std::string rejected = rejectedOptions(r.output); !rejected.empty())
    throw UserError("SPC", 65, "deck " + name + ": ngspice rejected an option of the deck's "
                                   ".option line, so its values would not be what was asked: " +
                                   rejected);
  if (r.exitCode != 0)
    throw InternalError("SPC", 43,
                        "deck " + name + ": ngspice exited with code " +
                            std::to_string(r.exitCode) +
                            ngspiceComplaints(r.output) +
                            (config_.keepFiles ? "\n    (kept in " +
                                                     dir.string() + ")"
                                               : ""));
  return r.output;
}

DeckResult NgspiceRunner::runOne(const DeckJob &job) const {
  DeckResult res;
  res.name = job.name;
  res.key = DeckCache::key(job.text, version_);
  DeckCache cache(config_.cacheDir);
  if (!config_.cacheDir.empty()) {
    if (auto hit = cache.load(res.key)) {
      try {
        res.points = parseMeasures(*hit, job.name, job.points, job.expected);
        res.fromCache = true;
        return res;
      } catch (const InternalError &) {
        warn("SPC", 44, "cache entry of deck " + job.name +
                            " does not parse; re-running");
      }
    }
  }
  if (config_.cachedOnly)
    throw UserError("SPC", 46,
                    "deck " + job.name + " (" + res.key + ") is not in the cache " +
                        config_.cacheDir +
                        ": run the job list (yaps plan) before yaps collect");
  auto t0 = std::chrono::steady_clock::now();
  std::string out = simulate(job.name, job.text);
  res.seconds = std::chrono::duration<double>(
                    std::chrono::steady_clock::now() - t0)
                    .count();
  res.points = parseMeasures(out, job.name, job.points, job.expected);
  if (!config_.cacheDir.empty()) {
    try {
      cache.store(res.key, measureLines(out));
    } catch (const std::exception &e) {
      // The result is in hand; only its keeping for the next run is lost.
      if (!storeWarned_->exchange(true))
        warn("SPC", 48, std::string("cannot store deck results in the cache (") + e.what() +
                            "); the run goes on, results are not kept");
    }
  }
  return res;
}

std::vector<DeckResult>
NgspiceRunner::run(const std::vector<DeckJob> &jobs) const {
  std::vector<DeckResult> results(jobs.size());
  // Longest decks first (points times deck size as the cost), so that no
  // core idles at the end on one big deck.
  std::vector<size_t> order(jobs.size());
  for (size_t i = 0; i < order.size(); ++i)
    order[i] = i;
  auto cost = [&](size_t i) {
    return jobs[i].cost > 0 ? jobs[i].cost
                            : double(jobs[i].points) * double(jobs[i].text.size());
  };
  std::stable_sort(order.begin(), order.end(),
                   [&](size_t a, size_t b) { return cost(a) > cost(b); });
  std::atomic<size_t> next{0};
  std::atomic<size_t> done{0};
  std::atomic<bool> failed{false};
  std::exception_ptr firstError;
  std::mutex mutex;
  auto t0 = std::chrono::steady_clock::now();
  auto worker = [&]() {
    while (!failed) {
      size_t k = next++;
      if (k >= jobs.size())
        return;
      size_t i = order[k];
      try {
        results[i] = runOne(jobs[i]);
      } catch (...) {
        std::lock_guard<std::mutex> lock(mutex);
        if (!failed) {
          failed = true;
          firstError = std::current_exception();
        }
        return;
      }
      size_t n = ++done;
      if (config_.progress && jobs.size() > 1) {
        double el = std::chrono::duration<double>(
                        std::chrono::steady_clock::now() - t0)
                        .count();
        double eta = el / n * (jobs.size() - n);
        char buf[160];
        std::snprintf(buf, sizeof buf, "decks %zu/%zu, %.0f s elapsed, ETA %.0f s (%s%s, %.1f s)",
                      n, jobs.size(), el, eta, jobs[i].name.c_str(),
                      results[i].fromCache ? ", cached" : "", results[i].seconds);
        info("SPC", 45, buf);
      }
    }
  };
  int nThreads = std::min<int>(config_.jobs, static_cast<int>(jobs.size()));
  std::vector<std::thread> pool;
  for (int t = 0; t < nThreads; ++t)
    pool.emplace_back(worker);
  for (auto &t : pool)
    t.join();
  if (firstError)
    std::rethrow_exception(firstError);
  return results;
}

} // namespace yaps::spice
