// ============================================================================
// table.h  NLDM table and its interpolation
// ============================================================================

#pragma once

#include <string>
#include <vector>

namespace acvex {

// Two-axis table as Liberty writes it: values[i1 * index2.size() + i2].
// A one-axis table has an empty index2.
class Table
{
public:
  Table() = default;
  Table(std::vector<double> index1, std::vector<double> index2,
        std::vector<double> values);

  const std::vector<double> &index1() const { return index1_; }
  const std::vector<double> &index2() const { return index2_; }
  const std::vector<double> &values() const { return values_; }
  double value(size_t i1, size_t i2) const;

  // Bilinear inside the grid, linear extrapolation from the end interval
  // outside it, as OpenSTA does.
  double lookup(double x1, double x2) const;
  // True when (x1, x2) lies outside the index range on either axis.
  bool extrapolates(double x1, double x2) const;

private:
  std::vector<double> index1_;
  std::vector<double> index2_;
  std::vector<double> values_;
};

// Throws std::invalid_argument on an empty, unsorted or mis-sized table.
void checkTable(const std::vector<double> &index1,
                const std::vector<double> &index2,
                const std::vector<double> &values);

class LibertyGroup;

// Table group of a Liberty file (index_1, index_2, values), each axis and the
// values multiplied by their scale to SI. Throws LibertyError naming the file
// and line on a missing attribute, a word that is no number or a size that
// does not fit.
Table readTable(const LibertyGroup &group, double scale1, double scale2,
                double value_scale);

} // namespace acvex
