// ============================================================================
// test_grid.cc  unit tests of index grids and refinement
// ============================================================================

#include <cmath>

#include <gtest/gtest.h>

#include "char/grid.h"

using namespace acvex;

TEST(Grid, GeometricIndex)
{
  auto index = geometricIndex(5e-12, 1.5e-9, 8);
  ASSERT_EQ(index.size(), 8u);
  EXPECT_EQ(index.front(), 5e-12);
  EXPECT_EQ(index.back(), 1.5e-9);

  const double ratio = std::pow(300.0, 1.0 / 7.0);
  for (size_t i = 1; i < index.size(); ++i)
    EXPECT_NEAR(index[i] / index[i - 1], ratio, 1e-12 * ratio) << i;
}

TEST(Grid, GeometricIndexBadArguments)
{
  EXPECT_THROW(geometricIndex(5e-12, 1.5e-9, 1), std::invalid_argument);
  EXPECT_THROW(geometricIndex(0.0, 1.5e-9, 8), std::invalid_argument);
  EXPECT_THROW(geometricIndex(1.5e-9, 5e-12, 8), std::invalid_argument);
  EXPECT_THROW(geometricIndex(1e-9, 1e-9, 8), std::invalid_argument);
}

// ----------------------------------------------------------------------------
// slew index of a corner

bool holdsPoint(const std::vector<double> &index, double value)
{
  for (double point : index)
    if (std::abs(point - value) <= 1e-9 * value)
      return true;
  return false;
}

TEST(SlewIndex, NominalHoldsFiftyPicoseconds)
{
  auto index = slewIndex(1.0);
  // 5 to 50 ps in three ratios of 2.154, 50 ps to 1.5 ns in five of 1.974
  ASSERT_EQ(index.size(), 9u);
  EXPECT_EQ(index.front(), 5e-12);
  EXPECT_EQ(index.back(), 1.5e-9);
  EXPECT_EQ(index[3], 50e-12);
  EXPECT_NEAR(index[1], 5e-12 * std::cbrt(10.0), 1e-24);
  EXPECT_NEAR(index[4], 50e-12 * std::pow(30.0, 0.2), 1e-24);
  EXPECT_LE(largestRatio(index), slew_ratio);
}

// The eight geometric points of the previous grid gave 3.6 at k = 26 and
// 5.4 at k = 449.
TEST(SlewIndex, RatioHeldAtEveryFactor)
{
  const std::vector<std::pair<double, size_t>> cases = {
    {1.0, 9}, {26.0, 13}, {449.0, 16}, {2000.0, 18}, {0.5, 8}};
  for (const auto &[k, points] : cases) {
    auto index = slewIndex(k);
    EXPECT_EQ(index.size(), points) << "k " << k;
    EXPECT_LE(largestRatio(index), slew_ratio) << "k " << k;
    EXPECT_TRUE(holdsPoint(index, 50e-12)) << "k " << k;
    EXPECT_EQ(index.front(), 5e-12);
    EXPECT_NEAR(index.back(), 1.5e-9 * k, 1e-21 * k);
    for (size_t i = 1; i < index.size(); ++i)
      EXPECT_GT(index[i], index[i - 1]);
  }
}

// A span of exactly 2.26 squared takes two intervals, one just over it three.
TEST(SlewIndex, IntervalCountJustPastTheRatio)
{
  EXPECT_EQ(ratioIndex({1.0, slew_ratio * slew_ratio}, slew_ratio).size(), 3u);
  EXPECT_EQ(ratioIndex({1.0, slew_ratio * slew_ratio * 1.001}, slew_ratio).size(), 4u);
  EXPECT_EQ(ratioIndex({1.0, 1.5}, slew_ratio).size(), 2u);
}

TEST(SlewIndex, BadFactorOrAnchorsFail)
{
  EXPECT_THROW(slewIndex(1.0 / 30.0), std::invalid_argument);
  EXPECT_THROW(slewIndex(0.0), std::invalid_argument);
  EXPECT_THROW(slewIndex(-2.0), std::invalid_argument);
  EXPECT_THROW(slewIndex(std::nan("")), std::invalid_argument);
  EXPECT_THROW(slewIndex(INFINITY), std::invalid_argument);
  EXPECT_THROW(ratioIndex({5e-12}, slew_ratio), std::invalid_argument);
  EXPECT_THROW(ratioIndex({5e-12, 50e-12, 40e-12}, slew_ratio), std::invalid_argument);
  EXPECT_THROW(ratioIndex({5e-12, 50e-12}, 1.0), std::invalid_argument);
}

TEST(SlewIndex, LargestRatioEitherOrder)
{
  EXPECT_DOUBLE_EQ(largestRatio({1.0, 3.0, 4.0}), 3.0);
  EXPECT_DOUBLE_EQ(largestRatio({1.0, 1.5, 4.5}), 3.0);
}

TEST(Grid, ToleranceRelativeBound)
{
  Tolerance tolerance;
  EXPECT_TRUE(missesTolerance(105.01e-12, 100e-12, tolerance));
  EXPECT_FALSE(missesTolerance(104.99e-12, 100e-12, tolerance));
  EXPECT_TRUE(missesTolerance(94.99e-12, 100e-12, tolerance));
}

TEST(Grid, ToleranceAbsoluteBound)
{
  Tolerance tolerance;
  EXPECT_TRUE(missesTolerance(12.01e-12, 10e-12, tolerance));
  EXPECT_FALSE(missesTolerance(11.99e-12, 10e-12, tolerance));
  EXPECT_FALSE(missesTolerance(8.01e-12, 10e-12, tolerance));
}

TEST(Grid, ToleranceNotFiniteMisses)
{
  Tolerance tolerance;
  EXPECT_TRUE(missesTolerance(std::nan(""), 10e-12, tolerance));
  EXPECT_TRUE(missesTolerance(10e-12, std::nan(""), tolerance));
  EXPECT_TRUE(missesTolerance(INFINITY, 10e-12, tolerance));
  EXPECT_TRUE(missesTolerance(10e-12, -INFINITY, tolerance));
}

TEST(Grid, CheckPointsEightByEight)
{
  std::vector<double> index1 = {1, 2, 4, 8, 16, 32, 64, 128};
  std::vector<double> index2 = {0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1.0, 2.0};
  auto points = intervalCheckPoints(index1, index2);
  ASSERT_EQ(points.size(), 17u);

  // Slowest slew row: slew 128 at every load interval's centre
  for (int i = 0; i < 7; i++) {
    EXPECT_STREQ(points[i].name, "slow_row");
    EXPECT_DOUBLE_EQ(points[i].x1, 128.0);
    EXPECT_DOUBLE_EQ(points[i].x2, 0.5 * (index2[i] + index2[i + 1]));
    EXPECT_EQ(points[i].interval2, i);
    EXPECT_FALSE(points[i].split1);
    EXPECT_TRUE(points[i].split2);
  }

  // Lightest load column: load 0.01 at every slew interval's centre
  for (int i = 0; i < 7; i++) {
    const CheckPoint &point = points[7 + i];
    EXPECT_STREQ(point.name, "light_column");
    EXPECT_DOUBLE_EQ(point.x1, 0.5 * (index1[i] + index1[i + 1]));
    EXPECT_DOUBLE_EQ(point.x2, 0.01);
    EXPECT_EQ(point.interval1, i);
    EXPECT_TRUE(point.split1);
    EXPECT_FALSE(point.split2);
  }

  // Intervals 6 (last) and 3 (middle): 96 and 12 on axis 1, 1.5 and 0.15 on 2
  EXPECT_STREQ(points[14].name, "last1");
  EXPECT_DOUBLE_EQ(points[14].x1, 96.0);
  EXPECT_DOUBLE_EQ(points[14].x2, 0.15);
  EXPECT_TRUE(points[14].split1 && !points[14].split2);

  EXPECT_STREQ(points[15].name, "last2");
  EXPECT_DOUBLE_EQ(points[15].x1, 12.0);
  EXPECT_DOUBLE_EQ(points[15].x2, 1.5);
  EXPECT_TRUE(!points[15].split1 && points[15].split2);

  EXPECT_STREQ(points[16].name, "centre");
  EXPECT_DOUBLE_EQ(points[16].x1, 12.0);
  EXPECT_DOUBLE_EQ(points[16].x2, 0.15);
  EXPECT_TRUE(points[16].split1 && points[16].split2);
}

TEST(Grid, CheckPointsTwoPointAxis)
{
  auto points = intervalCheckPoints({1.0, 3.0}, {10.0, 20.0, 30.0});
  ASSERT_EQ(points.size(), 6u);
  EXPECT_DOUBLE_EQ(points[0].x1, 3.0);
  EXPECT_DOUBLE_EQ(points[0].x2, 15.0);
  EXPECT_DOUBLE_EQ(points[1].x2, 25.0);
  EXPECT_DOUBLE_EQ(points[2].x1, 2.0);
  EXPECT_DOUBLE_EQ(points[2].x2, 10.0);
  for (size_t i = 3; i < points.size(); i++) {
    EXPECT_DOUBLE_EQ(points[i].x1, 2.0);
    EXPECT_EQ(points[i].interval1, 0);
  }
  EXPECT_DOUBLE_EQ(points[4].x2, 25.0);
  EXPECT_DOUBLE_EQ(points[5].x2, 15.0);
}

TEST(Grid, CheckPointsOneAxis)
{
  auto points = intervalCheckPoints({1, 2, 4, 8, 16, 32, 64, 128}, {});
  ASSERT_EQ(points.size(), 2u);
  EXPECT_STREQ(points[0].name, "last1");
  EXPECT_DOUBLE_EQ(points[0].x1, 96.0);
  EXPECT_EQ(points[0].interval1, 6);
  EXPECT_STREQ(points[1].name, "centre");
  EXPECT_DOUBLE_EQ(points[1].x1, 12.0);
  EXPECT_EQ(points[1].x2, 0.0);
  EXPECT_EQ(points[1].interval2, 0);

  EXPECT_THROW(intervalCheckPoints({1.0}, {}), std::invalid_argument);
}

TEST(Grid, SplitInterval)
{
  std::vector<double> index = {1.0, 2.0, 4.0};
  std::vector<double> expected = {1.0, 2.0, 3.0, 4.0};
  EXPECT_EQ(splitInterval(index, 1), expected);
  expected = {1.0, 1.5, 2.0, 4.0};
  EXPECT_EQ(splitInterval(index, 0), expected);
  EXPECT_THROW(splitInterval(index, 2), std::out_of_range);
  EXPECT_THROW(splitInterval(index, -1), std::out_of_range);
}
