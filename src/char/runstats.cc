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

std::string formatCostTable(const std::vector<std::pair<std::string, nlohmann::json>> &summaries)
{
  std::string text;
  char line[256];
  std::snprintf(line, sizeof line, "%-44s %-13s %-16s %11s %12s %12s %9s\n", "job", "corner",
                "kind", "transients", "time points", "transient s", "us/point");
  text += line;
  auto row = [&](const std::string &job, const std::string &corner, const std::string &kind,
                 const nlohmann::json &cost) {
    long points = cost.at("time_points").get<long>();
    double seconds = cost.at("transient_s").get<double>();
    std::snprintf(line, sizeof line, "%-44s %-13s %-16s %11d %12ld %12.1f %9.1f\n",
                  job.c_str(), corner.c_str(), kind.c_str(), cost.at("transients").get<int>(),
                  points, seconds, points > 0 ? 1e6 * seconds / points : 0.0);
    text += line;
  };
  for (const auto &[job, summary] : summaries) {
    try {
      const nlohmann::json &chain = summary.at("chain");
      if (chain.contains("time_points"))
        row(job, "all", "chain", {{"transients", chain.at("transients")},
                                  {"time_points", chain.at("time_points")},
                                  {"transient_s", chain.at("transient_s")}});
      for (const auto &corner : summary.at("corners")) {
        if (corner.at("status").get<std::string>() != "written")
          continue;
        for (const auto &[kind, cost] : corner.at("cost").items())
          row(job, corner.at("corner").get<std::string>(), kind, cost);
      }
    } catch (const nlohmann::json::exception &error) {
      throw std::runtime_error(job + ": " + error.what());
    }
  }
  return text;
}

} // namespace acvex
