// ============================================================================
// test_table.cc  NLDM table interpolation and checks
// ============================================================================

#include <stdexcept>
#include <vector>

#include <gtest/gtest.h>

#include "liberty/table.h"

namespace acvex {
namespace {

// 3 x 4 table with every value different and a cross term that changes from
// cell to cell, so only the right interval reproduces the expected values.
//
//            x2 = 10   20   40   80
//   x1 = 1        1     2    4    7
//   x1 = 2        3     5    8   13
//   x1 = 4        6     9   15   24
Table gridTable()
{
  return Table({1, 2, 4}, {10, 20, 40, 80},
               {1, 2, 4, 7,
                3, 5, 8, 13,
                6, 9, 15, 24});
}

TEST(Table, GridPoints)
{
  Table table = gridTable();
  EXPECT_DOUBLE_EQ(table.value(1, 2), 8.0);
  EXPECT_DOUBLE_EQ(table.lookup(1, 10), 1.0);
  EXPECT_DOUBLE_EQ(table.lookup(2, 40), 8.0);
  EXPECT_DOUBLE_EQ(table.lookup(4, 80), 24.0);
  EXPECT_FALSE(table.extrapolates(4, 80));
  EXPECT_THROW(table.value(3, 0), std::out_of_range);
}

TEST(Table, OffGridInside)
{
  Table table = gridTable();

  // dx1 = dx2 = 0.5 in the first cell: (1 + 2 + 3 + 5) / 4
  const double first_cell = 2.75;
  // dx1 = dx2 = 0.5 in cell (1, 1): (5 + 8 + 9 + 15) / 4
  const double middle_cell = 9.25;
  EXPECT_DOUBLE_EQ(table.lookup(1.5, 15), first_cell);
  EXPECT_DOUBLE_EQ(table.lookup(3, 30), middle_cell);
}

TEST(Table, OffGridLastInterval)
{
  Table table = gridTable();

  // x1 = 3.5 gives dx1 = 0.75 in [2, 4], x2 = 50 gives dx2 = 0.25 in [40, 80]
  //   0.25*0.75*8 + 0.75*0.75*15 + 0.75*0.25*24 + 0.25*0.25*13
  //   = 1.5 + 8.4375 + 4.5 + 0.8125
  const double last_cell = 15.25;
  EXPECT_DOUBLE_EQ(table.lookup(3.5, 50), last_cell);
  EXPECT_FALSE(table.extrapolates(3.5, 50));
}

TEST(Table, Extrapolation)
{
  Table table = gridTable();

  // beyond both ends: dx1 = (6 - 2) / 2 = 2, dx2 = (120 - 40) / 40 = 2
  //   (-1)(-1)*8 + 2(-1)*15 + 2*2*24 + (-1)*2*13 = 8 - 30 + 96 - 26
  const double beyond_last = 48.0;
  // below both starts: dx1 = (0.5 - 1) / 1 = -0.5, dx2 = (5 - 10) / 10 = -0.5
  //   1.5*1.5*1 + (-0.5)*1.5*3 + 0.25*5 + 1.5*(-0.5)*2 = 2.25 - 2.25 + 1.25 - 1.5
  const double below_first = -0.25;
  EXPECT_DOUBLE_EQ(table.lookup(6, 120), beyond_last);
  EXPECT_DOUBLE_EQ(table.lookup(0.5, 5), below_first);
  EXPECT_TRUE(table.extrapolates(6, 50));
  EXPECT_TRUE(table.extrapolates(3, 5));
}

TEST(Table, OneAxisAndSinglePoint)
{
  Table line({1, 2, 4}, {}, {10, 30, 20});
  EXPECT_DOUBLE_EQ(line.lookup(3, 0), 25.0);
  EXPECT_DOUBLE_EQ(line.lookup(5, 0), 15.0);
  EXPECT_DOUBLE_EQ(line.lookup(0, 0), -10.0);
  EXPECT_FALSE(line.extrapolates(2, 1e9));

  Table column({1}, {10, 20}, {3, 7});
  EXPECT_DOUBLE_EQ(column.lookup(5, 15), 5.0);
  EXPECT_DOUBLE_EQ(column.lookup(-5, 30), 11.0);
}

TEST(Table, RejectsBadTables)
{
  EXPECT_THROW(Table({1, 3, 2}, {10, 20}, {1, 2, 3, 4, 5, 6}), std::invalid_argument);
  EXPECT_THROW(Table({1, 2}, {10, 10}, {1, 2, 3, 4}), std::invalid_argument);
  EXPECT_THROW(Table({}, {}, {}), std::invalid_argument);
  EXPECT_THROW(Table({1, 2}, {10, 20}, {1, 2, 3}), std::invalid_argument);
  EXPECT_THROW(checkTable({1, 2}, {}, {1, 2, 3}), std::invalid_argument);
  EXPECT_NO_THROW(checkTable({1, 2}, {}, {1, 2}));
}

} // namespace
} // namespace acvex
