// ============================================================================
// corner.h  kits and corner names
// ============================================================================

#pragma once

#include <map>
#include <stdexcept>
#include <string>

namespace acvex {

class CornerError : public std::runtime_error
{
public:
  using std::runtime_error::runtime_error;
};

// Corners outside these ranges are refused by Corner::parse.
constexpr double lowest_supply = 0.30;         // V
constexpr double highest_supply = 2.20;        // V
constexpr double lowest_temperature = -40.0;   // C
constexpr double highest_temperature = 125.0;  // C

// tt_025C_1v80, tt_n40C_1v20: process, temperature, supply. The process
// names a section of the combined sky130 models (tt, ss, ff, sf, fs).
struct Corner
{
  std::string process;
  double temperature = 0.0;  // C
  double vdd = 0.0;          // V

  std::string name() const;
  static Corner parse(const std::string &name);
};

// Estimates of the corner factor k by corner name, from a file whose first
// line is "corner,k" and whose other lines are "tt_025C_0v90,26.1" (the
// previous ladder step's measured k, for example). Blank lines and lines
// starting with # are skipped. Throws CornerError naming the file and line
// on a missing file, a bad header, a garbled line, a bad corner name, a k
// that is not positive and finite, or a corner given twice.
std::map<std::string, double> readKEstimates(const std::string &path);

// First window of the inverter chain at a corner: 1 ns at nominal, times
// the estimate of k, so that the window doublings are not spent on the
// supply alone. Throws CornerError on an estimate that is not positive and
// finite.
constexpr double chain_nominal_window = 1e-9;  // s
double chainFirstWindow(double k_estimate);

// Where a kit's views lie under PDK_ROOT. Only kits installed on this
// machine are known; any other name is an error.
struct Kit
{
  std::string name;
  std::string pdk_root;
  std::string pdk;

  static Kit find(const std::string &name, const std::string &pdk_root);
  std::string libertyFile(const std::string &corner) const;
  std::string spiceFile() const;
  std::string lefFile() const;
  std::string modelLibrary() const;
  std::string cellName(const std::string &short_name) const;
};

} // namespace acvex
