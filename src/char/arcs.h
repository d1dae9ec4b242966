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

// A setup and hold condition of one data pin of a register: the side
// values of the other next_state variables (the ff state among them) under
// which the next state follows the pin, with every variable that the
// dependence does not need dropped. sdfxtp_1 gives D when !SCE, SCD when
// SCE, and SCE when D&!SCD or !D&SCD.
struct ConstraintCondition
{
  std::string pin;
  std::map<std::string, bool> side;

  std::string when() const;     // "!SCE", empty with no side
  std::string sdfCond() const;  // "SCE == 1'b0"
};

// Conditions of every variable of next_state but the ff state, in name
// order, each pin's conditions in binary order of its side. Throws
// FunctionError on a next_state of more than 16 variables, or one that
// names no data pin.
std::vector<ConstraintCondition> constraintConditions(const BoolFunction &next_state,
                                                      const std::string &state);

} // namespace acvex
