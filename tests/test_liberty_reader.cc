// ============================================================================
// test_liberty_reader.cc  Liberty reader on good and garbled files
// ============================================================================

#include <cstdlib>
#include <string>

#include <gtest/gtest.h>

#include "liberty/reader.h"
#include "paths.h"

namespace acvex {
namespace {


void expectError(const std::string &path, int line, const std::string &words)
{
  try {
    readLibertyFile(path);
    ADD_FAILURE() << path << " was read without an error";
  }
  catch (const LibertyError &error) {
    std::string message = error.what();
    std::string prefix = path + ":" + std::to_string(line) + ": ";
    EXPECT_EQ(error.file(), path);
    EXPECT_EQ(error.line(), line) << message;
    EXPECT_EQ(message.compare(0, prefix.size(), prefix), 0) << message;
    EXPECT_NE(message.find(words), std::string::npos) << message;
  }
}

int textErrorLine(const std::string &text)
{
  try {
    readLibertyText(text, "inline.lib");
  }
  catch (const LibertyError &error) {
    EXPECT_EQ(error.file(), "inline.lib");
    return error.line();
  }
  return 0;
}

// ----------------------------------------------------------------------------
// garbled input

TEST(LibertyReader, UnterminatedStringNamesItsLine)
{
  expectError(casePath("garbled_unterminated.lib"), 9, "unterminated string");
}

TEST(LibertyReader, MissingBraceNamesLastLine)
{
  expectError(casePath("garbled_missing_brace.lib"), 14,
              "library (garbled) opened at line 4, missing '}'");
}

TEST(LibertyReader, StrayTokenNamesItsLine)
{
  expectError(casePath("garbled_stray_token.lib"), 9,
              "after 'direction' in pin (A), found 'input'");
}

TEST(LibertyReader, OtherGarbledText)
{
  EXPECT_EQ(textErrorLine("library (a) {\n  x : 1 ;\n/* open\n\n}\n"), 3);
  EXPECT_EQ(textErrorLine("library (a) {\n  x : 1 ;\n}\ncell (b) {\n}\n"), 4);
  EXPECT_EQ(textErrorLine("library (a) {\n  x : 1 ;\n  ;\n}\n"), 3);
  EXPECT_EQ(textErrorLine("library (a) {\n  v (1,\n 2 ;\n}\n"), 3);
  EXPECT_EQ(textErrorLine("library (a) {\n  x : ;\n}\n"), 2);
  EXPECT_EQ(textErrorLine("\n// nothing here\n"), 2);
  EXPECT_THROW(readLibertyFile(casePath("no_such_file.lib")), LibertyError);
}

// ----------------------------------------------------------------------------
// well-formed input

TEST(LibertyReader, SmallLibrary)
{
  std::string path = casePath("small_library.lib");
  auto library = readLibertyFile(path);
  EXPECT_EQ(library->type, "library");
  ASSERT_EQ(library->names.size(), 1u);
  EXPECT_EQ(library->names[0], "small");
  EXPECT_EQ(library->file, path);
  EXPECT_EQ(library->line, 4);

  const LibertyAttribute *define = library->findAttribute("define");
  ASSERT_NE(define, nullptr);
  EXPECT_TRUE(define->complex);
  EXPECT_EQ(define->values,
            (std::vector<std::string>{"drive_class", "cell", "string"}));

  const LibertyAttribute *time_unit = library->findAttribute("time_unit");
  ASSERT_NE(time_unit, nullptr);
  EXPECT_FALSE(time_unit->complex);
  EXPECT_EQ(time_unit->values, std::vector<std::string>{"1ns"});
  EXPECT_EQ(time_unit->line, 7);
  EXPECT_EQ(library->findAttribute("capacitive_load_unit")->values,
            (std::vector<std::string>{"1", "pf"}));

  const LibertyGroup *wire_load = library->findGroup("wire_load", "tiny");
  ASSERT_NE(wire_load, nullptr);
  EXPECT_EQ(wire_load->findAttribute("fanout_length")->values,
            (std::vector<std::string>{"1", "23.27"}));

  EXPECT_EQ(library->groupsOfType("cell").size(), 2u);
  EXPECT_NE(library->findGroup("cell", "inv_1"), nullptr);
  EXPECT_EQ(library->findGroup("cell", "nand2_1"), nullptr);
  const LibertyGroup *cell = library->findGroup("cell");
  ASSERT_NE(cell, nullptr);
  EXPECT_EQ(cell->names[0], "buf_1");
  EXPECT_EQ(cell->findAttribute("area")->values[0], "3.75");
  EXPECT_EQ(cell->findAttribute("drive_class")->values[0], "weak");
  EXPECT_NE(cell->findGroup("bus", "D[1:0]"), nullptr);

  const LibertyGroup *timing = cell->findGroup("pin", "X")->findGroup("timing");
  ASSERT_NE(timing, nullptr);
  EXPECT_TRUE(timing->names.empty());
  const LibertyGroup *rise = timing->findGroup("cell_rise", "delay_2x3");
  ASSERT_NE(rise, nullptr);
  const LibertyAttribute *values = rise->findAttribute("values");
  ASSERT_NE(values, nullptr);
  ASSERT_EQ(values->values.size(), 2u);
  EXPECT_EQ(values->values[0], "0.05, 0.09, 0.41");
  EXPECT_EQ(values->values[1], "0.07, 0.12, 0.45");
  EXPECT_EQ(values->line, 38);

  // line count carried across the continuation
  const LibertyGroup *transition = timing->findGroup("rise_transition");
  ASSERT_NE(transition, nullptr);
  EXPECT_EQ(transition->line, 41);
  EXPECT_EQ(library->findGroup("cell", "inv_1")->line, 48);
}

TEST(LibertyReader, HeaderOnlyStopsBeforeCells)
{
  std::string text =
    "library (a) {\n"
    "  nom_voltage : 1.8 ;\n"
    "  cell (b) {\n"
    "    area : 1 ;\n";
  auto library = readLibertyText(text, "inline.lib", true);
  EXPECT_NE(library->findAttribute("nom_voltage"), nullptr);
  EXPECT_TRUE(library->groups.empty());
  EXPECT_THROW(readLibertyText(text, "inline.lib"), LibertyError);
}

TEST(LibertyReader, KitLibraryWhole)
{
  std::string path = kitLibertyPath();
  auto library = readLibertyFile(path);
  EXPECT_EQ(library->names[0], "sky130_fd_sc_hd__tt_025C_1v80");
  EXPECT_GT(library->groupsOfType("cell").size(), 300u);
  EXPECT_NE(library->findGroup("cell", "sky130_fd_sc_hd__inv_1"), nullptr);

  const LibertyGroup *waveform = library->findGroup("normalized_driver_waveform");
  ASSERT_NE(waveform, nullptr);
  const LibertyAttribute *values = waveform->findAttribute("values");
  ASSERT_NE(values, nullptr);
  EXPECT_EQ(values->values.size(), 8u);

  auto header = readLibertyFile(path, true);
  EXPECT_TRUE(header->groupsOfType("cell").empty());
  EXPECT_NE(header->findGroup("operating_conditions", "tt_025C_1v80"), nullptr);
}

} // namespace
} // namespace acvex
