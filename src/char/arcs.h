// ============================================================================
// arcs.h  timing arcs derived by the Boolean difference
// ============================================================================

#pragma once

#include <map>
#include <string>
#include <vector>

namespace acvex {

class BoolFunction;

// One combinational timing group: related pin, output and side state.
struct CombinationalArc
{
  std::string related_pin;
  std::string output;
  std::map<std::string, bool> side_state;  // every other input of the cell
  bool positive_unate = false;

  std::string timingSense() const;  // positive_unate or negative_unate
  std::string when() const;         // "A&!B", empty with no side inputs
  std::string sdfCond() const;      // "A == 1'b1 && B == 1'b0"
};

// For every input of `inputs` and every assignment of the other inputs under
// which output's function depends on that input, one arc. Inputs in the
// order given, assignments in binary order of the other inputs (first input
// most significant). Throws FunctionError when the function names a pin
// that is not among the inputs.
std::vector<CombinationalArc> deriveArcs(const std::string &output,
                                         const BoolFunction &function,
                                         const std::vector<std::string> &inputs);

} // namespace acvex
