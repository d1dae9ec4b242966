// ============================================================================
// test_corner.cc  corner names and kits
// ============================================================================

#include <gtest/gtest.h>

#include "char/corner.h"

using namespace acvex;

TEST(Corner, ParseAndName)
{
  Corner nominal = Corner::parse("tt_025C_1v80");
  EXPECT_EQ(nominal.process, "tt");
  EXPECT_DOUBLE_EQ(nominal.temperature, 25.0);
  EXPECT_DOUBLE_EQ(nominal.vdd, 1.8);
  EXPECT_EQ(nominal.name(), "tt_025C_1v80");

  Corner cold = Corner::parse("tt_n40C_1v20");
  EXPECT_DOUBLE_EQ(cold.temperature, -40.0);
  EXPECT_DOUBLE_EQ(cold.vdd, 1.2);
  EXPECT_EQ(cold.name(), "tt_n40C_1v20");

  EXPECT_EQ((Corner{"tt", 125.0, 0.6}).name(), "tt_125C_0v60");
}

TEST(Corner, GarbledNamesFail)
{
  for (const char *name : {"", "tt_25C_1v80", "tt_025C_1.80", "xx_025C_1v80",
                           "tt_025C_1v8", "tt_025C_0v00", "tt_025C_1v80_extra"})
    EXPECT_THROW(Corner::parse(name), CornerError) << name;
}

TEST(Kit, UnknownKitRejected)
{
  try {
    Kit::find("nokit", "/opt/pdk");
    FAIL() << "nokit accepted";
  } catch (const CornerError &error) {
    EXPECT_NE(std::string(error.what()).find("nokit"), std::string::npos);
  }
  EXPECT_THROW(Kit::find("sky130_fd_sc_hd", ""), CornerError);
}

TEST(Kit, Paths)
{
  Kit kit = Kit::find("sky130_fd_sc_hd", "/opt/pdk");
  EXPECT_EQ(kit.libertyFile("tt_025C_1v80"),
            "/opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib");
  EXPECT_EQ(kit.modelLibrary(), "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice");
  EXPECT_EQ(kit.cellName("inv_1"), "sky130_fd_sc_hd__inv_1");
}
