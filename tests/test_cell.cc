// ============================================================================
// test_cell.cc  cell templates, subckt ports and macro areas
// ============================================================================

#include <gtest/gtest.h>

#include <cstdlib>

#include "char/cell.h"
#include "char/netlist.h"
#include "paths.h"

using namespace acvex;


TEST(CellTemplate, Xor2)
{
  CellTemplate cell = CellTemplate::readFile(sourcePath("cells/xor2_1.lib"));
  EXPECT_EQ(cell.name, "sky130_fd_sc_hd__xor2_1");
  EXPECT_EQ(cell.inputs, (std::vector<std::string>{"A", "B"}));
  ASSERT_EQ(cell.outputs.size(), 1u);
  EXPECT_EQ(cell.outputs[0].name, "X");
  EXPECT_EQ(cell.supply("primary_power").name, "VPWR");
  EXPECT_EQ(cell.supply("primary_power").related_bias_pin, "VPB");
  EXPECT_EQ(cell.supply("pwell").name, "VNB");
  EXPECT_TRUE(cell.supply("nwell").isPower());
  EXPECT_FALSE(cell.supply("primary_ground").isPower());
}

TEST(CellTemplate, EveryCommittedTemplateReads)
{
  for (const char *name : {"inv_1", "nand2_1", "xor2_1"})
    EXPECT_NO_THROW(CellTemplate::readFile(sourcePath(std::string("cells/") + name + ".lib"))) << name;
}

TEST(CellTemplate, BadTemplatesFail)
{
  for (const char *name : {"cell_bad_direction.lib", "cell_unknown_pin.lib",
                           "cell_missing_pwell.lib", "cell_garbled.lib", "absent.lib"}) {
    std::string path = casePath(name);
    try {
      CellTemplate::readFile(path);
      ADD_FAILURE() << name << " accepted";
    } catch (const CellError &error) {
      EXPECT_NE(std::string(error.what()).find(name), std::string::npos) << error.what();
    }
  }
}

TEST(Netlist, SubcktPorts)
{
  std::string path = casePath("ports.spice");
  EXPECT_EQ(readSubcktPorts(path, "sky130_fd_sc_hd__inv_1"),
            (std::vector<std::string>{"A", "VGND", "VNB", "VPB", "VPWR", "Y"}));
  EXPECT_THROW(readSubcktPorts(path, "empty_ports"), NetlistError);
  EXPECT_THROW(readSubcktPorts(path, "sky130_fd_sc_hd__nand2_1"), NetlistError);
  EXPECT_THROW(readSubcktPorts(path + ".absent", "sky130_fd_sc_hd__inv_1"), NetlistError);
}

TEST(Netlist, KitPortsAndArea)
{
  EXPECT_EQ(readSubcktPorts(kitPath("spice", "sky130_fd_sc_hd.spice"), "sky130_fd_sc_hd__nand2_1"),
            (std::vector<std::string>{"A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"}));
  // 1.38 um by 2.72 um
  EXPECT_NEAR(readMacroArea(kitPath("lef", "sky130_fd_sc_hd.lef"), "sky130_fd_sc_hd__inv_1"), 3.7536, 1e-9);
}

TEST(Netlist, GarbledSizeFails)
{
  std::string path = casePath("garbled_size.lef");
  try {
    readMacroArea(path, "sky130_fd_sc_hd__inv_1");
    FAIL() << "garbled SIZE accepted";
  } catch (const NetlistError &error) {
    EXPECT_NE(std::string(error.what()).find("garbled_size.lef:7"), std::string::npos)
      << error.what();
  }
  EXPECT_THROW(readMacroArea(path, "sky130_fd_sc_hd__nand2_1"), NetlistError);
}

TEST(CellFootprint, DriveSuffixRemoved)
{
  EXPECT_EQ(cellFootprint("sky130_fd_sc_hd__inv_1"), "sky130_fd_sc_hd__inv");
  EXPECT_EQ(cellFootprint("sky130_fd_sc_hd__nand2_1"), "sky130_fd_sc_hd__nand2");
  EXPECT_EQ(cellFootprint("sky130_fd_sc_hd__o21ai_0"), "sky130_fd_sc_hd__o21ai");
  EXPECT_EQ(cellFootprint("sky130_fd_sc_hd__dfrtp_2"), "sky130_fd_sc_hd__dfrtp");
  for (const char *name : {"sky130_fd_sc_hd__conb", "sky130_fd_sc_hd__inv_", "sky130_fd_sc_hd__inv_x",
                           "sky130_fd_sc_hd___1", "", "1"})
    EXPECT_THROW(cellFootprint(name), CellError) << name;
}
