// ============================================================================
// test_map_run.cc  mapping check runs of Yosys, ABC and acvex map
// ============================================================================

#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>
#include <sstream>

#include "map/mapcheck.h"
#include "map/process.h"
#include "map_test.h"
#include "paths.h"

using namespace acvex;

namespace fs = std::filesystem;

namespace {

// A fresh output folder under build/check/map for one test.
std::string freshFolder(const std::string &name)
{
  std::string folder = sourcePath("build/check/map/" + name);
  fs::remove_all(folder);
  fs::create_directories(folder);
  return folder;
}

MapOptions optionsFor(const std::string &library, const std::string &folder)
{
  MapOptions options;
  options.library = library;
  options.out_folder = folder;
  options.rtl_folder = sourcePath("rtl");
  options.script = sourcePath("synth/map.ys");
  options.equiv_script = sourcePath("synth/equiv.ys");
  return options;
}

bool contains(const std::string &text, const std::string &part)
{
  return text.find(part) != std::string::npos;
}

// The text of a case library with cell NAME's group taken out.
std::string withoutCell(const std::string &text, const std::string &name)
{
  size_t begin = text.find("  cell (\"" + name + "\")");
  size_t end = text.find("\n  cell (", begin + 1);
  if (begin == std::string::npos || end == std::string::npos)
    throw std::runtime_error("no cell " + name + " to take out");
  return text.substr(0, begin) + text.substr(end + 1);
}

} // namespace

// ----------------------------------------------------------------------------
// failing libraries

// The previous release's library has templates without index lines.
TEST(MapRun, TemplateWithoutIndexFailsOnAbcCrash)
{
  std::string folder = freshFolder("no_index");
  std::string library = casePath("map_no_index.lib");
  std::string message = mapErrorOf([&] { runMapCheck(optionsFor(library, folder)); });
  EXPECT_EQ(message, library + ": yosys-abc read_lib killed by signal 11 (Segmentation fault) "
                     "with no output; see " + folder + "/abc.log");
  EXPECT_FALSE(fs::exists(folder + "/summary.json"));
}

TEST(MapRun, MissingLibraryFails)
{
  std::string folder = freshFolder("missing");
  std::string library = casePath("map_absent.lib");
  std::string message = mapErrorOf([&] { runMapCheck(optionsFor(library, folder)); });
  EXPECT_EQ(message, library + ": cannot open file");
  EXPECT_FALSE(fs::exists(folder + "/summary.json"));
}

TEST(MapRun, LibraryWithoutBufferFailsAbcRead)
{
  std::string folder = freshFolder("no_buffer");
  std::string library = folder + "/no_buffer.lib";
  std::ofstream(library) << withoutCell(readText(casePath("map_logic_registers.lib")),
                                        "sky130_fd_sc_hd__buf_1");
  std::string message = mapErrorOf([&] { runMapCheck(optionsFor(library, folder)); });
  EXPECT_EQ(message, library + ": ABC read_lib: " + folder + "/abc.log:3: Warnings: genlib "
                     "library reader cannot detect the buffer gate.");
}

// ABC inside Yosys dies on a library without a buffer as well. A stand-in
// for yosys-abc passes the library on, so that the Yosys run is judged.
TEST(MapRun, AbcCrashInsideYosysFails)
{
  std::string folder = freshFolder("abc_crash");
  std::string library = folder + "/no_buffer.lib";
  std::ofstream(library) << withoutCell(readText(casePath("map_logic_registers.lib")),
                                        "sky130_fd_sc_hd__buf_1");
  std::string stand_in = folder + "/abc_read.sh";
  std::ofstream(stand_in) << "#!/bin/sh\necho 'Library \"x\" from \"x.lib\" has 3 cells'\n";
  fs::permissions(stand_in, fs::perms::owner_all);

  MapOptions options = optionsFor(library, folder);
  options.yosys_abc = stand_in;
  std::string message = mapErrorOf([&] { runMapCheck(options); });
  std::string prefix = library + ": yosys mapping adder8 exit status 1, " + folder + "/yosys.log:";
  EXPECT_EQ(message.rfind(prefix, 0), 0u) << message;
  EXPECT_TRUE(contains(message, ": ERROR: ABC failed with status B")) << message;
}

TEST(MapRun, MissingToolFails)
{
  std::string folder = freshFolder("missing_tool");
  MapOptions options = optionsFor(casePath("map_logic_registers.lib"), folder);
  options.yosys_abc = "acvex-absent-tool";
  std::string message = mapErrorOf([&] { runMapCheck(options); });
  EXPECT_EQ(message, options.library + ": yosys-abc read_lib could not be started "
                     "(acvex-absent-tool: No such file or directory) with no output; see " +
                     folder + "/abc.log");
}

TEST(MapRun, MissingDesignFails)
{
  std::string folder = freshFolder("missing_design");
  MapOptions options = optionsFor(casePath("map_logic_registers.lib"), folder);
  options.rtl_folder = folder;
  std::string message = mapErrorOf([&] { runMapCheck(options); });
  EXPECT_EQ(message, folder + "/adder8.v: cannot read the design");
}

// An implicitly declared wire draws a warning from the Verilog frontend.
TEST(MapRun, YosysWarningFails)
{
  std::string folder = freshFolder("yosys_warning");
  std::string rtl = freshFolder("yosys_warning_rtl");
  std::ofstream(rtl + "/adder8.v") <<
    "module adder8 (input clock, input [7:0] a, input [7:0] b, output reg [8:0] sum);\n"
    "  assign carry = a[0] & b[0];\n"
    "  always @(posedge clock) sum <= a + b + carry;\n"
    "endmodule\n";
  MapOptions options = optionsFor(casePath("map_logic_registers.lib"), folder);
  options.rtl_folder = rtl;
  std::string message = mapErrorOf([&] { runMapCheck(options); });
  std::string prefix = options.library + ": yosys mapping adder8: " + folder + "/yosys.log:";
  EXPECT_EQ(message.rfind(prefix, 0), 0u) << message;
  EXPECT_TRUE(contains(message, ": Warning: Identifier `\\carry' is implicitly declared."))
    << message;
  EXPECT_FALSE(fs::exists(folder + "/summary.json"));
}

// A run that writes no netlist or no stat section cannot be judged.
TEST(MapRun, UndecidedRunFails)
{
  std::string folder = freshFolder("undecided");
  std::string script = readText(sourcePath("synth/map.ys"));
  std::string library = casePath("map_logic_registers.lib");

  std::string no_json = script;
  no_json.replace(no_json.find("write_json {json}"), 17, "# {json}");
  std::ofstream(folder + "/no_json.ys") << no_json;
  MapOptions options = optionsFor(library, folder);
  options.script = folder + "/no_json.ys";
  EXPECT_EQ(mapErrorOf([&] { runMapCheck(options); }),
            library + ": yosys mapping adder8: Yosys wrote no netlist " + folder +
            "/adder8.json");

  std::string no_stat = script;
  std::string stat = "stat -liberty {logic_lib} -liberty {register_lib}";
  no_stat.replace(no_stat.find(stat), stat.size(), "");
  std::ofstream(folder + "/no_stat.ys") << no_stat;
  options.script = folder + "/no_stat.ys";
  std::string message = mapErrorOf([&] { runMapCheck(options); });
  EXPECT_EQ(message.rfind(folder + "/yosys.log: no stat chip area for module adder8 after line ", 0),
            0u) << message;
  EXPECT_FALSE(fs::exists(folder + "/summary.json"));
}

// ----------------------------------------------------------------------------
// passing libraries

TEST(MapRun, LogicAndFlipFlopLibraryMapsBothDesigns)
{
  std::string folder = freshFolder("logic_and_registers");
  std::string library = casePath("map_logic_registers.lib");
  MapResult result = runMapCheck(optionsFor(library, folder));
  ASSERT_EQ(result.designs.size(), 2u);
  EXPECT_TRUE(result.notes.empty());

  // a, b and the 9-bit sum; a, b and the 8-bit result
  const DesignCount &adder = result.designs[0];
  EXPECT_EQ(adder.design, "adder8");
  EXPECT_EQ(adder.cells.at("sky130_fd_sc_hd__dfxtp_1"), 25);
  EXPECT_GT(adder.total, 40);
  const DesignCount &unit = result.designs[1];
  EXPECT_EQ(unit.design, "xor8");
  EXPECT_EQ(unit.cells.at("sky130_fd_sc_hd__dfxtp_1"), 24);
  EXPECT_EQ(unit.cells.at("sky130_fd_sc_hd__xor2_1"), 8);

  nlohmann::json summary = nlohmann::json::parse(readText(folder + "/summary.json"));
  EXPECT_EQ(summary["library"], library);
  EXPECT_EQ(summary["designs"][0]["cell_count"], adder.total);
  EXPECT_TRUE(fs::exists(folder + "/adder8.v"));
  EXPECT_TRUE(fs::exists(folder + "/xor8.json"));
  EXPECT_FALSE(contains(readText(folder + "/adder8.ys"), "{"));
  EXPECT_FALSE(contains(readText(folder + "/xor8_equiv.ys"), "{"));
  EXPECT_TRUE(contains(readText(folder + "/equiv.log"), "Induction step proven: SUCCESS!"));
  EXPECT_EQ(formatMapLine(result, adder).rfind("map: " + library + " adder8 " +
                                               std::to_string(adder.total) + " cells (", 0),
            0u);
}

TEST(MapRun, LogicOnlyLibraryFails)
{
  std::string folder = freshFolder("logic_only");
  std::string library = casePath("map_logic_untimed.lib");
  std::string message = mapErrorOf([&] { runMapCheck(optionsFor(library, folder)); });
  EXPECT_EQ(message, library + ": holds no flip-flop, so the registered designs cannot be "
                     "mapped onto it");
  EXPECT_FALSE(fs::exists(folder + "/summary.json"));
}

// A design whose RTL instantiates a kit cell that the library lacks
TEST(MapRun, CellOutsideTheSetFails)
{
  std::string folder = freshFolder("outside_cell");
  MapOptions options = optionsFor(casePath("map_logic_registers.lib"), folder);
  options.rtl_folder = sourcePath("tests/cases");
  options.designs = {"map_outside_cell"};
  std::string message = mapErrorOf([&] { runMapCheck(options); });
  std::string prefix = options.library + ": yosys mapping map_outside_cell exit status 1, " +
                       folder + "/yosys.log:";
  EXPECT_EQ(message.rfind(prefix, 0), 0u) << message;
  EXPECT_TRUE(contains(message, "ERROR: Module `\\sky130_fd_sc_hd__and2_1' referenced in "
                                "module `\\map_outside_cell' in cell `\\gate' is not part of "
                                "the design.")) << message;
  EXPECT_FALSE(fs::exists(folder + "/summary.json"));
}

// ----------------------------------------------------------------------------
// equivalence

// A design whose first operand register takes a[1] instead of a[0], mapped
// and then proved against the right RTL
TEST(MapEquivalence, MiswiredRegisterFails)
{
  std::string folder = freshFolder("equiv_miswired");
  MapOptions options = optionsFor(casePath("map_logic_registers.lib"), folder);
  options.designs = {"xor8"};
  std::string design = readText(sourcePath("rtl/xor8.v"));
  std::string wiring = "a_q    <= a;";
  ASSERT_NE(design.find(wiring), std::string::npos);
  design.replace(design.find(wiring), wiring.size(), "a_q    <= {a[7:1], a[1]};");
  std::ofstream(folder + "/xor8_miswired.v") << design;
  std::string script = readText(sourcePath("synth/map.ys"));
  std::string read = "read_verilog {rtl}";
  script.replace(script.find(read), read.size(),
                 "# {rtl}\nread_verilog " + folder + "/xor8_miswired.v");
  options.script = folder + "/miswired.ys";
  std::ofstream(options.script) << script;
  std::string message = mapErrorOf([&] { runMapCheck(options); });
  EXPECT_TRUE(contains(message, "xor8")) << message;
  EXPECT_TRUE(contains(message, folder + "/equiv.log:")) << message;
  EXPECT_FALSE(fs::exists(folder + "/summary.json"));
}

TEST(MapEquivalence, InductionLimitFails)
{
  std::string folder = freshFolder("equiv_limit");
  std::string script = readText(sourcePath("synth/equiv.ys"));
  std::string limit = "-maxsteps 8";
  script.replace(script.find(limit), limit.size(), "-maxsteps 1");
  std::ofstream(folder + "/equiv_one.ys") << script;
  MapOptions options = optionsFor(casePath("map_logic_registers.lib"), folder);
  options.designs = {"xor8"};
  options.equiv_script = folder + "/equiv_one.ys";
  std::string message = mapErrorOf([&] { runMapCheck(options); });
  EXPECT_EQ(message.rfind(options.library + ": equivalence of xor8 exit status 1, " + folder +
                          "/equiv.log:", 0), 0u) << message;
  EXPECT_TRUE(contains(message, "ERROR: Called with -verify and proof did fail!")) << message;
}

TEST(MapEquivalence, LogJudgement)
{
  EXPECT_NO_THROW(checkEquivalenceLog("Base case for induction length 2 proven.\n"
                                      "Induction step proven: SUCCESS!\n", "adder8", "e.log", 1));
  EXPECT_EQ(mapErrorOf([] {
              checkEquivalenceLog("SAT temporal induction proof finished - model found for "
                                  "base case: FAIL!\nInduction step proven: SUCCESS!\n",
                                  "adder8", "e.log", 10);
            }),
            "e.log:10: adder8 differs from its RTL: SAT temporal induction proof finished - "
            "model found for base case: FAIL!");
  EXPECT_EQ(mapErrorOf([] {
              checkEquivalenceLog("Induction step failed. Incrementing induction length.\n",
                                  "xor8", "e.log", 4);
            }),
            "e.log: xor8: no induction proof after line 4, so its equivalence with the RTL "
            "is undecided");
  EXPECT_EQ(mapErrorOf([] { checkEquivalenceLog("", "xor8", "e.log", 1); }),
            "e.log: xor8: no induction proof after line 1, so its equivalence with the RTL "
            "is undecided");
  EXPECT_EQ(mapErrorOf([] {
              checkEquivalenceLog("Warning: x\nInduction step proven: SUCCESS!\n", "xor8",
                                  "e.log", 3);
            }),
            "e.log:3: xor8: Warning: x");
}

TEST(MapRun, RegistersOnlyLibraryNeedsLogicLibrary)
{
  std::string folder = freshFolder("registers_alone");
  std::string library = casePath("map_registers_only.lib");
  try {
    runMapCheck(optionsFor(library, folder));
    ADD_FAILURE() << "registers-only library mapped without a logic library";
  }
  catch (const MapUsageError &error) {
    EXPECT_STREQ(error.what(), (library + " holds only registers, so its mapping needs "
                                "--logic-lib with the logic library of the same corner").c_str());
  }
}

TEST(MapRun, RegistersOnlyLibraryMapsThroughDfflibmap)
{
  std::string folder = freshFolder("registers");
  std::string library = casePath("map_registers_only.lib");
  MapOptions options = optionsFor(library, folder);
  options.logic_library = casePath("map_logic_untimed.lib");
  MapResult result = runMapCheck(options);

  ASSERT_EQ(result.designs.size(), 2u);
  EXPECT_EQ(result.designs[0].design, "adder8");
  EXPECT_EQ(result.designs[0].cells.at("sky130_fd_sc_hd__dfxtp_1"), 25);
  EXPECT_EQ(result.designs[1].cells.at("sky130_fd_sc_hd__dfxtp_1"), 24);
  ASSERT_EQ(result.notes.size(), 1u);
  EXPECT_EQ(result.notes[0], library + ": ABC read skipped, the library holds no "
                             "combinational cell");

  std::string script = readText(folder + "/adder8.ys");
  EXPECT_TRUE(contains(script, "dfflibmap -liberty " + library + "\n"));
  EXPECT_TRUE(contains(script, "abc -liberty " + options.logic_library + " -script "));
  EXPECT_TRUE(contains(readText(folder + "/yosys.log"),
                       "cell sky130_fd_sc_hd__dfxtp_1 (noninv, pins=3, area=20.02) is a direct "
                       "match for cell type $_DFF_P_."));
}

TEST(MapRun, LogicLibraryOptionRefusedForLogicLibrary)
{
  std::string folder = freshFolder("logic_twice");
  MapOptions options = optionsFor(casePath("map_logic_registers.lib"), folder);
  options.logic_library = casePath("map_logic_untimed.lib");
  std::string message = mapErrorOf([&] { runMapCheck(options); });
  EXPECT_EQ(message, "--logic-lib is only for a library without combinational cells, and " +
                     options.library + " holds 4");
}

// ----------------------------------------------------------------------------
// child processes

TEST(MapChild, SignalIsReported)
{
  std::string folder = freshFolder("child_signal");
  ChildResult run = runChild({"sh", "-c", "kill -SEGV $$"}, {}, folder + "/out.txt", 10.0);
  EXPECT_FALSE(run.passed());
  EXPECT_EQ(run.signal, 11);
  EXPECT_EQ(run.describe(), "killed by signal 11 (Segmentation fault)");
}

TEST(MapChild, ExitStatusIsReported)
{
  std::string folder = freshFolder("child_exit");
  ChildResult run = runChild({"sh", "-c", "exit 139"}, {}, folder + "/out.txt", 10.0);
  EXPECT_FALSE(run.passed());
  EXPECT_EQ(run.describe(), "exit status 139");
}

TEST(MapChild, TimeLimitEndsTheChild)
{
  std::string folder = freshFolder("child_time");
  ChildResult run = runChild({"sleep", "30"}, {}, folder + "/out.txt", 0.3);
  EXPECT_FALSE(run.passed());
  EXPECT_TRUE(run.timed_out);
  EXPECT_LT(run.wall_seconds, 5.0);
  EXPECT_EQ(run.describe(), "timed out after 0.3 s");
}

TEST(MapChild, EnvironmentAndLogAreSet)
{
  std::string folder = freshFolder("child_environment");
  std::string log = folder + "/out.txt";
  ChildResult run = runChild({"sh", "-c", "echo \"$TMPDIR $TERM\"; echo second >&2"},
                             {{"TMPDIR", "/tmp"}, {"TERM", "xterm"}}, log, 10.0);
  EXPECT_TRUE(run.passed()) << run.describe();
  EXPECT_EQ(readText(log), "/tmp xterm\nsecond\n");
}

// ----------------------------------------------------------------------------
// command line

TEST(MapCommand, ExitStatusFollowsTheCheck)
{
  std::string folder = freshFolder("command");
  auto run = [&](std::vector<std::string> arguments, const std::string &log) {
    arguments.insert(arguments.begin(), {ACVEX_BINARY, "map"});
    return runChild(arguments, {}, folder + "/" + log, 300.0);
  };
  std::vector<std::string> paths = {"--rtl-dir", sourcePath("rtl"), "--script",
                                    sourcePath("synth/map.ys"), "--equiv-script",
                                    sourcePath("synth/equiv.ys")};
  auto with = [&](std::vector<std::string> arguments) {
    arguments.insert(arguments.end(), paths.begin(), paths.end());
    return arguments;
  };

  ChildResult usage = run({"--out", folder + "/usage"}, "usage.txt");
  EXPECT_EQ(usage.exit_status, 2);
  EXPECT_TRUE(contains(readText(folder + "/usage.txt"), "acvex map: missing --lib"));

  ChildResult alone = run(with({"--lib", casePath("map_registers_only.lib"), "--out",
                                folder + "/alone"}), "alone.txt");
  EXPECT_EQ(alone.exit_status, 2);
  EXPECT_TRUE(contains(readText(folder + "/alone.txt"), "holds only registers"));

  ChildResult missing = run(with({"--lib", casePath("map_absent.lib"), "--out",
                                  folder + "/missing"}), "missing.txt");
  EXPECT_EQ(missing.exit_status, 1);
  EXPECT_EQ(readText(folder + "/missing.txt"),
            "acvex map: " + casePath("map_absent.lib") + ": cannot open file\n");

  ChildResult good = run(with({"--lib", casePath("map_logic_registers.lib"), "--out",
                               folder + "/good", "--designs", "xor8"}), "good.txt");
  // 24 registers of 20.0192 um2 and 8 XOR gates of 8.7584 um2
  EXPECT_EQ(good.exit_status, 0);
  EXPECT_EQ(readText(folder + "/good.txt"), "map: " + casePath("map_logic_registers.lib") +
                                                " xor8 32 cells (dfxtp_1 24, xor2_1 8), area "
                                                "550.53 um2\n");
}// Yosys caches libraries under TMPDIR. A library rewritten at the same path
// must be mapped as it now stands, not from that cache.
TEST(MapRun, RewrittenLibraryIsReadAgain)
{
  std::string folder = freshFolder("rewritten");
  std::string library = folder + "/logic.lib";
  std::string text = readText(casePath("map_logic_registers.lib"));
  std::ofstream(library) << text;
  MapResult first = runMapCheck(optionsFor(library, folder + "/first"));
  ASSERT_GT(first.designs.at(0).cells.count("sky130_fd_sc_hd__xor2_1"), 0u);

  std::ofstream(library) << withoutCell(text, "sky130_fd_sc_hd__xor2_1");
  MapResult second = runMapCheck(optionsFor(library, folder + "/second"));
  EXPECT_EQ(second.designs.at(0).cells.count("sky130_fd_sc_hd__xor2_1"), 0u);
}


