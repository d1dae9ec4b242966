// ============================================================================
// table.cc  NLDM table and its interpolation
// ============================================================================

#include "liberty/table.h"

#include "liberty/reader.h"

#include <algorithm>
#include <sstream>
#include <stdexcept>
#include <utility>

namespace acvex {

namespace {

void checkIndex(const std::vector<double> &index, const char *name)
{
  for (size_t i = 1; i < index.size(); i++) {
    if (!(index[i - 1] < index[i]))
      throw std::invalid_argument(std::string("table ") + name
                                  + " is not increasing at position "
                                  + std::to_string(i) + " ("
                                  + std::to_string(index[i]) + " after "
                                  + std::to_string(index[i - 1]) + ")");
  }
}

// Interval that x falls in, clamped to the end intervals so that points
// off the grid extrapolate from them. A single-point axis gives a
// constant along that axis.
struct AxisPosition
{
  size_t lower = 0;
  size_t upper = 0;
  double fraction = 0.0;
};

AxisPosition findPosition(const std::vector<double> &index, double x)
{
  AxisPosition position;
  if (index.size() < 2)
    return position;

  size_t last = index.size() - 2;
  auto above = std::upper_bound(index.begin(), index.end(), x);
  size_t interval = above == index.begin() ? 0 : (above - index.begin()) - 1;
  position.lower = std::min(interval, last);
  position.upper = position.lower + 1;
  double low = index[position.lower];
  double high = index[position.upper];
  position.fraction = (x - low) / (high - low);
  return position;
}

} // namespace

void checkTable(const std::vector<double> &index1,
                const std::vector<double> &index2,
                const std::vector<double> &values)
{
  if (index1.empty())
    throw std::invalid_argument("table index_1 is empty");
  checkIndex(index1, "index_1");
  checkIndex(index2, "index_2");

  size_t expected = index1.size() * (index2.empty() ? 1 : index2.size());
  if (values.size() != expected)
    throw std::invalid_argument("table holds " + std::to_string(values.size())
                                + " values where its indices need "
                                + std::to_string(expected));
}

// ----------------------------------------------------------------------------

Table::Table(std::vector<double> index1, std::vector<double> index2,
             std::vector<double> values)
{
  checkTable(index1, index2, values);
  index1_ = std::move(index1);
  index2_ = std::move(index2);
  values_ = std::move(values);
}

double Table::value(size_t i1, size_t i2) const
{
  size_t columns = index2_.empty() ? 1 : index2_.size();
  if (i1 >= index1_.size() || i2 >= columns)
    throw std::out_of_range("table value (" + std::to_string(i1) + ", "
                            + std::to_string(i2) + ") is outside a "
                            + std::to_string(index1_.size()) + " x "
                            + std::to_string(columns) + " table");
  return values_[i1 * columns + i2];
}

double Table::lookup(double x1, double x2) const
{
  if (index1_.empty())
    throw std::logic_error("lookup in an empty table");

  AxisPosition axis1 = findPosition(index1_, x1);
  if (index2_.empty()) {
    double y1 = value(axis1.lower, 0);
    double y2 = value(axis1.upper, 0);
    return y1 + axis1.fraction * (y2 - y1);
  }

  AxisPosition axis2 = findPosition(index2_, x2);
  double dx1 = axis1.fraction;
  double dx2 = axis2.fraction;
  double y11 = value(axis1.lower, axis2.lower);
  double y12 = value(axis1.lower, axis2.upper);
  double y21 = value(axis1.upper, axis2.lower);
  double y22 = value(axis1.upper, axis2.upper);
  return (1 - dx1) * (1 - dx2) * y11
    + dx1 * (1 - dx2) * y21
    + dx1 * dx2 * y22
    + (1 - dx1) * dx2 * y12;
}

bool Table::extrapolates(double x1, double x2) const
{
  if (index1_.empty())
    return false;
  if (x1 < index1_.front() || x1 > index1_.back())
    return true;
  return !index2_.empty() && (x2 < index2_.front() || x2 > index2_.back());
}

// ---------------------------------------------------------------------------

namespace {

std::vector<double> numberList(const LibertyGroup &group, const LibertyAttribute &attribute)
{
  std::vector<double> numbers;
  for (const std::string &value : attribute.values) {
    std::string text = value;
    std::replace(text.begin(), text.end(), ',', ' ');
    std::istringstream stream(text);
    std::string word;
    while (stream >> word) {
      double number = 0.0;
      if (!parseLibertyNumber(word, number))
        throw LibertyError(group.file, attribute.line,
                           group.type + " " + attribute.name + ": '" + word +
                           "' is not a number");
      numbers.push_back(number);
    }
  }
  return numbers;
}

} // namespace

Table readTable(const LibertyGroup &group, double scale1, double scale2, double value_scale)
{
  const LibertyAttribute *index1 = group.findAttribute("index_1");
  const LibertyAttribute *index2 = group.findAttribute("index_2");
  const LibertyAttribute *values = group.findAttribute("values");
  if (!index1 || !values)
    throw LibertyError(group.file, group.line,
                       group.type + " has no " + (index1 ? "values" : "index_1"));
  auto scaled = [](std::vector<double> numbers, double scale) {
    for (double &number : numbers)
      number *= scale;
    return numbers;
  };
  try {
    return Table(scaled(numberList(group, *index1), scale1),
                 index2 ? scaled(numberList(group, *index2), scale2) : std::vector<double>{},
                 scaled(numberList(group, *values), value_scale));
  } catch (const std::invalid_argument &error) {
    throw LibertyError(group.file, group.line, group.type + ": " + error.what());
  }
}

} // namespace acvex
