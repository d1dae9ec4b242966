// ============================================================================
// test_hand.cc  written tables against plain decks
// ============================================================================

#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <map>
#include <regex>
#include <sstream>
#include <utility>
#include <vector>

#include "char/grid.h"
#include "liberty/reader.h"
#include "plain_deck.h"
#include "liberty/table.h"

using namespace acvex;

namespace {

const std::string source_dir = sourceDir();


std::map<std::string, double> runInverterDeck(double slew, double load)
{
  char point[128];
  std::snprintf(point, sizeof point, ".param vdd=1.8 slew=%.9e load=%.9e", slew, load);
  return runPlainDeck("inv_1_hand.sp", point);
}

// One xor2_1 edge: `pin` ramps from in0 to in1 with the other input at side
std::map<std::string, double> runXorDeck(const std::string &pin, double slew, double load,
                                         double in0, double in1, double side)
{
  char point[192];
  std::snprintf(point, sizeof point,
                ".param vdd=1.8 slew=%.9e load=%.9e in0=%g in1=%g side=%g", slew, load, in0,
                in1, side);
  std::vector<std::pair<std::string, std::string>> swap;
  if (pin == "B")
    swap.emplace_back("x1 in side 0 0 vdd vdd x", "x1 side in 0 0 vdd vdd x");
  return runPlainDeck("xor2_1_hand.sp", point, swap);
}

// Table of one timing group of xor2_1's X, by related pin and when
Table xorTable(const std::string &related_pin, const std::string &when, const char *kind)
{
  auto library = readLibertyFile(source_dir + "/build/lib/datapath/tt_025C_1v80.lib");
  const LibertyGroup &pin = child(child(*library, "cell", "sky130_fd_sc_hd__xor2_1"), "pin", "X");
  for (const LibertyGroup *timing : pin.groupsOfType("timing")) {
    const LibertyAttribute *related = timing->findAttribute("related_pin");
    const LibertyAttribute *condition = timing->findAttribute("when");
    if (related && related->values.at(0) == related_pin && condition &&
        condition->values.at(0) == when)
      return readTable(child(*timing, kind, ""), 1e-9, 1e-12, 1e-9);
  }
  throw std::runtime_error("xor2_1 has no timing group " + related_pin + " when " + when);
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

  // The grid point where the characteriser takes pin charge: 50 ps, a point
  // of every slew index, and the fourth point of the starting load axis
  // (4.40 fF); refinement may move both to other positions in the index
  auto nearest = [](const std::vector<double> &index, double value) {
    size_t best = 0;
    for (size_t i = 1; i < index.size(); i++)
      if (std::abs(index[i] - value) < std::abs(index[best] - value))
        best = i;
    return best;
  };
  size_t slew_point = nearest(rise.index1(), 50e-12);
  size_t load_point = nearest(rise.index2(), 4.40e-15);
  ASSERT_NEAR(rise.index1().at(slew_point), 50e-12, 0.01e-12);
  ASSERT_NEAR(rise.index2().at(load_point), 4.40e-15, 0.01e-15);
  double slew = rise.index1().at(slew_point);
  double load = rise.index2().at(load_point);
  std::map<std::string, double> hand = runInverterDeck(slew, load);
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

// A second simulation of the edge that the two-edge transient once measured
// 3.4 % fast at 11.29 ps: B falls with A high and X rises, at the second
// slew and third load point of the grid (10.77 ps, 2.13 fF). Both start from
// the operating point and must agree to 0.5 %.
TEST(HandCheck, XorEdgeFromOperatingPoint)
{
  Table rise = xorTable("B", "A", "cell_rise");
  size_t slew_point = 1, load_point = 2;
  double slew = rise.index1().at(slew_point);
  double load = rise.index2().at(load_point);
  ASSERT_NEAR(slew, 10.77e-12, 0.01e-12);
  ASSERT_NEAR(load, 2.132e-15, 0.001e-15);
  std::map<std::string, double> hand = runXorDeck("B", slew, load, 1.8, 0.0, 1.8);
  ASSERT_EQ(hand.size(), 2u) << "the deck did not print both measurements";
  EXPECT_NEAR(hand["start"], 0.0, 0.018);

  double written = rise.value(slew_point, load_point);
  std::printf("xor2_1 B to X when A, cell_rise at %.2f ps, %.3f fF: %.2f ps (deck %.2f ps)\n",
              slew * 1e12, load * 1e15, written * 1e12, hand["delay"] * 1e12);
  EXPECT_NEAR(written, hand["delay"], 0.005 * hand["delay"]);
}

// The off-grid point that a random draw found 5.2 % off: A rises with B high
// and X falls, at 997.4 ps and 0.97 fF, held to 5 % or 2 ps like every
// table point.
TEST(HandCheck, XorSlowSlewLightLoadPoint)
{
  Table fall = xorTable("A", "B", "cell_fall");
  double slew = 997.4e-12;
  double load = 0.97e-15;
  std::map<std::string, double> hand = runXorDeck("A", slew, load, 0.0, 1.8, 1.8);
  ASSERT_EQ(hand.size(), 2u) << "the deck did not print both measurements";
  EXPECT_NEAR(hand["start"], 1.8, 0.018);

  double table = fall.lookup(slew, load);
  double error = table - hand["delay"];
  std::printf("xor2_1 A to X when B, cell_fall at %.1f ps, %.2f fF: table %.2f ps, deck %.2f ps "
              "(%+.2f ps, %+.2f %%)\n",
              slew * 1e12, load * 1e15, table * 1e12, hand["delay"] * 1e12, error * 1e12,
              100.0 * error / hand["delay"]);
  EXPECT_FALSE(missesTolerance(table, hand["delay"], Tolerance{}));
}

// ---------------------------------------------------------------------------
// dfxtp_1 setup against a plain deck

namespace {

// Clock transition of a setup trial and the deck's timing line for it. The
// 833 ps ramps of a 500 ps clock need the fall and the measured edge later.
struct ClockTiming
{
  double slew;
  std::string timing;
};

const ClockTiming fast_clock{50e-12, ".param tfall=1n tedge=2n"};
const ClockTiming slow_clock{500e-12, ".param tfall=1.2n tedge=3n"};

// One setup trial of the plain deck, for a batch: clock-to-output and Q
// before and after
PlainCase setupCase(double data_slew, double offset, bool rising,
                    const ClockTiming &clock = fast_clock)
{
  char point[256];
  std::snprintf(point, sizeof point,
                ".param vdd=1.8 dslew=%.9e cslew=%gp offset=%.9e load=4.4f d0=%g d1=%g %s",
                data_slew, clock.slew * 1e12, offset, rising ? 0.0 : 1.8, rising ? 1.8 : 0.0,
                clock.timing.substr(7).c_str());
  return PlainCase{point, {}};
}

// Pass rule of the plain deck: Q leaves the old value, ends at the new one
// and takes at most 1.10 times the relaxed clock-to-output
bool plainTrialPasses(const std::map<std::string, double> &trial, double relaxed, bool rising)
{
  double old_value = rising ? 0.0 : 1.8;
  double new_value = 1.8 - old_value;
  if (std::abs(trial.at("qbefore") - old_value) > 0.018)
    throw std::runtime_error("Q did not store the old value before the measured edge");
  return std::abs(trial.at("qend") - new_value) < 0.018 && trial.at("cq") > 0.0 &&
         trial.at("cq") <= 1.10 * relaxed;
}

} // namespace

// The written setup at one grid point (the 50 ps data transition and the
// 50 ps clock) against three plain-deck trials: relaxed, 1 ps over the
// table, which must pass, and 1 ps under, which must not. Rise and fall
// setups differ by far more than 2 ps, so a swapped edge fails.
TEST(HandCheck, RegisterSetupAgainstPlainDeck)
{
  auto library = readLibertyFile(source_dir + "/build/lib/datapath/tt_025C_1v80.lib");
  const LibertyGroup &pin =
    child(child(*library, "cell", "sky130_fd_sc_hd__dfxtp_1"), "pin", "D");
  const LibertyGroup *setup = nullptr;
  for (const LibertyGroup *timing : pin.groupsOfType("timing"))
    if (timing->findAttribute("timing_type")->values.at(0) == "setup_rising")
      setup = timing;
  ASSERT_NE(setup, nullptr) << "dfxtp_1 pin D has no setup_rising group";

  // Relaxed, over and under for each D edge, in one ngspice run
  std::vector<PlainCase> cases;
  std::vector<double> written_values;
  for (bool rising : {true, false}) {
    Table table = readTable(child(*setup, rising ? "rise_constraint" : "fall_constraint", ""),
                            1e-9, 1e-9, 1e-9);
    size_t data_point = 0;
    for (size_t i = 1; i < table.index1().size(); i++)
      if (std::abs(table.index1()[i] - 50e-12) <
          std::abs(table.index1()[data_point] - 50e-12))
        data_point = i;
    size_t clock_point = 1;
    ASSERT_NEAR(table.index2().at(clock_point), 50e-12, 1e-15);
    double data_slew = table.index1()[data_point];
    double written = table.value(data_point, clock_point);
    written_values.push_back(written);
    for (double offset : {500e-12, written + 1e-12, written - 1e-12})
      cases.push_back(setupCase(data_slew, offset, rising));
  }
  auto trials = runPlainDeckCases("dfxtp_1_setup_hand.sp", cases);

  for (bool rising : {true, false}) {
    size_t first = rising ? 0 : 3;
    double written = written_values[rising ? 0 : 1];
    double relaxed = trials[first].at("cq");
    const auto &over = trials[first + 1];
    const auto &under = trials[first + 2];
    EXPECT_TRUE(plainTrialPasses(over, relaxed, rising))
      << (rising ? "rise" : "fall") << " setup " << written * 1e12 << " ps + 1 ps: cq "
      << over.at("cq") * 1e12 << " ps against relaxed " << relaxed * 1e12 << " ps";
    EXPECT_FALSE(plainTrialPasses(under, relaxed, rising))
      << (rising ? "rise" : "fall") << " setup " << written * 1e12 << " ps - 1 ps: cq "
      << under.at("cq") * 1e12 << " ps against relaxed " << relaxed * 1e12 << " ps";
  }
}

// A batch resets the circuit between its cases, so its second case must
// give what the same trial gives alone
TEST(HandCheck, BatchCaseMatchesSingleRun)
{
  auto batch = runPlainDeckCases(
    "dfxtp_1_setup_hand.sp",
    {setupCase(50e-12, 500e-12, true, slow_clock), setupCase(50e-12, 40e-12, false)});
  auto alone = runPlainDeck(
    "dfxtp_1_setup_hand.sp",
    ".param vdd=1.8 dslew=50p cslew=50p offset=40p load=4.4f d0=1.8 d1=0");
  ASSERT_EQ(batch.size(), 2u);
  for (const char *name : {"cq", "qbefore", "qend"})
    EXPECT_NEAR(batch[1].at(name), alone.at(name), std::abs(alone.at(name)) * 1e-9 + 1e-15)
      << name;
  EXPECT_GT(std::abs(batch[0].at("cq") - batch[1].at("cq")), 1e-12);
  EXPECT_THROW(runPlainDeckCases("dfxtp_1_setup_hand.sp", {PlainCase{"vdd=1.8", {}}}),
               std::runtime_error);
}

// The written setup at a 500 ps clock transition, past the 150 ps where the
// clock index once stopped. OpenSTA then extrapolated to -6.9 ps (rise) and
// -10.6 ps (fall), where the deck needs 22 ps and 33 ps.
TEST(HandCheck, RegisterSetupAtSlowClock)
{
  auto library = readLibertyFile(source_dir + "/build/lib/datapath/tt_025C_1v80.lib");
  const LibertyGroup &cell = child(*library, "cell", "sky130_fd_sc_hd__dfxtp_1");
  const LibertyGroup *setup = nullptr;
  for (const LibertyGroup *timing : child(cell, "pin", "D").groupsOfType("timing"))
    if (timing->value("timing_type") == "setup_rising")
      setup = timing;
  ASSERT_NE(setup, nullptr) << "dfxtp_1 pin D has no setup_rising group";
  const LibertyAttribute *clock_limit = child(cell, "pin", "CLK").findAttribute("max_transition");
  ASSERT_NE(clock_limit, nullptr) << "dfxtp_1 pin CLK has no max_transition";
  double max_transition = std::stod(clock_limit->values.at(0)) * 1e-9;

  const double data_slew = 50e-12;
  const double relaxed_offset = 800e-12;
  // 5 ps: a table within 3 ps still clears the deck by 2 ps; 28.5 and 43 ps errors fail
  const double margin = 5e-12;

  // Relaxed, over and under for each D edge, in one ngspice run
  std::vector<PlainCase> cases;
  std::vector<double> written_values;
  for (bool rising : {true, false}) {
    const char *edge = rising ? "rise" : "fall";
    const LibertyGroup &group = child(*setup, rising ? "rise_constraint" : "fall_constraint", "");
    ASSERT_FALSE(group.names.empty()) << edge << "_constraint names no template";
    const LibertyGroup &shape = child(*library, "lu_table_template", group.names.front());
    ASSERT_EQ(shape.value("variable_1"), "constrained_pin_transition");
    ASSERT_EQ(shape.value("variable_2"), "related_pin_transition");
    Table table = readTable(group, 1e-9, 1e-9, 1e-9);

    double last_clock = table.index2().back();
    EXPECT_LE(max_transition, last_clock * (1 + 1e-9))
      << "CLK max_transition " << max_transition * 1e12 << " ps lies past the last "
      << edge << " setup clock point, " << last_clock * 1e12 << " ps";

    double written = table.lookup(data_slew, slow_clock.slew);
    written_values.push_back(written);
    for (double offset : {relaxed_offset, written + margin, written - margin})
      cases.push_back(setupCase(data_slew, offset, rising, slow_clock));
  }
  auto trials = runPlainDeckCases("dfxtp_1_setup_hand.sp", cases);

  for (bool rising : {true, false}) {
    const char *edge = rising ? "rise" : "fall";
    size_t first = rising ? 0 : 3;
    double written = written_values[rising ? 0 : 1];
    const auto &relaxed_trial = trials[first];
    double relaxed = relaxed_trial.at("cq");
    ASSERT_TRUE(plainTrialPasses(relaxed_trial, relaxed, rising))
      << edge << " trial at " << relaxed_offset * 1e12 << " ps did not store D";
    const auto &over = trials[first + 1];
    const auto &under = trials[first + 2];
    std::printf("dfxtp_1 %s setup at %.0f ps D, %.0f ps CLK: table %.2f ps, relaxed cq %.2f ps, "
                "cq %.2f ps at +%.0f ps, %.2f ps at -%.0f ps\n",
                edge, data_slew * 1e12, slow_clock.slew * 1e12, written * 1e12, relaxed * 1e12,
                over.at("cq") * 1e12, margin * 1e12, under.at("cq") * 1e12, margin * 1e12);
    EXPECT_TRUE(plainTrialPasses(over, relaxed, rising))
      << edge << " setup " << written * 1e12 << " ps + " << margin * 1e12 << " ps: cq "
      << over.at("cq") * 1e12 << " ps against relaxed " << relaxed * 1e12 << " ps";
    EXPECT_FALSE(plainTrialPasses(under, relaxed, rising))
      << edge << " setup " << written * 1e12 << " ps - " << margin * 1e12 << " ps: cq "
      << under.at("cq") * 1e12 << " ps against relaxed " << relaxed * 1e12 << " ps";
  }
}

// ---------------------------------------------------------------------------
// dfxtp_1 pulse widths and pin capacitance against plain decks

namespace {

const LibertyGroup &registerPin(const LibertyGroup &library, const std::string &name)
{
  return child(child(library, "cell", "sky130_fd_sc_hd__dfxtp_1"), "pin", name);
}

// Clock of one pulse trial at a 20 ps clock transition: a high pulse that
// starts at 2 ns, or a low pulse that ends there
std::vector<std::pair<double, double>> pulseClock(bool high, double width)
{
  double ramp = 20e-12 / 0.6;
  std::vector<std::pair<double, double>> points{{0, 0}, {100e-12, 0}, {100e-12 + ramp, 1.8}};
  if (high) {
    points.insert(points.end(), {{1e-9, 1.8}, {1e-9 + ramp, 0}, {2e-9 - ramp / 2, 0},
                                 {2e-9 + ramp / 2, 1.8}, {2e-9 + width - ramp / 2, 1.8},
                                 {2e-9 + width + ramp / 2, 0}});
  } else {
    points.insert(points.end(), {{2e-9 - width - ramp / 2, 1.8}, {2e-9 - width + ramp / 2, 0},
                                 {2e-9 - ramp / 2, 0}, {2e-9 + ramp / 2, 1.8}});
  }
  return points;
}

PlainCase pulseCase(bool high, double width, bool stores_one)
{
  char point[128];
  std::snprintf(point, sizeof point, ".param vdd=1.8 load=4.4f d0=%g d1=%g",
                stores_one ? 0.0 : 1.8, stores_one ? 1.8 : 0.0);
  return PlainCase{point, {{"vclk", pulseClock(high, width)}}};
}

} // namespace

// The written pulse widths at the 20 ps clock transition: 1 ps over the
// table both stored values must pass, and 1 ps under it one of them must
// fail. High and low pulses differ by far more than 2 ps, so a swapped pair
// of tables fails.
TEST(HandCheck, RegisterPulseWidthsAgainstPlainDeck)
{
  auto library = readLibertyFile(source_dir + "/build/lib/datapath/tt_025C_1v80.lib");
  const LibertyGroup &clock = registerPin(*library, "CLK");
  const LibertyGroup &pulse = child(clock, "timing", "");
  ASSERT_EQ(pulse.findAttribute("timing_type")->values.at(0), "min_pulse_width");

  // Relaxed, over and under for each pulse and stored value, in one ngspice run
  std::vector<PlainCase> cases;
  std::vector<double> written_values;
  for (bool high : {true, false}) {
    Table table = readTable(child(pulse, high ? "rise_constraint" : "fall_constraint", ""),
                            1e-9, 1e-9, 1e-9);
    ASSERT_NEAR(table.index1().at(0), 20e-12, 1e-15);
    double written = table.value(0, 0);
    written_values.push_back(written);
    for (bool stores_one : {true, false})
      for (double width : {800e-12, written + 1e-12, written - 1e-12})
        cases.push_back(pulseCase(high, width, stores_one));
  }
  auto trials = runPlainDeckCases("dfxtp_1_pulse_hand.sp", cases);

  for (bool high : {true, false}) {
    double written = written_values[high ? 0 : 1];
    bool over_passes = true;
    bool under_passes = true;
    for (bool stores_one : {true, false}) {
      size_t first = (high ? 0 : 6) + (stores_one ? 0 : 3);
      double relaxed = trials[first].at("cq");
      over_passes = over_passes && plainTrialPasses(trials[first + 1], relaxed, stores_one);
      under_passes = under_passes && plainTrialPasses(trials[first + 2], relaxed, stores_one);
    }
    EXPECT_TRUE(over_passes) << (high ? "high" : "low") << " pulse " << written * 1e12
                             << " ps + 1 ps";
    EXPECT_FALSE(under_passes) << (high ? "high" : "low") << " pulse " << written * 1e12
                               << " ps - 1 ps";
  }
}

// CLK and D charge over swing at the characteriser's point (50 ps, 4.40 fF),
// bound 2 %; the two pins differ by about 20 %, so a swap fails.
TEST(HandCheck, RegisterCapacitanceAgainstPlainDeck)
{
  auto library = readLibertyFile(source_dir + "/build/lib/datapath/tt_025C_1v80.lib");
  for (const char *name : {"CLK", "D"}) {
    const LibertyGroup &pin = registerPin(*library, name);
    std::vector<std::pair<std::string, std::string>> swap;
    if (std::string(name) == "D")
      swap.emplace_back("x1 in other 0 0 vdd vdd q", "x1 other in 0 0 vdd vdd q");
    auto hand = runPlainDeck("dfxtp_1_charge_hand.sp",
                             ".param vdd=1.8 slew=50p load=4.40142f", swap);
    ASSERT_EQ(hand.size(), 2u) << "the deck did not print both charges";
    for (const char *kind : {"rise_capacitance", "fall_capacitance"}) {
      double written = std::stod(pin.findAttribute(kind)->values.at(0)) * 1e-12;
      EXPECT_NEAR(written, hand[kind], 0.02 * hand[kind]) << name << " " << kind;
    }
  }
}
