// ============================================================================
// test_constraint.cc  pass rule, bisection, constraint refinement, off-grid
// ============================================================================

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <functional>
#include <map>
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
  // The error carries the last bracket: 100 ps halved three times
  try {
    Step again{37.3 * ps};
    searchBoundary(std::ref(again), 0.0, 100 * ps, limits);
    ADD_FAILURE() << "no SearchError";
  } catch (const SearchError &error) {
    EXPECT_NEAR(error.bracket(), 12.5 * ps, 1e-18);
  }
  // and an unbracketed boundary none
  try {
    Step never{1.0};
    searchBoundary(std::ref(never), 0.0, 1 * ps);
    ADD_FAILURE() << "no SearchError";
  } catch (const SearchError &error) {
    EXPECT_TRUE(std::isinf(error.bracket()));
  }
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

// Interpolating search on synthetic clock-to-output curves

// Clock-to-output against the offset: Q does not flip under `flip`, and the
// trial passes where it is at most 1.10 times `relaxed`
struct Curve
{
  std::function<double(double offset)> clock_to_output;
  double relaxed;
  double flip;
  int calls = 0;
  TrialScore operator()(double offset)
  {
    calls++;
    TrialOutcome outcome;
    outcome.captured = offset > flip;
    outcome.clock_to_output = outcome.captured ? clock_to_output(offset) : 0.0;
    return scoreTrial(outcome, relaxed);
  }
  bool passes(double offset)
  {
    calls++;
    return offset > flip && clock_to_output(offset) <= push_out_limit * relaxed;
  }
};

// tcq(x) = 300 ps (1 + 5 ps / (x - 50 ps)): 1.10 times 300 ps at 100 ps
Curve convex()
{
  return {[](double x) { return 300 * ps * (1 + 5 * ps / (x - 50 * ps)); }, 300 * ps,
          50 * ps};
}

SearchResult bySearch(Curve &curve, double low, double high, SearchLimits limits = {})
{
  return searchBoundary(std::ref(curve), scoreTarget(curve.relaxed), 0.5 * (low + high),
                        high - low, limits);
}

SearchResult byBisection(Curve &curve, double low, double high)
{
  return searchBoundary([&](double x) { return curve.passes(x); }, 0.5 * (low + high),
                        high - low);
}

TEST(InterpolatingSearch, ConvexCurveNoMoreTrialsThanBisection)
{
  Curve interpolated = convex();
  SearchResult found = bySearch(interpolated, 60 * ps, 200 * ps);
  Curve bisected = convex();
  SearchResult halved = byBisection(bisected, 60 * ps, 200 * ps);
  EXPECT_EQ(halved.trials, 12);
  EXPECT_LE(found.trials, halved.trials);
  EXPECT_LE(found.trials, 5);
  EXPECT_GE(found.boundary, 100 * ps - 1e-18);
  EXPECT_LE(found.boundary - found.failing, 0.25 * ps + 1e-18);
  EXPECT_NEAR(found.boundary, halved.boundary, 0.25 * ps);
}

// A register-like curve, tcq = relaxed + 200 ps / (x - flip)^0.7 (x in ps),
// whose boundary lies 25 ps past the flip: fewer trials
// than bisection and the same boundary to the resolution, from either side
TEST(InterpolatingSearch, FewerTrialsThanBisectionOnTheSameCurve)
{
  for (double flip : {12.0 * ps, 23.0 * ps}) {
    auto shape = [flip](double x) {
      return 210 * ps + 200 * ps * std::pow((x - flip) / ps, -0.7);
    };
    Curve interpolated{shape, 210 * ps, flip};
    Curve bisected{shape, 210 * ps, flip};
    SearchResult found = bySearch(interpolated, 0.0, 200 * ps);
    SearchResult halved = byBisection(bisected, 0.0, 200 * ps);
    EXPECT_LT(found.trials, halved.trials) << flip / ps;
    EXPECT_NEAR(found.boundary, halved.boundary, 0.25 * ps);
    EXPECT_LE(found.boundary - found.failing, 0.25 * ps + 1e-18);
    Curve check{shape, 210 * ps, flip};
    EXPECT_TRUE(check.passes(found.boundary));
    EXPECT_FALSE(check.passes(found.failing));
  }
}

// Flat at the relaxed delay, then steep over the last picosecond before Q
// stops flipping: the scores mislead the interpolation, and the bisection
// steps still close the bracket within bisection's count and a half
TEST(InterpolatingSearch, FlatThenSteepCurve)
{
  auto shape = [](double x) {
    return x > 41 * ps ? 250 * ps + 1e-3 * ps : 250 * ps + 40 * ps * (41 * ps - x) / ps + 1e-3 * ps;
  };
  Curve interpolated{shape, 250 * ps, 40 * ps};
  Curve bisected{shape, 250 * ps, 40 * ps};
  SearchResult found = bySearch(interpolated, 0.0, 160 * ps);
  SearchResult halved = byBisection(bisected, 0.0, 160 * ps);
  EXPECT_NEAR(found.boundary, halved.boundary, 0.25 * ps);
  EXPECT_LE(found.boundary - found.failing, 0.25 * ps + 1e-18);
  EXPECT_LE(found.trials, halved.trials + halved.trials / 2);
}

TEST(InterpolatingSearch, TrialCapAndUnbracketedBoundaryFail)
{
  // The convex curve needs 4 trials from 60 to 200 ps: a cap of 3 is just
  // past it
  Curve needed = convex();
  int trials = bySearch(needed, 60 * ps, 200 * ps).trials;
  SearchLimits short_cap;
  short_cap.max_trials = trials - 1;
  Curve capped = convex();
  EXPECT_THROW(bySearch(capped, 60 * ps, 200 * ps, short_cap), SearchError);
  short_cap.max_trials = trials;
  Curve enough = convex();
  EXPECT_NO_THROW(bySearch(enough, 60 * ps, 200 * ps, short_cap));

  // Q never settles within 1.10 times the relaxed delay
  Curve never{[](double) { return 400 * ps; }, 300 * ps, 50 * ps};
  EXPECT_THROW(bySearch(never, 60 * ps, 200 * ps), SearchError);
  EXPECT_EQ(never.calls, 40);
}

TEST(InterpolatingSearch, ScoreOfATrial)
{
  TrialOutcome late{true, 330 * ps};
  EXPECT_NEAR(scoreTrial(late, 300 * ps).score, 1 / (30 * ps), 1e-3 / ps);
  EXPECT_TRUE(scoreTrial(late, 300 * ps).passes);
  EXPECT_NEAR(scoreTarget(300 * ps), 1 / (30 * ps), 1e-3 / ps);
  EXPECT_EQ(scoreTrial(TrialOutcome{false, 0.0}, 300 * ps).score, 0.0);
  EXPECT_FALSE(scoreTrial(TrialOutcome{false, 0.0}, 300 * ps).passes);
  EXPECT_TRUE(std::isinf(scoreTrial(TrialOutcome{true, 299 * ps}, 300 * ps).score));
  EXPECT_FALSE(scoreTrial(TrialOutcome{true, 330.1 * ps}, 300 * ps).passes);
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

const ConstraintAxes setup_axes{"constrained_pin_transition", "related_pin_transition"};
const ConstraintAxes pulse_axes{"related_pin_transition", ""};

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
  RefinedTables tables = refineConstraintTables(data, clock, curvedSetup(&calls), 3 * ps, 16, setup_axes);

  // Centre error of an interval [a, b] is 0.002 (b - a)^2 / 4 ps on the
  // rise table (half on fall): 0.11 ps at 5-20, 0.2 ps at 20-40 and 0.8 ps
  // at 40-80, so nothing splits
  EXPECT_EQ(tables.index1, data);
  EXPECT_EQ(tables.refinements, 0);
  EXPECT_EQ(tables.tables.at("rise_constraint").index2(), clock);

  std::vector<double> wide{5 * ps, 20 * ps, 40 * ps, 160 * ps};
  RefinedTables refined = refineConstraintTables(wide, clock, curvedSetup(&calls), 3 * ps, 16, setup_axes);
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
  RefinedTables pulses = refineConstraintTables(clock, {}, curvedSetup(&calls), 3 * ps, 16, pulse_axes);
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
    refineConstraintTables(wide, clock, curvedSetup(&calls), 3 * ps, 5, setup_axes);
    FAIL() << "no RefineError";
  } catch (const RefineError &error) {
    EXPECT_GT(error.miss().error(), 3 * ps);
    EXPECT_EQ(error.miss().table, "rise_constraint");
    std::string message = error.what();
    EXPECT_NE(message.find("constrained_pin_transition"), std::string::npos) << message;
  }
}

// Square in the clock transition, in ps: 0.002 y^2 + data
Sampler curvedInClock(int *calls)
{
  return [calls](double x1, double x2) {
    (*calls)++;
    double value = (x1 / ps + 0.002 * (x2 / ps) * (x2 / ps)) * ps;
    return PointValues{{"rise_constraint", value}, {"fall_constraint", -value}};
  };
}

TEST(ConstraintRefine, ClockAxisRefinedLikeTheDataAxis)
{
  int calls = 0;
  std::vector<double> data{5 * ps, 20 * ps, 40 * ps};
  std::vector<double> clock{20 * ps, 50 * ps, 150 * ps};
  RefinedTables tables =
    refineConstraintTables(data, clock, curvedInClock(&calls), 3 * ps, 16, setup_axes);
  // 50-150: 5 ps at the centre, then 1.25 ps on each half; the data axis is
  // straight and stays
  std::vector<double> expected{20 * ps, 50 * ps, 100 * ps, 150 * ps};
  EXPECT_EQ(tables.index1, data);
  ASSERT_EQ(tables.index2.size(), expected.size());
  for (size_t i = 0; i < expected.size(); i++)
    EXPECT_NEAR(tables.index2[i], expected[i], 1e-18);
  EXPECT_EQ(tables.tables.at("fall_constraint").index2().size(), expected.size());
  EXPECT_LE(tables.largest_error, 3 * ps);
  EXPECT_GT(tables.largest_error, 1.2 * ps);
}

// Each check on the clock axis sits on a data column: a miss on the last
// column alone (5 ps, against 2.5 ps and 0.63 ps on the others) still
// splits the clock interval
TEST(ConstraintRefine, ClockMissOnOneDataColumnSplits)
{
  int calls = 0;
  Sampler sampler = [&calls](double x1, double x2) {
    calls++;
    double bend = x1 / (40 * ps) * 0.002 * (x2 / ps) * (x2 / ps) * ps;
    return PointValues{{"rise_constraint", x2 + bend}, {"fall_constraint", x2}};
  };
  std::vector<double> data{5 * ps, 20 * ps, 40 * ps};
  std::vector<double> clock{20 * ps, 50 * ps, 150 * ps};
  RefinedTables tables = refineConstraintTables(data, clock, sampler, 3 * ps, 16, setup_axes);
  EXPECT_EQ(tables.index1, data);
  ASSERT_EQ(tables.index2.size(), 4u);
  EXPECT_NEAR(tables.index2[2], 100 * ps, 1e-18);
}

// The miss message names each axis by its template variable
TEST(ConstraintRefine, MissNamesTheTableAxes)
{
  int calls = 0;
  std::vector<double> clock{20 * ps, 50 * ps, 1000 * ps};
  try {
    refineConstraintTables(clock, {}, curvedSetup(&calls), 3 * ps, 4, pulse_axes);
    FAIL() << "no RefineError";
  } catch (const RefineError &error) {
    std::string message = error.what();
    EXPECT_NE(message.find("ps related_pin_transition"), std::string::npos) << message;
    EXPECT_EQ(message.find("data"), std::string::npos) << message;
    EXPECT_EQ(message.find("constrained_pin_transition"), std::string::npos) << message;
  }
  std::vector<double> data{5 * ps, 20 * ps};
  std::vector<double> wide_clock{20 * ps, 1000 * ps};
  try {
    refineConstraintTables(data, wide_clock, curvedInClock(&calls), 3 * ps, 3, setup_axes);
    FAIL() << "no RefineError";
  } catch (const RefineError &error) {
    std::string message = error.what();
    EXPECT_NE(message.find("ps constrained_pin_transition, "), std::string::npos) << message;
    EXPECT_NE(message.find("ps related_pin_transition"), std::string::npos) << message;
  }
}

// Clock index

TEST(ConstraintClockIndex, ReachesTheLastClockTransitionAndKeeps50ps)
{
  // tt_025C_1v40: the CLK-to-Q table ends at 2.68 ns
  std::vector<double> index = constraintClockIndex(2.68e-9);
  EXPECT_EQ(index.front(), 20 * ps);
  EXPECT_NE(std::find(index.begin(), index.end(), 50 * ps), index.end());
  EXPECT_NEAR(index.back(), 2.68e-9, 1e-18);
  EXPECT_TRUE(std::is_sorted(index.begin(), index.end()));

  std::vector<double> pulses = pulseClockIndex(2.68e-9);
  EXPECT_NE(std::find(pulses.begin(), pulses.end(), 50 * ps), pulses.end());
  EXPECT_NEAR(pulses.back(), 2.68e-9, 1e-18);
  EXPECT_TRUE(std::is_sorted(pulses.begin(), pulses.end()));
  EXPECT_EQ(std::adjacent_find(pulses.begin(), pulses.end()), pulses.end());

  // Nominal: 1.5 ns
  EXPECT_NEAR(constraintClockIndex(1.5e-9).back(), 1.5e-9, 1e-18);
  EXPECT_THROW(constraintClockIndex(150 * ps), std::invalid_argument);
  EXPECT_THROW(constraintClockIndex(not_a_number), std::invalid_argument);
  EXPECT_NO_THROW(constraintClockIndex(150.01 * ps));
}

// Noise floor

TEST(NoiseFloor, JustPastOnePicosecondExceeds)
{
  EXPECT_FALSE(noiseFloorExceeds(NoiseFloor{40.0 * ps, 40.99 * ps}.floor()));
  EXPECT_TRUE(noiseFloorExceeds(NoiseFloor{40.0 * ps, 41.01 * ps}.floor()));
  EXPECT_TRUE(noiseFloorExceeds(NoiseFloor{41.01 * ps, 40.0 * ps}.floor()));
  EXPECT_TRUE(noiseFloorExceeds(NoiseFloor{not_a_number, 40.0 * ps}.floor()));
}

// A search whose result moves by 1.69 ps when the step is halved, as
// clock-to-output did when the guard spacing was halved, must fail the
// floor; one that moves only when its stimulus is shifted must not, because
// the floor halves the step and shifts nothing.
TEST(NoiseFloor, MeasuresTheStepNotAShift)
{
  std::vector<double> scales;
  auto step_bound = [&scales](double step_scale) {
    scales.push_back(step_scale);
    return (35.0 + (step_scale < 1.0 ? 1.69 : 0.0)) * ps;
  };
  NoiseFloor moved = measureNoiseFloor(step_bound);
  EXPECT_EQ(scales, (std::vector<double>{1.0, 0.5}));
  EXPECT_NEAR(moved.floor(), 1.69 * ps, 1e-18);
  EXPECT_TRUE(noiseFloorExceeds(moved.floor()));

  auto step_free = [](double) { return 35.0 * ps; };
  EXPECT_FALSE(noiseFloorExceeds(measureNoiseFloor(step_free).floor()));

  auto failing = [](double step_scale) -> double {
    if (step_scale < 1.0)
      throw SearchError("boundary not found within 40 trials");
    return 35.0 * ps;
  };
  EXPECT_THROW(measureNoiseFloor(failing), SearchError);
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

// First brackets from values found along an axis

TEST(NeighbourBracket, NearestValuesNotTheLastFound)
{
  const Bracket fallback{100 * ps, 50 * ps};
  EXPECT_EQ(neighbourBracket({}, 30 * ps, fallback, 20 * ps, 12 * ps).guess, 100 * ps);

  // Low pulse widths at tt_025C_1v40: the 2.68 ns clock's must not lead a
  // search at 27.5 ps
  std::map<double, double> found{{20 * ps, 290 * ps}, {35 * ps, 300 * ps}, {2680 * ps, 1500 * ps}};
  Bracket between = neighbourBracket(found, 27.5 * ps, fallback, 20 * ps, 12 * ps);
  EXPECT_NEAR(between.guess, 295 * ps, 1e-18);
  EXPECT_NEAR(between.width, 12 * ps, 1e-18);

  // Straight on from the two nearest, above and below
  std::map<double, double> row{{20 * ps, 100 * ps}, {50 * ps, 130 * ps}};
  Bracket past = neighbourBracket(row, 80 * ps, fallback, 20 * ps, 12 * ps);
  EXPECT_NEAR(past.guess, 160 * ps, 1e-18);
  EXPECT_NEAR(past.width, 15 * ps, 1e-18);
  Bracket before = neighbourBracket(row, 5 * ps, fallback, 20 * ps, 12 * ps);
  EXPECT_NEAR(before.guess, 85 * ps, 1e-18);
  EXPECT_NEAR(before.width, 12 * ps, 1e-18);

  // One value alone
  Bracket single = neighbourBracket({{50 * ps, 130 * ps}}, 20 * ps, fallback, 20 * ps, 12 * ps);
  EXPECT_NEAR(single.guess, 130 * ps, 1e-18);
  EXPECT_NEAR(single.width, 20 * ps, 1e-18);
}

// Decided centres

// Pass rule of a boundary at `boundary`, with nothing under `lowest`
std::function<std::optional<bool>(double)> ruleAt(double boundary, int *trials,
                                                  double lowest = -1.0)
{
  return [=](double offset) -> std::optional<bool> {
    if (offset < lowest)
      return std::nullopt;
    (*trials)++;
    return offset >= boundary;
  };
}

TEST(CentreDecision, JustInsideAndJustPastTheBoundOnEitherSide)
{
  int trials = 0;
  auto rule = ruleAt(50 * ps, &trials);
  EXPECT_EQ(boundaryWithin(rule, 52.99 * ps), std::optional<bool>(true));
  EXPECT_EQ(boundaryWithin(rule, 47.01 * ps), std::optional<bool>(true));
  EXPECT_EQ(boundaryWithin(rule, 53.01 * ps), std::optional<bool>(false));
  EXPECT_EQ(boundaryWithin(rule, 46.99 * ps), std::optional<bool>(false));
  EXPECT_EQ(boundaryWithin(rule, not_a_number), std::optional<bool>(false));
  // Two trials a centre that holds, one where the upper trial fails
  EXPECT_EQ(trials, 2 + 2 + 2 + 1);
  // An offset that the waveform cannot take leaves it undecided
  auto limited = ruleAt(50 * ps, &trials, 48 * ps);
  EXPECT_FALSE(boundaryWithin(limited, 50 * ps).has_value());
}

TEST(CentreDecision, LargerOfTwoBoundariesInEitherOrder)
{
  int trials = 0;
  for (bool swapped : {false, true}) {
    auto low = ruleAt(30 * ps, &trials), high = ruleAt(45 * ps, &trials);
    auto &first = swapped ? high : low;
    auto &second = swapped ? low : high;
    EXPECT_EQ(largerBoundaryWithin(first, second, 43 * ps), std::optional<bool>(true));
    EXPECT_EQ(largerBoundaryWithin(first, second, 47.99 * ps), std::optional<bool>(true));
    // Near the smaller boundary only
    EXPECT_EQ(largerBoundaryWithin(first, second, 31 * ps), std::optional<bool>(false));
    EXPECT_EQ(largerBoundaryWithin(first, second, 48.01 * ps), std::optional<bool>(false));
    EXPECT_EQ(largerBoundaryWithin(first, second, 41.99 * ps), std::optional<bool>(false));
  }
  auto limited = ruleAt(45 * ps, &trials, 44 * ps);
  EXPECT_FALSE(largerBoundaryWithin(ruleAt(30 * ps, &trials), limited, 46 * ps).has_value());
}

// The sampler's curve, decided at every centre that holds
CentreChecker decidedCurve(const Sampler &sampler, int *decisions)
{
  return [=](double x1, double x2, const PointValues &interpolated) {
    PointValues direct = sampler(x1, x2);
    CentreChecks checks;
    for (const auto &[kind, at] : interpolated) {
      double boundary = direct.at(kind);
      int trials = 0;
      std::optional<bool> within = boundaryWithin(ruleAt(boundary, &trials), at);
      (*decisions)++;
      if (within && *within)
        checks[kind].decided_within = true;
      else
        checks[kind].direct = boundary;
    }
    return checks;
  };
}

TEST(ConstraintRefine, DecidedCentresSplitWhereSearchedCentresDo)
{
  int calls = 0, decisions = 0;
  std::vector<double> wide{5 * ps, 20 * ps, 40 * ps, 160 * ps};
  std::vector<double> clock{20 * ps, 50 * ps, 150 * ps};
  RefinedTables searched =
    refineConstraintTables(wide, clock, curvedSetup(&calls), 3 * ps, 16, setup_axes);
  RefinedTables decided = refineConstraintTables(
    wide, clock, curvedSetup(&calls), decidedCurve(curvedSetup(&calls), &decisions), 3 * ps, 16,
    setup_axes);
  EXPECT_EQ(decided.index1, searched.index1);
  EXPECT_EQ(decided.index2, searched.index2);
  EXPECT_EQ(decided.checks, searched.checks);
  // A centre is decided once; its interpolated values stay unchanged
  // while other intervals split
  EXPECT_EQ(decisions, 2 * decided.checks);
  // Every table of the final grid's centres held and was decided, so no
  // error was measured there
  size_t n1 = decided.index1.size(), n2 = decided.index2.size();
  EXPECT_EQ(static_cast<size_t>(decided.decided), 2 * ((n1 - 1) * n2 + (n2 - 1) * n1));
  EXPECT_EQ(decided.largest_error, 0.0);
  EXPECT_EQ(searched.decided, 0);
  EXPECT_GT(searched.largest_error, 0.0);
}

TEST(ConstraintRefine, CheckerMustGiveEveryTable)
{
  int calls = 0;
  std::vector<double> data{5 * ps, 20 * ps};
  std::vector<double> clock{20 * ps, 50 * ps};
  CentreChecker partial = [](double, double, const PointValues &) {
    CentreChecks checks;
    checks["rise_constraint"].decided_within = true;
    return checks;
  };
  EXPECT_THROW(refineConstraintTables(data, clock, curvedSetup(&calls), partial, 3 * ps, 16,
                                      setup_axes),
               std::runtime_error);
  CentreChecker extra = [](double, double, const PointValues &) {
    CentreChecks checks;
    for (const char *kind : {"rise_constraint", "fall_constraint", "hold_constraint"})
      checks[kind].decided_within = true;
    return checks;
  };
  EXPECT_THROW(refineConstraintTables(data, clock, curvedSetup(&calls), extra, 3 * ps, 16,
                                      setup_axes),
               std::runtime_error);
  // A table that is neither decided nor given a direct value misses
  CentreChecker empty = [](double, double, const PointValues &interpolated) {
    CentreChecks checks;
    for (const auto &[kind, at] : interpolated)
      checks[kind];
    return checks;
  };
  EXPECT_THROW(refineConstraintTables(data, clock, curvedSetup(&calls), empty, 3 * ps, 3,
                                      setup_axes),
               RefineError);
}

TEST(NoiseFloor, LargestOfTheRepeatedSearchesInEitherOrder)
{
  NoiseFloor small{40.0 * ps, 40.2 * ps}, large{-410.0 * ps, -411.5 * ps};
  EXPECT_NEAR(largestFloor({small, large}).floor(), 1.5 * ps, 1e-18);
  EXPECT_NEAR(largestFloor({large, small}).floor(), 1.5 * ps, 1e-18);
  NoiseFloor broken{not_a_number, 40.0 * ps};
  EXPECT_TRUE(noiseFloorExceeds(largestFloor({small, broken}).floor()));
  EXPECT_TRUE(noiseFloorExceeds(largestFloor({broken, small}).floor()));
  EXPECT_THROW(largestFloor({}), std::invalid_argument);
}

// Trial step rule

TEST(StepRule, NominalAndLowCorner)
{
  StepRule nominal{4.7 * ps, 1.0};
  EXPECT_DOUBLE_EQ(nominal.ruleStep(0), 4.7 * ps);
  EXPECT_DOUBLE_EQ(nominal.countStep(), 4.7 * ps / 8);
  EXPECT_DOUBLE_EQ(nominal.step(0), 4.7 * ps);
  EXPECT_DOUBLE_EQ(nominal.step(2), 4.7 * ps / 4);
  EXPECT_EQ(nominal.halvingsAllowed(), 3);
  EXPECT_DOUBLE_EQ(nominal.pointFactor(0), 1.0);
  EXPECT_DOUBLE_EQ(nominal.pointFactor(1), 2.0);

  // tt_025C_1v00: the step grows as the square root of k, not as k
  StepRule low{4.7 * ps, 9.65};
  EXPECT_NEAR(low.ruleStep(0), 4.7 * ps * std::sqrt(9.65), 1e-18);
  EXPECT_NEAR(low.countStep(), 4.7 * ps * 9.65 / 8, 1e-18);
  EXPECT_EQ(low.halvingsAllowed(), 1);
  EXPECT_NEAR(low.step(1), 0.5 * low.ruleStep(0), 1e-18);
  EXPECT_NEAR(low.pointFactor(0), std::sqrt(9.65), 1e-12);

  // Where the count binds, the trial takes the step that the count allows
  StepRule lowest{4.7 * ps, 2345.0};
  EXPECT_EQ(lowest.halvingsAllowed(), 0);
  EXPECT_DOUBLE_EQ(lowest.step(0), lowest.countStep());
  EXPECT_DOUBLE_EQ(lowest.pointFactor(0), 8.0);
}

TEST(StepRule, CountJustPastItsLimit)
{
  // At k = 16 one halving takes the rule's step exactly to the count's
  StepRule at_limit{5 * ps, 16.0};
  EXPECT_EQ(at_limit.halvingsAllowed(), 1);
  StepRule past{5 * ps, 16.01};
  EXPECT_EQ(past.halvingsAllowed(), 0);
  EXPECT_LE(past.ruleStep(1), past.countStep());
}

TEST(StepRule, BadInputs)
{
  EXPECT_THROW((StepRule{0.0, 1.0}.step(0)), std::invalid_argument);
  EXPECT_THROW((StepRule{5 * ps, 0.0}.step(0)), std::invalid_argument);
  EXPECT_THROW((StepRule{5 * ps, not_a_number}.step(0)), std::invalid_argument);
  EXPECT_THROW((StepRule{5 * ps, 1.0, 0.0}.step(0)), std::invalid_argument);
}

TEST(ConstraintPointCap, NominalAndGrowingAsTheRootOfK)
{
  EXPECT_EQ(constraintPointCap(1.0), 16);
  EXPECT_EQ(constraintPointCap(0.99), 15);
  // 16 sqrt(20) = 71.55
  EXPECT_EQ(constraintPointCap(20.0), 71);
  EXPECT_EQ(constraintPointCap(20.25), 72);
  EXPECT_EQ(constraintPointCap(20.24), 71);
  EXPECT_THROW(constraintPointCap(0.0), std::invalid_argument);
  EXPECT_THROW(constraintPointCap(not_a_number), std::invalid_argument);
}

TEST(SearchCount, FallsWithThePointFactor)
{
  EXPECT_EQ(searchCount(1.0), nominal_searches);
  EXPECT_EQ(searchCount(2.5, 1000), 400);
  EXPECT_EQ(searchCount(2.501, 1000), 399);
  EXPECT_EQ(searchCount(8.0, 1000), 125);
  EXPECT_EQ(searchCount(5000.0, 1000), 1);
  EXPECT_THROW(searchCount(0.0), std::invalid_argument);
  EXPECT_THROW(searchCount(1.0, 0), std::invalid_argument);
}

// Exactly the cap of points on an axis passes, one fewer fails: 40-160
// splits once at 100 (7.2 ps at the centre, then 1.8 ps)
TEST(ConstraintRefine, ExactlyTheCapPassesAndOneFewerFails)
{
  int calls = 0;
  std::vector<double> wide{5 * ps, 20 * ps, 40 * ps, 160 * ps};
  std::vector<double> clock{20 * ps, 50 * ps, 150 * ps};
  RefinedTables tables =
    refineConstraintTables(wide, clock, curvedSetup(&calls), 3 * ps, 5, setup_axes);
  EXPECT_EQ(tables.index1.size(), 5u);
  EXPECT_THROW(refineConstraintTables(wide, clock, curvedSetup(&calls), 3 * ps, 4, setup_axes),
               RefineError);
  // A starting axis over the cap is refused before any sample
  int before = calls;
  EXPECT_THROW(refineConstraintTables(wide, clock, curvedSetup(&calls), 3 * ps, 3, setup_axes),
               std::invalid_argument);
  EXPECT_EQ(calls, before);
}

// A sampler that reaches the search count after a miss was measured leaves
// that miss; one that reaches it first passes the count on
TEST(ConstraintRefine, SearchCountLeavesTheLastMiss)
{
  std::vector<double> wide{5 * ps, 20 * ps, 40 * ps, 160 * ps};
  std::vector<double> clock{20 * ps, 50 * ps, 150 * ps};
  int calls = 0;
  Sampler curve = curvedSetup(&calls);
  int allowed = 12 + 9 + 4;  // the grid, its data centres and a few more
  Sampler counted = [&](double x1, double x2) {
    if (calls >= allowed)
      throw SearchCountError("count of " + std::to_string(allowed) + " reached");
    return curve(x1, x2);
  };
  try {
    refineConstraintTables(wide, clock, counted, 3 * ps, 16, setup_axes);
    FAIL() << "no RefineError";
  } catch (const RefineError &error) {
    EXPECT_NEAR(error.miss().error(), 0.002 * 60 * 60 * ps, 1e-15);
    EXPECT_NE(std::string(error.what()).find("still refining"), std::string::npos);
  }
  calls = 0;
  allowed = 5;
  EXPECT_THROW(refineConstraintTables(wide, clock, counted, 3 * ps, 16, setup_axes),
               SearchCountError);
}

// Noise floor settling

// Two searches whose values move as the square of the step
std::function<std::vector<double>(double)> squareLaw(double setup_per_ps2, double hold_per_ps2,
                                                     int *runs)
{
  return [=](double step) {
    (*runs)++;
    double h = step / ps;
    return std::vector<double>{(300 + setup_per_ps2 * h * h) * ps,
                               (-700 + hold_per_ps2 * h * h) * ps};
  };
}

TEST(SettleNoiseFloor, UnderTheTargetKeepsTheRuleStep)
{
  // 0.75 c h^2 at h = 4 ps: 0.48 ps
  int runs = 0;
  FloorSettlement settled = settleNoiseFloor(StepRule{4 * ps, 1.0}, squareLaw(0.04, 0.01, &runs));
  EXPECT_TRUE(settled.measured);
  EXPECT_EQ(settled.halvings, 0);
  EXPECT_DOUBLE_EQ(settled.step, 4 * ps);
  EXPECT_NEAR(settled.floor(), 0.48 * ps, 1e-18);
  EXPECT_EQ(runs, 2);
}

TEST(SettleNoiseFloor, JustOverTheTargetHalvesOnce)
{
  // 0.51 ps at 4 ps, then 0.1275 ps at 2 ps
  int runs = 0;
  FloorSettlement settled =
    settleNoiseFloor(StepRule{4 * ps, 1.0}, squareLaw(0.0425, 0.01, &runs));
  EXPECT_EQ(settled.halvings, 1);
  EXPECT_DOUBLE_EQ(settled.step, 2 * ps);
  EXPECT_NEAR(settled.floor(), 0.1275 * ps, 1e-18);
  EXPECT_EQ(runs, 3);
}

TEST(SettleNoiseFloor, LargerMoveInEitherOrder)
{
  int runs = 0;
  EXPECT_NEAR(settleNoiseFloor(StepRule{4 * ps, 1.0}, squareLaw(0.04, 0.01, &runs)).floor(),
              0.48 * ps, 1e-18);
  EXPECT_NEAR(settleNoiseFloor(StepRule{4 * ps, 1.0}, squareLaw(0.01, 0.04, &runs)).floor(),
              0.48 * ps, 1e-18);
  EXPECT_NEAR(settleNoiseFloor(StepRule{4 * ps, 1.0}, squareLaw(-0.04, 0.01, &runs)).floor(),
              0.48 * ps, 1e-18);
}

TEST(SettleNoiseFloor, CountStopsTheHalving)
{
  // k = 100: the count binds at once, so the floor stays over the target
  // at the count's step and its halved search takes twice the count
  int runs = 0;
  StepRule rule{4 * ps, 100.0};
  FloorSettlement settled = settleNoiseFloor(rule, squareLaw(0.01, 0.0, &runs));
  EXPECT_TRUE(settled.measured);
  EXPECT_EQ(settled.halvings, 0);
  EXPECT_DOUBLE_EQ(settled.step, rule.countStep());
  EXPECT_NEAR(settled.floor(), 0.75 * 0.01 * 50 * 50 * ps, 1e-15);
  EXPECT_TRUE(noiseFloorExceeds(settled.floor()));

  // A halved search held to the trial's own count would pass it
  FloorSettlement held = settleNoiseFloor(rule, squareLaw(0.01, 0.0, &runs),
                                          noise_floor_target, 1.0);
  EXPECT_FALSE(held.measured);
  EXPECT_TRUE(noiseFloorExceeds(held.floor()));
  EXPECT_NE(held.reason.find("count"), std::string::npos) << held.reason;
}

TEST(SettleNoiseFloor, SearchesThatDisagreeInNumberFail)
{
  auto uneven = [](double step) {
    return step > 3 * ps ? std::vector<double>{1 * ps, 2 * ps} : std::vector<double>{1 * ps};
  };
  EXPECT_THROW(settleNoiseFloor(StepRule{4 * ps, 1.0}, uneven), std::invalid_argument);
  auto none = [](double) { return std::vector<double>{}; };
  EXPECT_THROW(settleNoiseFloor(StepRule{4 * ps, 1.0}, none), std::invalid_argument);
}

// First brackets from measured prediction errors

TEST(PredictionMargin, UnequalErrorsInEitherOrder)
{
  PredictionMargin forward(6 * ps), backward(6 * ps);
  for (double error : {1.0, -3.0, 2.0})
    forward.add(100 * ps, (100 + error) * ps);
  for (double error : {2.0, -3.0, 1.0})
    backward.add(100 * ps, (100 + error) * ps);
  // 1.5 times the root mean square of 1, 3 and 2 ps
  double expected = 1.5 * std::sqrt(14.0 / 3.0) * ps;
  EXPECT_NEAR(forward.margin(), expected, 1e-18);
  EXPECT_NEAR(backward.margin(), expected, 1e-18);
}

TEST(PredictionMargin, FallbackUntilMeasuredAndLeastMargin)
{
  PredictionMargin margin(6 * ps);
  margin.add(0.0, 1 * ps);
  margin.add(0.0, 1 * ps);
  EXPECT_FALSE(margin.measured());
  EXPECT_DOUBLE_EQ(margin.margin(), 6 * ps);
  margin.add(0.0, 1 * ps);
  EXPECT_TRUE(margin.measured());
  EXPECT_NEAR(margin.margin(), 1.5 * ps, 1e-18);
  // Exact predictions leave the least margin, never a zero-width bracket
  PredictionMargin exact(6 * ps);
  for (int i = 0; i < 3; i++)
    exact.add(5 * ps, 5 * ps);
  EXPECT_DOUBLE_EQ(exact.margin(), 0.25 * ps);
  EXPECT_THROW(exact.add(not_a_number, 0.0), std::invalid_argument);
  EXPECT_THROW(PredictionMargin(0.0), std::invalid_argument);
}

// An entry whose prediction is off by just over the margin still resolves
// to the resolution, the bracket moved outward
TEST(PredictionMargin, PredictionJustPastTheMarginStillResolves)
{
  double margin = 2 * ps;
  for (double side : {1.0, -1.0}) {
    Curve inside = convex();
    SearchResult near_guess = searchBoundary(std::ref(inside), scoreTarget(inside.relaxed),
                                             100 * ps + side * 0.9 * margin, 2 * margin);
    Curve outside = convex();
    SearchResult far_guess = searchBoundary(std::ref(outside), scoreTarget(outside.relaxed),
                                            100 * ps + side * 1.05 * margin, 2 * margin);
    for (const SearchResult *found : {&near_guess, &far_guess}) {
      EXPECT_GE(found->boundary, 100 * ps - 1e-18) << side;
      EXPECT_LE(found->boundary - found->failing, 0.25 * ps + 1e-18) << side;
    }
    // The boundary lay outside the first bracket, and one outward move
    // found it
    double guess = 100 * ps + side * 1.05 * margin;
    EXPECT_GT(std::abs(far_guess.boundary - guess), margin - 0.25 * ps) << side;
    EXPECT_LE(far_guess.trials, near_guess.trials + 2) << side;
  }
}

// Two known trials either side of the boundary need no bracketing trial
TEST(KnownTrials, BracketFromAnIntervalCentresTwoTrials)
{
  Curve curve = convex();
  std::vector<KnownTrial> known{{103 * ps, curve(103 * ps)}, {97 * ps, curve(97 * ps)}};
  int before = curve.calls;
  SearchResult found = searchBoundary(std::ref(curve), scoreTarget(curve.relaxed), 150 * ps,
                                      12 * ps, {}, known);
  EXPECT_GE(found.boundary, 100 * ps - 1e-18);
  EXPECT_LE(found.boundary - found.failing, 0.25 * ps + 1e-18);
  EXPECT_EQ(found.trials, curve.calls - before);
  Curve fresh = convex();
  SearchResult unknown = searchBoundary(std::ref(fresh), scoreTarget(fresh.relaxed), 150 * ps,
                                        12 * ps);
  EXPECT_LT(found.trials, unknown.trials);
  EXPECT_NEAR(found.boundary, unknown.boundary, 0.25 * ps);

  // Two known passes: the least one is the upper end, and the bracket
  // moves down from it
  Curve passes = convex();
  std::vector<KnownTrial> both_pass{{106 * ps, passes(106 * ps)}, {103 * ps, passes(103 * ps)}};
  SearchResult below = searchBoundary(std::ref(passes), scoreTarget(passes.relaxed), 120 * ps,
                                      12 * ps, {}, both_pass);
  EXPECT_GE(below.boundary, 100 * ps - 1e-18);
  EXPECT_LE(below.boundary - below.failing, 0.25 * ps + 1e-18);

  // A known failure above the guess's bracket moves the bracket up
  Curve fails = convex();
  std::vector<KnownTrial> failing{{95 * ps, fails(95 * ps)}};
  SearchResult above = searchBoundary(std::ref(fails), scoreTarget(fails.relaxed), 80 * ps,
                                      6 * ps, {}, failing);
  EXPECT_GE(above.boundary, 100 * ps - 1e-18);
  EXPECT_LE(above.boundary - above.failing, 0.25 * ps + 1e-18);
}
