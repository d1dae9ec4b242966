// ============================================================================
// map_test.h  helpers shared by the mapping check tests
// ============================================================================

#pragma once

#include <fstream>
#include <sstream>
#include <string>

#include "map/mapcheck.h"

namespace acvex {

// Whole file, empty when it cannot be read
inline std::string readText(const std::string &path)
{
  std::ifstream stream(path);
  std::stringstream buffer;
  buffer << stream.rdbuf();
  return buffer.str();
}

// Message of the MapError that call throws; empty when it throws none.
template <class Call>
std::string mapErrorOf(Call call)
{
  try {
    call();
  }
  catch (const MapError &error) {
    return error.what();
  }
  return "";
}

} // namespace acvex
