// ============================================================================
// test_trace.cc  tiled, permuted and correlated operand traces
// ============================================================================

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <set>

#include "paths.h"
#include "trace/trace.h"
#include "util/text.h"

using namespace acvex;

namespace {

// Tiles

TEST(TiledTrace, EveryTileHoldsOnePoint)
{
  for (int tiles : {1, 22, 45, 256}) {
    std::vector<Operation> trace = tiledTrace(8, tiles, 7);
    ASSERT_EQ(trace.size(), static_cast<size_t>(tiles * tiles));
    EXPECT_EQ(tilesHoldingOnePoint(trace, 8, tiles), tiles * tiles) << tiles << " tiles";
    for (const Operation &operation : trace) {
      EXPECT_LT(operation.a, 256u);
      EXPECT_LT(operation.b, 256u);
    }
  }
}

TEST(TiledTrace, TooManyTilesOrBadWidthFails)
{
  EXPECT_THROW(tiledTrace(8, 257, 7), TraceError);
  EXPECT_THROW(tiledTrace(8, 0, 7), TraceError);
  EXPECT_THROW(tiledTrace(0, 1, 7), TraceError);
  EXPECT_EQ(tiledTrace(4, 16, 7).size(), 256u);
}

TEST(TiledTrace, CoverageCountsOnlySingleTiles)
{
  // Two points in the first tile of four, none in the second
  std::vector<Operation> doubled{{1, 1}, {2, 2}, {200, 1}, {200, 200}};
  EXPECT_EQ(tilesHoldingOnePoint(doubled, 8, 2), 2);
}

TEST(TiledTrace, SameArgumentsSameFile)
{
  TraceFile first{{{"generator", "tiled"}, {"width", "8"}, {"seed", "7"}, {"operations", "484"}},
                  8,
                  tiledTrace(8, 22, 7)};
  TraceFile second = first;
  second.operations = tiledTrace(8, 22, 7);
  EXPECT_EQ(writeTraceText(first), writeTraceText(second));
  second.operations = tiledTrace(8, 22, 8);
  EXPECT_NE(writeTraceText(first), writeTraceText(second));
}

// Permutations

TEST(PermutedTrace, SameMultisetNewOrder)
{
  std::vector<Operation> tiled = tiledTrace(8, 22, 7);
  std::vector<Operation> sorted = tiled;
  std::sort(sorted.begin(), sorted.end());
  for (std::uint64_t seed : {1, 2, 3}) {
    std::vector<Operation> permuted = permutedTrace(tiled, seed);
    EXPECT_NE(permuted, tiled);
    std::sort(permuted.begin(), permuted.end());
    EXPECT_EQ(permuted, sorted);
  }
  EXPECT_NE(permutedTrace(tiled, 1), permutedTrace(tiled, 2));
  EXPECT_EQ(permutedTrace(tiled, 1), permutedTrace(tiled, 1));
}

// Correlated traces

// The kept share of N - 1 steps of b bits each is a mean of independent
// draws with variance c (1 - c), so its standard error is
// sqrt(c (1 - c) / ((N - 1) b)): 0.0037 for c = 0.5 and 0.0030 for c = 0.8
// on the adder's 9 bits over 2,025 operations.
TEST(CorrelatedTrace, KeptShareWithinThreeStandardErrors)
{
  for (Unit unit : {Unit::adder, Unit::xor_unit})
    for (double keep : {0.5, 0.8}) {
      CorrelatedTrace trace = correlatedTrace(unit, 8, 2025, keep, 5);
      int bits = resultWidth(unit, 8);
      double error = std::sqrt(keep * (1 - keep) / (2024.0 * bits));
      EXPECT_NEAR(keptShare(trace.results, bits), keep, 3 * error)
        << unitName(unit) << " at " << keep;
    }
}

TEST(CorrelatedTrace, OperandsGiveTheirResults)
{
  for (Unit unit : {Unit::adder, Unit::xor_unit})
    for (std::uint64_t seed : {1, 4, 9}) {
      CorrelatedTrace trace = correlatedTrace(unit, 8, 484, 0.8, seed);
      ASSERT_EQ(trace.operations.size(), 484u);
      for (size_t i = 0; i < trace.operations.size(); i++) {
        EXPECT_LT(trace.operations[i].a, 256u);
        EXPECT_LT(trace.operations[i].b, 256u);
        EXPECT_EQ(resultOf(unit, trace.operations[i]), trace.results[i]);
      }
    }
}

// Seed 5 of a 484-operation adder trace at c = 0.8 asks for 511 twice
TEST(CorrelatedTrace, ResultWithoutOperandsIsDrawnAgainAndCounted)
{
  CorrelatedTrace trace = correlatedTrace(Unit::adder, 8, 484, 0.8, 5);
  EXPECT_EQ(trace.redraws, 2);
  for (std::uint64_t result : trace.results)
    EXPECT_LE(result, 510u);
  EXPECT_EQ(correlatedTrace(Unit::adder, 8, 484, 0.8, 1).redraws, 0);
  // The XOR unit's results all have operands
  EXPECT_EQ(correlatedTrace(Unit::xor_unit, 8, 2025, 0.8, 5).redraws, 0);
}

TEST(CorrelatedTrace, BadArgumentsFail)
{
  EXPECT_THROW(correlatedTrace(Unit::adder, 8, 10, 1.5, 1), TraceError);
  EXPECT_THROW(correlatedTrace(Unit::adder, 8, 0, 0.5, 1), TraceError);
  EXPECT_THROW(unitFromName("multiplier"), TraceError);
  EXPECT_THROW(keptShare({3}, 8), TraceError);
}

TEST(KeptShare, CountsEqualBits)
{
  // 0b0000 -> 0b0011 keeps 2 of 4 bits, 0b0011 -> 0b0011 all 4
  EXPECT_DOUBLE_EQ(keptShare({0, 3, 3}, 4), 6.0 / 8.0);
}

// Files

TEST(TraceFile, ReadsBackWhatItWrites)
{
  TraceFile trace = readTraceFile(casePath("trace_good.trace"));
  EXPECT_EQ(trace.width, 8);
  ASSERT_EQ(trace.operations.size(), 4u);
  EXPECT_EQ(trace.operations[1], (Operation{0x3a, 0xc4}));
  EXPECT_EQ(trace.value("generator"), "tiled");
  EXPECT_EQ(readTraceText(writeTraceText(trace), "again").operations, trace.operations);
}

std::string readMessage(const std::string &name)
{
  try {
    readTraceFile(casePath(name));
  } catch (const TraceError &error) {
    return error.what();
  }
  return "";
}

TEST(TraceFile, GarbledInputFailsWithFileAndLine)
{
  EXPECT_NE(readMessage("trace_garbled.trace").find("trace_garbled.trace:9:"), std::string::npos)
    << readMessage("trace_garbled.trace");
  EXPECT_NE(readMessage("trace_out_of_range.trace").find("trace_out_of_range.trace:10: operand 1a5"),
            std::string::npos)
    << readMessage("trace_out_of_range.trace");
  EXPECT_NE(readMessage("trace_no_header.trace").find("trace_no_header.trace:1: no"),
            std::string::npos)
    << readMessage("trace_no_header.trace");
  EXPECT_NE(readMessage("trace_no_seed.trace").find("header has no seed"), std::string::npos)
    << readMessage("trace_no_seed.trace");
  EXPECT_NE(readMessage("trace_short.trace").find("4 operations, the header 5"),
            std::string::npos)
    << readMessage("trace_short.trace");
  EXPECT_NE(readMessage("trace_missing.trace").find("cannot read"), std::string::npos);
}

// Repairs of the trace review

TEST(CorrelatedTrace, RedrawsEndAtTheirCountNamingKeepAndSeed)
{
  // keep 0 flips every bit, so a first result of 0 always asks for 511
  for (auto [width, seed] : {std::pair<int, std::uint64_t>{8, 148}, {1, 2}, {1, 4}}) {
    try {
      correlatedTrace(Unit::adder, width, 2, 0.0, seed);
      FAIL() << "width " << width << " seed " << seed << " ended";
    } catch (const TraceError &error) {
      std::string message = error.what();
      EXPECT_NE(message.find("keep 0 and seed " + std::to_string(seed)), std::string::npos)
        << message;
      EXPECT_NE(message.find(std::to_string(max_redraws) + " redraws"), std::string::npos)
        << message;
    }
  }
}

TEST(Numbers, WholeNumbersParsedWhole)
{
  std::uint64_t value = 0;
  EXPECT_TRUE(parseWhole("32", 32, value));
  EXPECT_EQ(value, 32u);
  EXPECT_FALSE(parseWhole("33", 32, value));
  for (const char *text : {"4294967304", "4294967318", "4294967297", "4294967298"})
    EXPECT_FALSE(parseWhole(text, 4294967295u, value)) << text;
  EXPECT_TRUE(parseWhole("18446744073709551615", ~std::uint64_t{0}, value));
  for (const char *text : {"99999999999999999999", "18446744073709551616", "", "-1", "+3",
                           " 8", "8 ", "8.5", "8 bits", "4abc", "banana", "0x10"})
    EXPECT_FALSE(parseWhole(text, ~std::uint64_t{0}, value)) << "'" << text << "'";
}

TEST(Numbers, DecimalsWithoutExponentOrSign)
{
  double value = 0.0;
  EXPECT_TRUE(parseDecimal("0.8125", value));
  EXPECT_DOUBLE_EQ(value, 0.8125);
  EXPECT_TRUE(parseDecimal(".5", value));
  EXPECT_TRUE(parseDecimal("1", value));
  for (const char *text : {"", "1e-1", "-0.5", "0.5.1", "0,5", "0.5 ", "nan", "inf", "."})
    EXPECT_FALSE(parseDecimal(text, value)) << "'" << text << "'";
}

TEST(TraceFile, MalformedHeaderFieldsAreRefused)
{
  for (auto [name, field] : {std::pair<const char *, const char *>{"trace_width_fraction", "width"},
                             {"trace_width_unit", "width"},
                             {"trace_operations_garbled", "operations"},
                             {"trace_seed_word", "seed"}}) {
    std::string message = readMessage(std::string(name) + ".trace");
    EXPECT_NE(message.find(std::string("header ") + field), std::string::npos)
      << name << ": " << message;
  }
  // Every field, known or not, is checked
  std::string good = "# acvex trace\n# generator: tiled\n# width: 8\n# seed: 3\n"
                     "# operations: 1\n";
  EXPECT_NO_THROW(readTraceText(good + "01 02\n", "good"));
  for (const char *line : {"# tiles: 2 by 3\n", "# keep: 1.5\n", "# held_out: maybe\n",
                           "# permutation: 3 of 2\n", "# colour: blue\n", "# width: 8\n",
                           "# kept_share: 0.5e0\n", "# ones_share: 0.4 to\n"})
    EXPECT_THROW(readTraceText(good + line + "01 02\n", line), TraceError) << line;
}

TEST(PermutedTrace, DistinctFromTheTraceAndEachOther)
{
  std::vector<Operation> tiled = tiledTrace(8, 2, 1);
  std::vector<Permutation> set = distinctPermutations(tiled, 10, 1, 1010);
  ASSERT_EQ(set.size(), 10u);
  std::set<std::vector<Operation>> orders{tiled};
  for (const Permutation &permutation : set)
    EXPECT_TRUE(orders.insert(permutation.operations).second) << "seed " << permutation.seed;
  // Seed 1's shuffles 2 and 10 are the same order; the later one is passed over
  EXPECT_EQ(permutedTrace(tiled, 1 + 2), permutedTrace(tiled, 1 + 10));
  EXPECT_NE(set[9].seed, 11u);
  // Four operations have 23 orders besides their own
  EXPECT_EQ(distinctOrders(tiled, 1000), 24u);
  EXPECT_NO_THROW(distinctPermutations(tiled, 23, 1, 100000));
  EXPECT_THROW(distinctPermutations(tiled, 24, 1, 100000), TraceError);
  EXPECT_THROW(distinctPermutations(tiledTrace(8, 1, 1), 1, 1, 1000), TraceError);
  // Too few draws to pass over the repeats
  EXPECT_THROW(distinctPermutations(tiled, 23, 1, 30), TraceError);
}

TEST(DistinctOrders, RepeatedOperationsCountOnce)
{
  std::vector<Operation> repeated{{1, 1}, {1, 1}, {2, 2}};
  EXPECT_EQ(distinctOrders(repeated, 100), 3u);
  EXPECT_EQ(distinctOrders(tiledTrace(8, 22, 7), 1000), 1000u);
}

// Over 3,000,000 operations at keep 0.5 the redraws reject 511 alone, so
// each of the 9 bits is 1 with probability 255/511 = 0.49902; the standard
// error of a share is 0.00029.
TEST(CorrelatedTrace, RedrawBiasIsEvenAcrossTheBits)
{
  CorrelatedTrace trace = correlatedTrace(Unit::adder, 8, 3000000, 0.5, 1);
  std::vector<double> shares = onesShares(trace.results, 9);
  ASSERT_EQ(shares.size(), 9u);
  for (size_t bit = 0; bit < shares.size(); bit++)
    EXPECT_NEAR(shares[bit], 255.0 / 511.0, 4 * 0.00029) << "bit " << bit;
  EXPECT_THROW(onesShares({}, 9), TraceError);
}

TEST(CorrelatedTrace, NarrowWidthsMoveTheKeptShare)
{
  // Width 1 at keep 0.5: 0.555 over the reference run, past the bound of
  // 484 operations (0.048); width 8 stays within it
  double shift = redrawShift(Unit::adder, 1, 0.5);
  EXPECT_GT(std::fabs(shift), keptShareBound(0.5, 484, 2));
  EXPECT_NEAR(shift, 0.055, 0.01);
  EXPECT_LT(std::fabs(redrawShift(Unit::adder, 8, 0.5)), keptShareBound(0.5, 484, 9));
  EXPECT_NEAR(keptShareBound(0.5, 484, 2), 3 * std::sqrt(0.25 / 966), 1e-12);
  EXPECT_THROW(keptShareBound(0.5, 1, 2), TraceError);
}

} // namespace
