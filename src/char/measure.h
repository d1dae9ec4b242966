// ============================================================================
// measure.h  crossings, delays, slews and charge from vectors
// ============================================================================

#pragma once

#include <stdexcept>
#include <string>
#include <vector>

namespace acvex {

class MeasureError : public std::runtime_error
{
public:
  using std::runtime_error::runtime_error;
};

enum class Edge { rise, fall };

// First time after `after` at which v crosses `level` in the direction of
// `edge`, by linear interpolation between time points. A sample exactly at
// the level counts once the waveform has been on the other side. Throws
// MeasureError when there is no crossing or the vectors are unusable
// (empty, unequal lengths, time not increasing).
double findCrossing(const std::vector<double> &time,
                    const std::vector<double> &value, double level, Edge edge,
                    double after = 0.0);

// Trapezoidal integral of value over [from, to], interpolating the ends.
double integrate(const std::vector<double> &time,
                 const std::vector<double> &value, double from, double to);

// Value at time t by linear interpolation; throws outside the vector.
double sampleAt(const std::vector<double> &time,
                const std::vector<double> &value, double t);

// Charge over swing of one input under one side state, in F.
struct PinCapacitance
{
  double rise = 0.0;
  double fall = 0.0;
  double larger() const { return rise > fall ? rise : fall; }
};

// Rise and fall taken separately as the largest over the side states.
// Throws MeasureError on no state or a value that is not positive.
PinCapacitance largestCapacitance(const std::vector<PinCapacitance> &states);

} // namespace acvex
