// ============================================================================
// test_hand.cc  written inverter delays against a plain deck
// ============================================================================

#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <regex>
#include <sstream>

#include "liberty/reader.h"
#include "liberty/table.h"

using namespace acvex;

namespace {

const std::string source_dir = ACVEX_SOURCE_DIR;

const LibertyGroup &child(const LibertyGroup &group, const std::string &type,
                          const std::string &name)
{
  const LibertyGroup *found = group.findGroup(type, name);
  if (!found)
    throw std::runtime_error(group.type + " has no " + type + " " + name);
  return *found;
}

// Runs the plain deck at one point and returns its .meas results in s.
std::map<std::string, double> runPlainDeck(double slew, double load)
{
  const char *root = std::getenv("PDK_ROOT");
  std::string pdk_root = root ? root : "/opt/pdk";
  std::ifstream in(source_dir + "/tests/cases/inv_1_hand.sp");
  std::stringstream text;
  text << in.rdbuf();
  std::string deck = std::regex_replace(text.str(), std::regex("\\$PDK_ROOT"), pdk_root);
  char point[128];
  std::snprintf(point, sizeof point, ".param vdd=1.8 slew=%.9e load=%.9e", slew, load);
  deck = std::regex_replace(deck, std::regex("\\.param vdd=1\\.8 slew=100p load=10f"),
                            point);

  std::string folder = source_dir + "/build/check/hand";
  std::filesystem::create_directories(folder);
  std::ofstream(folder + "/inv_1_hand.sp") << deck;
  std::string command = "cd " + folder + " && ngspice -b inv_1_hand.sp 2>&1";
  FILE *pipe = popen(command.c_str(), "r");
  if (!pipe)
    throw std::runtime_error("cannot run ngspice");
  std::map<std::string, double> results;
  std::string output;
  char buffer[4096];
  while (std::fgets(buffer, sizeof buffer, pipe))
    output += buffer;
  int status = pclose(pipe);
  std::ofstream(folder + "/ngspice.log") << output;
  if (status != 0)
    throw std::runtime_error("ngspice exited with status " + std::to_string(status));
  std::regex line("hand (\\w+) = ([-+0-9.eE]+)");
  for (auto match = std::sregex_iterator(output.begin(), output.end(), line);
       match != std::sregex_iterator(); ++match)
    results[(*match)[1]] = std::stod((*match)[2]);
  return results;
}

} // namespace

// A second simulation of one grid point, outside the characteriser. The bound
// is 2 %, and the two edges must differ by far more, so a swapped edge or a
// factor of 2 fails.
TEST(HandCheck, InverterDelayAgainstPlainDeck)
{
  auto library = readLibertyFile(source_dir + "/build/lib/datapath/tt_025C_1v80.lib");
  const LibertyGroup &cell = child(*library, "cell", "sky130_fd_sc_hd__inv_1");
  const LibertyGroup &pin = child(cell, "pin", "Y");
  const LibertyGroup &timing = child(pin, "timing", "");
  ASSERT_EQ(timing.findAttribute("related_pin")->values.at(0), "A");
  Table rise = readTable(child(timing, "cell_rise", ""), 1e-9, 1e-12, 1e-9);
  Table fall = readTable(child(timing, "cell_fall", ""), 1e-9, 1e-12, 1e-9);

  // The middle grid point, where the characteriser also takes pin charge
  size_t slew_point = 3, load_point = 3;
  double slew = rise.index1().at(slew_point);
  double load = rise.index2().at(load_point);
  std::map<std::string, double> hand = runPlainDeck(slew, load);
  ASSERT_EQ(hand.size(), 4u) << "the deck did not print all four measurements";

  double written_rise = rise.value(slew_point, load_point);
  double written_fall = fall.value(slew_point, load_point);
  std::printf("slew %.2f ps, load %.3f fF: cell_rise %.2f ps (deck %.2f), "
              "cell_fall %.2f ps (deck %.2f)\n",
              slew * 1e12, load * 1e15, written_rise * 1e12, hand["cell_rise"] * 1e12,
              written_fall * 1e12, hand["cell_fall"] * 1e12);
  EXPECT_NEAR(written_rise, hand["cell_rise"], 0.02 * hand["cell_rise"]);
  EXPECT_NEAR(written_fall, hand["cell_fall"], 0.02 * hand["cell_fall"]);
  EXPECT_GT(std::abs(hand["cell_rise"] - hand["cell_fall"]),
            0.1 * std::max(hand["cell_rise"], hand["cell_fall"]));

  // Charge over swing; rise and fall charges are equal on a combinational
  // input, so only their size is checked here.
  const LibertyGroup &input = child(cell, "pin", "A");
  auto capacitance = [&](const char *name) {
    return std::stod(input.findAttribute(name)->values.at(0)) * 1e-12;
  };
  double hand_rise = std::abs(hand["charge_rise"]) / 1.8;
  double hand_fall = std::abs(hand["charge_fall"]) / 1.8;
  std::printf("rise_capacitance %.4f fF (deck %.4f), fall_capacitance %.4f fF (deck %.4f)\n",
              capacitance("rise_capacitance") * 1e15, hand_rise * 1e15,
              capacitance("fall_capacitance") * 1e15, hand_fall * 1e15);
  EXPECT_NEAR(capacitance("rise_capacitance"), hand_rise, 0.02 * hand_rise);
  EXPECT_NEAR(capacitance("fall_capacitance"), hand_fall, 0.02 * hand_fall);
  EXPECT_DOUBLE_EQ(capacitance("capacitance"),
                   std::max(capacitance("rise_capacitance"), capacitance("fall_capacitance")));
}
