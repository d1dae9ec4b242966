// ============================================================================
// test_limits.cc  pass, miss and floor limits; off-grid point placement
// ============================================================================

#include <gtest/gtest.h>

#include <cmath>
#include <cstdint>
#include <limits>
#include <set>
#include <stdexcept>
#include <string>
#include <vector>

#include "char/constraint.h"
#include "char/measure.h"

using namespace acvex;

namespace {

constexpr double ps = 1e-12;
const double infinity = std::numeric_limits<double>::infinity();
const double not_a_number = std::numeric_limits<double>::quiet_NaN();

double above(double value)
{
  return std::nextafter(value, infinity);
}

double below(double value)
{
  return std::nextafter(value, -infinity);
}

// Interval of an index that holds x strictly inside it; -1 on a grid point
// or outside the index
int intervalOf(const std::vector<double> &index, double x)
{
  for (size_t i = 0; i + 1 < index.size(); i++)
    if (x > index[i] && x < index[i + 1])
      return static_cast<int>(i);
  return -1;
}

// Slew-like index of `count` points, wider apart towards the end
std::vector<double> spreadIndex(size_t count)
{
  std::vector<double> index;
  double value = 5 * ps;
  for (size_t i = 0; i < count; i++) {
    index.push_back(value);
    value = value * 1.7 + 3 * ps;
  }
  return index;
}

const std::uint64_t seeds[] = {0, 1, 7, 42, 2024, 123456789, 0xffffffffffffffffull};

} // namespace

// ---------------------------------------------------------------------------
// Pass rule

TEST(LimitTrialPass, ExactlyAtThePushOutLimitPasses)
{
  const double relaxed = 200 * ps;
  const double limit = push_out_limit * relaxed;
  EXPECT_TRUE(trialPasses({true, limit}, relaxed));
  EXPECT_TRUE(trialPasses({true, below(limit)}, relaxed));
  EXPECT_FALSE(trialPasses({false, limit}, relaxed));
}

TEST(LimitTrialPass, OneStepPastThePushOutLimitFails)
{
  const double relaxed = 200 * ps;
  const double limit = push_out_limit * relaxed;
  EXPECT_FALSE(trialPasses({true, above(limit)}, relaxed));
  EXPECT_FALSE(trialPasses({true, infinity}, relaxed));
  EXPECT_THROW(trialPasses({true, limit}, -relaxed), MeasureError);
  EXPECT_THROW(trialPasses({true, limit}, infinity), MeasureError);
}

// ---------------------------------------------------------------------------
// Constraint miss

TEST(LimitMiss, DifferenceExactlyAtTheBoundIsNotAMiss)
{
  ASSERT_EQ(std::fabs(3e-12 - 0.0), 3e-12);
  ASSERT_EQ(constraint_bound, 3e-12);
  EXPECT_FALSE(missesConstraint(3e-12, 0.0));
  EXPECT_FALSE(missesConstraint(0.0, 3e-12));
  EXPECT_FALSE(missesConstraint(-3e-12, 0.0));
  EXPECT_FALSE(missesConstraint(0.0, -3e-12));

  // An explicit bound, equal to an exact difference of unequal values
  const double interpolated = 140 * ps;
  const double direct = 137 * ps;
  const double bound = std::fabs(interpolated - direct);
  ASSERT_EQ(std::fabs(direct - interpolated), bound);
  EXPECT_FALSE(missesConstraint(interpolated, direct, bound));
  EXPECT_FALSE(missesConstraint(direct, interpolated, bound));
}

TEST(LimitMiss, DifferenceOneStepOverTheBoundIsAMiss)
{
  const double over = above(3e-12);
  ASSERT_GT(std::fabs(over - 0.0), constraint_bound);
  EXPECT_TRUE(missesConstraint(over, 0.0));
  EXPECT_TRUE(missesConstraint(0.0, over));
  EXPECT_TRUE(missesConstraint(-over, 0.0));
  EXPECT_TRUE(missesConstraint(0.0, -over));

  const double interpolated = 140 * ps;
  const double direct = 137 * ps;
  const double bound = below(std::fabs(interpolated - direct));
  EXPECT_TRUE(missesConstraint(interpolated, direct, bound));
  EXPECT_TRUE(missesConstraint(direct, interpolated, bound));
}

TEST(LimitMiss, ValueNotFiniteIsAMiss)
{
  for (double bad : {not_a_number, infinity, -infinity}) {
    EXPECT_TRUE(missesConstraint(bad, 0.0)) << bad;
    EXPECT_TRUE(missesConstraint(0.0, bad)) << bad;
  }
}

// ---------------------------------------------------------------------------
// Noise floor

TEST(LimitNoiseFloor, ExactlyAtTheLimitIsNotOver)
{
  EXPECT_FALSE(noiseFloorExceeds(noise_floor_limit));
  EXPECT_FALSE(noiseFloorExceeds(below(noise_floor_limit)));
  EXPECT_FALSE(noiseFloorExceeds(0.0));
  EXPECT_FALSE(noiseFloorExceeds(2 * ps, 2 * ps));
}

TEST(LimitNoiseFloor, OneStepOverTheLimitIsOver)
{
  EXPECT_TRUE(noiseFloorExceeds(above(noise_floor_limit)));
  EXPECT_TRUE(noiseFloorExceeds(above(2 * ps), 2 * ps));
  EXPECT_TRUE(noiseFloorExceeds(not_a_number));
  EXPECT_TRUE(noiseFloorExceeds(infinity));
}

// ---------------------------------------------------------------------------
// Off-grid points

TEST(LimitOffgridPoints, TwoAxesReachTheLastAndInteriorIntervals)
{
  for (size_t count1 : {3, 4, 9})
    for (size_t count2 : {3, 4, 9})
      for (std::uint64_t seed : seeds) {
        std::vector<double> index1 = spreadIndex(count1);
        std::vector<double> index2 = spreadIndex(count2);
        int last1 = static_cast<int>(count1) - 2;
        int last2 = static_cast<int>(count2) - 2;
        auto points = offgridPoints(index1, index2, seed);
        ASSERT_EQ(points.size(), 4u);
        std::vector<int> axis1, axis2;
        for (const auto &[x1, x2] : points) {
          axis1.push_back(intervalOf(index1, x1));
          axis2.push_back(intervalOf(index2, x2));
        }
        std::string where = std::to_string(count1) + " by " + std::to_string(count2) +
                            " points, seed " + std::to_string(seed);
        for (size_t i = 0; i < 4; i++) {
          EXPECT_GE(axis1[i], 0) << where << ", point " << i << " off axis 1's intervals";
          EXPECT_GE(axis2[i], 0) << where << ", point " << i << " off axis 2's intervals";
        }

        // Point 0 in the last interval of both axes
        EXPECT_EQ(axis1[0], last1) << where;
        EXPECT_EQ(axis2[0], last2) << where;
        // Point 1 last on axis 1, interior on axis 2
        EXPECT_EQ(axis1[1], last1) << where;
        EXPECT_LT(axis2[1], last2) << where;
        // Point 2 interior on axis 1, last on axis 2
        EXPECT_LT(axis1[2], last1) << where;
        EXPECT_EQ(axis2[2], last2) << where;
        // Point 3 interior on both
        EXPECT_LT(axis1[3], last1) << where;
        EXPECT_LT(axis2[3], last2) << where;

        EXPECT_EQ(offgridPoints(index1, index2, seed), points) << where;
      }
}

TEST(LimitOffgridPoints, OneAxisReachesTheLastAndAnInteriorInterval)
{
  for (size_t count : {3, 4, 9})
    for (std::uint64_t seed : seeds) {
      std::vector<double> index = spreadIndex(count);
      int last = static_cast<int>(count) - 2;
      auto points = offgridPoints(index, {}, seed);
      ASSERT_EQ(points.size(), 2u);
      std::string where = std::to_string(count) + " points, seed " + std::to_string(seed);
      EXPECT_EQ(intervalOf(index, points[0].first), last) << where;
      int interior = intervalOf(index, points[1].first);
      EXPECT_GE(interior, 0) << where;
      EXPECT_LT(interior, last) << where;
    }
}

TEST(LimitOffgridPoints, InteriorIntervalsSpreadOverTheSeeds)
{
  // Nine points give seven interior intervals
  std::vector<double> index = spreadIndex(9);
  std::set<int> reached;
  for (std::uint64_t seed = 0; seed < 64; seed++) {
    auto points = offgridPoints(index, index, seed);
    reached.insert(intervalOf(index, points[3].first));
    reached.insert(intervalOf(index, points[3].second));
  }
  EXPECT_FALSE(reached.count(-1));
  EXPECT_FALSE(reached.count(7));
  EXPECT_GE(reached.size(), 4u);
}

// An axis of one interval has no interior interval, so every point of that
// axis falls in its only interval
TEST(LimitOffgridPoints, SingleIntervalAxisHoldsEveryPoint)
{
  std::vector<double> single{20 * ps, 150 * ps};
  std::vector<double> wide = spreadIndex(4);
  for (std::uint64_t seed : seeds) {
    auto points = offgridPoints(wide, single, seed);
    ASSERT_EQ(points.size(), 4u);
    for (size_t i = 0; i < 4; i++)
      EXPECT_EQ(intervalOf(single, points[i].second), 0) << "seed " << seed << ", point " << i;
    EXPECT_EQ(intervalOf(wide, points[0].first), 2);
    EXPECT_EQ(intervalOf(wide, points[1].first), 2);
    EXPECT_LT(intervalOf(wide, points[2].first), 2);
    EXPECT_GE(intervalOf(wide, points[2].first), 0);

    auto flipped = offgridPoints(single, wide, seed);
    ASSERT_EQ(flipped.size(), 4u);
    for (size_t i = 0; i < 4; i++)
      EXPECT_EQ(intervalOf(single, flipped[i].first), 0) << "seed " << seed << ", point " << i;
    EXPECT_EQ(intervalOf(wide, flipped[0].second), 2);
    EXPECT_LT(intervalOf(wide, flipped[1].second), 2);
    EXPECT_GE(intervalOf(wide, flipped[1].second), 0);
    EXPECT_EQ(intervalOf(wide, flipped[2].second), 2);

    auto both = offgridPoints(single, single, seed);
    ASSERT_EQ(both.size(), 4u);
    for (const auto &[x1, x2] : both) {
      EXPECT_EQ(intervalOf(single, x1), 0) << "seed " << seed;
      EXPECT_EQ(intervalOf(single, x2), 0) << "seed " << seed;
    }

    auto one_axis = offgridPoints(single, {}, seed);
    ASSERT_EQ(one_axis.size(), 2u);
    EXPECT_EQ(intervalOf(single, one_axis[0].first), 0);
    EXPECT_EQ(intervalOf(single, one_axis[1].first), 0);
  }
}

TEST(LimitOffgridPoints, AxisOfFewerThanTwoPointsFails)
{
  std::vector<double> index = spreadIndex(4);
  EXPECT_THROW(offgridPoints({}, {}, 1), std::invalid_argument);
  EXPECT_THROW(offgridPoints({20 * ps}, {}, 1), std::invalid_argument);
  EXPECT_THROW(offgridPoints({20 * ps}, index, 1), std::invalid_argument);
  EXPECT_THROW(offgridPoints(index, {20 * ps}, 1), std::invalid_argument);
}
