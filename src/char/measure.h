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

// ---------------------------------------------------------------------------
// Edges of one cell transient

struct LibertyHeader;

// Header thresholds in volts at one supply, and the slew derate.
struct Thresholds
{
  double input_rise = 0.0;
  double input_fall = 0.0;
  double output_rise = 0.0;
  double output_fall = 0.0;
  double slew_lower_rise = 0.0;
  double slew_upper_rise = 0.0;
  double slew_lower_fall = 0.0;
  double slew_upper_fall = 0.0;
  double slew_derate = 1.0;

  static Thresholds at(const LibertyHeader &header, double vdd);
};

// 0 % to 100 % time of an ideal input ramp whose index slew is `slew`: the
// slew times the derate over the edge's slew threshold span.
double rampTime(const LibertyHeader &header, double slew, Edge edge);

struct EdgeTiming
{
  double delay = 0.0;
  double slew = 0.0;
};

// Delay from the input's threshold crossing to the output's, and the
// output's slew between its slew thresholds divided by the derate, on a
// transient that holds one edge. Throws MeasureError on a missing crossing
// and through checkEdgeTiming.
EdgeTiming measureEdge(const std::vector<double> &time, const std::vector<double> &input,
                       const std::vector<double> &output, const Thresholds &thresholds,
                       Edge input_edge, Edge output_edge);

// Throws MeasureError on a delay that is not finite or a slew that is not
// positive and finite.
void checkEdgeTiming(const EdgeTiming &timing);

// True when value lies within fraction * vdd of rail. NaN never settles.
bool settledAt(double value, double rail, double vdd, double fraction);

// Maximum time step of a cell transient: a twentieth of the smaller of the
// output slew and the delay, times scale (halved on each retry). The input
// ramp does not bound it, because the ramp's corners are breakpoints and
// the input crossing is exact on a straight ramp. The delay counts by its
// magnitude, floored at delay_floor, because a delay near zero would
// otherwise shrink the step without limit while the crossings depend on the
// output edge alone. Throws MeasureError on a slew or floor that is not
// positive and finite, or a delay that is not finite.
double maxStep(double output_slew, double delay, double delay_floor, double scale);

// Step bound of a point from both of its measured edges.
double pointStep(const EdgeTiming &rise, const EdgeTiming &fall, double delay_floor,
                 double scale);

// A transient's step resolves its edges when it is at most 5 % over the
// bound that they give.
constexpr double step_slack = 1.05;
bool stepResolves(double step, double bound);

// Corners of a step guard for input ramps, alternating 1 and 0 after a first
// corner at time 0: divisions - 1 evenly inside each ramp, given as start
// and length, then window_points more at a spacing of window / window_points
// after its end, where the nodes that the input drives switch. A step bound
// from the output edge alone left both under-resolved: inv_1 at 0.9 V, 5 ps
// and 0.5 fF gave a delay 0.42 ps short, and xor2_1 B to X when !A there,
// whose inner node falls in about 115 ps while X rises in 2 ns, 69 ps
// (4 %) short with a 21 ps step and 0.1 ps short with breakpoints every
// 5 ps over the first 300 ps. Throws MeasureError on ramps that are not
// positive or that start inside the window before them.
std::vector<std::pair<double, double>> rampGuard(
  const std::vector<std::pair<double, double>> &ramps, int divisions, double window,
  int window_points);

// Step convergence: a delay or slew that moves by more than 0.5 % and more
// than 0.1 ps when the step is halved misses. A value that is not finite
// misses.
constexpr double step_change_percent = 0.5;
constexpr double step_change_absolute = 0.1e-12;  // s
bool stepChangeMisses(double coarse, double fine);

// Time windows of a pin charge transient: the input rises at `start`, falls
// at `fall_start` and the run stops at `stop`. Each edge has its ramp plus
// 40 chain stage delays to settle.
struct ChargeWindows
{
  double start = 0.0;
  double fall_start = 0.0;
  double stop = 0.0;
};
ChargeWindows chargeWindows(double start, double ramp, double stage_delay);

// ---------------------------------------------------------------------------
// Pin capacitance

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
