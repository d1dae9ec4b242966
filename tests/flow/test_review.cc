// ============================================================================
// test_review.cc  review points of the delay tables against plain decks
// ============================================================================

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <map>
#include <regex>
#include <sstream>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

#include "liberty/reader.h"
#include "plain_deck.h"
#include "liberty/table.h"

using namespace acvex;

namespace {

const std::string source_dir = sourceDir();
const std::string nominal_library = source_dir + "/build/lib/datapath/tt_025C_1v80.lib";


// Timing group of one output pin, by related pin and when
const LibertyGroup &timingGroup(const LibertyGroup &library, const std::string &cell,
                                const std::string &output, const std::string &related_pin,
                                const std::string &when)
{
  const LibertyGroup &pin = child(child(library, "cell", cell), "pin", output);
  for (const LibertyGroup *timing : pin.groupsOfType("timing")) {
    const LibertyAttribute *related = timing->findAttribute("related_pin");
    const LibertyAttribute *condition = timing->findAttribute("when");
    if (related && related->values.at(0) == related_pin && condition &&
        condition->values.at(0) == when)
      return *timing;
  }
  throw std::runtime_error(cell + " pin " + output + " has no timing group " + related_pin +
                           " when " + when);
}

} // namespace

// B1 rises with A1 and A2 high and Y falls, in the last slew interval on the
// second load column. The review found 37.26 ps in the table against 39.60 ps
// from ngspice (-5.9 %). The bound is the refinement's, 5 % or 2 ps,
// whichever is larger.
TEST(ReviewPoints, O21aiB1FallAtSlowSlewSecondColumn)
{
  const double slew = 1238.9e-12;
  const double load = 1.09e-15;

  auto library = readLibertyFile(nominal_library);
  const LibertyGroup &timing =
    timingGroup(*library, "sky130_fd_sc_hd__o21ai_0", "Y", "B1", "A1&A2");
  Table fall = readTable(child(timing, "cell_fall", ""), 1e-9, 1e-12, 1e-9);
  ASSERT_FALSE(fall.extrapolates(slew, load)) << "the review point lies outside the grid";
  double table = fall.lookup(slew, load);

  char point[128];
  std::snprintf(point, sizeof point, ".param vdd=1.8 slew=%.9e load=%.9e", slew, load);
  std::map<std::string, double> hand = runPlainDeck("o21ai_0_hand.sp", point);
  for (const char *name : {"cell_fall", "start", "end"})
    ASSERT_EQ(hand.count(name), 1u) << "the deck printed no " << name;
  EXPECT_NEAR(hand["start"], 1.8, 0.018) << "Y did not start high";
  EXPECT_NEAR(hand["end"], 0.0, 0.018) << "Y did not settle low";

  double deck = hand["cell_fall"];
  double error = table - deck;
  std::printf("o21ai_0 B1 to Y when A1&A2, cell_fall at %.1f ps, %.2f fF: table %.2f ps, "
              "deck %.2f ps (%+.2f ps, %+.2f %%)\n",
              slew * 1e12, load * 1e15, table * 1e12, deck * 1e12, error * 1e12,
              100.0 * error / deck);
  ASSERT_TRUE(std::isfinite(table) && std::isfinite(deck));
  EXPECT_LE(std::abs(error), std::max(0.05 * std::abs(deck), 2e-12));
}

// The delay point check's direct value for o21ai_0 B1 when !A1&A2 at
// 1129.9 ps and 0.766 fF, from its report in build/offgrid, against the plain
// deck with A1 held low. make check runs make offgrid before the flow checks.
TEST(ReviewPoints, DelayPointDirectValueAgainstPlainDeck)
{
  const std::string report_path =
    source_dir + "/build/offgrid/o21ai_0.tt_025C_1v80/offgrid.tt_025C_1v80.txt";
  std::ifstream report(report_path);
  ASSERT_TRUE(report) << "no report " << report_path;
  std::regex row("B1 to Y when !A1&A2 cell_fall +1129\\.9 +0\\.766 +([-0-9.]+) +([-0-9.]+) .*");
  double checked = 0.0;
  int rows = 0;
  for (std::string line; std::getline(report, line);) {
    std::smatch match;
    if (std::regex_match(line, match, row)) {
      checked = std::stod(match[2]) * 1e-12;
      rows++;
    }
  }
  ASSERT_EQ(rows, 1) << report_path << " holds the point " << rows << " times";

  std::map<std::string, double> hand =
    runPlainDeck("o21ai_0_hand.sp", ".param vdd=1.8 slew=1129.9p load=0.766f",
                 {{"va1 a1 0 {vdd}", "va1 a1 0 0"}});
  for (const char *name : {"cell_fall", "start", "end"})
    ASSERT_EQ(hand.count(name), 1u) << "the deck printed no " << name;
  EXPECT_NEAR(hand["start"], 1.8, 0.018) << "Y did not start high";
  EXPECT_NEAR(hand["end"], 0.0, 0.018) << "Y did not settle low";
  std::printf("o21ai_0 B1 to Y when !A1&A2, cell_fall at 1129.9 ps, 0.766 fF: check %.2f ps, "
              "deck %.2f ps\n", checked * 1e12, hand["cell_fall"] * 1e12);
  EXPECT_NEAR(checked, hand["cell_fall"], 0.005 * hand["cell_fall"]);
}
