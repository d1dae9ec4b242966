// ============================================================================
// test_measure.cc  unit tests of waveform measurement
// ============================================================================

#include <gtest/gtest.h>

#include "char/measure.h"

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
