// ============================================================================
// test_job.cc  job set-up before any simulation
// ============================================================================

#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>
#include <utility>
#include <vector>

#include <gtest/gtest.h>

#include <nlohmann/json.hpp>

#include "char/corner.h"
#include "char/job.h"
#include "liberty/header.h"
#include "paths.h"

namespace acvex {
namespace {

namespace fs = std::filesystem;
using nlohmann::json;

// inv_1 job on the kit's own views, run folder under build/check/job
JobOptions inverterJob(const std::string &name, const std::string &corners)
{
  fs::path folder = fs::path(sourcePath("build/check/job")) / name;
  fs::remove_all(folder);
  fs::create_directories(folder);
  std::ofstream(folder / "header.json")
    << headerToJson(readLibertyHeaderFile(kitLibertyPath())).dump(2);

  Kit kit = Kit::find("sky130_fd_sc_hd", std::getenv("PDK_ROOT") ? std::getenv("PDK_ROOT")
                                                                  : "/opt/pdk");
  JobOptions job;
  job.cell_template = sourcePath("cells/inv_1.lib");
  job.chain_template = sourcePath("cells/inv_1.lib");
  job.header = (folder / "header.json").string();
  job.deck = sourcePath("decks/cell.sp");
  job.chain_deck = sourcePath("decks/chain.sp");
  job.netlist = kit.spiceFile();
  job.chain_netlist = kit.spiceFile();
  job.lef = kit.lefFile();
  job.models = kit.modelLibrary();
  std::stringstream list(corners);
  for (std::string corner; std::getline(list, corner, ',');)
    job.corners.push_back(corner);
  job.run_folder = (folder / "run").string();
  job.library_folder = (folder / "lib").string();
  return job;
}

// Job on a behavioural cell of tests/cases/fake_cells.sp, with empty model
// sections, so that it runs in seconds
JobOptions behaviouralJob(const std::string &cell, const std::string &folder = "")
{
  JobOptions job = inverterJob(folder.empty() ? cell : folder, "tt_025C_1v80");
  job.cell_template = casePath(cell + ".lib");
  job.chain_template = casePath("test_inv_1.lib");
  job.netlist = casePath("fake_cells.sp");
  job.chain_netlist = casePath("fake_cells.sp");
  job.lef = casePath("fake_cells.lef");
  job.models = casePath("fake_models.lib");
  job.settle_doublings = 2;
  job.retries = 0;
  return job;
}

std::string fileText(const fs::path &path)
{
  std::stringstream text;
  text << std::ifstream(path).rdbuf();
  return text.str();
}

std::string jobMessage(const JobOptions &job)
{
  try {
    runCharacterisation(job);
  } catch (const std::exception &error) {
    return error.what();
  }
  return "";
}

// ---------------------------------------------------------------------------

TEST(Job, DecksLoadTheCornerProcess)
{
  JobOptions job = inverterJob("ss", "ss_025C_1v60,ss_025C_1v40");
  job.decks_only = true;
  EXPECT_EQ(runCharacterisation(job), 0);
  std::string models = ".lib \"" + job.models + "\" ";
  for (const char *deck : {"cell.sp", "chain.sp"}) {
    std::string text = fileText(fs::path(job.run_folder) / deck);
    EXPECT_NE(text.find(models + "ss\n"), std::string::npos) << deck;
    EXPECT_EQ(text.find(models + "tt"), std::string::npos) << deck;
  }
  EXPECT_FALSE(fs::exists(fs::path(job.run_folder) / "chain.log"));
}

// Design review R9: the characteriser's own decks keep only the vectors that
// it measures.
TEST(Job, DecksSaveOnlyMeasuredVectors)
{
  JobOptions job = inverterJob("saves", "tt_025C_1v80");
  job.decks_only = true;
  runCharacterisation(job);
  for (const auto &[deck, expected] :
       {std::pair<const char *, const char *>{"cell.sp", ".save p_a vp_a#branch p_y"},
        std::pair<const char *, const char *>{"chain.sp", ".save c1 c5"}}) {
    std::stringstream text(fileText(fs::path(job.run_folder) / deck));
    std::vector<std::string> saves;
    for (std::string line; std::getline(text, line);) {
      EXPECT_EQ(line.find("save all"), std::string::npos) << deck << ": " << line;
      if (line.rfind(".save", 0) == 0 || line.rfind("save", 0) == 0)
        saves.push_back(line);
    }
    ASSERT_EQ(saves.size(), 1u) << deck;
    EXPECT_EQ(saves[0], expected) << deck;
  }
}

// The harness itself: a cell that settles is written
TEST(Job, BehaviouralInverterIsWritten)
{
  JobOptions job = behaviouralJob("test_inv_1");
  EXPECT_EQ(runCharacterisation(job), 0);
  fs::path fragment = fs::path(job.library_folder) / "tt_025C_1v80" / "test_inv_1.lib";
  ASSERT_TRUE(fs::exists(fragment));
  EXPECT_NE(fileText(fragment).find("cell_rise"), std::string::npos);
}

// An output that has not reached its rail after the last window doubling
// fails its point, and the cell is left out at that corner.
TEST(Job, UnsettledOutputFailsItsPoint)
{
  JobOptions job = behaviouralJob("test_slow_1");
  EXPECT_EQ(runCharacterisation(job), 1);
  fs::path folder = fs::path(job.library_folder) / "tt_025C_1v80";
  EXPECT_FALSE(fs::exists(folder / "test_slow_1.lib"));
  std::string record = fileText(folder / "test_slow_1.fail");
  EXPECT_NE(record.find("not settled after 2 window doublings"), std::string::npos) << record;
}

// Each edge runs until its output has settled, in a window from its measured
// neighbour. At the first point, which has no neighbour, test_late_1 settles
// just past the first window (its 30 kOhm output is 5 kOhm past the least
// that doubles, and 60 kOhm doubles twice), so both of its edges double
// their window once and every other edge takes one transient; test_inv_1
// doubles none.
TEST(Job, WindowDoublesOnceJustPastTheFirstWindow)
{
  for (const char *cell : {"test_inv_1", "test_late_1"}) {
    JobOptions job = behaviouralJob(cell, std::string(cell) + "_window");
    EXPECT_EQ(runCharacterisation(job), 0) << cell;
    nlohmann::json summary =
      nlohmann::json::parse(fileText(fs::path(job.run_folder) / "summary.json"));
    const nlohmann::json &corner = summary.at("corners").at(0);
    int points = corner.at("arcs").at(0).at("points").get<int>();
    int transients = corner.at("cost").at("grid").at("transients").get<int>() +
                     corner.at("cost").at("check").at("transients").get<int>();
    int doublings = std::string(cell) == "test_late_1" ? 2 : 0;
    EXPECT_EQ(transients, 2 * points + doublings) << cell << ": " << points << " points";
  }
}

// An output that does not start at its rail in the operating point, and
// never switches, fails its point.
TEST(Job, StuckOutputFailsItsPoint)
{
  JobOptions job = behaviouralJob("test_stuck_1");
  EXPECT_EQ(runCharacterisation(job), 1);
  fs::path folder = fs::path(job.library_folder) / "tt_025C_1v80";
  std::string record = fileText(folder / "test_stuck_1.fail");
  EXPECT_NE(record.find("off its rail, in the operating point"), std::string::npos) << record;
}

TEST(Job, MixedProcessesRefused)
{
  JobOptions job = inverterJob("mixed", "tt_025C_1v80,ss_025C_1v40");
  job.decks_only = true;
  EXPECT_NE(jobMessage(job).find("must share a process"), std::string::npos);
}

// A library path below a plain file cannot be created; the job must stop
// before its first simulation.
TEST(Job, UnwritableLibraryFolderFailsEarly)
{
  JobOptions job = inverterJob("unwritable", "tt_025C_1v80");
  fs::path blocker = fs::path(job.library_folder).parent_path() / "plain_file";
  std::ofstream(blocker) << "not a folder\n";
  job.library_folder = (blocker / "lib").string();
  std::string message = jobMessage(job);
  EXPECT_NE(message.find("cannot create output folder"), std::string::npos) << message;
  EXPECT_NE(message.find((blocker / "lib" / "tt_025C_1v80").string()), std::string::npos)
    << message;
  EXPECT_FALSE(fs::exists(fs::path(job.run_folder) / "chain.log"));
  EXPECT_FALSE(fs::exists(fs::path(job.run_folder) / "summary.json"));
}

TEST(Job, UnwritableRunFolderFailsEarly)
{
  JobOptions job = inverterJob("unwritable_run", "tt_025C_1v80");
  fs::path blocker = fs::path(job.run_folder).parent_path() / "plain_file";
  std::ofstream(blocker) << "not a folder\n";
  job.run_folder = (blocker / "run").string();
  EXPECT_NE(jobMessage(job).find("cannot create output folder"), std::string::npos);
  EXPECT_FALSE(fs::exists(fs::path(job.library_folder) / "tt_025C_1v80"));
}

// ---------------------------------------------------------------------------
// inverter chain and its k estimate

json readSummary(const JobOptions &job)
{
  std::ifstream in(fs::path(job.run_folder) / "summary.json");
  return json::parse(in);
}

// The chain of test_supply_inv_1 is about 2000 times slower at 0.9 V. With
// the estimate its first window is 2 us; from 1 ns, six doublings (64 ns) do
// not reach its settling, so the corner fails.
TEST(JobChain, SyntheticFactorOf2000NeedsItsEstimate)
{
  JobOptions job = behaviouralJob("test_inv_1", "chain_2000");
  job.chain_template = casePath("test_supply_inv_1.lib");
  job.corners = {"tt_025C_0v90"};
  job.settle_doublings = 6;
  job.chain_only = true;
  fs::path estimates = fs::path(job.run_folder).parent_path() / "k.csv";
  std::ofstream(estimates) << "corner,k\ntt_025C_0v90,2000\n";
  job.k_estimates = estimates.string();
  EXPECT_EQ(runCharacterisation(job), 0);
  json summary = readSummary(job);
  const json &stage = summary.at("chain").at("corners").at("tt_025C_0v90");
  EXPECT_DOUBLE_EQ(stage.at("k_estimate").get<double>(), 2000.0);
  EXPECT_NEAR(stage.at("first_window_s").get<double>(), 2e-6, 1e-15);
  double k = summary.at("corners").at(0).at("k").get<double>();
  EXPECT_GT(k, 1000.0);
  EXPECT_LT(k, 4000.0);
  EXPECT_FALSE(fs::exists(fs::path(job.run_folder) / "ngspice.log"));

  job.k_estimates.clear();
  EXPECT_EQ(runCharacterisation(job), 1);
  json failed = readSummary(job);
  EXPECT_EQ(failed.at("corners").at(0).at("status"), "failed");
  std::string reason = failed.at("corners").at(0).at("failure").get<std::string>();
  EXPECT_NE(reason.find("not settled after 6 window doublings"), std::string::npos) << reason;
}

// Within one job a corner without a given estimate starts from the k of the
// corner before it.
TEST(JobChain, EstimateFromThePreviousCorner)
{
  JobOptions job = behaviouralJob("test_inv_1", "chain_previous");
  job.chain_template = casePath("test_supply_inv_1.lib");
  job.corners = {"tt_025C_1v80", "tt_025C_1v35", "tt_025C_0v90"};
  job.settle_doublings = 6;
  job.chain_only = true;
  EXPECT_EQ(runCharacterisation(job), 0);
  json chain = readSummary(job).at("chain").at("corners");
  EXPECT_DOUBLE_EQ(chain.at("tt_025C_1v80").at("k_estimate").get<double>(), 1.0);
  double middle = chain.at("tt_025C_1v35").at("stage_delay_s").get<double>() /
                  readSummary(job).at("chain").at("nominal_stage_delay_s").get<double>();
  EXPECT_NEAR(chain.at("tt_025C_0v90").at("k_estimate").get<double>(), middle, 1e-9 * middle);
  EXPECT_GT(middle, 20.0);
}

TEST(JobChain, MissingOrGarbledEstimateFailsBeforeAnyRun)
{
  JobOptions job = behaviouralJob("test_inv_1", "chain_missing");
  job.corners = {"tt_025C_0v90", "tt_025C_0v80"};
  fs::path folder = fs::path(job.run_folder).parent_path();
  std::ofstream(folder / "short.csv") << "corner,k\ntt_025C_0v90,26.1\n";
  job.k_estimates = (folder / "short.csv").string();
  EXPECT_EQ(jobMessage(job), job.k_estimates + ": no k estimate for tt_025C_0v80");
  EXPECT_FALSE(fs::exists(fs::path(job.run_folder) / "chain.log"));

  job.k_estimates = (folder / "absent.csv").string();
  EXPECT_EQ(jobMessage(job), job.k_estimates + ": cannot read the k estimates");
}

TEST(KEstimates, FileIsRead)
{
  fs::path folder = sourcePath("build/check/job/k_estimates");
  fs::create_directories(folder);
  std::string path = (folder / "good.csv").string();
  std::ofstream(path) << "# k of the previous ladder step\ncorner,k\n\ntt_025C_0v90,26.1\n"
                         "tt_025C_0v70,449\r\n";
  auto estimates = readKEstimates(path);
  ASSERT_EQ(estimates.size(), 2u);
  EXPECT_DOUBLE_EQ(estimates.at("tt_025C_0v90"), 26.1);
  EXPECT_DOUBLE_EQ(estimates.at("tt_025C_0v70"), 449.0);
}

TEST(KEstimates, GarbledFilesFailNamingTheLine)
{
  fs::path folder = sourcePath("build/check/job/k_estimates");
  fs::create_directories(folder);
  auto message = [&](const std::string &text) {
    std::string path = (folder / "bad.csv").string();
    std::ofstream(path) << text;
    try {
      readKEstimates(path);
    } catch (const CornerError &error) {
      std::string what = error.what();
      return what.substr(what.find("bad.csv"));
    }
    return std::string("no error");
  };
  EXPECT_EQ(message("tt_025C_0v90,26.1\n"),
            "bad.csv:1: header 'tt_025C_0v90,26.1' is not 'corner,k'");
  EXPECT_EQ(message(""), "bad.csv: no 'corner,k' header");
  EXPECT_EQ(message("corner,k\ntt_025C_0v90 26.1\n"),
            "bad.csv:2: 'tt_025C_0v90 26.1' is not 'corner,k'");
  EXPECT_EQ(message("corner,k\ntt_025C_0v90,26.1,3\n"),
            "bad.csv:2: 'tt_025C_0v90,26.1,3' is not 'corner,k'");
  EXPECT_EQ(message("corner,k\ntt_025C_0v90,26.1x\n"),
            "bad.csv:2: k '26.1x' of tt_025C_0v90 is not a positive number");
  EXPECT_EQ(message("corner,k\ntt_025C_0v90,0\n"),
            "bad.csv:2: k '0' of tt_025C_0v90 is not a positive number");
  EXPECT_EQ(message("corner,k\ntt_025C_0v90,-3\n"),
            "bad.csv:2: k '-3' of tt_025C_0v90 is not a positive number");
  EXPECT_EQ(message("corner,k\ntt_025C_0v90,nan\n"),
            "bad.csv:2: k 'nan' of tt_025C_0v90 is not a positive number");
  EXPECT_EQ(message("corner,k\ntt_025C_0v90,\n"),
            "bad.csv:2: k '' of tt_025C_0v90 is not a positive number");
  EXPECT_EQ(message("corner,k\ntt_025C_0v90,2\ntt_025C_0v90,3\n"),
            "bad.csv:3: tt_025C_0v90 is given twice");
  EXPECT_EQ(message("corner,k\nnokit_025C_0v90,2\n").rfind("bad.csv:2: ", 0), 0u);
}

// 1 ns at nominal, times the estimate: 2 us at a synthetic k of 2000
TEST(KEstimates, ChainFirstWindow)
{
  EXPECT_NEAR(chainFirstWindow(1.0), 1e-9, 1e-21);
  EXPECT_NEAR(chainFirstWindow(2000.0), 2e-6, 1e-18);
  EXPECT_NEAR(chainFirstWindow(0.8), 0.8e-9, 1e-21);
  EXPECT_THROW(chainFirstWindow(0.0), CornerError);
  EXPECT_THROW(chainFirstWindow(-1.0), CornerError);
  EXPECT_THROW(chainFirstWindow(std::nan("")), CornerError);
}

} // namespace
} // namespace acvex
