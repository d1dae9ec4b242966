// ============================================================================
// fields.cc  {name} fields of deck and script templates
// ============================================================================

#include "util/fields.h"

#include <cctype>
#include <set>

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

std::string fillFields(const std::string &text, const std::string &name,
                       const std::map<std::string, std::string> &fields)
{
  std::string filled;
  std::set<std::string> used;
  size_t copied = 0;
  scanFields(text, [&](int line, size_t begin, size_t end, const std::string &field) {
    auto found = fields.find(field);
    if (found == fields.end())
      throw FieldError(name + ":" + std::to_string(line) + ": field {" + field +
                       "} has no value");
    filled += text.substr(copied, begin - copied);
    filled += found->second;
    copied = end + 1;
    used.insert(field);
  });
  filled += text.substr(copied);

  for (const auto &[field, value] : fields)
    if (!used.count(field))
      throw FieldError(name + ": value given for {" + field +
                       "}, which the template does not hold");
  return filled;
}

std::vector<std::string> fieldNames(const std::string &text)
{
  std::set<std::string> names;
  scanFields(text, [&](int, size_t, size_t, const std::string &field) {
    names.insert(field);
  });
  return {names.begin(), names.end()};
}

} // namespace acvex
