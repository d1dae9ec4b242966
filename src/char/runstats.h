// ============================================================================
// runstats.h  totals over characterisation job summaries
// ============================================================================

#pragma once

#include <string>
#include <vector>

#include <nlohmann/json.hpp>

namespace acvex {

struct RunTotals
{
  int jobs = 0;
  int transients = 0;
  int chain_transients = 0;
  int failed_corners = 0;
  double cpu_seconds = 0.0;
  double longest_wall_seconds = 0.0;
  std::string longest_job;
  double peak_memory_mb = 0.0;
  std::string peak_job;
};

// Summaries by job name; a missing or mistyped field throws
// std::runtime_error naming the job.
RunTotals totalRuns(const std::vector<std::pair<std::string, nlohmann::json>> &summaries);

std::string formatTotals(const RunTotals &totals);

// One row a job, corner and kind of run (grid, check, step_rerun, retry,
// pin_charge, step_check, clock_to_output, setup, hold, noise_floor,
// pulse_width, and chain a job): transients, time points, seconds in
// transients and microseconds a time point. A summary without a cost record
// in a written corner throws std::runtime_error naming the job.
std::string formatCostTable(const std::vector<std::pair<std::string, nlohmann::json>> &summaries);

} // namespace acvex
