// ============================================================================
// test_runstats.cc  totals over job summaries
// ============================================================================

#include <gtest/gtest.h>

#include "char/runstats.h"

using namespace acvex;
using nlohmann::json;

namespace {

json summary(int transients, double cpu, double wall, double memory, const char *status)
{
  return json{
    {"transients", transients},
    {"chain", {{"transients", 3}}},
    {"cpu_s", cpu},
    {"wall_s", wall},
    {"peak_rss_mb", memory},
    {"corners", json::array({{{"status", "written"}}, {{"status", status}}})},
  };
}

} // namespace

TEST(RunStats, TotalsAndLargestEitherOrder)
{
  json small = summary(100, 30.0, 31.0, 79.0, "written");
  json large = summary(500, 300.0, 330.0, 86.0, "failed");
  for (bool swap : {false, true}) {
    std::vector<std::pair<std::string, json>> jobs = {{"inv_1", small}, {"xor2_1", large}};
    if (swap)
      std::swap(jobs[0], jobs[1]);
    RunTotals totals = totalRuns(jobs);
    EXPECT_EQ(totals.jobs, 2);
    EXPECT_EQ(totals.transients, 600);
    EXPECT_EQ(totals.chain_transients, 6);
    EXPECT_EQ(totals.failed_corners, 1);
    EXPECT_DOUBLE_EQ(totals.cpu_seconds, 330.0);
    EXPECT_DOUBLE_EQ(totals.longest_wall_seconds, 330.0);
    EXPECT_EQ(totals.longest_job, "xor2_1");
    EXPECT_DOUBLE_EQ(totals.peak_memory_mb, 86.0);
    EXPECT_EQ(totals.peak_job, "xor2_1");
  }
}

TEST(RunStats, MissingOrGarbledSummaryFails)
{
  json missing = summary(100, 30.0, 31.0, 79.0, "written");
  missing.erase("cpu_s");
  json garbled = summary(100, 30.0, 31.0, 79.0, "written");
  garbled["peak_rss_mb"] = "lots";
  EXPECT_THROW(totalRuns({{"inv_1", missing}}), std::runtime_error);
  EXPECT_THROW(totalRuns({{"inv_1", garbled}}), std::runtime_error);
  EXPECT_THROW(totalRuns({}), std::runtime_error);
}
