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

RefinedTables refineTables(std::vector<double> index1, std::vector<double> index2,
                           const Sampler &sampler, const Tolerance &tolerance,
                           int max_added)
{
  const size_t max1 = index1.size() + max_added;
  const size_t max2 = index2.size() + max_added;
  RefinedTables result;
  while (true) {
    result.tables = sampleTables(index1, index2, sampler);

    // Interval checks
    std::set<int> split1, split2;
    std::vector<TableMiss> misses;
    result.largest_error = 0.0;
    result.largest_error_percent = 0.0;
    for (const CheckPoint &check : intervalCheckPoints(index1, index2)) {
      result.checks++;
      for (const auto &[kind, direct] : sampler(check.x1, check.x2)) {
        auto table = result.tables.find(kind);
        if (table == result.tables.end())
          throw std::runtime_error("check point gave table kind " + kind +
                                   ", which the grid did not");
        TableMiss miss{kind, check.name, check.x1, check.x2,
                       table->second.lookup(check.x1, check.x2), direct};
        result.largest_error = std::max(result.largest_error, miss.error());
        if (direct != 0.0)
          result.largest_error_percent =
            std::max(result.largest_error_percent, 100.0 * miss.error() / std::abs(direct));
        if (!missesTolerance(miss.interpolated, direct, tolerance))
          continue;
        bool slew = check.split1;
        bool load = check.split2;
        if (check.split_larger) {
          // Errors at the midpoints of the cell's two load columns
          double column_errors[2];
          for (int side = 0; side < 2; side++) {
            double column = index2[check.interval2 + side];
            column_errors[side] = table->second.lookup(check.x1, column) -
                                  sampler(check.x1, column).at(kind);
          }
          CellSplit split = cellSplit(miss.interpolated - direct, column_errors[0],
                                      column_errors[1]);
          slew = slew && split.slew;
          load = load && split.load;
        }
        if (slew)
          split1.insert(check.interval1);
        if (load)
          split2.insert(check.interval2);
        misses.push_back(miss);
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
                        number(miss.direct) + " direct, still over the tolerance with " +
                        std::to_string(max_added) + " points added to an axis", miss);
    }
  }
}

} // namespace acvex
