// ============================================================================
// refine.cc  table refinement against direct simulation
// ============================================================================

#include "char/refine.h"

#include <cmath>
#include <cstdio>
#include <set>

namespace acvex {

namespace {

std::string number(double value)
{
  char buffer[64];
  std::snprintf(buffer, sizeof buffer, "%.6g", value);
  return buffer;
}

} // namespace

double TableMiss::error() const
{
  return std::abs(interpolated - direct);
}

RefineError::RefineError(const std::string &message, TableMiss miss) :
  std::runtime_error(message),
  miss_(std::move(miss))
{
}

const TableMiss &largestMiss(const std::vector<TableMiss> &misses)
{
  if (misses.empty())
    throw std::invalid_argument("no miss to choose from");
  const TableMiss *largest = &misses.front();
  for (const TableMiss &miss : misses)
    if (miss.error() > largest->error())
      largest = &miss;
  return *largest;
}

std::map<std::string, Table> sampleTables(const std::vector<double> &index1,
                                          const std::vector<double> &index2,
                                          const Sampler &sampler)
{
  const std::vector<double> rows = index2.empty() ? std::vector<double>{0.0} : index2;
  std::map<std::string, std::vector<double>> values;
  for (double x1 : index1)
    for (double x2 : rows)
      for (const auto &[kind, value] : sampler(x1, x2))
        values[kind].push_back(value);
  std::map<std::string, Table> tables;
  for (const auto &[kind, table_values] : values)
    tables[kind] = Table(index1, index2, table_values);
  return tables;
}

namespace {

// Error of one table kind at a check point already run
double errorAt(const std::map<std::pair<double, double>, PointValues> &errors, double x1,
               double x2, const std::string &kind)
{
  auto point = errors.find({x1, x2});
  auto value = point == errors.end() ? PointValues::const_iterator{} : point->second.find(kind);
  if (point == errors.end() || value == point->second.end())
    throw std::runtime_error("check point (" + number(x1) + ", " + number(x2) +
                             ") gave no " + kind + " value");
  return value->second;
}

} // namespace

RefinedTables refineTables(std::vector<double> index1, std::vector<double> index2,
                           const Sampler &sampler, const Tolerance &tolerance,
                           int max_added)
{
  const size_t max1 = index1.size() + max_added;
  const size_t max2 = index2.size() + max_added;
  RefinedTables result;
  while (true) {
    result.tables = sampleTables(index1, index2, sampler);

    // Interval checks, each point's error by table kind
    std::map<std::pair<double, double>, PointValues> errors;
    std::set<int> split1, split2;
    std::vector<TableMiss> misses;
    result.largest_error = 0.0;
    result.largest_error_percent = 0.0;
    result.largest_share = 0.0;
    for (const CheckPoint &check : intervalCheckPoints(index1, index2)) {
      result.checks++;
      PointValues &point_errors = errors[{check.x1, check.x2}];
      for (const auto &[kind, direct] : sampler(check.x1, check.x2)) {
        auto table = result.tables.find(kind);
        if (table == result.tables.end())
          throw std::runtime_error("check point gave table kind " + kind +
                                   ", which the grid did not");
        TableMiss miss{kind, check.name, check.x1, check.x2,
                       table->second.lookup(check.x1, check.x2), direct};
        point_errors[kind] = miss.interpolated - direct;
        result.largest_error = std::max(result.largest_error, miss.error());
        if (direct != 0.0)
          result.largest_error_percent =
            std::max(result.largest_error_percent, 100.0 * miss.error() / std::abs(direct));

        // One-axis table, judged at its points
        if (!index2.empty())
          continue;
        result.largest_share =
          std::max(result.largest_share, miss.error() / toleranceBound(direct, tolerance));
        if (missesTolerance(miss.interpolated, direct, tolerance)) {
          split1.insert(check.interval1);
          misses.push_back(miss);
        }
      }
    }

    // Two-axis table, judged at each cell's worst share
    for (size_t row = 0; !index2.empty() && row + 1 < index1.size(); row++)
      for (size_t interval = 0; interval + 1 < index2.size(); interval++) {
        const double slew = intervalCentre(index1, row);
        const double load = intervalCentre(index2, interval);
        for (const auto &[kind, table] : result.tables) {
          CellErrors cell;
          cell.centre = errorAt(errors, slew, load, kind);
          cell.lower_column = errorAt(errors, slew, index2[interval], kind);
          cell.upper_column = errorAt(errors, slew, index2[interval + 1], kind);
          cell.lower_row = errorAt(errors, index1[row], load, kind);
          cell.upper_row = errorAt(errors, index1[row + 1], load, kind);
          CellWorst worst = cellWorst(cell, table, static_cast<int>(row),
                                      static_cast<int>(interval), tolerance);
          result.largest_share = std::max(result.largest_share, worst.share);
          if (!worst.misses)
            continue;
          if (worst.split_slew)
            split1.insert(static_cast<int>(row));
          if (worst.split_load)
            split2.insert(static_cast<int>(interval));
          misses.push_back({kind, "cell", worst.x1, worst.x2, worst.interpolated, worst.direct,
                            true});
        }
      }

    if (misses.empty()) {
      result.index1 = index1;
      result.index2 = index2;
      return result;
    }

    // Split from the top so earlier interval numbers stay valid
    for (auto interval = split1.rbegin(); interval != split1.rend(); ++interval)
      index1 = splitInterval(index1, *interval);
    for (auto interval = split2.rbegin(); interval != split2.rend(); ++interval)
      index2 = splitInterval(index2, *interval);
    result.refinements++;
    if (index1.size() > max1 || index2.size() > max2) {
      const TableMiss &miss = largestMiss(misses);
      throw RefineError(miss.table + " at (" + number(miss.x1) + ", " + number(miss.x2) +
                        ") interpolates to " + number(miss.interpolated) + " against " +
                        number(miss.direct) + (miss.estimated ? " on the cell's error surface"
                                                              : " direct") +
                        ", still over the tolerance with " + std::to_string(max_added) +
                        " points added to an axis", miss);
    }
  }
}

} // namespace acvex
