// ============================================================================
// writer.cc  Liberty library header and cell groups
// ============================================================================

#include "liberty/writer.h"

#include <cstdio>
#include <sstream>
#include <stdexcept>

#include "liberty/header.h"

namespace acvex {

const char *const delay_template_name = "acvex_delay";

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

void writeTable(std::ostringstream &out, const std::string &kind,
                const Table &table, const LibertyHeader &header,
                const std::string &indent)
{
  double time = header.timeScale();
  double capacitance = header.capacitanceScale();
  out << indent << kind << " (" << quoted(delay_template_name) << ") {\n";
  out << indent << "  index_1 (" << quoted(indexList(table.index1(), time, time_digits))
      << ");\n";
  out << indent << "  index_2 ("
      << quoted(indexList(table.index2(), capacitance, capacitance_digits)) << ");\n";
  out << indent << "  values (";
  size_t columns = table.index2().size();
  for (size_t row = 0; row < table.index1().size(); row++) {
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
  out << "  lu_table_template (" << quoted(delay_template_name) << ") {\n"
      << "    variable_1 : input_net_transition;\n"
      << "    variable_2 : total_output_net_capacitance;\n"
      << "  }\n";
  return out.str();
}

std::string writeCellGroup(const CellGroup &cell, const LibertyHeader &header)
{
  double time = header.timeScale();
  double capacitance = header.capacitanceScale();
  std::ostringstream out;
  out << "  cell (" << quoted(cell.name) << ") {\n"
      << "    area : " << number(cell.area, 6) << ";\n";

  for (const PgPinGroup &pg_pin : cell.pg_pins) {
    out << "    pg_pin (" << quoted(pg_pin.name) << ") {\n"
        << "      pg_type : " << quoted(pg_pin.pg_type) << ";\n"
        << "      voltage_name : " << quoted(pg_pin.name) << ";\n";
    if (!pg_pin.related_bias_pin.empty())
      out << "      related_bias_pin : " << quoted(pg_pin.related_bias_pin) << ";\n";
    out << "    }\n";
  }

  for (const PinGroup &pin : cell.pins) {
    out << "    pin (" << quoted(pin.name) << ") {\n"
        << "      direction : " << quoted(pin.direction) << ";\n"
        << "      related_power_pin : " << quoted(pin.related_power_pin) << ";\n"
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
      out << "      timing () {\n"
          << "        related_pin : " << quoted(timing.related_pin) << ";\n"
          << "        timing_sense : " << quoted(timing.timing_sense) << ";\n"
          << "        timing_type : " << quoted(timing.timing_type) << ";\n";
      if (!timing.when.empty())
        out << "        when : " << quoted(timing.when) << ";\n"
            << "        sdf_cond : " << quoted(timing.sdf_cond) << ";\n";
      for (const auto &[kind, table] : timing.tables)
        writeTable(out, kind, table, header, "        ");
      out << "      }\n";
    }
    out << "    }\n";
  }
  out << "  }\n";
  return out.str();
}

} // namespace acvex
