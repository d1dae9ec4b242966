// ============================================================================
// trace.h  operand traces: tiled, permuted and value-correlated
// ============================================================================

#pragma once

#include <cstdint>
#include <random>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

namespace acvex {

class TraceError : public std::runtime_error
{
public:
  using std::runtime_error::runtime_error;
};

struct Operation
{
  std::uint64_t a = 0;
  std::uint64_t b = 0;
  bool operator==(const Operation &other) const { return a == other.a && b == other.b; }
  bool operator<(const Operation &other) const
  {
    return a != other.a ? a < other.a : b < other.b;
  }
};

enum class Unit { adder, xor_unit };

const char *unitName(Unit unit);
Unit unitFromName(const std::string &name);

// Result of one operation and its width in bits: w + 1 for the adder, w for
// the XOR unit
std::uint64_t resultOf(Unit unit, const Operation &operation);
int resultWidth(Unit unit, int width);

// ---------------------------------------------------------------------------
// Generators

// Uniform draw from [0, count) by rejection, so that the sequence depends
// on the generator alone and not on the library's distributions.
std::uint64_t drawBelow(std::mt19937_64 &random, std::uint64_t count);
// Uniform draw from [0, 1) with 53 bits
double drawUnit(std::mt19937_64 &random);

// The plane [0, 2^width) squared cut into tiles by tiles, with edges at
// floor(i * 2^width / tiles), one uniform point in each, row by row.
// Throws TraceError on a width outside 1 to 32 or a tile count outside 1 to
// 2^width.
std::vector<Operation> tiledTrace(int width, int tiles, std::uint64_t seed);

// Tiles of the plane that hold exactly one point of the trace
int tilesHoldingOnePoint(const std::vector<Operation> &operations, int width, int tiles);

// Fisher-Yates shuffle
std::vector<Operation> permutedTrace(std::vector<Operation> operations, std::uint64_t seed);

struct CorrelatedTrace
{
  std::vector<Operation> operations;
  std::vector<std::uint64_t> results;
  int redraws = 0;  // infeasible results drawn again
};

// Each result bit keeps its previous value with probability keep, else
// flips; operands that give the result are then drawn (adder: a uniform
// over its feasible range and b = result - a; XOR: a uniform and
// b = a ^ result). A result that no operand pair gives (the adder's
// 2^(width+1) - 1) is drawn again from the same previous result and counted.
// The first result is uniform over the feasible results.
CorrelatedTrace correlatedTrace(Unit unit, int width, int count, double keep,
                                std::uint64_t seed);

// Share of result bits equal to the bit of the result before, over all
// consecutive pairs
double keptShare(const std::vector<std::uint64_t> &results, int bits);

// ---------------------------------------------------------------------------
// Files

// Header lines "# key: value" in order, then one operation a line as two
// hexadecimal operands. The header holds at least generator, width, seed
// and operations.
struct TraceFile
{
  std::vector<std::pair<std::string, std::string>> header;
  int width = 0;
  std::vector<Operation> operations;
  std::string value(const std::string &key) const;  // throws TraceError when absent
};

std::string writeTraceText(const TraceFile &trace);
void writeTraceFile(const std::string &path, const TraceFile &trace);

// Throws TraceError naming the file and line on a missing header, a
// garbled line, an operand out of range or an operation count that differs
// from the header's.
TraceFile readTraceText(const std::string &text, const std::string &path);
TraceFile readTraceFile(const std::string &path);

} // namespace acvex
