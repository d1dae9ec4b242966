// ============================================================================
// function.cc  Liberty function strings as Boolean expressions
// ============================================================================

#include "char/function.h"

#include <algorithm>
#include <cctype>
#include <utility>

namespace acvex {

struct BoolFunction::Node
{
  enum class Kind { constant, variable, negation, conjunction, disjunction,
                    exclusive };

  Kind kind = Kind::constant;
  bool value = false;
  std::string name;
  std::unique_ptr<Node> left;
  std::unique_ptr<Node> right;
};

using Node = BoolFunction::Node;

// ----------------------------------------------------------------------------

namespace {

std::unique_ptr<Node>
makeConstant(bool value)
{
  auto node = std::make_unique<Node>();
  node->kind = Node::Kind::constant;
  node->value = value;
  return node;
}

std::unique_ptr<Node>
makeVariable(const std::string &name)
{
  auto node = std::make_unique<Node>();
  node->kind = Node::Kind::variable;
  node->name = name;
  return node;
}

std::unique_ptr<Node>
makeNegation(std::unique_ptr<Node> operand)
{
  auto node = std::make_unique<Node>();
  node->kind = Node::Kind::negation;
  node->left = std::move(operand);
  return node;
}

std::unique_ptr<Node>
makeBinary(Node::Kind kind, std::unique_ptr<Node> left,
           std::unique_ptr<Node> right)
{
  auto node = std::make_unique<Node>();
  node->kind = kind;
  node->left = std::move(left);
  node->right = std::move(right);
  return node;
}

bool
isNameStart(char c)
{
  return std::isalpha(static_cast<unsigned char>(c)) || c == '_';
}

bool
isNameChar(char c)
{
  return std::isalnum(static_cast<unsigned char>(c)) || c == '_' || c == '['
      || c == ']';
}

// Loosest to tightest: or, xor, and, not, primary.
class Parser
{
public:
  Parser(const std::string &text, std::vector<std::string> &variables) :
    text_(text),
    variables_(variables)
  {
  }

  std::unique_ptr<Node> parse()
  {
    skipSpace();
    if (atEnd())
      fail("empty expression");
    auto root = parseOr();
    skipSpace();
    if (!atEnd()) {
      if (peek() == ')')
        fail("unbalanced ')'");
      fail(std::string("unknown character '") + peek() + "'");
    }
    return root;
  }

private:
  std::unique_ptr<Node> parseOr()
  {
    auto left = parseXor();
    while (true) {
      skipSpace();
      if (atEnd() || (peek() != '|' && peek() != '+'))
        return left;
      ++position_;
      left = makeBinary(Node::Kind::disjunction, std::move(left), parseXor());
    }
  }

  std::unique_ptr<Node> parseXor()
  {
    auto left = parseAnd();
    while (true) {
      skipSpace();
      if (atEnd() || peek() != '^')
        return left;
      ++position_;
      left = makeBinary(Node::Kind::exclusive, std::move(left), parseAnd());
    }
  }

  // Two operands side by side ("A B", "A(B)") are an implicit and.
  std::unique_ptr<Node> parseAnd()
  {
    auto left = parseNot();
    while (true) {
      skipSpace();
      if (atEnd())
        return left;
      char c = peek();
      if (c == '&' || c == '*')
        ++position_;
      else if (!startsOperand(c))
        return left;
      left = makeBinary(Node::Kind::conjunction, std::move(left), parseNot());
    }
  }

  std::unique_ptr<Node> parseNot()
  {
    skipSpace();
    if (!atEnd() && peek() == '!') {
      ++position_;
      return makeNegation(parseNot());
    }
    auto operand = parsePrimary();
    while (true) {
      skipSpace();
      if (atEnd() || peek() != '\'')
        return operand;
      ++position_;
      operand = makeNegation(std::move(operand));
    }
  }

  std::unique_ptr<Node> parsePrimary()
  {
    skipSpace();
    if (atEnd())
      fail("missing operand at end of text");
    char c = peek();

    if (c == '(') {
      size_t open = position_;
      ++position_;
      auto inner = parseOr();
      skipSpace();
      if (atEnd() || peek() != ')') {
        position_ = open;
        fail("unbalanced '('");
      }
      ++position_;
      return inner;
    }

    if (c == '0' || c == '1') {
      ++position_;
      if (!atEnd() && isNameChar(peek()))
        fail("pin name starts with a digit");
      return makeConstant(c == '1');
    }

    if (isNameStart(c)) {
      size_t start = position_;
      while (!atEnd() && isNameChar(peek()))
        ++position_;
      std::string name = text_.substr(start, position_ - start);
      if (std::find(variables_.begin(), variables_.end(), name)
          == variables_.end())
        variables_.push_back(name);
      return makeVariable(name);
    }

    if (c == ')')
      fail("missing operand before ')'");
    if (c == '|' || c == '+' || c == '^' || c == '&' || c == '*'
        || c == '\'')
      fail(std::string("missing operand before '") + c + "'");
    fail(std::string("unknown character '") + c + "'");
    return nullptr;
  }

  bool startsOperand(char c) const
  {
    return c == '(' || c == '!' || c == '0' || c == '1' || isNameStart(c);
  }

  void skipSpace()
  {
    while (!atEnd() && std::isspace(static_cast<unsigned char>(peek())))
      ++position_;
  }

  bool atEnd() const { return position_ >= text_.size(); }
  char peek() const { return text_[position_]; }

  // Positions are reported from 1, as an editor counts columns.
  [[noreturn]] void fail(const std::string &what) const
  {
    throw FunctionError("function \"" + text_ + "\": " + what
                        + " at position " + std::to_string(position_ + 1));
  }

  const std::string &text_;
  std::vector<std::string> &variables_;
  size_t position_ = 0;
};

bool
evaluateNode(const Node &node, const std::map<std::string, bool> &values,
             const std::string &text)
{
  switch (node.kind) {
  case Node::Kind::constant:
    return node.value;
  case Node::Kind::variable: {
    auto found = values.find(node.name);
    if (found == values.end())
      throw FunctionError("function \"" + text + "\": no value for pin "
                          + node.name);
    return found->second;
  }
  case Node::Kind::negation:
    return !evaluateNode(*node.left, values, text);
  case Node::Kind::conjunction:
    return evaluateNode(*node.left, values, text)
        && evaluateNode(*node.right, values, text);
  case Node::Kind::disjunction:
    return evaluateNode(*node.left, values, text)
        || evaluateNode(*node.right, values, text);
  case Node::Kind::exclusive:
    return evaluateNode(*node.left, values, text)
        != evaluateNode(*node.right, values, text);
  }
  return false;
}

} // namespace

// ----------------------------------------------------------------------------

BoolFunction::BoolFunction(const std::string &text) :
  text_(text)
{
  Parser parser(text_, variables_);
  root_ = parser.parse();
}

BoolFunction::~BoolFunction() = default;
BoolFunction::BoolFunction(BoolFunction &&) noexcept = default;
BoolFunction &BoolFunction::operator=(BoolFunction &&) noexcept = default;

bool
BoolFunction::evaluate(const std::map<std::string, bool> &values) const
{
  if (!root_)
    throw FunctionError("function \"" + text_ + "\": evaluated after a move");
  return evaluateNode(*root_, values, text_);
}

} // namespace acvex
