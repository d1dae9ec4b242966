// ============================================================================
// corner.cc  kits and corner names
// ============================================================================

#include "char/corner.h"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <regex>

namespace acvex {

std::map<std::string, double> readKEstimates(const std::string &path)
{
  std::ifstream in(path);
  if (!in)
    throw CornerError(path + ": cannot read the k estimates");
  std::map<std::string, double> estimates;
  std::string line;
  int number = 0;
  bool header = false;
  while (std::getline(in, line)) {
    number++;
    if (!line.empty() && line.back() == '\r')
      line.pop_back();
    if (line.empty() || line[0] == '#')
      continue;
    std::string where = path + ":" + std::to_string(number);
    if (!header) {
      if (line != "corner,k")
        throw CornerError(where + ": header '" + line + "' is not 'corner,k'");
      header = true;
      continue;
    }
    size_t comma = line.find(',');
    if (comma == std::string::npos || line.find(',', comma + 1) != std::string::npos)
      throw CornerError(where + ": '" + line + "' is not 'corner,k'");
    std::string name = line.substr(0, comma);
    std::string value = line.substr(comma + 1);
    try {
      Corner::parse(name);
    } catch (const CornerError &error) {
      throw CornerError(where + ": " + error.what());
    }
    char *end = nullptr;
    double k = std::strtod(value.c_str(), &end);
    if (value.empty() || *end != '\0' || !std::isfinite(k) || !(k > 0.0))
      throw CornerError(where + ": k '" + value + "' of " + name +
                        " is not a positive number");
    if (!estimates.emplace(name, k).second)
      throw CornerError(where + ": " + name + " is given twice");
  }
  if (!header)
    throw CornerError(path + ": no 'corner,k' header");
  return estimates;
}

double chainFirstWindow(double k_estimate)
{
  if (!std::isfinite(k_estimate) || !(k_estimate > 0.0))
    throw CornerError("k estimate " + std::to_string(k_estimate) +
                      " is not a positive number");
  return chain_nominal_window * k_estimate;
}

std::string Corner::name() const
{
  int temp = static_cast<int>(std::lround(temperature));
  long millivolts = std::lround(vdd * 100.0);
  char buffer[64];
  if (temp < 0)
    std::snprintf(buffer, sizeof buffer, "%s_n%02dC_%ldv%02ld", process.c_str(),
                  -temp, millivolts / 100, millivolts % 100);
  else
    std::snprintf(buffer, sizeof buffer, "%s_%03dC_%ldv%02ld", process.c_str(), temp,
                  millivolts / 100, millivolts % 100);
  return buffer;
}

Corner Corner::parse(const std::string &name)
{
  static const std::regex pattern("(tt|ss|ff|sf|fs)_(n[0-9]{2,3}|[0-9]{3})C_([0-9])v([0-9]{2})");
  std::smatch match;
  if (!std::regex_match(name, match, pattern))
    throw CornerError("corner '" + name +
                      "' is not of the form tt_025C_1v80 or tt_n40C_1v20");
  Corner corner;
  corner.process = match[1];
  std::string temperature = match[2];
  corner.temperature = temperature[0] == 'n' ? -std::stod(temperature.substr(1))
                                             : std::stod(temperature);
  corner.vdd = std::stod(match[3]) + std::stod(match[4]) / 100.0;
  char range[160];
  if (corner.vdd < lowest_supply - 1e-9 || corner.vdd > highest_supply + 1e-9) {
    std::snprintf(range, sizeof range, "supply %.2f V is outside %.2f V to %.2f V",
                  corner.vdd, lowest_supply, highest_supply);
    throw CornerError("corner '" + name + "': " + range);
  }
  if (corner.temperature < lowest_temperature || corner.temperature > highest_temperature) {
    std::snprintf(range, sizeof range, "temperature %.0f C is outside %.0f C to %.0f C",
                  corner.temperature, lowest_temperature, highest_temperature);
    throw CornerError("corner '" + name + "': " + range);
  }
  return corner;
}

// ---------------------------------------------------------------------------

Kit Kit::find(const std::string &name, const std::string &pdk_root)
{
  if (name != "sky130_fd_sc_hd")
    throw CornerError("unknown kit '" + name +
                      "': the known kit is sky130_fd_sc_hd");
  if (pdk_root.empty())
    throw CornerError("PDK_ROOT is not set");
  return Kit{name, pdk_root, "sky130A"};
}

std::string Kit::libertyFile(const std::string &corner) const
{
  return pdk_root + "/" + pdk + "/libs.ref/" + name + "/lib/" + name + "__" +
         corner + ".lib";
}

std::string Kit::spiceFile() const
{
  return pdk_root + "/" + pdk + "/libs.ref/" + name + "/spice/" + name + ".spice";
}

std::string Kit::lefFile() const
{
  return pdk_root + "/" + pdk + "/libs.ref/" + name + "/lef/" + name + ".lef";
}

std::string Kit::modelLibrary() const
{
  return pdk_root + "/" + pdk + "/libs.tech/combined/sky130.lib.spice";
}

std::string Kit::cellName(const std::string &short_name) const
{
  return name + "__" + short_name;
}

} // namespace acvex
