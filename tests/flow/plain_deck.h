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

// Text of a plain deck from tests/cases with PDK_ROOT filled in; throws
// where the deck is missing
inline std::string plainDeckText(const std::string &name)
{
  const char *root = std::getenv("PDK_ROOT");
  std::string pdk_root = root ? root : "/opt/pdk";
  std::ifstream in(sourceDir() + "/tests/cases/" + name);
  if (!in)
    throw std::runtime_error("cannot open tests/cases/" + name);
  std::stringstream text;
  text << in.rdbuf();
  return std::regex_replace(text.str(), std::regex("\\$PDK_ROOT"), pdk_root);
}

// Runs a filled deck with ngspice in the test's own folder and returns its
// output; an exit other than 0 throws.
inline std::string runFilledDeck(const std::string &name, const std::string &deck)
{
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
  return output;
}

// Runs a plain deck from tests/cases with its .param vdd= line and any other
// lines replaced, and returns its "hand NAME = VALUE" results in SI units.
// A missing deck or line, an ngspice exit other than 0 or a deck that cannot
// be written throws.
inline std::map<std::string, double>
runPlainDeck(const std::string &name, const std::string &param_line,
             const std::vector<std::pair<std::string, std::string>> &replacements = {})
{
  std::string deck = plainDeckText(name);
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
  std::string output = runFilledDeck(name, deck);

  std::map<std::string, double> results;
  std::regex line("hand (\\w+) = ([-+0-9.eE]+)");
  for (auto match = std::sregex_iterator(output.begin(), output.end(), line);
       match != std::sregex_iterator(); ++match)
    results[(*match)[1]] = std::stod((*match)[2]);
  return results;
}

// One trial of a batch: its parameters, set by alterparam, and its
// piecewise-linear sources, set by alter after the reset
struct PlainCase
{
  std::string param_line;  // .param NAME=VALUE ...
  std::vector<std::pair<std::string, std::vector<std::pair<double, double>>>> sources;
};

// Runs a plain deck's control block once for each case in one ngspice run,
// because loading the models takes about 10 s and a trial well under one.
// Each case sets its parameters and resets the circuit, which evaluates the
// deck's .param and .csparam lines again, then alters its sources. The
// results of each case are its "hand NAME = VALUE" lines; a case that
// prints none throws.
inline std::vector<std::map<std::string, double>>
runPlainDeckCases(const std::string &name, const std::vector<PlainCase> &cases)
{
  std::string deck = plainDeckText(name);
  size_t open = deck.find("\n.control\n");
  size_t close = deck.find("\n.endc", open == std::string::npos ? 0 : open);
  if (open == std::string::npos || close == std::string::npos)
    throw std::runtime_error(name + " has no .control block");
  std::string body = deck.substr(open + 10, close - open - 10);
  body = std::regex_replace(body, std::regex("set num_threads=1\\n"), "");

  std::string control = "\n.control\nset num_threads=1\n";
  for (size_t index = 0; index < cases.size(); index++) {
    std::istringstream words(cases[index].param_line);
    std::string word;
    words >> word;
    if (word != ".param")
      throw std::runtime_error("case parameters '" + cases[index].param_line +
                               "' are not a .param line");
    while (words >> word)
      control += "alterparam " + word + "\n";
    control += "reset\n";
    for (const auto &[source, points] : cases[index].sources) {
      control += "alter @" + source + "[pwl] = [";
      for (const auto &[time, level] : points) {
        char pair[64];
        std::snprintf(pair, sizeof pair, " %.9e %g", time, level);
        control += pair;
      }
      control += " ]\n";
    }
    control += std::regex_replace(body, std::regex("echo \"hand (\\w+) ="),
                                  "echo \"hand $1_" + std::to_string(index) + " =");
    control += "\ndestroy all\n";
  }
  deck = deck.substr(0, open) + control + deck.substr(close + 1);
  std::string output = runFilledDeck(name, deck);

  std::vector<std::map<std::string, double>> results(cases.size());
  std::regex line("hand (\\w+)_([0-9]+) = ([-+0-9.eE]+)");
  for (auto match = std::sregex_iterator(output.begin(), output.end(), line);
       match != std::sregex_iterator(); ++match) {
    size_t index = std::stoul((*match)[2]);
    if (index >= cases.size())
      throw std::runtime_error(name + " printed a result of case " + std::to_string(index));
    results[index][(*match)[1]] = std::stod((*match)[3]);
  }
  for (size_t index = 0; index < cases.size(); index++)
    if (results[index].empty())
      throw std::runtime_error(name + " printed no result for case " + std::to_string(index));
  return results;
}

} // namespace acvex
