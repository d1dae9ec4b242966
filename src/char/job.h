// ============================================================================
// job.h  one cell at one temperature across its corners
// ============================================================================

#pragma once

#include <cstdint>
#include <string>
#include <vector>

namespace acvex {

struct JobOptions
{
  std::string cell_template;   // cells/inv_1.lib
  std::string chain_template;  // cells/inv_1.lib
  std::string header;          // build/kit/header.json
  std::string deck;            // decks/cell.sp
  std::string chain_deck;      // decks/chain.sp
  std::string netlist;         // build/netlist/CELL.spice
  std::string chain_netlist;   // build/netlist/sky130_fd_sc_hd__inv_1.spice
  std::string lef;
  std::string models;
  std::string kit = "sky130_fd_sc_hd";  // prefix of the cell names, KIT__CELL
  std::vector<std::string> corners;  // one temperature
  std::string run_folder;      // build/run/CELL.TEMP
  std::string library_folder;  // build/lib; fragments go to CORNER/CELL.lib
  int max_added_points = 8;       // per axis, over the starting grid
  int settle_doublings = 6;
  int retries = 2;
  double constraint_step = 5e-12;  // s, time step bound near register edges
  bool decks_only = false;     // write the filled decks and stop
  bool chain_only = false;     // measure the inverter chain's k and stop
  std::string k_estimates;     // corner,k file for the chain's first windows
  bool step_check = false;     // rerun the first and last slew rows at half the step
  std::string offgrid_library; // build/lib/SET: check its CORNER.lib off the grid
  std::string pending;         // signoff/pending, for arcs left out
  std::uint64_t offgrid_seed = 1;
  std::string review_points;   // review draws, checked again beside the seeded points
  std::string characterisation_run;  // build/run/CELL.CORNER, whose step the check halves
  std::string registers;       // cells/registers.csv, whose storage column a register's
                               // state source takes
};

// Runs the job; returns the number of corners at which the cell failed, or
// with offgrid_library set, at which the register's constraint tables
// missed the off-grid check.
// Throws on bad input and on output folders that cannot be written, before
// any simulation.
int runCharacterisation(const JobOptions &options);

} // namespace acvex
