// ============================================================================
// test_floor_hand.cc  noise-floor hold search against a plain deck
// ============================================================================

#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "plain_deck.h"

using namespace acvex;

namespace {

const std::string floor_corner = "tt_025C_1v40";
const double floor_vdd = 1.4;

// Hold search of the noise floor: its value and the slews it ran at
struct FloorHold
{
  double value;
  double data_slew;
  double clock_slew;
};

// Reads the hold floor search of floor_corner from a register job's summary.
// A missing file, corner or field, or a hold_first that no captured hold
// search reports, throws naming the file.
FloorHold readFloorHold(const std::string &path)
{
  std::ifstream in(path);
  if (!in)
    throw std::runtime_error(path + ": cannot read the summary of dfxtp_1 at " + floor_corner);
  try {
    nlohmann::json summary = nlohmann::json::parse(in);
    const nlohmann::json *record = nullptr;
    for (const nlohmann::json &corner : summary.at("corners"))
      if (corner.at("corner").get<std::string>() == floor_corner)
        record = &corner;
    if (!record)
      throw std::runtime_error("the corners array has no record of this corner");

    const nlohmann::json &floors = record->at("noise_floor_searches_ps");
    if (floors.size() != 2 || floors.at(1).size() != 2 || floors.at(1).at(0).is_null())
      throw std::runtime_error("noise_floor_searches_ps is not [[setup_first, "
                               "setup_halved], [hold_first, hold_halved]]: " + floors.dump());
    double hold_first = floors.at(1).at(0).get<double>();

    std::vector<FloorHold> found;
    for (const nlohmann::json &search : record->at("searches"))
      if (search.at(0).get<std::string>() == "hold" && search.at(1).get<int>() == 1 &&
          std::abs(search.at(4).get<double>() - hold_first) <= 1e-9)
        found.push_back({hold_first * 1e-12, search.at(2).get<double>() * 1e-12,
                         search.at(3).get<double>() * 1e-12});
    if (found.empty())
      throw std::runtime_error("no captured hold search reports hold_first " +
                               std::to_string(hold_first) + " ps");
    for (const FloorHold &other : found)
      if (other.data_slew != found.front().data_slew ||
          other.clock_slew != found.front().clock_slew)
        throw std::runtime_error("captured hold searches at different slews report hold_first " +
                                 std::to_string(hold_first) + " ps");
    return found.front();
  } catch (const nlohmann::json::exception &error) {
    throw std::runtime_error(path + ", corner " + floor_corner + ": " + error.what());
  } catch (const std::runtime_error &error) {
    throw std::runtime_error(path + ", corner " + floor_corner + ": " + error.what());
  }
}

PlainCase holdCase(const FloorHold &search, double offset, bool relaxed)
{
  // Middle point of the load index, 0.5 fF to 80 fF in 8 geometric steps
  double load = 0.5e-15 * std::pow(160.0, 3.0 / 7.0);
  char point[256];
  std::snprintf(point, sizeof point,
                ".param vdd=%g dslew=%.9e cslew=%.9e offset=%.9e load=%.9e dend=%g", floor_vdd,
                search.data_slew, search.clock_slew, offset, load, relaxed ? floor_vdd : 0.0);
  return PlainCase{point, {}};
}

// Pass rule of the characteriser for Q going to 1: Q ends at vdd and its
// first rise after the measured edge takes at most 1.10 times the relaxed
// clock-to-output. A trial whose Q never rises prints no cq.
bool holdPasses(const std::map<std::string, double> &trial, double relaxed)
{
  if (std::abs(trial.at("qbefore")) > 0.01 * floor_vdd)
    throw std::runtime_error("Q is at " + std::to_string(trial.at("qbefore")) +
                             " V before the measured edge, not at the stored 0");
  auto delay = trial.find("cq");
  return std::abs(trial.at("qend") - floor_vdd) < 0.01 * floor_vdd && delay != trial.end() &&
         delay->second > 0.0 && delay->second <= 1.10 * relaxed;
}

} // namespace

// The noise floor's hold search at tt_025C_1v40 (Q to 1, the slowest data
// and clock transitions) against a plain deck at a 1 ps maximum step: 1 ps
// over the product's value must pass and 1 ps under it must fail. The
// trials at 0.25 ps and 0.5 ps either side only narrow the printed bracket.
TEST(LowSupplyHand, FloorHoldAgainstPlainDeck)
{
  // ACVEX_FLOOR_SUMMARY names another summary.json to read, for a scratch run
  const char *override_path = std::getenv("ACVEX_FLOOR_SUMMARY");
  std::string path = override_path ? override_path
                                   : sourceDir() + "/build/run/dfxtp_1." + floor_corner +
                                       "/summary.json";
  FloorHold search = readFloorHold(path);

  // The deck keeps D's two ramps apart for offsets over -(data ramp + 2 ns)
  double data_ramp = search.data_slew / 0.6;
  const std::vector<double> steps{-1e-12, -0.5e-12, -0.25e-12, 0.25e-12, 0.5e-12, 1e-12};
  ASSERT_GT(search.value + steps.front(), -(data_ramp + 2e-9))
    << "hold_first " << search.value * 1e12 << " ps lies outside the deck's offsets";

  // Relaxed, then each step from the product's value, in one ngspice run
  std::vector<PlainCase> cases{holdCase(search, 0.0, true)};
  for (double step : steps)
    cases.push_back(holdCase(search, search.value + step, false));
  auto trials = runPlainDeckCases("dfxtp_1_hold_hand.sp", cases);

  const auto &relaxed_trial = trials[0];
  ASSERT_EQ(relaxed_trial.count("cq"), 1u) << "Q did not rise in the relaxed trial";
  double relaxed = relaxed_trial.at("cq");
  ASSERT_TRUE(holdPasses(relaxed_trial, relaxed)) << "the relaxed trial did not store 1";

  // Bracket of the plain deck: the greatest failing step and the next one up
  std::vector<bool> passes;
  for (size_t index = 0; index < steps.size(); index++)
    passes.push_back(holdPasses(trials[index + 1], relaxed));
  double below = -INFINITY;
  double above = INFINITY;
  for (size_t index = 0; index < steps.size(); index++)
    if (!passes[index]) {
      below = search.value + steps[index];
      above = index + 1 < steps.size() ? search.value + steps[index + 1] : INFINITY;
    }
  char bracket[160];
  if (std::isinf(below))
    std::snprintf(bracket, sizeof bracket, "passes at every trial, down to %.2f ps",
                  (search.value + steps.front()) * 1e12);
  else if (std::isinf(above))
    std::snprintf(bracket, sizeof bracket, "fails at every trial, up to %.2f ps", below * 1e12);
  else
    std::snprintf(bracket, sizeof bracket,
                  "fails at %.2f ps and passes at %.2f ps, product - deck %+.2f ps (+/- %.2f)",
                  below * 1e12, above * 1e12, (search.value - 0.5 * (below + above)) * 1e12,
                  0.5 * (above - below) * 1e12);
  std::printf("dfxtp_1 floor hold at %s, %.0f ps D, %.0f ps CLK: product %.2f ps, plain deck %s\n",
              floor_corner.c_str(), search.data_slew * 1e12, search.clock_slew * 1e12,
              search.value * 1e12, bracket);

  const auto &over = trials[steps.size()];
  const auto &under = trials[1];
  auto delay = [](const std::map<std::string, double> &trial) {
    auto found = trial.find("cq");
    return found == trial.end() ? NAN : found->second * 1e12;
  };
  EXPECT_TRUE(passes.back()) << "hold " << search.value * 1e12 << " ps + 1 ps: cq "
                             << delay(over) << " ps against relaxed " << relaxed * 1e12
                             << " ps";
  EXPECT_FALSE(passes.front()) << "hold " << search.value * 1e12 << " ps - 1 ps: cq "
                               << delay(under) << " ps against relaxed " << relaxed * 1e12
                               << " ps";
}
