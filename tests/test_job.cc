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

#include "char/corner.h"
#include "char/job.h"
#include "liberty/header.h"
#include "paths.h"

namespace acvex {
namespace {

namespace fs = std::filesystem;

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
JobOptions behaviouralJob(const std::string &cell)
{
  JobOptions job = inverterJob(cell, "tt_025C_1v80");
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

} // namespace
} // namespace acvex
