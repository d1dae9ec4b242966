// ============================================================================
// measure.cc  crossings, delays, slews and charge from vectors
// ============================================================================

#include "char/measure.h"

#include <algorithm>
#include <cmath>
#include <sstream>

#include "liberty/header.h"

namespace acvex {

namespace {

void
checkVectors(const std::vector<double> &time, const std::vector<double> &value,
             const char *caller)
{
  if (time.empty())
    throw MeasureError(std::string(caller) + ": empty time vector");
  if (time.size() != value.size())
    throw MeasureError(std::string(caller) + ": time has "
                       + std::to_string(time.size()) + " points but value has "
                       + std::to_string(value.size()));
  for (size_t i = 1; i < time.size(); ++i) {
    if (!(time[i] > time[i - 1])) {
      std::ostringstream message;
      message << caller << ": time not increasing at point " << i << " ("
              << time[i - 1] << " s then " << time[i] << " s)";
      throw MeasureError(message.str());
    }
  }
}

double
interpolate(double t0, double v0, double t1, double v1, double t)
{
  return v0 + (v1 - v0) * (t - t0) / (t1 - t0);
}

// Index i of the segment [time[i], time[i + 1]] holding t; t must be in range.
size_t
segmentOf(const std::vector<double> &time, double t)
{
  auto upper = std::upper_bound(time.begin(), time.end(), t);
  size_t i = static_cast<size_t>(upper - time.begin());
  return std::min(i == 0 ? 0 : i - 1, time.size() - 2);
}

} // namespace

// ----------------------------------------------------------------------------

double
findCrossing(const std::vector<double> &time, const std::vector<double> &value,
             double level, Edge edge, double after)
{
  checkVectors(time, value, "findCrossing");
  const bool rise = edge == Edge::rise;

  for (size_t i = 0; i + 1 < time.size(); ++i) {
    if (time[i + 1] < after)
      continue;
    double v0 = value[i];
    double v1 = value[i + 1];
    bool crosses = rise ? (v0 < level && v1 >= level)
                        : (v0 > level && v1 <= level);
    if (!crosses)
      continue;

    double t = time[i] + (level - v0) / (v1 - v0) * (time[i + 1] - time[i]);
    if (t >= after)
      return t;
  }

  std::ostringstream message;
  message << "findCrossing: no " << (rise ? "rising" : "falling")
          << " crossing of " << level << " at or after " << after << " s";
  throw MeasureError(message.str());
}

double
integrate(const std::vector<double> &time, const std::vector<double> &value,
          double from, double to)
{
  checkVectors(time, value, "integrate");
  if (from > to || from < time.front() || to > time.back()) {
    std::ostringstream message;
    message << "integrate: window [" << from << ", " << to
            << "] s is not inside the vector [" << time.front() << ", "
            << time.back() << "] s";
    throw MeasureError(message.str());
  }
  if (from == to)
    return 0.0;

  double sum = 0.0;
  for (size_t i = segmentOf(time, from); i + 1 < time.size(); ++i) {
    if (time[i] >= to)
      break;
    double start = std::max(time[i], from);
    double end = std::min(time[i + 1], to);
    if (end <= start)
      continue;
    double v_start = interpolate(time[i], value[i], time[i + 1], value[i + 1],
                                 start);
    double v_end = interpolate(time[i], value[i], time[i + 1], value[i + 1],
                               end);
    sum += 0.5 * (v_start + v_end) * (end - start);
  }
  return sum;
}

double
sampleAt(const std::vector<double> &time, const std::vector<double> &value,
         double t)
{
  checkVectors(time, value, "sampleAt");
  if (t < time.front() || t > time.back()) {
    std::ostringstream message;
    message << "sampleAt: " << t << " s is outside the vector ["
            << time.front() << ", " << time.back() << "] s";
    throw MeasureError(message.str());
  }
  if (time.size() == 1)
    return value.front();

  size_t i = segmentOf(time, t);
  return interpolate(time[i], value[i], time[i + 1], value[i + 1], t);
}

// ---------------------------------------------------------------------------

PinCapacitance largestCapacitance(const std::vector<PinCapacitance> &states)
{
  if (states.empty())
    throw MeasureError("pin capacitance: no side state was measured");
  PinCapacitance largest = states.front();
  for (const PinCapacitance &state : states) {
    if (!(state.rise > 0.0) || !(state.fall > 0.0))
      throw MeasureError("pin capacitance: a side state gave no positive charge");
    largest.rise = std::max(largest.rise, state.rise);
    largest.fall = std::max(largest.fall, state.fall);
  }
  return largest;
}

// ---------------------------------------------------------------------------
// Edges of one cell transient

Thresholds Thresholds::at(const LibertyHeader &header, double vdd)
{
  Thresholds thresholds;
  thresholds.input_rise = vdd * header.input_threshold_rise / 100.0;
  thresholds.input_fall = vdd * header.input_threshold_fall / 100.0;
  thresholds.output_rise = vdd * header.output_threshold_rise / 100.0;
  thresholds.output_fall = vdd * header.output_threshold_fall / 100.0;
  thresholds.slew_lower_rise = vdd * header.slew_lower_rise / 100.0;
  thresholds.slew_upper_rise = vdd * header.slew_upper_rise / 100.0;
  thresholds.slew_lower_fall = vdd * header.slew_lower_fall / 100.0;
  thresholds.slew_upper_fall = vdd * header.slew_upper_fall / 100.0;
  thresholds.slew_derate = header.slew_derate;
  return thresholds;
}

double rampTime(const LibertyHeader &header, double slew, Edge edge)
{
  double span = edge == Edge::rise ? header.slewSpanRise() : header.slewSpanFall();
  return slew * header.slew_derate / span;
}

EdgeTiming measureEdge(const std::vector<double> &time, const std::vector<double> &input,
                       const std::vector<double> &output, const Thresholds &thresholds,
                       Edge input_edge, Edge output_edge)
{
  bool input_rises = input_edge == Edge::rise;
  bool output_rises = output_edge == Edge::rise;
  double t_in = findCrossing(time, input,
                             input_rises ? thresholds.input_rise : thresholds.input_fall,
                             input_edge);
  double t_out = findCrossing(time, output,
                              output_rises ? thresholds.output_rise : thresholds.output_fall,
                              output_edge);

  // Slew thresholds in the order the edge passes them
  double first = output_rises ? thresholds.slew_lower_rise : thresholds.slew_upper_fall;
  double second = output_rises ? thresholds.slew_upper_rise : thresholds.slew_lower_fall;
  double t_first = findCrossing(time, output, first, output_edge);
  double t_second = findCrossing(time, output, second, output_edge);

  EdgeTiming timing{t_out - t_in, (t_second - t_first) / thresholds.slew_derate};
  checkEdgeTiming(timing);
  return timing;
}

void checkEdgeTiming(const EdgeTiming &timing)
{
  if (!std::isfinite(timing.delay))
    throw MeasureError("delay is not a finite number");
  if (!(std::isfinite(timing.slew) && timing.slew > 0.0)) {
    std::ostringstream message;
    message << "slew " << timing.slew << " s is not a positive number";
    throw MeasureError(message.str());
  }
}

bool settledAt(double value, double rail, double vdd, double fraction)
{
  return std::abs(value - rail) <= fraction * vdd;
}

double maxStep(double output_slew, double delay, double delay_floor, double scale)
{
  if (!(output_slew > 0.0) || !std::isfinite(output_slew) || !(delay_floor > 0.0) ||
      !std::isfinite(delay_floor) || !std::isfinite(delay) || !(scale > 0.0)) {
    std::ostringstream message;
    message << "step bound from output slew " << output_slew << " s, delay " << delay
            << " s, floor " << delay_floor << " s";
    throw MeasureError(message.str());
  }
  return std::min(output_slew, std::max(std::abs(delay), delay_floor)) / 20.0 * scale;
}

double pointStep(const EdgeTiming &rise, const EdgeTiming &fall, double delay_floor,
                 double scale)
{
  return std::min(maxStep(rise.slew, rise.delay, delay_floor, scale),
                  maxStep(fall.slew, fall.delay, delay_floor, scale));
}

bool stepResolves(double step, double bound)
{
  return step <= step_slack * bound;
}

std::vector<std::pair<double, double>> rampGuard(
  const std::vector<std::pair<double, double>> &ramps, int divisions, double window,
  int window_points)
{
  std::vector<std::pair<double, double>> corners{{0.0, 0.0}};
  double level = 0.0;
  double previous_end = 0.0;
  for (const auto &[start, length] : ramps) {
    if (!(start > 0.0) || start < previous_end || !(length > 0.0) ||
        !std::isfinite(start + length) || divisions < 2 || !(window >= 0.0) ||
        !std::isfinite(window) || window_points < 0) {
      std::ostringstream message;
      message << "ramp guard: ramp at " << start << " s of " << length << " s after "
              << previous_end << " s, " << divisions << " divisions, window " << window
              << " s of " << window_points << " points";
      throw MeasureError(message.str());
    }
    for (int i = 1; i < divisions; i++) {
      level = 1.0 - level;
      corners.push_back({start + length * i / divisions, level});
    }
    for (int i = 1; i <= window_points; i++) {
      level = 1.0 - level;
      corners.push_back({start + length + window * i / window_points, level});
    }
    previous_end = start + length + window;
  }
  return corners;
}

bool stepChangeMisses(double coarse, double fine)
{
  if (!std::isfinite(coarse) || !std::isfinite(fine))
    return true;
  double change = std::abs(coarse - fine);
  return change > step_change_percent / 100.0 * std::abs(fine) &&
         change > step_change_absolute;
}

ChargeWindows chargeWindows(double start, double ramp, double stage_delay)
{
  double window = ramp + 40 * stage_delay;
  ChargeWindows windows;
  windows.start = start;
  windows.fall_start = start + ramp + window;
  windows.stop = windows.fall_start + ramp + window;
  return windows;
}

} // namespace acvex
