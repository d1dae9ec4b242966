// ============================================================================
// script.cc  Yosys script templates and their fields
// ============================================================================

#include "map/script.h"

#include <fstream>
#include <sstream>

#include "util/fields.h"

namespace acvex {

ScriptTemplate ScriptTemplate::readFile(const std::string &path)
{
  std::ifstream stream(path);
  if (!stream)
    throw ScriptError(path + ": cannot read script template");
  std::stringstream buffer;
  buffer << stream.rdbuf();
  return ScriptTemplate(buffer.str(), path);
}

ScriptTemplate::ScriptTemplate(std::string text, std::string name) :
  text_(std::move(text)),
  name_(std::move(name))
{
  if (text_.find_first_not_of(" \t\r\n") == std::string::npos)
    throw ScriptError(name_ + ": script template is empty");
}

std::vector<std::string> ScriptTemplate::fieldNames() const
{
  return acvex::fieldNames(text_);
}

std::string ScriptTemplate::fill(const std::map<std::string, std::string> &fields) const
{
  try {
    return fillFields(text_, name_, fields);
  } catch (const FieldError &error) {
    throw ScriptError(error.what());
  }
}

} // namespace acvex
