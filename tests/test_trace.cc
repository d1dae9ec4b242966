// ============================================================================
// test_trace.cc  tiled, permuted and correlated operand traces
// ============================================================================

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>

#include "paths.h"
#include "trace/trace.h"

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

} // namespace
