// ============================================================================
// process.cc  tool runs with a log and a time limit
// ============================================================================

#include "map/process.h"

#include <cerrno>
#include <chrono>
#include <csignal>
#include <cstring>
#include <fcntl.h>
#include <spawn.h>
#include <sys/wait.h>
#include <thread>
#include <unistd.h>

extern char **environ;

namespace acvex {

bool ChildResult::passed() const
{
  return start_error.empty() && exited && exit_status == 0 && !timed_out;
}

std::string ChildResult::describe() const
{
  if (!start_error.empty())
    return "could not be started (" + start_error + ")";
  if (timed_out) {
    char text[64];
    std::snprintf(text, sizeof text, "timed out after %g s", time_limit);
    return text;
  }
  if (signal != 0)
    return "killed by signal " + std::to_string(signal) + " (" + strsignal(signal) + ")";
  return "exit status " + std::to_string(exit_status);
}

namespace {

// The parent's environment with the given names replaced.
std::vector<std::string> childEnvironment(const std::map<std::string, std::string> &overrides)
{
  std::vector<std::string> entries;
  for (char **entry = environ; entry && *entry; entry++) {
    std::string text = *entry;
    std::string name = text.substr(0, text.find('='));
    if (!overrides.count(name))
      entries.push_back(text);
  }
  for (const auto &[name, value] : overrides)
    entries.push_back(name + "=" + value);
  return entries;
}

std::vector<char *> pointers(std::vector<std::string> &strings)
{
  std::vector<char *> result;
  for (std::string &text : strings)
    result.push_back(text.data());
  result.push_back(nullptr);
  return result;
}

} // namespace

ChildResult runChild(const std::vector<std::string> &arguments,
                     const std::map<std::string, std::string> &environment,
                     const std::string &log_path, double time_limit)
{
  ChildResult result;
  result.program = arguments.empty() ? "" : arguments.front();
  result.time_limit = time_limit;
  if (arguments.empty()) {
    result.start_error = "no program given";
    return result;
  }

  std::vector<std::string> argument_copy = arguments;
  std::vector<std::string> environment_copy = childEnvironment(environment);
  std::vector<char *> argv = pointers(argument_copy);
  std::vector<char *> envp = pointers(environment_copy);

  posix_spawn_file_actions_t actions;
  posix_spawn_file_actions_init(&actions);
  posix_spawn_file_actions_addopen(&actions, STDIN_FILENO, "/dev/null", O_RDONLY, 0);
  posix_spawn_file_actions_addopen(&actions, STDOUT_FILENO, log_path.c_str(),
                                   O_WRONLY | O_CREAT | O_APPEND, 0644);
  posix_spawn_file_actions_adddup2(&actions, STDOUT_FILENO, STDERR_FILENO);

  posix_spawnattr_t attributes;
  posix_spawnattr_init(&attributes);
  posix_spawnattr_setpgroup(&attributes, 0);
  sigset_t defaults;
  sigemptyset(&defaults);
  sigaddset(&defaults, SIGPIPE);
  sigaddset(&defaults, SIGINT);
  sigaddset(&defaults, SIGTERM);
  posix_spawnattr_setsigdefault(&attributes, &defaults);
  posix_spawnattr_setflags(&attributes, POSIX_SPAWN_SETPGROUP | POSIX_SPAWN_SETSIGDEF);

  auto start = std::chrono::steady_clock::now();
  pid_t child = 0;
  int error = posix_spawnp(&child, argv[0], &actions, &attributes, argv.data(), envp.data());
  posix_spawn_file_actions_destroy(&actions);
  posix_spawnattr_destroy(&attributes);
  if (error != 0) {
    result.start_error = result.program + ": " + std::strerror(error);
    return result;
  }

  // wait, polled against the limit
  int status = 0;
  while (true) {
    pid_t done = waitpid(child, &status, WNOHANG);
    if (done == child)
      break;
    if (done < 0 && errno != EINTR) {
      result.start_error = std::string("waitpid: ") + std::strerror(errno);
      kill(-child, SIGKILL);
      return result;
    }
    std::chrono::duration<double> elapsed = std::chrono::steady_clock::now() - start;
    if (elapsed.count() > time_limit) {
      kill(-child, SIGKILL);
      while (waitpid(child, &status, 0) < 0 && errno == EINTR)
        ;
      result.timed_out = true;
      break;
    }
    std::this_thread::sleep_for(std::chrono::milliseconds(20));
  }
  std::chrono::duration<double> elapsed = std::chrono::steady_clock::now() - start;
  result.wall_seconds = elapsed.count();

  if (WIFEXITED(status)) {
    result.exited = true;
    result.exit_status = WEXITSTATUS(status);
  }
  else if (WIFSIGNALED(status)) {
    result.signal = WTERMSIG(status);
  }
  return result;
}

} // namespace acvex
