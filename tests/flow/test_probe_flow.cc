// ============================================================================
// test_probe_flow.cc  the probe's nominal delay against the written library
// ============================================================================

#include <gtest/gtest.h>

#include <algorithm>
#include <fstream>

#include <nlohmann/json.hpp>

#include "liberty/reader.h"
#include "liberty/table.h"
#include "plain_deck.h"

using namespace acvex;

// The probe's clock-to-output of dfxtp_1 at nominal (the larger of both
// edges, a 50 ps ramp and 5 fF), from `make probe-ci`, against the
// characterised CLK-to-Q tables at the same clock transition (20 % to
// 80 % of the ramp, 30 ps) and load. The two edges differ by about 10 %,
// and the bound is 3 %, so a factor of 2 or a table of the wrong edge's
// size fails.
TEST(ProbeFlow, NominalClockToOutputAgainstLibrary)
{
  std::ifstream in(sourceDir() + "/build/probe-ci/dfxtp_1.025C/summary.json");
  ASSERT_TRUE(in) << "make probe-ci has not run";
  nlohmann::json summary = nlohmann::json::parse(in);
  double probe = summary.at("nominal_clock_to_output_ps").get<double>() * 1e-12;

  auto library = readLibertyFile(sourceDir() + "/build/lib/datapath/tt_025C_1v80.lib");
  const LibertyGroup &q =
    child(child(*library, "cell", "sky130_fd_sc_hd__dfxtp_1"), "pin", "Q");
  const LibertyGroup *edge = nullptr;
  for (const LibertyGroup *timing : q.groupsOfType("timing"))
    if (timing->findAttribute("timing_type") &&
        timing->findAttribute("timing_type")->values.at(0) == "rising_edge")
      edge = timing;
  ASSERT_NE(edge, nullptr);
  double slew = 0.6 * 50e-12, load = 5e-15;
  double rise = readTable(child(*edge, "cell_rise", ""), 1e-9, 1e-12, 1e-9).lookup(slew, load);
  double fall = readTable(child(*edge, "cell_fall", ""), 1e-9, 1e-12, 1e-9).lookup(slew, load);
  double table = std::max(rise, fall);
  EXPECT_NEAR(probe, table, 0.03 * table)
    << "probe " << probe * 1e12 << " ps, table rise " << rise * 1e12 << " ps, fall "
    << fall * 1e12 << " ps";
}
