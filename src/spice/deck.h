// ============================================================================
// deck.h  deck templates and their fields
// ============================================================================

#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace acvex {

class DeckError : public std::runtime_error
{
public:
  using std::runtime_error::runtime_error;
};

// A plain ngspice deck whose fields are written {name}.
class DeckTemplate
{
public:
  static DeckTemplate readFile(const std::string &path);
  DeckTemplate(std::string text, std::string name);

  // Every field must be given and every value used; a field's value may
  // span several lines. Throws DeckError naming the template and line.
  std::vector<std::string> fill(const std::map<std::string, std::string> &fields) const;
  std::vector<std::string> fieldNames() const;

private:
  std::string text_;
  std::string name_;
};

// Node of a cell pin in the decks (p_ and the pin in lower case), and the
// source that drives it
std::string nodeName(const std::string &pin);
std::string sourceName(const std::string &pin);
// Load capacitor on an output pin (cl_ and the pin in lower case)
std::string loadName(const std::string &pin);

// .save line for exactly these vectors.
std::string saveLine(const std::vector<std::string> &vectors);

} // namespace acvex
