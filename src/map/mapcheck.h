// ============================================================================
// mapcheck.h  Yosys mapping check of written libraries
// ============================================================================

#pragma once

#include <map>
#include <optional>
#include <stdexcept>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

namespace acvex {

// A failed or undecided mapping check.
class MapError : public std::runtime_error
{
public:
  using std::runtime_error::runtime_error;
};

// The command line lacks something that this library needs.
class MapUsageError : public MapError
{
public:
  using MapError::MapError;
};

struct LibraryCell
{
  std::string name;
  int line = 0;
  bool combinational = false;
  bool sequential = false;
  bool flip_flop = false;
  bool has_area = false;
  double area = 0.0;
};

// Cells of one Liberty file and their kinds.
class MappingLibrary
{
public:
  static MappingLibrary read(const std::string &path);

  const std::string &path() const { return path_; }
  const std::map<std::string, LibraryCell> &cells() const { return cells_; }
  const LibraryCell *findCell(const std::string &name) const;
  int combinationalCount() const;
  int sequentialCount() const;
  bool hasFlipFlop() const;

private:
  std::string path_;
  std::map<std::string, LibraryCell> cells_;
};

struct LogLine
{
  int number = 0;
  std::string text;
};

// First line holding "Warning:", "ERROR" or "Error:", line numbers counted
// from first_line.
std::optional<LogLine> findYosysProblem(const std::string &text, int first_line);

// Judges the output of yosys-abc -c "read_lib LIBRARY" and returns the cell
// count of its Library line. Throws MapError naming the library.
int checkAbcRead(const std::string &text, const std::string &library,
                 const std::string &log_name, int first_line);

struct DesignCount
{
  std::string design;
  std::map<std::string, int> cells;
  int total = 0;
  double area = 0.0;
};

// Cells of module top of a Yosys JSON netlist, each one a cell of one of the
// libraries. Throws MapError naming the cell type otherwise.
DesignCount countNetlistCells(const nlohmann::json &netlist, const std::string &top,
                              const std::vector<const MappingLibrary *> &libraries,
                              const std::string &netlist_path);

// Chip area that stat printed for module top.
double findStatArea(const std::string &text, const std::string &top,
                    const std::string &log_name, int first_line);

struct MapOptions
{
  std::string library;
  std::string logic_library;
  std::string out_folder;
  std::vector<std::string> designs = {"adder8", "xor8"};
  std::string rtl_folder = "rtl";
  std::string script = "synth/map.ys";
  std::string equiv_script = "synth/equiv.ys";
  std::string yosys = "yosys";
  std::string yosys_abc = "yosys-abc";
  double time_limit = 600.0;
};

struct MapResult
{
  std::string library;
  std::string logic_library;
  std::vector<std::string> notes;
  std::vector<DesignCount> designs;
};

// Judges the log of the equivalence script: the proof must have passed.
// Throws MapError naming the design otherwise.
void checkEquivalenceLog(const std::string &text, const std::string &design,
                         const std::string &log_name, int first_line);

// Reads the library, has ABC read it and Yosys map the registered designs,
// judges the netlists and proves each equal to its RTL. Writes
// OUT/DESIGN.v and OUT/DESIGN.json per design, and OUT/summary.json only
// when every step passed.
MapResult runMapCheck(const MapOptions &options);

nlohmann::json mapSummary(const MapResult &result);
std::string formatMapLine(const MapResult &result, const DesignCount &design);

} // namespace acvex
