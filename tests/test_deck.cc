// ============================================================================
// test_deck.cc  deck templates and save lists
// ============================================================================

#include <gtest/gtest.h>

#include <algorithm>

#include "spice/deck.h"

using namespace acvex;

namespace {

const std::string source_dir = ACVEX_SOURCE_DIR;

std::map<std::string, std::string> cellFields()
{
  return {
    {"models", "/models/sky130.lib.spice"},
    {"netlist", "/netlist/inv_1.spice"},
    {"dut_ports", "p_a 0 0 vdd vdd p_y "},
    {"cell", "sky130_fd_sc_hd__inv_1"},
    {"input_sources", "vp_a p_a 0 pulse(0 0 1 10p 10p 1 2)\n"},
    {"output_loads", "cl_y p_y 0 1f\n"},
    {"process", "tt"},
    {"vdd", "1.8"},
    {"temperature", "25"},
    {"saves", saveLine({"p_a", "vp_a#branch", "p_y"})},
  };
}

} // namespace

// Design review R9: only the measured vectors are kept.
TEST(Deck, CellDeckSavesOnlyMeasuredVectors)
{
  DeckTemplate deck = DeckTemplate::readFile(source_dir + "/decks/cell.sp");
  std::vector<std::string> lines = deck.fill(cellFields());

  std::vector<std::string> saves;
  for (const std::string &line : lines) {
    EXPECT_EQ(line.find("save all"), std::string::npos) << line;
    if (line.rfind(".save", 0) == 0 || line.rfind("save", 0) == 0)
      saves.push_back(line);
  }
  ASSERT_EQ(saves.size(), 1u);
  EXPECT_EQ(saves[0], ".save p_a vp_a#branch p_y");
}

TEST(Deck, ChainDeckSavesTwoNodes)
{
  DeckTemplate deck = DeckTemplate::readFile(source_dir + "/decks/chain.sp");
  std::vector<std::string> lines = deck.fill({
    {"models", "/m"}, {"process", "tt"}, {"chain_netlist", "/n"}, {"chain_ports", "in 0 0 vdd vdd out"},
    {"chain_cell", "sky130_fd_sc_hd__inv_1"}, {"vdd", "1.8"}, {"temperature", "25"},
  });
  int saves = 0;
  for (const std::string &line : lines)
    if (line.rfind(".save", 0) == 0) {
      saves++;
      EXPECT_EQ(line, ".save c1 c5");
    }
  EXPECT_EQ(saves, 1);
}

TEST(Deck, SaveLineRefusesEverything)
{
  EXPECT_THROW(saveLine({}), DeckError);
  EXPECT_THROW(saveLine({"p_y", "all"}), DeckError);
}

TEST(Deck, FieldsMustMatch)
{
  DeckTemplate deck("* title\nv1 a 0 {vdd}\n.end\n", "inline.sp");
  EXPECT_EQ(deck.fill({{"vdd", "1.8"}})[1], "v1 a 0 1.8");
  try {
    deck.fill({});
    FAIL() << "missing field accepted";
  } catch (const DeckError &error) {
    EXPECT_NE(std::string(error.what()).find("inline.sp:2"), std::string::npos);
  }
  EXPECT_THROW(deck.fill({{"vdd", "1.8"}, {"temp", "25"}}), DeckError);
}

TEST(Deck, TitleLineRequired)
{
  EXPECT_THROW(DeckTemplate("v1 a 0 1\n.end\n", "untitled.sp"), DeckError);
  EXPECT_THROW(DeckTemplate::readFile(source_dir + "/decks/missing.sp"), DeckError);
}
