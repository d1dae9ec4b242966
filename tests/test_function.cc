// ============================================================================
// test_function.cc  unit tests of the Liberty function parser
// ============================================================================

#include <functional>

#include <gtest/gtest.h>

#include "char/function.h"

using namespace acvex;

namespace {

using Reference = std::function<bool(bool, bool, bool)>;

// Compares the parsed function with a reference over every A, B, C.
bool
matches(const std::string &text, const Reference &reference)
{
  BoolFunction function(text);
  for (int code = 0; code < 8; ++code) {
    bool a = code & 4;
    bool b = code & 2;
    bool c = code & 1;
    if (function.evaluate({{"A", a}, {"B", b}, {"C", c}}) != reference(a, b, c))
      return false;
  }
  return true;
}

std::string
errorOf(const std::string &text)
{
  try {
    BoolFunction function(text);
  } catch (const FunctionError &error) {
    return error.what();
  }
  return "";
}

} // namespace

// ----------------------------------------------------------------------------

TEST(Function, AndBindsTighterThanOr)
{
  EXPECT_TRUE(matches("A&B|C", [](bool a, bool b, bool c) { return (a && b) || c; }));
  EXPECT_TRUE(matches("A*B+C", [](bool a, bool b, bool c) { return (a && b) || c; }));
  EXPECT_TRUE(matches("C|A&B", [](bool a, bool b, bool c) { return (a && b) || c; }));
}

TEST(Function, NotBindsTighterThanAnd)
{
  EXPECT_TRUE(matches("!A&B", [](bool a, bool b, bool) { return !a && b; }));
  EXPECT_TRUE(matches("!(A&B)", [](bool a, bool b, bool) { return !(a && b); }));
}

TEST(Function, PostfixNot)
{
  EXPECT_TRUE(matches("A'", [](bool a, bool, bool) { return !a; }));
  EXPECT_TRUE(matches("(A|B)'", [](bool a, bool b, bool) { return !(a || b); }));
  EXPECT_TRUE(matches("A'B", [](bool a, bool b, bool) { return !a && b; }));
}

TEST(Function, Juxtaposition)
{
  EXPECT_TRUE(matches("A B", [](bool a, bool b, bool) { return a && b; }));
  EXPECT_TRUE(matches("A(B)", [](bool a, bool b, bool) { return a && b; }));
  EXPECT_TRUE(matches("A B|C", [](bool a, bool b, bool c) { return (a && b) || c; }));
}

TEST(Function, Xor)
{
  EXPECT_TRUE(matches("A^B", [](bool a, bool b, bool) { return a != b; }));
  EXPECT_TRUE(matches("(A&!B) | (!A&B)", [](bool a, bool b, bool) { return a != b; }));
  EXPECT_TRUE(matches("A^B&C", [](bool a, bool b, bool c) { return a != (b && c); }));
  EXPECT_TRUE(matches("A|B^C", [](bool a, bool b, bool c) { return a || (b != c); }));
}

TEST(Function, Constants)
{
  EXPECT_TRUE(matches("A&1", [](bool a, bool, bool) { return a; }));
  EXPECT_TRUE(matches("0|B", [](bool, bool b, bool) { return b; }));
  EXPECT_TRUE(BoolFunction("1").evaluate({}));
}

TEST(Function, VariablesInOrderOfAppearance)
{
  BoolFunction function("!((B&A1)|A1|D[0])");
  std::vector<std::string> expected = {"B", "A1", "D[0]"};
  EXPECT_EQ(function.variables(), expected);
  EXPECT_EQ(function.text(), "!((B&A1)|A1|D[0])");
}

TEST(Function, MissingValueThrows)
{
  BoolFunction function("A&B");
  EXPECT_THROW(function.evaluate({{"A", true}}), FunctionError);
}

TEST(Function, GarbledTextThrows)
{
  for (const char *text : {"", "   ", "A&", "|A", "A&&B", "(A&B", "A&B)",
                           "A$B", "!", "()", "2A"})
    EXPECT_THROW(BoolFunction{text}, FunctionError) << text;
}

TEST(Function, ErrorNamesTextAndPosition)
{
  std::string unbalanced = errorOf("(A&B");
  EXPECT_NE(unbalanced.find("\"(A&B\""), std::string::npos) << unbalanced;
  EXPECT_NE(unbalanced.find("position 1"), std::string::npos) << unbalanced;

  std::string unknown = errorOf("A$B");
  EXPECT_NE(unknown.find("'$'"), std::string::npos) << unknown;
  EXPECT_NE(unknown.find("position 2"), std::string::npos) << unknown;

  std::string dangling = errorOf("A|");
  EXPECT_NE(dangling.find("position 3"), std::string::npos) << dangling;
}
