// ============================================================================
// script.h  Yosys script templates and their fields
// ============================================================================

#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace acvex {

class ScriptError : public std::runtime_error
{
public:
  using std::runtime_error::runtime_error;
};

// A Yosys script whose fields are written {name}, as in the deck templates.
class ScriptTemplate
{
public:
  static ScriptTemplate readFile(const std::string &path);
  ScriptTemplate(std::string text, std::string name);

  // Every field must be given and every value used. Throws ScriptError
  // naming the template and line.
  std::string fill(const std::map<std::string, std::string> &fields) const;
  std::vector<std::string> fieldNames() const;

private:
  std::string text_;
  std::string name_;
};

} // namespace acvex
