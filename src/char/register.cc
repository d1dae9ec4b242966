// ============================================================================
// register.cc  stimulus and outcome of one register trial
// ============================================================================

#include "char/register.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <limits>
#include <string>

namespace acvex {

namespace {

constexpr double start_offset = 10e-12;  // s, before the preconditioning edge

std::string picoseconds(double seconds)
{
  char buffer[64];
  std::snprintf(buffer, sizeof buffer, "%.2f ps", seconds * 1e12);
  return buffer;
}

// Share of a ramp at which it crosses the input threshold
double risingShare(const Thresholds &thresholds, double vdd)
{
  return thresholds.input_rise / vdd;
}

double fallingShare(const Thresholds &thresholds, double vdd)
{
  return (vdd - thresholds.input_fall) / vdd;
}

// Piecewise-linear waveform whose times must increase
class PwlBuilder
{
public:
  PwlBuilder(double level, const char *name) :
    name_(name)
  {
    points_.push_back({0.0, level});
  }

  // A repeated last point is dropped
  void to(double time, double level)
  {
    if (time == points_.back().first && level == points_.back().second)
      return;
    if (!(time > points_.back().first))
      throw MeasureError(std::string(name_) + " waveform at " + picoseconds(time) +
                         " does not follow its point at " + picoseconds(points_.back().first));
    points_.push_back({time, level});
  }

  void ramp(double start, double duration, double level)
  {
    to(start, points_.back().second);
    to(start + duration, level);
  }

  double end() const { return points_.back().first; }
  const Pwl &points() const { return points_; }

private:
  const char *name_;
  Pwl points_;
};

} // namespace

const char *trialKindName(TrialKind kind)
{
  switch (kind) {
  case TrialKind::relaxed: return "relaxed";
  case TrialKind::setup: return "setup";
  case TrialKind::hold: return "hold";
  case TrialKind::pulse_high: return "pulse_high";
  case TrialKind::pulse_low: return "pulse_low";
  }
  return "unknown";
}

// ---------------------------------------------------------------------------
// Stimulus

RegisterStimulus registerStimulus(TrialKind kind, bool captured, double offset,
                                  const TrialTiming &timing, const Thresholds &thresholds,
                                  double vdd)
{
  if (!(timing.clock_ramp > 0.0) || !(timing.data_ramp > 0.0) || !(timing.store_ramp > 0.0) ||
      !(timing.phase > 0.0) || !(timing.window > 0.0) || timing.hold_margin < 0.0 ||
      !std::isfinite(offset))
    throw MeasureError("register trial needs positive ramps, phase and window and a "
                       "finite offset");
  double clock_ramp = timing.clock_ramp;
  double store_ramp = timing.store_ramp;
  double data_ramp = timing.data_ramp;
  double phase = timing.phase;
  double rise_share = risingShare(thresholds, vdd);
  double fall_share = fallingShare(thresholds, vdd);
  double old_level = captured ? 0.0 : vdd;
  double new_level = vdd - old_level;
  double to_new_share = captured ? rise_share : fall_share;
  double to_old_share = captured ? fall_share : rise_share;

  if (timing.preset && kind == TrialKind::pulse_low)
    throw MeasureError("a low pulse trial takes a preconditioning edge, not a preset state");

  // Clock: preconditioning edge, then the measured edge two phases later;
  // in a preset trial the measured edge alone, one phase after the start
  double first = timing.shift + start_offset;
  double measured = first + (timing.preset ? 1 : 2) * phase;
  RegisterStimulus stimulus;
  stimulus.release = first;
  stimulus.clock_crossing = measured + rise_share * clock_ramp;
  stimulus.check_time = measured;
  stimulus.stop = stimulus.clock_crossing + timing.window;
  stimulus.edges.push_back({stimulus.clock_crossing, clock_ramp});

  // A pulse shorter than its two ramps turns before it reaches the rail, with
  // the pulse width kept between the two threshold crossings.
  double fall_level = thresholds.input_fall / vdd;
  PwlBuilder clock(0.0, "clock");
  if (!timing.preset)
    clock.ramp(first, store_ramp, vdd);
  if (kind == TrialKind::pulse_low) {
    double turn = 0.5 * (offset + clock_ramp * (2 - rise_share - fall_level));
    if (turn < clock_ramp * (1 - fall_level))
      throw MeasureError("low pulse of " + picoseconds(offset) + " never crosses the "
                         "input thresholds");
    turn = std::min(turn, clock_ramp);
    double fall = turn < clock_ramp
                    ? stimulus.clock_crossing - 2 * turn + clock_ramp * (1 - rise_share)
                    : stimulus.clock_crossing - offset - fall_share * clock_ramp;
    if (fall < first + phase)
      throw MeasureError("low pulse of " + picoseconds(offset) + " leaves the "
                         "preconditioning phase too short");
    clock.to(fall, vdd);
    clock.to(fall + turn, vdd * (1 - turn / clock_ramp));
    if (turn == clock_ramp)
      clock.to(measured, 0.0);
    clock.to(measured + clock_ramp, vdd);
    stimulus.check_time = fall;
    stimulus.edges.push_back({stimulus.clock_crossing - offset, clock_ramp});
  } else {
    if (!timing.preset)
      clock.ramp(first + phase, store_ramp, 0.0);
    clock.to(measured, 0.0);
    if (kind == TrialKind::pulse_high) {
      double turn = 0.5 * (offset + clock_ramp * (fall_level + rise_share));
      if (turn < clock_ramp * rise_share)
        throw MeasureError("high pulse of " + picoseconds(offset) + " never crosses the "
                           "input thresholds");
      if (turn < clock_ramp) {
        clock.to(measured + turn, vdd * turn / clock_ramp);
        clock.to(measured + 2 * turn, 0.0);
      } else {
        clock.to(measured + clock_ramp, vdd);
        clock.ramp(stimulus.clock_crossing + offset - fall_share * clock_ramp, clock_ramp, 0.0);
      }
      stimulus.edges.push_back({stimulus.clock_crossing + offset, clock_ramp});
      stimulus.stop = std::max(stimulus.stop, clock.end() + timing.window);
    } else {
      clock.to(measured + clock_ramp, vdd);
    }
  }
  stimulus.clock = clock.points();

  // Data: the new value soon after the preconditioning edge, while the
  // master is still closed, or soon after the release
  PwlBuilder data(old_level, "data");
  double early_start = first + (timing.preset ? 0.0 : store_ramp) + timing.hold_margin;
  switch (kind) {
  case TrialKind::relaxed:
  case TrialKind::pulse_high:
  case TrialKind::pulse_low:
    data.ramp(early_start, data_ramp, new_level);
    break;
  case TrialKind::setup: {
    double start = stimulus.clock_crossing - offset - to_new_share * data_ramp;
    if (start < early_start)
      throw MeasureError("setup offset " + picoseconds(offset) + " does not fit a phase of " +
                         picoseconds(phase));
    data.ramp(start, data_ramp, new_level);
    stimulus.edges.push_back({stimulus.clock_crossing - offset, data_ramp});
    break;
  }
  case TrialKind::hold: {
    data.ramp(early_start, data_ramp, new_level);
    double start = stimulus.clock_crossing + offset - to_old_share * data_ramp;
    data.ramp(start, data_ramp, old_level);
    stimulus.edges.push_back({stimulus.clock_crossing + offset, data_ramp});
    stimulus.stop = std::max(stimulus.stop, start + data_ramp + timing.window);
    break;
  }
  }
  stimulus.data = data.points();
  stimulus.inputs_settled = std::max(clock.end(), data.end());
  return stimulus;
}

double leastOffset(TrialKind kind, bool captured, const TrialTiming &timing,
                   const Thresholds &thresholds, double vdd)
{
  double rise_level = thresholds.input_rise / vdd;
  double fall_level = thresholds.input_fall / vdd;
  switch (kind) {
  case TrialKind::hold: {
    double first = timing.shift + start_offset;
    double clock_crossing =
      first + (timing.preset ? 1 : 2) * timing.phase + rise_level * timing.clock_ramp;
    double first_end = first + (timing.preset ? 0.0 : timing.store_ramp) + timing.hold_margin +
                       timing.data_ramp;
    double back_share = captured ? fallingShare(thresholds, vdd) : risingShare(thresholds, vdd);
    return first_end - clock_crossing + back_share * timing.data_ramp + 1e-15;
  }
  case TrialKind::pulse_high:
    return timing.clock_ramp * (rise_level - fall_level) + 1e-12;
  case TrialKind::pulse_low:
    return timing.clock_ramp * (fall_level - rise_level) + 1e-12;
  default:
    return -std::numeric_limits<double>::infinity();
  }
}

std::vector<std::pair<double, double>>
edgeWindows(const std::vector<std::pair<double, double>> &edges, double before, double after)
{
  if (before < 0.0 || after < 0.0)
    throw MeasureError("edge windows need margins of zero or more");
  std::vector<std::pair<double, double>> windows;
  for (const auto &[crossing, ramp] : edges)
    windows.push_back({crossing - before - std::min(0.5 * ramp, before), crossing + after});
  return windows;
}

double guardSpacing(double step, double k)
{
  if (!(step > 0.0) || !(k > 0.0) || !std::isfinite(step) || !std::isfinite(k))
    throw MeasureError("guard spacing needs a positive step and k");
  return step * std::max(1.0, k / guard_spacing_k);
}

Pwl stepGuard(const std::vector<std::pair<double, double>> &edge_windows, double step,
              double stop)
{
  if (!(step > 0.0))
    throw MeasureError("step guard needs a positive step");

  // Merged windows, in time order
  std::vector<std::pair<double, double>> windows;
  for (const auto &[from, to] : edge_windows)
    if (std::max(0.0, from) < std::min(stop - step, to))
      windows.push_back({std::max(0.0, from), std::min(stop - step, to)});
  std::sort(windows.begin(), windows.end());
  std::vector<std::pair<double, double>> merged;
  for (const auto &window : windows) {
    if (!merged.empty() && window.first <= merged.back().second)
      merged.back().second = std::max(merged.back().second, window.second);
    else
      merged.push_back(window);
  }

  // Alternating levels so that no corner is redundant
  Pwl guard{{0.0, 0.0}};
  double level = 0.0;
  for (const auto &[from, to] : merged) {
    int count = static_cast<int>(std::ceil((to - from) / step));
    for (int i = 0; i <= count; i++) {
      double time = from + i * step;
      if (time <= guard.back().first)
        continue;
      level = level == 0.0 ? 1.0 : 0.0;
      guard.push_back({time, level});
    }
  }
  return guard;
}

// ---------------------------------------------------------------------------
// Outcome

TrialOutcome trialOutcome(const RegisterStimulus &stimulus, const std::vector<double> &time,
                          const std::vector<double> &q, bool captured,
                          const Thresholds &thresholds, double vdd, double settle_fraction)
{
  double old_rail = captured ? 0.0 : vdd;
  double new_rail = vdd - old_rail;
  double before = sampleAt(time, q, stimulus.check_time);
  if (!settledAt(before, old_rail, vdd, settle_fraction))
    throw StartStateError("Q is at " + std::to_string(before) + " V before the measured edge, "
                       "not at the stored " + std::to_string(old_rail) + " V");

  TrialOutcome outcome;
  outcome.clock_to_output = std::numeric_limits<double>::quiet_NaN();
  Edge edge = captured ? Edge::rise : Edge::fall;
  double level = captured ? thresholds.output_rise : thresholds.output_fall;
  try {
    outcome.clock_to_output =
      findCrossing(time, q, level, edge, stimulus.check_time) - stimulus.clock_crossing;
  } catch (const MeasureError &) {
    return outcome;
  }
  outcome.captured = settledAt(q.back(), new_rail, vdd, settle_fraction);
  return outcome;
}

EdgeTiming relaxedEdge(const RegisterStimulus &stimulus, const std::vector<double> &time,
                       const std::vector<double> &clock, const std::vector<double> &q,
                       bool captured, const Thresholds &thresholds, double vdd,
                       double settle_fraction)
{
  TrialOutcome outcome = trialOutcome(stimulus, time, q, captured, thresholds, vdd,
                                      settle_fraction);
  if (!outcome.captured)
    throw MeasureError("Q did not take the new value with relaxed timing");

  // The measured edge alone, from the check time on
  size_t first = 0;
  while (first + 1 < time.size() && time[first + 1] <= stimulus.check_time)
    first++;
  auto tail = [&](const std::vector<double> &vector) {
    return std::vector<double>(vector.begin() + static_cast<long>(first), vector.end());
  };
  return measureEdge(tail(time), tail(clock), tail(q), thresholds, Edge::rise,
                     captured ? Edge::rise : Edge::fall);
}

} // namespace acvex
