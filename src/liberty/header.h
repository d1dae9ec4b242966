// ============================================================================
// header.h  library header values read from the kit
// ============================================================================

#pragma once

#include <functional>
#include <string>

#include <nlohmann/json.hpp>

namespace acvex {

class LibertyGroup;

// Values the characteriser takes from the kit's library header.
struct LibertyHeader
{
  std::string source_file;
  double nom_voltage = 0.0;              // V
  double nom_temperature = 0.0;          // C
  double input_threshold_rise = 0.0;     // percent of swing
  double input_threshold_fall = 0.0;
  double output_threshold_rise = 0.0;
  double output_threshold_fall = 0.0;
  double slew_lower_rise = 0.0;
  double slew_upper_rise = 0.0;
  double slew_lower_fall = 0.0;
  double slew_upper_fall = 0.0;
  double slew_derate = 0.0;
  std::string time_unit;                 // "1ns"
  std::string voltage_unit;              // "1V"
  std::string current_unit;              // "1mA"
  std::string pulling_resistance_unit;   // "1kohm"
  std::string leakage_power_unit;        // "1nW"
  double capacitive_load_scale = 0.0;    // capacitive_load_unit(1, pf)
  std::string capacitive_load_name;      // "pf"

  // Unit values in SI (s, F), derived from the strings above.
  double timeScale() const;
  double capacitanceScale() const;
  // Upper minus lower slew threshold as a fraction of swing (0.6 on the kit).
  double slewSpanRise() const;
  double slewSpanFall() const;
};

// Range checks shared by the Liberty and JSON paths: a nominal voltage above
// zero, thresholds inside (0, 100) with each lower slew threshold under its
// upper one, a derate above zero and known units. NaN fails every check.
// fail(attribute, message) must throw.
using HeaderFailure = std::function<void(const char *attribute, const std::string &message)>;
void validateHeader(const LibertyHeader &header, const HeaderFailure &fail);

// Every value is required; a missing or garbled one throws LibertyError
// naming the file and the library group's line (or the attribute's line).
LibertyHeader readLibertyHeader(const LibertyGroup &library);
LibertyHeader readLibertyHeaderFile(const std::string &path);

nlohmann::json headerToJson(const LibertyHeader &header);
LibertyHeader headerFromJson(const nlohmann::json &json);

} // namespace acvex
