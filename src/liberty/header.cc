// ============================================================================
// header.cc  library header values read from the kit
// ============================================================================

#include "liberty/header.h"

#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <stdexcept>
#include <utility>
#include <vector>

#include "liberty/reader.h"
#include "util/text.h"

namespace acvex {

namespace {

std::string lower(std::string text)
{
  for (char &c : text)
    c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return text;
}

struct UnitPrefix
{
  const char *suffix;
  double scale;
};

// Leading number times the scale of the suffix, which is case-insensitive.
double scaleWithSuffix(const std::string &text, const char *attribute,
                       const std::vector<UnitPrefix> &units)
{
  std::string trimmed = trim(text);
  const char *start = trimmed.c_str();
  char *stop = nullptr;
  double number = std::strtod(start, &stop);
  std::string suffix = lower(trim(std::string(stop)));

  std::string known;
  for (const UnitPrefix &unit : units) {
    if (suffix == unit.suffix && stop != start && std::isfinite(number)
        && number > 0.0)
      return number * unit.scale;
    known += known.empty() ? "" : ", ";
    known += unit.suffix;
  }
  throw std::invalid_argument(std::string(attribute) + " '" + text
                              + "' is not a positive number followed by one of "
                              + known);
}

// ----------------------------------------------------------------------------

class HeaderReader
{
public:
  explicit HeaderReader(const LibertyGroup &library) : library_(library) {}

  const LibertyAttribute &attribute(const char *name) const;
  double number(const char *name) const;
  std::string text(const char *name) const;
  [[noreturn]] void fail(const char *name, const std::string &message) const;

private:
  const LibertyGroup &library_;
};

const LibertyAttribute &HeaderReader::attribute(const char *name) const
{
  const LibertyAttribute *found = library_.findAttribute(name);
  if (!found) {
    std::string library_name = library_.names.empty() ? "" : library_.names.front();
    throw LibertyError(library_.file, library_.line,
                       library_.type + " (" + library_name + ") has no attribute "
                       + name);
  }
  return *found;
}

void HeaderReader::fail(const char *name, const std::string &message) const
{
  throw LibertyError(library_.file, attribute(name).line, message);
}

double HeaderReader::number(const char *name) const
{
  const LibertyAttribute &found = attribute(name);
  if (found.complex || found.values.size() != 1)
    fail(name, std::string("attribute ") + name
         + " must be a simple attribute holding one number");
  double value = 0.0;
  if (!parseLibertyNumber(found.values.front(), value))
    fail(name, std::string("attribute ") + name + " value '"
         + found.values.front() + "' is not a number");
  return value;
}

std::string HeaderReader::text(const char *name) const
{
  const LibertyAttribute &found = attribute(name);
  if (found.complex || found.values.size() != 1 || trim(found.values.front()).empty())
    fail(name, std::string("attribute ") + name
         + " must be a simple attribute holding one value");
  return trim(found.values.front());
}

} // namespace

// ----------------------------------------------------------------------------

double LibertyHeader::timeScale() const
{
  return scaleWithSuffix(time_unit, "time_unit",
                         {{"s", 1.0}, {"ms", 1e-3}, {"us", 1e-6},
                          {"ns", 1e-9}, {"ps", 1e-12}, {"fs", 1e-15}});
}

double LibertyHeader::capacitanceScale() const
{
  std::string name = lower(trim(capacitive_load_name));
  double unit = 0.0;
  if (name == "ff")
    unit = 1e-15;
  else if (name == "pf")
    unit = 1e-12;
  else if (name == "nf")
    unit = 1e-9;
  else
    throw std::invalid_argument("capacitive_load_unit name '" + capacitive_load_name
                                + "' is not one of ff, pf, nf");
  if (!(std::isfinite(capacitive_load_scale) && capacitive_load_scale > 0.0))
    throw std::invalid_argument("capacitive_load_unit scale "
                                + std::to_string(capacitive_load_scale)
                                + " must be a positive number");
  return capacitive_load_scale * unit;
}

double LibertyHeader::slewSpanRise() const
{
  return (slew_upper_rise - slew_lower_rise) / 100.0;
}

double LibertyHeader::slewSpanFall() const
{
  return (slew_upper_fall - slew_lower_fall) / 100.0;
}

// ----------------------------------------------------------------------------

void validateHeader(const LibertyHeader &header, const HeaderFailure &fail)
{
  auto text = [](const char *name, double value, const std::string &rule) {
    return std::string("attribute ") + name + " value " + std::to_string(value) + " " + rule;
  };

  // operating point
  if (!(std::isfinite(header.nom_voltage) && header.nom_voltage > 0.0))
    fail("nom_voltage", text("nom_voltage", header.nom_voltage, "must be positive"));
  if (!std::isfinite(header.nom_temperature))
    fail("nom_temperature", text("nom_temperature", header.nom_temperature,
                                 "must be a finite number"));

  // measurement thresholds
  const std::pair<const char *, double> percents[] = {
    {"input_threshold_pct_rise", header.input_threshold_rise},
    {"input_threshold_pct_fall", header.input_threshold_fall},
    {"output_threshold_pct_rise", header.output_threshold_rise},
    {"output_threshold_pct_fall", header.output_threshold_fall},
    {"slew_lower_threshold_pct_rise", header.slew_lower_rise},
    {"slew_upper_threshold_pct_rise", header.slew_upper_rise},
    {"slew_lower_threshold_pct_fall", header.slew_lower_fall},
    {"slew_upper_threshold_pct_fall", header.slew_upper_fall},
  };
  for (const auto &[name, value] : percents)
    if (!(value > 0.0 && value < 100.0))
      fail(name, text(name, value, "is outside (0, 100)"));
  if (!(header.slew_lower_rise < header.slew_upper_rise))
    fail("slew_upper_threshold_pct_rise",
         text("slew_upper_threshold_pct_rise", header.slew_upper_rise,
              "must exceed slew_lower_threshold_pct_rise (" +
                std::to_string(header.slew_lower_rise) + ")"));
  if (!(header.slew_lower_fall < header.slew_upper_fall))
    fail("slew_upper_threshold_pct_fall",
         text("slew_upper_threshold_pct_fall", header.slew_upper_fall,
              "must exceed slew_lower_threshold_pct_fall (" +
                std::to_string(header.slew_lower_fall) + ")"));
  if (!(std::isfinite(header.slew_derate) && header.slew_derate > 0.0))
    fail("slew_derate_from_library",
         text("slew_derate_from_library", header.slew_derate, "must be positive"));

  // units
  try {
    header.timeScale();
  }
  catch (const std::invalid_argument &error) {
    fail("time_unit", error.what());
  }
  try {
    header.capacitanceScale();
  }
  catch (const std::invalid_argument &error) {
    fail("capacitive_load_unit", error.what());
  }
}

LibertyHeader readLibertyHeader(const LibertyGroup &library)
{
  HeaderReader reader(library);
  LibertyHeader header;
  header.source_file = library.file;

  // operating point
  header.nom_voltage = reader.number("nom_voltage");
  header.nom_temperature = reader.number("nom_temperature");

  // measurement thresholds
  header.input_threshold_rise  = reader.number("input_threshold_pct_rise");
  header.input_threshold_fall  = reader.number("input_threshold_pct_fall");
  header.output_threshold_rise = reader.number("output_threshold_pct_rise");
  header.output_threshold_fall = reader.number("output_threshold_pct_fall");
  header.slew_lower_rise       = reader.number("slew_lower_threshold_pct_rise");
  header.slew_upper_rise       = reader.number("slew_upper_threshold_pct_rise");
  header.slew_lower_fall       = reader.number("slew_lower_threshold_pct_fall");
  header.slew_upper_fall       = reader.number("slew_upper_threshold_pct_fall");
  header.slew_derate           = reader.number("slew_derate_from_library");

  // units
  header.time_unit               = reader.text("time_unit");
  header.voltage_unit            = reader.text("voltage_unit");
  header.current_unit            = reader.text("current_unit");
  header.pulling_resistance_unit = reader.text("pulling_resistance_unit");
  header.leakage_power_unit      = reader.text("leakage_power_unit");

  const LibertyAttribute &load = reader.attribute("capacitive_load_unit");
  if (!load.complex || load.values.size() != 2)
    reader.fail("capacitive_load_unit",
                "attribute capacitive_load_unit must read capacitive_load_unit(scale, name)");
  if (!parseLibertyNumber(load.values[0], header.capacitive_load_scale))
    reader.fail("capacitive_load_unit", "attribute capacitive_load_unit scale '"
                + load.values[0] + "' is not a number");
  header.capacitive_load_name = trim(load.values[1]);

  validateHeader(header, [&](const char *name, const std::string &message) {
    reader.fail(name, message);
  });
  return header;
}

LibertyHeader readLibertyHeaderFile(const std::string &path)
{
  std::unique_ptr<LibertyGroup> library = readLibertyFile(path, true);
  return readLibertyHeader(*library);
}

// ----------------------------------------------------------------------------

nlohmann::json headerToJson(const LibertyHeader &header)
{
  nlohmann::json json;
  json["source_file"]                   = header.source_file;
  json["nom_voltage"]                   = header.nom_voltage;
  json["nom_temperature"]               = header.nom_temperature;
  json["input_threshold_pct_rise"]      = header.input_threshold_rise;
  json["input_threshold_pct_fall"]      = header.input_threshold_fall;
  json["output_threshold_pct_rise"]     = header.output_threshold_rise;
  json["output_threshold_pct_fall"]     = header.output_threshold_fall;
  json["slew_lower_threshold_pct_rise"] = header.slew_lower_rise;
  json["slew_upper_threshold_pct_rise"] = header.slew_upper_rise;
  json["slew_lower_threshold_pct_fall"] = header.slew_lower_fall;
  json["slew_upper_threshold_pct_fall"] = header.slew_upper_fall;
  json["slew_derate_from_library"]      = header.slew_derate;
  json["time_unit"]                     = header.time_unit;
  json["voltage_unit"]                  = header.voltage_unit;
  json["current_unit"]                  = header.current_unit;
  json["pulling_resistance_unit"]       = header.pulling_resistance_unit;
  json["leakage_power_unit"]            = header.leakage_power_unit;
  json["capacitive_load_unit"] = nlohmann::json::array(
    {header.capacitive_load_scale, header.capacitive_load_name});
  return json;
}

namespace {

template <typename Value>
Value jsonValue(const nlohmann::json &json, const char *key)
{
  if (!json.contains(key))
    throw std::runtime_error(std::string("library header JSON has no key '")
                             + key + "'");
  try {
    return json.at(key).get<Value>();
  }
  catch (const nlohmann::json::exception &) {
    throw std::runtime_error(std::string("library header JSON key '") + key
                             + "' has the wrong type");
  }
}

} // namespace

LibertyHeader headerFromJson(const nlohmann::json &json)
{
  if (!json.is_object())
    throw std::runtime_error("library header JSON is not an object");

  LibertyHeader header;
  header.source_file             = jsonValue<std::string>(json, "source_file");
  header.nom_voltage             = jsonValue<double>(json, "nom_voltage");
  header.nom_temperature         = jsonValue<double>(json, "nom_temperature");
  header.input_threshold_rise    = jsonValue<double>(json, "input_threshold_pct_rise");
  header.input_threshold_fall    = jsonValue<double>(json, "input_threshold_pct_fall");
  header.output_threshold_rise   = jsonValue<double>(json, "output_threshold_pct_rise");
  header.output_threshold_fall   = jsonValue<double>(json, "output_threshold_pct_fall");
  header.slew_lower_rise         = jsonValue<double>(json, "slew_lower_threshold_pct_rise");
  header.slew_upper_rise         = jsonValue<double>(json, "slew_upper_threshold_pct_rise");
  header.slew_lower_fall         = jsonValue<double>(json, "slew_lower_threshold_pct_fall");
  header.slew_upper_fall         = jsonValue<double>(json, "slew_upper_threshold_pct_fall");
  header.slew_derate             = jsonValue<double>(json, "slew_derate_from_library");
  header.time_unit               = jsonValue<std::string>(json, "time_unit");
  header.voltage_unit            = jsonValue<std::string>(json, "voltage_unit");
  header.current_unit            = jsonValue<std::string>(json, "current_unit");
  header.pulling_resistance_unit = jsonValue<std::string>(json, "pulling_resistance_unit");
  header.leakage_power_unit      = jsonValue<std::string>(json, "leakage_power_unit");

  nlohmann::json load = jsonValue<nlohmann::json>(json, "capacitive_load_unit");
  if (!load.is_array() || load.size() != 2 || !load[0].is_number()
      || !load[1].is_string())
    throw std::runtime_error("library header JSON key 'capacitive_load_unit' "
                             "must be [scale, name]");
  header.capacitive_load_scale = load[0].get<double>();
  header.capacitive_load_name = load[1].get<std::string>();

  validateHeader(header, [](const char *name, const std::string &message) {
    throw std::runtime_error(std::string("library header JSON key '") + name + "': " +
                             message);
  });
  return header;
}

} // namespace acvex
