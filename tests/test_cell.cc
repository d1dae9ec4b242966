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
  for (const char *name : {"inv_1", "buf_1", "nand2_1", "xor2_1", "dfxtp_1", "dfrtp_2",
                           "sdfxtp_1", "edfxtp_1"})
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

TEST(CellTemplate, CombinationalCellIsNoRegister)
{
  CellTemplate cell = CellTemplate::readFile(sourcePath("cells/xor2_1.lib"));
  EXPECT_FALSE(cell.isRegister());
  EXPECT_TRUE(cell.clocks.empty());
  EXPECT_TRUE(cell.ff.clocked_on.empty());
}

TEST(CellTemplate, Dfxtp1)
{
  CellTemplate cell = CellTemplate::readFile(sourcePath("cells/dfxtp_1.lib"));
  EXPECT_EQ(cell.name, "sky130_fd_sc_hd__dfxtp_1");
  EXPECT_TRUE(cell.isRegister());
  EXPECT_EQ(cell.inputs, (std::vector<std::string>{"CLK", "D"}));
  EXPECT_EQ(cell.clocks, std::vector<std::string>{"CLK"});
  ASSERT_EQ(cell.outputs.size(), 1u);
  EXPECT_EQ(cell.outputs[0].name, "Q");
  EXPECT_EQ(cell.outputs[0].function, "IQ");
  EXPECT_EQ(cell.ff.state, "IQ");
  EXPECT_EQ(cell.ff.state_inverted, "IQ_N");
  EXPECT_EQ(cell.ff.clocked_on, "CLK");
  EXPECT_EQ(cell.ff.next_state, "D");
  EXPECT_EQ(cell.supply("pwell").name, "VNB");
}

// Each register template names exactly the ports of the kit's subckt
TEST(CellTemplate, RegisterPortsMatchTheKit)
{
  for (const char *name : {"dfxtp_1", "dfrtp_2", "sdfxtp_1", "edfxtp_1"}) {
    CellTemplate cell = CellTemplate::readFile(sourcePath(std::string("cells/") + name + ".lib"));
    std::vector<std::string> names = cell.inputs;
    for (const SupplyPin &supply : cell.supplies)
      names.push_back(supply.name);
    for (const OutputPin &output : cell.outputs)
      names.push_back(output.name);
    EXPECT_EQ(readSubcktPorts(kitPath("spice", "sky130_fd_sc_hd.spice"), cell.name), names)
      << name;
  }
}

TEST(CellTemplate, ClearScanAndEnableRegisters)
{
  CellTemplate clear = CellTemplate::readFile(sourcePath("cells/dfrtp_2.lib"));
  EXPECT_EQ(clear.ff.clear, "!RESET_B");
  EXPECT_EQ(clear.ff.next_state, "D");
  CellTemplate scan = CellTemplate::readFile(sourcePath("cells/sdfxtp_1.lib"));
  EXPECT_TRUE(scan.ff.clear.empty());
  EXPECT_EQ(scan.inputs, (std::vector<std::string>{"CLK", "D", "SCD", "SCE"}));
  // The enable register's next state keeps its own state
  CellTemplate enable = CellTemplate::readFile(sourcePath("cells/edfxtp_1.lib"));
  EXPECT_EQ(enable.ff.next_state, "(D&DE) | (IQ&!DE)");
}

// clock : "false" is no clock, and an output may name the inverted state
TEST(CellTemplate, RegisterWithBothOutputs)
{
  CellTemplate cell = CellTemplate::readFile(casePath("cell_register.lib"));
  EXPECT_TRUE(cell.isRegister());
  EXPECT_EQ(cell.clocks, std::vector<std::string>{"CLK"});
  ASSERT_EQ(cell.outputs.size(), 2u);
  EXPECT_EQ(cell.outputs[1].function, "IQ_N");
}

TEST(CellTemplate, BadRegisterTemplatesFailAtTheirLine)
{
  const std::vector<std::pair<const char *, const char *>> cases{
    {"cell_ff_twice.lib", ":11: "},
    {"cell_ff_one_name.lib", ":10: "},
    {"cell_ff_no_clocked_on.lib", ":10: "},
    {"cell_ff_no_next_state.lib", ":10: "},
    {"cell_ff_unmarked_clock.lib", ":10: "},
    {"cell_ff_next_state_output.lib", ":10: "},
    {"cell_ff_bad_clock.lib", ":11: "},
  };
  for (const auto &[name, line] : cases) {
    std::string path = casePath(name);
    try {
      CellTemplate::readFile(path);
      ADD_FAILURE() << name << " accepted";
    } catch (const CellError &error) {
      EXPECT_NE(std::string(error.what()).find(std::string(name) + line), std::string::npos)
        << error.what();
    }
  }
}

// Without an ff group, IQ is an unknown name
TEST(CellTemplate, StateWithoutFfFails)
{
  try {
    CellTemplate::readFile(casePath("cell_state_without_ff.lib"));
    FAIL() << "state without ff accepted";
  } catch (const CellError &error) {
    EXPECT_NE(std::string(error.what()).find("names IQ, which is not an input"),
              std::string::npos) << error.what();
  }
}

namespace {

// Error text of a register template of supplies, CLK, D and `more` inputs,
// then `body`; empty where it reads
std::string registerTextMessage(const std::string &more, const std::string &body)
{
  std::string head = "cell (c_1) { pg_pin (VGND) { pg_type : primary_ground; }\n"
                     "pg_pin (VNB) { pg_type : pwell; } pg_pin (VPB) { pg_type : nwell; }\n"
                     "pg_pin (VPWR) { pg_type : primary_power; }\n"
                     "pin (CLK) { direction : input; clock : true; }\n"
                     "pin (D) { direction : input; }" + more + "\n";
  try {
    CellTemplate::readText(head + body + "}\n", "text.lib");
  } catch (const CellError &error) {
    return error.what();
  }
  return "";
}

} // namespace

TEST(CellTemplate, RegisterTextErrors)
{
  auto message = [](const std::string &body) { return registerTextMessage("", body); };
  std::string good = "ff (IQ, IQ_N) { clocked_on : CLK; next_state : D; }\n"
                     "pin (Q) { direction : output; function : IQ; }\n";
  EXPECT_EQ(message(good), "");
  EXPECT_NE(message("ff (IQ, IQ_N, IQ_X) { clocked_on : CLK; next_state : D; }\n"
                    "pin (Q) { direction : output; function : IQ; }\n")
              .find("text.lib:6: ff needs two distinct names"), std::string::npos);
  EXPECT_NE(message("ff (IQ, IQ) { clocked_on : CLK; next_state : D; }\n"
                    "pin (Q) { direction : output; function : IQ; }\n")
              .find("text.lib:6: ff needs two distinct names"), std::string::npos);
  EXPECT_NE(message("ff (D, IQ_N) { clocked_on : CLK; next_state : D; }\n"
                    "pin (Q) { direction : output; function : D; }\n")
              .find("ff state D is also an input"), std::string::npos);
  EXPECT_NE(message("ff (Q, IQ_N) { clocked_on : CLK; next_state : D; }\n"
                    "pin (Q) { direction : output; function : Q; }\n")
              .find("ff state Q is also an output"), std::string::npos);
  EXPECT_NE(message("ff (IQ, IQ_N) { clocked_on : CLK; next_state : \"D&\"; }\n"
                    "pin (Q) { direction : output; function : IQ; }\n")
              .find("text.lib:6: ff next_state:"), std::string::npos);
  EXPECT_NE(message("ff (IQ, IQ_N) { clocked_on : CLK; next_state : D; }\n"
                    "pin (Q) { direction : output; function : IR; }\n")
              .find("names IR, which is neither an input nor the ff state"), std::string::npos);
  EXPECT_NE(message("ff (IQ, IQ_N) { clocked_on : CLK; next_state : D; }\n"
                    "pin (Q) { direction : output; function : IQ; clock : true; }\n")
              .find("text.lib:7: pin Q is a clock but no input"), std::string::npos);
}

// A clear pin that the ff group does not name, and a clear that names the
// clock, the data, no input or garbled text, each fail
TEST(CellTemplate, ClearTextErrors)
{
  auto message = [](const std::string &ff) {
    return registerTextMessage(" pin (RESET_B) { direction : input; }",
                               ff + "pin (Q) { direction : output; function : IQ; }\n");
  };
  EXPECT_EQ(message("ff (IQ, IQ_N) { clocked_on : CLK; next_state : D; clear : \"!RESET_B\"; }\n"),
            "");
  EXPECT_NE(message("ff (IQ, IQ_N) { clocked_on : CLK; next_state : D; }\n")
              .find("text.lib:6: input RESET_B is named by neither clocked_on, next_state nor "
                    "clear"),
            std::string::npos);
  for (const char *bad : {"!CLK", "!D", "!RST", "\"!RESET_B&\""}) {
    std::string text = message(std::string("ff (IQ, IQ_N) { clocked_on : CLK; next_state : D; "
                                           "clear : ") +
                               (bad[0] == '"' ? bad : std::string("\"") + bad + "\"") + "; }\n");
    EXPECT_NE(text.find("text.lib:6: ff clear"), std::string::npos) << bad << ": " << text;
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
