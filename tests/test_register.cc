// ============================================================================
// test_register.cc  register trial waveforms, step guard and outcome
// ============================================================================

#include <gtest/gtest.h>

#include <cmath>

#include "char/register.h"

using namespace acvex;

namespace {

constexpr double ps = 1e-12;
constexpr double vdd = 1.8;

Thresholds halfway()
{
  Thresholds thresholds;
  thresholds.input_rise = thresholds.input_fall = 0.9;
  thresholds.output_rise = thresholds.output_fall = 0.9;
  thresholds.slew_lower_rise = thresholds.slew_lower_fall = 0.36;
  thresholds.slew_upper_rise = thresholds.slew_upper_fall = 1.44;
  return thresholds;
}

// Unequal thresholds, so a swapped edge moves a crossing
Thresholds skewed()
{
  Thresholds thresholds = halfway();
  thresholds.input_rise = 0.6;
  thresholds.input_fall = 1.2;
  return thresholds;
}

TrialTiming timing(double clock_ramp = 50 * ps, double data_ramp = 80 * ps,
                   double store_ramp = 30 * ps)
{
  return TrialTiming{clock_ramp, data_ramp, store_ramp, 900 * ps, 600 * ps, 0.0, 100 * ps};
}

std::vector<double> times(const Pwl &pwl)
{
  std::vector<double> result;
  for (const auto &point : pwl)
    result.push_back(point.first);
  return result;
}

std::vector<double> levels(const Pwl &pwl)
{
  std::vector<double> result;
  for (const auto &point : pwl)
    result.push_back(point.second);
  return result;
}

double crossing(const Pwl &pwl, double level, Edge edge, double after = 0.0)
{
  return findCrossing(times(pwl), levels(pwl), level, edge, after);
}

void expectIncreasing(const Pwl &pwl)
{
  for (size_t i = 1; i < pwl.size(); i++)
    EXPECT_GT(pwl[i].first, pwl[i - 1].first) << "point " << i;
}

// Duration of the clock segment that crosses `level` after `after`
double segmentAt(const Pwl &pwl, double level, Edge edge, double after)
{
  double at = crossing(pwl, level, edge, after);
  for (size_t i = 1; i < pwl.size(); i++)
    if (pwl[i - 1].first <= at && at <= pwl[i].first)
      return pwl[i].first - pwl[i - 1].first;
  return -1.0;
}

// Waveforms

TEST(RegisterStimulus, StoringEdgesTakeTheStoreRamp)
{
  // A 1 ns measured clock ramp behind 30 ps storing edges; the low pulse's
  // fall is part of the measured pulse and keeps the clock ramp
  Thresholds thresholds = halfway();
  TrialTiming slow = timing(1000 * ps, 80 * ps, 30 * ps);
  slow.phase = 2000 * ps;
  for (TrialKind kind : {TrialKind::setup, TrialKind::hold, TrialKind::pulse_high}) {
    double offset = kind == TrialKind::pulse_high ? 1200 * ps : 60 * ps;
    RegisterStimulus stimulus = registerStimulus(kind, true, offset, slow, thresholds, vdd);
    EXPECT_NEAR(segmentAt(stimulus.clock, 0.9, Edge::rise, 0.0), 30 * ps, 1e-18);
    EXPECT_NEAR(segmentAt(stimulus.clock, 0.9, Edge::fall, 0.0), 30 * ps, 1e-18);
    EXPECT_NEAR(segmentAt(stimulus.clock, 0.9, Edge::rise, stimulus.check_time),
                1000 * ps, 1e-18);
    EXPECT_NEAR(stimulus.inputs_settled,
                std::max(stimulus.clock.back().first, stimulus.data.back().first), 1e-18);
  }
  RegisterStimulus low =
    registerStimulus(TrialKind::pulse_low, true, 1200 * ps, slow, thresholds, vdd);
  EXPECT_NEAR(segmentAt(low.clock, 0.9, Edge::rise, 0.0), 30 * ps, 1e-18);
  EXPECT_NEAR(segmentAt(low.clock, 0.9, Edge::fall, 0.0), 1000 * ps, 1e-18);
  // Hold: D's first ramp waits for the storing edge, not the measured one
  double least = leastOffset(TrialKind::hold, true, slow, thresholds, vdd);
  TrialTiming stored_slowly = slow;
  stored_slowly.store_ramp = 1000 * ps;
  EXPECT_NEAR(leastOffset(TrialKind::hold, true, stored_slowly, thresholds, vdd) - least,
              970 * ps, 1e-15);
  slow.store_ramp = 0.0;
  EXPECT_THROW(registerStimulus(TrialKind::setup, true, 60 * ps, slow, thresholds, vdd),
               MeasureError);
}

TEST(RegisterStimulus, PreconditionsWithTheOppositeValue)
{
  Thresholds thresholds = skewed();
  for (bool captured : {true, false}) {
    RegisterStimulus stimulus =
      registerStimulus(TrialKind::relaxed, captured, 0.0, timing(), thresholds, vdd);
    expectIncreasing(stimulus.clock);
    expectIncreasing(stimulus.data);
    EXPECT_DOUBLE_EQ(stimulus.data.front().second, captured ? 0.0 : vdd);
    EXPECT_DOUBLE_EQ(stimulus.data.back().second, captured ? vdd : 0.0);
    // First clock edge stores the old value; D moves after the hold margin
    // and settles while the clock is still high
    double first_edge = crossing(stimulus.clock, thresholds.input_rise, Edge::rise);
    double clock_fall = crossing(stimulus.clock, thresholds.input_fall, Edge::fall);
    double data_edge = crossing(stimulus.data, captured ? thresholds.input_rise
                                                        : thresholds.input_fall,
                                captured ? Edge::rise : Edge::fall);
    EXPECT_GT(data_edge, first_edge + 100 * ps);
    EXPECT_LT(stimulus.data.back().first, clock_fall);
    EXPECT_NEAR(crossing(stimulus.clock, thresholds.input_rise, Edge::rise, first_edge + ps),
                stimulus.clock_crossing, 1e-15);
  }
}

TEST(RegisterStimulus, SetupOffsetRunsFromDataToClock)
{
  Thresholds thresholds = skewed();
  for (bool captured : {true, false}) {
    RegisterStimulus stimulus =
      registerStimulus(TrialKind::setup, captured, 63 * ps, timing(), thresholds, vdd);
    double data_edge = crossing(stimulus.data, captured ? thresholds.input_rise
                                                        : thresholds.input_fall,
                                captured ? Edge::rise : Edge::fall);
    EXPECT_NEAR(stimulus.clock_crossing - data_edge, 63 * ps, 1e-15);
    EXPECT_LT(stimulus.check_time, stimulus.clock_crossing);
  }
  EXPECT_THROW(registerStimulus(TrialKind::setup, true, 2000 * ps, timing(), thresholds, vdd),
               MeasureError);
}

TEST(RegisterStimulus, HoldOffsetRunsFromClockToTheReturningData)
{
  Thresholds thresholds = skewed();
  for (double offset : {-40 * ps, 25 * ps}) {
    // Q to 0 is held against a rising D
    RegisterStimulus stimulus =
      registerStimulus(TrialKind::hold, false, offset, timing(), thresholds, vdd);
    expectIncreasing(stimulus.data);
    double away = crossing(stimulus.data, thresholds.input_fall, Edge::fall);
    double back = crossing(stimulus.data, thresholds.input_rise, Edge::rise, away);
    EXPECT_NEAR(back - stimulus.clock_crossing, offset, 1e-15);
    EXPECT_GT(stimulus.stop, back);
  }
}

TEST(RegisterStimulus, PulseWidthsBetweenCrossingsFullAndTurned)
{
  Thresholds thresholds = halfway();
  // A 250 ps ramp turns for pulses under 250 ps
  for (double width : {400 * ps, 180 * ps, 60 * ps}) {
    RegisterStimulus high =
      registerStimulus(TrialKind::pulse_high, true, width, timing(250 * ps), thresholds, vdd);
    expectIncreasing(high.clock);
    double fall = crossing(high.clock, thresholds.input_fall, Edge::fall, high.clock_crossing);
    EXPECT_NEAR(fall - high.clock_crossing, width, 1e-15) << width;
    EXPECT_GT(high.stop, fall + 600 * ps);

    RegisterStimulus low =
      registerStimulus(TrialKind::pulse_low, false, width, timing(250 * ps), thresholds, vdd);
    expectIncreasing(low.clock);
    double down = crossing(low.clock, thresholds.input_fall, Edge::fall, low.check_time);
    double up = crossing(low.clock, thresholds.input_rise, Edge::rise, down);
    EXPECT_NEAR(up, low.clock_crossing, 1e-15) << width;
    EXPECT_NEAR(up - down, width, 1e-15) << width;
  }
  EXPECT_THROW(registerStimulus(TrialKind::pulse_high, true, -5 * ps, timing(250 * ps),
                                thresholds, vdd),
               MeasureError);
  EXPECT_THROW(registerStimulus(TrialKind::pulse_low, true, 1500 * ps, timing(), thresholds,
                                vdd),
               MeasureError);
}

TEST(RegisterStimulus, LeastOffsetIsTheLeastThatBuilds)
{
  Thresholds thresholds = skewed();
  for (bool captured : {true, false}) {
    double least = leastOffset(TrialKind::hold, captured, timing(), thresholds, vdd);
    EXPECT_NO_THROW(registerStimulus(TrialKind::hold, captured, least, timing(), thresholds, vdd));
    EXPECT_THROW(registerStimulus(TrialKind::hold, captured, least - 1 * ps, timing(), thresholds,
                                  vdd),
                 MeasureError);
  }
  for (TrialKind kind : {TrialKind::pulse_high, TrialKind::pulse_low}) {
    double least = leastOffset(kind, true, timing(250 * ps), halfway(), vdd);
    EXPECT_NEAR(least, 1 * ps, 1e-18);
    EXPECT_NO_THROW(registerStimulus(kind, true, least, timing(250 * ps), halfway(), vdd));
    EXPECT_THROW(registerStimulus(kind, true, -least, timing(250 * ps), halfway(), vdd),
                 MeasureError);
  }
  EXPECT_TRUE(std::isinf(leastOffset(TrialKind::setup, true, timing(), thresholds, vdd)));
}

TEST(RegisterStimulus, ShiftMovesEveryTime)
{
  TrialTiming moved = timing();
  moved.shift = 0.37 * ps;
  RegisterStimulus base = registerStimulus(TrialKind::setup, true, 50 * ps, timing(),
                                           halfway(), vdd);
  RegisterStimulus shifted = registerStimulus(TrialKind::setup, true, 50 * ps, moved,
                                              halfway(), vdd);
  EXPECT_NEAR(shifted.clock_crossing - base.clock_crossing, 0.37 * ps, 1e-18);
  ASSERT_EQ(base.data.size(), shifted.data.size());
  for (size_t i = 1; i < base.data.size(); i++)
    EXPECT_NEAR(shifted.data[i].first - base.data[i].first, 0.37 * ps, 1e-18);
}

TEST(RegisterStimulus, RefusesBadTiming)
{
  TrialTiming broken = timing();
  broken.phase = 0.0;
  EXPECT_THROW(registerStimulus(TrialKind::setup, true, 50 * ps, broken, halfway(), vdd),
               MeasureError);
}

// Step guard

TEST(StepGuard, SpacingHoldsToKOfThreeThenGrowsWithK)
{
  EXPECT_DOUBLE_EQ(guardSpacing(5 * ps, 1.0), 5 * ps);
  EXPECT_DOUBLE_EQ(guardSpacing(5 * ps, 2.99), 5 * ps);
  EXPECT_DOUBLE_EQ(guardSpacing(5 * ps, 3.0), 5 * ps);
  EXPECT_NEAR(guardSpacing(5 * ps, 3.03), 5.05 * ps, 1e-18);
  EXPECT_NEAR(guardSpacing(5 * ps, 9.65), 5 * ps * 9.65 / 3, 1e-18);
  EXPECT_THROW(guardSpacing(0.0, 1.0), MeasureError);
  EXPECT_THROW(guardSpacing(5 * ps, 0.0), MeasureError);
  EXPECT_THROW(guardSpacing(5 * ps, std::nan("")), MeasureError);
}

// The widest trial of a job, the relaxed one at the slowest clock
// transition (1.5 ns times k), fits the deck's 40 guard sources of 40
// corners at every k with the spacing, at the job's step and at half of it
// (the noise floor), and not at k = 9.65 with 5 ps, nor at half of 5 ps at
// k = 4.99. Its
// windows are those of the register characteriser: a tenth of the
// estimate (twelve 26.3 ps stages times k) ahead of the clock crossing,
// as much again of the ramp, three tenths after it, and Q's window of 1.5
// estimates and a quarter ramp from the crossing.
TEST(StepGuard, WidestTrialFitsTheGuardSourcesAtEveryK)
{
  auto breakpoints = [](double k, double spacing) {
    double estimate = 12 * 26.3 * ps * k;
    double ramp = 1.5e-9 * k / 0.6;
    double crossing = 1e-9 * k + 0.5 * ramp;
    auto windows = edgeWindows({{crossing, ramp}}, 0.1 * estimate, 0.3 * estimate);
    windows.push_back({crossing, crossing + 1.5 * estimate + 0.25 * ramp});
    return stepGuard(windows, spacing, crossing + ramp + 3 * estimate).size();
  };
  for (double k : {1.0, 3.0, 4.99, 9.65, 449.0, 2.58e6}) {
    EXPECT_LE(breakpoints(k, guardSpacing(5 * ps, k)), 1600u) << k;
    EXPECT_LE(breakpoints(k, 0.5 * guardSpacing(5 * ps, k)), 1600u) << k;
  }
  EXPECT_GT(breakpoints(9.65, 5 * ps), 1600u);
  EXPECT_GT(breakpoints(4.99, 2.5 * ps), 1600u);
}

TEST(StepGuard, BreakpointsCoverEachWindowAtTheStep)
{
  // Windows 50-160 ps (ramp 40 ps: 20 ps more), 155-250 ps, merged, and
  // 590-710 ps (ramp 400 ps, held to 30 ps more)
  auto windows =
    edgeWindows({{100 * ps, 40 * ps}, {190 * ps, 10 * ps}, {650 * ps, 400 * ps}}, 30 * ps,
                60 * ps);
  ASSERT_EQ(windows.size(), 3u);
  EXPECT_NEAR(windows[0].first, 50 * ps, 1e-18);
  EXPECT_NEAR(windows[2].first, 590 * ps, 1e-18);
  EXPECT_NEAR(windows[2].second, 710 * ps, 1e-18);
  Pwl guard = stepGuard(windows, 2 * ps, 1000 * ps);
  expectIncreasing(guard);
  EXPECT_LT(guard.back().first, 1000 * ps - 2 * ps + 1e-18);
  auto inside = [](double t) {
    return (t > 50 * ps && t < 250 * ps) || (t > 590 * ps && t < 710 * ps);
  };
  int close = 0;
  for (size_t i = 1; i < guard.size(); i++) {
    double middle = 0.5 * (guard[i].first + guard[i - 1].first);
    double gap = guard[i].first - guard[i - 1].first;
    if (middle > 52 * ps && middle < 248 * ps) {
      EXPECT_LE(gap, 2 * ps + 1e-18) << middle;
    } else if (middle > 592 * ps && middle < 708 * ps) {
      EXPECT_LE(gap, 2 * ps + 1e-18) << middle;
    }
    if (gap <= 2 * ps + 1e-18) {
      close++;
      EXPECT_TRUE(inside(middle)) << middle;
    }
  }
  EXPECT_GT(close, 150);
  EXPECT_THROW(stepGuard({{0, 1}}, 0.0, 2), MeasureError);
  EXPECT_THROW(edgeWindows({{0, 1}}, -1.0, 0.0), MeasureError);
  // A window past the stop time adds nothing
  EXPECT_EQ(stepGuard({{2000 * ps, 2100 * ps}}, 2 * ps, 1000 * ps).size(), 1u);
}

// Outcome

struct Trace
{
  std::vector<double> time;
  std::vector<double> q;
};

// Q holds `from` until `start`, then ramps to `to` over 40 ps
Trace ramped(const RegisterStimulus &stimulus, double from, double to, double start)
{
  Trace trace;
  for (double t = 0.0; t <= stimulus.stop + 1e-15; t += 1 * ps) {
    double share = std::clamp((t - start) / (40 * ps), 0.0, 1.0);
    trace.time.push_back(t);
    trace.q.push_back(from + share * (to - from));
  }
  return trace;
}

TEST(TrialOutcome, ClockToOutputFromTheMeasuredEdge)
{
  RegisterStimulus stimulus =
    registerStimulus(TrialKind::setup, true, 60 * ps, timing(), halfway(), vdd);
  Trace trace = ramped(stimulus, 0.0, vdd, stimulus.clock_crossing + 200 * ps);
  TrialOutcome outcome = trialOutcome(stimulus, trace.time, trace.q, true, halfway(), vdd, 0.01);
  EXPECT_TRUE(outcome.captured);
  EXPECT_NEAR(outcome.clock_to_output, 220 * ps, 1e-15);
}

TEST(TrialOutcome, WrongStartStateThrows)
{
  RegisterStimulus stimulus =
    registerStimulus(TrialKind::setup, true, 60 * ps, timing(), halfway(), vdd);
  Trace trace = ramped(stimulus, vdd, vdd, 0.0);
  EXPECT_THROW(trialOutcome(stimulus, trace.time, trace.q, true, halfway(), vdd, 0.01),
               MeasureError);
}

TEST(TrialOutcome, NoEdgeOrAnUnsettledEndIsNoCapture)
{
  RegisterStimulus stimulus =
    registerStimulus(TrialKind::setup, false, 60 * ps, timing(), halfway(), vdd);
  Trace stuck = ramped(stimulus, vdd, vdd, 0.0);
  EXPECT_FALSE(trialOutcome(stimulus, stuck.time, stuck.q, false, halfway(), vdd, 0.01).captured);

  Trace halfway_down = ramped(stimulus, vdd, 0.5, stimulus.clock_crossing + 100 * ps);
  TrialOutcome outcome =
    trialOutcome(stimulus, halfway_down.time, halfway_down.q, false, halfway(), vdd, 0.01);
  EXPECT_FALSE(outcome.captured);
}

} // namespace
