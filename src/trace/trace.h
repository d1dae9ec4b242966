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

// Distinct orders of a trace's operations, at most `cap`
std::uint64_t distinctOrders(const std::vector<Operation> &operations, std::uint64_t cap);

struct Permutation
{
  std::uint64_t seed = 0;
  std::vector<Operation> operations;
};

// `count` shuffles of a trace, each different from it and from every other,
// from the seeds seed + 1, seed + 2 and on, a seed that repeats an earlier
// order being passed over. Throws TraceError when the trace has too few
// distinct orders, or when max_draws seeds leave the set short.
std::vector<Permutation> distinctPermutations(const std::vector<Operation> &operations,
                                              int count, std::uint64_t seed, int max_draws);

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
// 2^(width+1) - 1) is drawn again from the same previous result and counted,
// at most max_redraws times an operation; past that the trace fails with a
// TraceError naming the keep probability and the seed. The first result is
// uniform over the feasible results.
constexpr int max_redraws = 1000;
CorrelatedTrace correlatedTrace(Unit unit, int width, int count, double keep,
                                std::uint64_t seed);

// Share of 1 of each result bit, from bit 0
std::vector<double> onesShares(const std::vector<std::uint64_t> &results, int bits);

// Kept share of a long run of the generator (redraw_reference_operations,
// seed 1) less keep: the shift that the redraws put on the kept share at
// this unit and width, apart from the chance of one trace.
constexpr int redraw_reference_operations = 200001;
double redrawShift(Unit unit, int width, double keep);

// Binomial bound on the kept share of a trace: three standard errors,
// 3 sqrt(keep (1 - keep) / ((count - 1) bits)).
double keptShareBound(double keep, int count, int bits);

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

// One trace written beside `path` and renamed onto it, so that a failed run
// leaves the earlier file whole. Throws TraceError where path is a folder.
void writeTraceFileWhole(const std::string &path, const TraceFile &trace);

// A trace set (file names and traces) written whole into a new folder
// beside `folder` and swapped in, so that a failed run leaves the earlier
// set untouched and a rerun leaves no file of it behind. An existing folder
// may hold trace set files alone (tiled.trace, permutation_N.trace);
// anything else there is refused with a TraceError before anything is
// written.
void writeTraceSet(const std::string &folder,
                   const std::vector<std::pair<std::string, TraceFile>> &files);

// Throws TraceError naming the file and line on a missing header, a header
// field that is unknown or malformed, a garbled line, an operand out of
// range or an operation count that differs from the header's.
TraceFile readTraceText(const std::string &text, const std::string &path);
TraceFile readTraceFile(const std::string &path);

} // namespace acvex
