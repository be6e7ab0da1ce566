// SPDX-License-Identifier: Apache-2.0
#pragma once

// What an interrupted run leaves behind: scratch folders, half-written files
// and ngspice processes. They are listed here while they live, and a watcher
// thread removes and stops them on SIGINT, SIGTERM or SIGHUP before the
// process exits with 128 + the signal. The list is process-wide by nature
// (a signal concerns the whole process); nothing else is kept in it.

#include <string>
#include <sys/types.h>

namespace yaps {

// Blocks SIGINT, SIGTERM and SIGHUP in the calling thread (and so in every
// thread it starts afterwards) and starts the watcher. Call once, first
// thing in main; a library user who does not call it keeps the default
// signal behaviour.
void installSignalCleanup();

// A path (folder or file) to remove if the run is interrupted.
void trackScratch(const std::string &path);
void untrackScratch(const std::string &path);
// A child process to stop (SIGTERM, then SIGKILL) if the run is interrupted.
void trackChild(pid_t pid);
void untrackChild(pid_t pid);

// In a freshly forked child, before exec: the signals installSignalCleanup
// blocked are unblocked, so that the child can be stopped.
void unblockSignalsInChild();

} // namespace yaps
