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

namespace {

// Setup of a rising D in ns, bilinear so that the table holds it exactly
// between its points; every corner differs
double bilinearSetup(double data_ns, double clock_ns)
{
  return 0.01 + 0.5 * data_ns + 0.2 * clock_ns + 3.0 * data_ns * clock_ns;
}

// The case with its setup_rising rise_constraint written clock first
std::string clockFirstText(const std::string &variable_1, const std::string &variable_2)
{
  const std::vector<double> clock{0.02, 0.05, 0.15, 0.6};
  const std::vector<double> data{0.005, 0.02, 0.1};
  std::ostringstream table;
  table << "rise_constraint (\"clock_first_4x3\") {\n"
        << "          index_1 (\"0.02, 0.05, 0.15, 0.6\");\n"
        << "          index_2 (\"0.005, 0.02, 0.1\");\n"
        << "          values (";
  for (size_t i = 0; i < clock.size(); i++) {
    table << (i ? ", \\\n                  \"" : "\"");
    for (size_t j = 0; j < data.size(); j++)
      table << (j ? ", " : "") << bilinearSetup(data[j], clock[i]);
    table << "\"";
  }
  table << ");\n        }";
  std::string text = caseText();
  size_t start = text.find("rise_constraint (\"constraint_template_3x3_1\")");
  size_t end = text.find('}', start);
  text.replace(start, end - start + 1, table.str());
  std::string grid = "  lu_table_template (\"clock_first_4x3\") {\n    variable_1 : " +
                     variable_1 + ";\n    variable_2 : " + variable_2 +
                     ";\n    index_1 (\"0.02, 0.05, 0.15, 0.6\");\n"
                     "    index_2 (\"0.005, 0.02, 0.1\");\n  }\n";
  text.insert(text.find("  lu_table_template"), grid);
  return text;
}

} // namespace

TEST(OffgridTables, ClockFirstTableReadTheRightWayRound)
{
  std::vector<ConstraintEntry> entries =
    entriesOf(clockFirstText("related_pin_transition", "constrained_pin_transition"));
  ASSERT_EQ(entries[0].name(), "setup_rising rise_constraint");
  EXPECT_TRUE(entries[0].clock_first);
  EXPECT_FALSE(entries[1].clock_first);
  EXPECT_TRUE(entries[4].clock_first);

  std::vector<ConstraintEntry> setup{entries[0]};
  DirectSearch exact = [](TrialKind, bool, double data_slew, double clock_slew, double) {
    return bilinearSetup(data_slew / 1e-9, clock_slew / 1e-9) * 1e-9;
  };
  std::vector<OffgridPoint> points = checkOffgrid(setup, exact, 11);
  ASSERT_EQ(points.size(), 4u);
  for (const OffgridPoint &point : points)
    EXPECT_LT(point.error(), 1e-15) << point.x1 * 1e12 << " ps, " << point.x2 * 1e12 << " ps";
  EXPECT_TRUE(offgridPasses(points));

  // The same values under a data-first template are read transposed, and
  // the exact search then misses
  std::vector<ConstraintEntry> transposed =
    entriesOf(clockFirstText("constrained_pin_transition", "related_pin_transition"));
  EXPECT_FALSE(transposed[0].clock_first);
  EXPECT_FALSE(offgridPasses(checkOffgrid({transposed[0]}, exact, 11)));
}

TEST(OffgridTables, TemplateWithOtherVariablesOrNoneFails)
{
  EXPECT_THROW(entriesOf(clockFirstText("input_net_transition", "related_pin_transition")),
               OffgridError);
  EXPECT_THROW(entriesOf(clockFirstText("related_pin_transition", "related_pin_transition")),
               OffgridError);
  std::string no_template =
    std::regex_replace(caseText(), std::regex("lu_table_template \\(\"pulse_template_3_1\"\\)"),
                       "lu_table_template (\"other_template\")");
  EXPECT_THROW(entriesOf(no_template), OffgridError);
}

// Review points

namespace {

std::string writeCase(const std::string &name, const std::string &text)
{
  std::string path = ::testing::TempDir() + name;
  std::ofstream(path) << text;
  return path;
}

} // namespace

TEST(ReviewPoints, ReadAndCheckedAtTheirOwnCornerOnly)
{
  std::string path = writeCase("review_good.txt",
                               "# cell corner arc table data clock\n"
                               "sky130_fd_sc_hd__dfxtp_1 tt_025C_1v40 hold_rising "
                               "fall_constraint 77.8 142.2\n"
                               "sky130_fd_sc_hd__dfxtp_1 tt_025C_1v80 min_pulse_width "
                               "rise_constraint - 30  # drawn at 1.8 V\n");
  std::vector<ReviewPoint> points = readReviewPoints(path);
  ASSERT_EQ(points.size(), 2u);
  EXPECT_EQ(points[0].name(), "hold_rising fall_constraint");
  EXPECT_NEAR(points[0].data_slew, 77.8e-12, 1e-20);
  EXPECT_NEAR(points[0].clock_slew, 142.2e-12, 1e-20);
  EXPECT_EQ(points[1].data_slew, 0.0);

  std::vector<ConstraintEntry> entries = entriesOf(caseText());
  int calls = 0;
  std::vector<OffgridPoint> checked = checkReviewPoints(
    entries, points, cell, "tt_025C_1v40", offsetBy(3.5e-12, "hold1", &calls));
  ASSERT_EQ(checked.size(), 1u);
  EXPECT_EQ(calls, 1);
  EXPECT_EQ(checked[0].table, "hold_rising fall_constraint (review)");
  EXPECT_NEAR(checked[0].x1, 77.8e-12, 1e-20);
  EXPECT_NEAR(checked[0].x2, 142.2e-12, 1e-20);
  EXPECT_FALSE(offgridPasses(checked));
  EXPECT_TRUE(checkReviewPoints(entries, points, cell, "tt_025C_0v90", offsetBy(0.0)).empty());

  // Pulse width: the clock transition is the only axis
  std::vector<OffgridPoint> pulse =
    checkReviewPoints(entries, points, cell, "tt_025C_1v80", offsetBy(1e-12));
  ASSERT_EQ(pulse.size(), 1u);
  EXPECT_NEAR(pulse[0].x1, 30e-12, 1e-20);
  EXPECT_TRUE(offgridPasses(pulse));
}

TEST(ReviewPoints, GarbledOrMissingFails)
{
  EXPECT_THROW(readReviewPoints(::testing::TempDir() + "no_such_review_points.txt"),
               OffgridError);
  for (const char *line :
       {"sky130_fd_sc_hd__dfxtp_1 tt_025C_1v40 hold_rising fall_constraint 77.8\n",
        "sky130_fd_sc_hd__dfxtp_1 tt_025C_1v40 hold_rising fall_constraint 77.8ps 142.2\n",
        "sky130_fd_sc_hd__dfxtp_1 tt_025C_1v40 hold_rising fall_constraint -5 142.2\n",
        "sky130_fd_sc_hd__dfxtp_1 tt_025C_1v40 hold_falling fall_constraint 77.8 142.2\n",
        "sky130_fd_sc_hd__dfxtp_1 tt_025C_1v40 hold_rising cell_fall 77.8 142.2\n",
        "sky130_fd_sc_hd__dfxtp_1 tt_025C_1v40 min_pulse_width rise_constraint 5 142.2\n"}) {
    std::string path = writeCase("review_garbled.txt", line);
    EXPECT_THROW(readReviewPoints(path), OffgridError) << line;
  }
  std::string path = writeCase("review_omitted.txt",
                               "sky130_fd_sc_hd__dfxtp_1 tt_025C_1v40 hold_rising "
                               "fall_constraint 77.8 142.2\n");
  std::vector<ConstraintEntry> entries = entriesOf(
    std::regex_replace(caseText(), std::regex("hold_rising"), "hold_falling"), {"hold_rising"});
  EXPECT_THROW(
    checkReviewPoints(entries, readReviewPoints(path), cell, "tt_025C_1v40", offsetBy(0.0)),
    OffgridError);
}
