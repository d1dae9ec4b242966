// ============================================================================
// cell.h  cell templates
// ============================================================================

#pragma once

#include <stdexcept>
#include <string>
#include <vector>

#include "liberty/flipflop.h"

namespace acvex {

class CellError : public std::runtime_error
{
public:
  using std::runtime_error::runtime_error;
};

struct SupplyPin
{
  std::string name;              // VPWR
  std::string pg_type;           // primary_power, primary_ground, nwell, pwell
  std::string related_bias_pin;  // may be empty
  bool isPower() const { return pg_type == "primary_power" || pg_type == "nwell"; }
};

struct OutputPin
{
  std::string name;
  std::string function;
};

// Pins and functions of one cell, from cells/NAME.lib. A register cell
// also holds an ff group, and its output functions name the ff state.
struct CellTemplate
{
  std::string name;  // full kit name
  std::vector<std::string> inputs;
  std::vector<OutputPin> outputs;
  std::vector<SupplyPin> supplies;
  FlipFlop ff;                      // empty state without an ff group
  std::vector<std::string> clocks;  // inputs with clock : "true"

  bool isRegister() const { return !ff.state.empty(); }

  static CellTemplate readFile(const std::string &path);
  static CellTemplate readText(const std::string &text, const std::string &path);
  const SupplyPin &supply(const std::string &pg_type) const;
};

// Footprint shared by the drive strengths of one cell: the full name less
// its drive suffix (sky130_fd_sc_hd__inv for sky130_fd_sc_hd__inv_1).
// Throws CellError on a name with no drive suffix.
std::string cellFootprint(const std::string &name);

} // namespace acvex
