// ============================================================================
// trace.cc  operand traces: tiled, permuted and value-correlated
// ============================================================================

#include "trace/trace.h"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <filesystem>
#include <fcntl.h>
#include <fstream>
#include <map>
#include <regex>
#include <set>
#include <sstream>

#include "util/text.h"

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

std::uint64_t distinctOrders(const std::vector<Operation> &operations, std::uint64_t cap)
{
  // n! / (m1! m2! ...), built one factor at a time and held at the cap
  std::map<Operation, std::uint64_t> seen;
  long double orders = 1.0L;
  std::uint64_t placed = 0;
  for (const Operation &operation : operations) {
    placed++;
    std::uint64_t same = ++seen[operation];
    orders = orders * static_cast<long double>(placed) / static_cast<long double>(same);
    if (orders >= static_cast<long double>(cap))
      return cap;
  }
  return static_cast<std::uint64_t>(std::llround(orders));
}

std::vector<Permutation> distinctPermutations(const std::vector<Operation> &operations,
                                              int count, std::uint64_t seed, int max_draws)
{
  if (count < 0 || max_draws < count)
    throw TraceError("a set of " + std::to_string(count) + " permutations needs at least as "
                     "many draws, not " + std::to_string(max_draws));
  std::uint64_t orders = distinctOrders(operations, static_cast<std::uint64_t>(count) + 1);
  if (orders < static_cast<std::uint64_t>(count) + 1)
    throw TraceError("a trace of " + std::to_string(operations.size()) + " operations has " +
                     std::to_string(orders - 1) + " orders besides its own, too few for " +
                     std::to_string(count) + " distinct permutations");
  std::set<std::vector<Operation>> taken{operations};
  std::vector<Permutation> result;
  for (int draw = 1; static_cast<int>(result.size()) < count; draw++) {
    if (draw > max_draws)
      throw TraceError(std::to_string(max_draws) + " seeds from " + std::to_string(seed + 1) +
                       " gave " + std::to_string(result.size()) + " distinct permutations of " +
                       std::to_string(count));
    std::uint64_t next = seed + static_cast<std::uint64_t>(draw);
    std::vector<Operation> shuffled = permutedTrace(operations, next);
    if (taken.insert(shuffled).second)
      result.push_back({next, std::move(shuffled)});
  }
  return result;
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
      for (int draws = 0;; draws++) {
        if (draws > max_redraws) {
          char text[64];
          std::snprintf(text, sizeof text, "%.10g", keep);
          throw TraceError("keep " + std::string(text) + " and seed " + std::to_string(seed) +
                           ": operation " + std::to_string(i + 1) + " found no result with "
                           "operands in " + std::to_string(max_redraws) + " redraws from " +
                           std::to_string(previous));
        }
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

std::vector<double> onesShares(const std::vector<std::uint64_t> &results, int bits)
{
  if (results.empty())
    throw TraceError("a share of ones needs one result or more");
  std::vector<double> shares;
  for (int bit = 0; bit < bits; bit++) {
    long ones = 0;
    for (std::uint64_t result : results)
      ones += (result >> bit) & 1;
    shares.push_back(static_cast<double>(ones) / static_cast<double>(results.size()));
  }
  return shares;
}

double redrawShift(Unit unit, int width, double keep)
{
  CorrelatedTrace reference =
    correlatedTrace(unit, width, redraw_reference_operations, keep, 1);
  return keptShare(reference.results, resultWidth(unit, width)) - keep;
}

double keptShareBound(double keep, int count, int bits)
{
  if (count < 2 || bits < 1)
    throw TraceError("a kept share bound needs two operations and one bit or more");
  return 3.0 * std::sqrt(keep * (1.0 - keep) / (static_cast<double>(count - 1) * bits));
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

namespace {

namespace fs = std::filesystem;

// A fresh folder beside `path`, named after it
fs::path freshFolderBeside(const fs::path &path)
{
  fs::path parent = path.has_parent_path() ? path.parent_path() : fs::path(".");
  std::string pattern = (parent / ("." + path.filename().string() + ".part-XXXXXX")).string();
  std::vector<char> name(pattern.begin(), pattern.end());
  name.push_back('\0');
  if (!mkdtemp(name.data()))
    throw TraceError(path.string() + ": cannot make a folder beside it: " +
                     std::strerror(errno));
  return fs::path(name.data());
}

bool setFileName(const std::string &name)
{
  static const std::regex file("tiled\\.trace|permutation_[1-9][0-9]*\\.trace");
  return std::regex_match(name, file);
}

} // namespace

void writeTraceFileWhole(const std::string &path, const TraceFile &trace)
{
  std::error_code error;
  if (fs::is_directory(path, error))
    throw TraceError(path + ": is a folder, not a trace file");
  fs::path part = freshFolderBeside(path);
  try {
    fs::path file = part / fs::path(path).filename();
    writeTraceFile(file.string(), trace);
    fs::rename(file, path);
  } catch (const std::exception &failure) {
    fs::remove_all(part, error);
    throw TraceError(path + ": " + failure.what());
  }
  fs::remove_all(part, error);
}

void writeTraceSet(const std::string &folder,
                   const std::vector<std::pair<std::string, TraceFile>> &files)
{
  // An existing folder holds an earlier set and nothing else
  std::error_code error;
  bool exists = fs::exists(folder, error);
  if (exists) {
    if (!fs::is_directory(folder, error))
      throw TraceError(folder + ": is not a folder");
    for (const fs::directory_entry &entry : fs::directory_iterator(folder))
      if (!entry.is_regular_file() || !setFileName(entry.path().filename().string()))
        throw TraceError(folder + " holds " + entry.path().filename().string() +
                         ", which is not a file of a trace set; nothing was written");
  }
  for (const auto &[name, trace] : files)
    if (!setFileName(name))
      throw TraceError("'" + name + "' is not a trace set file name");

  fs::path parent = fs::path(folder).parent_path();
  if (!parent.empty())
    fs::create_directories(parent);
  fs::path part = freshFolderBeside(folder);
  try {
    for (const auto &[name, trace] : files)
      writeTraceFile((part / name).string(), trace);
    if (!exists) {
      fs::rename(part, folder);
      return;
    }
    // Swap the new set in at once, then remove the earlier one
    if (renameat2(AT_FDCWD, part.c_str(), AT_FDCWD, folder.c_str(), RENAME_EXCHANGE) != 0)
      throw TraceError(folder + ": cannot swap the new set in: " + std::strerror(errno));
  } catch (const std::exception &failure) {
    fs::remove_all(part, error);
    throw TraceError(folder + ": " + failure.what());
  }
  fs::remove_all(part, error);
}

namespace {

// Message for a malformed value of a known header field, empty when it is
// well formed; unknown fields are refused.
std::string headerFieldFault(const std::string &key, const std::string &value)
{
  std::uint64_t whole = 0;
  double decimal = 0.0;
  static const std::regex pair("([0-9]+) (by|of) ([0-9]+)");
  static const std::regex range("([0-9.]+) to ([0-9.]+)");
  std::smatch match;
  auto wholePair = [&](const char *word) {
    std::uint64_t first = 0, second = 0;
    return std::regex_match(value, match, pair) && match[2] == word &&
           parseWhole(match[1], ~std::uint64_t{0}, first) &&
           parseWhole(match[3], ~std::uint64_t{0}, second) && first >= 1 && second >= 1;
  };
  auto share = [&](const std::string &text) {
    return parseDecimal(text, decimal) && decimal <= 1.0;
  };
  if (key == "generator") {
    if (value != "tiled" && value != "permutation" && value != "correlated")
      return "is not tiled, permutation or correlated";
  } else if (key == "width") {
    if (!parseWhole(value, 32, whole) || whole < 1)
      return "is not a whole number from 1 to 32";
  } else if (key == "seed" || key == "tiled_seed" || key == "operations" ||
             key == "redraws") {
    if (!parseWhole(value, ~std::uint64_t{0}, whole))
      return "is not a whole number";
  } else if (key == "tiles") {
    if (!wholePair("by") || match[1] != match[3])
      return "is not 'N by N'";
  } else if (key == "tiles_with_one_point") {
    if (!wholePair("of"))
      return "is not 'A of B'";
  } else if (key == "permutation") {
    std::uint64_t k = 0, count = 0;
    if (!wholePair("of") || !parseWhole(match[1], ~std::uint64_t{0}, k) ||
        !parseWhole(match[3], ~std::uint64_t{0}, count) || k > count)
      return "is not 'K of P' with K at most P";
  } else if (key == "held_out") {
    if (value != "yes" && value != "no")
      return "is not yes or no";
  } else if (key == "unit") {
    if (value != "adder" && value != "xor")
      return "is not adder or xor";
  } else if (key == "keep" || key == "kept_share") {
    if (!share(value))
      return "is not a decimal from 0 to 1";
  } else if (key == "ones_share") {
    if (!std::regex_match(value, match, range) || !share(match[1]) || !share(match[2]))
      return "is not 'X to Y' with decimals from 0 to 1";
  } else if (key == "bias") {
    if (value.empty())
      return "is empty";
  } else {
    return "is not a field of a trace header";
  }
  return "";
}

} // namespace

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
    std::string key = line.substr(2, colon - 2), value = line.substr(colon + 2);
    std::string fault = headerFieldFault(key, value);
    if (!fault.empty())
      fail("header " + key + " '" + value + "' " + fault);
    for (const auto &[earlier, text] : trace.header)
      if (earlier == key)
        fail("header " + key + " is given twice");
    trace.header.emplace_back(key, value);
    body = lines.tellg();
  }
  for (const char *key : {"generator", "width", "seed", "operations"})
    try {
      trace.value(key);
    } catch (const TraceError &) {
      fail(std::string("header has no ") + key);
    }
  std::uint64_t width = 0, operations = 0;
  parseWhole(trace.value("width"), 32, width);
  parseWhole(trace.value("operations"), ~std::uint64_t{0}, operations);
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
  if (static_cast<std::uint64_t>(trace.operations.size()) != operations)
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
