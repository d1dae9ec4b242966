// ============================================================================
// process.h  tool runs with a log and a time limit
// ============================================================================

#pragma once

#include <map>
#include <string>
#include <vector>

namespace acvex {

struct ChildResult
{
  std::string program;
  std::string start_error;
  bool exited = false;
  int exit_status = 0;
  int signal = 0;
  bool timed_out = false;
  double time_limit = 0.0;
  double wall_seconds = 0.0;

  bool passed() const;
  // "exit status 1", "killed by signal 11 (Segmentation fault)", ...
  std::string describe() const;
};

// Runs arguments[0], found on PATH, with standard output and error appended
// to log_path and standard input from /dev/null. The child is given its own
// process group so that a time-out also ends the tools it started.
ChildResult runChild(const std::vector<std::string> &arguments,
                     const std::map<std::string, std::string> &environment,
                     const std::string &log_path, double time_limit);

} // namespace acvex
