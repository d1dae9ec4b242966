// ============================================================================
// constraint.h  setup, hold and pulse width searches
// ============================================================================

#pragma once

#include <cstdint>
#include <functional>
#include <limits>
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

// ---------------------------------------------------------------------------
// Bisection

class SearchError : public std::runtime_error
{
public:
  using std::runtime_error::runtime_error;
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
// outward by a step that doubles each time. The bracket is then halved until
// it is no wider than the resolution. No offset under limits.lowest is
// tried. Throws SearchError when the boundary is not bracketed, or not
// resolved, within max_trials, or when the rule passes at limits.lowest.
SearchResult searchBoundary(const std::function<bool(double offset)> &passes, double guess,
                            double width, const SearchLimits &limits = {});

// ---------------------------------------------------------------------------
// Constraint tables

// True when |interpolated - direct| exceeds bound, or either is not finite.
bool missesConstraint(double interpolated, double direct, double bound = constraint_bound);

// Refines index1 (the constrained pin's transition) of every table that the
// sampler gives: each interval's centre is searched on every index2 row and
// the interval is split where any table misses by more than bound. index2
// (the clock transitions) stays fixed; an empty index2 gives one-axis
// tables over index1, sampled at x2 = 0. Throws RefineError carrying the
// largest miss once index1 would hold more than max_added points over its
// starting index.
RefinedTables refineConstraintTables(std::vector<double> index1,
                                     const std::vector<double> &index2,
                                     const Sampler &sampler, double bound, int max_added);

// Noise floor of a job: the change of one search when the whole stimulus is
// shifted by a fraction of a time step.
double noiseFloor(double first, double shifted);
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
