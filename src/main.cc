// ============================================================================
// main.cc  acvex command line
// ============================================================================

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "char/corner.h"
#include "char/job.h"
#include "char/probe.h"
#include "char/probe_job.h"
#include "char/runstats.h"
#include "liberty/header.h"
#include "liberty/merge.h"
#include "liberty/reader.h"
#include "liberty/writer.h"
#include "map/mapcheck.h"
#include "trace/trace.h"
#include "util/text.h"

namespace {

const char *const usage_text =
  "usage: acvex COMMAND [options]\n"
  "\n"
  "  libhead --kit KIT --out HEADER.json\n"
  "      read the kit Liberty tt_025C_1v80 header (thresholds, derate, units)\n"
  "  libhead --header HEADER.json --corner CORNER --out HEAD.lib\n"
  "      write the library group's opening for one corner\n"
  "  char --cell CELL.lib --header HEADER.json --corners C1,C2 --run DIR\n"
  "       --lib DIR --netlist CELL.spice --chain-netlist INV.spice\n"
  "       [--chain-cell inv_1.lib] [--deck decks/cell.sp]\n"
  "       [--chain-deck decks/chain.sp] [--kit KIT] [--k-estimates K.csv]\n"
  "       [--decks-only] [--chain-only] [--step-check] [--registers registers.csv]\n"
  "      characterise one cell at one temperature across its corners;\n"
  "      --registers gives a register's storage node for its state source;\n"
  "      --decks-only writes the filled decks to the run folder and stops,\n"
  "      --chain-only measures k and stops, --step-check runs the first and\n"
  "      last slew rows again at half the step\n"
  "  offgrid --cell CELL.lib --header HEADER.json --corners C1,C2 --run DIR\n"
  "          --library DIR --netlist CELL.spice --chain-netlist INV.spice\n"
  "          [--char-run RUN] [--deck decks/register.sp] [--pending PENDING]\n"
  "          [--seed N] [--points POINTS] [--registers registers.csv]\n"
  "      a register: direct setup, hold and pulse width searches at off-grid\n"
  "      points of its tables in DIR/CORNER.lib, and at the review points of\n"
  "      POINTS, at half the step that the characterisation in RUN settled\n"
  "      (RUN/summary.json) and 0.05 ps resolution, bound 3 ps;\n"
  "      a combinational cell: direct runs at the delay points of POINTS at half\n"
  "      the characteriser's step, bound 5 % or 2 ps; exits 1 on a miss\n"
  "  probe --cell CELL --registers registers.csv --header HEADER.json\n"
  "        --temperature T --run DIR --netlist CELL.spice --chain-netlist INV.spice\n"
  "        [--from V] [--to V] [--deck decks/probe.sp] [--chain-cell inv_1.lib]\n"
  "        [--chain-deck decks/chain.sp] [--cell-deck decks/cell.sp] [--kit KIT]\n"
  "      walk one register down the supply ladder at T (nominal, or V, down\n"
  "      in 0.10 V steps to 0.30 V, or to V) until a step fails to capture;\n"
  "      rows in DIR/probe.csv\n"
  "  vmin --registers registers.csv --header HEADER.json --temperatures T1,T2\n"
  "       --rows A.csv,B.csv --out vmin.csv --corners-mk corners.mk\n"
  "       [--from V] [--to V]\n"
  "      Vmin per temperature from the probe's rows, and the ladders as make\n"
  "      variables\n"
  "  merge --set SET --corner CORNER --head HEAD.lib --fragments DIR\n"
  "        --cells CELL1,CELL2 --pending PENDING --out LIB\n"
  "      one library of a set from its header and the cells' fragments\n"
  "\n"
  "  trace --kind tiled --out DIR [--width 8] [--tiles 22] [--permutations P]\n"
  "        [--seed S]\n"
  "      tiled operand trace and its permutations (the last held out) in DIR\n"
  "  trace --kind correlated --unit adder|xor --keep C --out FILE [--width 8]\n"
  "        [--operations N] [--seed S]\n"
  "      trace whose result bits keep their value with probability C\n"
  "  runstats SUMMARY.json...\n"
  "      jobs, transients, CPU time and peak memory of characterisation jobs\n"
  "  map --lib LIB --out DIR [--logic-lib LIB2] [--designs adder8,xor8]\n"
  "      [--rtl-dir rtl] [--script synth/map.ys] [--equiv-script synth/equiv.ys]\n"
  "      map the registered designs with Yosys and ABC into DIR/DESIGN.v and\n"
  "      DIR/DESIGN.json and prove each equal to its RTL; LIB2 gives the logic\n"
  "      of a registers-only LIB\n"
  "\n"
  "PDK_ROOT locates the kit.\n";

class UsageError : public std::runtime_error
{
public:
  using std::runtime_error::runtime_error;
};

// --name value pairs and bare --flags; every option must be known to the
// command. A flag is stored with the value "yes".
std::map<std::string, std::string> parseOptions(int argc, char **argv,
                                                const std::vector<std::string> &known,
                                                const std::vector<std::string> &flags = {})
{
  std::map<std::string, std::string> options;
  for (int i = 2; i < argc; i++) {
    std::string name = argv[i];
    if (name.rfind("--", 0) != 0)
      throw UsageError("unexpected argument '" + name + "'");
    name = name.substr(2);
    if (std::find(flags.begin(), flags.end(), name) != flags.end()) {
      options[name] = "yes";
      continue;
    }
    if (std::find(known.begin(), known.end(), name) == known.end())
      throw UsageError("unknown option --" + name);
    if (i + 1 >= argc)
      throw UsageError("option --" + name + " needs a value");
    options[name] = argv[++i];
  }
  return options;
}

std::string required(const std::map<std::string, std::string> &options,
                     const std::string &name)
{
  auto found = options.find(name);
  if (found == options.end())
    throw UsageError("missing --" + name);
  return found->second;
}

std::string pdkRoot()
{
  const char *root = std::getenv("PDK_ROOT");
  return root ? root : "";
}

std::vector<std::string> splitList(const std::string &text)
{
  std::vector<std::string> items;
  std::stringstream stream(text);
  std::string item;
  while (std::getline(stream, item, ','))
    if (!item.empty())
      items.push_back(item);
  return items;
}

void writeFile(const std::string &path, const std::string &text)
{
  std::ofstream out(path);
  out << text;
  if (!out)
    throw std::runtime_error("cannot write " + path);
}

nlohmann::json readJson(const std::string &path)
{
  std::ifstream in(path);
  if (!in)
    throw std::runtime_error(path + ": cannot read");
  try {
    return nlohmann::json::parse(in);
  } catch (const nlohmann::json::exception &error) {
    throw std::runtime_error(path + ": " + error.what());
  }
}

// ---------------------------------------------------------------------------

int libhead(int argc, char **argv)
{
  auto options = parseOptions(argc, argv, {"kit", "header", "corner", "out"});
  std::string out = required(options, "out");

  if (options.count("kit")) {
    acvex::Kit kit = acvex::Kit::find(options["kit"], pdkRoot());
    std::string path = kit.libertyFile("tt_025C_1v80");
    acvex::LibertyHeader header = acvex::readLibertyHeaderFile(path);
    writeFile(out, acvex::headerToJson(header).dump(2) + "\n");
    return 0;
  }

  acvex::LibertyHeader header = acvex::headerFromJson(readJson(required(options, "header")));
  acvex::Corner corner = acvex::Corner::parse(required(options, "corner"));
  acvex::LibraryCorner library{corner.name(), corner.vdd, corner.temperature,
                               {{"VPWR", corner.vdd}, {"VGND", 0.0},
                                {"VPB", corner.vdd}, {"VNB", 0.0}}};
  writeFile(out, "/* acvex_" + corner.name() +
                   ": generated by acvex libhead and acvex char from acvex ngspice runs */\n" +
                   acvex::writeLibraryHead(header, library));
  return 0;
}

// Whole number option from `least` to `largest`, parsed whole; anything
// else is a usage error.
std::uint64_t wholeNumber(const std::map<std::string, std::string> &options,
                          const std::string &name, std::uint64_t fallback,
                          std::uint64_t least, std::uint64_t largest)
{
  auto found = options.find(name);
  if (found == options.end())
    return fallback;
  std::uint64_t value = 0;
  if (!acvex::parseWhole(found->second, largest, value) || value < least)
    throw UsageError("--" + name + " takes a whole number from " + std::to_string(least) +
                     " to " + std::to_string(largest) + ", not '" + found->second + "'");
  return value;
}

int characterise(int argc, char **argv, bool offgrid)
{
  std::vector<std::string> known{"cell", "chain-cell", "header", "corners", "run",
                                 "netlist", "chain-netlist", "deck", "chain-deck", "kit",
                                 "k-estimates", "registers"};
  for (const char *name : offgrid ? std::vector<const char *>{"library", "char-run", "pending", "seed",
                                                            "points"}
                                  : std::vector<const char *>{"lib"})
    known.push_back(name);
  auto options = parseOptions(argc, argv, known,
                              offgrid ? std::vector<std::string>{}
                                      : std::vector<std::string>{"decks-only", "chain-only",
                                                                 "step-check"});
  acvex::Kit kit = acvex::Kit::find(options.count("kit") ? options["kit"] : "sky130_fd_sc_hd",
                                    pdkRoot());
  acvex::JobOptions job;
  job.cell_template = required(options, "cell");
  job.chain_template = options.count("chain-cell") ? options["chain-cell"] : "cells/inv_1.lib";
  job.header = required(options, "header");
  job.deck = options.count("deck") ? options["deck"] : "decks/cell.sp";
  job.chain_deck = options.count("chain-deck") ? options["chain-deck"] : "decks/chain.sp";
  job.netlist = required(options, "netlist");
  job.chain_netlist = required(options, "chain-netlist");
  job.kit = options.count("kit") ? options["kit"] : "sky130_fd_sc_hd";
  job.lef = kit.lefFile();
  job.models = kit.modelLibrary();
  job.corners = splitList(required(options, "corners"));
  job.run_folder = required(options, "run");
  job.decks_only = options.count("decks-only") > 0;
  job.chain_only = options.count("chain-only") > 0;
  job.step_check = options.count("step-check") > 0;
  if (options.count("k-estimates"))
    job.k_estimates = options["k-estimates"];
  if (options.count("registers"))
    job.registers = options["registers"];
  if (offgrid) {
    job.library_folder = job.run_folder;
    job.offgrid_library = required(options, "library");
    job.characterisation_run = options.count("char-run") ? options["char-run"] : "";
    job.pending = options.count("pending") ? options["pending"] : "";
    job.review_points = options.count("points") ? options["points"] : "";
    job.offgrid_seed = wholeNumber(options, "seed", 1, 0, ~std::uint64_t{0});
    int failed = acvex::runCharacterisation(job);
    if (failed)
      std::cerr << "acvex offgrid: " << job.cell_template << " missed at " << failed
                << " corner(s)\n";
    return failed ? 1 : 0;
  }
  job.library_folder = required(options, "lib");
  int failed = acvex::runCharacterisation(job);
  if (failed)
    std::cerr << "acvex char: " << job.cell_template << " failed at " << failed
              << " corner(s); see the .fail records\n";
  return 0;
}

// Supply or temperature option parsed whole
double decimalOption(const std::map<std::string, std::string> &options, const std::string &name,
                     double fallback)
{
  auto found = options.find(name);
  if (found == options.end())
    return fallback;
  double value = 0.0;
  if (!acvex::parseNumber(found->second, value))
    throw UsageError("--" + name + " takes a number, not '" + found->second + "'");
  return value;
}

// Ladder of one temperature, from the header's nominal supply or --from
std::vector<std::string> ladderOption(const std::map<std::string, std::string> &options,
                                      const acvex::LibertyHeader &header, double temperature)
{
  double top = decimalOption(options, "from", header.nom_voltage);
  double bottom = decimalOption(options, "to", acvex::lowest_supply);
  try {
    return acvex::supplyLadder("tt", temperature, top, bottom);
  } catch (const acvex::ProbeError &error) {
    throw UsageError(error.what());
  }
}

int probe(int argc, char **argv)
{
  auto options = parseOptions(argc, argv, {"cell", "registers", "header", "temperature", "run",
                                          "netlist", "chain-netlist", "from", "to", "deck",
                                          "chain-cell", "chain-deck", "cell-deck", "kit"});
  acvex::Kit kit = acvex::Kit::find(options.count("kit") ? options["kit"] : "sky130_fd_sc_hd",
                                    pdkRoot());
  acvex::ProbeOptions job;
  job.cell = required(options, "cell");
  job.kit = kit.name;
  job.registers = required(options, "registers");
  job.header = required(options, "header");
  acvex::LibertyHeader header = acvex::headerFromJson(readJson(job.header));
  if (!options.count("temperature"))
    throw UsageError("missing --temperature");
  job.corners = ladderOption(options, header, decimalOption(options, "temperature", 0.0));
  job.run_folder = required(options, "run");
  job.netlist = required(options, "netlist");
  job.chain_netlist = required(options, "chain-netlist");
  job.deck = options.count("deck") ? options["deck"] : "decks/probe.sp";
  job.chain_template = options.count("chain-cell") ? options["chain-cell"] : "cells/inv_1.lib";
  job.chain_deck = options.count("chain-deck") ? options["chain-deck"] : "decks/chain.sp";
  job.cell_deck = options.count("cell-deck") ? options["cell-deck"] : "decks/cell.sp";
  job.kit = options.count("kit") ? options["kit"] : "sky130_fd_sc_hd";
  job.lef = kit.lefFile();
  job.models = kit.modelLibrary();
  acvex::runProbe(job);
  return 0;
}

int vmin(int argc, char **argv)
{
  auto options = parseOptions(argc, argv, {"registers", "header", "temperatures", "rows", "out",
                                          "corners-mk", "from", "to"});
  acvex::VminOptions job;
  job.registers = required(options, "registers");
  acvex::LibertyHeader header = acvex::headerFromJson(readJson(required(options, "header")));
  std::vector<std::string> temperatures = splitList(required(options, "temperatures"));
  if (temperatures.empty())
    throw UsageError("--temperatures names no temperature");
  for (const std::string &text : temperatures)
    job.ladders.push_back(ladderOption(options, header, decimalOption({{"temperatures", text}},
                                                                      "temperatures", 0.0)));
  job.rows = splitList(required(options, "rows"));
  if (job.rows.empty())
    throw UsageError("--rows names no file");
  job.out = required(options, "out");
  job.makefile = required(options, "corners-mk");
  std::fputs(acvex::runVmin(job).c_str(), stdout);
  return 0;
}

// Library of one set at one corner, written whole or not at all
int merge(int argc, char **argv)
{
  auto options = parseOptions(argc, argv,
                              {"set", "corner", "head", "fragments", "cells", "pending", "out"});
  acvex::MergeInput input;
  input.set = required(options, "set");
  input.corner = acvex::Corner::parse(required(options, "corner")).name();
  input.head = required(options, "head");
  input.fragments = required(options, "fragments");
  input.cells = splitList(required(options, "cells"));
  input.pending = required(options, "pending");
  if (input.cells.empty())
    throw UsageError("--cells names no cell");
  std::string out = required(options, "out");

  acvex::MergeResult result = acvex::mergeLibrary(input);
  writeFile(out + ".part", result.text);
  if (std::rename((out + ".part").c_str(), out.c_str()) != 0)
    throw std::runtime_error("cannot move " + out + ".part to " + out);
  for (const std::string &cell : result.left_out)
    std::cerr << "acvex merge: " << cell << " is left out of " << out
              << "; it stands in signoff/pending\n";
  std::cout << "acvex merge: " << out << ": " << result.written.size() << " cells, "
            << result.templates.size() << " table templates\n";
  return 0;
}

std::string fixed(double value, int digits)
{
  char buffer[64];
  std::snprintf(buffer, sizeof buffer, "%.*f", digits, value);
  return buffer;
}

constexpr std::uint64_t largest_operations = 10000000;  // a trace, and tiles squared
constexpr int largest_permutations = 1000;
constexpr int extra_permutation_draws = 1000;  // seeds passed over for a repeat

// Operand traces, written whole or not at all
int trace(int argc, char **argv)
{
  auto options = parseOptions(argc, argv, {"kind", "width", "tiles", "permutations", "unit",
                                           "operations", "keep", "seed", "out"});
  std::string kind = required(options, "kind");
  std::string out = required(options, "out");
  int width = static_cast<int>(wholeNumber(options, "width", 8, 1, 32));
  std::uint64_t seed = wholeNumber(options, "seed", 1, 0,
                                   ~std::uint64_t{0} - largest_permutations -
                                     extra_permutation_draws);
  if (kind == "tiled") {
    for (const char *other : {"unit", "operations", "keep"})
      if (options.count(other))
        throw UsageError(std::string("--") + other + " is not an option of --kind tiled");
    std::uint64_t side = std::min<std::uint64_t>(std::uint64_t{1} << width, 3162);
    int tiles = static_cast<int>(wholeNumber(options, "tiles", 22, 1, side));
    int permutations =
      static_cast<int>(wholeNumber(options, "permutations", 0, 0, largest_permutations));
    std::vector<acvex::Operation> tiled = acvex::tiledTrace(width, tiles, seed);
    std::vector<acvex::Permutation> shuffles = acvex::distinctPermutations(
      tiled, permutations, seed, permutations + extra_permutation_draws);
    std::string covered = std::to_string(acvex::tilesHoldingOnePoint(tiled, width, tiles)) +
                          " of " + std::to_string(tiles * tiles);
    std::string tile_text = std::to_string(tiles) + " by " + std::to_string(tiles);
    std::vector<std::pair<std::string, acvex::TraceFile>> set;
    acvex::TraceFile file;
    file.width = width;
    file.operations = tiled;
    file.header = {{"generator", "tiled"},
                   {"width", std::to_string(width)},
                   {"tiles", tile_text},
                   {"seed", std::to_string(seed)},
                   {"operations", std::to_string(tiled.size())},
                   {"tiles_with_one_point", covered}};
    set.push_back({"tiled.trace", file});
    for (int k = 1; k <= permutations; k++) {
      const acvex::Permutation &shuffle = shuffles[static_cast<size_t>(k - 1)];
      file.operations = shuffle.operations;
      file.header = {{"generator", "permutation"},
                     {"width", std::to_string(width)},
                     {"tiles", tile_text},
                     {"tiled_seed", std::to_string(seed)},
                     {"seed", std::to_string(shuffle.seed)},
                     {"permutation", std::to_string(k) + " of " + std::to_string(permutations)},
                     {"held_out", k == permutations ? "yes" : "no"},
                     {"operations", std::to_string(file.operations.size())},
                     {"tiles_with_one_point", covered}};
      set.push_back({"permutation_" + std::to_string(k) + ".trace", file});
    }
    acvex::writeTraceSet(out, set);
    std::cout << "trace: " << out << ": tiled, " << tiled.size() << " operations, " << covered
              << " tiles with one point, " << permutations << " distinct permutations\n";
    return 0;
  }
  if (kind == "correlated") {
    for (const char *other : {"tiles", "permutations"})
      if (options.count(other))
        throw UsageError(std::string("--") + other + " is not an option of --kind correlated");
    acvex::Unit unit = acvex::unitFromName(required(options, "unit"));
    int count = static_cast<int>(wholeNumber(options, "operations", 484, 1, largest_operations));
    std::string keep_text = required(options, "keep");
    double keep = 0.0;
    if (!acvex::parseDecimal(keep_text, keep) || keep > 1.0)
      throw UsageError("--keep takes a decimal from 0 to 1, not '" + keep_text + "'");
    int bits = acvex::resultWidth(unit, width);

    // The redraws' own shift of the kept share at this width, against the
    // chance of a trace of this length
    if (count > 1) {
      double shift = acvex::redrawShift(unit, width, keep);
      double bound = acvex::keptShareBound(keep, count, bits);
      if (std::fabs(shift) > bound)
        throw std::runtime_error(
          "at width " + std::to_string(width) + " the redraws move the kept share of keep " +
          keep_text + " to " + fixed(keep + shift, 4) + " over " +
          std::to_string(acvex::redraw_reference_operations) + " operations, more than the " +
          fixed(bound, 4) + " that " + std::to_string(count) + " operations can tell; a "
          "wider --width keeps it");
    }
    acvex::CorrelatedTrace trace = acvex::correlatedTrace(unit, width, count, keep, seed);
    acvex::TraceFile file;
    file.width = width;
    file.operations = trace.operations;
    file.header = {{"generator", "correlated"},
                   {"unit", acvex::unitName(unit)},
                   {"width", std::to_string(width)},
                   {"keep", keep_text},
                   {"seed", std::to_string(seed)},
                   {"operations", std::to_string(count)},
                   {"redraws", std::to_string(trace.redraws)}};
    if (count > 1)
      file.header.push_back({"kept_share", fixed(acvex::keptShare(trace.results, bits), 4)});
    std::vector<double> ones = acvex::onesShares(trace.results, bits);
    file.header.push_back({"ones_share", fixed(*std::min_element(ones.begin(), ones.end()), 4) +
                                           " to " +
                                           fixed(*std::max_element(ones.begin(), ones.end()), 4)});
    if (unit == acvex::Unit::adder) {
      std::uint64_t all_ones = (std::uint64_t{1} << bits) - 1;
      file.header.push_back(
        {"bias", "the result " + std::to_string(all_ones) + " has no operand pair and is drawn "
                 "again; it has every bit at 1, so the redraws lower the share of 1 of every "
                 "result bit alike, to " + std::to_string(all_ones / 2) + "/" +
                 std::to_string(all_ones) + " at keep 0.5, and single out no bit"});
    }
    std::filesystem::path path(out);
    if (path.has_parent_path())
      std::filesystem::create_directories(path.parent_path());
    acvex::writeTraceFileWhole(out, file);
    std::cout << "trace: " << out << ": " << acvex::unitName(unit) << ", " << count
              << " operations, keep " << keep_text << ", kept share "
              << (count > 1 ? fixed(acvex::keptShare(trace.results, bits), 4) : "none")
              << ", " << trace.redraws << " redraws\n";
    return 0;
  }
  throw UsageError("--kind is tiled or correlated, not '" + kind + "'");
}

// Totals over job summaries; a summary that cannot be read is an error.
int runstats(int argc, char **argv)
{
  if (argc < 3)
    throw UsageError("runstats needs at least one summary");
  std::vector<std::pair<std::string, nlohmann::json>> summaries;
  for (int i = 2; i < argc; i++)
    summaries.emplace_back(argv[i], readJson(argv[i]));
  std::fputs(acvex::formatTotals(acvex::totalRuns(summaries)).c_str(), stdout);
  std::fputs("\n", stdout);
  std::fputs(acvex::formatCostTable(summaries).c_str(), stdout);
  return 0;
}

// Mapping check; a failed check is a runtime error, exit status 1.
int mapCheck(int argc, char **argv)
{
  auto options = parseOptions(argc, argv, {"lib", "out", "logic-lib", "designs", "rtl-dir",
                                          "script", "equiv-script"});
  acvex::MapOptions check;
  check.library = required(options, "lib");
  check.out_folder = required(options, "out");
  if (options.count("logic-lib"))
    check.logic_library = options["logic-lib"];
  if (options.count("rtl-dir"))
    check.rtl_folder = options["rtl-dir"];
  if (options.count("designs"))
    check.designs = splitList(options["designs"]);
  if (options.count("script"))
    check.script = options["script"];
  if (options.count("equiv-script"))
    check.equiv_script = options["equiv-script"];

  acvex::MapResult result;
  try {
    result = acvex::runMapCheck(check);
  } catch (const acvex::MapUsageError &error) {
    throw UsageError(error.what());
  }
  for (const std::string &note : result.notes)
    std::cout << "map: " << note << '\n';
  for (const acvex::DesignCount &design : result.designs)
    std::cout << acvex::formatMapLine(result, design) << '\n';
  return 0;
}

} // namespace

int main(int argc, char **argv)
{
  if (argc < 2) {
    std::cerr << usage_text;
    return 2;
  }
  std::string command = argv[1];
  try {
    if (command == "libhead")
      return libhead(argc, argv);
    if (command == "char")
      return characterise(argc, argv, false);
    if (command == "offgrid")
      return characterise(argc, argv, true);
    if (command == "merge")
      return merge(argc, argv);
    if (command == "probe")
      return probe(argc, argv);
    if (command == "vmin")
      return vmin(argc, argv);
    if (command == "runstats")
      return runstats(argc, argv);
    if (command == "trace")
      return trace(argc, argv);
    if (command == "map")
      return mapCheck(argc, argv);
    if (command == "help" || command == "--help" || command == "-h") {
      std::cout << usage_text;
      return 0;
    }
    throw UsageError("unknown command '" + command + "'");
  } catch (const UsageError &error) {
    std::cerr << "acvex " << command << ": " << error.what() << "\n\n" << usage_text;
    return 2;
  } catch (const std::exception &error) {
    std::cerr << "acvex " << command << ": " << error.what() << '\n';
    return 1;
  }
}
