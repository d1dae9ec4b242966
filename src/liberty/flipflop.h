// ============================================================================
// flipflop.h  Liberty ff group of a register cell
// ============================================================================

#pragma once

#include <string>

namespace acvex {

// ff ("IQ","IQ_N") { clocked_on : "CLK"; next_state : "D"; clear : "!RESET_B"; }
struct FlipFlop
{
  std::string state;           // IQ
  std::string state_inverted;  // IQ_N
  std::string clocked_on;      // CLK
  std::string next_state;      // D
  std::string clear;           // !RESET_B; empty without a clear
};

} // namespace acvex
