// ============================================================================
// offgrid.cc  setup, hold and pulse width tables off the grid
// ============================================================================

#include "char/offgrid.h"

#include <algorithm>
#include <cstdio>
#include <fstream>
#include <sstream>

#include "liberty/reader.h"

namespace acvex {

namespace {

const LibertyGroup *timingOf(const LibertyGroup &pin, const std::string &type,
                             const std::string &related)
{
  for (const LibertyGroup *timing : pin.groupsOfType("timing"))
    if (timing->value("timing_type") == type &&
        timing->value("related_pin") == related)
      return timing;
  return nullptr;
}

// The entry's value searched directly: the larger over its stored values
double directValue(const ConstraintEntry &entry, const DirectSearch &search, double data_slew,
                   double clock_slew, double guess)
{
  double value = 0.0;
  bool first = true;
  for (bool captured : entry.captured) {
    double found = search(entry.kind, captured, data_slew, clock_slew, guess);
    value = first ? found : std::max(value, found);
    first = false;
  }
  return value;
}

} // namespace

std::vector<ConstraintEntry> registerConstraints(const LibertyGroup &library,
                                                 const std::string &cell,
                                                 const std::string &clock,
                                                 const std::string &data, double time_scale,
                                                 const std::vector<std::string> &omitted)
{
  const LibertyGroup *cell_group = library.findGroup("cell", cell);
  if (!cell_group)
    throw OffgridError(library.file + ": no cell " + cell);

  struct Wanted
  {
    std::string pin, arc, table;
    TrialKind kind;
    std::vector<bool> captured;
  };
  // A rising D in hold_rising is the edge after the clock, which leaves 0
  const std::vector<Wanted> wanted{
    {data, "setup_rising", "rise_constraint", TrialKind::setup, {true}},
    {data, "setup_rising", "fall_constraint", TrialKind::setup, {false}},
    {data, "hold_rising", "rise_constraint", TrialKind::hold, {false}},
    {data, "hold_rising", "fall_constraint", TrialKind::hold, {true}},
    {clock, "min_pulse_width", "rise_constraint", TrialKind::pulse_high, {true, false}},
    {clock, "min_pulse_width", "fall_constraint", TrialKind::pulse_low, {true, false}},
  };

  std::vector<ConstraintEntry> entries;
  for (const Wanted &item : wanted) {
    bool left_out = std::find(omitted.begin(), omitted.end(), item.arc) != omitted.end();
    std::string where = library.file + ": cell " + cell + " pin " + item.pin + " ";
    const LibertyGroup *pin = cell_group->findGroup("pin", item.pin);
    if (!pin)
      throw OffgridError(where + "is missing");
    const LibertyGroup *timing = timingOf(*pin, item.arc, clock);
    if (!timing) {
      if (left_out)
        continue;
      throw OffgridError(where + "has no " + item.arc + " timing group against " + clock);
    }
    const LibertyGroup *group = timing->findGroup(item.table);
    if (!group)
      throw OffgridError(where + item.arc + " has no " + item.table);
    ConstraintEntry entry;
    entry.arc = item.arc;
    entry.table = item.table;
    entry.kind = item.kind;
    entry.captured = item.captured;
    entry.values = readTable(*group, time_scale, time_scale, time_scale);
    bool one_axis = item.arc == "min_pulse_width";
    if (one_axis != entry.values.index2().empty())
      throw OffgridError(where + item.arc + " " + item.table + " has " +
                         (one_axis ? "two axes, not one" : "one axis, not two"));

    // Axes from the template's variables
    std::string template_name = group->names.empty() ? "" : group->names[0];
    const LibertyGroup *grid =
      template_name.empty() ? nullptr : library.findGroup("lu_table_template", template_name);
    if (!grid)
      throw OffgridError(where + item.arc + " " + item.table + " refers to template '" +
                         template_name + "', which the library does not hold");
    std::string variable_1 = grid->value("variable_1");
    std::string variable_2 = grid->value("variable_2");
    const std::string data_axis = "constrained_pin_transition";
    const std::string clock_axis = "related_pin_transition";
    if (one_axis && variable_1 == clock_axis && variable_2.empty())
      entry.clock_first = true;
    else if (!one_axis && variable_1 == data_axis && variable_2 == clock_axis)
      entry.clock_first = false;
    else if (!one_axis && variable_1 == clock_axis && variable_2 == data_axis)
      entry.clock_first = true;
    else
      throw OffgridError(where + item.arc + " " + item.table + ": template " + template_name +
                         " has variable_1 '" + variable_1 + "' and variable_2 '" + variable_2 +
                         "', not the constrained and related pin transitions");
    entries.push_back(entry);
  }
  return entries;
}

std::vector<OffgridPoint> checkOffgrid(const std::vector<ConstraintEntry> &entries,
                                       const DirectSearch &search, std::uint64_t seed)
{
  std::vector<OffgridPoint> points;
  std::uint64_t number = 0;
  for (const ConstraintEntry &entry : entries) {
    bool one_axis = entry.values.index2().empty();
    for (const auto &[x1, x2] :
         offgridPoints(entry.values.index1(), entry.values.index2(), seed + number++)) {
      OffgridPoint point;
      point.table = entry.name();
      point.x1 = x1;
      point.x2 = x2;
      point.table_value = entry.values.lookup(x1, x2);
      double data_slew = one_axis ? 0.0 : (entry.clock_first ? x2 : x1);
      double clock_slew = entry.clock_first ? x1 : x2;
      point.direct = directValue(entry, search, data_slew, clock_slew, point.table_value);
      points.push_back(point);
    }
  }
  return points;
}

std::vector<std::pair<int, std::vector<std::string>>> readPointLines(const std::string &path,
                                                                     const std::string &what)
{
  std::ifstream in(path);
  if (!in)
    throw OffgridError(path + ": cannot read the " + what);
  std::vector<std::pair<int, std::vector<std::string>>> lines;
  std::string text;
  for (int number = 1; std::getline(in, text); number++) {
    std::istringstream words(text.substr(0, text.find('#')));
    std::vector<std::string> fields;
    for (std::string word; words >> word;)
      fields.push_back(word);
    if (!fields.empty())
      lines.emplace_back(number, fields);
  }
  return lines;
}

std::vector<ReviewPoint> readReviewPoints(const std::string &path)
{
  std::vector<ReviewPoint> points;
  for (const auto &[number, fields] : readPointLines(path, "review points")) {
    std::string where = path + ":" + std::to_string(number) + ": ";
    if (fields.size() != 6)
      throw OffgridError(where + "a review point is cell, corner, arc, table, data and "
                                 "clock transition in ps");
    ReviewPoint point;
    point.cell = fields[0];
    point.corner = fields[1];
    point.arc = fields[2];
    point.table = fields[3];
    point.line = number;
    bool pulse = point.arc == "min_pulse_width";
    if (!pulse && point.arc != "setup_rising" && point.arc != "hold_rising")
      throw OffgridError(where + "arc '" + point.arc + "' is not checked off the grid");
    if (point.table != "rise_constraint" && point.table != "fall_constraint")
      throw OffgridError(where + "table '" + point.table + "' is no constraint table");
    auto picoseconds = [&](const std::string &word, const char *what) {
      double value = 0.0;
      if (!parseLibertyNumber(word, value) || !(value > 0.0))
        throw OffgridError(where + what + " '" + word + "' is not a transition in ps");
      return value * 1e-12;
    };
    if (pulse && fields[4] != "-")
      throw OffgridError(where + "a pulse width has no data transition, so it is '-'");
    point.data_slew = pulse ? 0.0 : picoseconds(fields[4], "data transition");
    point.clock_slew = picoseconds(fields[5], "clock transition");
    points.push_back(point);
  }
  return points;
}

std::vector<OffgridPoint> checkReviewPoints(const std::vector<ConstraintEntry> &entries,
                                            const std::vector<ReviewPoint> &points,
                                            const std::string &cell, const std::string &corner,
                                            const DirectSearch &search)
{
  std::vector<OffgridPoint> checked;
  for (const ReviewPoint &review : points) {
    if (review.cell != cell || review.corner != corner)
      continue;
    const ConstraintEntry *entry = nullptr;
    for (const ConstraintEntry &candidate : entries)
      if (candidate.name() == review.name())
        entry = &candidate;
    if (!entry)
      throw OffgridError("review point on line " + std::to_string(review.line) + ": " + cell +
                         " at " + corner + " has no " + review.name() + " table");
    bool one_axis = entry->values.index2().empty();
    OffgridPoint point;
    point.table = review.name() + " (review)";
    point.x1 = one_axis || entry->clock_first ? review.clock_slew : review.data_slew;
    point.x2 = one_axis ? 0.0 : (entry->clock_first ? review.data_slew : review.clock_slew);
    point.table_value = entry->values.lookup(point.x1, point.x2);
    point.direct =
      directValue(*entry, search, review.data_slew, review.clock_slew, point.table_value);
    checked.push_back(point);
  }
  return checked;
}

std::string offgridReport(const std::string &title, const std::vector<OffgridPoint> &points,
                          double bound)
{
  std::string text = title + "\n";
  char line[256];
  std::snprintf(line, sizeof line, "%-32s %10s %10s %10s %10s %8s\n", "table", "x1_ps",
                "x2_ps", "table_ps", "direct_ps", "error_ps");
  text += line;
  for (const OffgridPoint &point : points) {
    std::snprintf(line, sizeof line, "%-32s %10.2f %10.2f %10.2f %10.2f %8.2f%s\n",
                  point.table.c_str(), point.x1 * 1e12, point.x2 * 1e12,
                  point.table_value * 1e12, point.direct * 1e12, point.error() * 1e12,
                  point.error() <= bound ? "" : "  miss");
    text += line;
  }
  if (points.empty())
    return text + "FAIL: no point was checked\n";
  const OffgridPoint &worst = worstPoint(points);
  std::snprintf(line, sizeof line, "%s: worst %s at %.2f ps, %.2f ps, error %.2f ps, bound %.2f ps\n",
                offgridPasses(points, bound) ? "PASS" : "FAIL", worst.table.c_str(),
                worst.x1 * 1e12, worst.x2 * 1e12, worst.error() * 1e12, bound * 1e12);
  return text + line;
}

} // namespace acvex
