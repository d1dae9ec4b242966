// ============================================================================
// test_trace_command.cc  acvex trace as a user runs it
// ============================================================================

#include <gtest/gtest.h>

#include <sys/wait.h>

#include <algorithm>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <set>
#include <sstream>

#include "trace/trace.h"

using namespace acvex;
namespace fs = std::filesystem;

namespace {

struct CommandRun
{
  int status = -1;
  std::string errors;
};

// acvex trace with the arguments given, its error text kept
CommandRun trace(const std::string &arguments, const fs::path &folder)
{
  fs::path errors = folder / "errors.txt";
  std::string command = std::string(ACVEX_BINARY) + " trace " + arguments + " > /dev/null 2> " +
                        errors.string();
  int raw = std::system(command.c_str());
  CommandRun run;
  run.status = WIFEXITED(raw) ? WEXITSTATUS(raw) : -1;
  std::ifstream in(errors);
  std::stringstream text;
  text << in.rdbuf();
  run.errors = text.str();
  fs::remove(errors);
  return run;
}

fs::path freshFolder(const std::string &name)
{
  fs::path folder = fs::temp_directory_path() / ("acvex_trace_" + name);
  fs::remove_all(folder);
  fs::create_directories(folder);
  return folder;
}

std::string contents(const fs::path &path)
{
  std::ifstream in(path);
  std::stringstream text;
  text << in.rdbuf();
  return text.str();
}

std::vector<std::string> names(const fs::path &folder)
{
  std::vector<std::string> result;
  for (const fs::directory_entry &entry : fs::directory_iterator(folder))
    result.push_back(entry.path().filename().string());
  std::sort(result.begin(), result.end());
  return result;
}

TEST(TraceCommand, KeepZeroSeed148Fails)
{
  fs::path folder = freshFolder("hang");
  std::string out = (folder / "x.trace").string();
  CommandRun run =
    trace("--kind correlated --unit adder --keep 0 --operations 2 --seed 148 --out " + out,
          folder);
  EXPECT_EQ(run.status, 1) << run.errors;
  EXPECT_NE(run.errors.find("keep 0 and seed 148"), std::string::npos) << run.errors;
  EXPECT_FALSE(fs::exists(folder / "x.trace"));
  EXPECT_TRUE(names(folder).empty());
}

TEST(TraceCommand, TooLargeArgumentsAreRefused)
{
  fs::path folder = freshFolder("large");
  std::string tiled = "--kind tiled --out " + (folder / "t").string() + " ";
  std::string correlated =
    "--kind correlated --unit adder --keep 0.8 --out " + (folder / "c.trace").string() + " ";
  for (const std::string &arguments :
       {tiled + "--width 4294967304", tiled + "--tiles 4294967318",
        tiled + "--permutations 4294967297", correlated + "--operations 4294967298",
        tiled + "--seed 99999999999999999999", correlated + "--keep 0.8abc",
        tiled + "--width 8.5", tiled + "--tiles -3", tiled + "--width 33",
        tiled + "--tiles 257", tiled + "--permutations 1001",
        correlated + "--operations 10000001", correlated + "--keep 1.0001"}) {
    CommandRun run = trace(arguments, folder);
    EXPECT_EQ(run.status, 2) << arguments << ": " << run.errors;
  }
  EXPECT_TRUE(names(folder).empty());
}

TEST(TraceCommand, RerunLeavesNoStaleFiles)
{
  fs::path folder = freshFolder("rerun");
  std::string out = (folder / "set").string();
  ASSERT_EQ(trace("--kind tiled --permutations 5 --out " + out, folder).status, 0);
  ASSERT_EQ(trace("--kind tiled --permutations 3 --out " + out, folder).status, 0);
  EXPECT_EQ(names(out), (std::vector<std::string>{"permutation_1.trace", "permutation_2.trace",
                                                  "permutation_3.trace", "tiled.trace"}));
  int held_out = 0;
  for (const std::string &name : names(out))
    held_out += contents(fs::path(out) / name).find("held_out: yes") != std::string::npos;
  EXPECT_EQ(held_out, 1);
  EXPECT_EQ(names(folder), (std::vector<std::string>{"set"}));

  // A set whose parent folders are new
  fs::path deep = folder / "new" / "deeper" / "set";
  ASSERT_EQ(trace("--kind tiled --permutations 1 --out " + deep.string(), folder).status, 0);
  EXPECT_EQ(names(deep), (std::vector<std::string>{"permutation_1.trace", "tiled.trace"}));
}

TEST(TraceCommand, FailedRunLeavesTheEarlierSetUntouched)
{
  fs::path folder = freshFolder("failed");
  fs::path out = folder / "set";
  // A folder where permutation_2.trace is to go, and nothing else
  fs::create_directories(out / "permutation_2.trace");
  CommandRun run = trace("--kind tiled --permutations 3 --out " + out.string(), folder);
  EXPECT_EQ(run.status, 1) << run.errors;
  EXPECT_NE(run.errors.find("permutation_2.trace"), std::string::npos) << run.errors;
  EXPECT_EQ(names(out), (std::vector<std::string>{"permutation_2.trace"}));

  // The same beside an earlier set
  fs::remove_all(out);
  ASSERT_EQ(trace("--kind tiled --permutations 1 --seed 7 --out " + out.string(), folder).status,
            0);
  std::string tiled = contents(out / "tiled.trace");
  std::string first = contents(out / "permutation_1.trace");
  fs::create_directories(out / "permutation_2.trace");
  EXPECT_EQ(trace("--kind tiled --permutations 3 --out " + out.string(), folder).status, 1);
  EXPECT_EQ(contents(out / "tiled.trace"), tiled);
  EXPECT_EQ(contents(out / "permutation_1.trace"), first);
  EXPECT_EQ(names(folder), (std::vector<std::string>{"set"}));

  // A correlated trace onto a folder
  fs::create_directories(folder / "c.trace");
  EXPECT_EQ(trace("--kind correlated --unit xor --keep 0.8 --out " +
                    (folder / "c.trace").string(),
                  folder)
              .status,
            1);
  EXPECT_EQ(names(folder), (std::vector<std::string>{"c.trace", "set"}));
}

TEST(TraceCommand, KeepWrittenAsGiven)
{
  fs::path folder = freshFolder("keep");
  for (const char *keep : {"0.8125", "0.812"})
    ASSERT_EQ(trace(std::string("--kind correlated --unit adder --keep ") + keep + " --out " +
                      (folder / (std::string(keep) + ".trace")).string(),
                    folder)
                .status,
              0);
  TraceFile first = readTraceFile((folder / "0.8125.trace").string());
  TraceFile second = readTraceFile((folder / "0.812.trace").string());
  EXPECT_EQ(first.value("keep"), "0.8125");
  EXPECT_EQ(second.value("keep"), "0.812");
  EXPECT_NE(writeTraceText(first).substr(0, 120), writeTraceText(second).substr(0, 120));
}

TEST(TraceCommand, TwoTilesTenPermutationsAllDiffer)
{
  fs::path folder = freshFolder("tiles");
  fs::path out = folder / "set";
  ASSERT_EQ(trace("--kind tiled --tiles 2 --permutations 10 --seed 1 --out " + out.string(),
                  folder)
              .status,
            0);
  std::set<std::vector<Operation>> orders{readTraceFile((out / "tiled.trace").string()).operations};
  for (int k = 1; k <= 10; k++)
    EXPECT_TRUE(orders
                  .insert(readTraceFile((out / ("permutation_" + std::to_string(k) + ".trace"))
                                          .string())
                            .operations)
                  .second)
      << "permutation " << k;
  // One tile has no second order
  std::string one = (folder / "one").string();
  CommandRun run = trace("--kind tiled --tiles 1 --permutations 1 --out " + one, folder);
  EXPECT_EQ(run.status, 1);
  EXPECT_FALSE(fs::exists(folder / "one"));
}

TEST(TraceCommand, NarrowWidthRefused)
{
  fs::path folder = freshFolder("narrow");
  std::string out = (folder / "w1.trace").string();
  CommandRun run =
    trace("--kind correlated --unit adder --keep 0.5 --width 1 --out " + out, folder);
  EXPECT_EQ(run.status, 1) << run.errors;
  EXPECT_NE(run.errors.find("kept share"), std::string::npos) << run.errors;
  EXPECT_FALSE(fs::exists(folder / "w1.trace"));
}

} // namespace
