// ============================================================================
// writer.h  Liberty library header and cell groups
// ============================================================================

#pragma once

#include <string>
#include <vector>

#include "liberty/flipflop.h"
#include "liberty/table.h"

namespace acvex {

struct LibertyHeader;

// Values in SI units (s, F); the writer scales them to the library's units.
// Delay types (combinational, rising_edge) hold cell_rise, rise_transition,
// cell_fall and fall_transition over input slew and load. setup_rising and
// hold_rising hold rise_constraint and fall_constraint over data slew and
// clock slew. min_pulse_width holds rise_constraint (high pulse) and
// fall_constraint (low pulse) over clock slew alone, one-axis tables.
struct TimingGroup
{
  std::string related_pin;
  std::string timing_sense;  // none written when empty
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
  bool clock = false;  // inputs only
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
  std::string footprint;
  double area = 0.0;  // um2
  FlipFlop ff;         // written when state is set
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

// One lu_table_template per distinct grid. The index lines hold the text
// written into the tables, in library units, so grids compare as written.
// A one-axis template has empty variable_2 and index_2.
struct TableTemplate
{
  std::string name;
  std::string kind;  // delay, constraint or pulse
  std::string variable_1;
  std::string variable_2;
  std::string index_1;
  std::string index_2;
  size_t size1() const;
  size_t size2() const;
  bool sameGrid(const TableTemplate &other) const;
};
std::string writeTableTemplate(const TableTemplate &table_template);

// Template kind and axes of the tables of each timing type
struct TableAxes
{
  std::string kind;
  std::string variable_1;
  std::string variable_2;  // empty for one-axis tables
  bool load_axis = false;  // index_2 is a capacitance
  std::vector<std::string> tables;
};
// Throws std::invalid_argument on a timing_type that is not written.
TableAxes tableAxes(const std::string &timing_type);

// Last related_pin_transition point of a table of these axes, or 0 when
// the table has no such axis.
double lastRelatedTransition(const TableAxes &axes, const Table &table);

// Cell group whose tables refer to templates local to the cell
// (CELL/delay_1, CELL/constraint_1, CELL/pulse_1, ...); `acvex merge`
// renames them library-wide. The templates are appended to `templates`.
// Throws std::invalid_argument on an input with no capacitance, a clock
// that is no input, a partial ff group, an unknown timing_type, a table
// that does not suit its timing_type, or a related pin whose
// max_transition lies past the last related_pin_transition point of a
// table against it.
std::string writeCellGroup(const CellGroup &cell, const LibertyHeader &header,
                           std::vector<TableTemplate> &templates);

} // namespace acvex
