// ============================================================================
// netlist.h  kit SPICE ports and LEF sizes
// ============================================================================

#pragma once

#include <stdexcept>
#include <string>
#include <vector>

namespace acvex {

class NetlistError : public std::runtime_error
{
public:
  using std::runtime_error::runtime_error;
};

// Port order of .subckt NAME in a SPICE file.
std::vector<std::string> readSubcktPorts(const std::string &path,
                                         const std::string &subckt);
std::vector<std::string> subcktPortsFromText(const std::string &text,
                                             const std::string &subckt,
                                             const std::string &path);

// Area of MACRO NAME from its SIZE statement, in square microns.
double readMacroArea(const std::string &lef_path, const std::string &macro);
double macroAreaFromText(const std::string &text, const std::string &macro,
                         const std::string &path);

} // namespace acvex
