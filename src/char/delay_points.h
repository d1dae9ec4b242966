// ============================================================================
// delay_points.h  delay and transition tables at listed points
// ============================================================================

#pragma once

#include <string>
#include <vector>

#include "char/grid.h"
#include "liberty/table.h"

namespace acvex {

class LibertyGroup;

// One point of a combinational arc's table, checked against a direct run
struct DelayPoint
{
  std::string cell;         // sky130_fd_sc_hd__o21ai_0
  std::string corner;       // tt_025C_1v80
  std::string output;       // Y
  std::string related_pin;  // B1
  std::string when;         // !A1&A2; empty for an arc with no side inputs
  std::string table;        // cell_rise, cell_fall, rise_transition, fall_transition
  double slew = 0.0;        // s
  double load = 0.0;        // F
  int line = 0;
  std::string name() const;  // B1 to Y when !A1&A2 cell_fall
};

// Points of a file, a line each: cell, corner, output, related pin, when
// ('-' for none), table, input transition in ps and load in fF; '#' starts
// a comment. Throws OffgridError naming the file and line on an unreadable
// file or a garbled line.
std::vector<DelayPoint> readDelayPoints(const std::string &path);

// The point's table in a written library, in s and F. Throws OffgridError
// naming the file, cell and group on a missing cell, pin, timing group,
// table or template, on a template whose variables are not
// input_net_transition and total_output_net_capacitance, and on a point
// outside the table's index range; LibertyError on a garbled table.
Table delayTable(const LibertyGroup &library, const DelayPoint &point, double time_scale,
                 double capacitance_scale);

struct DelayCheck
{
  DelayPoint point;
  double table_value = 0.0;  // bilinear
  double direct = 0.0;
  double error() const;      // |table_value - direct|, infinite when not finite
  double bound() const;      // 5 % of |direct| or 2 ps, whichever is larger
  bool passes() const;
};

// The check with the largest error over its bound; throws
// std::invalid_argument on none.
const DelayCheck &worstDelayCheck(const std::vector<DelayCheck> &checks);

// True when every check passes; false on none.
bool delayChecksPass(const std::vector<DelayCheck> &checks);

// One line a point and the verdict line, for the check's report.
std::string delayCheckReport(const std::string &title, const std::vector<DelayCheck> &checks);

} // namespace acvex
