// ============================================================================
// script.cc  Yosys script templates and their fields
// ============================================================================

#include "map/script.h"

#include <cctype>
#include <fstream>
#include <set>
#include <sstream>

namespace acvex {

namespace {

bool isFieldChar(char c)
{
  return std::islower(static_cast<unsigned char>(c)) || c == '_' ||
         std::isdigit(static_cast<unsigned char>(c));
}

// Calls visit(line, begin, end, name) for every {name} of the text.
template <class Visit>
void scanFields(const std::string &text, Visit visit)
{
  int line = 1;
  for (size_t i = 0; i < text.size(); i++) {
    if (text[i] == '\n')
      line++;
    if (text[i] != '{')
      continue;
    size_t end = i + 1;
    while (end < text.size() && isFieldChar(text[end]))
      end++;
    if (end > i + 1 && end < text.size() && text[end] == '}')
      visit(line, i, end, text.substr(i + 1, end - i - 1));
  }
}

} // namespace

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
  std::set<std::string> names;
  scanFields(text_, [&](int, size_t, size_t, const std::string &field) {
    names.insert(field);
  });
  return {names.begin(), names.end()};
}

std::string ScriptTemplate::fill(const std::map<std::string, std::string> &fields) const
{
  std::string text;
  std::set<std::string> used;
  size_t copied = 0;
  scanFields(text_, [&](int line, size_t begin, size_t end, const std::string &field) {
    auto found = fields.find(field);
    if (found == fields.end())
      throw ScriptError(name_ + ":" + std::to_string(line) + ": field {" + field +
                        "} has no value");
    text += text_.substr(copied, begin - copied);
    text += found->second;
    copied = end + 1;
    used.insert(field);
  });
  text += text_.substr(copied);

  for (const auto &[field, value] : fields)
    if (!used.count(field))
      throw ScriptError(name_ + ": value given for {" + field +
                        "}, which the template does not hold");
  return text;
}

} // namespace acvex
