// ============================================================================
// test_delay_points.cc  delay point check of combinational tables
// ============================================================================

#include <gtest/gtest.h>

#include <cmath>
#include <fstream>
#include <limits>
#include <regex>
#include <sstream>

#include "char/delay_points.h"
#include "char/offgrid.h"
#include "liberty/reader.h"
#include "paths.h"

using namespace acvex;

namespace {

std::string writeCase(const std::string &name, const std::string &text)
{
  std::string path = ::testing::TempDir() + name;
  std::ofstream(path) << text;
  return path;
}

std::string libraryText()
{
  std::ifstream in(casePath("delay_points.lib"));
  std::stringstream text;
  text << in.rdbuf();
  return text.str();
}

DelayPoint pointOf(const std::string &cell, const std::string &related, const std::string &when,
                   const std::string &table, double slew, double load)
{
  DelayPoint point;
  point.cell = cell;
  point.corner = "tt_025C_1v80";
  point.output = "Y";
  point.related_pin = related;
  point.when = when;
  point.table = table;
  point.slew = slew;
  point.load = load;
  return point;
}

double lookupIn(const std::string &text, const DelayPoint &point)
{
  auto library = readLibertyText(text, "delay_points.lib");
  return delayTable(*library, point, 1e-9, 1e-12).lookup(point.slew, point.load);
}

DelayCheck checkOf(double table_value, double direct)
{
  DelayCheck check;
  check.point = pointOf("sky130_fd_sc_hd__inv_1", "A", "", "cell_fall", 1e-9, 1e-15);
  check.table_value = table_value;
  check.direct = direct;
  return check;
}

} // namespace

// ---------------------------------------------------------------------------
// Points file

TEST(DelayPoints, ReadWithAndWithoutWhen)
{
  std::string path = writeCase("delay_points_good.txt",
                               "# cell corner output related when table slew load\n"
                               "sky130_fd_sc_hd__o21ai_0 tt_025C_1v80 Y B1 !A1&A2 cell_fall "
                               "1129.9 0.766\n"
                               "\n"
                               "sky130_fd_sc_hd__inv_1 tt_025C_1v40 Y A - rise_transition "
                               "1946.4 1.582  # last slew interval\n");
  std::vector<DelayPoint> points = readDelayPoints(path);
  ASSERT_EQ(points.size(), 2u);
  EXPECT_EQ(points[0].name(), "B1 to Y when !A1&A2 cell_fall");
  EXPECT_NEAR(points[0].slew, 1129.9e-12, 1e-20);
  EXPECT_NEAR(points[0].load, 0.766e-15, 1e-23);
  EXPECT_EQ(points[0].line, 2);
  EXPECT_EQ(points[1].when, "");
  EXPECT_EQ(points[1].name(), "A to Y rise_transition");
  EXPECT_EQ(points[1].corner, "tt_025C_1v40");
  EXPECT_EQ(points[1].line, 4);
}

TEST(DelayPoints, GarbledOrMissingFails)
{
  EXPECT_THROW(readDelayPoints(::testing::TempDir() + "no_such_delay_points.txt"), OffgridError);
  for (const char *line :
       {"sky130_fd_sc_hd__inv_1 tt_025C_1v80 Y A - cell_fall 1129.9\n",
        "sky130_fd_sc_hd__inv_1 tt_025C_1v80 Y A - cell_fall 1129.9 0.766 2\n",
        "sky130_fd_sc_hd__inv_1 tt_025C_1v80 Y A - cell_fall 1129.9ps 0.766\n",
        "sky130_fd_sc_hd__inv_1 tt_025C_1v80 Y A - cell_fall 1129.9 0\n",
        "sky130_fd_sc_hd__inv_1 tt_025C_1v80 Y A - cell_fall -5 0.766\n",
        "sky130_fd_sc_hd__inv_1 tt_025C_1v80 Y A - fall_constraint 1129.9 0.766\n"}) {
    std::string path = writeCase("delay_points_garbled.txt", line);
    EXPECT_THROW(readDelayPoints(path), OffgridError) << line;
  }
}

// ---------------------------------------------------------------------------
// Table of a point

// Values by hand from the case file: the centre of the last interval of
// both axes, and a point at 40 % and 80 % of them
TEST(DelayTable, ArcByRelatedPinAndWhenOffTheGrid)
{
  std::string text = libraryText();
  EXPECT_NEAR(lookupIn(text, pointOf("sky130_fd_sc_hd__o21ai_0", "B1", "!A1&A2", "cell_fall",
                                     1.0e-9, 1.5e-15)),
              58.75e-12, 1e-16);
  EXPECT_NEAR(lookupIn(text, pointOf("sky130_fd_sc_hd__o21ai_0", "B1", "A1&A2", "cell_fall",
                                     1.0e-9, 1.5e-15)),
              158.75e-12, 1e-16);
  EXPECT_NEAR(lookupIn(text, pointOf("sky130_fd_sc_hd__o21ai_0", "B1", "!A1&A2", "cell_fall",
                                     0.3e-9, 0.75e-15)),
              32.75e-12, 1e-16);
  EXPECT_NEAR(lookupIn(text, pointOf("sky130_fd_sc_hd__inv_1", "A", "", "rise_transition",
                                     0.9e-9, 1.8e-15)),
              114.0e-12, 1e-16);
}

TEST(DelayTable, MissingSwappedOrOutsideFails)
{
  std::string text = libraryText();
  auto library = readLibertyText(text, "delay_points.lib");
  auto fails = [&](const DelayPoint &point) {
    EXPECT_THROW(delayTable(*library, point, 1e-9, 1e-12), OffgridError) << point.name();
  };
  fails(pointOf("sky130_fd_sc_hd__nand2_1", "A", "B", "cell_fall", 1e-9, 1e-15));
  DelayPoint other_pin = pointOf("sky130_fd_sc_hd__inv_1", "A", "", "rise_transition", 1e-9,
                                 1e-15);
  other_pin.output = "X";
  fails(other_pin);
  fails(pointOf("sky130_fd_sc_hd__o21ai_0", "B1", "A1&!A2", "cell_fall", 1e-9, 1e-15));
  fails(pointOf("sky130_fd_sc_hd__o21ai_0", "B1", "", "cell_fall", 1e-9, 1e-15));
  fails(pointOf("sky130_fd_sc_hd__o21ai_0", "B1", "!A1&A2", "cell_rise", 1e-9, 1e-15));
  fails(pointOf("sky130_fd_sc_hd__o21ai_0", "B1", "A1&A2", "cell_rise", 1e-9, 1e-15));
  fails(pointOf("sky130_fd_sc_hd__inv_1", "A", "", "rise_transition", 1.6e-9, 1e-15));
  fails(pointOf("sky130_fd_sc_hd__inv_1", "A", "", "rise_transition", 1e-9, 0.4e-15));

  std::string unknown = std::regex_replace(text, std::regex("rise_transition \\(\"delay_template"),
                                           "rise_transition (\"other_template");
  auto renamed = readLibertyText(unknown, "delay_points.lib");
  EXPECT_THROW(delayTable(*renamed,
                          pointOf("sky130_fd_sc_hd__inv_1", "A", "", "rise_transition", 1e-9,
                                  1e-15),
                          1e-9, 1e-12),
               OffgridError);
}

// ---------------------------------------------------------------------------
// Verdict

TEST(DelayCheck, BoundJustPastEachLimit)
{
  // 2 ps holds below 40 ps, 5 % above
  EXPECT_TRUE(checkOf(31.99e-12, 30e-12).passes());
  EXPECT_FALSE(checkOf(32.01e-12, 30e-12).passes());
  EXPECT_FALSE(checkOf(27.99e-12, 30e-12).passes());
  EXPECT_NEAR(checkOf(0, 30e-12).bound(), 2e-12, 1e-20);
  EXPECT_TRUE(checkOf(104.99e-12, 100e-12).passes());
  EXPECT_FALSE(checkOf(105.01e-12, 100e-12).passes());
  EXPECT_FALSE(checkOf(94.99e-12, 100e-12).passes());
  EXPECT_NEAR(checkOf(0, 100e-12).bound(), 5e-12, 1e-20);

  const double not_a_number = std::numeric_limits<double>::quiet_NaN();
  EXPECT_FALSE(checkOf(not_a_number, 30e-12).passes());
  EXPECT_FALSE(checkOf(30e-12, not_a_number).passes());
  EXPECT_TRUE(std::isinf(checkOf(30e-12, not_a_number).error()));
}

// The worst point is the one furthest over its own bound, not the one with
// the largest error in ps
TEST(DelayCheck, WorstByShareOfTheBoundInBothOrders)
{
  DelayCheck large = checkOf(103e-12, 100e-12);  // 3 ps of 5 ps
  DelayCheck small = checkOf(11.5e-12, 10e-12);  // 1.5 ps of 2 ps
  small.point.table = "cell_rise";
  EXPECT_EQ(worstDelayCheck({large, small}).point.table, "cell_rise");
  EXPECT_EQ(worstDelayCheck({small, large}).point.table, "cell_rise");
  EXPECT_TRUE(delayChecksPass({large, small}));

  DelayCheck miss = checkOf(12.5e-12, 10e-12);
  miss.point.table = "fall_transition";
  EXPECT_FALSE(delayChecksPass({large, miss}));
  EXPECT_FALSE(delayChecksPass({miss, large}));
  EXPECT_EQ(worstDelayCheck({miss, large}).point.table, "fall_transition");
  EXPECT_EQ(worstDelayCheck({large, miss}).point.table, "fall_transition");
  EXPECT_THROW(worstDelayCheck({}), std::invalid_argument);
}

TEST(DelayCheck, ReportNamesTheVerdictAndEveryMiss)
{
  DelayCheck pass = checkOf(101e-12, 100e-12);
  DelayCheck miss = checkOf(35.53e-12, 38.38e-12);
  miss.point.table = "cell_rise";
  std::string text = delayCheckReport("inv_1", {pass, miss});
  EXPECT_NE(text.find("FAIL: worst A to Y cell_rise"), std::string::npos) << text;
  EXPECT_NE(text.find("error 2.85 ps (7.43 %), bound 2.00 ps"), std::string::npos) << text;
  EXPECT_EQ(std::regex_search(text, std::regex("  miss\\n")), true) << text;
  EXPECT_NE(delayCheckReport("inv_1", {pass}).find("PASS: worst"), std::string::npos);
  EXPECT_NE(delayCheckReport("inv_1", {}).find("FAIL: no point was checked"), std::string::npos);
  EXPECT_FALSE(delayChecksPass({}));
}
