// ============================================================================
// test_grid.cc  unit tests of index grids and refinement
// ============================================================================

#include <algorithm>
#include <cmath>
#include <string>

#include <gtest/gtest.h>

#include "char/grid.h"
#include "char/refine.h"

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
  ASSERT_EQ(points.size(), 56u + 56u + 49u);

  // Slew interval centres, column by column
  for (int column = 0; column < 8; column++)
    for (int interval = 0; interval < 7; interval++) {
      const CheckPoint &point = points[7 * column + interval];
      EXPECT_STREQ(point.name, "column");
      EXPECT_DOUBLE_EQ(point.x1, 0.5 * (index1[interval] + index1[interval + 1]));
      EXPECT_DOUBLE_EQ(point.x2, index2[column]);
      EXPECT_EQ(point.interval1, interval);
    }

  // Load interval centres, row by row
  for (int row = 0; row < 8; row++)
    for (int interval = 0; interval < 7; interval++) {
      const CheckPoint &point = points[56 + 7 * row + interval];
      EXPECT_STREQ(point.name, "row");
      EXPECT_DOUBLE_EQ(point.x1, index1[row]);
      EXPECT_DOUBLE_EQ(point.x2, 0.5 * (index2[interval] + index2[interval + 1]));
      EXPECT_EQ(point.interval2, interval);
    }

  // Every cell's centre, row by row
  for (int row = 0; row < 7; row++)
    for (int interval = 0; interval < 7; interval++) {
      const CheckPoint &point = points[112 + 7 * row + interval];
      EXPECT_STREQ(point.name, "cell");
      EXPECT_DOUBLE_EQ(point.x1, intervalCentre(index1, row));
      EXPECT_DOUBLE_EQ(point.x2, intervalCentre(index2, interval));
      EXPECT_EQ(point.interval1, row);
      EXPECT_EQ(point.interval2, interval);
    }

  // No point twice
  for (size_t i = 0; i < points.size(); i++)
    for (size_t j = i + 1; j < points.size(); j++)
      EXPECT_FALSE(points[i].x1 == points[j].x1 && points[i].x2 == points[j].x2)
        << points[i].name << " " << i << " and " << points[j].name << " " << j;
}

TEST(Grid, CheckPointsTwoPointAxis)
{
  auto points = intervalCheckPoints({1.0, 3.0}, {10.0, 20.0, 30.0});
  ASSERT_EQ(points.size(), 3u + 4u + 2u);
  for (int column = 0; column < 3; column++) {
    EXPECT_STREQ(points[column].name, "column");
    EXPECT_DOUBLE_EQ(points[column].x1, 2.0);
    EXPECT_DOUBLE_EQ(points[column].x2, 10.0 * (column + 1));
  }
  EXPECT_STREQ(points[3].name, "row");
  EXPECT_DOUBLE_EQ(points[3].x1, 1.0);
  EXPECT_DOUBLE_EQ(points[3].x2, 15.0);
  EXPECT_DOUBLE_EQ(points[6].x1, 3.0);
  EXPECT_DOUBLE_EQ(points[6].x2, 25.0);
  EXPECT_EQ(points[6].interval2, 1);
  EXPECT_STREQ(points[7].name, "cell");
  EXPECT_DOUBLE_EQ(points[7].x2, 15.0);
  EXPECT_DOUBLE_EQ(points[8].x2, 25.0);
  EXPECT_EQ(points[8].interval2, 1);
}

// Two load points, the fewest
TEST(Grid, CheckPointsTwoLoadPoints)
{
  auto points = intervalCheckPoints({1.0, 2.0, 4.0}, {10.0, 20.0});
  ASSERT_EQ(points.size(), 4u + 3u + 2u);
  EXPECT_STREQ(points[3].name, "column");
  EXPECT_DOUBLE_EQ(points[3].x1, 3.0);
  EXPECT_DOUBLE_EQ(points[3].x2, 20.0);
  EXPECT_EQ(points[3].interval1, 1);
  EXPECT_STREQ(points[6].name, "row");
  EXPECT_DOUBLE_EQ(points[6].x1, 4.0);
  EXPECT_DOUBLE_EQ(points[6].x2, 15.0);
  EXPECT_STREQ(points[7].name, "cell");
  EXPECT_DOUBLE_EQ(points[7].x1, 1.5);
  EXPECT_DOUBLE_EQ(points[7].x2, 15.0);
  EXPECT_STREQ(points[8].name, "cell");
  EXPECT_DOUBLE_EQ(points[8].x1, 3.0);
  EXPECT_EQ(points[8].interval1, 1);

  EXPECT_THROW(intervalCheckPoints({1.0, 2.0, 4.0}, {10.0}), std::invalid_argument);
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

// ----------------------------------------------------------------------------
// delay falling with slew on one load column

namespace {

const std::vector<double> slews = {1.0, 2.0, 4.0, 8.0};
const std::vector<double> loads = {1.0, 2.0, 3.0, 4.0};

// Delay in ps that falls by up to `depth` across the last slew interval on
// load column 2 only, tapering to nothing at columns 1 and 3. Linear
// interpolation at slew 6 is depth / 4 high there and exact on every other
// column, and half that at the middle load interval's centre, 2.5.
Sampler fallOnSecondColumn(double depth)
{
  return [depth](double x1, double x2) {
    double fall = x1 > 4.0 ? depth * std::pow((x1 - 4.0) / 4.0, 2) : 0.0;
    double taper = std::max(0.0, 1.0 - std::abs(x2 - 2.0));
    return PointValues{{"cell_fall", (100.0 + x1 + x2 - fall * taper) * 1e-12}};
  };
}

} // namespace

TEST(Grid, FallOnSecondColumnMissesOnlyThere)
{
  Sampler sampler = fallOnSecondColumn(40.0);
  const Table table = sampleTables(slews, loads, sampler).at("cell_fall");
  std::vector<CheckPoint> misses;
  for (const CheckPoint &point : intervalCheckPoints(slews, loads)) {
    double direct = sampler(point.x1, point.x2).at("cell_fall");
    if (missesTolerance(table.lookup(point.x1, point.x2), direct, Tolerance{}))
      misses.push_back(point);
  }
  ASSERT_EQ(misses.size(), 1u);
  EXPECT_STREQ(misses[0].name, "column");
  EXPECT_DOUBLE_EQ(misses[0].x1, 6.0);
  EXPECT_DOUBLE_EQ(misses[0].x2, 2.0);
  EXPECT_EQ(misses[0].interval1, 2);

  // 10 ps on 98 ps at the column, 5 ps on 103.5 ps between the columns
  double between = sampler(6.0, 2.5).at("cell_fall");
  EXPECT_FALSE(missesTolerance(table.lookup(6.0, 2.5), between, Tolerance{}));
}

TEST(Grid, FallOnSecondColumnSplitsLastSlewInterval)
{
  RefinedTables result = refineTables(slews, loads, fallOnSecondColumn(40.0),
                                      Tolerance{}, 4);
  EXPECT_EQ(result.refinements, 1);
  EXPECT_EQ(result.index1, (std::vector<double>{1.0, 2.0, 4.0, 6.0, 8.0}));
  EXPECT_EQ(result.index2, loads);
}

// The miss at the column is depth / 4 on 108 - depth / 4 ps, so 5 % is
// passed at a depth of 20.57 ps.
TEST(Grid, FallOnSecondColumnJustPastTolerance)
{
  RefinedTables under = refineTables(slews, loads, fallOnSecondColumn(20.5),
                                     Tolerance{}, 4);
  EXPECT_EQ(under.refinements, 0);
  EXPECT_EQ(under.index1, slews);

  RefinedTables over = refineTables(slews, loads, fallOnSecondColumn(20.6),
                                    Tolerance{}, 4);
  EXPECT_EQ(over.refinements, 1);
  EXPECT_EQ(over.index1, (std::vector<double>{1.0, 2.0, 4.0, 6.0, 8.0}));
  EXPECT_EQ(over.index2, loads);
}

// ----------------------------------------------------------------------------
// a bend between two load columns

// Surface values by hand on errors that all differ
TEST(Grid, CellSurfaceHoldsTheFiveErrors)
{
  CellErrors errors{2.0, 0.4, -0.6, 1.0, 0.2};
  EXPECT_DOUBLE_EQ(cellSurface(errors, 0.5, 0.5).total(), 2.0);
  EXPECT_DOUBLE_EQ(cellSurface(errors, 0.5, 0.0).total(), 0.4);
  EXPECT_DOUBLE_EQ(cellSurface(errors, 0.5, 1.0).total(), -0.6);
  EXPECT_DOUBLE_EQ(cellSurface(errors, 0.0, 0.5).total(), 1.0);
  EXPECT_DOUBLE_EQ(cellSurface(errors, 1.0, 0.5).total(), 0.2);
  for (double u : {0.0, 1.0})
    for (double v : {0.0, 1.0})
      EXPECT_DOUBLE_EQ(cellSurface(errors, u, v).total(), 0.0);

  // At (0.25, 0.75) both parabolas are 0.75 and the twist is 1.5
  SurfaceError parts = cellSurface(errors, 0.25, 0.75);
  EXPECT_NEAR(parts.slew, (0.25 * 0.4 - 0.75 * 0.6) * 0.75, 1e-15);
  EXPECT_NEAR(parts.load, (0.75 * 1.0 + 0.25 * 0.2) * 0.75 + 1.5 * 0.75 * 0.75, 1e-15);
}

namespace {

// One cell on unit axes, so that x1 and x2 are the fractions u and v
Table cellTable(double lower_lower, double upper_lower, double lower_upper, double upper_upper)
{
  return Table({0.0, 1.0}, {0.0, 1.0}, {lower_lower, lower_upper, upper_lower, upper_upper});
}

Table flatNodes(double value)
{
  return cellTable(value, value, value, value);
}

CellWorst worstOf(const CellErrors &errors, const Table &table)
{
  return cellWorst(errors, table, 0, 0, Tolerance{});
}

// A load-axis error e at the lower slew only, tapering to zero at the upper
CellErrors lowerRowError(double error)
{
  return {0.5 * error, 0.0, 0.0, error, 0.0};
}

} // namespace

// Worst at the lower row's midpoint, where the direct value is 100 ps - e;
// 5 % of it is passed at e = 4.7619 ps
TEST(Grid, CellWorstJustPastTheRelativeBound)
{
  CellWorst under = worstOf(lowerRowError(4.76e-12), flatNodes(100e-12));
  EXPECT_FALSE(under.misses);
  EXPECT_DOUBLE_EQ(under.u, 0.0);
  EXPECT_DOUBLE_EQ(under.v, 0.5);
  EXPECT_NEAR(under.direct, 95.24e-12, 1e-18);
  EXPECT_NEAR(under.share, 4.76 / 4.762, 1e-9);

  CellWorst over = worstOf(lowerRowError(4.77e-12), flatNodes(100e-12));
  EXPECT_TRUE(over.misses);
  EXPECT_GT(over.share, 1.0);
  EXPECT_TRUE(over.split_load && !over.split_slew);
}

TEST(Grid, CellWorstJustPastTheAbsoluteBound)
{
  EXPECT_FALSE(worstOf(lowerRowError(-1.99e-12), flatNodes(20e-12)).misses);
  CellWorst over = worstOf(lowerRowError(-2.01e-12), flatNodes(20e-12));
  EXPECT_TRUE(over.misses);
  EXPECT_NEAR(over.share, 2.01 / 2.0, 1e-9);
}

namespace {

// The node values of a21oi_1's cell_fall from B1 when A1&!A2 at
// tt_025C_1v80 between 1129.9 ps and 1500 ps and 2.132 fF and 4.401 fF,
// with the library under direct runs by a load-axis bend of 3.0 ps at the
// lower slew and 2.3 ps at the upper.
Table fallingCellTable()
{
  return cellTable(34.68e-12, 14.83e-12, 88.25e-12, 77.44e-12);
}

CellErrors fallingCellErrors()
{
  return {-2.65e-12, 0.0, 0.0, -3.0e-12, -2.3e-12};
}

double shareAt(const CellErrors &errors, const Table &nodes, double u, double v)
{
  double interpolated = nodes.lookup(u, v);
  double error = cellSurface(errors, u, v).total();
  return std::fabs(error) / toleranceBound(interpolated - error, Tolerance{});
}

} // namespace

// The centre and every edge midpoint pass, while the share of the bound
// passes 1 toward the least delay (u = 0.8, v = 0.35: 2.22 ps on 42.3 ps)
TEST(Grid, CellWorstTowardTheLeastDelay)
{
  const CellErrors errors = fallingCellErrors();
  const Table nodes = fallingCellTable();
  EXPECT_LT(shareAt(errors, nodes, 0.5, 0.5), 0.95);
  EXPECT_LT(shareAt(errors, nodes, 0.0, 0.5), 0.95);
  EXPECT_LT(shareAt(errors, nodes, 1.0, 0.5), 0.96);
  EXPECT_NEAR(shareAt(errors, nodes, 0.8, 0.35), 2.2204 / (0.05 * 42.3011), 1e-6);

  CellWorst worst = worstOf(errors, nodes);
  EXPECT_TRUE(worst.misses);
  EXPECT_GE(worst.share, shareAt(errors, nodes, 0.8, 0.35));
  EXPECT_GT(worst.u, 0.5);
  EXPECT_LT(worst.v, 0.5);
  EXPECT_TRUE(worst.split_load && !worst.split_slew);

  // The same cell with the slew axis reversed
  CellErrors reversed = errors;
  std::swap(reversed.lower_row, reversed.upper_row);
  Table mirror = cellTable(nodes.value(1, 0), nodes.value(0, 0), nodes.value(1, 1),
                           nodes.value(0, 1));
  CellWorst mirrored = worstOf(reversed, mirror);
  EXPECT_TRUE(mirrored.misses);
  EXPECT_NEAR(mirrored.u, 1.0 - worst.u, 1e-12);
  EXPECT_NEAR(mirrored.v, worst.v, 1e-12);
  EXPECT_NEAR(mirrored.share, worst.share, 1e-12);
}

// Slew and load parts of opposite sign cancel at the centre; the edge
// midpoints still miss
TEST(Grid, CellWorstWherePartsCancel)
{
  CellErrors errors{0.0, 2.5e-12, 2.5e-12, -2.5e-12, -2.5e-12};
  CellWorst worst = worstOf(errors, flatNodes(20e-12));
  EXPECT_TRUE(worst.misses);
  EXPECT_NEAR(worst.share, 1.25, 1e-9);
}

// The worst point's table coordinates on a cell away from the first, and a
// cell outside the table
TEST(Grid, CellWorstOnItsTableCell)
{
  const Table table({1.0, 2.0, 4.0}, {10.0, 20.0, 40.0},
                    {20e-12, 21e-12, 23e-12, 22e-12, 24e-12, 27e-12, 25e-12, 28e-12, 33e-12});
  CellWorst worst = cellWorst(lowerRowError(4e-12), table, 1, 1, Tolerance{});
  EXPECT_DOUBLE_EQ(worst.x1, 2.0);
  EXPECT_DOUBLE_EQ(worst.x2, 30.0);
  EXPECT_DOUBLE_EQ(worst.interpolated, table.lookup(2.0, 30.0));
  EXPECT_DOUBLE_EQ(worst.direct, table.lookup(2.0, 30.0) - 4e-12);
  EXPECT_THROW(cellWorst({}, table, 2, 0, Tolerance{}), std::out_of_range);
  EXPECT_THROW(cellWorst({}, table, 0, -1, Tolerance{}), std::out_of_range);
}

// The larger part at the worst point is split, in both orders
TEST(Grid, CellWorstSplitsTheLargerPart)
{
  CellWorst slew = worstOf({-3e-12, -4e-12, -4e-12, -1e-12, -1e-12}, flatNodes(20e-12));
  EXPECT_TRUE(slew.misses && slew.split_slew && !slew.split_load);
  CellWorst load = worstOf({-3e-12, -1e-12, -1e-12, -4e-12, -4e-12}, flatNodes(20e-12));
  EXPECT_TRUE(load.misses && load.split_load && !load.split_slew);
  CellWorst tie = worstOf({-6e-12, -3e-12, -3e-12, -3e-12, -3e-12}, flatNodes(20e-12));
  EXPECT_TRUE(tie.misses && tie.split_load && tie.split_slew);
}

TEST(Grid, CellWorstNotFiniteMisses)
{
  CellWorst error = worstOf({NAN, 0.0, 0.0, 0.0, 0.0}, flatNodes(20e-12));
  EXPECT_TRUE(error.misses && error.split_slew && error.split_load);
  EXPECT_TRUE(std::isinf(error.share));
  CellWorst node = worstOf({}, cellTable(20e-12, INFINITY, 20e-12, 20e-12));
  EXPECT_TRUE(node.misses);
}

namespace {

// Delay in ps with a slew-axis curve of `curve` ps across the last slew
// interval, equal on every load column, and a bend of `bend` ps that peaks
// at the centre of the cell between loads 1 and 2 in that interval and is
// zero on every grid line and on the slow row. The centre (6, 1.5) then
// misses by curve / 4 plus bend, and its column midpoints by curve / 4.
Sampler bendBetweenColumns(double curve, double bend)
{
  return [curve, bend](double x1, double x2) {
    double slew = x1 > 4.0 ? -curve * std::pow((x1 - 4.0) / 4.0, 2) : 0.0;
    double across = x1 > 4.0 ? (x1 - 4.0) * (8.0 - x1) / 4.0 : 0.0;
    double between = x2 > 1.0 && x2 < 2.0 ? 4.0 * (x2 - 1.0) * (2.0 - x2) : 0.0;
    return PointValues{{"cell_fall", (20.0 + x2 + slew + bend * across * between) * 1e-12}};
  };
}

} // namespace

// The case of o21ai_0 B1 when !A1&A2 at tt_025C_1v80: both columns within
// the bound, the cell centre over it, the slew part the larger
TEST(Grid, CellCentreMissesBetweenPassingColumns)
{
  Sampler sampler = bendBetweenColumns(6.0, 1.0);
  const Table table = sampleTables(slews, loads, sampler).at("cell_fall");
  std::vector<CheckPoint> misses;
  for (const CheckPoint &point : intervalCheckPoints(slews, loads)) {
    double direct = sampler(point.x1, point.x2).at("cell_fall");
    if (missesTolerance(table.lookup(point.x1, point.x2), direct, Tolerance{}))
      misses.push_back(point);
  }
  ASSERT_EQ(misses.size(), 1u);
  EXPECT_STREQ(misses[0].name, "cell");
  EXPECT_DOUBLE_EQ(misses[0].x1, 6.0);
  EXPECT_DOUBLE_EQ(misses[0].x2, 1.5);

  RefinedTables result = refineTables(slews, loads, sampler, Tolerance{}, 4);
  EXPECT_EQ(result.refinements, 1);
  EXPECT_EQ(result.index1, (std::vector<double>{1.0, 2.0, 4.0, 6.0, 8.0}));
  EXPECT_EQ(result.index2, loads);
}

// The load part the larger: the load interval is split first, and the
// midpoint on the new column then splits the slew interval
TEST(Grid, BendBetweenColumnsSplitsTheLoadInterval)
{
  RefinedTables result = refineTables(slews, loads, bendBetweenColumns(0.0, 3.0),
                                      Tolerance{}, 4);
  EXPECT_EQ(result.refinements, 2);
  EXPECT_EQ(result.index2, (std::vector<double>{1.0, 1.5, 2.0, 3.0, 4.0}));
  EXPECT_EQ(result.index1, (std::vector<double>{1.0, 2.0, 4.0, 6.0, 8.0}));
}

// Just past the bound at the centre: curve 6 ps and a bend of 0.49 ps give
// 1.99 ps, 0.51 ps 2.01 ps
TEST(Grid, CellCentreJustPastTolerance)
{
  RefinedTables under = refineTables(slews, loads, bendBetweenColumns(6.0, 0.49),
                                     Tolerance{}, 4);
  EXPECT_EQ(under.refinements, 0);
  RefinedTables over = refineTables(slews, loads, bendBetweenColumns(6.0, 0.51),
                                    Tolerance{}, 4);
  EXPECT_EQ(over.refinements, 1);
  EXPECT_EQ(over.index1, (std::vector<double>{1.0, 2.0, 4.0, 6.0, 8.0}));
}

// The falling cell as a table of one cell whose delay bends along the load
// axis exactly as fallingCellErrors gives: the load interval is split once
TEST(Grid, FallingCellSplitsTheLoadInterval)
{
  const Table nodes = fallingCellTable();
  Sampler sampler = [&nodes](double x1, double x2) {
    double u = (x1 - 1129.9) / (1500.0 - 1129.9);
    double v = (x2 - 2.132) / (4.401 - 2.132);
    double bilinear = nodes.lookup(u, v);
    double bend = ((1 - u) * 3.0e-12 + u * 2.3e-12) * 4 * v * (1 - v);
    return PointValues{{"cell_fall", bilinear + bend}};
  };
  RefinedTables result = refineTables({1129.9, 1500.0}, {2.132, 4.401}, sampler, Tolerance{}, 4);
  EXPECT_EQ(result.refinements, 1);
  EXPECT_EQ(result.index1, (std::vector<double>{1129.9, 1500.0}));
  EXPECT_EQ(result.index2, (std::vector<double>{2.132, 0.5 * (2.132 + 4.401), 4.401}));
  EXPECT_LT(result.largest_share, 0.5);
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
