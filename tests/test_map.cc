// ============================================================================
// test_map.cc  mapping check: libraries, logs and netlists
// ============================================================================

#include <gtest/gtest.h>

#include <fstream>
#include <sstream>

#include "char/netlist.h"
#include "map/mapcheck.h"
#include "map/script.h"
#include "map_test.h"
#include "paths.h"

using namespace acvex;

namespace {

std::string readCase(const std::string &name)
{
  return readText(casePath(name));
}

double lefArea(const std::string &cell)
{
  return readMacroArea(kitPath("lef", "sky130_fd_sc_hd.lef"), "sky130_fd_sc_hd__" + cell);
}

} // namespace

// ----------------------------------------------------------------------------
// library cells

TEST(MapLibrary, LogicCellsAreCombinational)
{
  MappingLibrary library = MappingLibrary::read(casePath("map_logic_untimed.lib"));
  EXPECT_EQ(library.cells().size(), 4u);
  EXPECT_EQ(library.combinationalCount(), 4);
  EXPECT_EQ(library.sequentialCount(), 0);
  EXPECT_FALSE(library.hasFlipFlop());
  for (const auto &[name, cell] : library.cells()) {
    ASSERT_TRUE(cell.has_area) << name;
    EXPECT_NEAR(cell.area, lefArea(name.substr(name.rfind("__") + 2)), 1e-9) << name;
  }
}

TEST(MapLibrary, RegisterCellIsSequential)
{
  MappingLibrary library = MappingLibrary::read(casePath("map_registers_only.lib"));
  const LibraryCell *cell = library.findCell("sky130_fd_sc_hd__dfxtp_1");
  ASSERT_NE(cell, nullptr);
  EXPECT_TRUE(cell->sequential);
  EXPECT_TRUE(cell->flip_flop);
  EXPECT_FALSE(cell->combinational);
  EXPECT_EQ(library.combinationalCount(), 0);
  EXPECT_NEAR(cell->area, lefArea("dfxtp_1"), 1e-9);
  EXPECT_NEAR(cell->area, 20.0192, 1e-9);
}

TEST(MapLibrary, WrittenLibraryCellsAreCombinational)
{
  MappingLibrary library = MappingLibrary::read(casePath("map_no_index.lib"));
  EXPECT_EQ(library.combinationalCount(), 3);
  EXPECT_NE(library.findCell("sky130_fd_sc_hd__xor2_1"), nullptr);
}

TEST(MapLibrary, MissingFileNamesTheFile)
{
  std::string path = casePath("map_absent.lib");
  std::string message = mapErrorOf([&] { MappingLibrary::read(path); });
  EXPECT_EQ(message, path + ": cannot open file");
}

TEST(MapLibrary, GarbledFileNamesFileAndLine)
{
  std::string path = casePath("garbled_unterminated.lib");
  std::string message = mapErrorOf([&] { MappingLibrary::read(path); });
  EXPECT_EQ(message.rfind(path + ":9: ", 0), 0u) << message;
}

// ----------------------------------------------------------------------------
// Yosys log

TEST(MapLog, CleanLogPasses)
{
  EXPECT_FALSE(findYosysProblem(readCase("map_yosys_good.txt"), 1));
}

TEST(MapLog, WarningLineFails)
{
  std::optional<LogLine> problem = findYosysProblem(readCase("map_yosys_undriven.txt"), 1);
  ASSERT_TRUE(problem);
  EXPECT_EQ(problem->number, 10);
  EXPECT_EQ(problem->text, "Warning: Wire alu8.\\result [8] is used but has no driver.");
}

TEST(MapLog, LineNumbersContinueFromFirstLine)
{
  std::optional<LogLine> problem = findYosysProblem("a\nb\nWarning: x\n", 101);
  ASSERT_TRUE(problem);
  EXPECT_EQ(problem->number, 103);
}

// ABC's warning on a combinational network is not waived either
TEST(MapLog, ErrorsAndAbcWarningsFail)
{
  EXPECT_TRUE(findYosysProblem("ERROR: ABC failed with status B\n", 1));
  EXPECT_TRUE(findYosysProblem("ABC: Error: cannot read library\n", 1));
  EXPECT_TRUE(findYosysProblem(
    "ABC: Warning: The network is combinational (run \"fraig\" or \"fraig_sweep\").\n", 1));
}

TEST(MapLog, StatAreaIsRead)
{
  EXPECT_DOUBLE_EQ(findStatArea(readCase("map_yosys_good.txt"), "alu8", "good.txt", 1), 344.08);
}

TEST(MapLog, MissingStatSectionFails)
{
  std::string message = mapErrorOf([] {
    findStatArea(readCase("map_yosys_undriven.txt"), "alu8", "undriven.txt", 1);
  });
  EXPECT_EQ(message, "undriven.txt: no stat chip area for module alu8 after line 1");
  message = mapErrorOf([] {
    findStatArea(readCase("map_yosys_good.txt"), "alu8_reg", "good.txt", 1);
  });
  EXPECT_NE(message.find("no stat chip area for module alu8_reg"), std::string::npos);
}

// ----------------------------------------------------------------------------
// ABC read

TEST(MapAbcRead, LibraryLineGivesCellCount)
{
  std::string text = "======== ABC command line \"read_lib x.lib\"\n"
                     "Library \"x\" from \"x.lib\" has 4 cells (0 skipped: 0 seq).\n";
  EXPECT_EQ(checkAbcRead(text, "x.lib", "abc.log", 1), 4);
}

TEST(MapAbcRead, MissingBufferWarningFails)
{
  std::string message = mapErrorOf([] {
    checkAbcRead(readCase("map_abc_no_buffer.txt"), "no_buffer.lib", "abc.log", 1);
  });
  EXPECT_EQ(message, "no_buffer.lib: ABC read_lib: abc.log:6: Warnings: genlib library "
                     "reader cannot detect the buffer gate.");
}

TEST(MapAbcRead, NoLibraryLineFails)
{
  std::string message = mapErrorOf([] { checkAbcRead("", "x.lib", "abc.log", 1); });
  EXPECT_EQ(message, "x.lib: ABC read_lib printed no 'Library ... has N cells' line; see abc.log");
  message = mapErrorOf([] {
    checkAbcRead("Library \"x\" from \"x.lib\" has 0 cells (1 skipped: 1 seq).\n",
                 "x.lib", "abc.log", 1);
  });
  EXPECT_EQ(message, "x.lib: ABC read_lib found no cell that it can use; see abc.log");
}

TEST(MapAbcRead, ErrorLineFails)
{
  std::string message = mapErrorOf([] {
    checkAbcRead("Error: Templates are not defined.\n"
                 "Library \"x\" from \"x.lib\" has 4 cells.\n", "x.lib", "abc.log", 1);
  });
  EXPECT_EQ(message, "x.lib: ABC read_lib: abc.log:1: Error: Templates are not defined.");
}

// ----------------------------------------------------------------------------
// netlist cells

class MapNetlist : public ::testing::Test
{
protected:
  void SetUp() override
  {
    library_ = MappingLibrary::read(casePath("map_logic_untimed.lib"));
    std::ifstream stream(casePath("map_netlists.json"));
    netlist_ = nlohmann::json::parse(stream);
  }

  std::string errorFor(const std::string &top)
  {
    return mapErrorOf([&] { countNetlistCells(netlist_, top, {&library_}, "n.json"); });
  }

  MappingLibrary library_;
  nlohmann::json netlist_;
};

TEST_F(MapNetlist, CellsAndAreaAreCounted)
{
  DesignCount count = countNetlistCells(netlist_, "good", {&library_}, "n.json");
  EXPECT_EQ(count.total, 3);
  EXPECT_EQ(count.cells["sky130_fd_sc_hd__inv_1"], 2);
  EXPECT_EQ(count.cells["sky130_fd_sc_hd__nand2_1"], 1);
  EXPECT_NEAR(count.area, 3 * 3.7536, 1e-9);
}

TEST_F(MapNetlist, CellMissingFromLibraryIsNamed)
{
  EXPECT_EQ(errorFor("unknown_cell"),
            "n.json: module unknown_cell instance u2 is a sky130_fd_sc_hd__nand3_1, "
            "which is not a cell of " + casePath("map_logic_untimed.lib"));
}

TEST_F(MapNetlist, UnmappedInternalCellIsNamed)
{
  EXPECT_EQ(errorFor("internal_cell"),
            "n.json: module internal_cell instance u2 is a $_DFF_P_ (a Yosys internal cell "
            "left unmapped), which is not a cell of " + casePath("map_logic_untimed.lib"));
}

TEST_F(MapNetlist, EmptyOrMissingModuleFails)
{
  EXPECT_EQ(errorFor("empty"), "n.json: module empty holds no cell");
  EXPECT_EQ(errorFor("alu8"), "n.json: no module alu8");
}

TEST_F(MapNetlist, SecondLibraryCellsCount)
{
  MappingLibrary registers = MappingLibrary::read(casePath("map_registers_only.lib"));
  nlohmann::json netlist = {{"modules", {{"top", {{"cells", {
    {"q", {{"type", "sky130_fd_sc_hd__dfxtp_1"}}},
    {"y", {{"type", "sky130_fd_sc_hd__inv_1"}}}}}}}}}};
  DesignCount count = countNetlistCells(netlist, "top", {&library_, &registers}, "n.json");
  EXPECT_EQ(count.total, 2);
  EXPECT_NEAR(count.area, 20.0192 + 3.7536, 1e-9);
}

TEST_F(MapNetlist, MalformedNetlistFails)
{
  nlohmann::json netlist = {{"modules", {{"top", {{"cells", {{"u1", {{"kind", "x"}}}}}}}}}};
  std::string message = mapErrorOf([&] {
    countNetlistCells(netlist, "top", {&library_}, "n.json");
  });
  EXPECT_EQ(message.rfind("n.json: ", 0), 0u) << message;
  EXPECT_NE(message.find("type"), std::string::npos) << message;
}

// ----------------------------------------------------------------------------
// script template

TEST(MapScript, TemplateFieldsAreKnown)
{
  ScriptTemplate script = ScriptTemplate::readFile(sourcePath("synth/map.ys"));
  std::vector<std::string> expected = {"json", "logic_lib", "register_lib", "rtl", "top",
                                       "verilog"};
  EXPECT_EQ(script.fieldNames(), expected);
}

TEST(MapScript, MissingOrUnusedFieldFails)
{
  ScriptTemplate script("# label\nabc -liberty {logic_lib}\n", "t.ys");
  EXPECT_EQ(script.fill({{"logic_lib", "a.lib"}}), "# label\nabc -liberty a.lib\n");
  try {
    script.fill({});
    ADD_FAILURE() << "no error for a missing field";
  }
  catch (const ScriptError &error) {
    EXPECT_STREQ(error.what(), "t.ys:2: field {logic_lib} has no value");
  }
  try {
    script.fill({{"logic_lib", "a.lib"}, {"top", "alu8"}});
    ADD_FAILURE() << "no error for an unused field";
  }
  catch (const ScriptError &error) {
    EXPECT_STREQ(error.what(), "t.ys: value given for {top}, which the template does not hold");
  }
}
