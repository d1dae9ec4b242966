// ============================================================================
// runstats.cc  totals over characterisation job summaries
// ============================================================================

#include "char/runstats.h"

#include <cstdio>
#include <stdexcept>

namespace acvex {

RunTotals totalRuns(const std::vector<std::pair<std::string, nlohmann::json>> &summaries)
{
  if (summaries.empty())
    throw std::runtime_error("no job summary to total");
  RunTotals totals;
  for (const auto &[job, summary] : summaries) {
    try {
      totals.jobs++;
      totals.transients += summary.at("transients").get<int>();
      totals.chain_transients += summary.at("chain").at("transients").get<int>();
      totals.cpu_seconds += summary.at("cpu_s").get<double>();
      double wall = summary.at("wall_s").get<double>();
      if (totals.longest_job.empty() || wall > totals.longest_wall_seconds) {
        totals.longest_wall_seconds = wall;
        totals.longest_job = job;
      }
      double memory = summary.at("peak_rss_mb").get<double>();
      if (totals.peak_job.empty() || memory > totals.peak_memory_mb) {
        totals.peak_memory_mb = memory;
        totals.peak_job = job;
      }
      for (const auto &corner : summary.at("corners"))
        totals.failed_corners += corner.at("status").get<std::string>() != "written";
    } catch (const nlohmann::json::exception &error) {
      throw std::runtime_error(job + ": " + error.what());
    }
  }
  return totals;
}

std::string formatTotals(const RunTotals &totals)
{
  char text[1024];
  std::snprintf(text, sizeof text,
                "characterisation jobs       %d\n"
                "cell transients             %d\n"
                "chain transients            %d\n"
                "failed cell corners         %d\n"
                "job CPU time                %.1f s\n"
                "longest job wall time       %.1f s (%s)\n"
                "peak job memory             %.1f MB (%s)\n",
                totals.jobs, totals.transients, totals.chain_transients,
                totals.failed_corners, totals.cpu_seconds, totals.longest_wall_seconds,
                totals.longest_job.c_str(), totals.peak_memory_mb, totals.peak_job.c_str());
  return text;
}

} // namespace acvex
