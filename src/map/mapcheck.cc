// ============================================================================
// mapcheck.cc  Yosys mapping check of written libraries
// ============================================================================

#include "map/mapcheck.h"

#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <filesystem>
#include <fstream>
#include <map>
#include <regex>
#include <sstream>

#include "liberty/reader.h"
#include "map/process.h"
#include "map/script.h"

namespace acvex {

namespace fs = std::filesystem;

namespace {

std::string readText(const std::string &path)
{
  std::ifstream stream(path, std::ios::binary);
  if (!stream)
    throw MapError(path + ": cannot read");
  std::stringstream buffer;
  buffer << stream.rdbuf();
  return buffer.str();
}

// What a tool added to its log after the log held before.
std::string appendedText(const std::string &path, const std::string &before)
{
  std::string text = readText(path);
  if (text.size() < before.size())
    throw MapError(path + ": log is shorter after the run than before it");
  return text.substr(before.size());
}

int countLines(const std::string &text)
{
  int lines = 0;
  for (char c : text)
    if (c == '\n')
      lines++;
  return lines;
}

std::vector<std::string> splitLines(const std::string &text)
{
  std::vector<std::string> lines;
  std::istringstream stream(text);
  std::string line;
  while (std::getline(stream, line)) {
    if (!line.empty() && line.back() == '\r')
      line.pop_back();
    lines.push_back(line);
  }
  return lines;
}

std::string formatArea(double area)
{
  char text[32];
  std::snprintf(text, sizeof text, "%.2f", area);
  return text;
}

std::string locate(const std::string &file, int line)
{
  return file + ":" + std::to_string(line);
}

// Part of the cell name after the kit prefix (inv_1 for
// sky130_fd_sc_hd__inv_1).
std::string shortCellName(const std::string &name)
{
  size_t separator = name.rfind("__");
  return separator == std::string::npos ? name : name.substr(separator + 2);
}

bool holdsOutputFunction(const LibertyGroup &group)
{
  for (const auto &child : group.groups) {
    if (child->type == "bus" || child->type == "bundle") {
      if (holdsOutputFunction(*child))
        return true;
      continue;
    }
    if (child->type != "pin")
      continue;
    const LibertyAttribute *direction = child->findAttribute("direction");
    const LibertyAttribute *function = child->findAttribute("function");
    if (direction && !direction->values.empty() && direction->values.front() == "output" &&
        function)
      return true;
  }
  return false;
}

// Yosys and ABC split their command lines at blanks.
void requirePlainPath(const std::string &path, const std::string &what)
{
  if (path.empty())
    throw MapError(what + " has no path");
  if (path.find_first_of(" \t\n\"'{};") != std::string::npos)
    throw MapError(what + " path '" + path + "' holds a blank, quote, brace or semicolon, "
                   "which Yosys and ABC cannot take");
}

// Yosys's abc hangs where TERM is unset or dumb and TMPDIR is long, and it
// keeps a cache of libraries under TMPDIR that outlives a rewrite of the
// library file (a cell removed from a library at the same path was still
// mapped). Every check therefore runs with a short scratch TMPDIR of its own.
class ScratchFolder
{
public:
  ScratchFolder()
  {
    char name[] = "/tmp/acvex-map-XXXXXX";
    if (!mkdtemp(name))
      throw MapError(std::string("cannot create a scratch folder under /tmp: ") +
                     std::strerror(errno));
    path_ = name;
  }
  ~ScratchFolder()
  {
    std::error_code error;
    fs::remove_all(path_, error);
  }
  ScratchFolder(const ScratchFolder &) = delete;
  ScratchFolder &operator=(const ScratchFolder &) = delete;

  std::map<std::string, std::string> environment() const
  {
    return {{"TMPDIR", path_}, {"TERM", "xterm"}};
  }

private:
  std::string path_;
};

} // namespace

// ----------------------------------------------------------------------------
// library cells

MappingLibrary MappingLibrary::read(const std::string &path)
{
  std::unique_ptr<LibertyGroup> group;
  try {
    group = readLibertyFile(path);
  }
  catch (const LibertyError &error) {
    throw MapError(error.what());
  }

  MappingLibrary library;
  library.path_ = path;
  for (const LibertyGroup *cell_group : group->groupsOfType("cell")) {
    if (cell_group->names.empty() || cell_group->names.front().empty())
      throw MapError(locate(path, cell_group->line) + ": cell group without a name");

    LibraryCell cell;
    cell.name = cell_group->names.front();
    cell.line = cell_group->line;
    cell.flip_flop = cell_group->findGroup("ff") || cell_group->findGroup("ff_bank");
    cell.sequential = cell.flip_flop || cell_group->findGroup("latch") ||
                      cell_group->findGroup("latch_bank") ||
                      cell_group->findGroup("statetable") ||
                      cell_group->findAttribute("clock_gating_integrated_cell");
    cell.combinational = !cell.sequential && holdsOutputFunction(*cell_group);

    if (const LibertyAttribute *area = cell_group->findAttribute("area")) {
      if (area->values.size() != 1 || !parseLibertyNumber(area->values.front(), cell.area))
        throw MapError(locate(path, area->line) + ": cell " + cell.name +
                       " has an area that is not one number");
      cell.has_area = true;
    }

    if (library.cells_.count(cell.name))
      throw MapError(locate(path, cell.line) + ": cell " + cell.name + " is defined twice");
    library.cells_[cell.name] = cell;
  }
  return library;
}

const LibraryCell *MappingLibrary::findCell(const std::string &name) const
{
  auto found = cells_.find(name);
  return found == cells_.end() ? nullptr : &found->second;
}

int MappingLibrary::combinationalCount() const
{
  int count = 0;
  for (const auto &[name, cell] : cells_)
    count += cell.combinational;
  return count;
}

int MappingLibrary::sequentialCount() const
{
  int count = 0;
  for (const auto &[name, cell] : cells_)
    count += cell.sequential;
  return count;
}

bool MappingLibrary::hasFlipFlop() const
{
  for (const auto &[name, cell] : cells_)
    if (cell.flip_flop)
      return true;
  return false;
}

// ----------------------------------------------------------------------------
// tool output

std::optional<LogLine> findYosysProblem(const std::string &text, int first_line)
{
  int number = first_line;
  for (const std::string &line : splitLines(text)) {
    if (line.find("Warning:") != std::string::npos || line.find("ERROR") != std::string::npos ||
        line.find("Error:") != std::string::npos)
      return LogLine{number, line};
    number++;
  }
  return std::nullopt;
}

int checkAbcRead(const std::string &text, const std::string &library,
                 const std::string &log_name, int first_line)
{
  static const std::regex library_line("^Library \"[^\"]*\" from \"[^\"]*\" has ([0-9]+) cells");
  static const std::regex problem("\\b(warning|error)s?\\b", std::regex::icase);
  int cells = -1;
  int number = first_line;
  for (const std::string &line : splitLines(text)) {
    std::smatch match;
    if (std::regex_search(line, match, library_line))
      cells = std::stoi(match[1]);
    else if (line.rfind("======== ABC command line", 0) != 0 &&
             std::regex_search(line, problem))
      throw MapError(library + ": ABC read_lib: " + locate(log_name, number) + ": " + line);
    number++;
  }
  if (cells < 0)
    throw MapError(library + ": ABC read_lib printed no 'Library ... has N cells' line; see " +
                   log_name);
  if (cells == 0)
    throw MapError(library + ": ABC read_lib found no cell that it can use; see " + log_name);
  return cells;
}

// ----------------------------------------------------------------------------
// netlist

DesignCount countNetlistCells(const nlohmann::json &netlist, const std::string &top,
                              const std::vector<const MappingLibrary *> &libraries,
                              const std::string &netlist_path)
{
  std::string library_names;
  for (const MappingLibrary *library : libraries)
    library_names += (library_names.empty() ? "" : " or ") + library->path();

  DesignCount count;
  count.design = top;
  try {
    const nlohmann::json &modules = netlist.at("modules");
    auto module = modules.find(top);
    if (module == modules.end())
      throw MapError(netlist_path + ": no module " + top);
    auto cells = module->find("cells");
    if (cells != module->end()) {
      for (const auto &[instance, cell] : cells->items()) {
        std::string type = cell.at("type").get<std::string>();
        const MappingLibrary *owner = nullptr;
        const LibraryCell *library_cell = nullptr;
        for (const MappingLibrary *library : libraries) {
          library_cell = library->findCell(type);
          if (library_cell) {
            owner = library;
            break;
          }
        }
        if (!library_cell) {
          std::string kind = type.rfind("$", 0) == 0 ? " (a Yosys internal cell left unmapped)"
                                                     : "";
          throw MapError(netlist_path + ": module " + top + " instance " + instance +
                         " is a " + type + kind + ", which is not a cell of " + library_names);
        }
        if (!library_cell->has_area)
          throw MapError(locate(owner->path(), library_cell->line) + ": cell " + type +
                         " has no area");
        count.cells[type]++;
        count.total++;
        count.area += library_cell->area;
      }
    }
  }
  catch (const nlohmann::json::exception &error) {
    throw MapError(netlist_path + ": " + error.what());
  }
  if (count.total == 0)
    throw MapError(netlist_path + ": module " + top + " holds no cell");
  return count;
}

double findStatArea(const std::string &text, const std::string &top,
                    const std::string &log_name, int first_line)
{
  const std::regex area_line("^ *Chip area for module '\\\\?" + top + "': *([^ ]+) *$");
  bool found = false;
  double area = 0.0;
  int number = first_line;
  for (const std::string &line : splitLines(text)) {
    std::smatch match;
    if (std::regex_search(line, match, area_line)) {
      if (!parseLibertyNumber(match[1], area))
        throw MapError(locate(log_name, number) + ": stat area '" + match[1].str() +
                       "' is not a number");
      found = true;
    }
    number++;
  }
  if (!found)
    throw MapError(log_name + ": no stat chip area for module " + top + " after line " +
                   std::to_string(first_line));
  return area;
}

void checkEquivalenceLog(const std::string &text, const std::string &design,
                         const std::string &log_name, int first_line)
{
  if (std::optional<LogLine> problem = findYosysProblem(text, first_line))
    throw MapError(locate(log_name, problem->number) + ": " + design + ": " + problem->text);
  int number = first_line;
  bool proven = false;
  for (const std::string &line : splitLines(text)) {
    if (line.find("FAIL") != std::string::npos)
      throw MapError(locate(log_name, number) + ": " + design + " differs from its RTL: " +
                     line);
    proven = proven || line.find("Induction step proven: SUCCESS!") != std::string::npos;
    number++;
  }
  if (proven)
    return;
  throw MapError(log_name + ": " + design + ": no induction proof after line " +
                 std::to_string(first_line) + ", so its equivalence with the RTL is undecided");
}

// ----------------------------------------------------------------------------
// whole check

namespace {

struct DesignPlan
{
  std::string top;
  std::string logic_library;
  std::string register_library;
};

void readWithAbc(const MappingLibrary &library, const MapOptions &options,
                 const ScratchFolder &scratch, const std::string &log_path)
{
  std::string before = readText(log_path);
  ChildResult run = runChild({options.yosys_abc, "-c", "read_lib " + library.path()},
                             scratch.environment(), log_path, options.time_limit);
  std::string text = appendedText(log_path, before);
  int first_line = countLines(before) + 1;
  if (!run.passed()) {
    std::string message = library.path() + ": yosys-abc read_lib " + run.describe();
    if (text.empty())
      message += " with no output";
    throw MapError(message + "; see " + log_path);
  }
  checkAbcRead(text, library.path(), log_path, first_line);
}

ScriptTemplate readScript(const std::string &path)
{
  try {
    return ScriptTemplate::readFile(path);
  }
  catch (const ScriptError &error) {
    throw MapError(error.what());
  }
}

struct ScriptRun
{
  std::string text;
  int first_line = 0;
};

// Fills a script template, runs it through Yosys and returns what the run
// added to the log. A failed run or a warning or error line throws.
ScriptRun runYosysScript(const ScriptTemplate &script,
                         const std::map<std::string, std::string> &fields,
                         const std::string &script_path, const std::string &log_path,
                         const std::string &subject, const MapOptions &options,
                         const ScratchFolder &scratch)
{
  std::string filled;
  try {
    filled = script.fill(fields);
  }
  catch (const ScriptError &error) {
    throw MapError(error.what());
  }
  std::ofstream script_file(script_path);
  script_file << filled;
  script_file.close();
  if (!script_file)
    throw MapError(script_path + ": cannot write");

  std::string before = readText(log_path);
  ChildResult run = runChild({options.yosys, "-s", script_path}, scratch.environment(), log_path,
                             options.time_limit);
  ScriptRun result{appendedText(log_path, before), countLines(before) + 1};
  std::optional<LogLine> problem = findYosysProblem(result.text, result.first_line);
  if (!run.passed()) {
    std::string message = subject + " " + run.describe();
    if (problem)
      message += ", " + locate(log_path, problem->number) + ": " + problem->text;
    else
      message += "; see " + log_path;
    throw MapError(message);
  }
  if (problem)
    throw MapError(subject + ": " + locate(log_path, problem->number) + ": " + problem->text);
  return result;
}

DesignCount mapDesign(const DesignPlan &plan, const ScriptTemplate &script,
                      const ScriptTemplate &equiv_script,
                      const std::vector<const MappingLibrary *> &libraries,
                      const MapOptions &options, const ScratchFolder &scratch)
{
  const std::string &out = options.out_folder;
  std::string rtl = options.rtl_folder + "/" + plan.top + ".v";
  std::string json_path = out + "/" + plan.top + ".json";
  std::string verilog_path = out + "/" + plan.top + ".v";
  if (!fs::is_regular_file(rtl))
    throw MapError(rtl + ": cannot read the design");
  requirePlainPath(rtl, "design");
  fs::remove(json_path);
  fs::remove(verilog_path);

  // mapping
  std::string subject = options.library + ": yosys mapping " + plan.top;
  ScriptRun run = runYosysScript(script,
                                 {{"logic_lib", plan.logic_library},
                                  {"register_lib", plan.register_library},
                                  {"rtl", rtl},
                                  {"top", plan.top},
                                  {"json", json_path},
                                  {"verilog", verilog_path}},
                                 out + "/" + plan.top + ".ys", out + "/yosys.log", subject,
                                 options, scratch);

  // netlist
  if (!fs::is_regular_file(json_path))
    throw MapError(subject + ": Yosys wrote no netlist " + json_path);
  nlohmann::json netlist;
  try {
    netlist = nlohmann::json::parse(readText(json_path));
  }
  catch (const nlohmann::json::exception &error) {
    throw MapError(json_path + ": " + error.what());
  }
  DesignCount count = countNetlistCells(netlist, plan.top, libraries, json_path);

  double stat_area = findStatArea(run.text, plan.top, out + "/yosys.log", run.first_line);
  if (std::abs(stat_area - count.area) > 1e-4 * std::max(1.0, count.area))
    throw MapError(subject + ": stat reports " + formatArea(stat_area) +
                   " um2, but the Liberty areas of the netlist's cells add up to " +
                   formatArea(count.area) + " um2");

  // equivalence
  if (!fs::is_regular_file(verilog_path))
    throw MapError(subject + ": Yosys wrote no netlist " + verilog_path);
  std::string equiv_log = out + "/equiv.log";
  ScriptRun proof = runYosysScript(equiv_script,
                                   {{"logic_lib", plan.logic_library},
                                    {"register_lib", plan.register_library},
                                    {"rtl", rtl},
                                    {"top", plan.top},
                                    {"verilog", verilog_path}},
                                   out + "/" + plan.top + "_equiv.ys", equiv_log,
                                   options.library + ": equivalence of " + plan.top, options,
                                   scratch);
  checkEquivalenceLog(proof.text, plan.top, equiv_log, proof.first_line);
  return count;
}

} // namespace

MapResult runMapCheck(const MapOptions &options)
{
  MapResult result;
  result.library = options.library;
  result.logic_library = options.logic_library;
  const std::string &out = options.out_folder;
  requirePlainPath(out, "output folder");

  // output folder
  std::string summary_path = out + "/summary.json";
  std::string yosys_log = out + "/yosys.log";
  std::string abc_log = out + "/abc.log";
  try {
    fs::create_directories(out);
    fs::remove(summary_path);
  }
  catch (const fs::filesystem_error &error) {
    throw MapError(out + ": " + error.what());
  }
  std::string equiv_log = out + "/equiv.log";
  std::ofstream(yosys_log, std::ios::trunc).close();
  std::ofstream(abc_log, std::ios::trunc).close();
  std::ofstream(equiv_log, std::ios::trunc).close();
  if (!fs::is_regular_file(yosys_log) || !fs::is_regular_file(abc_log) ||
      !fs::is_regular_file(equiv_log))
    throw MapError(out + ": cannot write the logs");

  // libraries and designs
  MappingLibrary library = MappingLibrary::read(options.library);
  requirePlainPath(options.library, "library");
  if (library.cells().empty())
    throw MapError(options.library + ": holds no cell");

  // logic library
  // A registers-only library takes its logic from --logic-lib.
  if (options.designs.empty())
    throw MapUsageError("no design to map");
  std::optional<MappingLibrary> logic;
  std::string logic_library = options.library;
  if (library.combinationalCount() > 0) {
    if (!options.logic_library.empty())
      throw MapUsageError("--logic-lib is only for a library without combinational cells, "
                          "and " + options.library + " holds " +
                          std::to_string(library.combinationalCount()));
  }
  else {
    if (options.logic_library.empty())
      throw MapUsageError(options.library + " holds only registers, so its mapping needs "
                          "--logic-lib with the logic library of the same corner");
    logic = MappingLibrary::read(options.logic_library);
    requirePlainPath(options.logic_library, "logic library");
    if (logic->combinationalCount() == 0)
      throw MapError(options.logic_library + ": the logic library holds no combinational cell");
    logic_library = options.logic_library;
  }
  std::vector<const MappingLibrary *> libraries = {&library};
  if (logic)
    libraries.push_back(&*logic);

  // ABC reads
  // ABC refuses a library without combinational cells outright, so only the
  // libraries that the logic mapping uses are read.
  ScratchFolder scratch;
  if (library.combinationalCount() > 0)
    readWithAbc(library, options, scratch, abc_log);
  else
    result.notes.push_back(options.library + ": ABC read skipped, the library holds no "
                           "combinational cell");
  if (logic)
    readWithAbc(*logic, options, scratch, abc_log);

  // Yosys mapping
  // Every design holds registers, so the library must hold a flip-flop.
  if (!library.hasFlipFlop())
    throw MapError(options.library + ": holds no flip-flop, so the registered designs "
                   "cannot be mapped onto it");
  std::vector<DesignPlan> plans;
  for (const std::string &design : options.designs)
    plans.push_back({design, logic_library, options.library});
  ScriptTemplate script = readScript(options.script);
  ScriptTemplate equiv_script = readScript(options.equiv_script);
  for (const DesignPlan &plan : plans)
    result.designs.push_back(mapDesign(plan, script, equiv_script, libraries, options, scratch));

  // summary
  std::string part = summary_path + ".part";
  std::ofstream summary(part);
  summary << mapSummary(result).dump(2) << '\n';
  summary.close();
  std::error_code error;
  if (summary)
    fs::rename(part, summary_path, error);
  if (!summary || error)
    throw MapError(summary_path + ": cannot write");
  return result;
}

nlohmann::json mapSummary(const MapResult &result)
{
  nlohmann::json summary;
  summary["library"] = result.library;
  if (!result.logic_library.empty())
    summary["logic_library"] = result.logic_library;
  summary["notes"] = result.notes;
  summary["designs"] = nlohmann::json::array();
  for (const DesignCount &design : result.designs) {
    nlohmann::json entry;
    entry["design"] = design.design;
    entry["cells"] = design.cells;
    entry["cell_count"] = design.total;
    entry["area_um2"] = std::round(design.area * 1e4) / 1e4;
    summary["designs"].push_back(entry);
  }
  return summary;
}

std::string formatMapLine(const MapResult &result, const DesignCount &design)
{
  std::string cells;
  for (const auto &[type, count] : design.cells)
    cells += (cells.empty() ? "" : ", ") + shortCellName(type) + " " + std::to_string(count);
  std::string line = "map: " + result.library + " " + design.design + " " +
                     std::to_string(design.total) + " cells (" + cells + "), area " +
                     formatArea(design.area) + " um2";
  if (!result.logic_library.empty())
    line += ", logic from " + result.logic_library;
  return line;
}

} // namespace acvex
