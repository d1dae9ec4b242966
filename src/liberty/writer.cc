// ============================================================================
// writer.cc  Liberty library header and cell groups
// ============================================================================

#include "liberty/writer.h"

#include <algorithm>
#include <cstdio>
#include <sstream>
#include <stdexcept>

#include "liberty/header.h"

namespace acvex {

namespace {

std::string number(double value, int digits)
{
  char buffer[64];
  std::snprintf(buffer, sizeof buffer, "%.*f", digits, value);
  return buffer;
}

std::string quoted(const std::string &text)
{
  return "\"" + text + "\"";
}

// Times carry 1e-6 ns and capacitances 1e-7 pF, well under 0.01 ps and
// 0.001 fF.
constexpr int time_digits = 6;
constexpr int capacitance_digits = 7;

std::string indexList(const std::vector<double> &index, double scale, int digits)
{
  std::string text;
  for (size_t i = 0; i < index.size(); i++)
    text += (i ? ", " : "") + number(index[i] / scale, digits);
  return text;
}

size_t indexCount(const std::string &index)
{
  return index.empty() ? 0 : 1 + std::count(index.begin(), index.end(), ',');
}

// Template of this grid among the cell's own, added when new
const TableTemplate &gridTemplate(const std::string &cell, const TableTemplate &grid,
                                  std::vector<TableTemplate> &templates)
{
  std::string prefix = cell + "/" + grid.kind + "_";
  int count = 1;
  for (const TableTemplate &known : templates)
    if (known.name.rfind(prefix, 0) == 0) {
      if (known.sameGrid(grid))
        return known;
      count++;
    }
  templates.push_back(grid);
  templates.back().name = prefix + std::to_string(count);
  return templates.back();
}

void writeTable(std::ostringstream &out, const std::string &kind, const Table &table,
                const TableAxes &axes, const std::string &cell,
                const LibertyHeader &header, const std::string &indent,
                std::vector<TableTemplate> &templates)
{
  double time = header.timeScale();
  double capacitance = header.capacitanceScale();
  bool one_axis = axes.variable_2.empty();
  if (one_axis != table.index2().empty())
    throw std::invalid_argument("cell " + cell + " " + kind + " of a " + axes.kind +
                                " table needs " + (one_axis ? "one axis" : "two axes"));

  std::string index_1 = indexList(table.index1(), time, time_digits);
  std::string index_2 = axes.load_axis
                          ? indexList(table.index2(), capacitance, capacitance_digits)
                          : indexList(table.index2(), time, time_digits);
  const TableTemplate &grid = gridTemplate(
    cell, {"", axes.kind, axes.variable_1, axes.variable_2, index_1, index_2}, templates);
  out << indent << kind << " (" << quoted(grid.name) << ") {\n";
  out << indent << "  index_1 (" << quoted(index_1) << ");\n";
  if (!one_axis)
    out << indent << "  index_2 (" << quoted(index_2) << ");\n";
  out << indent << "  values (";
  if (one_axis)
    out << quoted(indexList(table.values(), time, time_digits));
  size_t columns = table.index2().size();
  for (size_t row = 0; !one_axis && row < table.index1().size(); row++) {
    std::vector<double> line;
    for (size_t column = 0; column < columns; column++)
      line.push_back(table.value(row, column));
    out << (row ? ", \\\n" + indent + "          " : "")
        << quoted(indexList(line, time, time_digits));
  }
  out << ");\n" << indent << "}\n";
}

} // namespace

// ---------------------------------------------------------------------------

std::string writeLibraryHead(const LibertyHeader &header, const LibraryCorner &corner)
{
  std::ostringstream out;
  out << "library (" << quoted("acvex_" + corner.name) << ") {\n"
      << "  technology (\"cmos\");\n"
      << "  delay_model : \"table_lookup\";\n"
      << "  time_unit : " << quoted(header.time_unit) << ";\n"
      << "  voltage_unit : " << quoted(header.voltage_unit) << ";\n"
      << "  current_unit : " << quoted(header.current_unit) << ";\n"
      << "  pulling_resistance_unit : " << quoted(header.pulling_resistance_unit) << ";\n"
      << "  leakage_power_unit : " << quoted(header.leakage_power_unit) << ";\n"
      << "  capacitive_load_unit (" << number(header.capacitive_load_scale, 1) << ", "
      << quoted(header.capacitive_load_name) << ");\n"
      << "  input_threshold_pct_rise : " << number(header.input_threshold_rise, 2) << ";\n"
      << "  input_threshold_pct_fall : " << number(header.input_threshold_fall, 2) << ";\n"
      << "  output_threshold_pct_rise : " << number(header.output_threshold_rise, 2) << ";\n"
      << "  output_threshold_pct_fall : " << number(header.output_threshold_fall, 2) << ";\n"
      << "  slew_lower_threshold_pct_rise : " << number(header.slew_lower_rise, 2) << ";\n"
      << "  slew_upper_threshold_pct_rise : " << number(header.slew_upper_rise, 2) << ";\n"
      << "  slew_lower_threshold_pct_fall : " << number(header.slew_lower_fall, 2) << ";\n"
      << "  slew_upper_threshold_pct_fall : " << number(header.slew_upper_fall, 2) << ";\n"
      << "  slew_derate_from_library : " << number(header.slew_derate, 4) << ";\n"
      << "  nom_process : 1.0;\n"
      << "  nom_voltage : " << number(corner.vdd, 3) << ";\n"
      << "  nom_temperature : " << number(corner.temperature, 2) << ";\n"
      << "  operating_conditions (" << quoted(corner.name) << ") {\n"
      << "    process : 1.0;\n"
      << "    voltage : " << number(corner.vdd, 3) << ";\n"
      << "    temperature : " << number(corner.temperature, 2) << ";\n"
      << "  }\n"
      << "  default_operating_conditions : " << quoted(corner.name) << ";\n";
  for (const auto &[name, volts] : corner.voltage_map)
    out << "  voltage_map (" << quoted(name) << ", " << number(volts, 3) << ");\n";
  return out.str();
}

// ---------------------------------------------------------------------------

size_t TableTemplate::size1() const
{
  return indexCount(index_1);
}

size_t TableTemplate::size2() const
{
  return indexCount(index_2);
}

bool TableTemplate::sameGrid(const TableTemplate &other) const
{
  return kind == other.kind && variable_1 == other.variable_1 &&
         variable_2 == other.variable_2 && index_1 == other.index_1 &&
         index_2 == other.index_2;
}

std::string writeTableTemplate(const TableTemplate &table_template)
{
  std::ostringstream out;
  out << "  lu_table_template (" << quoted(table_template.name) << ") {\n"
      << "    variable_1 : " << table_template.variable_1 << ";\n";
  if (!table_template.variable_2.empty())
    out << "    variable_2 : " << table_template.variable_2 << ";\n";
  out << "    index_1 (" << quoted(table_template.index_1) << ");\n";
  if (!table_template.index_2.empty())
    out << "    index_2 (" << quoted(table_template.index_2) << ");\n";
  out << "  }\n";
  return out.str();
}

// ---------------------------------------------------------------------------

TableAxes tableAxes(const std::string &timing_type)
{
  const std::vector<std::string> delay{"cell_rise", "rise_transition", "cell_fall",
                                       "fall_transition"};
  const std::vector<std::string> constraint{"rise_constraint", "fall_constraint"};
  if (timing_type == "combinational" || timing_type == "rising_edge")
    return {"delay", "input_net_transition", "total_output_net_capacitance", true, delay};
  if (timing_type == "setup_rising" || timing_type == "hold_rising")
    return {"constraint", "constrained_pin_transition", "related_pin_transition", false,
            constraint};
  if (timing_type == "min_pulse_width")
    return {"pulse", "related_pin_transition", "", false, constraint};
  throw std::invalid_argument("timing_type '" + timing_type + "' is not written");
}

double lastRelatedTransition(const TableAxes &axes, const Table &table)
{
  if (axes.variable_1 == "related_pin_transition" && !table.index1().empty())
    return table.index1().back();
  if (axes.variable_2 == "related_pin_transition" && !table.index2().empty())
    return table.index2().back();
  return 0.0;
}

std::string writeCellGroup(const CellGroup &cell, const LibertyHeader &header,
                           std::vector<TableTemplate> &templates)
{
  double time = header.timeScale();
  double capacitance = header.capacitanceScale();
  std::ostringstream out;
  out << "  cell (" << quoted(cell.name) << ") {\n"
      << "    area : " << number(cell.area, 6) << ";\n";
  if (!cell.footprint.empty())
    out << "    cell_footprint : " << quoted(cell.footprint) << ";\n";

  const FlipFlop &ff = cell.ff;
  if (!ff.state.empty()) {
    if (ff.state_inverted.empty() || ff.clocked_on.empty() || ff.next_state.empty())
      throw std::invalid_argument("cell " + cell.name + " ff " + ff.state +
                                  " needs its inverse, clocked_on and next_state");
    out << "    ff (" << quoted(ff.state) << "," << quoted(ff.state_inverted) << ") {\n"
        << "      clocked_on : " << quoted(ff.clocked_on) << ";\n"
        << "      next_state : " << quoted(ff.next_state) << ";\n";
    if (!ff.clear.empty())
      out << "      clear : " << quoted(ff.clear) << ";\n";
    out << "    }\n";
  }

  for (const PgPinGroup &pg_pin : cell.pg_pins) {
    out << "    pg_pin (" << quoted(pg_pin.name) << ") {\n"
        << "      pg_type : " << quoted(pg_pin.pg_type) << ";\n"
        << "      voltage_name : " << quoted(pg_pin.name) << ";\n";
    if (!pg_pin.related_bias_pin.empty())
      out << "      related_bias_pin : " << quoted(pg_pin.related_bias_pin) << ";\n";
    out << "    }\n";
  }

  // OpenSTA reads a constraint table past its last clock point without a
  // warning, so no related pin may claim a slower transition.
  for (const PinGroup &pin : cell.pins)
    for (const TimingGroup &timing : pin.timings) {
      TableAxes axes = tableAxes(timing.timing_type);
      const PinGroup *related = nullptr;
      for (const PinGroup &other : cell.pins)
        if (other.name == timing.related_pin)
          related = &other;
      if (!related || !(related->max_transition > 0.0))
        continue;
      for (const auto &[kind, table] : timing.tables) {
        double last = lastRelatedTransition(axes, table);
        if (last > 0.0 && related->max_transition > last * (1 + 1e-9))
          throw std::invalid_argument(
            "cell " + cell.name + " pin " + pin.name + " " + timing.timing_type + " " + kind +
            " ends at a related_pin_transition of " + number(last * 1e12, 2) +
            " ps, short of " + related->name + "'s max_transition of " +
            number(related->max_transition * 1e12, 2) + " ps");
      }
    }

  for (const PinGroup &pin : cell.pins) {
    out << "    pin (" << quoted(pin.name) << ") {\n"
        << "      direction : " << quoted(pin.direction) << ";\n";
    if (pin.clock && pin.direction != "input")
      throw std::invalid_argument("cell " + cell.name + " pin " + pin.name +
                                  " is a clock but no input");
    if (pin.clock)
      out << "      clock : \"true\";\n";
    out << "      related_power_pin : " << quoted(pin.related_power_pin) << ";\n"
        << "      related_ground_pin : " << quoted(pin.related_ground_pin) << ";\n";
    if (pin.direction == "input") {
      if (!(pin.capacitance > 0.0))
        throw std::invalid_argument("cell " + cell.name + " pin " + pin.name +
                                    " has no capacitance");
      out << "      capacitance : " << number(pin.capacitance / capacitance, capacitance_digits)
          << ";\n"
          << "      rise_capacitance : "
          << number(pin.rise_capacitance / capacitance, capacitance_digits) << ";\n"
          << "      fall_capacitance : "
          << number(pin.fall_capacitance / capacitance, capacitance_digits) << ";\n";
      if (pin.max_transition > 0.0)
        out << "      max_transition : " << number(pin.max_transition / time, time_digits)
            << ";\n";
    }
    if (!pin.function.empty())
      out << "      function : " << quoted(pin.function) << ";\n";
    if (pin.max_capacitance > 0.0)
      out << "      max_capacitance : "
          << number(pin.max_capacitance / capacitance, capacitance_digits) << ";\n";

    for (const TimingGroup &timing : pin.timings) {
      TableAxes axes = tableAxes(timing.timing_type);
      out << "      timing () {\n"
          << "        related_pin : " << quoted(timing.related_pin) << ";\n";
      if (!timing.timing_sense.empty())
        out << "        timing_sense : " << quoted(timing.timing_sense) << ";\n";
      out << "        timing_type : " << quoted(timing.timing_type) << ";\n";
      if (!timing.when.empty())
        out << "        when : " << quoted(timing.when) << ";\n"
            << "        sdf_cond : " << quoted(timing.sdf_cond) << ";\n";
      for (const auto &[kind, table] : timing.tables) {
        if (std::find(axes.tables.begin(), axes.tables.end(), kind) == axes.tables.end())
          throw std::invalid_argument("cell " + cell.name + " pin " + pin.name + " " +
                                      timing.timing_type + " timing holds no " + kind);
        writeTable(out, kind, table, axes, cell.name, header, "        ", templates);
      }
      out << "      }\n";
    }
    out << "    }\n";
  }
  out << "  }\n";
  return out.str();
}

} // namespace acvex
