// ============================================================================
// sequential.h  register tables of one corner
// ============================================================================

#pragma once

#include <functional>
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

class TransientSimulator;

// Sources, nodes and limits of a register deck at one corner
struct SequentialSetup
{
  TransientSimulator *session = nullptr;
  LibertyHeader header;
  double vdd = 0.0;
  double stage_delay = 0.0;               // s, inv_1 chain at this corner
  double k = 1.0;                         // stage delay over nominal
  std::vector<double> slew_index;         // s, delay tables and first data index
  std::vector<double> load_index;         // F
  std::vector<double> clock_index;        // s, constraint related-pin index
  std::vector<double> pulse_clock_index;  // s, first index of the pulse widths
  double constraint_load = 0.0;           // F, on Q during constraint searches
  double step_bound = 0.0;                // s, guard spacing near the edges
  double nominal_step = 0.0;              // s, outer step rule at k = 1
  double count_factor = 8.0;              // trial points over those at nominal
  int retries = 2;
  int settle_doublings = 6;
  int max_added_points = 8;               // CLK-to-Q tables
  int nominal_searches = acvex::nominal_searches;
  std::string clock_source, data_source, output_load;
  // Control and level sources of the state source on the storage node;
  // empty where the deck has none, and every trial is preconditioned
  std::string state_source, store_source;
  std::vector<std::string> guard_sources;  // each takes guard_points_per_source
  std::string clock_node, data_node, output_node;
  // Called as each stage of the constraint arcs starts (noise_floor,
  // pulse_width, setup, hold), for the job's cost by kind
  std::function<void(const char *stage)> on_stage;
};

// A constraint arc left out of the corner's library, with its measured
// error (NaN where it is not known)
struct OmittedArc
{
  std::string arc;     // setup_rising, hold_rising, min_pulse_width
  std::string reason;
  double error = 0.0;  // s
};

// Constraint arcs of one corner: the step that the noise floor settled and
// the tables written or left out
struct ConstraintArcs
{
  FloorSettlement floor;
  std::string floor_failure;  // a floor search that did not resolve
  std::map<std::string, RefinedTables> tables;  // by timing_type
  std::vector<OmittedArc> omitted;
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
  double guess = 0.0;  // s, first bracket's middle
  double width = 0.0;  // s, first bracket's width
  std::string prediction;  // kind of prediction of the guess, empty for none
};

// Outer step of the rule at nominal: the twelve-stage clock-to-output
// estimate over outer_steps_nominal, under the register deck's trapezoidal
// integration. A thirty-sixth left the floor over 0.5 ps at tt_025C_1v10
// and tt_025C_1v00, which halved the step and the search count there.
constexpr double outer_steps_nominal = 48.0;
double nominalOuterStep(double nominal_stage_delay);

class SequentialCharacteriser
{
public:
  explicit SequentialCharacteriser(const SequentialSetup &setup);

  // CLK to Q delay and slew tables, refined like a combinational arc
  RefinedTables clockToOutput();

  // The noise floor first, then, where it is at most 1 ps, the pulse width,
  // setup and hold tables at the step it settled. An arc that misses 3 ps
  // within the point cap, whose searches do not resolve or that is still
  // refining when the search count is reached is left out with its error;
  // a floor over 1 ps or not measured leaves every arc out and runs no
  // table search.
  ConstraintArcs constraintArcs();

  // Settles the corner's step by the noise floor and keeps it for the
  // trials that follow
  FloorSettlement settleStep();
  // Sets the corner's halvings of the rule's step, as a settled job found
  void setHalvings(int halvings);
  const StepRule &stepRule() const { return rule_; }
  double trialStep() const { return rule_.step(halvings_); }
  int searchLimit() const;

  // setup_rising or hold_rising: rise_constraint and fall_constraint over
  // the data transition (refined) and the clock transition
  RefinedTables constraintTables(TrialKind kind);

  // min_pulse_width: rise_constraint (high) and fall_constraint (low) over
  // the clock index (refined), each the longer of the two stored values
  RefinedTables pulseWidthTables();

  // One search: the boundary offset for Liberty's table entry. step_scale
  // scales the step guard's spacing and the corner's outer step. A search
  // already run with the same arguments is not run again. Throws
  // SearchCountError once the corner's count of searches is reached.
  double search(TrialKind kind, bool captured, double data_slew, double clock_slew,
                double guess, double width, double step_scale = 1.0,
                double resolution = SearchLimits{}.resolution);

  // One pulse width search, D settled at the first data transition
  double pulseSearch(TrialKind kind, bool captured, double clock_slew, double guess,
                     double width, double step_scale = 1.0,
                     double resolution = SearchLimits{}.resolution);

  // Whether one trial passes at an offset; nothing where the waveform
  // cannot take the offset
  std::optional<bool> passesAt(TrialKind kind, bool captured, double data_slew,
                               double clock_slew, double offset);

  // The floor's two searches at an outer step: the setup search of Q to 1
  // at the middle data transition and the middle clock transition, and the
  // hold search of Q to 1 at the last of each, where both ramps are slowest
  std::vector<double> noiseFloorSearches(double outer_step);
  double noiseDataSlew() const { return setup_.slew_index[(setup_.slew_index.size() - 1) / 2]; }
  double noiseClockSlew() const { return setup_.clock_index[setup_.clock_index.size() / 2]; }
  double slowDataSlew() const { return setup_.slew_index.back(); }
  double slowClockSlew() const { return setup_.clock_index.back(); }

  // Relaxed clock-to-output and output slew (cached)
  EdgeTiming relaxed(bool captured, double clock_slew, double load, double step_scale = 1.0);
  EdgeTiming relaxedAt(bool captured, double clock_slew, double load, double outer_step);

  // Charge over swing of an input's rising and falling ramp
  std::pair<double, double> pinCharge(const std::string &source, const std::string &branch,
                                      double slew, double load);

  int trials() const { return trials_; }
  const std::vector<SearchRecord> &searches() const { return searches_; }
  // Guard spacing (the outer step where there is no guard) and outer step
  // of the last trial run
  std::pair<double, double> lastSteps() const { return last_steps_; }
  // Trials whose guard spacing was widened to fit the guard sources
  int guardWidened() const { return guard_widened_; }

private:
  TrialOutcome runTrial(TrialKind kind, bool captured, double offset, double data_slew,
                        double clock_slew, double load, double step_scale,
                        EdgeTiming *edge = nullptr);
  // Search at an outer step given in seconds, the guard spacing following
  // it from the corner's
  double searchAtStep(TrialKind kind, bool captured, double data_slew, double clock_slew,
                      double guess, double width, double outer_step, double resolution);
  double guessFor(TrialKind kind) const;
  double predicted(const char *prediction, TrialKind kind, bool captured, double data_slew,
                   double clock_slew, double guess, double width);
  void stage(const char *name);
  void setLoad(double load);
  void setGuard(const Pwl &guard, double stop);
  double ramp(double slew) const;
  double storeRamp() const;
  double phaseFor(TrialKind kind, double data_slew, double clock_slew, double offset) const;
  bool presetTrial(TrialKind kind) const;
  void setStateSource(bool on, double level, double release);
  TrialTiming timingFor(TrialKind kind, double data_slew, double clock_slew, double load,
                        double offset, double window, double shift) const;
  double lowestOffset(TrialKind kind, bool captured, double data_slew, double clock_slew) const;

  SequentialSetup setup_;
  Thresholds thresholds_;
  StepRule rule_;
  int halvings_ = 0;
  double current_load_ = -1.0;
  double delay_estimate_ = 0.0;   // relaxed clock-to-output, for windows
  std::pair<double, double> last_steps_{0.0, 0.0};
  // Relaxed edges by stored value, clock transition, load and outer step
  std::map<std::tuple<bool, double, double, double>, EdgeTiming> relaxed_;
  // Searches run, by kind, stored value, transitions, outer step and
  // resolution
  std::map<std::tuple<int, bool, double, double, double, double>, double> found_;
  int searches_run_ = 0;
  int guard_widened_ = 0;
  // Trials run at each search point, by kind, stored value, transitions
  // and outer step
  std::map<std::tuple<int, bool, double, double, double>, std::vector<KnownTrial>> trial_log_;
  // Prediction errors by kind of trial and of prediction
  std::map<std::string, PredictionMargin> margins_;
  std::map<double, double> phase_scale_;  // by load
  std::vector<SearchRecord> searches_;
  int trials_ = 0;
};

} // namespace acvex
