// ============================================================================
// refine.h  table refinement against direct simulation
// ============================================================================

#pragma once

#include <functional>
#include <map>
#include <optional>
#include <stdexcept>
#include <string>
#include <vector>

#include "char/grid.h"
#include "liberty/table.h"

namespace acvex {

// Values of every table kind at one point (cell_rise, rise_transition, ...).
using PointValues = std::map<std::string, double>;
using Sampler = std::function<PointValues(double x1, double x2)>;

struct TableMiss
{
  std::string table;
  std::string check;
  double x1 = 0.0;
  double x2 = 0.0;
  double interpolated = 0.0;
  double direct = 0.0;
  bool estimated = false;  // direct taken from a cell's error surface, not a run
  double error() const;  // |interpolated - direct|
};

struct RefinedTables
{
  std::vector<double> index1;
  std::vector<double> index2;
  std::map<std::string, Table> tables;
  int checks = 0;
  int refinements = 0;
  // Tables of the final grid's centres decided within the bound by trials
  // either side, whose error is not measured (constraint tables)
  int decided = 0;
  // Largest interval-check errors of the final grid, each over all tables
  // whose centre value was measured
  double largest_error = 0.0;          // same unit as the values
  double largest_error_percent = 0.0;
  // Largest share of the tolerance bound over the final grid's cells, on
  // their error surfaces (at the checks of a one-axis table)
  double largest_share = 0.0;
};

// The grid could not meet the tolerance within the point cap; carries the
// largest miss of the last round.
class RefineError : public std::runtime_error
{
public:
  RefineError(const std::string &message, TableMiss miss);
  const TableMiss &miss() const { return miss_; }

private:
  TableMiss miss_;
};

// Samples every grid point and every point of intervalCheckPoints, and
// splits the intervals that each miss names until nothing misses: a cell
// of a two-axis table misses where its worst share is over the bound
// (cellWorst), a check of a one-axis table where its own error is. Throws
// RefineError once an axis would hold more than max_added points over its
// starting index. The sampler is called for every point on every round, so
// it should cache.
RefinedTables refineTables(std::vector<double> index1, std::vector<double> index2,
                           const Sampler &sampler, const Tolerance &tolerance,
                           int max_added);

// Every table kind of the sampler over the grid. An empty index2 gives
// one-axis tables, sampled at x2 = 0.
std::map<std::string, Table> sampleTables(const std::vector<double> &index1,
                                          const std::vector<double> &index2,
                                          const Sampler &sampler);

// The miss with the largest error; throws std::invalid_argument on none.
const TableMiss &largestMiss(const std::vector<TableMiss> &misses);

// Calls measure(attempt) for attempt 0 to retries until one returns. Each
// failure's message is kept; once all attempts fail, the first and last
// messages are thrown as std::runtime_error with the attempt count.
template <class Result>
Result withRetries(int retries, const std::function<Result(int attempt)> &measure)
{
  std::string first_error, last_error;
  for (int attempt = 0; attempt <= retries; attempt++) {
    try {
      return measure(attempt);
    } catch (const std::runtime_error &error) {
      (attempt == 0 ? first_error : last_error) = error.what();
    }
  }
  throw std::runtime_error("failed " + std::to_string(retries + 1) + " attempts, first: " +
                           first_error + (retries > 0 ? "; last: " + last_error : ""));
}

// Calls run(window) with the window doubled after each result that had not
// settled (an empty optional), at most `doublings` times.
template <class Result>
Result withDoublings(int doublings, double window,
                     const std::function<std::optional<Result>(double window)> &run)
{
  for (int attempt = 0; attempt <= doublings; attempt++) {
    if (std::optional<Result> result = run(window))
      return *result;
    window *= 2;
  }
  throw std::runtime_error("not settled after " + std::to_string(doublings) +
                           " window doublings (last window " +
                           std::to_string(window / 2 * 1e9) + " ns)");
}

} // namespace acvex
