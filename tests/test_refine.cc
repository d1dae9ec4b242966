// ============================================================================
// test_refine.cc  table refinement, retries and pin capacitance
// ============================================================================

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <string>

#include "char/measure.h"
#include "char/refine.h"

using namespace acvex;

namespace {

const std::vector<double> axis1 = {1, 2, 4, 8, 16, 32, 64, 128};
const std::vector<double> axis2 = {1, 2, 3, 4, 5, 6, 7, 8};

Sampler bilinear()
{
  return [](double x1, double x2) {
    return PointValues{{"cell_rise", 3.0 + 2.0 * x1 + 0.5 * x2 + 0.25 * x1 * x2}};
  };
}

// Square in axis 1, so only the axis-1 intervals can miss
Sampler curvedInAxis1()
{
  return [](double x1, double x2) {
    return PointValues{{"cell_rise", 0.01 * x1 * x1 + x2}};
  };
}

Tolerance loose()
{
  return Tolerance{5.0, 0.1};
}

// Triangle of height 50 centred on `centre`, zero at both ends of its
// interval, so no grid point sees it
double bump(double x, double centre, double half_width)
{
  return 50.0 * std::max(0.0, 1.0 - std::abs(x - centre) / half_width);
}

bool holds(const std::vector<double> &index, double value)
{
  return std::find(index.begin(), index.end(), value) != index.end();
}

} // namespace

TEST(Refine, BilinearNeedsNoPoints)
{
  RefinedTables result = refineTables(axis1, axis2, bilinear(), loose(), 8);
  EXPECT_EQ(result.refinements, 0);
  EXPECT_EQ(result.checks, 56 + 56 + 49);
  EXPECT_NEAR(result.largest_share, 0.0, 1e-9);
  EXPECT_EQ(result.index1, axis1);
  EXPECT_NEAR(result.largest_error, 0.0, 1e-9);
  EXPECT_DOUBLE_EQ(result.tables.at("cell_rise").value(7, 7), 3.0 + 256 + 4 + 256);
}

TEST(Refine, CurvedAxisGainsPointsOnlyThere)
{
  RefinedTables result = refineTables(axis1, axis2, curvedInAxis1(), loose(), 8);
  EXPECT_GT(result.refinements, 0);
  EXPECT_GT(result.index1.size(), axis1.size());
  EXPECT_EQ(result.index2, axis2);
  // The last interval was split at its centre, 96
  EXPECT_NE(std::find(result.index1.begin(), result.index1.end(), 96.0), result.index1.end());
}

// A bump inside the first interval of either axis
TEST(Refine, BumpInFirstSlewIntervalForcesRefinement)
{
  Sampler sampler = [](double x1, double x2) {
    return PointValues{{"cell_rise", 100.0 + x1 + x2 + bump(x1, 1.5, 0.5)}};
  };
  RefinedTables result = refineTables(axis1, axis2, sampler, loose(), 8);
  EXPECT_GT(result.refinements, 0);
  EXPECT_TRUE(holds(result.index1, 1.5));
  EXPECT_EQ(result.index2, axis2);
}

TEST(Refine, BumpInFirstLoadIntervalForcesRefinement)
{
  Sampler sampler = [](double x1, double x2) {
    return PointValues{{"cell_rise", 100.0 + x1 + x2 + bump(x2, 1.5, 0.5)}};
  };
  RefinedTables result = refineTables(axis1, axis2, sampler, loose(), 8);
  EXPECT_GT(result.refinements, 0);
  EXPECT_TRUE(holds(result.index2, 1.5));
  EXPECT_EQ(result.index1, axis1);
}

// The delay falls with slew in the last slew interval at light load only, as
// xor2_1's cell_fall did; the middle-load check of that interval sees nothing.
TEST(Refine, FallAtSlowSlewLightLoadForcesRefinement)
{
  Sampler sampler = [](double x1, double x2) {
    double fall = x1 > 64.0 ? 400.0 * std::pow((x1 - 64.0) / 64.0, 2) : 0.0;
    return PointValues{{"cell_rise", 1000.0 + x1 + x2 - fall * std::max(0.0, 2.0 - x2)}};
  };
  RefinedTables result = refineTables(axis1, axis2, sampler, loose(), 8);
  EXPECT_GT(result.refinements, 0);
  EXPECT_TRUE(holds(result.index1, 96.0));
}

// Just past the point cap: the cap that the refinement reached passes, one
// less fails with the largest miss.
TEST(Refine, PointCapJustPast)
{
  RefinedTables result = refineTables(axis1, axis2, curvedInAxis1(), loose(), 8);
  int needed = static_cast<int>(result.index1.size() - axis1.size());
  ASSERT_GT(needed, 0);
  EXPECT_NO_THROW(refineTables(axis1, axis2, curvedInAxis1(), loose(), needed));
  try {
    refineTables(axis1, axis2, curvedInAxis1(), loose(), needed - 1);
    FAIL() << "refinement passed with " << needed - 1 << " points added";
  } catch (const RefineError &error) {
    EXPECT_EQ(error.miss().table, "cell_rise");
    EXPECT_EQ(error.miss().check, "cell");
    EXPECT_TRUE(error.miss().estimated);
    EXPECT_GT(error.miss().error(), 0.1);
    EXPECT_NE(std::string(error.what()).find("on the cell's error surface"), std::string::npos);
  }
}

TEST(Refine, LargestMissEitherOrder)
{
  TableMiss small{"cell_rise", "last1", 1, 1, 10.0, 11.0};
  TableMiss large{"cell_fall", "centre", 2, 2, 10.0, 14.0};
  EXPECT_EQ(largestMiss({small, large}).table, "cell_fall");
  EXPECT_EQ(largestMiss({large, small}).table, "cell_fall");
  EXPECT_THROW(largestMiss({}), std::invalid_argument);
}

// A check point that lacks a table kind of the grid, or gives one the
// grid lacks, stops the refinement
TEST(Refine, CheckPointKindsMustMatchTheGrid)
{
  auto kinds = [](bool on_grid, bool extra) {
    return [on_grid, extra](double x1, double x2) {
      bool grid = std::find(axis1.begin(), axis1.end(), x1) != axis1.end() &&
                  std::find(axis2.begin(), axis2.end(), x2) != axis2.end();
      PointValues values{{"cell_rise", x1 + x2}};
      if (grid == on_grid)
        values[extra ? "cell_fall" : "rise_transition"] = 1.0;
      return values;
    };
  };
  EXPECT_THROW(refineTables(axis1, axis2, kinds(true, false), loose(), 8), std::runtime_error);
  EXPECT_THROW(refineTables(axis1, axis2, kinds(false, true), loose(), 8), std::runtime_error);
}

TEST(Refine, SamplerFailureStops)
{
  Sampler failing = [](double, double) -> PointValues {
    throw std::runtime_error("time step too small");
  };
  EXPECT_THROW(refineTables(axis1, axis2, failing, loose(), 8), std::runtime_error);
}

// Two retries: a point that fails twice is measured, three times is not.
TEST(Retries, AtMostTwo)
{
  int calls = 0;
  auto failTwice = [&](int attempt) {
    calls++;
    if (attempt < 2)
      throw std::runtime_error("no convergence " + std::to_string(attempt));
    return 42.0;
  };
  EXPECT_DOUBLE_EQ(withRetries<double>(2, failTwice), 42.0);
  EXPECT_EQ(calls, 3);

  calls = 0;
  auto failAlways = [&](int attempt) -> double {
    calls++;
    throw std::runtime_error("no convergence " + std::to_string(attempt));
  };
  try {
    withRetries<double>(2, failAlways);
    FAIL() << "a point that always fails was measured";
  } catch (const std::runtime_error &error) {
    EXPECT_NE(std::string(error.what()).find("first: no convergence 0"), std::string::npos);
    EXPECT_NE(std::string(error.what()).find("last: no convergence 2"), std::string::npos);
  }
  EXPECT_EQ(calls, 3);
}

TEST(PinCapacitance, LargestOfEachEdgeEitherOrder)
{
  PinCapacitance first{2.0e-15, 1.5e-15};
  PinCapacitance second{1.8e-15, 1.9e-15};
  for (const auto &states : {std::vector<PinCapacitance>{first, second},
                             std::vector<PinCapacitance>{second, first}}) {
    PinCapacitance largest = largestCapacitance(states);
    EXPECT_DOUBLE_EQ(largest.rise, 2.0e-15);
    EXPECT_DOUBLE_EQ(largest.fall, 1.9e-15);
    EXPECT_DOUBLE_EQ(largest.larger(), 2.0e-15);
  }
  EXPECT_DOUBLE_EQ((PinCapacitance{1.0e-15, 3.0e-15}).larger(), 3.0e-15);
}

TEST(PinCapacitance, MissingOrBadChargeFails)
{
  EXPECT_THROW(largestCapacitance({}), MeasureError);
  EXPECT_THROW(largestCapacitance({{2.0e-15, 0.0}}), MeasureError);
  EXPECT_THROW(largestCapacitance({{std::nan(""), 1.0e-15}}), MeasureError);
}

// A waveform that settles only from an 8 ns window: three doublings from
// 1 ns reach it, two do not.
TEST(Doublings, JustPastLimit)
{
  int runs = 0;
  std::function<std::optional<double>(double)> settlesAt8ns = [&](double window) {
    runs++;
    return window >= 8e-9 ? std::optional<double>(window) : std::nullopt;
  };
  EXPECT_DOUBLE_EQ(withDoublings<double>(3, 1e-9, settlesAt8ns), 8e-9);
  EXPECT_EQ(runs, 4);
  EXPECT_THROW(withDoublings<double>(2, 1e-9, settlesAt8ns), std::runtime_error);
}
