// ============================================================================
// paths.h  test inputs and kit files
// ============================================================================

#pragma once

#include <cstdlib>
#include <string>

namespace acvex {

inline std::string sourcePath(const std::string &relative)
{
  return std::string(ACVEX_SOURCE_DIR) + "/" + relative;
}

inline std::string casePath(const std::string &name)
{
  return sourcePath("tests/cases/" + name);
}

// A file of the sky130_fd_sc_hd views under PDK_ROOT
inline std::string kitPath(const std::string &view, const std::string &file)
{
  const char *root = std::getenv("PDK_ROOT");
  return std::string(root ? root : "/opt/pdk") + "/sky130A/libs.ref/sky130_fd_sc_hd/" +
         view + "/" + file;
}

inline std::string kitLibertyPath()
{
  return kitPath("lib", "sky130_fd_sc_hd__tt_025C_1v80.lib");
}

} // namespace acvex
