// ============================================================================
// test_deck.cc  deck templates and save lists
// ============================================================================

#include <gtest/gtest.h>

#include <algorithm>

#include "spice/deck.h"

using namespace acvex;

namespace {

const std::string source_dir = ACVEX_SOURCE_DIR;

} // namespace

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
