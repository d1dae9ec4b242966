// ============================================================================
// test_offgrid.cc  off-grid check of register constraint tables
// ============================================================================

#include <gtest/gtest.h>

#include <fstream>
#include <regex>
#include <sstream>

#include "char/offgrid.h"
#include "liberty/reader.h"
#include "paths.h"

using namespace acvex;

namespace {

const std::string cell = "sky130_fd_sc_hd__dfxtp_1";

std::string caseText()
{
  std::ifstream in(casePath("offgrid_register.lib"));
  std::stringstream text;
  text << in.rdbuf();
  return text.str();
}

std::vector<ConstraintEntry> entriesOf(const std::string &text,
                                       const std::vector<std::string> &omitted = {})
{
  auto library = readLibertyText(text, "offgrid_register.lib");
  return registerConstraints(*library, cell, "CLK", "D", 1e-9, omitted);
}

// Table value plus a fixed error, for every search
DirectSearch offsetBy(double error, const std::string &only = "", int *calls = nullptr)
{
  return [=](TrialKind kind, bool captured, double data_slew, double clock_slew,
             double guess) {
    if (calls)
      (*calls)++;
    bool hit = only.empty() || only == trialKindName(kind) + std::string(captured ? "1" : "0");
    (void)data_slew;
    (void)clock_slew;
    return guess + (hit ? error : 0.0);
  };
}

TEST(OffgridTables, SixTablesWithTheirSearches)
{
  std::vector<ConstraintEntry> entries = entriesOf(caseText());
  ASSERT_EQ(entries.size(), 6u);
  EXPECT_EQ(entries[0].name(), "setup_rising rise_constraint");
  EXPECT_EQ(entries[0].kind, TrialKind::setup);
  EXPECT_EQ(entries[0].captured, std::vector<bool>{true});
  // A rising D after the clock leaves a stored 0
  EXPECT_EQ(entries[2].name(), "hold_rising rise_constraint");
  EXPECT_EQ(entries[2].captured, std::vector<bool>{false});
  EXPECT_EQ(entries[4].kind, TrialKind::pulse_high);
  EXPECT_EQ(entries[4].captured.size(), 2u);
  EXPECT_TRUE(entries[4].values.index2().empty());
  EXPECT_NEAR(entries[1].values.value(2, 2), 0.171e-9, 1e-18);
}

TEST(OffgridTables, MissingGroupFailsUnlessOmitted)
{
  std::string text = std::regex_replace(caseText(), std::regex("hold_rising"), "hold_falling");
  EXPECT_THROW(entriesOf(text), OffgridError);
  EXPECT_EQ(entriesOf(text, {"hold_rising"}).size(), 4u);
  std::string other = std::regex_replace(caseText(), std::regex(cell), "other_cell");
  EXPECT_THROW(entriesOf(other), OffgridError);
}

TEST(OffgridTables, GarbledOrMisshapenTableFails)
{
  std::string short_row =
    std::regex_replace(caseText(), std::regex("\"0.021, 0.024, 0.033\""), "\"0.021, 0.024\"");
  EXPECT_THROW(entriesOf(short_row), LibertyError);
  std::string two_axes = std::regex_replace(
    caseText(), std::regex("index_1 \\(\"0.02, 0.05, 0.15\"\\);\n          values \\(\"0.101"),
    "index_1 (\"0.02, 0.05, 0.15\");\n          index_2 (\"1\");\n          values (\"0.101");
  EXPECT_THROW(entriesOf(two_axes), OffgridError);
}

TEST(OffgridCheck, PassesWithinTheBoundAndNamesTheWorstMiss)
{
  std::vector<ConstraintEntry> entries = entriesOf(caseText());
  int calls = 0;
  std::vector<OffgridPoint> points = checkOffgrid(entries, offsetBy(1e-12, "", &calls), 5);
  // Four points a two-axis table, two a pulse table searched for both values
  ASSERT_EQ(points.size(), 4u * 4 + 2u * 2);
  EXPECT_EQ(calls, 4 * 4 + 2 * 2 * 2);
  EXPECT_TRUE(offgridPasses(points));

  std::vector<OffgridPoint> missed = checkOffgrid(entries, offsetBy(3.5e-12, "hold0"), 5);
  EXPECT_FALSE(offgridPasses(missed));
  EXPECT_EQ(worstPoint(missed).table, "hold_rising rise_constraint");
  std::string report = offgridReport("dfxtp_1", missed);
  EXPECT_NE(report.find("FAIL: worst hold_rising rise_constraint"), std::string::npos);
  EXPECT_NE(report.find("miss"), std::string::npos);
  EXPECT_NE(offgridReport("dfxtp_1", points).find("PASS"), std::string::npos);
  EXPECT_NE(offgridReport("dfxtp_1", {}).find("FAIL"), std::string::npos);
}

TEST(OffgridCheck, PulseWidthTakesTheLongerStoredValue)
{
  std::vector<ConstraintEntry> entries = entriesOf(caseText());
  std::vector<ConstraintEntry> pulse{entries[4]};
  // Storing 1 needs 4 ps more than the table, storing 0 2 ps less
  DirectSearch search = [](TrialKind, bool captured, double, double, double guess) {
    return guess + (captured ? 4e-12 : -2e-12);
  };
  std::vector<OffgridPoint> points = checkOffgrid(pulse, search, 5);
  for (const OffgridPoint &point : points)
    EXPECT_NEAR(point.direct - point.table_value, 4e-12, 1e-18);
  EXPECT_FALSE(offgridPasses(points));
}

} // namespace
