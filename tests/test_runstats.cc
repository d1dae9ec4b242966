// ============================================================================
// test_runstats.cc  totals over job summaries
// ============================================================================

#include <gtest/gtest.h>

#include <sstream>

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

// 1,000 time points in 0.058 s are 58 us a point, as xor2_1 ran
TEST(RunStats, CostTableRowsAndMicrosecondsAPoint)
{
  json job{
    {"chain", {{"transients", 3}, {"time_points", 3000}, {"transient_s", 0.051}}},
    {"corners",
     json::array({{{"corner", "tt_025C_1v80"},
                   {"status", "written"},
                   {"cost", {{"grid", {{"transients", 10}, {"time_points", 1000},
                                       {"transient_s", 0.058}}},
                             {"check", {{"transients", 4}, {"time_points", 500},
                                        {"transient_s", 0.0085}}}}}},
                  {{"corner", "tt_025C_1v40"}, {"status", "failed"}}})},
  };
  std::string table = formatCostTable({{"xor2_1.025C", job}});
  EXPECT_NE(table.find("all"), std::string::npos);
  EXPECT_NE(table.find("chain"), std::string::npos);
  std::istringstream lines(table);
  std::string line;
  int rows = 0;
  while (std::getline(lines, line))
    if (line.find("xor2_1.025C") == 0) {
      rows++;
      if (line.find(" grid ") != std::string::npos) {
        EXPECT_NE(line.find("58.0"), std::string::npos) << line;
      }
      if (line.find(" check ") != std::string::npos) {
        EXPECT_NE(line.find("17.0"), std::string::npos) << line;
      }
    }
  EXPECT_EQ(rows, 3);

  // A written corner without its cost record fails
  job["corners"][0].erase("cost");
  EXPECT_THROW(formatCostTable({{"xor2_1.025C", job}}), std::runtime_error);
}
