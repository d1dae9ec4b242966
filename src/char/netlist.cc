// ============================================================================
// netlist.cc  kit SPICE ports and LEF sizes
// ============================================================================

#include "char/netlist.h"

#include <fstream>
#include <sstream>

namespace acvex {

namespace {

std::string readWhole(const std::string &path)
{
  std::ifstream stream(path);
  if (!stream)
    throw NetlistError(path + ": cannot read");
  std::stringstream buffer;
  buffer << stream.rdbuf();
  return buffer.str();
}

std::vector<std::string> words(const std::string &line)
{
  std::istringstream stream(line);
  std::vector<std::string> result;
  std::string word;
  while (stream >> word)
    result.push_back(word);
  return result;
}

} // namespace

std::vector<std::string> readSubcktPorts(const std::string &path,
                                         const std::string &subckt)
{
  return subcktPortsFromText(readWhole(path), subckt, path);
}

std::vector<std::string> subcktPortsFromText(const std::string &text,
                                             const std::string &subckt,
                                             const std::string &path)
{
  std::istringstream stream(text);
  std::string line;
  int number = 0;
  while (std::getline(stream, line)) {
    number++;
    std::vector<std::string> tokens = words(line);
    if (tokens.size() < 2 || (tokens[0] != ".subckt" && tokens[0] != ".SUBCKT") ||
        tokens[1] != subckt)
      continue;
    std::vector<std::string> ports;
    for (size_t i = 2; i < tokens.size(); i++) {
      if (tokens[i].find('=') != std::string::npos)
        break;
      ports.push_back(tokens[i]);
    }
    if (ports.empty())
      throw NetlistError(path + ":" + std::to_string(number) + ": .subckt " +
                         subckt + " has no ports");
    return ports;
  }
  throw NetlistError(path + ": no .subckt " + subckt);
}

double readMacroArea(const std::string &lef_path, const std::string &macro)
{
  return macroAreaFromText(readWhole(lef_path), macro, lef_path);
}

double macroAreaFromText(const std::string &text, const std::string &macro,
                         const std::string &path)
{
  std::istringstream stream(text);
  std::string line;
  int number = 0;
  bool inside = false;
  while (std::getline(stream, line)) {
    number++;
    std::vector<std::string> tokens = words(line);
    if (tokens.empty())
      continue;
    if (tokens[0] == "MACRO")
      inside = tokens.size() >= 2 && tokens[1] == macro;
    else if (inside && tokens[0] == "END" && tokens.size() >= 2 && tokens[1] == macro)
      break;
    else if (inside && tokens[0] == "SIZE") {
      try {
        if (tokens.size() < 4 || tokens[2] != "BY")
          throw std::invalid_argument("form");
        size_t used = 0;
        double width = std::stod(tokens[1], &used);
        double height = std::stod(tokens[3]);
        if (width <= 0.0 || height <= 0.0)
          throw std::invalid_argument("size");
        return width * height;
      } catch (const std::exception &) {
        throw NetlistError(path + ":" + std::to_string(number) +
                           ": garbled SIZE of macro " + macro);
      }
    }
  }
  throw NetlistError(path + ": macro " + macro + " has no SIZE");
}

} // namespace acvex
