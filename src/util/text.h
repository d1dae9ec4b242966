// ============================================================================
// text.h  trimming and whole-string number parsing
// ============================================================================

#pragma once

#include <cstdint>
#include <string>

namespace acvex {

// Text without leading and trailing blanks, tabs and line ends
std::string trim(const std::string &text);

// A whole number of decimal digits alone, at most `largest`; false on
// anything else (a sign, a point, a unit, a blank or an overflow).
bool parseWhole(const std::string &text, std::uint64_t largest, std::uint64_t &value);

// A decimal of digits with at most one point and no exponent or sign.
bool parseDecimal(const std::string &text, double &value);

// A finite number read whole, sign and exponent allowed (-40, 2.58e+06);
// false on anything else (a unit, a blank, nan, inf or an empty text).
bool parseNumber(const std::string &text, double &value);

// Six significant digits, as %g writes them (1.8, 2.58e+06)
std::string formatNumber(double value);

} // namespace acvex
