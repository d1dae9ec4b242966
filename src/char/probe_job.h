// ============================================================================
// probe_job.h  one register's walk down one temperature's ladder
// ============================================================================

#pragma once

#include <string>
#include <vector>

namespace acvex {

struct ProbeOptions
{
  std::string cell;            // dfxtp_1
  std::string kit = "sky130_fd_sc_hd";
  std::string registers;       // cells/registers.csv
  std::string header;          // build/kit/header.json
  std::string deck;            // decks/probe.sp
  std::string chain_deck;      // decks/chain.sp
  std::string cell_deck;       // decks/cell.sp, which the chain job fills for its cell
  std::string chain_template;  // cells/inv_1.lib, also for the supply pins
  std::string netlist;         // build/netlist/KIT__CELL.spice
  std::string chain_netlist;   // build/netlist/KIT__inv_1.spice
  std::string lef;
  std::string models;
  std::vector<std::string> corners;  // one temperature, falling supply
  std::string run_folder;      // build/probe/CELL.TEMP
};

// Measures k at every corner with the inverter chain, then the register's
// clock-to-output at nominal, then walks the corners in order and stops
// after the first step that fails. Writes RUN/probe.csv (one row a step
// walked) and RUN/summary.json. Throws on bad input, and when the register
// does not capture at nominal.
void runProbe(const ProbeOptions &options);

// Joins the rows of every register at every temperature into OUT
// (build/probe/vmin.csv) and writes each temperature's ladder down to its
// Vmin as make variables into MK (build/corners.mk). Throws ProbeError when
// a register of the list has no row where the ladder needs one.
struct VminOptions
{
  std::string registers;                 // cells/registers.csv
  std::vector<std::string> rows;         // probe.csv files
  std::vector<std::vector<std::string>> ladders;  // one a temperature
  std::string out;
  std::string makefile;
};

std::string runVmin(const VminOptions &options);

} // namespace acvex
