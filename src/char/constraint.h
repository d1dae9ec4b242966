// ============================================================================
// constraint.h  setup, hold and pulse width searches
// ============================================================================

#pragma once

#include <cstdint>
#include <functional>
#include <limits>
#include <map>
#include <optional>
#include <stdexcept>
#include <string>
#include <vector>

#include "char/refine.h"

namespace acvex {

constexpr double push_out_limit = 1.10;      // of the relaxed clock-to-output
constexpr double constraint_bound = 3e-12;   // s, tables and the off-grid check
constexpr double noise_floor_limit = 1e-12;  // s
constexpr double noise_floor_target = 0.5e-12;  // s, the step is halved down to it
constexpr double offgrid_resolution = 0.05e-12; // s, off-grid searches
constexpr double floor_resolution = 0.05e-12;   // s, the noise floor's searches

// ---------------------------------------------------------------------------
// Pass rule

struct TrialOutcome
{
  bool captured = false;        // Q took the intended value and kept it
  double clock_to_output = 0.0; // s
};

// True when Q took the intended value with a clock-to-output of at most
// push_out_limit times the relaxed one. Throws MeasureError on a relaxed
// delay that is not positive and finite.
bool trialPasses(const TrialOutcome &trial, double relaxed);

// Score of a trial for the interpolating search: 1 / (clock-to-output less
// the relaxed one), which is close to linear in the offset near the
// boundary and zero where Q does not flip. The trial passes from
// score_target up; a Q at or under the relaxed delay scores infinity.
struct TrialScore
{
  bool passes = false;
  double score = std::numeric_limits<double>::quiet_NaN();  // NaN: bisection only
};
TrialScore scoreTrial(const TrialOutcome &trial, double relaxed);
double scoreTarget(double relaxed);

// ---------------------------------------------------------------------------
// Trial step and counts

// Outer time step of a register trial at a corner. The rule's step grows as
// the square root of k, because the error of a step h goes roughly as h
// squared over k, and is halved `halvings` times where the noise floor asks
// for it. A trial's time points are limited to count_factor times those of
// the same trial at nominal, whose window is k times shorter, so the step
// never falls under k nominal_step / count_factor.
struct StepRule
{
  double nominal_step = 0.0;  // s, the rule's step at k = 1
  double k = 1.0;
  double count_factor = 8.0;

  // Throws std::invalid_argument on a step, k or factor that is not
  // positive and finite
  void check() const;
  double ruleStep(int halvings) const;
  double countStep() const;
  double step(int halvings) const;   // the larger of the two
  // Halvings that the count allows: the most for which the rule's step is
  // still at least the count's; 0 where the count binds at once
  int halvingsAllowed() const;
  // Time points of a trial at step(halvings) over those at nominal
  double pointFactor(int halvings) const;
};

// Points on each axis of a constraint table: 16 at nominal, growing as 16
// times the square root of k, because the interpolation error of the curved
// last intervals scales with the constraint. Throws std::invalid_argument
// on a k that is not positive and finite.
int constraintPointCap(double k);

// Constraint searches a register may run at one corner: as many time points
// as nominal_searches searches at nominal, so fewer as the trial's point
// factor grows. At least one.
constexpr int nominal_searches = 1000;
int searchCount(double point_factor, int nominal = nominal_searches);

// The corner's count of constraint searches was reached
class SearchCountError : public std::runtime_error
{
public:
  using std::runtime_error::runtime_error;
};

// ---------------------------------------------------------------------------
// Bracketing search

// A boundary not bracketed or not resolved. bracket is the width of the
// last bracket of a boundary that was bracketed, and infinite otherwise.
class SearchError : public std::runtime_error
{
public:
  explicit SearchError(const std::string &what,
                       double bracket = std::numeric_limits<double>::infinity()) :
    std::runtime_error(what),
    bracket_(bracket)
  {
  }
  double bracket() const { return bracket_; }

private:
  double bracket_;
};

struct SearchLimits
{
  double resolution = 0.25e-12;  // s
  int max_trials = 40;
  double lowest = -std::numeric_limits<double>::infinity();  // s, least offset tried
};

struct SearchResult
{
  double boundary = 0.0;  // least offset seen to pass
  double failing = 0.0;   // greatest offset seen to fail, below it
  int trials = 0;
};

// A trial already run at a search's point, such as one of an interval
// centre's two
struct KnownTrial
{
  double offset = 0.0;
  TrialScore score;
};

// Least passing offset of a rule that passes at large offsets. The first
// bracket is guess -/+ width / 2, with its ends taken from the known trials
// where they lie nearer: the least known pass and the greatest known
// failure below it, so two known trials either side of the boundary need
// no bracketing trial. An end on the wrong side moves the bracket
// outward by a step that doubles each time. The bracket is then closed to
// the resolution by steps that interpolate the score linearly to the target
// between the bracket's ends, each held half a resolution inside them, so
// that an accurate estimate closes the bracket on the next trial. A step
// that fails to halve the bracket is followed by a bisection step, and a
// score that is not finite gives a bisection step. No offset under
// limits.lowest is tried. Throws SearchError when the boundary is not
// bracketed, or not resolved, within max_trials, or when the rule passes
// at limits.lowest.
SearchResult searchBoundary(const std::function<TrialScore(double offset)> &trial,
                            double target, double guess, double width,
                            const SearchLimits &limits = {},
                            const std::vector<KnownTrial> &known = {});

// Half width of a search's first bracket, from the prediction errors of the
// entries already searched: 1.5 times their root mean square, and at least
// `least`. Until min_errors are known, the fallback.
class PredictionMargin
{
public:
  explicit PredictionMargin(double fallback, double least = 0.25e-12, int min_errors = 3);
  // Throws std::invalid_argument on a value that is not finite
  void add(double predicted, double found);
  double margin() const;
  int count() const { return count_; }
  bool measured() const { return count_ >= min_errors_; }

private:
  double fallback_;
  double least_;
  int min_errors_;
  int count_ = 0;
  double sum_squares_ = 0.0;
};

// The same by bisection alone, on a rule that gives no score
SearchResult searchBoundary(const std::function<bool(double offset)> &passes, double guess,
                            double width, const SearchLimits &limits = {});

// ---------------------------------------------------------------------------
// Constraint tables

// True when |interpolated - direct| exceeds bound, or either is not finite.
bool missesConstraint(double interpolated, double direct, double bound = constraint_bound);

// Related-pin (clock) index of the setup and hold tables: 20, 50 and
// 150 ps, then the last clock transition of the CLK-to-Q table, which is
// CLK's max_transition. Throws std::invalid_argument when that is not
// above 150 ps.
std::vector<double> constraintClockIndex(double last_clock_slew);

// Clock index of the pulse width tables: denser at the start, because the
// longer of the two stored values bends where the two change places, and
// ending at the same last clock transition.
std::vector<double> pulseClockIndex(double last_clock_slew);

// First bracket of a search at x from the values already found along one
// axis: straight between the neighbours below and above (half their
// difference wide, at least `narrow`), else straight on from the two
// nearest on one side, else the nearest alone `near` wide, else `fallback`
// with `fallback_width`.
struct Bracket
{
  double guess = 0.0;
  double width = 0.0;
};
Bracket neighbourBracket(const std::map<double, double> &found, double x, Bracket fallback,
                         double near, double narrow);

// Names of a constraint table's axes, as the template's variable_1 and
// variable_2; variable_2 is empty on a one-axis table.
struct ConstraintAxes
{
  std::string variable_1;
  std::string variable_2;
};

// One table at an interval centre: decided within the bound by a trial
// either side of the interpolated value, or the direct value where it was
// searched.
struct CentreCheck
{
  bool decided_within = false;
  double direct = std::numeric_limits<double>::quiet_NaN();  // s
};
using CentreChecks = std::map<std::string, CentreCheck>;
using CentreChecker =
  std::function<CentreChecks(double x1, double x2, const PointValues &interpolated)>;

// Refines both axes of every table that the sampler gives. The centre of
// every index1 interval is checked on every index2 row, and the centre of
// every index2 interval on every index1 column, and an interval is split
// where any table misses by more than bound. The checker gives each table
// at a centre, from the interpolated values; a table that it does not give
// fails. An empty index2 gives one-axis tables over index1, sampled at
// x2 = 0. Throws RefineError carrying the largest miss, named by the axes'
// variables, once an axis would hold more than max_points points, or when
// the sampler or checker reaches the search count (SearchCountError) after
// a miss was measured; a count reached before any miss is passed on.
RefinedTables refineConstraintTables(std::vector<double> index1, std::vector<double> index2,
                                     const Sampler &sampler, const CentreChecker &checker,
                                     double bound, int max_points, const ConstraintAxes &axes);

// The same with every centre searched by the sampler
RefinedTables refineConstraintTables(std::vector<double> index1, std::vector<double> index2,
                                     const Sampler &sampler, double bound, int max_points,
                                     const ConstraintAxes &axes);

// Whether a search's boundary lies within bound of `interpolated`, from a
// rule that gives nothing where an offset cannot be tried: a pass at
// interpolated + bound and a failure at interpolated - bound. Unknown where
// either offset cannot be tried.
std::optional<bool> boundaryWithin(const std::function<std::optional<bool>(double offset)> &passes,
                                   double interpolated, double bound = constraint_bound);

// The same for the larger of two boundaries (the longer pulse of storing
// 1 and storing 0): both pass at interpolated + bound and one fails at
// interpolated - bound.
std::optional<bool>
largerBoundaryWithin(const std::function<std::optional<bool>(double offset)> &first,
                     const std::function<std::optional<bool>(double offset)> &second,
                     double interpolated, double bound = constraint_bound);

// Noise floor of a job: the change of one search when the step guard's
// spacing and the outer step are both halved.
struct NoiseFloor
{
  double first = 0.0;   // s, at the job's step
  double halved = 0.0;  // s, at half of it
  double floor() const;
};
// Runs search(1) and search(0.5); the argument scales both steps.
NoiseFloor measureNoiseFloor(const std::function<double(double step_scale)> &search);
// The repeated search that moved most; throws std::invalid_argument on none.
const NoiseFloor &largestFloor(const std::vector<NoiseFloor> &floors);
// True when the floor is over the limit or not finite.
bool noiseFloorExceeds(double floor, double limit = noise_floor_limit);

// Step of a corner, settled by its noise floor before any constraint table
struct FloorSettlement
{
  int halvings = 0;
  double step = 0.0;               // s, outer step of the corner's trials
  std::vector<NoiseFloor> floors;  // of each floor search at that step
  bool measured = false;
  std::string reason;              // why the floor is not measured
  double floor() const;            // the largest; infinite when not measured
};

// The floor searches run at the rule's step and at half of it; while the
// largest move is over `target` and the count allows a halving, the step is
// halved and the halved values become the new first ones. The halved
// search may take halved_count times a trial's points; one whose step
// would need more leaves the floor not measured, because a halved search
// held to the trial's count takes the trial's step and reads a floor of 0.
// searches(step) gives every floor search's value at that outer step.
FloorSettlement settleNoiseFloor(const StepRule &rule,
                                 const std::function<std::vector<double>(double step)> &searches,
                                 double target = noise_floor_target, double halved_count = 2.0);

// ---------------------------------------------------------------------------
// Off-grid check

struct OffgridPoint
{
  std::string table;        // dfxtp_1 D setup_rising rise_constraint
  double x1 = 0.0;          // s
  double x2 = 0.0;          // s; unused on a one-axis table
  double table_value = 0.0; // interpolated
  double direct = 0.0;      // direct search
  double error() const;     // |table_value - direct|, infinite when not finite
};

// Points off the grid of a table: interior fractions of their intervals
// drawn from seed. A two-axis table gets one point in the last interval of
// both axes, one in the last interval of each axis alone and one in interior
// intervals of both; a one-axis table one in the last interval and one in
// an interior interval. Throws std::invalid_argument on an axis of fewer
// than two points.
std::vector<std::pair<double, double>> offgridPoints(const std::vector<double> &index1,
                                                     const std::vector<double> &index2,
                                                     std::uint64_t seed);

// The point with the largest error; throws std::invalid_argument on none.
const OffgridPoint &worstPoint(const std::vector<OffgridPoint> &points);

// True when every point lies within bound; false on no point.
bool offgridPasses(const std::vector<OffgridPoint> &points, double bound = constraint_bound);

} // namespace acvex
