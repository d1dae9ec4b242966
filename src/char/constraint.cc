// ============================================================================
// constraint.cc  setup, hold and pulse width searches
// ============================================================================

#include "char/constraint.h"

#include <cmath>
#include <cstdio>
#include <limits>
#include <map>
#include <random>
#include <set>

#include "char/measure.h"

namespace acvex {

namespace {

std::string picoseconds(double seconds)
{
  char buffer[64];
  std::snprintf(buffer, sizeof buffer, "%.2f ps", seconds * 1e12);
  return buffer;
}

} // namespace

// ---------------------------------------------------------------------------
// Pass rule

bool trialPasses(const TrialOutcome &trial, double relaxed)
{
  if (!std::isfinite(relaxed) || relaxed <= 0.0)
    throw MeasureError("relaxed clock-to-output " + picoseconds(relaxed) +
                       " is not a delay");
  return trial.captured && std::isfinite(trial.clock_to_output) &&
         trial.clock_to_output <= push_out_limit * relaxed;
}

// ---------------------------------------------------------------------------
// Bisection

SearchResult searchBoundary(const std::function<bool(double offset)> &passes, double guess,
                            double width, const SearchLimits &limits)
{
  if (!(width > 0.0) || !(limits.resolution > 0.0) || !std::isfinite(guess))
    throw std::invalid_argument("searchBoundary: guess " + picoseconds(guess) +
                                ", width " + picoseconds(width) + ", resolution " +
                                picoseconds(limits.resolution));
  SearchResult result;
  auto trial = [&](double offset) {
    if (result.trials >= limits.max_trials)
      throw SearchError("boundary not found within " + std::to_string(limits.max_trials) +
                        " trials (last bracket " + picoseconds(result.failing) + " to " +
                        picoseconds(result.boundary) + ")");
    result.trials++;
    return passes(offset);
  };

  // Bracket
  double high = std::max(guess + 0.5 * width, limits.lowest + width);
  double low = std::max(guess - 0.5 * width, limits.lowest);
  double step = width;
  result.failing = low;
  result.boundary = high;
  if (!trial(high)) {
    do {
      low = high;
      high += step;
      step *= 2;
      result.failing = low;
      result.boundary = high;
    } while (!trial(high));
  } else {
    while (trial(low)) {
      if (low <= limits.lowest)
        throw SearchError("the rule passes at the least offset tried, " +
                          picoseconds(limits.lowest));
      high = low;
      low = std::max(low - step, limits.lowest);
      step *= 2;
      result.failing = low;
      result.boundary = high;
    }
  }

  // Bisection
  while (high - low > limits.resolution) {
    double middle = 0.5 * (low + high);
    if (trial(middle))
      high = middle;
    else
      low = middle;
    result.failing = low;
    result.boundary = high;
  }
  return result;
}

// ---------------------------------------------------------------------------
// Constraint tables

bool missesConstraint(double interpolated, double direct, double bound)
{
  if (!std::isfinite(interpolated) || !std::isfinite(direct))
    return true;
  return std::fabs(interpolated - direct) > bound;
}

RefinedTables refineConstraintTables(std::vector<double> index1,
                                     const std::vector<double> &index2,
                                     const Sampler &sampler, double bound, int max_added)
{
  if (index1.size() < 2)
    throw std::invalid_argument("refineConstraintTables: index1 needs two points");
  const size_t max_points = index1.size() + max_added;
  // An empty index2 makes one-axis tables, sampled at x2 = 0
  const std::vector<double> rows = index2.empty() ? std::vector<double>{0.0} : index2;
  RefinedTables result;
  std::set<std::pair<double, double>> passed;  // interval ends already checked
  std::map<std::pair<double, double>, double> interval_error;
  while (true) {
    result.tables = sampleTables(index1, index2, sampler);

    // Interval centres on every row
    std::vector<int> split;
    std::vector<TableMiss> misses;
    for (size_t interval = 0; interval + 1 < index1.size(); interval++) {
      auto ends = std::make_pair(index1[interval], index1[interval + 1]);
      if (passed.count(ends))
        continue;
      double centre = 0.5 * (ends.first + ends.second);
      bool missed = false;
      for (double x2 : rows) {
        result.checks++;
        for (const auto &[kind, direct] : sampler(centre, x2)) {
          auto table = result.tables.find(kind);
          if (table == result.tables.end())
            throw std::runtime_error("check point gave table kind " + kind +
                                     ", which the grid did not");
          TableMiss miss{kind, "interval centre", centre, x2,
                         table->second.lookup(centre, x2), direct};
          double &largest = interval_error[ends];
          largest = std::max(largest, miss.error());
          if (missesConstraint(miss.interpolated, direct, bound)) {
            misses.push_back(miss);
            missed = true;
          }
        }
      }
      if (missed)
        split.push_back(static_cast<int>(interval));
      else
        passed.insert(ends);
    }
    if (misses.empty()) {
      result.index1 = index1;
      result.index2 = index2;
      for (size_t interval = 0; interval + 1 < index1.size(); interval++)
        result.largest_error = std::max(
          result.largest_error, interval_error[{index1[interval], index1[interval + 1]}]);
      return result;
    }

    for (auto interval = split.rbegin(); interval != split.rend(); ++interval)
      index1 = splitInterval(index1, *interval);
    result.refinements++;
    if (index1.size() > max_points) {
      const TableMiss &miss = largestMiss(misses);
      throw RefineError(miss.table + " at " + picoseconds(miss.x1) + " data transition, " +
                        picoseconds(miss.x2) + " clock transition interpolates to " +
                        picoseconds(miss.interpolated) + " against " +
                        picoseconds(miss.direct) + " direct, over " + picoseconds(bound) +
                        " with " + std::to_string(max_added) + " points added", miss);
    }
  }
}

double noiseFloor(double first, double shifted)
{
  return std::fabs(first - shifted);
}

bool noiseFloorExceeds(double floor, double limit)
{
  return !std::isfinite(floor) || floor > limit;
}

// ---------------------------------------------------------------------------
// Off-grid check

double OffgridPoint::error() const
{
  double difference = std::fabs(table_value - direct);
  return std::isfinite(difference) ? difference : std::numeric_limits<double>::infinity();
}

std::vector<std::pair<double, double>> offgridPoints(const std::vector<double> &index1,
                                                     const std::vector<double> &index2,
                                                     std::uint64_t seed)
{
  bool two_axes = !index2.empty();
  if (index1.size() < 2 || (two_axes && index2.size() < 2))
    throw std::invalid_argument("offgridPoints: an axis needs two points");

  // Fractions stay clear of the grid points and of the interval centres
  // that the refinement has already checked.
  std::mt19937_64 random(seed);
  std::uniform_real_distribution<double> fraction(0.15, 0.4);
  std::bernoulli_distribution upper(0.5);
  auto inside = [&](const std::vector<double> &index, size_t interval) {
    double share = fraction(random);
    if (upper(random))
      share = 1.0 - share;
    return index[interval] + share * (index[interval + 1] - index[interval]);
  };
  auto interior = [&](const std::vector<double> &index) {
    size_t intervals = index.size() - 1;
    if (intervals == 1)
      return size_t{0};
    return std::uniform_int_distribution<size_t>(0, intervals - 2)(random);
  };

  size_t last1 = index1.size() - 2;
  std::vector<std::pair<double, double>> points;
  if (!two_axes) {
    points.push_back({inside(index1, last1), 0.0});
    points.push_back({inside(index1, interior(index1)), 0.0});
    return points;
  }
  size_t last2 = index2.size() - 2;
  points.push_back({inside(index1, last1), inside(index2, last2)});
  points.push_back({inside(index1, last1), inside(index2, interior(index2))});
  points.push_back({inside(index1, interior(index1)), inside(index2, last2)});
  points.push_back({inside(index1, interior(index1)), inside(index2, interior(index2))});
  return points;
}

const OffgridPoint &worstPoint(const std::vector<OffgridPoint> &points)
{
  if (points.empty())
    throw std::invalid_argument("no off-grid point to choose from");
  const OffgridPoint *worst = &points.front();
  for (const OffgridPoint &point : points)
    if (point.error() > worst->error())
      worst = &point;
  return *worst;
}

bool offgridPasses(const std::vector<OffgridPoint> &points, double bound)
{
  if (points.empty())
    return false;
  for (const OffgridPoint &point : points)
    if (!(point.error() <= bound))
      return false;
  return true;
}

} // namespace acvex
