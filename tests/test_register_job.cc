// ============================================================================
// test_register_job.cc  settled step read back for the off-grid check
// ============================================================================

#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>
#include <string>

#include "char/offgrid.h"
#include "char/register_job.h"

using namespace acvex;

namespace {

// A run folder under the system's temporary folder holding summary.json
std::string runFolder(const std::string &name, const std::string &summary)
{
  std::filesystem::path folder = std::filesystem::temp_directory_path() / name;
  std::filesystem::create_directories(folder);
  std::ofstream(folder / "summary.json") << summary;
  return folder.string();
}

} // namespace

TEST(SettledHalvings, ReadsTheCornersRecord)
{
  std::string folder = runFolder(
    "acvex_settled_good",
    R"({"corners": [{"corner": "tt_025C_1v80", "halvings": 0},
                    {"corner": "tt_025C_1v40", "halvings": 1}]})");
  EXPECT_EQ(settledHalvings(folder, "tt_025C_1v80"), 0);
  EXPECT_EQ(settledHalvings(folder, "tt_025C_1v40"), 1);
}

TEST(SettledHalvings, MissingOrGarbledSummaryFails)
{
  EXPECT_THROW(settledHalvings("/nonexistent/acvex_run", "tt_025C_1v80"), OffgridError);
  std::string cut = runFolder("acvex_settled_cut", R"({"corners": [{"corner": "tt_025C_1v80",)");
  EXPECT_THROW(settledHalvings(cut, "tt_025C_1v80"), OffgridError);
  std::string other = runFolder("acvex_settled_other",
                                R"({"corners": [{"corner": "tt_025C_1v40", "halvings": 1}]})");
  EXPECT_THROW(settledHalvings(other, "tt_025C_1v80"), OffgridError);
  std::string failed = runFolder(
    "acvex_settled_failed", R"({"corners": [{"corner": "tt_025C_1v80", "status": "failed"}]})");
  EXPECT_THROW(settledHalvings(failed, "tt_025C_1v80"), OffgridError);
  std::string negative = runFolder(
    "acvex_settled_negative", R"({"corners": [{"corner": "tt_025C_1v80", "halvings": -1}]})");
  EXPECT_THROW(settledHalvings(negative, "tt_025C_1v80"), OffgridError);
  std::string word = runFolder(
    "acvex_settled_word", R"({"corners": [{"corner": "tt_025C_1v80", "halvings": "one"}]})");
  EXPECT_THROW(settledHalvings(word, "tt_025C_1v80"), OffgridError);
}
