// ============================================================================
// test_table_read.cc  Liberty table groups to tables
// ============================================================================

#include <gtest/gtest.h>

#include "liberty/reader.h"
#include "liberty/table.h"

using namespace acvex;

namespace {

const std::string case_file = std::string(ACVEX_SOURCE_DIR) + "/tests/cases/garbled_table.lib";

void expectFailureAtLine(const char *type, int line)
{
  auto library = readLibertyFile(case_file);
  try {
    readTable(*library->findGroup(type), 1e-9, 1e-12, 1e-9);
    ADD_FAILURE() << type << " accepted";
  } catch (const LibertyError &error) {
    EXPECT_EQ(error.line(), line) << error.what();
    EXPECT_NE(std::string(error.what()).find("garbled_table.lib"), std::string::npos);
  }
}

} // namespace

TEST(TableRead, GoodTableScaled)
{
  auto library = readLibertyFile(case_file);
  Table table = readTable(*library->findGroup("fall_transition"), 1e-9, 1e-12, 1e-9);
  EXPECT_DOUBLE_EQ(table.index1()[1], 0.02e-9);
  EXPECT_DOUBLE_EQ(table.index2()[0], 0.001e-12);
  EXPECT_DOUBLE_EQ(table.value(1, 0), 0.3e-9);
}

TEST(TableRead, GarbledTablesFail)
{
  expectFailureAtLine("cell_rise", 8);
  expectFailureAtLine("cell_fall", 11);
  expectFailureAtLine("rise_transition", 15);
  expectFailureAtLine("rise_power", 29);
}
