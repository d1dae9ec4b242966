// ============================================================================
// trace.cc  operand traces: tiled, permuted and value-correlated
// ============================================================================

#include "trace/trace.h"

#include <algorithm>
#include <cctype>
#include <cstdio>
#include <fstream>
#include <map>
#include <sstream>

namespace acvex {

namespace {

void checkWidth(int width)
{
  if (width < 1 || width > 32)
    throw TraceError("operand width " + std::to_string(width) + " is outside 1 to 32 bits");
}

std::uint64_t tileEdge(int width, int tiles, int i)
{
  return (static_cast<std::uint64_t>(i) << width) / static_cast<std::uint64_t>(tiles);
}

bool feasible(Unit unit, int width, std::uint64_t result)
{
  std::uint64_t largest = (std::uint64_t{1} << width) - 1;
  return unit == Unit::adder ? result <= 2 * largest : result <= largest;
}

} // namespace

const char *unitName(Unit unit)
{
  return unit == Unit::adder ? "adder" : "xor";
}

Unit unitFromName(const std::string &name)
{
  if (name == "adder")
    return Unit::adder;
  if (name == "xor")
    return Unit::xor_unit;
  throw TraceError("unit '" + name + "' is neither adder nor xor");
}

std::uint64_t resultOf(Unit unit, const Operation &operation)
{
  return unit == Unit::adder ? operation.a + operation.b : operation.a ^ operation.b;
}

int resultWidth(Unit unit, int width)
{
  return unit == Unit::adder ? width + 1 : width;
}

// ---------------------------------------------------------------------------
// Generators

std::uint64_t drawBelow(std::mt19937_64 &random, std::uint64_t count)
{
  if (count == 0)
    throw TraceError("draw from an empty range");
  std::uint64_t limit = ~std::uint64_t{0} - (~std::uint64_t{0} % count + 1) % count;
  std::uint64_t value;
  do
    value = random();
  while (value > limit);
  return value % count;
}

double drawUnit(std::mt19937_64 &random)
{
  return static_cast<double>(random() >> 11) * 0x1.0p-53;
}

std::vector<Operation> tiledTrace(int width, int tiles, std::uint64_t seed)
{
  checkWidth(width);
  if (tiles < 1 || static_cast<std::uint64_t>(tiles) > (std::uint64_t{1} << width))
    throw TraceError(std::to_string(tiles) + " tiles a side do not fit 2^" +
                     std::to_string(width) + " operand values");
  std::mt19937_64 random(seed);
  std::vector<Operation> operations;
  for (int row = 0; row < tiles; row++)
    for (int column = 0; column < tiles; column++) {
      std::uint64_t a0 = tileEdge(width, tiles, row), a1 = tileEdge(width, tiles, row + 1);
      std::uint64_t b0 = tileEdge(width, tiles, column);
      std::uint64_t b1 = tileEdge(width, tiles, column + 1);
      Operation operation;
      operation.a = a0 + drawBelow(random, a1 - a0);
      operation.b = b0 + drawBelow(random, b1 - b0);
      operations.push_back(operation);
    }
  return operations;
}

int tilesHoldingOnePoint(const std::vector<Operation> &operations, int width, int tiles)
{
  checkWidth(width);
  std::map<std::pair<int, int>, int> counts;
  auto tileOf = [&](std::uint64_t value) {
    int tile = 0;
    while (tile + 1 < tiles && value >= tileEdge(width, tiles, tile + 1))
      tile++;
    return tile;
  };
  for (const Operation &operation : operations)
    counts[{tileOf(operation.a), tileOf(operation.b)}]++;
  return static_cast<int>(std::count_if(counts.begin(), counts.end(),
                                        [](const auto &entry) { return entry.second == 1; }));
}

std::vector<Operation> permutedTrace(std::vector<Operation> operations, std::uint64_t seed)
{
  std::mt19937_64 random(seed);
  for (size_t i = operations.size(); i > 1; i--)
    std::swap(operations[i - 1], operations[drawBelow(random, i)]);
  return operations;
}

CorrelatedTrace correlatedTrace(Unit unit, int width, int count, double keep,
                                std::uint64_t seed)
{
  checkWidth(width);
  if (count < 1)
    throw TraceError("a trace needs one operation or more");
  if (!(keep >= 0.0 && keep <= 1.0))
    throw TraceError("keep share " + std::to_string(keep) + " is outside 0 to 1");
  std::mt19937_64 random(seed);
  std::uint64_t largest = (std::uint64_t{1} << width) - 1;
  int bits = resultWidth(unit, width);
  CorrelatedTrace trace;

  std::uint64_t result = drawBelow(random, unit == Unit::adder ? 2 * largest + 1 : largest + 1);
  for (int i = 0; i < count; i++) {
    if (i > 0) {
      std::uint64_t previous = result;
      while (true) {
        result = previous;
        for (int bit = 0; bit < bits; bit++)
          if (drawUnit(random) >= keep)
            result ^= std::uint64_t{1} << bit;
        if (feasible(unit, width, result))
          break;
        trace.redraws++;
      }
    }

    Operation operation;
    if (unit == Unit::adder) {
      std::uint64_t low = result > largest ? result - largest : 0;
      std::uint64_t high = std::min(result, largest);
      operation.a = low + drawBelow(random, high - low + 1);
      operation.b = result - operation.a;
    } else {
      operation.a = drawBelow(random, largest + 1);
      operation.b = operation.a ^ result;
    }
    trace.operations.push_back(operation);
    trace.results.push_back(result);
  }
  return trace;
}

double keptShare(const std::vector<std::uint64_t> &results, int bits)
{
  if (results.size() < 2)
    throw TraceError("a kept share needs two results or more");
  long kept = 0;
  for (size_t i = 1; i < results.size(); i++)
    for (int bit = 0; bit < bits; bit++)
      kept += ((results[i] ^ results[i - 1]) >> bit & 1) == 0;
  return static_cast<double>(kept) / (static_cast<double>(results.size() - 1) * bits);
}

// ---------------------------------------------------------------------------
// Files

std::string TraceFile::value(const std::string &key) const
{
  for (const auto &[name, text] : header)
    if (name == key)
      return text;
  throw TraceError("trace header has no " + key);
}

std::string writeTraceText(const TraceFile &trace)
{
  std::ostringstream out;
  out << "# acvex trace\n";
  for (const auto &[key, value] : trace.header)
    out << "# " << key << ": " << value << '\n';
  int digits = (trace.width + 3) / 4;
  char line[64];
  for (const Operation &operation : trace.operations) {
    std::snprintf(line, sizeof line, "%0*llx %0*llx\n", digits,
                  static_cast<unsigned long long>(operation.a), digits,
                  static_cast<unsigned long long>(operation.b));
    out << line;
  }
  return out.str();
}

void writeTraceFile(const std::string &path, const TraceFile &trace)
{
  std::ofstream out(path);
  out << writeTraceText(trace);
  if (!out)
    throw TraceError(path + ": cannot write trace");
}

TraceFile readTraceText(const std::string &text, const std::string &path)
{
  TraceFile trace;
  std::istringstream lines(text);
  std::string line;
  int number = 0;
  auto fail = [&](const std::string &message) {
    throw TraceError(path + ":" + std::to_string(number) + ": " + message);
  };

  // Header
  if (!std::getline(lines, line) || (++number, line != "# acvex trace"))
    fail("no '# acvex trace' header");
  std::streampos body = lines.tellg();
  while (std::getline(lines, line) && !line.empty() && line[0] == '#') {
    number++;
    size_t colon = line.find(": ");
    if (line.size() < 3 || line[1] != ' ' || colon == std::string::npos)
      fail("header line '" + line + "' is not '# key: value'");
    trace.header.emplace_back(line.substr(2, colon - 2), line.substr(colon + 2));
    body = lines.tellg();
  }
  for (const char *key : {"generator", "width", "seed", "operations"})
    try {
      trace.value(key);
    } catch (const TraceError &) {
      fail(std::string("header has no ") + key);
    }
  long long width = 0, operations = 0;
  if (!(std::istringstream(trace.value("width")) >> width) || width < 1 || width > 32)
    fail("header width '" + trace.value("width") + "' is not 1 to 32");
  if (!(std::istringstream(trace.value("operations")) >> operations) || operations < 0)
    fail("header operations '" + trace.value("operations") + "' is not a count");
  trace.width = static_cast<int>(width);

  // Operations
  lines.clear();
  lines.seekg(body);
  std::uint64_t limit = std::uint64_t{1} << width;
  while (std::getline(lines, line)) {
    number++;
    std::istringstream words(line);
    std::string first, second, extra;
    words >> first >> second >> extra;
    auto hexadecimal = [&](const std::string &word) {
      if (word.empty() || word.size() > 8 ||
          !std::all_of(word.begin(), word.end(),
                       [](unsigned char c) { return std::isxdigit(c); }))
        fail("line '" + line + "' is not two hexadecimal operands");
      std::uint64_t value = std::stoull(word, nullptr, 16);
      if (value >= limit)
        fail("operand " + word + " is out of range for " + std::to_string(width) + " bits");
      return value;
    };
    if (second.empty() || !extra.empty())
      fail("line '" + line + "' is not two hexadecimal operands");
    trace.operations.push_back({hexadecimal(first), hexadecimal(second)});
  }
  if (static_cast<long long>(trace.operations.size()) != operations)
    fail("the file holds " + std::to_string(trace.operations.size()) +
         " operations, the header " + std::to_string(operations));
  return trace;
}

TraceFile readTraceFile(const std::string &path)
{
  std::ifstream in(path);
  if (!in)
    throw TraceError(path + ": cannot read trace");
  std::stringstream text;
  text << in.rdbuf();
  return readTraceText(text.str(), path);
}

} // namespace acvex
