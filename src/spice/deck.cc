// ============================================================================
// deck.cc  deck templates and their fields
// ============================================================================

#include "spice/deck.h"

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

// Calls visit(line number, field name) for every {field} of the text.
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

DeckTemplate DeckTemplate::readFile(const std::string &path)
{
  std::ifstream stream(path);
  if (!stream)
    throw DeckError(path + ": cannot read deck template");
  std::stringstream buffer;
  buffer << stream.rdbuf();
  return DeckTemplate(buffer.str(), path);
}

DeckTemplate::DeckTemplate(std::string text, std::string name) :
  text_(std::move(text)),
  name_(std::move(name))
{
  if (text_.empty() || text_[0] != '*')
    throw DeckError(name_ + ":1: a deck must start with its title line");
}

std::vector<std::string> DeckTemplate::fieldNames() const
{
  std::set<std::string> names;
  scanFields(text_, [&](int, size_t, size_t, const std::string &field) {
    names.insert(field);
  });
  return {names.begin(), names.end()};
}

std::vector<std::string>
DeckTemplate::fill(const std::map<std::string, std::string> &fields) const
{
  std::string text;
  std::set<std::string> used;
  size_t copied = 0;
  scanFields(text_, [&](int line, size_t begin, size_t end, const std::string &field) {
    auto found = fields.find(field);
    if (found == fields.end())
      throw DeckError(name_ + ":" + std::to_string(line) + ": field {" + field +
                      "} has no value");
    text += text_.substr(copied, begin - copied);
    text += found->second;
    copied = end + 1;
    used.insert(field);
  });
  text += text_.substr(copied);

  for (const auto &[field, value] : fields)
    if (!used.count(field))
      throw DeckError(name_ + ": value given for {" + field +
                      "}, which the template does not hold");

  std::vector<std::string> lines;
  std::istringstream stream(text);
  std::string line;
  while (std::getline(stream, line))
    lines.push_back(line);
  return lines;
}

std::string saveLine(const std::vector<std::string> &vectors)
{
  if (vectors.empty())
    throw DeckError("a save list must name at least one vector");
  std::string line = ".save";
  for (const std::string &vector : vectors) {
    if (vector == "all" || vector.empty())
      throw DeckError("save list entry '" + vector + "' would keep every node");
    line += ' ' + vector;
  }
  return line;
}

} // namespace acvex
