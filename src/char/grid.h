// ============================================================================
// grid.h  index grids and the refinement rule
// ============================================================================

#pragma once

#include <vector>

namespace acvex {

// count points from first to last, equal ratios; throws on count < 2,
// first <= 0 or last <= first.
std::vector<double> geometricIndex(double first, double last, int count);

// Index through every anchor, each span between anchors cut into the fewest
// equal ratios of at most max_ratio; throws on fewer than two anchors,
// anchors that are not positive and increasing, or max_ratio <= 1.
std::vector<double> ratioIndex(const std::vector<double> &anchors, double max_ratio);

// Neighbour ratio of the nominal slew grid, eight geometric points from 5 ps
// to 1.5 ns
constexpr double slew_ratio = 2.26;

// Slew index of a corner of factor k: 5 ps, 50 ps and 1.5 ns times k as
// grid points, every neighbour ratio at most slew_ratio. Throws when 1.5 ns
// times k is not above 50 ps.
std::vector<double> slewIndex(double k);

// Largest ratio of neighbouring points
double largestRatio(const std::vector<double> &index);

// Refinement tolerance of the delay and slew tables: a check point misses
// when |interpolated - direct| is more than both percent of |direct| and
// absolute (same unit as the values). A value that is not finite misses.
struct Tolerance
{
  double percent = 5.0;
  double absolute = 2e-12;  // s
};
bool missesTolerance(double interpolated, double direct,
                     const Tolerance &tolerance);

// The larger of percent of |direct| and absolute
double toleranceBound(double direct, const Tolerance &tolerance);

// Points at which a table is checked against direct simulation, each with
// the intervals it tests and the axes to split where it misses:
//   slow_row      the last slew index at the centre of every load interval
//                 (splits that load interval)
//   light_column  the first load index at the centre of every slew interval
//                 (splits that slew interval), where the delay can fall with
//                 slew
//   last1         the last slew interval's centre at every load index but
//                 the first, which light_column holds (splits the slew
//                 interval)
//   cell          the centre of every grid cell (splits the interval of the
//                 larger part of its error, see cellSplit)
// A cell centre's bilinear value is the mean of its column midpoints', so
// its error adds the load-axis bend at that slew to the columns' slew-axis
// error, and it can miss where both columns pass.
// A one-axis table is checked at the centres of its last and middle
// intervals.
struct CheckPoint
{
  double x1 = 0.0;
  double x2 = 0.0;
  int interval1 = 0;  // x1 lies in [index1[interval1], index1[interval1 + 1]]
  int interval2 = 0;
  bool split1 = false;
  bool split2 = false;
  bool split_larger = false;  // of split1 and split2, only the larger part's
  const char *name = "";
};
std::vector<CheckPoint> intervalCheckPoints(const std::vector<double> &index1,
                                            const std::vector<double> &index2);

// Intervals to split at a cell centre that missed, from the signed errors
// (interpolated less direct) at the centre and at the midpoints of the
// cell's two load columns. The slew part of the centre's error is the mean
// of the column errors and the load part is the rest. The larger part's
// interval is split, both on a tie or on an error that is not finite.
struct CellSplit
{
  bool slew = false;
  bool load = false;
};
CellSplit cellSplit(double centre_error, double lower_column_error,
                    double upper_column_error);

// New index with the centre of interval i inserted.
std::vector<double> splitInterval(const std::vector<double> &index, int interval);

} // namespace acvex
