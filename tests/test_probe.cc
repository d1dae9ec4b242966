// ============================================================================
// test_probe.cc  Vmin probe: pass rule, doublings, ladder end
// ============================================================================

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <functional>
#include <limits>

#include "char/probe.h"
#include "paths.h"
#include "spice/session.h"

using namespace acvex;

namespace {

constexpr double ns = 1e-9;
constexpr double vdd = 0.6;
constexpr double period = 100 * ns;

// Output of a register that takes each edge's value `delay` after the
// clock crossing over a 1 ns ramp; `level` maps the ideal output.
struct Wave
{
  std::vector<double> time, output;
};

Wave registerWave(const ProbeStimulus &stimulus, double delay, double start_level,
                  const std::function<double(double t, double ideal)> &level =
                    [](double, double ideal) { return ideal; })
{
  std::vector<double> times;
  for (int i = 0; i <= 4000; i++)
    times.push_back(stimulus.stop * i / 4000.0);
  // Points inside each clock ramp, as ngspice puts on its corners
  for (const ProbeEdge &edge : stimulus.edges)
    for (double share : {-0.25, 0.0, 0.25})
      times.push_back(edge.clock_crossing + share * stimulus.ramp);
  std::sort(times.begin(), times.end());
  Wave wave;
  for (double t : times) {
    double ideal = start_level;
    for (const ProbeEdge &edge : stimulus.edges) {
      double target = edge.value ? vdd : 0.0;
      double from = ideal;
      double begin = edge.clock_crossing + delay;
      if (t >= begin + 1 * ns)
        ideal = target;
      else if (t > begin)
        ideal = from + (target - from) * (t - begin) / (1 * ns);
    }
    wave.time.push_back(t);
    wave.output.push_back(level(t, ideal));
  }
  return wave;
}

ProbeOutcome outcomeOf(const Wave &wave, const ProbeStimulus &stimulus)
{
  return probeOutcome(stimulus, wave.time, wave.output, vdd);
}

ProbeRow row(const std::string &corner, const std::string &cell, bool passed)
{
  ProbeRow result;
  result.corner = corner;
  result.cell = cell;
  result.k = 2.0;
  result.period = 1e-6;
  result.passed = passed;
  result.reason = passed ? "" : "edge 2 (0): the output did not reach its band";
  return result;
}

std::string writeCase(const std::string &name, const std::string &text)
{
  std::string path = (std::filesystem::temp_directory_path() / name).string();
  std::ofstream(path) << text;
  return path;
}

} // namespace

// ---------------------------------------------------------------------------
// Stimulus

TEST(ProbeStimulus, EdgesValuesAndDataHalfAPeriodAhead)
{
  ProbeStimulus stimulus = probeStimulus(period, 50e-12, vdd, ProbeWindow::cycle);
  ASSERT_EQ(stimulus.edges.size(), 3u);
  EXPECT_TRUE(stimulus.edges[0].value);
  EXPECT_FALSE(stimulus.edges[1].value);
  EXPECT_TRUE(stimulus.edges[2].value);
  EXPECT_NEAR(stimulus.edges[1].clock_crossing, 1.5 * period + 25e-12, 1e-15);
  EXPECT_NEAR(stimulus.edges[1].window_end, 2.5 * period, 1e-15);
  // D falls to 0 half a period ahead of edge 2
  EXPECT_DOUBLE_EQ(stimulus.data[1].first, period);
  EXPECT_DOUBLE_EQ(stimulus.data[2].second, 0.0);
  EXPECT_GT(stimulus.stop, stimulus.edges[2].window_end);

  ProbeStimulus gate = probeStimulus(period, 50e-12, vdd, ProbeWindow::high);
  EXPECT_NEAR(gate.edges[1].window_end, 1.75 * period, 1e-15);
}

TEST(ProbeStimulus, PeriodUnderFourRampsFails)
{
  EXPECT_THROW(probeStimulus(200e-12, 50e-12, vdd, ProbeWindow::cycle), ProbeError);
  EXPECT_NO_THROW(probeStimulus(201e-12, 50e-12, vdd, ProbeWindow::cycle));
}

// ---------------------------------------------------------------------------
// Pass rule

TEST(ProbeOutcome, SettledRegisterPassesWithItsDelay)
{
  ProbeStimulus stimulus = probeStimulus(period, 50e-12, vdd, ProbeWindow::cycle);
  ProbeOutcome outcome = outcomeOf(registerWave(stimulus, 3 * ns, 0.0), stimulus);
  EXPECT_TRUE(outcome.passed) << outcome.reason;
  ASSERT_EQ(outcome.clock_to_output.size(), 2u);
  // 3 ns, and half the 1 ns ramp to half the supply
  EXPECT_NEAR(outcome.clock_to_output[0], 3.5 * ns, 0.05 * ns);
  EXPECT_NEAR(outcome.clock_to_output[1], 3.5 * ns, 0.05 * ns);
}

TEST(ProbeOutcome, BandJustPastTenPercentOfTheRailFails)
{
  ProbeStimulus stimulus = probeStimulus(period, 50e-12, vdd, ProbeWindow::cycle);
  auto stuck = [&](double share) {
    // A stored 0 that stays `share` of the supply above the rail
    return registerWave(stimulus, 3 * ns, 0.0, [&, share](double t, double ideal) {
      bool low = t > stimulus.edges[1].clock_crossing + 5 * ns &&
                 t < stimulus.edges[2].clock_crossing;
      return low ? share * vdd : ideal;
    });
  };
  EXPECT_TRUE(outcomeOf(stuck(0.0999), stimulus).passed);
  ProbeOutcome outside = outcomeOf(stuck(0.1001), stimulus);
  EXPECT_FALSE(outside.passed);
  EXPECT_NE(outside.reason.find("edge 2 (0)"), std::string::npos) << outside.reason;

  // A stored 1 just under 90 % of the rail
  auto sagging = [&](double share) {
    return registerWave(stimulus, 3 * ns, 0.0, [&, share](double t, double ideal) {
      return t > stimulus.edges[2].clock_crossing + 5 * ns ? share * vdd : ideal;
    });
  };
  EXPECT_TRUE(outcomeOf(sagging(0.9001), stimulus).passed);
  EXPECT_FALSE(outcomeOf(sagging(0.8999), stimulus).passed);
}

TEST(ProbeOutcome, OutputThatLeavesItsBandFails)
{
  // Q follows D half a period after edge 2, as a latch left open would
  ProbeStimulus stimulus = probeStimulus(period, 50e-12, vdd, ProbeWindow::cycle);
  Wave wave = registerWave(stimulus, 3 * ns, 0.0, [&](double t, double ideal) {
    bool glitch = t > stimulus.edges[1].clock_crossing + 0.6 * period &&
                  t < stimulus.edges[1].clock_crossing + 0.7 * period;
    return glitch ? vdd : ideal;
  });
  ProbeOutcome outcome = outcomeOf(wave, stimulus);
  EXPECT_FALSE(outcome.passed);
  EXPECT_NE(outcome.reason.find("left its band"), std::string::npos) << outcome.reason;
}

TEST(ProbeOutcome, SlowOutputFailsWithinItsWindow)
{
  // Settled just before and just after the next edge of a cycle window,
  // and of the clock's fall in a clock gate's window
  ProbeStimulus cycle = probeStimulus(period, 50e-12, vdd, ProbeWindow::cycle);
  EXPECT_TRUE(outcomeOf(registerWave(cycle, 0.97 * period, 0.0), cycle).passed);
  EXPECT_FALSE(outcomeOf(registerWave(cycle, 1.01 * period, 0.0), cycle).passed);
  ProbeStimulus high = probeStimulus(period, 50e-12, vdd, ProbeWindow::high);
  EXPECT_TRUE(outcomeOf(registerWave(high, 0.22 * period, 0.0), high).passed);
  EXPECT_FALSE(outcomeOf(registerWave(high, 0.25 * period, 0.0), high).passed);
}

// R13: the operating point may hold the captured value already
TEST(ProbeOutcome, RegisterThatStartsInTheWrongStateFails)
{
  ProbeStimulus stimulus = probeStimulus(period, 50e-12, vdd, ProbeWindow::cycle);
  // Q at 1 from the start and never storing 0: edge 3 would time nothing
  Wave stuck_high = registerWave(stimulus, 3 * ns, vdd, [](double, double) { return vdd; });
  ProbeOutcome high = outcomeOf(stuck_high, stimulus);
  EXPECT_FALSE(high.passed);
  EXPECT_NE(high.reason.find("edge 2 (0)"), std::string::npos) << high.reason;
  // Q at 0 from the start and never storing 1
  Wave stuck_low = registerWave(stimulus, 3 * ns, 0.0, [](double, double) { return 0.0; });
  ProbeOutcome low = outcomeOf(stuck_low, stimulus);
  EXPECT_FALSE(low.passed);
  EXPECT_NE(low.reason.find("edge 1 (1)"), std::string::npos) << low.reason;
  // A wrong start that edge 1 mends passes
  EXPECT_TRUE(outcomeOf(registerWave(stimulus, 3 * ns, 0.0), stimulus).passed);
}

TEST(ProbeOutcome, GarbledOrShortRunIsNotDecided)
{
  ProbeStimulus stimulus = probeStimulus(period, 50e-12, vdd, ProbeWindow::cycle);
  Wave wave = registerWave(stimulus, 3 * ns, 0.0);
  Wave shorter = wave;
  shorter.time.resize(shorter.time.size() - 10);
  shorter.output.resize(shorter.output.size() - 10);
  EXPECT_THROW(outcomeOf(shorter, stimulus), ProbeError);
  Wave unequal = wave;
  unequal.output.pop_back();
  EXPECT_THROW(outcomeOf(unequal, stimulus), ProbeError);
  Wave nan = wave;
  nan.output[100] = std::nan("");
  EXPECT_THROW(outcomeOf(nan, stimulus), ProbeError);
  EXPECT_THROW(outcomeOf(Wave{}, stimulus), ProbeError);
}

TEST(ProbeOutcome, RunThatStepsOverAClockRampIsNotDecided)
{
  // A time step across edge 2's ramp, as ngspice takes where the ramp's
  // corners lie closer than its least breakpoint spacing
  ProbeStimulus stimulus = probeStimulus(period, 50e-12, vdd, ProbeWindow::cycle);
  Wave wave = registerWave(stimulus, 3 * ns, 0.0);
  Wave stepped;
  for (size_t i = 0; i < wave.time.size(); i++) {
    double from_edge = std::fabs(wave.time[i] - stimulus.edges[1].clock_crossing);
    if (from_edge >= 0.5 * stimulus.ramp) {
      stepped.time.push_back(wave.time[i]);
      stepped.output.push_back(wave.output[i]);
    }
  }
  EXPECT_THROW(outcomeOf(stepped, stimulus), ProbeError);
  EXPECT_TRUE(outcomeOf(wave, stimulus).passed);
}

TEST(ProbeOutcome, ClockGateTimesOnlyTheEdgeThatMovesItsOutput)
{
  // GCLK stays low for a 0 and rises with the clock for a 1
  ProbeStimulus stimulus = probeStimulus(period, 50e-12, vdd, ProbeWindow::high);
  Wave wave = registerWave(stimulus, 3 * ns, 0.0, [&](double t, double ideal) {
    for (const ProbeEdge &edge : stimulus.edges)
      if (edge.value && t >= edge.clock_crossing && t <= edge.window_end + 1 * ns)
        return vdd * std::clamp((t - edge.clock_crossing - 3 * ns) / (1 * ns), 0.0, 1.0);
    return 0.0 * ideal;
  });
  ProbeOutcome outcome = outcomeOf(wave, stimulus);
  EXPECT_TRUE(outcome.passed) << outcome.reason;
  ASSERT_EQ(outcome.clock_to_output.size(), 1u);
  EXPECT_NEAR(outcome.clock_to_output[0], 3.5 * ns, 0.05 * ns);
}

// ---------------------------------------------------------------------------
// Period

TEST(ProbePeriod, TwoThousandDelaysTimesK)
{
  // dfxtp_1 at nominal, and k of tt_025C_0v60
  const double delay = 211.8e-12;
  EXPECT_EQ(probePeriod(delay, 2345.0), 2000.0 * delay * 2345.0);
  EXPECT_NEAR(probePeriod(delay, 2345.0), 993.342e-6, 1e-12);
  EXPECT_EQ(probePeriod(delay, 1.0), 2000.0 * delay);
  EXPECT_NEAR(probePeriod(250.0e-12, 0.5), 250.0e-9, 1e-21);
}

TEST(ProbePeriod, DelayOrKNotPositiveAndFiniteFails)
{
  const double delay = 211.8e-12;
  const double infinity = std::numeric_limits<double>::infinity();
  for (double k : {0.0, -1.0, std::nan(""), infinity})
    EXPECT_THROW(probePeriod(delay, k), ProbeError) << k;
  for (double bad : {0.0, -delay, std::nan(""), infinity})
    EXPECT_THROW(probePeriod(bad, 2345.0), ProbeError) << bad;
}

// ---------------------------------------------------------------------------
// Doublings

// A register that captures from `multiple` first periods on; counts its runs
std::function<ProbeOutcome(double)> capturesFrom(double multiple, int &runs)
{
  return [multiple, &runs](double p) {
    runs++;
    ProbeOutcome outcome;
    outcome.passed = p >= multiple * period * 0.999;
    outcome.reason = outcome.passed ? "" : "edge 2 (0): slow";
    return outcome;
  };
}

TEST(ProbeStep, PassesAtTheFourthDoubling)
{
  int runs = 0;
  StepOutcome step = probeStep(capturesFrom(16, runs), period);
  EXPECT_TRUE(step.passed);
  EXPECT_EQ(step.doublings, 4);
  EXPECT_NEAR(step.period, 16 * period, 1e-15);
  EXPECT_EQ(runs, 5);
  EXPECT_TRUE(step.reason.empty());
}

TEST(ProbeStep, FailsWhenItNeedsAFifthDoubling)
{
  int runs = 0;
  StepOutcome step = probeStep(capturesFrom(32, runs), period);
  EXPECT_FALSE(step.passed);
  EXPECT_EQ(step.doublings, 4);
  EXPECT_EQ(runs, 5);
  EXPECT_EQ(step.reason, "edge 2 (0): slow");
}

TEST(ProbeStep, RunThatDoesNotConvergeFailsItsStep)
{
  int runs = 0;
  auto run = [&](double) -> ProbeOutcome {
    runs++;
    throw SpiceError("doAnalyses: TRAN:  Timestep too small");
  };
  StepOutcome step = probeStep(run, period);
  EXPECT_FALSE(step.passed);
  EXPECT_EQ(runs, 1);
  EXPECT_NE(step.reason.find("not decided"), std::string::npos);
  EXPECT_NE(step.reason.find("Timestep too small"), std::string::npos);
}

TEST(ProbeStep, BadFirstPeriodFails)
{
  auto run = [](double) { return ProbeOutcome{true, "", {}}; };
  EXPECT_THROW(probeStep(run, 0.0), ProbeError);
  EXPECT_THROW(probeStep(run, std::nan("")), ProbeError);
  EXPECT_THROW(probeStep(run, period, -1), ProbeError);
}

// ---------------------------------------------------------------------------
// Ladder

TEST(ProbeLadder, SupplyStepsFromTheTop)
{
  std::vector<std::string> ladder = supplyLadder("tt", 25, 1.8, 1.4);
  ASSERT_EQ(ladder.size(), 5u);
  EXPECT_EQ(ladder.front(), "tt_025C_1v80");
  EXPECT_EQ(ladder.back(), "tt_025C_1v40");
  EXPECT_EQ(supplyLadder("tt", -40, 0.7, 0.3).front(), "tt_n40C_0v70");
  EXPECT_EQ(supplyLadder("tt", 125, 1.8, 0.35).back(), "tt_125C_0v40");
  EXPECT_THROW(supplyLadder("tt", 25, 1.4, 1.8), ProbeError);
  EXPECT_THROW(supplyLadder("tt", 25, 1.8, 0.2), ProbeError);
  EXPECT_THROW(supplyLadder("tt", 25, 1.805, 1.4), ProbeError);
}

TEST(ProbeLadder, EndsAboveTheFirstFailingStepOfAnyRegister)
{
  std::vector<std::string> ladder = supplyLadder("tt", 25, 1.8, 1.4);
  std::vector<ProbeRow> rows;
  for (const char *corner : {"tt_025C_1v80", "tt_025C_1v70", "tt_025C_1v60"})
    rows.push_back(row(corner, "dfxtp_1", true));
  rows.push_back(row("tt_025C_1v50", "dfxtp_1", false));
  for (const char *corner : {"tt_025C_1v80", "tt_025C_1v70"})
    rows.push_back(row(corner, "dlxtp_1", true));
  rows.push_back(row("tt_025C_1v60", "dlxtp_1", false));
  // Unequal ends in both orders of the register list
  for (const auto &cells : {std::vector<std::string>{"dfxtp_1", "dlxtp_1"},
                            std::vector<std::string>{"dlxtp_1", "dfxtp_1"}}) {
    LadderEnd end = ladderEnd(ladder, cells, rows);
    EXPECT_EQ(end.vmin, "tt_025C_1v70");
    EXPECT_EQ(end.first_failure, "tt_025C_1v60");
    EXPECT_EQ(end.corners.size(), 2u);
  }
  // dfxtp_1 alone reaches 1.60 V
  EXPECT_EQ(ladderEnd(ladder, {"dfxtp_1"}, rows).vmin, "tt_025C_1v60");
}

TEST(ProbeLadder, NoFailureEndsAtTheLastStep)
{
  std::vector<std::string> ladder = supplyLadder("tt", 25, 1.8, 1.6);
  std::vector<ProbeRow> rows;
  for (const std::string &corner : ladder)
    rows.push_back(row(corner, "dfxtp_1", true));
  LadderEnd end = ladderEnd(ladder, {"dfxtp_1"}, rows);
  EXPECT_EQ(end.vmin, "tt_025C_1v60");
  EXPECT_TRUE(end.first_failure.empty());
}

TEST(ProbeLadder, MissingRowTopFailureOrTwinRowFails)
{
  std::vector<std::string> ladder = supplyLadder("tt", 25, 1.8, 1.6);
  std::vector<ProbeRow> rows{row("tt_025C_1v80", "dfxtp_1", true)};
  EXPECT_THROW(ladderEnd(ladder, {"dfxtp_1"}, rows), ProbeError);
  EXPECT_THROW(ladderEnd(ladder, {"dfxtp_1"}, {row("tt_025C_1v80", "dfxtp_1", false)}),
               ProbeError);
  rows.push_back(row("tt_025C_1v80", "dfxtp_1", true));
  EXPECT_THROW(ladderEnd(ladder, {"dfxtp_1"}, rows), ProbeError);
}

// ---------------------------------------------------------------------------
// Files

TEST(ProbeFiles, RegisterListReads)
{
  std::vector<ProbeRegister> list = readProbeRegisters(sourcePath("cells/registers.csv"));
  ASSERT_EQ(list.size(), 6u);
  const ProbeRegister &gate = findProbeRegister(list, "dlclkp_1");
  EXPECT_EQ(gate.output, "GCLK");
  EXPECT_EQ(gate.window, ProbeWindow::high);
  const ProbeRegister &scan = findProbeRegister(list, "sdfxtp_1");
  EXPECT_EQ(scan.held.size(), 2u);
  EXPECT_FALSE(scan.held.at("SCE"));
  EXPECT_TRUE(findProbeRegister(list, "dfrtp_2").held.at("RESET_B"));
  EXPECT_EQ(findProbeRegister(list, "dlxtp_1").storage, "");
  std::vector<ProbeRegister> named = readProbeRegisters(
    writeCase("acvex_registers_storage.csv", "cell,clock,data,output,window,held,storage\n"
                                             "dfxtp_1,CLK,D,Q,cycle,,a_891_413#\n"));
  EXPECT_EQ(findProbeRegister(named, "dfxtp_1").storage, "a_891_413#");
  EXPECT_THROW(findProbeRegister(list, "nokit_dff"), ProbeError);
}

TEST(ProbeFiles, GarbledRegisterListFails)
{
  const std::string header = "cell,clock,data,output,window,held,storage\n";
  for (const std::string &body :
       {std::string("dfxtp_1,CLK,D,Q,cycle,\n"), std::string("dfxtp_1,CLK,D,Q,edge,,\n"),
        std::string("dfxtp_1,CLK,D,CLK,cycle,,\n"), std::string("dfxtp_1,CLK,D,Q,cycle,D=1,\n"),
        std::string("dfxtp_1,CLK,D,Q,cycle,DE=2,\n"), std::string("dfxtp_1,CLK,D,Q,cycle,DE,\n"),
        std::string("dfxtp_1,CLK,D,Q,cycle,,\ndfxtp_1,CLK,D,Q,cycle,,\n"),
        std::string("dfxtp 1,CLK,D,Q,cycle,,\n"), std::string("dfxtp_1,CLK,D,Q,cycle,,xdut.a_1#\n"),
        std::string("dfxtp_1,CLK,D,Q,cycle,,a 1\n"), std::string("")}) {
    std::string path = writeCase("acvex_registers_garbled.csv", header + body);
    EXPECT_THROW(readProbeRegisters(path), ProbeError) << body;
  }
  EXPECT_THROW(readProbeRegisters(writeCase("acvex_registers_header.csv",
                                            "cell,clock,data,output\ndfxtp_1,CLK,D,Q\n")),
               ProbeError);
  EXPECT_THROW(readProbeRegisters("/nonexistent/registers.csv"), ProbeError);
}

TEST(ProbeFiles, RowsRoundTripAndGarbledRowsFail)
{
  std::vector<ProbeRow> rows{row("tt_025C_1v80", "dfxtp_1", true),
                             row("tt_n40C_0v70", "dlxtp_1", false)};
  rows[1].reason = "run not decided: a, b";
  rows[1].doublings = 4;
  std::string path = writeCase("acvex_probe_rows.csv", probeRowsCsv(rows));
  std::vector<ProbeRow> back = readProbeRows(path);
  ASSERT_EQ(back.size(), 2u);
  EXPECT_EQ(back[1].corner, "tt_n40C_0v70");
  EXPECT_EQ(back[1].doublings, 4);
  EXPECT_FALSE(back[1].passed);
  EXPECT_EQ(back[1].reason, "run not decided: a; b");
  EXPECT_DOUBLE_EQ(back[0].k, 2.0);

  const std::string header = "corner,cell,k,period_s,doublings,result,reason\n";
  for (const std::string &body :
       {std::string("tt_025C_1v80,dfxtp_1,2,1e-6,0,maybe,\n"),
        std::string("tt_025C_1v80,dfxtp_1,2,1e-6,0,pass,slow\n"),
        std::string("tt_025C_1v80,dfxtp_1,2,1e-6,0,fail,\n"),
        std::string("tt_025C_1v80,dfxtp_1,2,1e-6,5,fail,slow\n"),
        std::string("tt_025C_1v80,dfxtp_1,2x,1e-6,0,pass,\n"),
        std::string("nokit_1v80,dfxtp_1,2,1e-6,0,pass,\n"),
        std::string("tt_025C_1v80,dfxtp_1,2,1e-6\n")}) {
    std::string garbled = writeCase("acvex_probe_garbled.csv", header + body);
    EXPECT_THROW(readProbeRows(garbled), ProbeError) << body;
  }
  EXPECT_THROW(readProbeRows("/nonexistent/probe.csv"), ProbeError);
}
