// SPDX-License-Identifier: Apache-2.0
#include "util/Process.hh"

#include "util/Cleanup.hh"
#include "util/Message.hh"

#include <cerrno>
#include <cstring>
#include <fcntl.h>
#include <sys/wait.h>
#include <unistd.h>

namespace yaps {

ProcessResult runProcess(const std::vector<std::string> &argv,
                         const std::string &workDir,
                         const std::string &stdoutFile) {
  if (argv.empty())
    throw InternalError("PRC", 1, "runProcess: empty argument vector");
  int pipeFd[2] = {-1, -1};
  if (stdoutFile.empty() && ::pipe2(pipeFd, O_CLOEXEC) != 0)
    throw InternalError("PRC", 2, std::string("pipe: ") + std::strerror(errno));
  std::vector<char *> args;
  for (const auto &a : argv)
    args.push_back(const_cast<char *>(a.c_str()));
  args.push_back(nullptr);
  pid_t pid = ::fork();
  if (pid < 0)
    throw InternalError("PRC", 3, std::string("fork: ") + std::strerror(errno));
  if (pid == 0) {
    unblockSignalsInChild();
    int fd;
    if (stdoutFile.empty()) {
      ::close(pipeFd[0]);
      fd = pipeFd[1];
    } else {
      fd = ::open(stdoutFile.c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
      if (fd < 0)
        ::_exit(126);
    }
    ::dup2(fd, 1);
    ::dup2(fd, 2);
    int devnull = ::open("/dev/null", O_RDONLY);
    if (devnull >= 0)
      ::dup2(devnull, 0);
    if (!workDir.empty() && ::chdir(workDir.c_str()) != 0)
      ::_exit(126);
    ::execvp(args[0], args.data());
    ::_exit(127);
  }
  trackChild(pid);
  ProcessResult result;
  if (stdoutFile.empty()) {
    ::close(pipeFd[1]);
    char buf[65536];
    while (true) {
      ssize_t n = ::read(pipeFd[0], buf, sizeof buf);
      if (n > 0)
        result.output.append(buf, static_cast<size_t>(n));
      else if (n == 0)
        break;
      else if (errno != EINTR)
        break;
    }
    ::close(pipeFd[0]);
  }
  int status = 0;
  while (::waitpid(pid, &status, 0) < 0) {
    if (errno != EINTR)
      throw InternalError("PRC", 4,
                          std::string("waitpid: ") + std::strerror(errno));
  }
  untrackChild(pid);
  if (WIFEXITED(status))
    result.exitCode = WEXITSTATUS(status);
  else if (WIFSIGNALED(status))
    result.exitCode = 128 + WTERMSIG(status);
  if (result.exitCode == 127)
    result.output += "\n(could not start '" + argv[0] + "')";
  return result;
}

} // namespace yaps
