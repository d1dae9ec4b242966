// ============================================================================
// sequential.h  register tables of one corner
// ============================================================================

#pragma once

#include <map>
#include <optional>
#include <string>
#include <tuple>
#include <vector>

#include "char/constraint.h"
#include "char/measure.h"
#include "char/refine.h"
#include "char/register.h"
#include "liberty/header.h"
#include "liberty/table.h"

namespace acvex {

class SpiceSession;

// Sources, nodes and limits of a register deck at one corner
struct SequentialSetup
{
  SpiceSession *session = nullptr;
  LibertyHeader header;
  double vdd = 0.0;
  double stage_delay = 0.0;               // s, inv_1 chain at this corner
  std::vector<double> slew_index;         // s, delay tables and first data index
  std::vector<double> load_index;         // F
  std::vector<double> clock_index;        // s, constraint related-pin index
  std::vector<double> pulse_clock_index;  // s, first index of the pulse widths
  double constraint_load = 0.0;           // F, on Q during constraint searches
  double step_bound = 0.0;                // s, time step near the edges
  int retries = 2;
  int settle_doublings = 6;
  int max_added_points = 8;
  std::string clock_source, data_source, output_load;
  std::vector<std::string> guard_sources;  // each takes guard_points_per_source
  std::string clock_node, data_node, output_node;
};



// A constraint search that did not resolve its boundary; bracket as in
// SearchError
class ConstraintSearchError : public MeasureError
{
public:
  ConstraintSearchError(const std::string &what, double bracket) :
    MeasureError(what),
    bracket_(bracket)
  {
  }
  double bracket() const { return bracket_; }

private:
  double bracket_;
};

struct SearchRecord
{
  std::string kind;
  bool captured = false;
  double data_slew = 0.0;
  double clock_slew = 0.0;
  double value = 0.0;
  int trials = 0;
};

class SequentialCharacteriser
{
public:
  explicit SequentialCharacteriser(const SequentialSetup &setup);

  // CLK to Q delay and slew tables, refined like a combinational arc
  RefinedTables clockToOutput();

  // setup_rising or hold_rising: rise_constraint and fall_constraint over
  // the data transition (refined) and the clock transition
  RefinedTables constraintTables(TrialKind kind);

  // min_pulse_width: rise_constraint (high) and fall_constraint (low) over
  // the clock index (refined), each the longer of the two stored values
  RefinedTables pulseWidthTables();

  // One search: the boundary offset for Liberty's table entry. step_scale
  // scales the step guard's spacing and the outer step.
  double search(TrialKind kind, bool captured, double data_slew, double clock_slew,
                double guess, double width, double step_scale = 1.0);

  // One pulse width search, D settled at the first data transition
  double pulseSearch(TrialKind kind, bool captured, double clock_slew, double guess,
                     double width);

  // Whether one trial passes at an offset; nothing where the waveform
  // cannot take the offset
  std::optional<bool> passesAt(TrialKind kind, bool captured, double data_slew,
                               double clock_slew, double offset);

  // Two searches, each at the job's step and at half of it: the setup
  // search of Q to 1 at the middle data transition and the middle clock
  // transition, and the hold search of Q to 1 at the last of each, where
  // both ramps are slowest
  std::vector<NoiseFloor> noiseFloorSearches(double setup_guess, double hold_guess);
  double noiseDataSlew() const { return setup_.slew_index[(setup_.slew_index.size() - 1) / 2]; }
  double noiseClockSlew() const { return setup_.clock_index[setup_.clock_index.size() / 2]; }
  double slowDataSlew() const { return setup_.slew_index.back(); }
  double slowClockSlew() const { return setup_.clock_index.back(); }

  // Relaxed clock-to-output and output slew (cached)
  EdgeTiming relaxed(bool captured, double clock_slew, double load, double step_scale = 1.0);

  // Charge over swing of an input's rising and falling ramp
  std::pair<double, double> pinCharge(const std::string &source, const std::string &branch,
                                      double slew, double load);

  int trials() const { return trials_; }
  const std::vector<SearchRecord> &searches() const { return searches_; }

private:
  TrialOutcome runTrial(TrialKind kind, bool captured, double offset, double data_slew,
                        double clock_slew, double load, double step_scale,
                        EdgeTiming *edge = nullptr);
  void setLoad(double load);
  void setGuard(const Pwl &guard, double stop);
  double ramp(double slew) const;
  double storeRamp() const;
  double phaseFor(TrialKind kind, double data_slew, double clock_slew, double offset) const;
  TrialTiming timingFor(TrialKind kind, double data_slew, double clock_slew, double load,
                        double offset, double window, double shift) const;
  double lowestOffset(TrialKind kind, bool captured, double data_slew, double clock_slew) const;

  SequentialSetup setup_;
  Thresholds thresholds_;
  double current_load_ = -1.0;
  double delay_estimate_ = 0.0;   // relaxed clock-to-output, for windows
  std::map<std::tuple<bool, double, double, double>, EdgeTiming> relaxed_;
  std::map<double, double> phase_scale_;  // by load
  std::vector<SearchRecord> searches_;
  int trials_ = 0;
};

} // namespace acvex
