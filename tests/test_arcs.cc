// ============================================================================
// test_arcs.cc  unit tests of arc derivation
// ============================================================================

#include <gtest/gtest.h>

#include "char/arcs.h"
#include "char/cell.h"
#include "char/function.h"
#include "paths.h"

using namespace acvex;

namespace {

// Arcs of the single output of cells/NAME.lib
std::vector<CombinationalArc> cellArcs(const std::string &name)
{
  CellTemplate cell = CellTemplate::readFile(sourcePath("cells/" + name + ".lib"));
  EXPECT_EQ(cell.outputs.size(), 1u);
  return deriveArcs(cell.outputs.at(0).name, BoolFunction(cell.outputs.at(0).function),
                    cell.inputs);
}

// "A:!B&C A:B&!C ..." in derivation order
std::string listArcs(const std::vector<CombinationalArc> &arcs)
{
  std::string list;
  for (const CombinationalArc &arc : arcs)
    list += (list.empty() ? "" : " ") + arc.related_pin + ":" + arc.when() + ":" +
            (arc.positive_unate ? "+" : "-");
  return list;
}

} // namespace

TEST(Arcs, Xor2HasTwoArcsPerPin)
{
  BoolFunction function("(A&!B) | (!A&B)");
  auto arcs = deriveArcs("X", function, {"A", "B"});
  ASSERT_EQ(arcs.size(), 4u);

  EXPECT_EQ(arcs[0].related_pin, "A");
  EXPECT_EQ(arcs[0].output, "X");
  EXPECT_EQ(arcs[0].when(), "!B");
  EXPECT_EQ(arcs[0].timingSense(), "positive_unate");
  EXPECT_EQ(arcs[0].sdfCond(), "B == 1'b0");

  EXPECT_EQ(arcs[1].related_pin, "A");
  EXPECT_EQ(arcs[1].when(), "B");
  EXPECT_EQ(arcs[1].timingSense(), "negative_unate");
  EXPECT_EQ(arcs[1].sdfCond(), "B == 1'b1");

  EXPECT_EQ(arcs[2].related_pin, "B");
  EXPECT_EQ(arcs[2].when(), "!A");
  EXPECT_TRUE(arcs[2].positive_unate);

  EXPECT_EQ(arcs[3].related_pin, "B");
  EXPECT_EQ(arcs[3].when(), "A");
  EXPECT_FALSE(arcs[3].positive_unate);
}

TEST(Arcs, Nand2HasOneArcPerPin)
{
  BoolFunction function("!(A&B)");
  auto arcs = deriveArcs("Y", function, {"A", "B"});
  ASSERT_EQ(arcs.size(), 2u);

  EXPECT_EQ(arcs[0].related_pin, "A");
  EXPECT_EQ(arcs[0].when(), "B");
  EXPECT_EQ(arcs[0].sdfCond(), "B == 1'b1");
  EXPECT_EQ(arcs[0].timingSense(), "negative_unate");

  EXPECT_EQ(arcs[1].related_pin, "B");
  EXPECT_EQ(arcs[1].when(), "A");
  EXPECT_EQ(arcs[1].timingSense(), "negative_unate");
}

TEST(Arcs, InverterHasNoSideState)
{
  auto arcs = deriveArcs("Y", BoolFunction("!A"), {"A"});
  ASSERT_EQ(arcs.size(), 1u);
  EXPECT_EQ(arcs[0].when(), "");
  EXPECT_EQ(arcs[0].sdfCond(), "");
  EXPECT_EQ(arcs[0].timingSense(), "negative_unate");
}

TEST(Arcs, SideStatesInBinaryOrder)
{
  auto arcs = deriveArcs("Y", BoolFunction("!((A1&A2)|B1)"), {"A1", "A2", "B1"});
  std::vector<std::string> conditions;
  for (const auto &arc : arcs) {
    if (arc.related_pin == "B1")
      conditions.push_back(arc.sdfCond());
  }
  std::vector<std::string> expected = {
    "A1 == 1'b0 && A2 == 1'b0",
    "A1 == 1'b0 && A2 == 1'b1",
    "A1 == 1'b1 && A2 == 1'b0",
  };
  EXPECT_EQ(conditions, expected);
  EXPECT_EQ(arcs.size(), 5u);
}

TEST(Arcs, UnusedInputNeverSensitises)
{
  auto arcs = deriveArcs("X", BoolFunction("A"), {"A", "B"});
  ASSERT_EQ(arcs.size(), 2u);
  EXPECT_EQ(arcs[0].when(), "!B");
  EXPECT_EQ(arcs[1].when(), "B");
  EXPECT_EQ(arcs[1].related_pin, "A");
}

TEST(Arcs, UnknownPinThrows)
{
  EXPECT_THROW(deriveArcs("Y", BoolFunction("A&C"), {"A", "B"}), FunctionError);
}

// ----------------------------------------------------------------------------
// cells of the datapath set

TEST(CellArcs, Maj3HasTwoSideStatesPerPin)
{
  EXPECT_EQ(listArcs(cellArcs("maj3_1")),
            "A:!B&C:+ A:B&!C:+ B:!A&C:+ B:A&!C:+ C:!A&B:+ C:A&!B:+");
}

// Y = !(A1&A2 | B1): A1 and A2 need the other high and B1 low, B1 needs
// A1&A2 false.
TEST(CellArcs, A21oiHasOneSideStateForA1AndA2AndThreeForB1)
{
  EXPECT_EQ(listArcs(cellArcs("a21oi_1")),
            "A1:A2&!B1:- A2:A1&!B1:- B1:!A1&!A2:- B1:!A1&A2:- B1:A1&!A2:-");
}

// Y = !((A1|A2)&B1): A1 and A2 need the other low and B1 high, B1 needs
// A1|A2 true.
TEST(CellArcs, O21aiHasOneSideStateForA1AndA2AndThreeForB1)
{
  EXPECT_EQ(listArcs(cellArcs("o21ai_0")),
            "A1:!A2&B1:- A2:!A1&B1:- B1:!A1&A2:- B1:A1&!A2:- B1:A1&A2:-");
}

TEST(CellArcs, Nor2AndXnor2)
{
  EXPECT_EQ(listArcs(cellArcs("nor2_1")), "A:!B:- B:!A:-");
  EXPECT_EQ(listArcs(cellArcs("xnor2_1")), "A:!B:- A:B:+ B:!A:- B:A:+");
}

// Every arc's side state makes the output follow the related pin in its
// sense, and every other state of the other inputs does not.
TEST(CellArcs, SideStatesAreExactlyTheSensitisingStates)
{
  for (const std::string name : {"nor2_1", "xnor2_1", "maj3_1", "a21oi_1", "o21ai_0"}) {
    CellTemplate cell = CellTemplate::readFile(sourcePath("cells/" + name + ".lib"));
    BoolFunction function(cell.outputs.at(0).function);
    std::vector<CombinationalArc> arcs = cellArcs(name);
    size_t sensitising = 0;
    size_t count = cell.inputs.size();
    for (unsigned long code = 0; code < (1ul << count); ++code) {
      std::map<std::string, bool> values;
      for (size_t i = 0; i < count; ++i)
        values[cell.inputs[i]] = (code >> (count - 1 - i)) & 1ul;
      for (const std::string &related : cell.inputs) {
        if (values[related])
          continue;
        std::map<std::string, bool> high = values;
        high[related] = true;
        bool low_out = function.evaluate(values);
        bool high_out = function.evaluate(high);
        std::map<std::string, bool> side = values;
        side.erase(related);
        bool listed = false;
        for (const CombinationalArc &arc : arcs) {
          if (arc.related_pin == related && arc.side_state == side) {
            listed = true;
            EXPECT_EQ(arc.positive_unate, high_out) << name << " " << related;
          }
        }
        EXPECT_EQ(listed, low_out != high_out) << name << " " << related << " " << code;
        sensitising += low_out != high_out;
      }
    }
    EXPECT_EQ(sensitising, arcs.size()) << name;
  }
}
