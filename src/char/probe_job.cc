// ============================================================================
// probe_job.cc  one register's walk down one temperature's ladder
// ============================================================================

#include "char/probe_job.h"

#include <algorithm>
#include <cctype>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <map>
#include <set>

#include <nlohmann/json.hpp>

#include "char/cell.h"
#include "char/corner.h"
#include "char/job.h"
#include "char/netlist.h"
#include "char/probe.h"
#include "liberty/header.h"
#include "spice/deck.h"
#include "spice/session.h"

namespace acvex {

namespace fs = std::filesystem;
using json = nlohmann::json;

namespace {

constexpr double estimate_stages = 12.0;  // first clock-to-output guess, chain stages

std::string number(double value)
{
  char buffer[64];
  std::snprintf(buffer, sizeof buffer, "%.6g", value);
  return buffer;
}

json readJsonFile(const std::string &path)
{
  std::ifstream in(path);
  if (!in)
    throw ProbeError(path + ": cannot read");
  try {
    return json::parse(in);
  } catch (const json::exception &error) {
    throw ProbeError(path + ": " + error.what());
  }
}

// Written beside its place and renamed onto it, so that no half file stays
void writeWhole(const std::string &path, const std::string &text)
{
  std::string part = path + ".part";
  {
    std::ofstream out(part);
    out << text;
    if (!out)
      throw ProbeError("cannot write " + part);
  }
  fs::rename(part, path);
}

} // namespace

void runProbe(const ProbeOptions &options)
{
  if (options.corners.empty())
    throw ProbeError("the probe needs at least one corner");
  std::vector<ProbeRegister> list = readProbeRegisters(options.registers);
  const ProbeRegister &entry = findProbeRegister(list, options.cell);
  LibertyHeader header = headerFromJson(readJsonFile(options.header));
  std::vector<Corner> corners;
  for (const std::string &name : options.corners) {
    corners.push_back(Corner::parse(name));
    if (corners.back().temperature != corners.front().temperature ||
        corners.back().process != corners.front().process)
      throw ProbeError("the probe walks one process and temperature; " + name +
                       " is not at " + corners.front().name());
    if (corners.size() > 1 && !(corners.back().vdd < corners[corners.size() - 2].vdd))
      throw ProbeError("the probe's corners must fall in supply; " + name + " does not");
  }
  fs::create_directories(options.run_folder);

  // k at every corner, from the inverter chain
  JobOptions chain;
  chain.cell_template = options.chain_template;
  chain.chain_template = options.chain_template;
  chain.header = options.header;
  chain.deck = options.cell_deck;
  chain.chain_deck = options.chain_deck;
  chain.netlist = options.chain_netlist;
  chain.chain_netlist = options.chain_netlist;
  chain.lef = options.lef;
  chain.models = options.models;
  // The chain walks down from nominal, so that each step's first window
  // comes from the k of the step above it
  std::vector<Corner> chain_corners = corners;
  for (const std::string &name : supplyLadder(corners.front().process, corners.front().temperature,
                                              header.nom_voltage, corners.back().vdd))
    chain_corners.push_back(Corner::parse(name));
  std::sort(chain_corners.begin(), chain_corners.end(),
            [](const Corner &a, const Corner &b) { return a.vdd > b.vdd; });
  for (const Corner &corner : chain_corners)
    if (chain.corners.empty() || chain.corners.back() != corner.name())
      chain.corners.push_back(corner.name());
  chain.run_folder = (fs::path(options.run_folder) / "k").string();
  chain.library_folder = (fs::path(chain.run_folder) / "lib").string();
  chain.chain_only = true;
  fs::create_directories(chain.run_folder);
  runCharacterisation(chain);
  json k_record = readJsonFile((fs::path(chain.run_folder) / "summary.json").string());
  double nominal_stage = k_record.at("nominal_stage_delay_ps").get<double>() * 1e-12;
  std::map<std::string, json> k_by_corner;
  for (const json &record : k_record.at("corners"))
    k_by_corner[record.at("corner").get<std::string>()] = record;

  // Deck: held pins tied to a rail, the output loaded
  CellTemplate supplies = CellTemplate::readFile(options.chain_template);
  std::string cell = options.kit + "__" + entry.cell;
  std::vector<std::string> ports = readSubcktPorts(options.netlist, cell);
  std::string dut_ports;
  std::set<std::string> used;
  for (const std::string &port : ports) {
    std::string net;
    for (const SupplyPin &supply : supplies.supplies)
      if (supply.name == port)
        net = supply.isPower() ? "vdd" : "0";
    auto held = entry.held.find(port);
    if (held != entry.held.end())
      net = held->second ? "vdd" : "0";
    if (port == entry.clock || port == entry.data || port == entry.output)
      net = nodeName(port);
    if (net.empty())
      throw ProbeError(options.netlist + ": port " + port + " of " + cell +
                       " is neither a supply nor a pin of the register list");
    used.insert(port);
    dut_ports += net + ' ';
  }
  for (const std::string *pin : {&entry.clock, &entry.data, &entry.output})
    if (!used.count(*pin))
      throw ProbeError(options.netlist + ": " + cell + " has no port " + *pin);
  for (const auto &[pin, level] : entry.held)
    if (!used.count(pin))
      throw ProbeError(options.netlist + ": " + cell + " has no port " + pin);
  std::string clock = sourceName(entry.clock);
  std::string data = sourceName(entry.data);
  DeckTemplate deck = DeckTemplate::readFile(options.deck);
  std::vector<std::string> lines = deck.fill({
    {"models", options.models},
    {"process", corners.front().process},
    {"netlist", fs::absolute(options.netlist).string()},
    {"dut_ports", dut_ports},
    {"cell", cell},
    {"input_sources", clock + ' ' + nodeName(entry.clock) + " 0 pwl(0 0 1 0)\n" + data + ' ' +
                        nodeName(entry.data) + " 0 pwl(0 0 1 0)"},
    {"output_load", "cl_out " + nodeName(entry.output) + " 0 " + number(probe_load)},
    {"vdd", number(header.nom_voltage)},
    {"temperature", number(header.nom_temperature)},
    {"saves", saveLine({nodeName(entry.output)})},
  });
  {
    std::ofstream copy(fs::path(options.run_folder) / "probe.sp");
    for (const std::string &line : lines)
      copy << line << '\n';
  }

  SpiceSession session((fs::path(options.run_folder) / "ngspice.log").string());
  session.load(lines);
  double vdd = 0.0;
  double k = 1.0;
  auto runAt = [&](double period) {
    ProbeStimulus stimulus = probeStimulus(period, probe_ramp * k, vdd, entry.window);
    session.alterPwl(clock, stimulus.clock);
    session.alterPwl(data, stimulus.data);
    double step = period / probe_steps_a_period;
    Waveforms wave = session.transient(step, stimulus.stop, step, {nodeName(entry.output)});
    return probeOutcome(stimulus, wave.time, wave[nodeName(entry.output)], vdd);
  };
  auto setCorner = [&](double supply, double temperature) {
    vdd = supply;
    session.alterValue("vvdd", vdd);
    session.setTemperature(temperature);
  };

  // Clock-to-output at nominal, the larger of both edges
  json summary;
  summary["cell"] = entry.cell;
  setCorner(header.nom_voltage, header.nom_temperature);
  double nominal_period = probe_period_delays * estimate_stages * nominal_stage;
  double nominal_delay = 0.0;
  StepOutcome nominal = probeStep(
    [&](double period) {
      ProbeOutcome outcome = runAt(period);
      for (double delay : outcome.clock_to_output)
        nominal_delay = std::max(nominal_delay, delay);
      return outcome;
    },
    nominal_period);
  if (!nominal.passed)
    throw ProbeError(entry.cell + " does not capture at nominal: " + nominal.reason);
  summary["nominal_clock_to_output_ps"] = nominal_delay * 1e12;
  std::printf("probe %s: clock-to-output %.2f ps at nominal\n", entry.cell.c_str(),
              nominal_delay * 1e12);

  // The ladder, down to the first step that fails
  std::vector<ProbeRow> rows;
  for (const Corner &corner : corners) {
    ProbeRow row;
    row.corner = corner.name();
    row.cell = entry.cell;
    auto found = k_by_corner.find(row.corner);
    if (found == k_by_corner.end())
      throw ProbeError("the chain gave no record for " + row.corner);
    if (found->second.value("status", "") != "measured") {
      row.reason = "no k: " + found->second.value("failure", std::string("chain failed"));
    } else {
      row.k = found->second.at("k").get<double>();
      k = std::max(1.0, row.k);
      setCorner(corner.vdd, corner.temperature);
      StepOutcome step = probeStep(runAt, probePeriod(nominal_delay, row.k));
      row.period = step.period;
      row.doublings = step.doublings;
      row.passed = step.passed;
      row.reason = step.reason;
    }
    rows.push_back(row);
    std::printf("probe %s %s: k %.4g, period %.4g s, %d doublings, %s%s%s\n",
                entry.cell.c_str(), row.corner.c_str(), row.k, row.period, row.doublings,
                row.passed ? "pass" : "fail", row.passed ? "" : ": ", row.reason.c_str());
    std::fflush(stdout);
    if (!row.passed)
      break;
  }
  writeWhole((fs::path(options.run_folder) / "probe.csv").string(), probeRowsCsv(rows));
  summary["transients"] = session.transientCount();
  summary["time_points"] = session.timePoints();
  summary["transient_s"] = session.transientSeconds();
  summary["steps"] = rows.size();
  writeWhole((fs::path(options.run_folder) / "summary.json").string(), summary.dump(2) + "\n");
}

std::string runVmin(const VminOptions &options)
{
  std::vector<ProbeRegister> list = readProbeRegisters(options.registers);
  std::vector<std::string> cells;
  for (const ProbeRegister &entry : list)
    cells.push_back(entry.cell);
  std::vector<ProbeRow> rows;
  for (const std::string &path : options.rows)
    for (const ProbeRow &row : readProbeRows(path))
      rows.push_back(row);

  std::string makefile = "# corners.mk  generated by acvex vmin from the probe's runs\n";
  std::string all;
  std::string report;
  for (const std::vector<std::string> &ladder : options.ladders) {
    LadderEnd end = ladderEnd(ladder, cells, rows);
    Corner first = Corner::parse(ladder.front());
    std::string temp = first.name().substr(first.process.size() + 1);
    temp = temp.substr(0, temp.find('_'));
    std::string corners;
    for (const std::string &corner : end.corners)
      corners += (corners.empty() ? "" : " ") + corner;
    makefile += "VMIN_" + temp + " := " + end.vmin + "\n";
    makefile += "LADDER_" + temp + " := " + corners + "\n";
    all += (all.empty() ? "" : " ") + corners;
    report += "vmin " + temp + ": " + end.vmin +
              (end.first_failure.empty() ? " (no step failed)" : ", first failing step " +
                                                                  end.first_failure) +
              "\n";
  }
  makefile += "LADDER_CORNERS := " + all + "\n";

  // Rows in ladder order, then in register-list order
  std::vector<ProbeRow> ordered;
  for (const std::vector<std::string> &ladder : options.ladders)
    for (const std::string &corner : ladder)
      for (const std::string &cell : cells)
        for (const ProbeRow &row : rows)
          if (row.corner == corner && row.cell == cell)
            ordered.push_back(row);
  if (ordered.size() != rows.size())
    throw ProbeError("probe rows at corners outside the ladders or for registers outside "
                     "the list: " + std::to_string(rows.size() - ordered.size()));
  writeWhole(options.out, probeRowsCsv(ordered));
  writeWhole(options.makefile, makefile);
  return report;
}

} // namespace acvex
