// ============================================================================
// test_session.cc  libngspice session on small decks
// ============================================================================

#include <gtest/gtest.h>

#include <cmath>
#include <fstream>

#include "char/measure.h"
#include "spice/session.h"

using namespace acvex;

namespace {

const std::string source_dir = ACVEX_SOURCE_DIR;

std::vector<std::string> readDeck(const std::string &name)
{
  std::ifstream in(source_dir + "/tests/cases/" + name);
  std::vector<std::string> lines;
  std::string line;
  while (std::getline(in, line))
    lines.push_back(line);
  return lines;
}

} // namespace

TEST(Session, FailureLines)
{
  EXPECT_TRUE(isFailureLine("doAnalyses: TRAN:  Timestep too small; time = 1e-09"));
  EXPECT_TRUE(isFailureLine("Error on line 7 : x1 in out 0 no_such_cell"));
  EXPECT_TRUE(isFailureLine("Warning: singular matrix:  check node out"));
  EXPECT_TRUE(isFailureLine("gmin stepping failed"));
  EXPECT_TRUE(isFailureLine("Closing } not found"));
  EXPECT_FALSE(isFailureLine("Reference value :  1.13375e-09"));
  EXPECT_FALSE(isFailureLine("No. of Data Rows : 4240"));
}

// Step response of 1 kOhm and 100 fF: the 50 % point lies ln 2 RC = 69.31 ps
// after the 1 ps edge's middle, and alter must double it.
TEST(Session, RcDelayAndAlter)
{
  SpiceSession session;
  session.load(readDeck("rc.sp"));
  Waveforms wave = session.transient(1e-12, 1e-9, 1e-12, {"in", "out"});
  double t_in = findCrossing(wave.time, wave["in"], 0.5, Edge::rise);
  double t_out = findCrossing(wave.time, wave["out"], 0.5, Edge::rise);
  EXPECT_NEAR(t_out - t_in, std::log(2.0) * 1e3 * 100e-15, 0.5e-12);

  session.alterValue("c1", 200e-15);
  wave = session.transient(1e-12, 1e-9, 1e-12, {"in", "out"});
  t_out = findCrossing(wave.time, wave["out"], 0.5, Edge::rise);
  EXPECT_NEAR(t_out - t_in, std::log(2.0) * 1e3 * 200e-15, 0.5e-12);
  EXPECT_EQ(session.transientCount(), 2);
  EXPECT_THROW(wave["never_saved"], SpiceError);
}

// The corner changes of a job, `alter` on the supply source and `option
// temp`, must reach the circuit: the divider follows the supply, and r1
// (1 kOhm, tc1 = 5e-3 from 27 C) gives ln 2 RC of 68.62 ps at 25 C and
// 103.28 ps at 125 C.
TEST(Session, SupplyAndTemperatureReachTheCircuit)
{
  SpiceSession session;
  session.load(readDeck("rc_supply.sp"));
  auto delayAndMiddle = [&] {
    Waveforms wave = session.transient(1e-12, 1e-9, 1e-12, {"in", "out", "mid"});
    double t_in = findCrossing(wave.time, wave["in"], 0.5, Edge::rise);
    double t_out = findCrossing(wave.time, wave["out"], 0.5, Edge::rise);
    return std::make_pair(t_out - t_in, wave["mid"].back());
  };

  session.setTemperature(25.0);
  auto [cool_delay, nominal_middle] = delayAndMiddle();
  EXPECT_NEAR(cool_delay, std::log(2.0) * 990.0 * 100e-15, 0.5e-12);
  EXPECT_NEAR(nominal_middle, 0.9, 1e-6);

  session.setTemperature(125.0);
  session.alterValue("vvdd", 1.4);
  auto [hot_delay, low_middle] = delayAndMiddle();
  EXPECT_NEAR(hot_delay, std::log(2.0) * 1490.0 * 100e-15, 0.5e-12);
  EXPECT_NEAR(low_middle, 0.7, 1e-6);
}

TEST(Session, UnknownSubcktFails)
{
  SpiceSession session;
  EXPECT_THROW(session.load(readDeck("bad_subckt.sp")), SpiceError);
}

TEST(Session, BadCommandFails)
{
  SpiceSession session;
  session.load(readDeck("rc.sp"));
  EXPECT_THROW(session.command("alter no_such_device = 1"), SpiceError);
  EXPECT_THROW(session.transient(1e-12, 1e-9, 1e-12, {"no_such_node"}), SpiceError);
}

TEST(Session, OneSessionPerProcess)
{
  SpiceSession session;
  EXPECT_THROW(SpiceSession second, SpiceError);
}

// A PWL set by alter reaches the circuit, and one too long for ngspice's
// command line is refused before it is sent, because ngspice would cut or
// garble it without an error.
TEST(Session, PwlAlterAndItsLengthLimit)
{
  SpiceSession session;
  session.load({"* pwl", "vp p 0 pwl(0 0 1 0)", "rp p 0 1k", ".end"});
  session.alterPwl("vp", {{0.0, 0.0}, {100e-12, 0.0}, {200e-12, 1.2}, {2e-9, 1.2}});
  Waveforms wave = session.transient(1e-12, 400e-12, 1e-12, {"p"});
  EXPECT_NEAR(sampleAt(wave.time, wave["p"], 150e-12), 0.6, 1e-6);
  EXPECT_NEAR(wave["p"].back(), 1.2, 1e-6);

  // Forty breakpoint pairs, as a step guard source holds, fit
  std::vector<std::pair<double, double>> guard{{0.0, 0.0}};
  for (int i = 1; i <= 40; i++)
    guard.push_back({1.234567891e-9 + i * 2.000000001e-12, i % 2});
  EXPECT_NO_THROW(session.alterPwl("vp", guard));
  for (int i = 41; i <= 60; i++)
    guard.push_back({1.234567891e-9 + i * 2.000000001e-12, i % 2});
  EXPECT_THROW(session.alterPwl("vp", guard), SpiceError);
  EXPECT_THROW(session.alterPwl("vp", {{0.0, 0.0}}), SpiceError);
}

// Two sources take 80 corners after the one at time 0, in order; one more
// corner is refused. A source left without corners stays flat.
TEST(Session, GuardSpreadOverSourcesAndItsCapacity)
{
  SpiceSession session;
  session.load({"* guard", "vg1 g1 0 pwl(0 0 1 0)", "rg1 g1 0 1meg", "vg2 g2 0 pwl(0 0 1 0)",
                "rg2 g2 0 1meg", "vg3 g3 0 pwl(0 0 1 0)", "rg3 g3 0 1meg", ".end"});
  std::vector<std::pair<double, double>> corners{{0.0, 0.0}};
  for (int i = 1; i <= 80; i++)
    corners.push_back({i * 10e-12, i % 2});
  EXPECT_NO_THROW(session.alterGuard({"vg1", "vg2"}, corners, 1e-9));
  corners.push_back({810e-12, 1.0});
  EXPECT_THROW(session.alterGuard({"vg1", "vg2"}, corners, 1e-9), SpiceError);

  corners.resize(41);
  session.alterGuard({"vg1", "vg2", "vg3"}, corners, 1e-9);
  Waveforms wave = session.transient(1e-12, 1e-9, 1e-12, {"g1", "g2", "g3"});
  EXPECT_NEAR(sampleAt(wave.time, wave["g1"], 10e-12), 1.0, 1e-9);
  EXPECT_NEAR(sampleAt(wave.time, wave["g1"], 400e-12), 0.0, 1e-9);
  EXPECT_NEAR(sampleAt(wave.time, wave["g2"], 400e-12), 0.0, 1e-9);
  EXPECT_NEAR(sampleAt(wave.time, wave["g3"], 400e-12), 0.0, 1e-9);
}

// Just past the point limit the run is refused before it starts.
TEST(Session, TransientPointLimit)
{
  SpiceSession session;
  session.load(readDeck("rc.sp"));
  session.alterPulse("vin", 0.0, 1.0, 10e-12, 1e-12, 1e-12, 1.0, 2.0);
  EXPECT_NO_THROW(session.transient(1e-9, 2e-3, 1e-9, {"out"}));
  EXPECT_THROW(session.transient(1e-9, 2.001e-3, 1e-9, {"out"}), SpiceError);
  EXPECT_THROW(session.transient(1e-12, 1e-9, 0.0, {"out"}), SpiceError);
  EXPECT_EQ(session.transientCount(), 1);
}

// The corners of a pulse are breakpoints: with a step bound twenty times the
// ramp, the run still lands on both ends of the 5 ps ramp, so the input
// crossing is exact on the straight ramp.
TEST(Session, PulseCornersAreTimePoints)
{
  SpiceSession session;
  session.load(readDeck("rc.sp"));
  session.alterPulse("vin", 0.0, 1.0, 200e-12, 5e-12, 5e-12, 1e-9, 4e-9);
  Waveforms wave = session.transient(100e-12, 2e-9, 100e-12, {"in", "out"});
  auto lands = [&](double time) {
    for (double point : wave.time)
      if (std::abs(point - time) < 1e-18)
        return true;
    return false;
  };
  EXPECT_TRUE(lands(200e-12));
  EXPECT_TRUE(lands(205e-12));
  EXPECT_TRUE(lands(1205e-12));
  EXPECT_TRUE(lands(1210e-12));
  EXPECT_NEAR(findCrossing(wave.time, wave["in"], 0.5, Edge::rise), 202.5e-12, 1e-18);
}

// The RC output passes 0.99 V at about 470 ps, past the 300 ps the condition
// waits for; the next run without it must reach its stop time again.
TEST(Session, StopWhenSettledThenFullRun)
{
  SpiceSession session;
  session.load(readDeck("rc.sp"));
  StopCondition settled{"out", true, 0.99, 0.3e-9};
  session.setRunKind("grid");
  Waveforms early = session.transient(1e-12, 2e-9, 1e-12, {"in", "out"}, &settled);
  EXPECT_LT(early.time.back(), 0.5e-9);
  EXPECT_GT(early.time.back(), 0.45e-9);
  EXPECT_GT(early["out"].back(), 0.99);

  session.setRunKind("check");
  Waveforms full = session.transient(1e-12, 2e-9, 1e-12, {"in", "out"});
  EXPECT_NEAR(full.time.back(), 2e-9, 1e-15);
  EXPECT_EQ(session.costByKind().at("grid").transients, 1);
  EXPECT_EQ(session.costByKind().at("check").points, static_cast<long>(full.time.size()));
  EXPECT_EQ(session.timePoints(), static_cast<long>(early.time.size() + full.time.size()));

  // A level never reached runs to the end; a node not saved is refused
  StopCondition never{"out", true, 1.5, 0.3e-9};
  EXPECT_NEAR(session.transient(1e-12, 2e-9, 1e-12, {"out"}, &never).time.back(), 2e-9, 1e-15);
  StopCondition unsaved{"in", true, 0.5, 0.0};
  EXPECT_THROW(session.transient(1e-12, 2e-9, 1e-12, {"out"}, &unsaved), SpiceError);
}
