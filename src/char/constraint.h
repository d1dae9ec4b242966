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

// Least passing offset of a rule that passes at large offsets. The first
// bracket is guess -/+ width / 2; an end on the wrong side moves the bracket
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
                            const SearchLimits &limits = {});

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
// variables, once an axis would hold more than max_added points over its
// starting index.
RefinedTables refineConstraintTables(std::vector<double> index1, std::vector<double> index2,
                                     const Sampler &sampler, const CentreChecker &checker,
                                     double bound, int max_added, const ConstraintAxes &axes);

// The same with every centre searched by the sampler
RefinedTables refineConstraintTables(std::vector<double> index1, std::vector<double> index2,
                                     const Sampler &sampler, double bound, int max_added,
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
