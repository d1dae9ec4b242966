// ============================================================================
// probe.h  Vmin probe: register capture at slow clocking
// ============================================================================

#pragma once

#include <functional>
#include <map>
#include <optional>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

namespace acvex {

class ProbeError : public std::runtime_error
{
public:
  using std::runtime_error::runtime_error;
};

constexpr double probe_period_delays = 2000.0;  // nominal clock-to-output delays
constexpr int probe_max_doublings = 4;
constexpr double probe_settle_fraction = 0.10;  // of the rail
constexpr double probe_ramp = 50e-12;           // s, 0-100 %, clock and data, times k
constexpr double probe_load = 5e-15;            // F, on the output
constexpr double probe_steps_a_period = 500.0;  // maximum step: period over this

// ---------------------------------------------------------------------------
// Register list

// Where the output must hold the captured value: to the next clock edge
// (flip-flops and latches), or while the clock is high (a clock gate,
// whose output follows the clock).
enum class ProbeWindow { cycle, high };

struct ProbeRegister
{
  std::string cell;                   // dfxtp_1
  std::string clock, data, output;    // pins
  ProbeWindow window = ProbeWindow::cycle;
  std::map<std::string, bool> held;   // other inputs at a fixed level
  std::string storage;                // kit node holding the output's value
};

// The register list from a CSV file whose first line is
// "cell,clock,data,output,window,held,storage", window "cycle" or "high",
// held pins as "PIN=0;PIN=1" and storage a node of the kit netlist (letters,
// digits, _ and #) or empty. Lines starting with # and blank lines are
// skipped. Throws ProbeError naming the file and line on a missing file, a
// bad header, a garbled line, a pin named twice or a cell given twice.
std::vector<ProbeRegister> readProbeRegisters(const std::string &path);
const ProbeRegister &findProbeRegister(const std::vector<ProbeRegister> &list,
                                       const std::string &cell);

// ---------------------------------------------------------------------------
// One run

// Clock and data of one run at period P. D starts at 1 and the clock low;
// clock edge k (1 to 3) starts at P/2 + (k - 1) P and stays high for P/4.
// D moves half a period ahead of edges 2 and 3 and of the end: edge 1
// stores 1, edge 2 captures 0 from the stored 1 and edge 3 captures 1 from
// the stored 0. The run ends four ramps after a period after edge 3.
struct ProbeEdge
{
  double clock_crossing = 0.0;  // s, at half the supply
  double window_end = 0.0;      // s, the output must hold to here
  bool value = false;           // captured value
};

struct ProbeStimulus
{
  double ramp = 0.0;  // s, 0-100 %
  std::vector<std::pair<double, double>> clock;
  std::vector<std::pair<double, double>> data;
  std::vector<ProbeEdge> edges;
  double stop = 0.0;
};

ProbeStimulus probeStimulus(double period, double ramp, double vdd, ProbeWindow window);

// Outcome of one run: each edge's output enters the band of fraction * vdd
// around its value after the clock crossing and stays there at every time
// point up to the window's end. The first edge that does not fails the run.
// The clock-to-output of edges 2 and 3 is taken where the output starts
// on the other side of half the supply (a clock gate's output does not
// move for a 0). Throws ProbeError, as undecided, on unusable vectors, a
// run that ends early, or one that holds no time point inside a clock ramp,
// because a step over the ramp leaves the edge unresolved.
struct ProbeOutcome
{
  bool passed = false;
  std::string reason;            // of a failure
  std::vector<double> clock_to_output;  // s, edges 2 and 3 at half the supply
};

ProbeOutcome probeOutcome(const ProbeStimulus &stimulus, const std::vector<double> &time,
                          const std::vector<double> &output, double vdd,
                          double fraction = probe_settle_fraction);

// ---------------------------------------------------------------------------
// One ladder step

// First period of a step: probe_period_delays nominal clock-to-output
// delays, times the step's k. Throws ProbeError on a delay or k that is not
// positive and finite.
double probePeriod(double nominal_clock_to_output, double k);

// A step runs at its first period, then doubles it after a failing run, at
// most max_doublings times. A run that cannot be decided (ngspice did not
// converge, a missing vector) fails the step at once and is never a pass.
struct StepRun
{
  double period = 0.0;
  bool passed = false;
  std::string reason;
};

struct StepOutcome
{
  bool passed = false;
  int doublings = 0;
  double period = 0.0;   // s, of the last run
  std::string reason;    // of the last failing run
  std::vector<StepRun> runs;
};

// run(period) gives the outcome, or throws std::runtime_error when the run
// cannot be decided.
StepOutcome probeStep(const std::function<ProbeOutcome(double period)> &run,
                      double first_period, int max_doublings = probe_max_doublings);

// ---------------------------------------------------------------------------
// Ladder

// One row of build/probe/vmin.csv
struct ProbeRow
{
  std::string corner;     // tt_025C_0v60
  std::string cell;       // dfxtp_1
  double k = 0.0;
  double period = 0.0;    // s, of the last run; 0 where none ran
  int doublings = 0;
  bool passed = false;
  std::string reason;
};

// Rows as CSV, a header line first
std::string probeRowsCsv(const std::vector<ProbeRow> &rows);
// Reads rows written by probeRowsCsv; throws ProbeError naming the file and
// line on a missing file, a bad header or a garbled line.
std::vector<ProbeRow> readProbeRows(const std::string &path);

// Vmin of one temperature from its rows: the lowest step above the first
// failing step of any register, where every register of `cells` has
// passed every step from the top of `ladder` down to it. Throws ProbeError
// when a register has no row at a step that it needs, or when the top step
// fails. The ladder is in falling supply order.
struct LadderEnd
{
  std::string vmin;            // corner name of Vmin
  std::string first_failure;   // empty when every step passed
  std::vector<std::string> corners;  // top of the ladder down to Vmin
};

LadderEnd ladderEnd(const std::vector<std::string> &ladder, const std::vector<std::string> &cells,
                    const std::vector<ProbeRow> &rows);

// Ladder of one temperature: nominal supply down to the lowest supply in
// 0.10 V steps, as corner names.
std::vector<std::string> supplyLadder(const std::string &process, double temperature,
                                      double top, double bottom);

} // namespace acvex
