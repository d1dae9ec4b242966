// ============================================================================
// job.cc  one cell at one temperature across its corners
// ============================================================================

#include "char/job.h"

#include <sys/resource.h>
#include <sys/wait.h>
#include <unistd.h>

#include <algorithm>
#include <chrono>
#include <cmath>
#include <limits>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <map>
#include <set>
#include <sstream>
#include <tuple>

#include <nlohmann/json.hpp>

#include "char/arcs.h"
#include "char/cell.h"
#include "char/corner.h"
#include "char/delay_points.h"
#include "char/function.h"
#include "char/grid.h"
#include "char/measure.h"
#include "char/netlist.h"
#include "char/offgrid.h"
#include "char/probe.h"
#include "char/refine.h"
#include "char/register_job.h"
#include "char/sequential.h"
#include "liberty/header.h"
#include "liberty/merge.h"
#include "liberty/reader.h"
#include "liberty/writer.h"
#include "spice/deck.h"
#include "spice/session.h"
#include "util/text.h"

namespace acvex {

namespace fs = std::filesystem;
using nlohmann::json;

namespace {

// ---------------------------------------------------------------------------
// Grid and stimulus constants

constexpr double first_load = 0.5e-15;       // F
constexpr double last_load = 80e-15;         // F
constexpr int load_points = 8;
constexpr double charge_slew = 50e-12;       // s, the datapath's slew, on every grid
// Breakpoints across each input ramp of the cell deck, and after it over half
// a chain stage delay, where the nodes that the input drives switch. The
// step check halves their spacing too.
const std::vector<std::string> ramp_guards{"vramp_guard1", "vramp_guard2", "vramp_guard3",
                                           "vramp_guard4", "vramp_guard5", "vramp_guard6"};
constexpr int ramp_divisions = 20;
constexpr double switching_stages = 0.5;
constexpr int switching_points = 100;
constexpr double chain_ramp = 50e-12;        // s, chain input 0-100 %
constexpr double start_offset = 10e-12;      // s, before the first edge
constexpr double settle_fraction = 0.01;     // of the rail

// A point that could not be measured, kept for the failure record.
class PointError : public std::runtime_error
{
public:
  using std::runtime_error::runtime_error;
};

std::string format(double value)
{
  return formatNumber(value);
}

// Output edges seen after the input's rising and falling ramps.
struct PointResult
{
  EdgeTiming after_input_rise;
  EdgeTiming after_input_fall;
  double step = 0.0;  // s, maximum step of both transients
};

// This process and its finished chain child
// CPU of this process alone (RUSAGE_SELF) or of its finished children
double usageSeconds(int who)
{
  rusage usage{};
  getrusage(who, &usage);
  return usage.ru_utime.tv_sec + usage.ru_utime.tv_usec * 1e-6 + usage.ru_stime.tv_sec +
         usage.ru_stime.tv_usec * 1e-6;
}

double cpuSeconds()
{
  return usageSeconds(RUSAGE_SELF) + usageSeconds(RUSAGE_CHILDREN);
}

double processSeconds()
{
  return usageSeconds(RUSAGE_SELF);
}

// Peak resident memory of this process since the last reset, from
// /proc/self/status; -1 where it cannot be read.
long peakSinceReset()
{
  std::ifstream status("/proc/self/status");
  std::string line;
  while (std::getline(status, line))
    if (line.rfind("VmHWM:", 0) == 0)
      return std::strtol(line.c_str() + 6, nullptr, 10);
  return -1;
}

// Resets the peak that peakSinceReset reads (Linux 4.0 and later).
bool resetPeak()
{
  std::ofstream clear("/proc/self/clear_refs");
  clear << "5";
  clear.close();
  return static_cast<bool>(clear);
}

long peakKilobytes()
{
  long peak = 0;
  for (int who : {RUSAGE_SELF, RUSAGE_CHILDREN}) {
    rusage usage{};
    getrusage(who, &usage);
    peak = std::max(peak, usage.ru_maxrss);
  }
  return peak;
}

// ---------------------------------------------------------------------------
// Characteriser

class Characteriser
{
public:
  Characteriser(const JobOptions &options);
  int run();

private:
  std::string portList(const CellTemplate &cell, const std::vector<std::string> &ports,
                       const std::string &netlist,
                       const std::map<std::string, std::string> &signals);
  void writeDeckCopy(const std::vector<std::string> &lines, const std::string &name);
  void prepareFolders();
  std::vector<std::string> chainDeckLines();
  std::vector<std::string> cellDeckLines();
  json measureChain();
  void setCorner(const Corner &corner);
  void holdInputs(const std::map<std::string, bool> &levels);
  double stageDelay(double first_window);

  PointResult measurePoint(const CombinationalArc &arc, double slew, double load,
                           const PointResult *neighbour, double load_ratio);
  // guard_density 2 puts twice the guard's breakpoints in, for the step check
  PointResult measurePointOnce(const CombinationalArc &arc, double slew,
                               double load, double max_step, int guard_density = 1);
  EdgeTiming measureEdgeOnce(const CombinationalArc &arc, double slew, Edge input_edge,
                             double max_step, int guard_density);
  std::pair<double, double> measureCharge(const std::string &pin,
                                          const std::map<std::string, bool> &side,
                                          double slew, double load);

  RefinedTables characteriseArc(const CombinationalArc &arc, json &record);
  bool checkDelayPoints(const Corner &corner, json &record);
  RegisterCorner registerCorner(const Corner &corner);
  std::string arcName(const CombinationalArc &arc) const;
  void writeFragment(const Corner &corner, const CellGroup &cell);
  void writeFailure(const Corner &corner, const std::string &reason);
  void writeSummary(std::chrono::steady_clock::time_point wall_start);
  json stepCheck(const CombinationalArc &arc, const RefinedTables &outcome,
                 const std::map<std::pair<double, double>, PointResult> &points);

  double longerRamp(double slew) const
  {
    return std::max(rampTime(header_, slew, Edge::rise), rampTime(header_, slew, Edge::fall));
  }

  JobOptions options_;
  CellTemplate cell_;
  CellTemplate chain_cell_;
  LibertyHeader header_;
  std::vector<Corner> corners_;
  std::vector<std::string> dut_ports_;
  std::vector<std::string> chain_ports_;
  double area_ = 0.0;
  std::vector<CombinationalArc> arcs_;
  std::unique_ptr<SpiceSession> session_;
  std::vector<std::string> chain_deck_;
  std::vector<std::string> cell_deck_;
  std::map<std::string, double> k_estimates_;
  std::unique_ptr<RegisterJob> register_job_;
  std::string storage_node_;  // of a register, from the register list

  // Corner state
  double vdd_ = 0.0;
  double stage_delay_ = 0.0;
  double nominal_stage_ = 0.0;
  double k_ = 1.0;
  std::vector<double> slew_index_;
  // Cost of each point of the arc being refined, then grid and check sums
  std::map<std::pair<double, double>, RunCost> point_cost_;
  std::map<std::string, RunCost> split_cost_;
  std::vector<double> load_index_;
  double expected_delay_ = 0.0;
  double expected_slew_ = 0.0;
  double expected_window_ = 0.0;
  std::map<std::string, double> current_loads_;

  json summary_;
  int failed_points_ = 0;
  int retried_points_ = 0;
  int remeasured_points_ = 0;  // run again with the step their edges bound
  int step_check_misses_ = 0;
};

Characteriser::Characteriser(const JobOptions &options) :
  options_(options)
{
  cell_ = CellTemplate::readFile(options_.cell_template);
  chain_cell_ = CellTemplate::readFile(options_.chain_template);
  std::ifstream header_stream(options_.header);
  if (!header_stream)
    throw std::runtime_error(options_.header + ": cannot read header");
  json header_json;
  try {
    header_json = json::parse(header_stream);
  } catch (const json::exception &error) {
    throw std::runtime_error(options_.header + ": " + error.what());
  }
  header_ = headerFromJson(header_json);

  if (options_.corners.empty())
    throw std::runtime_error("no corners given");
  for (const std::string &name : options_.corners) {
    corners_.push_back(Corner::parse(name));
    if (corners_.back().temperature != corners_.front().temperature)
      throw std::runtime_error("corners of one job must share a temperature: " +
                               corners_.front().name() + " and " + name);
    if (corners_.back().process != corners_.front().process)
      throw std::runtime_error("corners of one job must share a process, because the "
                               "models are loaded once: " + corners_.front().name() +
                               " and " + name);
  }

  if (!options_.k_estimates.empty()) {
    k_estimates_ = readKEstimates(options_.k_estimates);
    for (const Corner &corner : corners_)
      if (!k_estimates_.count(corner.name()))
        throw std::runtime_error(options_.k_estimates + ": no k estimate for " +
                                 corner.name());
  }

  dut_ports_ = readSubcktPorts(options_.netlist, cell_.name);
  chain_ports_ = readSubcktPorts(options_.chain_netlist, chain_cell_.name);
  area_ = readMacroArea(options_.lef, cell_.name);

  if (!options_.offgrid_library.empty() && !cell_.isRegister() && options_.review_points.empty())
    throw std::runtime_error("the off-grid check of " + cell_.name +
                             ", which has no ff group, takes its delay points from --points");
  if (cell_.isRegister()) {
    if (!options_.registers.empty()) {
      std::string kit_prefix = options_.kit + "__";
      std::string short_name = cell_.name.rfind(kit_prefix, 0) == 0
                                 ? cell_.name.substr(kit_prefix.size())
                                 : cell_.name;
      storage_node_ =
        findProbeRegister(readProbeRegisters(options_.registers), short_name).storage;
    }
    register_job_ = std::make_unique<RegisterJob>(cell_, header_, options_, storage_node_);
    return;
  }
  for (const OutputPin &output : cell_.outputs) {
    BoolFunction function(output.function);
    for (CombinationalArc &arc : deriveArcs(output.name, function, cell_.inputs))
      arcs_.push_back(arc);
  }
  if (arcs_.empty())
    throw std::runtime_error("cell " + cell_.name + " has no timing arc");
}

// ---------------------------------------------------------------------------
// Deck

std::string Characteriser::portList(const CellTemplate &cell,
                                    const std::vector<std::string> &ports,
                                    const std::string &netlist,
                                    const std::map<std::string, std::string> &signals)
{
  std::string text;
  for (const std::string &port : ports) {
    std::string node;
    for (const SupplyPin &supply : cell.supplies)
      if (supply.name == port)
        node = supply.isPower() ? "vdd" : "0";
    if (node.empty()) {
      auto found = signals.find(port);
      if (found == signals.end())
        throw std::runtime_error(netlist + ": port " + port + " of " + cell.name +
                                 " is not in its cell template");
      node = found->second;
    }
    text += node + ' ';
  }
  return text;
}

void Characteriser::writeDeckCopy(const std::vector<std::string> &lines,
                                  const std::string &name)
{
  std::string path = options_.run_folder + "/" + name;
  std::ofstream copy(path);
  for (const std::string &line : lines)
    copy << line << '\n';
  if (!copy)
    throw std::runtime_error(path + ": cannot write deck");
}

// Every output folder is created and written once before the first
// simulation, so a bad path fails in seconds, not after the job.
void Characteriser::prepareFolders()
{
  std::vector<fs::path> folders{options_.run_folder};
  if (options_.offgrid_library.empty())
    for (const Corner &corner : corners_)
      folders.push_back(fs::path(options_.library_folder) / corner.name());
  for (const fs::path &folder : folders) {
    std::error_code error;
    fs::create_directories(folder, error);
    if (error || !fs::is_directory(folder))
      throw std::runtime_error(folder.string() + ": cannot create output folder" +
                               (error ? ": " + error.message() : ""));
    fs::path probe = folder / ".write_test";
    {
      std::ofstream out(probe);
      out << "acvex write test\n";
      if (!out.flush())
        throw std::runtime_error(folder.string() + ": cannot write in output folder");
    }
    fs::remove(probe);
  }
}

// The chain has its own circuit because its devices would otherwise be
// solved in every cell transient (five times the cost on inv_1).
std::vector<std::string> Characteriser::chainDeckLines()
{
  if (chain_cell_.inputs.size() != 1 || chain_cell_.outputs.size() != 1)
    throw std::runtime_error(options_.chain_template + ": chain cell must be an inverter");
  std::string ports = portList(chain_cell_, chain_ports_, options_.chain_netlist,
                               {{chain_cell_.inputs[0], "in"},
                                {chain_cell_.outputs[0].name, "out"}});
  DeckTemplate deck = DeckTemplate::readFile(options_.chain_deck);
  return deck.fill({
    {"models", options_.models},
    {"process", corners_.front().process},
    {"chain_netlist", fs::absolute(options_.chain_netlist).string()},
    {"chain_ports", ports},
    {"chain_cell", chain_cell_.name},
    {"vdd", format(header_.nom_voltage)},
    {"temperature", format(header_.nom_temperature)},
  });
}

// A second circuit in one libngspice instance loads about three times slower
// than the first, so the chain runs in a child process with its own instance.
json Characteriser::measureChain()
{
  fs::path record = fs::path(options_.run_folder) / "chain.json";
  fs::remove(record);
  std::fflush(nullptr);
  pid_t child = fork();
  if (child < 0)
    throw std::runtime_error("cannot fork the chain measurement");
  if (child == 0) {
    int status = 0;
    try {
      json result;
      session_ = std::make_unique<SpiceSession>(options_.run_folder + "/chain.log");
      session_->load(chain_deck_);
      Corner nominal{corners_.front().process, header_.nom_temperature, header_.nom_voltage};
      setCorner(nominal);
      double nominal_stage = stageDelay(chainFirstWindow(1.0));
      result["nominal_stage_delay_s"] = nominal_stage;

      // Each corner's first window comes from its estimate of k, else from
      // the k of the corner before it in the job.
      double estimate = 1.0;
      for (const Corner &corner : corners_) {
        json stage;
        auto given = k_estimates_.find(corner.name());
        if (given != k_estimates_.end())
          estimate = given->second;
        stage["k_estimate"] = estimate;
        stage["first_window_s"] = chainFirstWindow(estimate);
        double cpu_before = processSeconds();
        try {
          setCorner(corner);
          double stage_delay = stageDelay(chainFirstWindow(estimate));
          stage["stage_delay_s"] = stage_delay;
          estimate = stage_delay / nominal_stage;
        } catch (const PointError &error) {
          stage["failure"] = error.what();
        }
        stage["cpu_s"] = processSeconds() - cpu_before;
        result["corners"][corner.name()] = stage;
      }
      result["transients"] = session_->transientCount();
      result["time_points"] = session_->timePoints();
      result["transient_s"] = session_->transientSeconds();
      std::ofstream out(record);
      out << result.dump(2) << '\n';
      if (!out)
        status = 1;
    } catch (const std::exception &error) {
      std::fprintf(stderr, "acvex char: inverter chain: %s\n", error.what());
      status = 1;
    }
    std::fflush(nullptr);
    _exit(status);
  }

  int status = 0;
  if (waitpid(child, &status, 0) != child || !WIFEXITED(status) ||
      WEXITSTATUS(status) != 0)
    throw std::runtime_error("inverter chain measurement failed; see " +
                             (fs::path(options_.run_folder) / "chain.log").string());
  std::ifstream in(record);
  return json::parse(in);
}

std::vector<std::string> Characteriser::cellDeckLines()
{
  std::map<std::string, std::string> signals;
  std::string sources;
  std::vector<std::string> saves;
  // Registers take piecewise-linear clock and data waveforms
  std::string waveform = cell_.isRegister() ? " 0 pwl(0 0 1 0)\n" : " 0 pulse(0 0 1 10p 10p 1 2)\n";
  for (const std::string &input : cell_.inputs) {
    signals[input] = nodeName(input);
    sources += sourceName(input) + ' ' + nodeName(input) + waveform;
    saves.push_back(nodeName(input));
    saves.push_back(sourceName(input) + "#branch");
  }
  std::string loads;
  for (const OutputPin &output : cell_.outputs) {
    signals[output.name] = nodeName(output.name);
    loads += loadName(output.name) + ' ' + nodeName(output.name) + " 0 1f\n";
    saves.push_back(nodeName(output.name));
  }

  std::map<std::string, std::string> fields;
  if (cell_.isRegister()) {
    std::string guard;
    for (int i = 1; i <= register_guard_sources; i++)
      guard += "vguard" + std::to_string(i) + " guard" + std::to_string(i) +
               " 0 pwl(0 0 1 0)\nrguard" + std::to_string(i) + " guard" + std::to_string(i) +
               " 0 1meg\n";
    fields["step_guard"] = guard;
    fields["state_source"] = stateSourceLines(storage_node_);
  }
  DeckTemplate deck = DeckTemplate::readFile(options_.deck);
  fields.insert({
    {"models", options_.models},
    {"process", corners_.front().process},
    {"netlist", fs::absolute(options_.netlist).string()},
    {"dut_ports", portList(cell_, dut_ports_, options_.netlist, signals)},
    {"cell", cell_.name},
    {"input_sources", sources},
    {"output_loads", loads},
    {"vdd", format(corners_.front().vdd)},
    {"temperature", format(corners_.front().temperature)},
    {"saves", saveLine(saves)},
  });
  return deck.fill(fields);
}

void Characteriser::setCorner(const Corner &corner)
{
  vdd_ = corner.vdd;
  session_->alterValue("vvdd", vdd_);
  session_->setTemperature(corner.temperature);
}

void Characteriser::holdInputs(const std::map<std::string, bool> &levels)
{
  for (const std::string &input : cell_.inputs) {
    auto found = levels.find(input);
    double level = found != levels.end() && found->second ? vdd_ : 0.0;
    session_->alterPulse(sourceName(input), level, level, 1, 10e-12, 10e-12, 1, 2);
  }
}

// Stage delay of inv_1 in a chain, mean of both edges over four stages.
double Characteriser::stageDelay(double first_window)
{
  try {
    return withDoublings<double>(options_.settle_doublings, first_window, [&](double window)
                                   -> std::optional<double> {
      double start = start_offset;
      double fall_edge = start + chain_ramp + window;
      double stop = fall_edge + chain_ramp + window;
      session_->alterPulse("vchain", 0, vdd_, start, chain_ramp, chain_ramp, window,
                           2 * stop);
      Waveforms wave = session_->transient(window / 2000, stop, window / 2000,
                                           {"c1", "c5"});
      double level = vdd_ * header_.input_threshold_rise / 100.0;
      try {
        double rise_c1 = findCrossing(wave.time, wave["c1"], level, Edge::fall, start);
        double rise_c5 = findCrossing(wave.time, wave["c5"], level, Edge::fall, start);
        double fall_c1 = findCrossing(wave.time, wave["c1"], level, Edge::rise, fall_edge);
        double fall_c5 = findCrossing(wave.time, wave["c5"], level, Edge::rise, fall_edge);
        if (rise_c5 < fall_edge)
          return ((rise_c5 - rise_c1) + (fall_c5 - fall_c1)) / 8.0;
      } catch (const MeasureError &) {
      }
      return std::nullopt;
    });
  } catch (const std::runtime_error &error) {
    throw PointError(std::string("inverter chain: ") + error.what());
  }
}

// ---------------------------------------------------------------------------
// Measurement

// Each edge has its own transient, which starts from the DC operating point
// of the input state before the edge, as a Liberty table assumes a settled
// cell. In a transient holding both edges, xor2_1's second edge came out
// 3.4 % fast, because the node between its stacked PMOS devices keeps the
// charge of the first edge.
EdgeTiming Characteriser::measureEdgeOnce(const CombinationalArc &arc, double slew,
                                          Edge input_edge, double max_step, int guard_density)
{
  Edge output_edge = (input_edge == Edge::rise) == arc.positive_unate ? Edge::rise
                                                                      : Edge::fall;
  double ramp = rampTime(header_, slew, input_edge);
  double from = input_edge == Edge::rise ? 0.0 : vdd_;
  double first_rail = output_edge == Edge::rise ? 0.0 : vdd_;
  double first_window = std::max(expected_window_, ramp + 20 * stage_delay_);
  Thresholds thresholds = Thresholds::at(header_, vdd_);
  std::string in = nodeName(arc.related_pin);
  std::string out = nodeName(arc.output);

  return withDoublings<EdgeTiming>(options_.settle_doublings, first_window,
                                   [&](double window) -> std::optional<EdgeTiming> {
    double stop = start_offset + ramp + window;
    session_->alterPulse(sourceName(arc.related_pin), from, vdd_ - from, start_offset, ramp,
                         ramp, 2 * stop, 4 * stop);
    session_->alterGuard(ramp_guards,
                         rampGuard({{start_offset, ramp}}, ramp_divisions * guard_density,
                                   switching_stages * stage_delay_,
                                   switching_points * guard_density),
                         stop);
    // The run ends once the output lies within half the settle share of its
    // new rail after the input ramp, so its tail costs no time points. The
    // condition waits half a guard interval past the ramp's end, because a
    // stop time on the ramp's corner collapsed the time step there (a21oi_1
    // B1 when !A1&!A2 at 5 ps and 0.5 fF).
    StopCondition settled{out, output_edge == Edge::rise,
                          output_edge == Edge::rise ? vdd_ * (1 - 0.5 * settle_fraction)
                                                    : vdd_ * 0.5 * settle_fraction,
                          start_offset + ramp * (1 + 0.5 / ramp_divisions)};
    Waveforms wave = session_->transient(max_step, stop, max_step, {in, out}, &settled);
    const std::vector<double> &output = wave[out];
    if (!settledAt(output.front(), first_rail, vdd_, settle_fraction))
      throw MeasureError("output " + arc.output + " starts at " + format(output.front()) +
                         " V, off its rail, in the operating point");
    if (!settledAt(output.back(), vdd_ - first_rail, vdd_, settle_fraction))
      return std::nullopt;
    return measureEdge(wave.time, wave[in], output, thresholds, input_edge, output_edge);
  });
}

PointResult Characteriser::measurePointOnce(const CombinationalArc &arc, double slew,
                                            double load, double max_step,
                                            int guard_density)
{
  holdInputs(arc.side_state);
  for (const OutputPin &output : cell_.outputs) {
    double value = output.name == arc.output ? load : load_index_[load_index_.size() / 2];
    if (current_loads_[output.name] != value) {
      session_->alterValue(loadName(output.name), value);
      current_loads_[output.name] = value;
    }
  }

  PointResult result;
  result.after_input_rise = measureEdgeOnce(arc, slew, Edge::rise, max_step, guard_density);
  result.after_input_fall = measureEdgeOnce(arc, slew, Edge::fall, max_step, guard_density);
  return result;
}

// Retries a failed point twice, with tighter tolerances and a smaller step.
PointResult Characteriser::measurePoint(const CombinationalArc &arc, double slew,
                                        double load, const PointResult *neighbour,
                                        double load_ratio)
{
  // Step and window from a measured neighbour. The output slew bounds the
  // step, because a fast output under a slow input ramp was measured 2.6 %
  // slow with the step that the delay alone allows.
  expected_delay_ = stage_delay_;
  expected_slew_ = stage_delay_;
  expected_window_ = 0.0;
  if (neighbour) {
    const EdgeTiming &rise = neighbour->after_input_rise;
    const EdgeTiming &fall = neighbour->after_input_fall;
    expected_delay_ = std::min(std::abs(rise.delay), std::abs(fall.delay));
    expected_slew_ = std::min(rise.slew, fall.slew);
    expected_window_ = longerRamp(slew) + 3 * load_ratio *
                                          std::max(rise.delay + rise.slew,
                                                   fall.delay + fall.slew);
  }
  const double delay_floor = 0.5 * stage_delay_;

  try {
    PointResult result = withRetries<PointResult>(options_.retries, [&](int attempt) {
      session_->setRunKind("point");
      if (attempt > 0) {
        retried_points_++;
        session_->setRunKind("retry");
        session_->command("option reltol=" + format(1e-4 / std::pow(10.0, attempt)));
      }
      // A point whose own edges bound the step below the estimate's is run
      // again with their bound, at most twice.
      double scale = std::pow(0.5, attempt);
      double step = maxStep(expected_slew_, expected_delay_, delay_floor, scale);
      for (int run = 1;; run++) {
        PointResult result = measurePointOnce(arc, slew, load, step);
        double bound = pointStep(result.after_input_rise, result.after_input_fall,
                                 delay_floor, scale);
        if (stepResolves(step, bound)) {
          result.step = step;
          return result;
        }
        if (run == 3)
          throw MeasureError("step " + format(step * 1e12) + " ps is over the " +
                             format(bound * 1e12) + " ps that its edges bound after " +
                             std::to_string(run) + " runs");
        remeasured_points_++;
        session_->setRunKind("step_rerun");
        step = bound;
      }
    });
    session_->command("option reltol=1e-4");
    return result;
  } catch (const std::runtime_error &error) {
    session_->command("option reltol=1e-4");
    failed_points_++;
    throw PointError(arcName(arc) + " at slew " + format(slew * 1e12) + " ps, load " +
                     format(load * 1e15) + " fF: " + error.what());
  }
}

std::string Characteriser::arcName(const CombinationalArc &arc) const
{
  return "arc " + arc.related_pin + " to " + arc.output +
         (arc.when().empty() ? "" : " when " + arc.when());
}

// Charge drawn from the input source on each ramp, output at the middle load.
std::pair<double, double> Characteriser::measureCharge(const std::string &pin,
                                                       const std::map<std::string, bool> &side,
                                                       double slew, double load)
{
  session_->setRunKind("pin_charge");
  try {
    return withRetries<std::pair<double, double>>(options_.retries, [&](int attempt) {
      holdInputs(side);
      for (const OutputPin &output : cell_.outputs)
        if (current_loads_[output.name] != load) {
          session_->alterValue(loadName(output.name), load);
          current_loads_[output.name] = load;
        }
      double rise_ramp = rampTime(header_, slew, Edge::rise);
      ChargeWindows windows = chargeWindows(start_offset, longerRamp(slew), stage_delay_);
      // The charge flows while the input ramps, whose corners are
      // breakpoints, and settles with the cell's own stage delay.
      double max_step = stage_delay_ / 20.0 * std::pow(0.5, attempt);
      double fall_ramp = rampTime(header_, slew, Edge::fall);
      session_->alterPulse(sourceName(pin), 0, vdd_, windows.start, rise_ramp, fall_ramp,
                           windows.fall_start - windows.start - rise_ramp, 2 * windows.stop);
      session_->alterGuard(ramp_guards,
                           rampGuard({{windows.start, rise_ramp}, {windows.fall_start, fall_ramp}},
                                     ramp_divisions / 2, switching_stages * stage_delay_,
                                     switching_points / 2),
                           windows.stop);
      std::string branch = sourceName(pin) + "#branch";
      Waveforms wave = session_->transient(max_step, windows.stop, max_step, {branch});
      double end = std::min(windows.stop, wave.time.back());
      double rise = std::abs(integrate(wave.time, wave[branch], 0.0, windows.fall_start)) / vdd_;
      double fall = std::abs(integrate(wave.time, wave[branch], windows.fall_start, end)) / vdd_;
      return std::make_pair(rise, fall);
    });
  } catch (const std::runtime_error &error) {
    failed_points_++;
    throw PointError("pin " + pin + " capacitance at slew " + format(slew * 1e12) +
                     " ps: " + error.what());
  }
}

// ---------------------------------------------------------------------------
// Tables and refinement

// Step convergence on the first and last slew rows: every load of the
// final grid is run again at half the step that its point took.
json Characteriser::stepCheck(const CombinationalArc &arc, const RefinedTables &outcome,
                              const std::map<std::pair<double, double>, PointResult> &points)
{
  json check{{"points", 0}, {"misses", 0}, {"largest_change_ps", 0.0},
             {"largest_change_pct", 0.0}};
  for (double slew : {outcome.index1.front(), outcome.index1.back()}) {
    for (double load : outcome.index2) {
      const PointResult &coarse = points.at({slew, load});
      PointResult fine = measurePointOnce(arc, slew, load, 0.5 * coarse.step, 2);
      bool missed = false;
      const std::pair<const char *, std::pair<double, double>> values[] = {
        {"delay after input rise", {coarse.after_input_rise.delay, fine.after_input_rise.delay}},
        {"slew after input rise", {coarse.after_input_rise.slew, fine.after_input_rise.slew}},
        {"delay after input fall", {coarse.after_input_fall.delay, fine.after_input_fall.delay}},
        {"slew after input fall", {coarse.after_input_fall.slew, fine.after_input_fall.slew}},
      };
      for (const auto &[name, pair] : values) {
        auto [value, finer] = pair;
        double change = std::abs(value - finer);
        double percent = finer != 0.0 ? 100.0 * change / std::abs(finer) : 0.0;
        check["largest_change_ps"] = std::max(check["largest_change_ps"].get<double>(),
                                              change * 1e12);
        if (percent > check["largest_change_pct"].get<double>()) {
          check["largest_change_pct"] = percent;
          check["largest_change_at"] = {{"figure", name}, {"slew_ps", slew * 1e12},
                                        {"load_ff", load * 1e15}, {"step_ps", coarse.step * 1e12},
                                        {"value_ps", value * 1e12}, {"half_step_ps", finer * 1e12}};
        }
        missed = missed || stepChangeMisses(value, finer);
      }
      check["points"] = check["points"].get<int>() + 1;
      if (missed) {
        check["misses"] = check["misses"].get<int>() + 1;
        step_check_misses_++;
      }
    }
  }
  return check;
}

RefinedTables Characteriser::characteriseArc(const CombinationalArc &arc, json &record)
{
  std::map<std::pair<double, double>, PointResult> points;
  auto point = [&](double slew, double load) -> const PointResult & {
    auto key = std::make_pair(slew, load);
    auto found = points.find(key);
    if (found != points.end())
      return found->second;

    // Same slew and next lower load first, else same load and lower slew
    const PointResult *neighbour = nullptr;
    double nearest_load = 0.0;
    for (const auto &[other, result] : points)
      if (other.second == load && other.first < slew)
        neighbour = &result;
    for (const auto &[other, result] : points)
      if (other.first == slew && other.second < load && other.second > nearest_load) {
        neighbour = &result;
        nearest_load = other.second;
      }
    double ratio = nearest_load > 0.0 ? load / nearest_load : 1.0;
    RunCost before = session_->costByKind().count("point") ? session_->costByKind().at("point")
                                                           : RunCost{};
    const PointResult &result =
      points.emplace(key, measurePoint(arc, slew, load, neighbour, ratio)).first->second;
    RunCost after = session_->costByKind().at("point");
    point_cost_[key] = {after.transients - before.transients, after.points - before.points,
                        after.seconds - before.seconds};
    return result;
  };

  // Liberty table kinds from the output edge each input edge gives
  std::string after_rise_delay = arc.positive_unate ? "cell_rise" : "cell_fall";
  std::string after_rise_slew = arc.positive_unate ? "rise_transition" : "fall_transition";
  std::string after_fall_delay = arc.positive_unate ? "cell_fall" : "cell_rise";
  std::string after_fall_slew = arc.positive_unate ? "fall_transition" : "rise_transition";
  Sampler sampler = [&](double slew, double load) {
    const PointResult &result = point(slew, load);
    return PointValues{
      {after_rise_delay, result.after_input_rise.delay},
      {after_rise_slew, result.after_input_rise.slew},
      {after_fall_delay, result.after_input_fall.delay},
      {after_fall_slew, result.after_input_fall.slew},
    };
  };

  try {
    RefinedTables outcome = refineTables(slew_index_, load_index_, sampler, Tolerance{},
                                         options_.max_added_points);
    // Grid points and interval checks, by the final grid
    for (const auto &[key, cost] : point_cost_) {
      bool on_grid =
        std::find(outcome.index1.begin(), outcome.index1.end(), key.first) != outcome.index1.end() &&
        std::find(outcome.index2.begin(), outcome.index2.end(), key.second) != outcome.index2.end();
      RunCost &sum = split_cost_[on_grid ? "grid" : "check"];
      sum.transients += cost.transients;
      sum.points += cost.points;
      sum.seconds += cost.seconds;
    }
    point_cost_.clear();
    record["points"] = points.size();
    if (options_.step_check) {
      session_->setRunKind("step_check");
      record["step_check"] = stepCheck(arc, outcome, points);
    }
    return outcome;
  } catch (const RefineError &error) {
    const TableMiss &miss = error.miss();
    throw PointError(arcName(arc) + ": " + miss.table + " at slew " +
                     format(miss.x1 * 1e12) + " ps, load " + format(miss.x2 * 1e15) +
                     " fF interpolates to " + format(miss.interpolated * 1e12) +
                     " ps against " + format(miss.direct * 1e12) +
                     (miss.estimated ? " ps on the error surface of the cell's ngspice checks"
                                     : " ps in ngspice") +
                     ", over 5 % and 2 ps with " +
                     std::to_string(options_.max_added_points) + " points added to an axis");
  }
}

// ---------------------------------------------------------------------------
// Delay points

// Each point is measured with the step that the characteriser would take
// and then again at half that step with twice the guard points, and the
// finer run is the direct value.
bool Characteriser::checkDelayPoints(const Corner &corner, json &record)
{
  std::string name = corner.name();
  std::string library_path = (fs::path(options_.offgrid_library) / (name + ".lib")).string();
  std::string title = cell_.name + " at " + name + " against " + library_path;
  std::vector<DelayCheck> checks;
  try {
    std::unique_ptr<LibertyGroup> library = readLibertyFile(library_path);
    if (library->value("time_unit") != header_.time_unit)
      throw OffgridError(library_path + ": time_unit is not the header's " + header_.time_unit);
    // Finer runs by arc, slew and load, shared by the tables of one point
    std::map<std::tuple<const CombinationalArc *, double, double>, PointResult> measured;
    for (const DelayPoint &point : readDelayPoints(options_.review_points)) {
      if (point.cell != cell_.name || point.corner != name)
        continue;
      const CombinationalArc *arc = nullptr;
      for (const CombinationalArc &candidate : arcs_)
        if (candidate.output == point.output && candidate.related_pin == point.related_pin &&
            candidate.when() == point.when)
          arc = &candidate;
      if (!arc)
        throw OffgridError(options_.review_points + ":" + std::to_string(point.line) + ": " +
                           cell_.name + " has no arc " + point.name());
      DelayCheck check;
      check.point = point;
      check.table_value =
        delayTable(*library, point, header_.timeScale(), header_.capacitanceScale())
          .lookup(point.slew, point.load);

      auto key = std::make_tuple(arc, point.slew, point.load);
      if (!measured.count(key)) {
        PointResult coarse = measurePoint(*arc, point.slew, point.load, nullptr, 1.0);
        session_->setRunKind("delay_point");
        // A run that follows one which reached its stop time can pause at its
        // first point in ngspice 45, so a failed run is retried.
        try {
          measured[key] = withRetries<PointResult>(options_.retries, [&](int) {
            return measurePointOnce(*arc, point.slew, point.load, 0.5 * coarse.step, 2);
          });
        } catch (const std::runtime_error &error) {
          throw OffgridError(options_.review_points + ":" + std::to_string(point.line) + ": " +
                             point.name() + " at half the step of " +
                             format(coarse.step * 1e12) + " ps: " + error.what());
        }
      }
      const PointResult &fine = measured.at(key);
      bool after_rise = (point.table.find("rise") != std::string::npos) == arc->positive_unate;
      const EdgeTiming &edge = after_rise ? fine.after_input_rise : fine.after_input_fall;
      check.direct = point.table.rfind("cell_", 0) == 0 ? edge.delay : edge.slew;
      checks.push_back(check);
    }
  } catch (const std::runtime_error &error) {
    std::string text = title + "\nFAIL: " + error.what() + "\n";
    std::fputs(text.c_str(), stdout);
    record["status"] = "failed";
    record["failure"] = error.what();
    return false;
  }

  std::string text = delayCheckReport(title, checks);
  std::fputs(text.c_str(), stdout);
  std::ofstream(fs::path(options_.run_folder) / ("offgrid." + name + ".txt")) << text;
  bool passed = delayChecksPass(checks);
  record["status"] = passed ? "passed" : "failed";
  json listed = json::array();
  for (const DelayCheck &check : checks)
    listed.push_back({check.point.name(), check.point.slew * 1e12, check.point.load * 1e15,
                      check.table_value * 1e12, check.direct * 1e12, check.error() * 1e12,
                      check.bound() * 1e12});
  record["points"] = listed;
  return passed;
}

// ---------------------------------------------------------------------------
// Registers

RegisterCorner Characteriser::registerCorner(const Corner &corner)
{
  RegisterCorner measured;
  measured.session = session_.get();
  measured.corner = corner;
  measured.vdd = vdd_;
  measured.stage_delay = stage_delay_;
  measured.nominal_stage_delay = nominal_stage_;
  measured.k = k_;
  measured.slew_index = slew_index_;
  measured.load_index = load_index_;
  return measured;
}

// ---------------------------------------------------------------------------
// Output

void Characteriser::writeFragment(const Corner &corner, const CellGroup &cell)
{
  fs::path folder = fs::path(options_.library_folder) / corner.name();
  fs::remove(folder / (cell_.name + ".fail"));
  fs::remove(folder / (cell_.name + ".omitted"));
  std::vector<TableTemplate> templates;
  std::string group = writeCellGroup(cell, header_, templates);
  writeTemplateFile((folder / (cell_.name + ".templates")).string(), templates);
  std::ofstream out(folder / (cell_.name + ".lib"));
  out << "  /* " << cell_.name << " at " << corner.name()
      << ", written by acvex char from its own ngspice runs */\n"
      << group;
  if (!out)
    throw std::runtime_error("cannot write fragment in " + folder.string());
}

void Characteriser::writeFailure(const Corner &corner, const std::string &reason)
{
  fs::path folder = fs::path(options_.library_folder) / corner.name();
  fs::remove(folder / (cell_.name + ".lib"));
  fs::remove(folder / (cell_.name + ".templates"));
  fs::remove(folder / (cell_.name + ".omitted"));
  std::ofstream out(folder / (cell_.name + ".fail"));
  out << cell_.name << ' ' << corner.name() << ": " << reason << '\n';
}

// ---------------------------------------------------------------------------

int Characteriser::run()
{
  prepareFolders();
  chain_deck_ = chainDeckLines();
  cell_deck_ = cellDeckLines();
  writeDeckCopy(chain_deck_, "chain.sp");
  writeDeckCopy(cell_deck_, "cell.sp");
  if (options_.decks_only)
    return 0;

  auto wall_start = std::chrono::steady_clock::now();
  json chain = measureChain();
  double nominal_stage = chain.at("nominal_stage_delay_s").get<double>();
  nominal_stage_ = nominal_stage;
  summary_["cell"] = cell_.name;
  summary_["nominal_stage_delay_ps"] = nominal_stage * 1e12;
  summary_["chain"] = chain;

  // Chain alone: k per corner, for the next ladder step's estimates
  if (options_.chain_only) {
    int failed_corners = 0;
    for (const Corner &corner : corners_) {
      const json &stage = chain.at("corners").at(corner.name());
      json record{{"corner", corner.name()}};
      if (stage.contains("failure")) {
        failed_corners++;
        record["status"] = "failed";
        record["failure"] = stage.at("failure");
      } else {
        record["status"] = "measured";
        record["stage_delay_ps"] = stage.at("stage_delay_s").get<double>() * 1e12;
        record["k"] = stage.at("stage_delay_s").get<double>() / nominal_stage;
      }
      summary_["corners"].push_back(record);
    }
    summary_["transients"] = 0;
    writeSummary(wall_start);
    return failed_corners;
  }

  session_ = std::make_unique<SpiceSession>(options_.run_folder + "/ngspice.log");
  session_->load(cell_deck_);
  int failed_corners = 0;
  for (const Corner &corner : corners_) {
    json record;
    record["corner"] = corner.name();
    auto failCorner = [&](const Corner &failed, const std::string &reason) {
      failed_corners++;
      if (options_.offgrid_library.empty())
        writeFailure(failed, reason);
      record["status"] = "failed";
      record["failure"] = reason;
    };
    int transients_before = session_->transientCount();
    double cpu_before = processSeconds();
    bool peak_reset = resetPeak();
    std::map<std::string, RunCost> cost_before = session_->costByKind();
    split_cost_.clear();
    try {
      const json &stage = chain.at("corners").at(corner.name());
      if (stage.contains("failure"))
        throw PointError(stage.at("failure").get<std::string>());
      setCorner(corner);
      stage_delay_ = stage.at("stage_delay_s").get<double>();
      k_ = stage_delay_ / nominal_stage;
      record["stage_delay_ps"] = stage_delay_ * 1e12;
      record["k"] = k_;
      slew_index_ = slewIndex(k_);
      load_index_ = geometricIndex(first_load, last_load, load_points);
      current_loads_.clear();
      if (!options_.offgrid_library.empty()) {
        bool passed = cell_.isRegister()
                        ? register_job_->checkOffgrid(registerCorner(corner), record)
                        : checkDelayPoints(corner, record);
        if (!passed)
          failed_corners++;
        record["transients"] = session_->transientCount() - transients_before;
        summary_["corners"].push_back(record);
        continue;
      }
      expected_delay_ = stage_delay_;
      expected_slew_ = stage_delay_;
      expected_window_ = 0.0;

      CellGroup cell;
      cell.name = cell_.name;
      cell.footprint = cellFootprint(cell_.name);
      cell.area = area_;
      for (const SupplyPin &supply : cell_.supplies)
        cell.pg_pins.push_back({supply.name, supply.pg_type, supply.related_bias_pin});
      std::string power = cell_.supply("primary_power").name;
      std::string ground = cell_.supply("primary_ground").name;
      if (cell_.isRegister()) {
        try {
          register_job_->characterise(registerCorner(corner), cell, record);
        } catch (const std::runtime_error &error) {
          failed_points_++;
          throw PointError(error.what());
        }
      } else {
        // Input pins
        double middle_load = load_index_[(load_index_.size() - 1) / 2];
        for (const std::string &input : cell_.inputs) {
          PinGroup pin;
          pin.name = input;
          pin.direction = "input";
          pin.related_power_pin = power;
          pin.related_ground_pin = ground;
          pin.max_transition = slew_index_.back();
          std::vector<std::map<std::string, bool>> states;
          for (const CombinationalArc &arc : arcs_)
            if (arc.related_pin == input)
              states.push_back(arc.side_state);
          if (states.empty())
            states.push_back({});
          std::vector<PinCapacitance> charges;
          for (const auto &state : states) {
            auto [rise, fall] = measureCharge(input, state, charge_slew, middle_load);
            charges.push_back({rise, fall});
          }
          PinCapacitance largest = largestCapacitance(charges);
          pin.rise_capacitance = largest.rise;
          pin.fall_capacitance = largest.fall;
          pin.capacitance = largest.larger();
          record["capacitance_ff"][input] = {pin.rise_capacitance * 1e15,
                                             pin.fall_capacitance * 1e15};
          cell.pins.push_back(pin);
        }

        // Output pins and their arcs
        for (const OutputPin &output : cell_.outputs) {
          PinGroup pin;
          pin.name = output.name;
          pin.direction = "output";
          pin.function = output.function;
          pin.related_power_pin = power;
          pin.related_ground_pin = ground;
          pin.max_capacitance = load_index_.back();
          for (const CombinationalArc &arc : arcs_) {
            if (arc.output != output.name)
              continue;
            json arc_record;
            RefinedTables outcome = characteriseArc(arc, arc_record);
            TimingGroup timing;
            timing.related_pin = arc.related_pin;
            timing.timing_sense = arc.timingSense();
            timing.when = arc.when();
            timing.sdf_cond = arc.sdfCond();
            for (const char *kind : {"cell_rise", "rise_transition", "cell_fall", "fall_transition"})
              timing.tables.emplace_back(kind, outcome.tables.at(kind));
            pin.timings.push_back(timing);
            record["arcs"].push_back({
              {"related_pin", arc.related_pin},
              {"when", arc.when()},
              {"slew_points", outcome.index1.size()},
              {"load_points", outcome.index2.size()},
              {"checks", outcome.checks},
              {"refinements", outcome.refinements},
              {"largest_check_error_ps", outcome.largest_error * 1e12},
              {"largest_check_error_pct", outcome.largest_error_percent},
              {"largest_cell_share", outcome.largest_share},
            });
            record["arcs"].back()["points"] = arc_record["points"];
            if (arc_record.contains("step_check"))
              record["arcs"].back()["step_check"] = arc_record["step_check"];
          }
          cell.pins.push_back(pin);
        }
      }
      writeFragment(corner, cell);
      if (record.contains("omitted") && !record["omitted"].empty()) {
        std::ofstream omitted(fs::path(options_.library_folder) / corner.name() /
                              (cell_.name + ".omitted"));
        for (const json &arc : record["omitted"])
          omitted << arc.at("arc").get<std::string>() << ' '
                  << arc.at("reason").get<std::string>() << '\n';
      }
      record["status"] = "written";
    } catch (const PointError &error) {
      failCorner(corner, error.what());
    } catch (const MeasureError &error) {
      failCorner(corner, error.what());
    }
    record["transients"] = session_->transientCount() - transients_before;
    record["cpu_s"] = processSeconds() - cpu_before;
    std::map<std::string, RunCost> cost = split_cost_;
    for (const auto &[kind, total] : session_->costByKind()) {
      if (kind == "point")
        continue;
      RunCost before = cost_before.count(kind) ? cost_before.at(kind) : RunCost{};
      if (total.transients > before.transients)
        cost[kind] = {total.transients - before.transients, total.points - before.points,
                      total.seconds - before.seconds};
    }
    for (const auto &[kind, sum] : cost)
      record["cost"][kind] = {{"transients", sum.transients},
                              {"time_points", sum.points},
                              {"transient_s", sum.seconds}};
    if (peak_reset && peakSinceReset() > 0)
      record["peak_rss_mb"] = peakSinceReset() / 1024.0;
    record["slew_points"] = slew_index_.size();
    summary_["corners"].push_back(record);
  }

  summary_["transients"] = session_->transientCount();
  summary_["time_points"] = session_->timePoints();
  summary_["transient_s"] = session_->transientSeconds();
  summary_["load_s"] = session_->loadSeconds();
  writeSummary(wall_start);
  if (step_check_misses_ > 0)
    throw std::runtime_error("step check: " + std::to_string(step_check_misses_) +
                             " points moved by more than 0.5 % and 0.1 ps at half the "
                             "step; see " + options_.run_folder + "/summary.json");
  return failed_corners;
}

void Characteriser::writeSummary(std::chrono::steady_clock::time_point wall_start)
{
  summary_["retried_points"] = retried_points_;
  summary_["remeasured_points"] = remeasured_points_;
  summary_["failed_points"] = failed_points_;
  if (options_.step_check)
    summary_["step_check_misses"] = step_check_misses_;
  summary_["cpu_s"] = cpuSeconds();
  summary_["wall_s"] = std::chrono::duration<double>(
                         std::chrono::steady_clock::now() - wall_start).count();
  summary_["peak_rss_mb"] = peakKilobytes() / 1024.0;
  std::ofstream out(fs::path(options_.run_folder) / "summary.json");
  out << summary_.dump(2) << '\n';
  if (!out)
    throw std::runtime_error("cannot write " + options_.run_folder + "/summary.json");
}

} // namespace

int runCharacterisation(const JobOptions &options)
{
  Characteriser characteriser(options);
  return characteriser.run();
}

} // namespace acvex
