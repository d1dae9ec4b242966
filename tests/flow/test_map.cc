// ============================================================================
// test_map.cc  mapping check of the written libraries
// ============================================================================

#include <gtest/gtest.h>

#include <algorithm>
#include <filesystem>
#include <iostream>

#include "char/corner.h"
#include "map/mapcheck.h"

using namespace acvex;

namespace fs = std::filesystem;

namespace {

const std::string source_dir = ACVEX_SOURCE_DIR;

// build/lib/SET/CORNER.lib; the head and per-cell fragments under
// build/lib are not libraries.
std::vector<fs::path> setLibraries()
{
  std::vector<fs::path> libraries;
  fs::path root = source_dir + "/build/lib";
  if (!fs::is_directory(root))
    return libraries;
  for (const auto &folder : fs::directory_iterator(root)) {
    if (!folder.is_directory() || folder.path().filename() == "head")
      continue;
    for (const auto &file : fs::directory_iterator(folder.path())) {
      if (file.path().extension() != ".lib")
        continue;
      try {
        Corner::parse(file.path().stem().string());
      }
      catch (const CornerError &) {
        continue;
      }
      libraries.push_back(file.path());
    }
  }
  std::sort(libraries.begin(), libraries.end());
  return libraries;
}

} // namespace

TEST(MapFlow, EveryWrittenLibraryMaps)
{
  std::vector<fs::path> libraries = setLibraries();
  ASSERT_FALSE(libraries.empty()) << "no build/lib/SET/CORNER.lib; run make datapath first";

  for (const fs::path &library : libraries) {
    MapOptions options;
    options.library = library.string();
    options.out_folder = source_dir + "/build/check/map/" +
                         library.parent_path().filename().string() + "/" +
                         library.stem().string();
    options.rtl_folder = source_dir + "/rtl";
    options.script = source_dir + "/synth/map.ys";
    options.equiv_script = source_dir + "/synth/equiv.ys";
    try {
      MapResult result = runMapCheck(options);
      ASSERT_FALSE(result.designs.empty()) << library;
      for (const DesignCount &design : result.designs)
        std::cout << formatMapLine(result, design) << '\n';
    }
    catch (const MapError &error) {
      ADD_FAILURE() << error.what();
    }
  }
}
