// ============================================================================
// register.h  stimulus and outcome of one register trial
// ============================================================================

#pragma once

#include <utility>
#include <vector>

#include "char/constraint.h"
#include "char/measure.h"

namespace acvex {

// What a trial times after its preconditioning cycle:
//   relaxed     D takes the new value while the preconditioning clock is high
//   setup       D takes the new value `offset` before the clock edge
//   hold        as relaxed, then D goes back `offset` after the clock edge
//   pulse_high  as relaxed, with the clock high for `offset` only
//   pulse_low   as relaxed, with the clock low for `offset` before the edge
enum class TrialKind { relaxed, setup, hold, pulse_high, pulse_low };

const char *trialKindName(TrialKind kind);

struct TrialTiming
{
  double clock_ramp = 0.0;  // s, 0-100 %, of the measured edges
  double data_ramp = 0.0;   // s, 0-100 %
  double store_ramp = 0.0;  // s, 0-100 %, of the preconditioning edges
  double phase = 0.0;       // s, clock phase of the preconditioning cycle
  double window = 0.0;      // s, after the measured clock edge
  double shift = 0.0;       // s, added to every time
  double hold_margin = 0.0; // s, first D ramp after the preconditioning ramp
  // The stored value is set during the operating point by the state source
  // and released at the start, so there is no preconditioning edge and the
  // measured edge comes one phase after the start
  bool preset = false;
};

using Pwl = std::vector<std::pair<double, double>>;

// Q did not hold the stored value before the measured edge
class StartStateError : public MeasureError
{
public:
  using MeasureError::MeasureError;
};

// Waveforms and measurement times of one trial. The register first stores
// the opposite of `captured`, because its operating point holds no defined
// state: in a preset trial through the state source, which sets it during
// the operating point and lets go at `release`, before the first D ramp;
// otherwise on a preconditioning clock edge. That edge and the fall after
// it take store_ramp; the low pulse's fall and every edge after it take
// clock_ramp. A low pulse trial cannot be preset, because its clock is high
// before the pulse.
struct RegisterStimulus
{
  Pwl clock;
  Pwl data;
  double clock_crossing = 0.0;   // measured edge at the input threshold
  double check_time = 0.0;       // Q must still hold the old value here
  double stop = 0.0;
  double inputs_settled = 0.0;   // end of the last input ramp
  double release = 0.0;          // the state source lets go, in a preset trial
  std::vector<std::pair<double, double>> edges;  // crossing and ramp time of each
                                                 // edge near the measured one
};

// Offsets run between threshold crossings: D's before the clock's for
// setup, the clock's before D's for hold, and the clock's two crossings for
// the pulses. Throws MeasureError when the offset does not fit the phase,
// so that the waveform times would not increase.
RegisterStimulus registerStimulus(TrialKind kind, bool captured, double offset,
                                  const TrialTiming &timing, const Thresholds &thresholds,
                                  double vdd);

// Least offset that a kind's waveform can take: the return of D after its
// first ramp for hold, one picosecond over a pulse that just reaches the
// input thresholds for the pulse widths, and no limit otherwise.
double leastOffset(TrialKind kind, bool captured, const TrialTiming &timing,
                   const Thresholds &thresholds, double vdd);

// Time windows from `before` ahead of each edge's crossing, and as much
// again of its ramp at most, to `after` past it.
std::vector<std::pair<double, double>>
edgeWindows(const std::vector<std::pair<double, double>> &edges, double before, double after);

// Breakpoint spacing of the step guard at a corner's k: the job's step up
// to k = guard_spacing_k, then growing with k. The windows grow with k, so
// a fixed spacing took more breakpoints than the deck's guard sources hold
// (1,600) once k passed about 6.9, and at half the step, in the noise
// floor's searches, once it passed about 3.4. With the spacing the widest
// trial takes the same count at every k above guard_spacing_k, and fits at
// half the step. Throws MeasureError on a step or k that is not positive
// and finite.
constexpr double guard_spacing_k = 3.0;
double guardSpacing(double step, double k);

// Breakpoints every `step` over the windows, merged where they overlap.
// ngspice places a time point on every source corner, so these bound the
// time step near the edges in absolute time without shortening it
// elsewhere. No corner lies within a step of the stop time, where a
// breakpoint made the time step collapse.
Pwl stepGuard(const std::vector<std::pair<double, double>> &windows, double step, double stop);

// Outcome of a trial from its vectors: Q must hold the old value at the
// check time (throws StartStateError when it does not, as the
// preconditioning failed or had not settled), then its first crossing after the measured edge gives the
// clock-to-output, and it must end settled at the new value.
TrialOutcome trialOutcome(const RegisterStimulus &stimulus, const std::vector<double> &time,
                          const std::vector<double> &q, bool captured,
                          const Thresholds &thresholds, double vdd, double settle_fraction);

// Clock-to-output and output slew of a relaxed trial; throws MeasureError
// when Q did not take the new value.
EdgeTiming relaxedEdge(const RegisterStimulus &stimulus, const std::vector<double> &time,
                       const std::vector<double> &clock, const std::vector<double> &q,
                       bool captured, const Thresholds &thresholds, double vdd,
                       double settle_fraction);

} // namespace acvex
