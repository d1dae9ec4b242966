// ============================================================================
// test_measure.cc  unit tests of waveform measurement
// ============================================================================

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>

#include "char/measure.h"
#include "liberty/header.h"
#include "paths.h"

using namespace acvex;

TEST(Measure, CrossingInLastSegment)
{
  std::vector<double> time = {0.0, 1e-9, 2e-9};
  std::vector<double> value = {0.0, 0.899999, 0.9000001};
  double crossing = findCrossing(time, value, 0.9, Edge::rise);
  EXPECT_NEAR(crossing, 1e-9 + 1e-9 / 1.1, 1e-15);
}

TEST(Measure, PeakBelowLevelThrows)
{
  std::vector<double> time = {0.0, 1e-9, 2e-9, 3e-9};
  std::vector<double> value = {0.0, 0.5, 0.8999, 0.4};
  EXPECT_THROW(findCrossing(time, value, 0.9, Edge::rise), MeasureError);
}

TEST(Measure, FallingCrossing)
{
  std::vector<double> time = {0.0, 1e-9, 2e-9, 3e-9};
  std::vector<double> value = {1.8, 1.8, 0.0, 0.0};
  EXPECT_NEAR(findCrossing(time, value, 0.9, Edge::fall), 1.5e-9, 1e-18);
  EXPECT_THROW(findCrossing(time, value, 0.9, Edge::rise), MeasureError);
}

TEST(Measure, SampleAtLevelCountsAfterOtherSide)
{
  std::vector<double> time = {0.0, 1.0, 2.0, 3.0};
  std::vector<double> value = {0.9, 0.9, 0.0, 0.9};
  EXPECT_DOUBLE_EQ(findCrossing(time, value, 0.9, Edge::rise), 3.0);
  EXPECT_THROW(findCrossing(time, value, 0.9, Edge::fall), MeasureError);
}

TEST(Measure, AfterSkipsEarlierCrossing)
{
  std::vector<double> time = {0.0, 1.0, 2.0, 3.0};
  std::vector<double> value = {0.0, 1.0, 0.0, 1.0};
  EXPECT_DOUBLE_EQ(findCrossing(time, value, 0.5, Edge::rise), 0.5);
  EXPECT_DOUBLE_EQ(findCrossing(time, value, 0.5, Edge::rise, 0.5), 0.5);
  EXPECT_DOUBLE_EQ(findCrossing(time, value, 0.5, Edge::rise, 1.0), 2.5);
  EXPECT_DOUBLE_EQ(findCrossing(time, value, 0.5, Edge::rise, 2.4), 2.5);
  EXPECT_THROW(findCrossing(time, value, 0.5, Edge::rise, 2.6), MeasureError);
}

TEST(Measure, NoCrossingMessage)
{
  std::vector<double> time = {0.0, 1.0};
  std::vector<double> value = {0.0, 0.2};
  try {
    findCrossing(time, value, 0.5, Edge::rise, 0.25);
    FAIL() << "no exception";
  } catch (const MeasureError &error) {
    std::string message = error.what();
    EXPECT_NE(message.find("rising"), std::string::npos) << message;
    EXPECT_NE(message.find("0.5"), std::string::npos) << message;
    EXPECT_NE(message.find("0.25"), std::string::npos) << message;
  }
}

TEST(Measure, GarbledVectorsThrow)
{
  std::vector<double> empty;
  EXPECT_THROW(findCrossing(empty, empty, 0.5, Edge::rise), MeasureError);
  EXPECT_THROW(findCrossing({0.0, 1.0}, {0.0}, 0.5, Edge::rise), MeasureError);
  EXPECT_THROW(findCrossing({0.0, 1.0, 1.0}, {0.0, 0.2, 1.0}, 0.5, Edge::rise),
               MeasureError);
  EXPECT_THROW(findCrossing({0.0, 2.0, 1.0}, {0.0, 0.2, 1.0}, 0.5, Edge::rise),
               MeasureError);
  EXPECT_THROW(integrate({0.0, 1.0}, {0.0}, 0.0, 1.0), MeasureError);
  EXPECT_THROW(sampleAt(empty, empty, 0.0), MeasureError);
}

TEST(Measure, IntegrateRamp)
{
  // v = 2t, so the integral from 0.5 to 2.5 is 2.5^2 - 0.5^2 = 6
  std::vector<double> time = {0.0, 1.0, 2.0, 3.0};
  std::vector<double> value = {0.0, 2.0, 4.0, 6.0};
  EXPECT_DOUBLE_EQ(integrate(time, value, 0.5, 2.5), 6.0);
  EXPECT_DOUBLE_EQ(integrate(time, value, 0.0, 3.0), 9.0);
  EXPECT_DOUBLE_EQ(integrate(time, value, 1.2, 1.2), 0.0);
}

TEST(Measure, IntegrateWindowOutsideThrows)
{
  std::vector<double> time = {0.0, 1.0};
  std::vector<double> value = {1.0, 1.0};
  EXPECT_THROW(integrate(time, value, -0.1, 0.5), MeasureError);
  EXPECT_THROW(integrate(time, value, 0.5, 1.1), MeasureError);
  EXPECT_THROW(integrate(time, value, 0.6, 0.4), MeasureError);
}

TEST(Measure, SampleAt)
{
  std::vector<double> time = {0.0, 1.0, 3.0};
  std::vector<double> value = {0.0, 1.0, 0.0};
  EXPECT_DOUBLE_EQ(sampleAt(time, value, 0.0), 0.0);
  EXPECT_DOUBLE_EQ(sampleAt(time, value, 2.0), 0.5);
  EXPECT_DOUBLE_EQ(sampleAt(time, value, 3.0), 0.0);
  EXPECT_THROW(sampleAt(time, value, 3.5), MeasureError);
  EXPECT_THROW(sampleAt(time, value, -1.0), MeasureError);
}

// ---------------------------------------------------------------------------
// Edges of one cell transient

namespace {

// Header with derate 0.5, slew thresholds 10/90 rising and 30/70 falling,
// input thresholds 50/45 and output thresholds 55/50
LibertyHeader unequalHeader()
{
  return readLibertyHeaderFile(sourcePath("tests/cases/header_good.lib"));
}

// 1 V ramps on a 1 ps grid: input from `in_start` over 200 ps, output from
// 200 ps over 400 ps
struct Ramps
{
  std::vector<double> time, input, output;
};

Ramps ramps(Edge input_edge, Edge output_edge)
{
  Ramps wave;
  for (int i = 0; i <= 1000; i++) {
    double t = i * 1e-12;
    double in = std::clamp((t - 100e-12) / 200e-12, 0.0, 1.0);
    double out = std::clamp((t - 200e-12) / 400e-12, 0.0, 1.0);
    wave.time.push_back(t);
    wave.input.push_back(input_edge == Edge::rise ? in : 1.0 - in);
    wave.output.push_back(output_edge == Edge::rise ? out : 1.0 - out);
  }
  return wave;
}

} // namespace

TEST(MeasureEdge, RampTimeDividesBySpanAndScalesByDerate)
{
  LibertyHeader header = unequalHeader();
  EXPECT_NEAR(rampTime(header, 100e-12, Edge::rise), 62.5e-12, 1e-18);
  EXPECT_NEAR(rampTime(header, 100e-12, Edge::fall), 125e-12, 1e-18);
}

// Hand values: input 50 % at 200 ps, output 50 % at 400 ps, 70 % at 320 ps
// and 30 % at 480 ps, slew (480 - 320) / 0.5. A multiplied derate gives a
// quarter of it and swapped thresholds move every crossing.
TEST(MeasureEdge, FallingOutputWithUnequalThresholds)
{
  Thresholds thresholds = Thresholds::at(unequalHeader(), 1.0);
  Ramps wave = ramps(Edge::rise, Edge::fall);
  EdgeTiming timing = measureEdge(wave.time, wave.input, wave.output, thresholds,
                                  Edge::rise, Edge::fall);
  EXPECT_NEAR(timing.delay, 200e-12, 1e-16);
  EXPECT_NEAR(timing.slew, 320e-12, 1e-16);
}

// Input 45 % at 210 ps, output 55 % at 420 ps, 10 % at 240 ps, 90 % at 560 ps
TEST(MeasureEdge, RisingOutputWithUnequalThresholds)
{
  Thresholds thresholds = Thresholds::at(unequalHeader(), 1.0);
  Ramps wave = ramps(Edge::fall, Edge::rise);
  EdgeTiming timing = measureEdge(wave.time, wave.input, wave.output, thresholds,
                                  Edge::fall, Edge::rise);
  EXPECT_NEAR(timing.delay, 210e-12, 1e-16);
  EXPECT_NEAR(timing.slew, 640e-12, 1e-16);
}

TEST(MeasureEdge, NonSwitchingOutputFails)
{
  Thresholds thresholds = Thresholds::at(unequalHeader(), 1.0);
  Ramps wave = ramps(Edge::rise, Edge::fall);
  std::fill(wave.output.begin(), wave.output.end(), 1.0);
  EXPECT_THROW(measureEdge(wave.time, wave.input, wave.output, thresholds, Edge::rise,
                           Edge::fall), MeasureError);
}

TEST(MeasureEdge, NaNOutputFails)
{
  Thresholds thresholds = Thresholds::at(unequalHeader(), 1.0);
  Ramps wave = ramps(Edge::rise, Edge::fall);
  for (size_t i = 300; i < 500; i++)
    wave.output[i] = std::nan("");
  EXPECT_THROW(measureEdge(wave.time, wave.input, wave.output, thresholds, Edge::rise,
                           Edge::fall), MeasureError);
}

TEST(MeasureEdge, NegativeOrNaNSlewFails)
{
  EXPECT_NO_THROW(checkEdgeTiming({-5e-12, 1e-12}));
  EXPECT_THROW(checkEdgeTiming({10e-12, -1e-12}), MeasureError);
  EXPECT_THROW(checkEdgeTiming({10e-12, 0.0}), MeasureError);
  EXPECT_THROW(checkEdgeTiming({10e-12, std::nan("")}), MeasureError);
  EXPECT_THROW(checkEdgeTiming({std::nan(""), 1e-12}), MeasureError);
  EXPECT_THROW(checkEdgeTiming({INFINITY, 1e-12}), MeasureError);
}

// 1 % of 1.8 V is 18 mV; NaN never settles
TEST(MeasureEdge, SettledJustInsideAndPastTheBound)
{
  EXPECT_TRUE(settledAt(0.0179, 0.0, 1.8, 0.01));
  EXPECT_FALSE(settledAt(0.0181, 0.0, 1.8, 0.01));
  EXPECT_TRUE(settledAt(1.7821, 1.8, 1.8, 0.01));
  EXPECT_FALSE(settledAt(1.7819, 1.8, 1.8, 0.01));
  EXPECT_FALSE(settledAt(std::nan(""), 0.0, 1.8, 0.01));
}

// A twentieth of the smaller of the output slew and the delay, in both
// orders and just past each limit
TEST(MeasureEdge, MaxStepTakesTheSmallerOfSlewAndDelay)
{
  const double floor = 13e-12;
  EXPECT_NEAR(maxStep(100e-12, 40e-12, floor, 1.0), 2e-12, 1e-20);
  EXPECT_NEAR(maxStep(40e-12, 100e-12, floor, 1.0), 2e-12, 1e-20);
  EXPECT_NEAR(maxStep(40e-12, 100e-12, floor, 0.5), 1e-12, 1e-20);

  // just either side of slew = delay
  EXPECT_NEAR(maxStep(40.2e-12, 40e-12, floor, 1.0), 2.0e-12, 1e-20);
  EXPECT_NEAR(maxStep(40e-12, 40.2e-12, floor, 1.0), 2.0e-12, 1e-20);

  // a negative delay counts by its magnitude
  EXPECT_NEAR(maxStep(100e-12, -40e-12, floor, 1.0), 2e-12, 1e-20);
}

// inv_1 at 25.5 ps and 0.5 fF: a 7.3 ps output slew bounds the step to
// 0.365 ps, the delay floor does not raise it.
TEST(MeasureEdge, DelayFloorLeavesTheSlewBound)
{
  const double floor = 0.5 * 26.28e-12;
  EXPECT_NEAR(maxStep(7.3e-12, 20e-12, floor, 1.0), 0.365e-12, 1e-20);
  EXPECT_NEAR(maxStep(7.3e-12, 2e-12, floor, 1.0), 0.365e-12, 1e-20);

  // a delay under the floor gives way to it, one just over it bounds
  EXPECT_NEAR(maxStep(100e-12, 2e-12, floor, 1.0), floor / 20, 1e-20);
  EXPECT_NEAR(maxStep(100e-12, 1.01 * floor, floor, 1.0), 1.01 * floor / 20, 1e-20);
  EXPECT_NEAR(maxStep(100e-12, 0.99 * floor, floor, 1.0), floor / 20, 1e-20);
}

TEST(MeasureEdge, MaxStepRefusesBadEdges)
{
  EXPECT_THROW(maxStep(0.0, 40e-12, 13e-12, 1.0), MeasureError);
  EXPECT_THROW(maxStep(-5e-12, 40e-12, 13e-12, 1.0), MeasureError);
  EXPECT_THROW(maxStep(std::nan(""), 40e-12, 13e-12, 1.0), MeasureError);
  EXPECT_THROW(maxStep(40e-12, INFINITY, 13e-12, 1.0), MeasureError);
  EXPECT_THROW(maxStep(40e-12, 40e-12, 0.0, 1.0), MeasureError);
}

// The point's bound is the smaller of its two edges', whichever edge it is.
TEST(MeasureEdge, PointStepTakesTheFasterEdge)
{
  EdgeTiming slow{50e-12, 80e-12};
  EdgeTiming fast{30e-12, 20e-12};
  EXPECT_NEAR(pointStep(slow, fast, 10e-12, 1.0), 1e-12, 1e-20);
  EXPECT_NEAR(pointStep(fast, slow, 10e-12, 1.0), 1e-12, 1e-20);
}

// 0.5 % of 100 ps is 0.5 ps, over the 0.1 ps floor; 0.5 % of 10 ps is
// 0.05 ps, under it.
TEST(MeasureEdge, StepChangeJustPastEachLimit)
{
  EXPECT_FALSE(stepChangeMisses(100.49e-12, 100e-12));
  EXPECT_TRUE(stepChangeMisses(100.51e-12, 100e-12));
  EXPECT_TRUE(stepChangeMisses(99.49e-12, 100e-12));
  EXPECT_FALSE(stepChangeMisses(10.099e-12, 10e-12));
  EXPECT_TRUE(stepChangeMisses(10.101e-12, 10e-12));
  EXPECT_TRUE(stepChangeMisses(9.899e-12, 10e-12));
  EXPECT_TRUE(stepChangeMisses(std::nan(""), 10e-12));
  EXPECT_TRUE(stepChangeMisses(10e-12, INFINITY));
}

// 19 inner corners across a 10 ps ramp at 100 ps, alternating from 1
TEST(MeasureEdge, RampGuardCorners)
{
  auto corners = rampGuard({{100e-12, 10e-12}}, 20, 0.0, 0);
  ASSERT_EQ(corners.size(), 20u);
  EXPECT_EQ(corners[0], std::make_pair(0.0, 0.0));
  EXPECT_NEAR(corners[1].first, 100.5e-12, 1e-20);
  EXPECT_EQ(corners[1].second, 1.0);
  EXPECT_EQ(corners[2].second, 0.0);
  EXPECT_NEAR(corners.back().first, 109.5e-12, 1e-20);

  auto two = rampGuard({{10e-12, 80e-12}, {500e-12, 40e-12}}, 10, 0.0, 0);
  ASSERT_EQ(two.size(), 19u);
  EXPECT_NEAR(two[9].first, 82e-12, 1e-20);
  EXPECT_NEAR(two[10].first, 504e-12, 1e-20);
  for (size_t i = 1; i < two.size(); i++)
    EXPECT_GT(two[i].first, two[i - 1].first);

  // then 30 more over 90 ps after the ramp's end, 3 ps apart
  auto after = rampGuard({{100e-12, 10e-12}}, 20, 90e-12, 30);
  ASSERT_EQ(after.size(), 50u);
  EXPECT_NEAR(after[20].first, 113e-12, 1e-20);
  EXPECT_NEAR(after.back().first, 200e-12, 1e-20);
  EXPECT_NE(after[20].second, after[19].second);
}

TEST(MeasureEdge, RampGuardRefusesOverlapAndBadRamps)
{
  EXPECT_THROW(rampGuard({{10e-12, 80e-12}, {89e-12, 40e-12}}, 10, 0.0, 0), MeasureError);
  EXPECT_NO_THROW(rampGuard({{10e-12, 80e-12}, {90e-12, 40e-12}}, 10, 0.0, 0));
  EXPECT_THROW(rampGuard({{10e-12, 80e-12}, {139e-12, 40e-12}}, 10, 50e-12, 5), MeasureError);
  EXPECT_NO_THROW(rampGuard({{10e-12, 80e-12}, {140e-12, 40e-12}}, 10, 50e-12, 5));
  EXPECT_THROW(rampGuard({{0.0, 10e-12}}, 20, 0.0, 0), MeasureError);
  EXPECT_THROW(rampGuard({{10e-12, 0.0}}, 20, 0.0, 0), MeasureError);
  EXPECT_THROW(rampGuard({{10e-12, std::nan("")}}, 20, 0.0, 0), MeasureError);
  EXPECT_THROW(rampGuard({{10e-12, 10e-12}}, 1, 0.0, 0), MeasureError);
  EXPECT_THROW(rampGuard({{10e-12, 10e-12}}, 20, -1e-12, 5), MeasureError);
}

TEST(MeasureEdge, StepResolvesJustPastTheSlack)
{
  EXPECT_TRUE(stepResolves(1.0e-12, 1.0e-12));
  EXPECT_TRUE(stepResolves(1.0499e-12, 1.0e-12));
  EXPECT_FALSE(stepResolves(1.0501e-12, 1.0e-12));
}

// Window of 100 ps ramp plus 40 stages of 25 ps
TEST(MeasureEdge, ChargeWindows)
{
  ChargeWindows windows = chargeWindows(10e-12, 100e-12, 25e-12);
  EXPECT_NEAR(windows.start, 10e-12, 1e-20);
  EXPECT_NEAR(windows.fall_start, 1210e-12, 1e-18);
  EXPECT_NEAR(windows.stop, 2410e-12, 1e-18);
}
