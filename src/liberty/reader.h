// ============================================================================
// reader.h  Liberty syntax reader
// ============================================================================

#pragma once

#include <memory>
#include <stdexcept>
#include <string>
#include <vector>

namespace acvex {

// Error in a Liberty file, always naming file and line.
class LibertyError : public std::runtime_error
{
public:
  LibertyError(const std::string &file, int line, const std::string &message);
  const std::string &file() const { return file_; }
  int line() const { return line_; }

private:
  std::string file_;
  int line_;
};

// name : value ;  or  name(value, value, ...) ;
struct LibertyAttribute
{
  std::string name;
  std::vector<std::string> values;  // strings unquoted, continuation lines joined
  bool complex = false;
  int line = 0;
};

// type (name, ...) { attributes and groups }
class LibertyGroup
{
public:
  std::string type;
  std::vector<std::string> names;
  std::vector<LibertyAttribute> attributes;
  std::vector<std::unique_ptr<LibertyGroup>> groups;
  std::string file;
  int line = 0;

  const LibertyAttribute *findAttribute(const std::string &name) const;
  // The single value of a simple attribute; empty when it is absent or a list
  std::string value(const std::string &name) const;
  const LibertyGroup *findGroup(const std::string &type,
                                const std::string &name = "") const;
  std::vector<const LibertyGroup *> groupsOfType(const std::string &type) const;
};

// Whole file; stops after the library's header when header_only is set,
// that is before the first cell group.
std::unique_ptr<LibertyGroup> readLibertyFile(const std::string &path,
                                              bool header_only = false);
std::unique_ptr<LibertyGroup> readLibertyText(const std::string &text,
                                              const std::string &file_name,
                                              bool header_only = false);

// True when the whole text, spaces aside, is one finite number.
bool parseLibertyNumber(const std::string &text, double &value);

} // namespace acvex
