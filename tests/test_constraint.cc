// ============================================================================
// test_constraint.cc  pass rule, bisection, constraint refinement, off-grid
// ============================================================================

#include <gtest/gtest.h>

#include <cmath>
#include <limits>

#include "char/constraint.h"
#include "char/measure.h"

using namespace acvex;

namespace {

constexpr double ps = 1e-12;
const double not_a_number = std::numeric_limits<double>::quiet_NaN();

// Pass rule

TEST(TrialPass, AtTheLimitPasses)
{
  EXPECT_TRUE(trialPasses({true, 110.0 * ps}, 100.0 * ps));
  EXPECT_TRUE(trialPasses({true, 80.0 * ps}, 100.0 * ps));
}

TEST(TrialPass, JustPastTheLimitFails)
{
  EXPECT_FALSE(trialPasses({true, 110.01 * ps}, 100.0 * ps));
}

TEST(TrialPass, UncapturedOrNotANumberFails)
{
  EXPECT_FALSE(trialPasses({false, 90.0 * ps}, 100.0 * ps));
  EXPECT_FALSE(trialPasses({true, not_a_number}, 100.0 * ps));
}

TEST(TrialPass, RelaxedDelayMustBeADelay)
{
  EXPECT_THROW(trialPasses({true, 90.0 * ps}, 0.0), MeasureError);
  EXPECT_THROW(trialPasses({true, 90.0 * ps}, not_a_number), MeasureError);
}

// Bisection

struct Step
{
  double boundary;
  int calls = 0;
  bool operator()(double offset)
  {
    calls++;
    return offset >= boundary;
  }
};

TEST(SearchBoundary, ConvergesToTheResolution)
{
  Step rule{37.3 * ps};
  SearchResult result = searchBoundary(std::ref(rule), 0.0, 100 * ps);
  EXPECT_GE(result.boundary, 37.3 * ps);
  EXPECT_LE(result.boundary - result.failing, 0.25 * ps + 1e-18);
  EXPECT_LT(result.failing, 37.3 * ps);
  EXPECT_EQ(result.trials, rule.calls);
  EXPECT_LE(result.trials, 40);
}

TEST(SearchBoundary, MovesABracketThatMissesOnEitherSide)
{
  Step above{900.0 * ps};
  SearchResult high = searchBoundary(std::ref(above), 0.0, 16 * ps);
  EXPECT_NEAR(high.boundary, 900.0 * ps, 0.25 * ps);
  EXPECT_GE(high.boundary, 900.0 * ps);

  Step below{-700.0 * ps};
  SearchResult low = searchBoundary(std::ref(below), 0.0, 16 * ps);
  EXPECT_NEAR(low.boundary, -700.0 * ps, 0.25 * ps);
  EXPECT_GE(low.boundary, -700.0 * ps);
}

TEST(SearchBoundary, FailsWhenNeverBracketed)
{
  Step never{1.0};  // one second, out of reach in 40 trials from 1 ps
  EXPECT_THROW(searchBoundary(std::ref(never), 0.0, 1 * ps), SearchError);
  EXPECT_EQ(never.calls, 40);
  EXPECT_THROW(searchBoundary([](double) { return true; }, 0.0, 1 * ps), SearchError);
}

TEST(SearchBoundary, FailsWhenNotResolvedWithinTheTrials)
{
  Step rule{37.3 * ps};
  SearchLimits limits;
  limits.max_trials = 5;
  EXPECT_THROW(searchBoundary(std::ref(rule), 0.0, 100 * ps, limits), SearchError);
}

TEST(SearchBoundary, NeverTriesUnderTheLeastOffset)
{
  SearchLimits limits;
  limits.lowest = 1 * ps;
  double least = 1.0;
  auto rule = [&](double offset) {
    least = std::min(least, offset);
    return offset >= 30.0 * ps;
  };
  SearchResult result = searchBoundary(rule, 20 * ps, 80 * ps, limits);
  EXPECT_NEAR(result.boundary, 30 * ps, 0.25 * ps);
  EXPECT_GE(least, 1 * ps);

  // A rule that passes there has no boundary above it
  EXPECT_THROW(searchBoundary([](double offset) { return offset >= 0.5 * ps; }, 20 * ps,
                              80 * ps, limits),
               SearchError);
}

TEST(SearchBoundary, RefusesABadBracket)
{
  EXPECT_THROW(searchBoundary([](double) { return true; }, 0.0, 0.0), std::invalid_argument);
  EXPECT_THROW(searchBoundary([](double) { return true; }, not_a_number, 1 * ps),
               std::invalid_argument);
}

// Refinement rule

TEST(ConstraintRule, JustPastThreePicosecondsMisses)
{
  EXPECT_FALSE(missesConstraint(100.0 * ps, 102.99 * ps));
  EXPECT_TRUE(missesConstraint(100.0 * ps, 103.01 * ps));
  EXPECT_FALSE(missesConstraint(102.99 * ps, 100.0 * ps));
  EXPECT_TRUE(missesConstraint(103.01 * ps, 100.0 * ps));
  EXPECT_TRUE(missesConstraint(not_a_number, 100.0 * ps));
}

// Square in the data transition, in ps: 0.002 x^2 + clock
Sampler curvedSetup(int *calls)
{
  return [calls](double x1, double x2) {
    (*calls)++;
    double value = (0.002 * (x1 / ps) * (x1 / ps) + x2 / ps) * ps;
    return PointValues{{"rise_constraint", value}, {"fall_constraint", 0.5 * value}};
  };
}

TEST(ConstraintRefine, SplitsOnlyTheIntervalsThatMiss)
{
  int calls = 0;
  std::vector<double> data{5 * ps, 20 * ps, 40 * ps, 80 * ps};
  std::vector<double> clock{20 * ps, 50 * ps, 150 * ps};
  RefinedTables tables = refineConstraintTables(data, clock, curvedSetup(&calls), 3 * ps, 8);

  // Centre error of an interval [a, b] is 0.002 (b - a)^2 / 4 ps on the
  // rise table (half on fall): 0.11 ps at 5-20, 0.2 ps at 20-40 and 0.8 ps
  // at 40-80, so nothing splits
  EXPECT_EQ(tables.index1, data);
  EXPECT_EQ(tables.refinements, 0);
  EXPECT_EQ(tables.tables.at("rise_constraint").index2(), clock);

  std::vector<double> wide{5 * ps, 20 * ps, 40 * ps, 160 * ps};
  RefinedTables refined = refineConstraintTables(wide, clock, curvedSetup(&calls), 3 * ps, 8);
  // 40-160: 7.2 ps at the centre, then 1.8 ps on each half
  std::vector<double> expected{5 * ps, 20 * ps, 40 * ps, 100 * ps, 160 * ps};
  ASSERT_EQ(refined.index1.size(), expected.size());
  for (size_t i = 0; i < expected.size(); i++)
    EXPECT_NEAR(refined.index1[i], expected[i], 1e-18);
  EXPECT_EQ(refined.refinements, 1);
  EXPECT_LE(refined.largest_error, 3 * ps);
}

TEST(ConstraintRefine, OneAxisTablesWithAnEmptySecondIndex)
{
  int calls = 0;
  std::vector<double> clock{20 * ps, 50 * ps, 150 * ps};
  RefinedTables pulses = refineConstraintTables(clock, {}, curvedSetup(&calls), 3 * ps, 8);
  // 50-150: 5 ps at the centre on rise, then 1.25 ps on each half
  std::vector<double> expected{20 * ps, 50 * ps, 100 * ps, 150 * ps};
  ASSERT_EQ(pulses.index1.size(), expected.size());
  for (size_t i = 0; i < expected.size(); i++)
    EXPECT_NEAR(pulses.index1[i], expected[i], 1e-18);
  EXPECT_TRUE(pulses.tables.at("rise_constraint").index2().empty());
  EXPECT_NEAR(pulses.tables.at("rise_constraint").lookup(75 * ps, 0.0),
              0.5 * (0.002 * 50 * 50 + 0.002 * 100 * 100) * ps, 1e-18);
}

TEST(ConstraintRefine, FailsPastThePointCap)
{
  int calls = 0;
  std::vector<double> wide{5 * ps, 20 * ps, 40 * ps, 1000 * ps};
  std::vector<double> clock{20 * ps, 50 * ps, 150 * ps};
  try {
    refineConstraintTables(wide, clock, curvedSetup(&calls), 3 * ps, 1);
    FAIL() << "no RefineError";
  } catch (const RefineError &error) {
    EXPECT_GT(error.miss().error(), 3 * ps);
    EXPECT_EQ(error.miss().table, "rise_constraint");
  }
}

// Noise floor

TEST(NoiseFloor, JustPastOnePicosecondExceeds)
{
  EXPECT_FALSE(noiseFloorExceeds(noiseFloor(40.0 * ps, 40.99 * ps)));
  EXPECT_TRUE(noiseFloorExceeds(noiseFloor(40.0 * ps, 41.01 * ps)));
  EXPECT_TRUE(noiseFloorExceeds(noiseFloor(41.01 * ps, 40.0 * ps)));
  EXPECT_TRUE(noiseFloorExceeds(noiseFloor(not_a_number, 40.0 * ps)));
}

// Off-grid points and verdict

TEST(OffgridPoints, LieOffTheGridAndReachTheLastIntervals)
{
  std::vector<double> data{5 * ps, 11 * ps, 26 * ps, 60 * ps, 140 * ps};
  std::vector<double> clock{20 * ps, 50 * ps, 150 * ps};
  auto points = offgridPoints(data, clock, 7);
  ASSERT_EQ(points.size(), 4u);
  bool last1 = false, last2 = false;
  for (const auto &[x1, x2] : points) {
    for (double grid : data)
      EXPECT_GT(std::fabs(x1 - grid), 0.1 * ps);
    for (double grid : clock)
      EXPECT_GT(std::fabs(x2 - grid), 0.1 * ps);
    EXPECT_GT(x1, data.front());
    EXPECT_LT(x1, data.back());
    EXPECT_GT(x2, clock.front());
    EXPECT_LT(x2, clock.back());
    last1 = last1 || x1 > data[data.size() - 2];
    last2 = last2 || x2 > clock[clock.size() - 2];
  }
  EXPECT_TRUE(last1);
  EXPECT_TRUE(last2);
  EXPECT_EQ(points, offgridPoints(data, clock, 7));
}

TEST(OffgridPoints, OneAxisAndBadAxes)
{
  std::vector<double> clock{20 * ps, 50 * ps, 150 * ps};
  auto points = offgridPoints(clock, {}, 3);
  ASSERT_EQ(points.size(), 2u);
  EXPECT_GT(points[0].first, 50 * ps);
  EXPECT_LT(points[1].first, 50 * ps);
  EXPECT_THROW(offgridPoints({20 * ps}, {}, 3), std::invalid_argument);
  EXPECT_THROW(offgridPoints(clock, {20 * ps}, 3), std::invalid_argument);
}

TEST(OffgridVerdict, WorstPointInEitherOrder)
{
  OffgridPoint small{"setup rise", 1, 1, 100 * ps, 101 * ps};
  OffgridPoint large{"hold fall", 1, 1, 100 * ps, 98 * ps};
  EXPECT_EQ(worstPoint({small, large}).table, "hold fall");
  EXPECT_EQ(worstPoint({large, small}).table, "hold fall");
  EXPECT_THROW(worstPoint({}), std::invalid_argument);
}

TEST(OffgridVerdict, JustPastTheBoundFails)
{
  OffgridPoint inside{"a", 1, 1, 100 * ps, 102.99 * ps};
  OffgridPoint outside{"b", 1, 1, 100 * ps, 103.01 * ps};
  OffgridPoint broken{"c", 1, 1, 100 * ps, not_a_number};
  EXPECT_TRUE(offgridPasses({inside}));
  EXPECT_FALSE(offgridPasses({inside, outside}));
  EXPECT_FALSE(offgridPasses({outside, inside}));
  EXPECT_FALSE(offgridPasses({inside, broken}));
  EXPECT_EQ(worstPoint({inside, broken}).table, "c");
  EXPECT_FALSE(offgridPasses({}));
}

} // namespace
