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

TEST(Corner, ProcessesOfTheModels)
{
  for (const char *process : {"tt", "ss", "ff", "sf", "fs"})
    EXPECT_EQ(Corner::parse(std::string(process) + "_025C_1v80").process, process);
  EXPECT_THROW(Corner::parse("ll_025C_1v80"), CornerError);
}

// Limits accepted, one step past each refused with the range named
TEST(Corner, SupplyAndTemperatureRanges)
{
  for (const char *name : {"tt_025C_0v30", "tt_025C_2v20", "tt_n40C_1v80", "tt_125C_1v80"})
    EXPECT_NO_THROW(Corner::parse(name)) << name;

  struct Refused { const char *name; const char *words; };
  for (const Refused &refused : {Refused{"tt_025C_0v29", "supply 0.29 V is outside 0.30 V to 2.20 V"},
                                 Refused{"tt_025C_2v21", "supply 2.21 V is outside"},
                                 Refused{"tt_025C_9v99", "supply 9.99 V is outside"},
                                 Refused{"tt_n41C_1v80", "temperature -41 C is outside -40 C to 125 C"},
                                 Refused{"tt_126C_1v80", "temperature 126 C is outside"},
                                 Refused{"tt_999C_1v80", "temperature 999 C is outside"}}) {
    try {
      Corner::parse(refused.name);
      ADD_FAILURE() << refused.name << " accepted";
    } catch (const CornerError &error) {
      std::string message = error.what();
      EXPECT_NE(message.find(refused.name), std::string::npos) << message;
      EXPECT_NE(message.find(refused.words), std::string::npos) << message;
    }
  }
}

TEST(Kit, UnknownKitRejected)
{
  try {
    Kit::find("nokit", "/opt/pdk");
    FAIL() << "nokit accepted";
  } catch (const CornerError &error) {
    EXPECT_NE(std::string(error.what()).find("unknown kit 'nokit'"), std::string::npos);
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
