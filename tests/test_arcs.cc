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

// ---------------------------------------------------------------------------
// Setup and hold conditions of the scan and enable registers

namespace {

// Under each condition, for every value of the dropped variables, the next
// state follows the pin; and every assignment where it follows the pin
// meets one condition of that pin.
void expectConditionsMatch(const BoolFunction &next_state, const std::string &state,
                           const std::vector<ConstraintCondition> &conditions)
{
  std::vector<std::string> variables = next_state.variables();
  size_t count = variables.size();
  for (unsigned long code = 0; code < (1ul << count); ++code) {
    std::map<std::string, bool> values;
    for (size_t i = 0; i < count; ++i)
      values[variables[i]] = (code >> i) & 1ul;
    for (const std::string &pin : variables) {
      if (pin == state)
        continue;
      std::map<std::string, bool> low = values, high = values;
      low[pin] = false;
      high[pin] = true;
      bool follows = next_state.evaluate(low) != next_state.evaluate(high);
      bool met = false;
      for (const ConstraintCondition &condition : conditions) {
        if (condition.pin != pin)
          continue;
        bool all = true;
        for (const auto &[side, level] : condition.side)
          all = all && values.at(side) == level;
        met = met || all;
      }
      EXPECT_EQ(follows, met) << pin << " at code " << code;
    }
  }
}

// Conditions of a committed register template, each checked against its
// next_state
std::vector<ConstraintCondition> templateConditions(const std::string &name)
{
  CellTemplate cell = CellTemplate::readFile(sourcePath("cells/" + name + ".lib"));
  BoolFunction next_state(cell.ff.next_state);
  std::vector<ConstraintCondition> conditions = constraintConditions(next_state, cell.ff.state);
  expectConditionsMatch(next_state, cell.ff.state, conditions);
  return conditions;
}

} // namespace

TEST(ConstraintConditions, ScanAndEnableRegisters)
{
  auto listed = [](const std::vector<ConstraintCondition> &conditions) {
    std::vector<std::string> text;
    for (const ConstraintCondition &condition : conditions)
      text.push_back(condition.pin + " when " + condition.when());
    return text;
  };
  std::vector<ConstraintCondition> scan = templateConditions("sdfxtp_1");
  EXPECT_EQ(listed(scan), (std::vector<std::string>{"D when !SCE", "SCD when SCE",
                                                    "SCE when !D&SCD", "SCE when D&!SCD"}));
  ASSERT_FALSE(scan.empty());
  EXPECT_EQ(scan[0].sdfCond(), "SCE == 1'b0");
  // The enable register's conditions name its state
  EXPECT_EQ(listed(templateConditions("edfxtp_1")),
            (std::vector<std::string>{"D when DE", "DE when !D&IQ", "DE when D&!IQ"}));
}

TEST(ConstraintConditions, PlainAndClearRegistersHaveNoSide)
{
  for (const char *name : {"dfxtp_1", "dfrtp_2"}) {
    std::vector<ConstraintCondition> conditions = templateConditions(name);
    ASSERT_EQ(conditions.size(), 1u) << name;
    EXPECT_EQ(conditions[0].pin, "D");
    EXPECT_EQ(conditions[0].when(), "");
  }
  // A next state of the state alone has no data pin
  EXPECT_THROW(constraintConditions(BoolFunction("IQ"), "IQ"), FunctionError);
}
