// ============================================================================
// reader.cc  Liberty syntax reader
// ============================================================================

#include "liberty/reader.h"

#include <cstdlib>

#include <cmath>

#include <cerrno>

#include <fstream>
#include <utility>

namespace acvex {

namespace {

std::string locate(const std::string &file, int line, const std::string &message)
{
  if (line > 0)
    return file + ":" + std::to_string(line) + ": " + message;
  return file + ": " + message;
}

std::string describeGroup(const LibertyGroup &group)
{
  if (group.names.empty())
    return group.type + " ()";
  return group.type + " (" + group.names.front() + ")";
}

} // namespace

bool parseLibertyNumber(const std::string &text, double &value)
{
  size_t first = text.find_first_not_of(" \t\r\n");
  if (first == std::string::npos)
    return false;
  size_t last = text.find_last_not_of(" \t\r\n");
  std::string trimmed = text.substr(first, last - first + 1);
  const char *start = trimmed.c_str();
  char *stop = nullptr;
  errno = 0;
  value = std::strtod(start, &stop);
  return errno == 0 && stop == start + trimmed.size() && std::isfinite(value);
}

LibertyError::LibertyError(const std::string &file, int line,
                           const std::string &message) :
  std::runtime_error(locate(file, line, message)),
  file_(file),
  line_(line)
{
}

// ----------------------------------------------------------------------------

const LibertyAttribute *
LibertyGroup::findAttribute(const std::string &name) const
{
  for (const LibertyAttribute &attribute : attributes) {
    if (attribute.name == name)
      return &attribute;
  }
  return nullptr;
}

std::string LibertyGroup::value(const std::string &name) const
{
  const LibertyAttribute *found = findAttribute(name);
  return found && found->values.size() == 1 ? found->values[0] : "";
}

const LibertyGroup *
LibertyGroup::findGroup(const std::string &type, const std::string &name) const
{
  for (const auto &group : groups) {
    if (group->type != type)
      continue;
    if (name.empty() || (!group->names.empty() && group->names.front() == name))
      return group.get();
  }
  return nullptr;
}

std::vector<const LibertyGroup *>
LibertyGroup::groupsOfType(const std::string &type) const
{
  std::vector<const LibertyGroup *> found;
  for (const auto &group : groups) {
    if (group->type == type)
      found.push_back(group.get());
  }
  return found;
}

// ----------------------------------------------------------------------------

namespace {

enum class TokenKind { word, string, punctuation, newline, end };

struct Token
{
  TokenKind kind = TokenKind::end;
  char punctuation = 0;
  std::string text;
  int line = 0;
};

bool isBlank(char c)
{
  return c == ' ' || c == '\t' || c == '\r' || c == '\f' || c == '\v';
}

bool isPunctuation(char c)
{
  return c == '(' || c == ')' || c == '{' || c == '}' || c == ':' || c == ';'
    || c == ',';
}

std::string describeToken(const Token &token)
{
  switch (token.kind) {
  case TokenKind::word:
    return "'" + token.text + "'";
  case TokenKind::string:
    return "\"" + token.text + "\"";
  case TokenKind::punctuation:
    return std::string("'") + token.punctuation + "'";
  case TokenKind::newline:
    return "end of line";
  case TokenKind::end:
    break;
  }
  return "end of file";
}

class LibertyLexer
{
public:
  LibertyLexer(const std::string &text, const std::string &file) :
    begin_(text.data()),
    position_(text.data()),
    end_(text.data() + text.size()),
    file_(file)
  {
  }

  void next(Token &token);

private:
  void skipBlank();
  bool atContinuation(const char *&after) const;
  void readString(Token &token);
  void readWord(Token &token);

  const char *begin_;
  const char *position_;
  const char *end_;
  int line_ = 1;
  const std::string &file_;
};

// A backslash, optional blanks and a newline join two lines.
bool LibertyLexer::atContinuation(const char *&after) const
{
  const char *cursor = position_ + 1;
  while (cursor < end_ && isBlank(*cursor))
    ++cursor;
  if (cursor < end_ && *cursor != '\n')
    return false;
  after = cursor < end_ ? cursor + 1 : cursor;
  return true;
}

void LibertyLexer::skipBlank()
{
  while (position_ < end_) {
    char c = *position_;
    if (isBlank(c)) {
      ++position_;
    }
    else if (c == '\\') {
      const char *after = nullptr;
      if (!atContinuation(after))
        return;
      if (after > position_ && after[-1] == '\n')
        ++line_;
      position_ = after;
    }
    else if (c == '/' && position_ + 1 < end_ && position_[1] == '*') {
      int start = line_;
      position_ += 2;
      while (position_ + 1 < end_ && !(position_[0] == '*' && position_[1] == '/')) {
        if (*position_ == '\n')
          ++line_;
        ++position_;
      }
      if (position_ + 1 >= end_)
        throw LibertyError(file_, start, "unterminated comment");
      position_ += 2;
    }
    else if (c == '/' && position_ + 1 < end_ && position_[1] == '/') {
      while (position_ < end_ && *position_ != '\n')
        ++position_;
    }
    else {
      return;
    }
  }
}

void LibertyLexer::next(Token &token)
{
  skipBlank();
  token.text.clear();
  token.line = line_;
  if (position_ == end_) {
    // End of file belongs to the last line, not the empty one after it.
    token.kind = TokenKind::end;
    if (end_ > begin_ && end_[-1] == '\n' && line_ > 1)
      token.line = line_ - 1;
    return;
  }

  char c = *position_;
  if (c == '\n') {
    token.kind = TokenKind::newline;
    ++position_;
    ++line_;
  }
  else if (c == '"') {
    readString(token);
  }
  else if (isPunctuation(c)) {
    token.kind = TokenKind::punctuation;
    token.punctuation = c;
    ++position_;
  }
  else {
    readWord(token);
  }
}

// A raw newline inside quotes is reported at the opening quote, which is
// where the mistake almost always is.
void LibertyLexer::readString(Token &token)
{
  token.kind = TokenKind::string;
  int start = line_;
  ++position_;
  const char *chunk = position_;
  while (true) {
    if (position_ >= end_ || *position_ == '\n')
      throw LibertyError(file_, start, "unterminated string");
    char c = *position_;
    if (c == '"') {
      token.text.append(chunk, position_);
      ++position_;
      return;
    }
    if (c == '\\') {
      const char *after = nullptr;
      if (atContinuation(after) && after[-1] == '\n') {
        token.text.append(chunk, position_);
        position_ = after;
        chunk = position_;
        ++line_;
        continue;
      }
      if (position_ + 1 < end_ && position_[1] != '\n')
        ++position_;
    }
    ++position_;
  }
}

void LibertyLexer::readWord(Token &token)
{
  token.kind = TokenKind::word;
  const char *start = position_;
  int brackets = 0;
  while (position_ < end_) {
    char c = *position_;
    if (isBlank(c) || c == '\n' || c == '"')
      break;
    if (isPunctuation(c) && !(c == ':' && brackets > 0))
      break;
    if (c == '/' && position_ + 1 < end_
        && (position_[1] == '*' || position_[1] == '/'))
      break;
    if (c == '\\') {
      const char *after = nullptr;
      if (atContinuation(after))
        break;
    }
    if (c == '[')
      ++brackets;
    else if (c == ']' && brackets > 0)
      --brackets;
    ++position_;
  }
  token.text.assign(start, position_);
}

// ----------------------------------------------------------------------------

class LibertyParser
{
public:
  LibertyParser(const std::string &text, const std::string &file,
                bool header_only) :
    lexer_(text, file),
    file_(file),
    header_only_(header_only)
  {
  }

  std::unique_ptr<LibertyGroup> parse();

private:
  Token &peek();
  Token &peekRaw();
  void consume() { pending_ = false; }
  bool readBody(LibertyGroup &group, bool top);
  void readSimple(LibertyGroup &group, std::string name, int line);
  void readList(std::vector<std::string> &values, const std::string &name,
                int line);
  [[noreturn]] void fail(int line, const std::string &message) const;

  LibertyLexer lexer_;
  const std::string &file_;
  bool header_only_;
  Token ahead_;
  bool pending_ = false;
};

bool isPunctuation(const Token &token, char c)
{
  return token.kind == TokenKind::punctuation && token.punctuation == c;
}

void LibertyParser::fail(int line, const std::string &message) const
{
  throw LibertyError(file_, line, message);
}

Token &LibertyParser::peek()
{
  if (!pending_) {
    do
      lexer_.next(ahead_);
    while (ahead_.kind == TokenKind::newline);
    pending_ = true;
  }
  return ahead_;
}

Token &LibertyParser::peekRaw()
{
  if (!pending_) {
    lexer_.next(ahead_);
    pending_ = true;
  }
  return ahead_;
}

std::unique_ptr<LibertyGroup> LibertyParser::parse()
{
  Token &first = peek();
  if (first.kind == TokenKind::end)
    fail(first.line, "no library group in file");
  if (first.kind != TokenKind::word)
    fail(first.line, "expected a library group, found " + describeToken(first));

  auto library = std::make_unique<LibertyGroup>();
  library->type = std::move(first.text);
  library->file = file_;
  library->line = first.line;
  consume();

  Token &open = peek();
  if (!isPunctuation(open, '('))
    fail(library->line, "expected a library group, found '" + library->type
         + "'");
  consume();
  readList(library->names, library->type, library->line);

  Token &brace = peek();
  if (!isPunctuation(brace, '{'))
    fail(brace.line, "expected '{' to open " + describeGroup(*library)
         + ", found " + describeToken(brace));
  consume();

  if (!readBody(*library, true))
    return library;

  Token &rest = peek();
  if (rest.kind != TokenKind::end)
    fail(rest.line, describeToken(rest) + " after the end of "
         + describeGroup(*library));
  return library;
}

// Returns false when header_only stopped the read at the first cell.
bool LibertyParser::readBody(LibertyGroup &group, bool top)
{
  while (true) {
    Token &token = peek();
    if (token.kind == TokenKind::end)
      fail(token.line, "end of file inside " + describeGroup(group)
           + " opened at line " + std::to_string(group.line)
           + ", missing '}'");
    if (isPunctuation(token, '}')) {
      consume();
      return true;
    }
    if (token.kind != TokenKind::word)
      fail(token.line, "unexpected " + describeToken(token) + " in "
           + describeGroup(group));
    if (top && header_only_ && token.text == "cell")
      return false;

    std::string name = std::move(token.text);
    int line = token.line;
    consume();

    Token &after = peek();
    if (isPunctuation(after, ':')) {
      consume();
      readSimple(group, std::move(name), line);
    }
    else if (isPunctuation(after, '(')) {
      consume();
      std::vector<std::string> values;
      readList(values, name, line);
      Token &next = peek();
      if (isPunctuation(next, '{')) {
        consume();
        auto child = std::make_unique<LibertyGroup>();
        child->type = std::move(name);
        child->names = std::move(values);
        child->file = file_;
        child->line = line;
        readBody(*child, false);
        group.groups.push_back(std::move(child));
      }
      else {
        if (isPunctuation(next, ';'))
          consume();
        LibertyAttribute attribute;
        attribute.name = std::move(name);
        attribute.values = std::move(values);
        attribute.complex = true;
        attribute.line = line;
        group.attributes.push_back(std::move(attribute));
      }
    }
    else {
      fail(after.line, "expected ':' or '(' after '" + name + "' in "
           + describeGroup(group) + ", found " + describeToken(after));
    }
  }
}

// The semicolon may be left off at the end of a line.
void LibertyParser::readSimple(LibertyGroup &group, std::string name, int line)
{
  Token *token = &peekRaw();
  while (token->kind == TokenKind::newline) {
    consume();
    token = &peekRaw();
  }
  if (token->kind != TokenKind::word && token->kind != TokenKind::string)
    fail(token->line, "missing value for attribute '" + name + "' in "
         + describeGroup(group));

  LibertyAttribute attribute;
  attribute.name = std::move(name);
  attribute.values.push_back(std::move(token->text));
  attribute.line = line;
  consume();

  token = &peekRaw();
  if (isPunctuation(*token, ';') || token->kind == TokenKind::newline)
    consume();
  else if (!isPunctuation(*token, '}') && token->kind != TokenKind::end)
    fail(token->line, "unexpected " + describeToken(*token)
         + " after the value of attribute '" + attribute.name + "'");
  group.attributes.push_back(std::move(attribute));
}

void LibertyParser::readList(std::vector<std::string> &values,
                             const std::string &name, int line)
{
  if (isPunctuation(peek(), ')')) {
    consume();
    return;
  }
  while (true) {
    Token &value = peek();
    if (value.kind != TokenKind::word && value.kind != TokenKind::string)
      fail(value.line, "expected a value in the parentheses of '" + name
           + "' opened at line " + std::to_string(line) + ", found "
           + describeToken(value));
    values.push_back(std::move(value.text));
    consume();

    Token &separator = peek();
    if (isPunctuation(separator, ')')) {
      consume();
      return;
    }
    if (!isPunctuation(separator, ','))
      fail(separator.line, "expected ',' or ')' in the parentheses of '"
           + name + "' opened at line " + std::to_string(line) + ", found "
           + describeToken(separator));
    consume();
  }
}

} // namespace

// ----------------------------------------------------------------------------

std::unique_ptr<LibertyGroup> readLibertyText(const std::string &text,
                                              const std::string &file_name,
                                              bool header_only)
{
  LibertyParser parser(text, file_name, header_only);
  return parser.parse();
}

std::unique_ptr<LibertyGroup> readLibertyFile(const std::string &path,
                                              bool header_only)
{
  std::ifstream stream(path, std::ios::binary);
  if (!stream)
    throw LibertyError(path, 0, "cannot open file");

  std::string text;
  stream.seekg(0, std::ios::end);
  std::streamoff size = stream.tellg();
  stream.seekg(0, std::ios::beg);
  if (size < 0)
    throw LibertyError(path, 0, "cannot read file");
  text.resize(static_cast<size_t>(size));
  stream.read(text.data(), size);
  if (!stream)
    throw LibertyError(path, 0, "cannot read file");

  return readLibertyText(text, path, header_only);
}

} // namespace acvex
