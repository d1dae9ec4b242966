// ============================================================================
// function.h  Liberty function strings as Boolean expressions
// ============================================================================

#pragma once

#include <map>
#include <memory>
#include <stdexcept>
#include <string>
#include <vector>

namespace acvex {

class FunctionError : public std::runtime_error
{
public:
  using std::runtime_error::runtime_error;
};

// Liberty function syntax: ! and postfix ' (not), & * and juxtaposition
// (and), | + (or), ^ (xor), parentheses, constants 0 and 1.
class BoolFunction
{
public:
  // Throws FunctionError naming the text and the position of the fault.
  explicit BoolFunction(const std::string &text);
  ~BoolFunction();
  BoolFunction(BoolFunction &&) noexcept;
  BoolFunction &operator=(BoolFunction &&) noexcept;

  const std::string &text() const { return text_; }
  // Pin names in order of first appearance.
  const std::vector<std::string> &variables() const { return variables_; }
  // Throws FunctionError when a variable has no value.
  bool evaluate(const std::map<std::string, bool> &values) const;

  struct Node;

private:
  std::string text_;
  std::vector<std::string> variables_;
  std::unique_ptr<Node> root_;
};

} // namespace acvex
