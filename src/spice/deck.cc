// ============================================================================
// deck.cc  deck templates and their fields
// ============================================================================

#include "spice/deck.h"

#include <cctype>
#include <fstream>
#include <sstream>

#include "util/fields.h"

namespace acvex {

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
  return acvex::fieldNames(text_);
}

std::vector<std::string>
DeckTemplate::fill(const std::map<std::string, std::string> &fields) const
{
  std::string text;
  try {
    text = fillFields(text_, name_, fields);
  } catch (const FieldError &error) {
    throw DeckError(error.what());
  }
  std::vector<std::string> lines;
  std::istringstream stream(text);
  std::string line;
  while (std::getline(stream, line))
    lines.push_back(line);
  return lines;
}

std::string nodeName(const std::string &pin)
{
  std::string name = "p_";
  for (char c : pin)
    name += static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return name;
}

std::string sourceName(const std::string &pin)
{
  return "v" + nodeName(pin);
}

std::string loadName(const std::string &pin)
{
  return "cl_" + nodeName(pin).substr(2);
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
