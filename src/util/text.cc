// ============================================================================
// text.cc  trimming and whole-string number parsing
// ============================================================================

#include "util/text.h"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <regex>

namespace acvex {

std::string trim(const std::string &text)
{
  size_t first = text.find_first_not_of(" \t\r\n");
  if (first == std::string::npos)
    return "";
  size_t last = text.find_last_not_of(" \t\r\n");
  return text.substr(first, last - first + 1);
}

bool parseWhole(const std::string &text, std::uint64_t largest, std::uint64_t &value)
{
  if (text.empty() || text.size() > 20 ||
      !std::all_of(text.begin(), text.end(), [](unsigned char c) { return std::isdigit(c); }))
    return false;
  errno = 0;
  char *end = nullptr;
  unsigned long long parsed = std::strtoull(text.c_str(), &end, 10);
  if (errno == ERANGE || *end || parsed > largest)
    return false;
  value = parsed;
  return true;
}

namespace {

// A finite number whose whole text matches `form`
bool parseMatched(const std::string &text, const std::regex &form, double &value)
{
  if (!std::regex_match(text, form))
    return false;
  value = std::strtod(text.c_str(), nullptr);
  return std::isfinite(value);
}

} // namespace

bool parseDecimal(const std::string &text, double &value)
{
  static const std::regex decimal("[0-9]+(\\.[0-9]+)?|\\.[0-9]+");
  return parseMatched(text, decimal, value);
}

bool parseNumber(const std::string &text, double &value)
{
  static const std::regex number("[-+]?([0-9]+(\\.[0-9]*)?|\\.[0-9]+)([eE][-+]?[0-9]+)?");
  return parseMatched(text, number, value);
}

std::string formatNumber(double value)
{
  char buffer[64];
  std::snprintf(buffer, sizeof buffer, "%.6g", value);
  return buffer;
}

} // namespace acvex
