// SPDX-License-Identifier: Apache-2.0
#include "util/Cleanup.hh"

#include "util/Message.hh"

#include <csignal>
#include <filesystem>
#include <mutex>
#include <set>
#include <thread>
#include <unistd.h>

#include <pthread.h>
#include <sys/wait.h>

namespace yaps {

namespace {

struct Tracked {
  std::mutex lock;
  std::set<std::string> paths;
  std::set<pid_t> children;
};

Tracked &tracked() {
  static Tracked t;
  return t;
}

sigset_t cleanupSignals() {
  sigset_t set;
  sigemptyset(&set);
  sigaddset(&set, SIGINT);
  sigaddset(&set, SIGTERM);
  sigaddset(&set, SIGHUP);
  return set;
}

void watch() {
  const sigset_t set = cleanupSignals();
  int sig = 0;
  if (sigwait(&set, &sig) != 0)
    return;
  Tracked &t = tracked();
  std::lock_guard<std::mutex> guard(t.lock);
  const size_t stopped = t.children.size();
  for (pid_t pid : t.children)
    ::kill(pid, SIGTERM);
  // A child that ignores SIGTERM for 2 s of polling (a count, not a clock:
  // 20 tries 0.1 s apart) is killed.
  for (int tries = 0; tries < 20 && !t.children.empty(); ++tries) {
    for (auto it = t.children.begin(); it != t.children.end();)
      it = ::waitpid(*it, nullptr, WNOHANG) != 0 ? t.children.erase(it) : std::next(it);
    if (!t.children.empty())
      ::usleep(100000);
  }
  for (pid_t pid : t.children)
    ::kill(pid, SIGKILL);
  size_t removed = 0;
  for (const std::string &p : t.paths) {
    std::error_code ec;
    removed += std::filesystem::remove_all(p, ec) > 0 ? 1 : 0;
  }
  warn("PRC", 10, std::string("interrupted by ") + (sig == SIGINT ? "SIGINT" : sig == SIGTERM ? "SIGTERM" : "SIGHUP") +
                      ": stopped " + std::to_string(stopped) +
                      " child processes, removed " + std::to_string(removed) +
                      " scratch folders and unfinished files; finished decks stay in the cache");
  ::_exit(128 + sig);
}

} // namespace

void installSignalCleanup() {
  const sigset_t set = cleanupSignals();
  pthread_sigmask(SIG_BLOCK, &set, nullptr);
  std::thread(watch).detach();
}

void trackScratch(const std::string &path) {
  std::lock_guard<std::mutex> guard(tracked().lock);
  tracked().paths.insert(path);
}

void untrackScratch(const std::string &path) {
  std::lock_guard<std::mutex> guard(tracked().lock);
  tracked().paths.erase(path);
}

void trackChild(pid_t pid) {
  std::lock_guard<std::mutex> guard(tracked().lock);
  tracked().children.insert(pid);
}

void untrackChild(pid_t pid) {
  std::lock_guard<std::mutex> guard(tracked().lock);
  tracked().children.erase(pid);
}

void unblockSignalsInChild() {
  const sigset_t set = cleanupSignals();
  sigprocmask(SIG_UNBLOCK, &set, nullptr);
}

} // namespace yaps
