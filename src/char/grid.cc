// ============================================================================
// grid.cc  index grids and the refinement rule
// ============================================================================

#include "char/grid.h"

#include <algorithm>
#include <cmath>
#include <sstream>
#include <stdexcept>
#include <string>

namespace acvex {

std::vector<double>
geometricIndex(double first, double last, int count)
{
  if (count < 2 || !(first > 0.0) || !(last > first) || !std::isfinite(last)) {
    std::ostringstream message;
    message << "geometricIndex: bad index from " << first << " to " << last
            << " with " << count << " points";
    throw std::invalid_argument(message.str());
  }

  std::vector<double> index(count);
  const double span = last / first;
  for (int i = 0; i < count; ++i)
    index[i] = first * std::pow(span, static_cast<double>(i) / (count - 1));

  // Pin both ends so the written index holds the requested values exactly.
  index.front() = first;
  index.back() = last;
  return index;
}

std::vector<double>
ratioIndex(const std::vector<double> &anchors, double max_ratio)
{
  bool ordered = anchors.size() >= 2 && anchors.front() > 0.0 && max_ratio > 1.0;
  for (size_t i = 1; ordered && i < anchors.size(); ++i)
    ordered = anchors[i] > anchors[i - 1] && std::isfinite(anchors[i]);
  if (!ordered) {
    std::ostringstream message;
    message << "ratioIndex: anchors must be positive and increasing, ratio over 1 ("
            << max_ratio << ")";
    throw std::invalid_argument(message.str());
  }

  std::vector<double> index{anchors.front()};
  for (size_t i = 1; i < anchors.size(); ++i) {
    // Fewest intervals whose ratio is at most max_ratio; the small margin
    // keeps a span of exactly max_ratio^n at n intervals.
    double span = anchors[i] / anchors[i - 1];
    int intervals = std::max(1, static_cast<int>(std::ceil(std::log(span) /
                                                           std::log(max_ratio) - 1e-9)));
    std::vector<double> part = geometricIndex(anchors[i - 1], anchors[i], intervals + 1);
    index.insert(index.end(), part.begin() + 1, part.end());
  }
  return index;
}

std::vector<double>
slewIndex(double k)
{
  constexpr double first = 5e-12;
  constexpr double datapath = 50e-12;
  constexpr double last_nominal = 1.5e-9;
  if (!(last_nominal * k > datapath) || !std::isfinite(k)) {
    std::ostringstream message;
    message << "slewIndex: corner factor " << k << " puts the last slew at or under 50 ps";
    throw std::invalid_argument(message.str());
  }
  return ratioIndex({first, datapath, last_nominal * k}, slew_ratio);
}

double
largestRatio(const std::vector<double> &index)
{
  double largest = 1.0;
  for (size_t i = 1; i < index.size(); ++i)
    largest = std::max(largest, index[i] / index[i - 1]);
  return largest;
}

bool
missesTolerance(double interpolated, double direct, const Tolerance &tolerance)
{
  // A value that is not finite misses, so NaN never passes a check.
  if (!std::isfinite(interpolated) || !std::isfinite(direct))
    return true;
  return std::fabs(interpolated - direct) > toleranceBound(direct, tolerance);
}

double toleranceBound(double direct, const Tolerance &tolerance)
{
  return std::max(tolerance.percent / 100.0 * std::fabs(direct), tolerance.absolute);
}

// ----------------------------------------------------------------------------

namespace {

int
middleInterval(size_t size)
{
  return static_cast<int>((size - 2) / 2);
}

int
lastInterval(size_t size)
{
  return static_cast<int>(size - 2);
}

} // namespace

double
intervalCentre(const std::vector<double> &index, int interval)
{
  return 0.5 * (index[interval] + index[interval + 1]);
}

std::vector<CheckPoint>
intervalCheckPoints(const std::vector<double> &index1,
                    const std::vector<double> &index2)
{
  if (index1.size() < 2)
    throw std::invalid_argument("intervalCheckPoints: index1 has "
                                + std::to_string(index1.size())
                                + " points, at least 2 are needed");
  if (index2.size() == 1)
    throw std::invalid_argument("intervalCheckPoints: index2 has 1 point, "
                                "at least 2 are needed");

  const int last1 = lastInterval(index1.size());
  const int middle1 = middleInterval(index1.size());

  // One-axis table
  if (index2.empty())
    return {{intervalCentre(index1, last1), 0.0, last1, 0, "last1"},
            {intervalCentre(index1, middle1), 0.0, middle1, 0, "centre"}};

  const int last2 = lastInterval(index2.size());
  std::vector<CheckPoint> points;

  // Slew interval centres on every load column
  for (int column = 0; column <= last2 + 1; column++)
    for (int interval = 0; interval <= last1; interval++)
      points.push_back({intervalCentre(index1, interval), index2[column], interval,
                        std::min(column, last2), "column"});

  // Load interval centres on every slew row
  for (int row = 0; row <= last1 + 1; row++)
    for (int interval = 0; interval <= last2; interval++)
      points.push_back({index1[row], intervalCentre(index2, interval), std::min(row, last1),
                        interval, "row"});

  // Centre of every grid cell
  for (int row = 0; row <= last1; row++)
    for (int interval = 0; interval <= last2; interval++)
      points.push_back({intervalCentre(index1, row), intervalCentre(index2, interval), row,
                        interval, "cell"});
  return points;
}

// ----------------------------------------------------------------------------
// cell surface

SurfaceError
cellSurface(const CellErrors &errors, double u, double v)
{
  const double along_slew = 4.0 * u * (1.0 - u);
  const double along_load = 4.0 * v * (1.0 - v);
  const double twist = errors.centre - 0.5 * (errors.lower_column + errors.upper_column) -
                       0.5 * (errors.lower_row + errors.upper_row);
  SurfaceError error;
  error.slew = ((1.0 - v) * errors.lower_column + v * errors.upper_column) * along_slew;
  error.load = ((1.0 - u) * errors.lower_row + u * errors.upper_row) * along_load +
               twist * along_slew * along_load;
  return error;
}

CellWorst
cellWorst(const CellErrors &errors, const Table &table, int row, int interval,
          const Tolerance &tolerance)
{
  const std::vector<double> &index1 = table.index1();
  const std::vector<double> &index2 = table.index2();
  if (row < 0 || interval < 0 || static_cast<size_t>(row) + 1 >= index1.size() ||
      static_cast<size_t>(interval) + 1 >= index2.size())
    throw std::out_of_range("cellWorst: cell " + std::to_string(row) + ", " +
                            std::to_string(interval) + " of a table of " +
                            std::to_string(index1.size()) + " by " +
                            std::to_string(index2.size()) + " points");

  CellWorst worst;
  worst.share = -1.0;
  SurfaceError worst_parts;
  for (int i = 0; i <= cell_steps; i++)
    for (int j = 0; j <= cell_steps; j++) {
      const double u = static_cast<double>(i) / cell_steps;
      const double v = static_cast<double>(j) / cell_steps;
      const double x1 = index1[row] + u * (index1[row + 1] - index1[row]);
      const double x2 = index2[interval] + v * (index2[interval + 1] - index2[interval]);
      const double interpolated = table.lookup(x1, x2);
      const SurfaceError parts = cellSurface(errors, u, v);
      const double direct = interpolated - parts.total();
      const double share = std::isfinite(interpolated) && std::isfinite(direct)
                             ? std::fabs(parts.total()) / toleranceBound(direct, tolerance)
                             : INFINITY;
      if (share > worst.share) {
        worst.u = u;
        worst.v = v;
        worst.x1 = x1;
        worst.x2 = x2;
        worst.interpolated = interpolated;
        worst.direct = direct;
        worst.share = share;
        worst_parts = parts;
      }
    }

  worst.misses = missesTolerance(worst.interpolated, worst.direct, tolerance);
  if (!std::isfinite(worst_parts.slew) || !std::isfinite(worst_parts.load)) {
    worst.split_slew = worst.split_load = true;
  } else {
    worst.split_slew = std::fabs(worst_parts.slew) >= std::fabs(worst_parts.load);
    worst.split_load = std::fabs(worst_parts.load) >= std::fabs(worst_parts.slew);
  }
  return worst;
}

std::vector<double>
splitInterval(const std::vector<double> &index, int interval)
{
  if (interval < 0 || static_cast<size_t>(interval) + 1 >= index.size())
    throw std::out_of_range("splitInterval: interval "
                            + std::to_string(interval) + " of an index with "
                            + std::to_string(index.size()) + " points");

  std::vector<double> split(index);
  split.insert(split.begin() + interval + 1, intervalCentre(index, interval));
  return split;
}

} // namespace acvex
