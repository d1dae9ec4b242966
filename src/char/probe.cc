// ============================================================================
// probe.cc  Vmin probe: register capture at slow clocking
// ============================================================================

#include "char/probe.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>
#include <set>

#include "char/corner.h"
#include "char/measure.h"
#include "util/text.h"

namespace acvex {

namespace {

std::vector<std::string> splitFields(const std::string &line, char separator, size_t most)
{
  std::vector<std::string> fields;
  size_t start = 0;
  while (fields.size() + 1 < most) {
    size_t next = line.find(separator, start);
    if (next == std::string::npos)
      break;
    fields.push_back(trim(line.substr(start, next - start)));
    start = next + 1;
  }
  fields.push_back(trim(line.substr(start)));
  return fields;
}

bool isName(const std::string &text)
{
  if (text.empty())
    return false;
  for (char c : text)
    if (!std::isalnum(static_cast<unsigned char>(c)) && c != '_')
      return false;
  return true;
}

std::string picoseconds(double seconds)
{
  char buffer[64];
  std::snprintf(buffer, sizeof buffer, "%.2f ps", seconds * 1e12);
  return buffer;
}

// Rows of a CSV file under its header line, each with its place for
// messages and exactly `count` fields (the last takes any commas left).
// Comment lines (#) and blank lines are skipped. Throws ProbeError naming
// the file and line on a missing file, another header or a row of another
// field count.
struct CsvRow
{
  std::string where;  // path:line:
  std::vector<std::string> fields;
};

std::vector<CsvRow> csvRows(const std::string &path, const std::string &header, size_t count,
                            bool last_takes_commas)
{
  std::ifstream in(path);
  if (!in)
    throw ProbeError(path + ": cannot read");
  std::vector<CsvRow> rows;
  bool headed = false;
  std::string line;
  int number = 0;
  while (std::getline(in, line)) {
    number++;
    std::string text = trim(line);
    if (text.empty() || text[0] == '#')
      continue;
    if (!headed) {
      if (text != header)
        throw ProbeError(path + ": the first line must be " + header);
      headed = true;
      continue;
    }
    CsvRow row{path + ":" + std::to_string(number) + ": ",
               splitFields(text, ',', last_takes_commas ? count : 99)};
    if (row.fields.size() != count)
      throw ProbeError(row.where + "expected " + std::to_string(count) + " fields, found " +
                       std::to_string(row.fields.size()));
    rows.push_back(row);
  }
  if (!headed)
    throw ProbeError(path + ": the first line must be " + header);
  return rows;
}

} // namespace

// ---------------------------------------------------------------------------
// Register list

std::vector<ProbeRegister> readProbeRegisters(const std::string &path)
{
  std::vector<ProbeRegister> list;
  std::set<std::string> cells;
  for (const auto &[where, fields] :
       csvRows(path, "cell,clock,data,output,window,held,storage", 7, false)) {
    ProbeRegister entry;
    entry.cell = fields[0];
    entry.clock = fields[1];
    entry.data = fields[2];
    entry.output = fields[3];
    std::set<std::string> pins;
    for (const std::string *name : {&entry.cell, &entry.clock, &entry.data, &entry.output}) {
      if (!isName(*name))
        throw ProbeError(where + "'" + *name + "' is not a name");
      if (name != &entry.cell && !pins.insert(*name).second)
        throw ProbeError(where + "pin " + *name + " is named twice");
    }
    if (fields[4] == "cycle")
      entry.window = ProbeWindow::cycle;
    else if (fields[4] == "high")
      entry.window = ProbeWindow::high;
    else
      throw ProbeError(where + "window '" + fields[4] + "' is not cycle or high");
    if (!fields[5].empty()) {
      for (const std::string &item : splitFields(fields[5], ';', 99)) {
        std::vector<std::string> pair = splitFields(item, '=', 2);
        if (pair.size() != 2 || !isName(pair[0]) || (pair[1] != "0" && pair[1] != "1"))
          throw ProbeError(where + "held pin '" + item + "' is not PIN=0 or PIN=1");
        if (!pins.insert(pair[0]).second)
          throw ProbeError(where + "pin " + pair[0] + " is named twice");
        entry.held[pair[0]] = pair[1] == "1";
      }
    }
    entry.storage = fields[6];
    for (char c : entry.storage)
      if (!std::isalnum(static_cast<unsigned char>(c)) && c != '_' && c != '#')
        throw ProbeError(where + "storage '" + entry.storage + "' is not a node of the kit netlist");
    if (!cells.insert(entry.cell).second)
      throw ProbeError(where + "cell " + entry.cell + " is given twice");
    list.push_back(entry);
  }
  if (list.empty())
    throw ProbeError(path + ": no register");
  return list;
}

const ProbeRegister &findProbeRegister(const std::vector<ProbeRegister> &list,
                                       const std::string &cell)
{
  for (const ProbeRegister &entry : list)
    if (entry.cell == cell)
      return entry;
  throw ProbeError("register " + cell + " is not in the register list");
}

// ---------------------------------------------------------------------------
// One run

ProbeStimulus probeStimulus(double period, double ramp, double vdd, ProbeWindow window)
{
  if (!(period > 0.0) || !(ramp > 0.0) || !(vdd > 0.0) || !(4 * ramp < period) ||
      !std::isfinite(period))
    throw ProbeError("probe run needs a positive ramp, supply and a period over four "
                     "ramps; period " + picoseconds(period) + ", ramp " + picoseconds(ramp));
  ProbeStimulus stimulus;
  stimulus.ramp = ramp;
  stimulus.clock.push_back({0.0, 0.0});
  stimulus.data.push_back({0.0, vdd});
  const bool values[] = {true, false, true};
  for (int k = 0; k < 3; k++) {
    double start = 0.5 * period + k * period;
    stimulus.clock.push_back({start, 0.0});
    stimulus.clock.push_back({start + ramp, vdd});
    stimulus.clock.push_back({start + 0.25 * period, vdd});
    stimulus.clock.push_back({start + 0.25 * period + ramp, 0.0});
    // D moves half a period ahead of the next edge (or of the end)
    double move = start + 0.5 * period;
    double from = values[k] ? vdd : 0.0;
    double to = k < 2 ? (values[k + 1] ? vdd : 0.0) : vdd - from;
    stimulus.data.push_back({move, from});
    stimulus.data.push_back({move + ramp, to});
    ProbeEdge edge;
    edge.clock_crossing = start + 0.5 * ramp;
    edge.window_end = window == ProbeWindow::cycle ? start + period : start + 0.25 * period;
    edge.value = values[k];
    stimulus.edges.push_back(edge);
  }
  // A little past the last window, which ngspice's last point must reach
  stimulus.stop = 3.5 * period + 4 * ramp;
  return stimulus;
}

ProbeOutcome probeOutcome(const ProbeStimulus &stimulus, const std::vector<double> &time,
                          const std::vector<double> &output, double vdd, double fraction)
{
  if (time.empty() || time.size() != output.size())
    throw ProbeError("probe run gave " + std::to_string(time.size()) + " time points and " +
                     std::to_string(output.size()) + " output values");
  for (size_t i = 0; i < time.size(); i++)
    if (!std::isfinite(time[i]) || !std::isfinite(output[i]) ||
        (i > 0 && !(time[i] > time[i - 1])))
      throw ProbeError("probe run gave an unusable vector at point " + std::to_string(i));
  if (stimulus.edges.empty() || time.back() < stimulus.edges.back().window_end)
    throw ProbeError("probe run ended at " + picoseconds(time.back()) +
                     ", before its last window");

  ProbeOutcome outcome;
  for (size_t k = 0; k < stimulus.edges.size(); k++) {
    const ProbeEdge &edge = stimulus.edges[k];
    double rail = edge.value ? vdd : 0.0;
    auto inside = [&](double value) { return std::fabs(value - rail) <= fraction * vdd; };
    std::string name = "edge " + std::to_string(k + 1) + " (" + (edge.value ? "1" : "0") + ")";
    auto in_ramp = std::find_if(time.begin(), time.end(), [&](double t) {
      return t > edge.clock_crossing - 0.5 * stimulus.ramp &&
             t < edge.clock_crossing + 0.5 * stimulus.ramp;
    });
    if (in_ramp == time.end())
      throw ProbeError(name + ": the run holds no time point inside the clock ramp at " +
                       picoseconds(edge.clock_crossing));
    size_t i = 0;
    while (i < time.size() && time[i] <= edge.clock_crossing)
      i++;
    while (i < time.size() && time[i] <= edge.window_end && !inside(output[i]))
      i++;
    if (i == time.size() || time[i] > edge.window_end) {
      outcome.reason = name + ": the output did not reach its band before " +
                       picoseconds(edge.window_end);
      return outcome;
    }
    for (; i < time.size() && time[i] <= edge.window_end; i++)
      if (!inside(output[i])) {
        outcome.reason = name + ": the output left its band at " + picoseconds(time[i]);
        return outcome;
      }
    double before = sampleAt(time, output, edge.clock_crossing);
    if (k > 0 && (edge.value ? before < 0.5 * vdd : before > 0.5 * vdd))
      outcome.clock_to_output.push_back(
        findCrossing(time, output, 0.5 * vdd, edge.value ? Edge::rise : Edge::fall,
                     edge.clock_crossing) -
        edge.clock_crossing);
  }
  outcome.passed = true;
  return outcome;
}

// ---------------------------------------------------------------------------
// One ladder step

double probePeriod(double nominal_clock_to_output, double k)
{
  if (!(nominal_clock_to_output > 0.0) || !std::isfinite(nominal_clock_to_output) ||
      !(k > 0.0) || !std::isfinite(k))
    throw ProbeError("probe period needs a positive clock-to-output and k; clock-to-output " +
                     picoseconds(nominal_clock_to_output) + ", k " + std::to_string(k));
  return probe_period_delays * nominal_clock_to_output * k;
}

StepOutcome probeStep(const std::function<ProbeOutcome(double period)> &run,
                      double first_period, int max_doublings)
{
  if (!(first_period > 0.0) || !std::isfinite(first_period) || max_doublings < 0)
    throw ProbeError("probe step needs a positive first period and doublings of 0 or more");
  StepOutcome outcome;
  double period = first_period;
  for (int doubling = 0;; doubling++) {
    StepRun record{period, false, ""};
    outcome.doublings = doubling;
    outcome.period = period;
    try {
      ProbeOutcome result = run(period);
      record.passed = result.passed;
      record.reason = result.reason;
    } catch (const std::runtime_error &error) {
      record.reason = std::string("run not decided: ") + error.what();
      outcome.runs.push_back(record);
      outcome.reason = record.reason;
      return outcome;
    }
    outcome.runs.push_back(record);
    if (record.passed) {
      outcome.passed = true;
      outcome.reason.clear();
      return outcome;
    }
    outcome.reason = record.reason;
    if (doubling >= max_doublings)
      return outcome;
    period *= 2;
  }
}

// ---------------------------------------------------------------------------
// Ladder

namespace {
const char *const rows_header = "corner,cell,k,period_s,doublings,result,reason";
}

std::string probeRowsCsv(const std::vector<ProbeRow> &rows)
{
  std::string text = std::string(rows_header) + "\n";
  for (const ProbeRow &row : rows) {
    std::string reason = row.reason;
    std::replace(reason.begin(), reason.end(), ',', ';');
    std::replace(reason.begin(), reason.end(), '\n', ' ');
    char numbers[128];
    std::snprintf(numbers, sizeof numbers, "%.6g,%.6e,%d", row.k, row.period, row.doublings);
    text += row.corner + "," + row.cell + "," + numbers + "," + (row.passed ? "pass" : "fail") +
            "," + reason + "\n";
  }
  return text;
}

std::vector<ProbeRow> readProbeRows(const std::string &path)
{
  std::vector<ProbeRow> rows;
  for (const auto &[where, fields] : csvRows(path, rows_header, 7, true)) {
    ProbeRow row;
    try {
      row.corner = Corner::parse(fields[0]).name();
    } catch (const CornerError &error) {
      throw ProbeError(where + error.what());
    }
    if (row.corner != fields[0])
      throw ProbeError(where + "corner '" + fields[0] + "' is not written as " + row.corner);
    row.cell = fields[1];
    if (!isName(row.cell))
      throw ProbeError(where + "'" + row.cell + "' is not a cell name");
    std::uint64_t doublings = 0;
    if (!parseNumber(fields[2], row.k) || row.k < 0.0 || !parseNumber(fields[3], row.period) ||
        row.period < 0.0 || !parseWhole(fields[4], probe_max_doublings, doublings))
      throw ProbeError(where + "k, period or doublings is not a number in range");
    row.doublings = static_cast<int>(doublings);
    if (fields[5] != "pass" && fields[5] != "fail")
      throw ProbeError(where + "result '" + fields[5] + "' is not pass or fail");
    row.passed = fields[5] == "pass";
    row.reason = fields[6];
    if (row.passed == !row.reason.empty())
      throw ProbeError(where + (row.passed ? "a pass gives a reason" : "a failure gives no reason"));
    rows.push_back(row);
  }
  return rows;
}

LadderEnd ladderEnd(const std::vector<std::string> &ladder, const std::vector<std::string> &cells,
                    const std::vector<ProbeRow> &rows)
{
  if (ladder.empty() || cells.empty())
    throw ProbeError("a ladder end needs steps and registers");
  std::map<std::pair<std::string, std::string>, const ProbeRow *> found;
  for (const ProbeRow &row : rows)
    if (!found.insert({{row.corner, row.cell}, &row}).second)
      throw ProbeError("two rows for " + row.cell + " at " + row.corner);
  LadderEnd end;
  for (const std::string &step : ladder) {
    std::vector<std::string> failing;
    for (const std::string &cell : cells) {
      auto row = found.find({step, cell});
      if (row == found.end())
        throw ProbeError("no probe row for " + cell + " at " + step);
      if (!row->second->passed)
        failing.push_back(cell);
    }
    if (!failing.empty()) {
      if (end.corners.empty())
        throw ProbeError("the top step " + step + " fails (" + failing.front() +
                         "), so there is no Vmin");
      end.first_failure = step;
      break;
    }
    end.corners.push_back(step);
  }
  end.vmin = end.corners.back();
  return end;
}

std::vector<std::string> supplyLadder(const std::string &process, double temperature,
                                      double top, double bottom)
{
  long top_cv = std::lround(top * 100);
  long bottom_cv = std::lround(bottom * 100);
  if (!(top >= bottom) || std::fabs(top * 100 - top_cv) > 1e-6 ||
      std::fabs(bottom * 100 - bottom_cv) > 1e-6 || top > highest_supply + 1e-9 ||
      bottom < lowest_supply - 1e-9)
    throw ProbeError("supply ladder from " + std::to_string(top) + " V to " +
                     std::to_string(bottom) + " V is not a falling ladder in range");
  std::vector<std::string> corners;
  for (long cv = top_cv; cv >= bottom_cv; cv -= 10)
    corners.push_back(Corner{process, temperature, cv / 100.0}.name());
  return corners;
}

} // namespace acvex
