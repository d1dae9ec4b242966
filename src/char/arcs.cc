// ============================================================================
// arcs.cc  timing arcs derived by the Boolean difference
// ============================================================================

#include "char/arcs.h"

#include <algorithm>

#include "char/function.h"

namespace acvex {

std::string
CombinationalArc::timingSense() const
{
  return positive_unate ? "positive_unate" : "negative_unate";
}

// Side pins follow the order of side_state, which is name order. This
// matches the port order of the sky130 cells, whose inputs are sorted.
std::string
CombinationalArc::when() const
{
  std::string condition;
  for (const auto &[pin, level] : side_state) {
    if (!condition.empty())
      condition += "&";
    condition += level ? pin : "!" + pin;
  }
  return condition;
}

std::string
CombinationalArc::sdfCond() const
{
  std::string condition;
  for (const auto &[pin, level] : side_state) {
    if (!condition.empty())
      condition += " && ";
    condition += pin + (level ? " == 1'b1" : " == 1'b0");
  }
  return condition;
}

std::string
ConstraintCondition::when() const
{
  CombinationalArc arc;
  arc.side_state = side;
  return arc.when();
}

std::string
ConstraintCondition::sdfCond() const
{
  CombinationalArc arc;
  arc.side_state = side;
  return arc.sdfCond();
}

// ----------------------------------------------------------------------------

std::vector<CombinationalArc>
deriveArcs(const std::string &output, const BoolFunction &function,
           const std::vector<std::string> &inputs)
{
  for (const std::string &variable : function.variables()) {
    if (std::find(inputs.begin(), inputs.end(), variable) == inputs.end())
      throw FunctionError("function \"" + function.text() + "\" of pin "
                          + output + " names " + variable
                          + ", which is not an input of the cell");
  }

  // Every side state is simulated, so a wide cell is refused outright.
  if (inputs.size() > 16)
    throw FunctionError("function \"" + function.text() + "\" of pin "
                        + output + " has " + std::to_string(inputs.size())
                        + " inputs, more than 16");

  std::vector<CombinationalArc> arcs;
  for (const std::string &related : inputs) {
    std::vector<std::string> others;
    for (const std::string &input : inputs) {
      if (input != related)
        others.push_back(input);
    }

    // Side states in binary order, first other input most significant
    const size_t count = others.size();
    for (unsigned long code = 0; code < (1ul << count); ++code) {
      std::map<std::string, bool> values;
      for (size_t i = 0; i < count; ++i)
        values[others[i]] = (code >> (count - 1 - i)) & 1ul;
      std::map<std::string, bool> side_state = values;

      values[related] = false;
      bool low = function.evaluate(values);
      values[related] = true;
      bool high = function.evaluate(values);
      if (low == high)
        continue;

      CombinationalArc arc;
      arc.related_pin = related;
      arc.output = output;
      arc.side_state = std::move(side_state);
      arc.positive_unate = high;
      arcs.push_back(std::move(arc));
    }
  }
  return arcs;
}

std::vector<ConstraintCondition>
constraintConditions(const BoolFunction &next_state, const std::string &state)
{
  std::vector<std::string> variables = next_state.variables();
  std::sort(variables.begin(), variables.end());
  std::vector<CombinationalArc> arcs = deriveArcs("next_state", next_state, variables);
  std::vector<ConstraintCondition> conditions;
  for (const std::string &pin : variables) {
    if (pin == state)
      continue;
    std::vector<std::map<std::string, bool>> sides;
    for (const CombinationalArc &arc : arcs)
      if (arc.related_pin == pin)
        sides.push_back(arc.side_state);

    // A side variable is dropped where flipping it keeps every side
    // sensitising
    std::vector<std::string> others;
    for (const std::string &variable : variables)
      if (variable != pin)
        others.push_back(variable);
    for (const std::string &variable : others) {
      bool needed = false;
      for (const auto &side : sides) {
        std::map<std::string, bool> flipped = side;
        if (!flipped.count(variable))
          continue;
        flipped[variable] = !flipped[variable];
        needed = needed || std::find(sides.begin(), sides.end(), flipped) == sides.end();
      }
      if (!needed)
        for (auto &side : sides)
          side.erase(variable);
    }
    std::sort(sides.begin(), sides.end());
    sides.erase(std::unique(sides.begin(), sides.end()), sides.end());
    for (const auto &side : sides)
      conditions.push_back({pin, side});
  }
  if (conditions.empty())
    throw FunctionError("next_state \"" + next_state.text() + "\" names no data pin");
  return conditions;
}

} // namespace acvex
