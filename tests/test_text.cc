// ============================================================================
// test_text.cc  trimming and whole-string number parsing
// ============================================================================

#include <gtest/gtest.h>

#include "util/text.h"

using namespace acvex;

TEST(Text, TrimDropsBlanksAtBothEnds)
{
  EXPECT_EQ(trim(" \tD = 1\r\n"), "D = 1");
  EXPECT_EQ(trim(" \t\r\n"), "");
  EXPECT_EQ(trim(""), "");
}

// Probe rows write k with %g and periods with %e, and temperatures are signed
TEST(Text, NumberWithSignAndExponent)
{
  double value = 0.0;
  EXPECT_TRUE(parseNumber("-40", value));
  EXPECT_DOUBLE_EQ(value, -40.0);
  EXPECT_TRUE(parseNumber("2.57907e+06", value));
  EXPECT_DOUBLE_EQ(value, 2.57907e6);
  EXPECT_TRUE(parseNumber("9.935191e-04", value));
  EXPECT_DOUBLE_EQ(value, 9.935191e-4);
  EXPECT_TRUE(parseNumber(".5", value));
  EXPECT_DOUBLE_EQ(value, 0.5);
  for (const char *text : {"", " 1", "1 ", "4abc", "1e", "e5", "nan", "inf", "1e999", "--1",
                           "0x10", "1,5"})
    EXPECT_FALSE(parseNumber(text, value)) << "'" << text << "'";
}
