// ============================================================================
// grid.h  index grids and the refinement rule
// ============================================================================

#pragma once

#include <vector>

#include "liberty/table.h"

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

// Points at which a table is checked against direct simulation:
//   column  the centre of every slew interval at every load index
//   row     every slew index at the centre of every load interval
//   cell    the centre of every grid cell
// A two-axis table is judged cell by cell, on the error surface through
// the errors at the cell's centre and edge midpoints (cellWorst), because
// the 5 % bound falls toward a cell's least delay while the error does
// not. A one-axis table is checked at the centres of its last and middle
// intervals.
struct CheckPoint
{
  double x1 = 0.0;
  double x2 = 0.0;
  int interval1 = 0;  // x1 lies in [index1[interval1], index1[interval1 + 1]]
  int interval2 = 0;
  const char *name = "";
};
std::vector<CheckPoint> intervalCheckPoints(const std::vector<double> &index1,
                                            const std::vector<double> &index2);

// Centre of interval i, the point that the checks use
double intervalCentre(const std::vector<double> &index, int interval);

// Errors (interpolated less direct) at a grid cell's centre and at the
// midpoints of its edges: the columns at its lower and upper load, the rows
// at its lower and upper slew.
struct CellErrors
{
  double centre = 0.0;
  double lower_column = 0.0;
  double upper_column = 0.0;
  double lower_row = 0.0;
  double upper_row = 0.0;
};

// Error surface at fractions u (slew) and v (load) of a cell. It is zero
// at the nodes, a parabola along each axis, and equal to the five errors
// at their points:
//   slew  ((1 - v) lower_column + v upper_column) 4u(1 - u)
//   load  ((1 - u) lower_row + u upper_row) 4v(1 - v) + twist 16u(1 - u)v(1 - v)
// The twist makes the centre exact, and counts in the load part.
struct SurfaceError
{
  double slew = 0.0;
  double load = 0.0;
  double total() const { return slew + load; }
};
SurfaceError cellSurface(const CellErrors &errors, double u, double v);

// Steps of the sub-grid on which a cell's worst share is taken, in each
// axis; it holds the centre and the edge midpoints.
constexpr int cell_steps = 20;

// Point of the largest share of the tolerance bound over the sub-grid of
// the table's cell between slew points row and row + 1 and load points
// interval and interval + 1. The direct value there is the table's lookup
// less the surface's error. The larger part's interval is split where it
// misses, both on a tie or on a value that is not finite.
struct CellWorst
{
  double u = 0.0;
  double v = 0.0;
  double x1 = 0.0;
  double x2 = 0.0;
  double interpolated = 0.0;
  double direct = 0.0;
  double share = 0.0;  // infinite where a value is not finite
  bool misses = false;
  bool split_slew = false;
  bool split_load = false;
};
CellWorst cellWorst(const CellErrors &errors, const Table &table, int row, int interval,
                    const Tolerance &tolerance);

// New index with the centre of interval i inserted.
std::vector<double> splitInterval(const std::vector<double> &index, int interval);

} // namespace acvex
