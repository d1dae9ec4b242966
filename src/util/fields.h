// ============================================================================
// fields.h  {name} fields of deck and script templates
// ============================================================================

#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace acvex {

class FieldError : public std::runtime_error
{
public:
  using std::runtime_error::runtime_error;
};

// Text with every {name} field replaced by its value. Every field must be
// given and every value used; throws FieldError naming the template and
// line. A field name holds lower-case letters, digits and underscores.
std::string fillFields(const std::string &text, const std::string &name,
                       const std::map<std::string, std::string> &fields);

// Distinct field names of the text, sorted
std::vector<std::string> fieldNames(const std::string &text);

} // namespace acvex
