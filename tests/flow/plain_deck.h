// ============================================================================
// plain_deck.h  plain ngspice decks for the flow checks
// ============================================================================

#pragma once

#include <gtest/gtest.h>

#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <map>
#include <regex>
#include <sstream>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

#include "liberty/reader.h"

namespace acvex {

inline const std::string &sourceDir()
{
  static const std::string folder = ACVEX_SOURCE_DIR;
  return folder;
}

inline const LibertyGroup &child(const LibertyGroup &group, const std::string &type,
                                 const std::string &name)
{
  const LibertyGroup *found = group.findGroup(type, name);
  if (!found)
    throw std::runtime_error(group.type + " has no " + type + " " + name);
  return *found;
}

// Runs a plain deck from tests/cases with its .param vdd= line and any other
// lines replaced, and returns its "hand NAME = VALUE" results in SI units.
// A missing deck or line, an ngspice exit other than 0 or a deck that cannot
// be written throws.
inline std::map<std::string, double>
runPlainDeck(const std::string &name, const std::string &param_line,
             const std::vector<std::pair<std::string, std::string>> &replacements = {})
{
  const char *root = std::getenv("PDK_ROOT");
  std::string pdk_root = root ? root : "/opt/pdk";
  std::ifstream in(sourceDir() + "/tests/cases/" + name);
  if (!in)
    throw std::runtime_error("cannot open tests/cases/" + name);
  std::stringstream text;
  text << in.rdbuf();
  std::string deck = std::regex_replace(text.str(), std::regex("\\$PDK_ROOT"), pdk_root);
  std::vector<std::pair<std::string, std::string>> lines = replacements;
  size_t param = deck.find("\n.param vdd=");
  if (param == std::string::npos)
    throw std::runtime_error(name + " has no .param vdd= line");
  lines.emplace_back(deck.substr(param + 1, deck.find('\n', param + 1) - param - 1), param_line);
  for (const auto &[from, to] : lines) {
    size_t at = deck.find(from);
    if (at == std::string::npos)
      throw std::runtime_error(name + " has no line '" + from + "'");
    deck.replace(at, from.size(), to);
  }

  // One folder a test, because ctest runs the checks side by side
  std::string folder = sourceDir() + "/build/check/plain/" +
                       ::testing::UnitTest::GetInstance()->current_test_info()->name();
  std::filesystem::create_directories(folder);
  std::ofstream(folder + "/" + name) << deck;
  std::string command = "cd " + folder + " && ngspice -b " + name + " 2>&1";
  FILE *pipe = popen(command.c_str(), "r");
  if (!pipe)
    throw std::runtime_error("cannot run ngspice");
  std::string output;
  char buffer[4096];
  while (std::fgets(buffer, sizeof buffer, pipe))
    output += buffer;
  int status = pclose(pipe);
  std::ofstream(folder + "/" + name + ".log") << output;
  if (status != 0)
    throw std::runtime_error("ngspice exited with status " + std::to_string(status) +
                             ", log in " + folder);

  std::map<std::string, double> results;
  std::regex line("hand (\\w+) = ([-+0-9.eE]+)");
  for (auto match = std::sregex_iterator(output.begin(), output.end(), line);
       match != std::sregex_iterator(); ++match)
    results[(*match)[1]] = std::stod((*match)[2]);
  return results;
}

} // namespace acvex
