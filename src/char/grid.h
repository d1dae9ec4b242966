// ============================================================================
// grid.h  index grids and the refinement rule
// ============================================================================

#pragma once

#include <vector>

namespace acvex {

// count points from first to last, equal ratios; throws on count < 2,
// first <= 0 or last <= first.
std::vector<double> geometricIndex(double first, double last, int count);

// Refinement tolerance of the delay and slew tables: a check point misses
// when |interpolated - direct| is more than both percent of |direct| and
// absolute (same unit as the values).
struct Tolerance
{
  double percent = 5.0;
  double absolute = 2e-12;  // s
};
bool missesTolerance(double interpolated, double direct,
                     const Tolerance &tolerance);

// Points at which a table is checked against direct simulation: the centre
// of the last interval of axis 1 (axis 2 at the centre of its middle
// interval), the centre of the last interval of axis 2 (axis 1 likewise),
// and the table centre (both axes at the centres of their middle
// intervals). Each carries the interval it tests on each axis.
struct CheckPoint
{
  double x1 = 0.0;
  double x2 = 0.0;
  int interval1 = 0;  // x1 lies between index1[interval1] and the next
  int interval2 = 0;
  const char *name = "";
};
std::vector<CheckPoint> intervalCheckPoints(const std::vector<double> &index1,
                                            const std::vector<double> &index2);

// New index with the centre of interval i inserted.
std::vector<double> splitInterval(const std::vector<double> &index, int interval);

} // namespace acvex
