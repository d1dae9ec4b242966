// ============================================================================
// delay_points.cc  delay and transition tables at listed points
// ============================================================================

#include "char/delay_points.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <limits>
#include <stdexcept>

#include "char/offgrid.h"
#include "liberty/reader.h"

namespace acvex {

namespace {

const char *const table_kinds[] = {"cell_rise", "cell_fall", "rise_transition",
                                   "fall_transition"};

} // namespace

std::string DelayPoint::name() const
{
  return related_pin + " to " + output + (when.empty() ? "" : " when " + when) + " " + table;
}

std::vector<DelayPoint> readDelayPoints(const std::string &path)
{
  std::vector<DelayPoint> points;
  for (const auto &[number, fields] : readPointLines(path, "delay points")) {
    std::string where = path + ":" + std::to_string(number) + ": ";
    if (fields.size() != 8)
      throw OffgridError(where + "a delay point is cell, corner, output, related pin, when, "
                                 "table, input transition in ps and load in fF");
    DelayPoint point;
    point.cell = fields[0];
    point.corner = fields[1];
    point.output = fields[2];
    point.related_pin = fields[3];
    point.when = fields[4] == "-" ? "" : fields[4];
    point.table = fields[5];
    point.line = number;
    if (std::find(std::begin(table_kinds), std::end(table_kinds), point.table) ==
        std::end(table_kinds))
      throw OffgridError(where + "table '" + point.table + "' is no delay or transition table");
    auto positive = [&](const std::string &word, const char *what, double scale) {
      double value = 0.0;
      if (!parseLibertyNumber(word, value) || !(value > 0.0))
        throw OffgridError(where + what + " '" + word + "' is not a positive number");
      return value * scale;
    };
    point.slew = positive(fields[6], "input transition", 1e-12);
    point.load = positive(fields[7], "load", 1e-15);
    points.push_back(point);
  }
  return points;
}

Table delayTable(const LibertyGroup &library, const DelayPoint &point, double time_scale,
                 double capacitance_scale)
{
  std::string where = library.file + ": cell " + point.cell + " ";
  const LibertyGroup *cell = library.findGroup("cell", point.cell);
  if (!cell)
    throw OffgridError(where + "is missing");
  const LibertyGroup *pin = cell->findGroup("pin", point.output);
  if (!pin)
    throw OffgridError(where + "has no pin " + point.output);

  // Timing group by related pin and when
  const LibertyGroup *timing = nullptr;
  for (const LibertyGroup *candidate : pin->groupsOfType("timing"))
    if (candidate->value("related_pin") == point.related_pin &&
        candidate->value("when") == point.when)
      timing = candidate;
  where += "pin " + point.output + " ";
  if (!timing)
    throw OffgridError(where + "has no timing group from " + point.related_pin +
                       (point.when.empty() ? " without when" : " when " + point.when));
  const LibertyGroup *group = timing->findGroup(point.table);
  if (!group)
    throw OffgridError(where + "timing from " + point.related_pin + " has no " + point.table);

  // Axes from the template's variables
  std::string template_name = group->names.empty() ? "" : group->names[0];
  const LibertyGroup *grid =
    template_name.empty() ? nullptr : library.findGroup("lu_table_template", template_name);
  if (!grid)
    throw OffgridError(where + point.table + " refers to template '" + template_name +
                       "', which the library does not hold");
  if (grid->value("variable_1") != "input_net_transition" ||
      grid->value("variable_2") != "total_output_net_capacitance")
    throw OffgridError(where + point.table + ": template " + template_name +
                       " has variable_1 '" + grid->value("variable_1") + "' and variable_2 '" +
                       grid->value("variable_2") +
                       "', not input_net_transition and total_output_net_capacitance");

  Table table = readTable(*group, time_scale, capacitance_scale, time_scale);
  if (table.index2().empty() || table.extrapolates(point.slew, point.load))
    throw OffgridError(where + point.name() + ": the point on line " +
                       std::to_string(point.line) + " lies outside the table's grid");
  return table;
}

// ---------------------------------------------------------------------------
// Verdict

double DelayCheck::error() const
{
  if (!std::isfinite(table_value) || !std::isfinite(direct))
    return std::numeric_limits<double>::infinity();
  return std::abs(table_value - direct);
}

double DelayCheck::bound() const
{
  return toleranceBound(direct, Tolerance{});
}

bool DelayCheck::passes() const
{
  return !missesTolerance(table_value, direct, Tolerance{});
}

const DelayCheck &worstDelayCheck(const std::vector<DelayCheck> &checks)
{
  if (checks.empty())
    throw std::invalid_argument("no delay check to choose from");
  const DelayCheck *worst = &checks.front();
  for (const DelayCheck &check : checks)
    if (!(check.error() / check.bound() <= worst->error() / worst->bound()))
      worst = &check;
  return *worst;
}

bool delayChecksPass(const std::vector<DelayCheck> &checks)
{
  if (checks.empty())
    return false;
  return std::all_of(checks.begin(), checks.end(),
                     [](const DelayCheck &check) { return check.passes(); });
}

std::string delayCheckReport(const std::string &title, const std::vector<DelayCheck> &checks)
{
  std::string text = title + "\n";
  char line[320];
  std::snprintf(line, sizeof line, "%-36s %10s %8s %10s %10s %8s %8s\n", "table", "slew_ps",
                "load_ff", "table_ps", "direct_ps", "error_ps", "bound_ps");
  text += line;
  for (const DelayCheck &check : checks) {
    std::snprintf(line, sizeof line, "%-36s %10.1f %8.3f %10.2f %10.2f %8.2f %8.2f%s\n",
                  check.point.name().c_str(), check.point.slew * 1e12, check.point.load * 1e15,
                  check.table_value * 1e12, check.direct * 1e12, check.error() * 1e12,
                  check.bound() * 1e12, check.passes() ? "" : "  miss");
    text += line;
  }
  if (checks.empty())
    return text + "FAIL: no point was checked\n";
  const DelayCheck &worst = worstDelayCheck(checks);
  std::snprintf(line, sizeof line,
                "%s: worst %s at %.1f ps, %.3f fF, error %.2f ps (%.2f %%), bound %.2f ps\n",
                delayChecksPass(checks) ? "PASS" : "FAIL", worst.point.name().c_str(),
                worst.point.slew * 1e12, worst.point.load * 1e15, worst.error() * 1e12,
                100.0 * worst.error() / std::abs(worst.direct), worst.bound() * 1e12);
  return text + line;
}

} // namespace acvex
