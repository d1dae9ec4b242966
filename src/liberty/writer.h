// ============================================================================
// writer.h  Liberty library header and cell groups
// ============================================================================

#pragma once

#include <string>
#include <vector>

#include "liberty/table.h"

namespace acvex {

struct LibertyHeader;

// Values in SI units (s, F); the writer scales them to the library's units.
struct TimingGroup
{
  std::string related_pin;
  std::string timing_sense;
  std::string timing_type = "combinational";
  std::string when;
  std::string sdf_cond;
  std::vector<std::pair<std::string, Table>> tables;  // cell_rise, ...
};

struct PinGroup
{
  std::string name;
  std::string direction;
  std::string function;
  std::string related_power_pin;
  std::string related_ground_pin;
  double capacitance = 0.0;
  double rise_capacitance = 0.0;
  double fall_capacitance = 0.0;
  double max_transition = 0.0;
  double max_capacitance = 0.0;
  std::vector<TimingGroup> timings;
};

struct PgPinGroup
{
  std::string name;
  std::string pg_type;
  std::string related_bias_pin;
};

struct CellGroup
{
  std::string name;
  double area = 0.0;  // um2
  std::vector<PgPinGroup> pg_pins;
  std::vector<PinGroup> pins;
};

// Library group opening, up to the first cell; the caller closes it.
struct LibraryCorner
{
  std::string name;
  double vdd = 0.0;
  double temperature = 0.0;
  std::vector<std::pair<std::string, double>> voltage_map;
};
std::string writeLibraryHead(const LibertyHeader &header, const LibraryCorner &corner);

std::string writeCellGroup(const CellGroup &cell, const LibertyHeader &header);

// Name of the lu_table_template that every timing table refers to.
extern const char *const delay_template_name;

} // namespace acvex
