// ============================================================================
// test_arcs.cc  unit tests of arc derivation
// ============================================================================

#include <gtest/gtest.h>

#include "char/arcs.h"
#include "char/function.h"

using namespace acvex;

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
