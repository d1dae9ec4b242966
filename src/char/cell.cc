// ============================================================================
// cell.cc  cell templates
// ============================================================================

#include "char/cell.h"

#include <algorithm>
#include <cctype>
#include <fstream>
#include <set>
#include <sstream>

#include "char/function.h"
#include "liberty/reader.h"

namespace acvex {

CellTemplate CellTemplate::readFile(const std::string &path)
{
  std::ifstream stream(path);
  if (!stream)
    throw CellError(path + ": cannot read cell template");
  std::stringstream buffer;
  buffer << stream.rdbuf();
  return readText(buffer.str(), path);
}

// A cell template is a Liberty cell group holding pins, pg_pins,
// functions and at most one ff group.
CellTemplate CellTemplate::readText(const std::string &text, const std::string &path)
{
  std::unique_ptr<LibertyGroup> group;
  try {
    group = readLibertyText(text, path);
  } catch (const LibertyError &error) {
    throw CellError(error.what());
  }
  auto where = [&](const LibertyGroup &g) {
    return path + ":" + std::to_string(g.line) + ": ";
  };
  if (group->type != "cell" || group->names.size() != 1)
    throw CellError(where(*group) + "a cell template holds one cell group");

  auto attribute = [&](const LibertyGroup &g, const std::string &name,
                       bool needed) -> std::string {
    const LibertyAttribute *found = g.findAttribute(name);
    if (!found || found->values.size() != 1) {
      if (needed)
        throw CellError(where(g) + g.type + " " +
                        (g.names.empty() ? "" : g.names[0]) + " has no " + name);
      return "";
    }
    return found->values[0];
  };

  CellTemplate cell;
  cell.name = group->names[0];
  for (const LibertyGroup *pg_pin : group->groupsOfType("pg_pin")) {
    if (pg_pin->names.size() != 1)
      throw CellError(where(*pg_pin) + "pg_pin needs one name");
    cell.supplies.push_back({pg_pin->names[0], attribute(*pg_pin, "pg_type", true),
                             attribute(*pg_pin, "related_bias_pin", false)});
  }
  for (const LibertyGroup *pin : group->groupsOfType("pin")) {
    if (pin->names.size() != 1)
      throw CellError(where(*pin) + "pin needs one name");
    std::string direction = attribute(*pin, "direction", true);
    std::string clock = attribute(*pin, "clock", false);
    if (clock != "" && clock != "true" && clock != "false")
      throw CellError(where(*pin) + "pin " + pin->names[0] + " has clock '" + clock +
                      "', neither true nor false");
    if (clock == "true" && direction != "input")
      throw CellError(where(*pin) + "pin " + pin->names[0] + " is a clock but no input");
    if (direction == "input")
      cell.inputs.push_back(pin->names[0]);
    else if (direction == "output")
      cell.outputs.push_back({pin->names[0], attribute(*pin, "function", true)});
    else
      throw CellError(where(*pin) + "pin " + pin->names[0] + " has direction " +
                      direction);
    if (clock == "true")
      cell.clocks.push_back(pin->names[0]);
  }

  // Register state
  std::vector<const LibertyGroup *> ff_groups = group->groupsOfType("ff");
  if (ff_groups.size() > 1)
    throw CellError(where(*ff_groups[1]) + "cell " + cell.name + " holds a second ff group");
  const LibertyGroup *ff_group = ff_groups.empty() ? nullptr : ff_groups[0];
  if (ff_group) {
    const std::vector<std::string> &states = ff_group->names;
    if (states.size() != 2 || states[0].empty() || states[1].empty() || states[0] == states[1])
      throw CellError(where(*ff_group) +
                      "ff needs two distinct names, the state and its inverse");
    cell.ff = {states[0], states[1], attribute(*ff_group, "clocked_on", true),
               attribute(*ff_group, "next_state", true), attribute(*ff_group, "clear", false)};
  }

  // Consistency
  if (cell.inputs.empty() || cell.outputs.empty())
    throw CellError(path + ": cell " + cell.name + " needs inputs and outputs");
  std::set<std::string> names;
  for (const std::string &input : cell.inputs)
    if (!names.insert(input).second)
      throw CellError(path + ": pin " + input + " is listed twice");
  auto contains = [](const std::vector<std::string> &list, const std::string &name) {
    return std::find(list.begin(), list.end(), name) != list.end();
  };
  std::vector<std::string> known = cell.inputs;
  if (ff_group)
    for (const std::string &state : {cell.ff.state, cell.ff.state_inverted}) {
      if (contains(cell.inputs, state))
        throw CellError(where(*ff_group) + "ff state " + state + " is also an input");
      known.push_back(state);
    }

  for (const OutputPin &output : cell.outputs) {
    if (!names.insert(output.name).second)
      throw CellError(path + ": pin " + output.name + " is listed twice");
    if (ff_group && (output.name == cell.ff.state || output.name == cell.ff.state_inverted))
      throw CellError(where(*ff_group) + "ff state " + output.name + " is also an output");
    try {
      BoolFunction function(output.function);
      for (const std::string &variable : function.variables())
        if (!contains(known, variable))
          throw CellError(path + ": function of " + output.name + " names " + variable +
                          (ff_group ? ", which is neither an input nor the ff state"
                                    : ", which is not an input"));
    } catch (const FunctionError &error) {
      throw CellError(path + ": pin " + output.name + ": " + error.what());
    }
  }

  if (ff_group) {
    if (!contains(cell.clocks, cell.ff.clocked_on))
      throw CellError(where(*ff_group) + "ff clocked_on " + cell.ff.clocked_on +
                      " is no input marked clock");
    // next_state names inputs and the state (an enable register keeps it);
    // clear names inputs other than the clock and the data
    std::set<std::string> named{cell.ff.clocked_on};
    try {
      BoolFunction next_state(cell.ff.next_state);
      for (const std::string &variable : next_state.variables()) {
        if (!contains(cell.inputs, variable) && variable != cell.ff.state)
          throw CellError(where(*ff_group) + "ff next_state names " + variable +
                          ", which is neither an input nor the ff state");
        named.insert(variable);
      }
    } catch (const FunctionError &error) {
      throw CellError(where(*ff_group) + "ff next_state: " + error.what());
    }
    if (!cell.ff.clear.empty()) {
      try {
        BoolFunction clear(cell.ff.clear);
        for (const std::string &variable : clear.variables()) {
          if (!contains(cell.inputs, variable) || named.count(variable))
            throw CellError(where(*ff_group) + "ff clear names " + variable +
                            ", which is not an input apart from the clock and the data");
          named.insert(variable);
        }
      } catch (const FunctionError &error) {
        throw CellError(where(*ff_group) + "ff clear: " + error.what());
      }
    }
    // Every input drives the state: a clear pin that the ff group does not
    // name would be left without arcs
    for (const std::string &input : cell.inputs)
      if (!named.count(input))
        throw CellError(where(*ff_group) + "input " + input +
                        " is named by neither clocked_on, next_state nor clear");
  }
  for (const char *pg_type : {"primary_power", "primary_ground", "nwell", "pwell"})
    try {
      cell.supply(pg_type);
    } catch (const CellError &error) {
      throw CellError(where(*group) + error.what());
    }
  return cell;
}

const SupplyPin &CellTemplate::supply(const std::string &pg_type) const
{
  for (const SupplyPin &pin : supplies)
    if (pin.pg_type == pg_type)
      return pin;
  throw CellError("cell " + name + " has no pg_pin of type " + pg_type);
}

// ---------------------------------------------------------------------------

std::string cellFootprint(const std::string &name)
{
  size_t underscore = name.rfind('_');
  bool suffix = underscore != std::string::npos && underscore + 1 < name.size() &&
                underscore > 0 && name[underscore - 1] != '_';
  for (size_t i = underscore + 1; suffix && i < name.size(); i++)
    suffix = std::isdigit(static_cast<unsigned char>(name[i]));
  if (!suffix)
    throw CellError("cell " + name + " has no drive suffix (such as _1) for its footprint");
  return name.substr(0, underscore);
}

} // namespace acvex
