// ============================================================================
// measure.cc  crossings, delays, slews and charge from vectors
// ============================================================================

#include "char/measure.h"

#include <algorithm>
#include <sstream>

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

} // namespace acvex
