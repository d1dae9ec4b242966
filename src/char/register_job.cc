// ============================================================================
// register_job.cc  one register at one corner
// ============================================================================

#include "char/register_job.h"

#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <limits>
#include <memory>

#include "char/constraint.h"
#include "char/measure.h"
#include "char/offgrid.h"
#include "char/sequential.h"
#include "liberty/merge.h"
#include "liberty/reader.h"
#include "spice/deck.h"
#include "spice/session.h"
#include "util/text.h"

namespace acvex {

namespace fs = std::filesystem;
using nlohmann::json;

namespace {

constexpr double charge_slew = 50e-12;  // s, the datapath's slew, on every grid

// Grid and check figures of one refined arc, for the job summary
json tableRecord(const RefinedTables &tables, const char *axis1, const char *axis2)
{
  json record{{axis1, tables.index1.size()},
              {"checks", tables.checks},
              {"tables_decided_within", tables.decided},
              {"refinements", tables.refinements},
              {"largest_check_error_ps", tables.largest_error * 1e12}};
  if (axis2)
    record[axis2] = tables.index2.size();
  return record;
}

json picosecondsOrNull(double seconds)
{
  return std::isfinite(seconds) ? json(seconds * 1e12) : json(nullptr);
}

SequentialSetup benchSetup(const RegisterCorner &corner, const CellTemplate &cell,
                           const LibertyHeader &header, const JobOptions &options,
                           const std::string &data, const std::string &storage_node)
{
  std::string clock = cell.clocks.at(0);
  const OutputPin &output = cell.outputs.at(0);
  SequentialSetup setup;
  setup.session = corner.session;
  setup.header = header;
  setup.vdd = corner.vdd;
  setup.stage_delay = corner.stage_delay;
  setup.k = corner.k;
  setup.slew_index = corner.slew_index;
  setup.load_index = corner.load_index;
  setup.clock_index = constraintClockIndex(corner.slew_index.back());
  setup.pulse_clock_index = pulseClockIndex(corner.slew_index.back());
  setup.constraint_load = corner.load_index[(corner.load_index.size() - 1) / 2];
  setup.step_bound = guardSpacing(options.constraint_step, corner.k);
  setup.nominal_step = nominalOuterStep(corner.nominal_stage_delay);
  setup.retries = options.retries;
  setup.settle_doublings = options.settle_doublings;
  setup.max_added_points = options.max_added_points;
  setup.clock_source = sourceName(clock);
  setup.data_source = sourceName(data);
  for (int i = 1; i <= register_guard_sources; i++)
    setup.guard_sources.push_back("vguard" + std::to_string(i));
  setup.output_load = loadName(output.name);
  if (!storage_node.empty()) {
    setup.state_source = "vstate";
    setup.store_source = "vstore";
  }
  setup.clock_node = nodeName(clock);
  setup.data_node = nodeName(data);
  setup.output_node = nodeName(output.name);
  return setup;
}

} // namespace

std::string stateSourceLines(const std::string &storage_node)
{
  if (storage_node.empty())
    return "* none: every trial is preconditioned by a clock edge";
  return "vstore store 0 pwl(0 0 1 0)\n"
         "vstate state 0 pwl(0 0 1 0)\n"
         "sstate xdut." + storage_node + " store state 0 swstate\n"
         ".model swstate sw vt=0.5 vh=0.1 ron=10 roff=1e15";
}

RegisterJob::RegisterJob(const CellTemplate &cell, const LibertyHeader &header,
                         const JobOptions &options, const std::string &storage_node) :
  cell_(cell),
  header_(header),
  options_(options),
  storage_node_(storage_node)
{
  if (cell_.clocks.size() != 1 || cell_.inputs.size() != 2 || cell_.outputs.size() != 1 ||
      cell_.ff.next_state != dataPin() || cell_.outputs[0].function != cell_.ff.state)
    throw std::runtime_error(options_.cell_template + ": register " + cell_.name +
                             " is not a D flip-flop with one clock, one data pin and Q; "
                             "no other register kind is characterised yet");
}

std::string RegisterJob::dataPin() const
{
  if (cell_.inputs.size() < 2 || cell_.clocks.empty())
    return "";
  return cell_.inputs[0] == cell_.clocks.at(0) ? cell_.inputs[1] : cell_.inputs[0];
}

// ---------------------------------------------------------------------------
// Characterisation

void RegisterJob::characterise(const RegisterCorner &corner, CellGroup &cell, json &record)
{
  std::string clock = cell_.clocks.at(0);
  std::string data = dataPin();
  const OutputPin &output = cell_.outputs.at(0);
  std::string power = cell_.supply("primary_power").name;
  std::string ground = cell_.supply("primary_ground").name;
  SpiceSession &session = *corner.session;

  // Transients by stage
  int transients_before = session.transientCount();
  std::string current = "pin_charge";
  auto next = [&](const char *name) {
    record["register_transients"][current] = session.transientCount() - transients_before;
    transients_before = session.transientCount();
    current = name;
    session.setRunKind(name);
  };
  session.setRunKind(current);
  SequentialSetup setup = benchSetup(corner, cell_, header_, options_, data, storage_node_);
  setup.on_stage = next;
  SequentialCharacteriser bench(setup);
  cell.ff = cell_.ff;

  // Input pins
  double middle_load = corner.load_index[(corner.load_index.size() - 1) / 2];
  PinGroup clock_pin, data_pin;
  for (PinGroup *pin : {&clock_pin, &data_pin}) {
    pin->name = pin == &clock_pin ? clock : data;
    pin->direction = "input";
    pin->clock = pin == &clock_pin;
    pin->related_power_pin = power;
    pin->related_ground_pin = ground;
    pin->max_transition = corner.slew_index.back();
    auto [rise, fall] = bench.pinCharge(sourceName(pin->name), sourceName(pin->name) + "#branch",
                                        charge_slew, middle_load);
    PinCapacitance charge = largestCapacitance({{rise, fall}});
    pin->rise_capacitance = charge.rise;
    pin->fall_capacitance = charge.fall;
    pin->capacitance = charge.larger();
    record["capacitance_ff"][pin->name] = {rise * 1e15, fall * 1e15};
  }

  // Clock to Q
  next("clock_to_output");
  PinGroup q;
  q.name = output.name;
  q.direction = "output";
  q.function = output.function;
  q.related_power_pin = power;
  q.related_ground_pin = ground;
  q.max_capacitance = corner.load_index.back();
  RefinedTables delays;
  try {
    delays = bench.clockToOutput();
  } catch (const RefineError &error) {
    throw MeasureError("clock to " + output.name + ": " + error.what());
  }
  TimingGroup edge;
  edge.related_pin = clock;
  edge.timing_sense = "non_unate";
  edge.timing_type = "rising_edge";
  for (const char *kind : {"cell_rise", "rise_transition", "cell_fall", "fall_transition"})
    edge.tables.emplace_back(kind, delays.tables.at(kind));
  q.timings.push_back(edge);
  json delay_record = tableRecord(delays, "slew_points", "load_points");
  delay_record["related_pin"] = clock;
  delay_record["timing_type"] = "rising_edge";
  delay_record["largest_check_error_pct"] = delays.largest_error_percent;
  delay_record["largest_cell_share"] = delays.largest_share;
  record["arcs"].push_back(delay_record);

  // Noise floor, then setup, hold and pulse width at the settled step
  ConstraintArcs arcs = bench.constraintArcs();
  next("done");
  record["register_transients"].erase("done");
  const StepRule &rule = bench.stepRule();
  record["step"] = {{"rule_ps", rule.ruleStep(0) * 1e12},
                    {"count_ps", rule.countStep() * 1e12},
                    {"halvings_allowed", rule.halvingsAllowed()},
                    {"point_cap", constraintPointCap(corner.k)},
                    {"search_count", bench.searchLimit()}};
  record["halvings"] = arcs.floor.halvings;
  record["outer_step_ps"] = arcs.floor.step * 1e12;
  record["noise_floor_ps"] = picosecondsOrNull(arcs.floor.floor());
  record["noise_floor_searches_ps"] = json::array();
  for (const NoiseFloor &noise : arcs.floor.floors)
    record["noise_floor_searches_ps"].push_back({noise.first * 1e12, noise.halved * 1e12});
  if (!arcs.floor_failure.empty())
    record["noise_floor_failure"] = arcs.floor_failure;
  else if (!arcs.floor.measured)
    record["noise_floor_failure"] = arcs.floor.reason;

  for (const char *type : {"setup_rising", "hold_rising"}) {
    auto found = arcs.tables.find(type);
    if (found == arcs.tables.end())
      continue;
    TimingGroup timing;
    timing.related_pin = clock;
    timing.timing_type = type;
    for (const char *kind : {"rise_constraint", "fall_constraint"})
      timing.tables.emplace_back(kind, found->second.tables.at(kind));
    data_pin.timings.push_back(timing);
    json constraint_record = tableRecord(found->second, "data_points", "clock_points");
    constraint_record["related_pin"] = clock;
    constraint_record["pin"] = data;
    constraint_record["timing_type"] = type;
    record["arcs"].push_back(constraint_record);
  }
  auto pulses = arcs.tables.find("min_pulse_width");
  if (pulses != arcs.tables.end()) {
    TimingGroup pulse;
    pulse.related_pin = clock;
    pulse.timing_type = "min_pulse_width";
    for (const char *kind : {"rise_constraint", "fall_constraint"})
      pulse.tables.emplace_back(kind, pulses->second.tables.at(kind));
    clock_pin.timings.push_back(pulse);
    json pulse_record = tableRecord(pulses->second, "clock_points", nullptr);
    pulse_record["related_pin"] = clock;
    pulse_record["pin"] = clock;
    pulse_record["timing_type"] = "min_pulse_width";
    record["arcs"].push_back(pulse_record);
  }

  json omitted = json::array();
  for (const OmittedArc &arc : arcs.omitted)
    omitted.push_back({{"arc", arc.arc}, {"reason", arc.reason},
                       {"error_ps", picosecondsOrNull(arc.error)}});
  record["omitted"] = omitted;

  cell.pins.push_back(clock_pin);
  cell.pins.push_back(data_pin);
  cell.pins.push_back(q);
  record["trials"] = bench.trials();
  record["guard_widened_trials"] = bench.guardWidened();
  record["searches_run"] = bench.searches().size();
  json searches = json::array();
  for (const SearchRecord &search : bench.searches())
    searches.push_back({search.kind, search.captured ? 1 : 0, search.data_slew * 1e12,
                        search.clock_slew * 1e12, search.value * 1e12, search.trials,
                        search.guess * 1e12, search.width * 1e12, search.prediction});
  record["searches"] = searches;
}

// ---------------------------------------------------------------------------
// Off-grid check

int settledHalvings(const std::string &run_folder, const std::string &corner)
{
  std::string path = (fs::path(run_folder) / "summary.json").string();
  std::ifstream stream(path);
  if (!stream)
    throw OffgridError(path + ": cannot read the characterisation's summary");
  json summary;
  try {
    summary = json::parse(stream);
    for (const json &record : summary.at("corners"))
      if (record.at("corner").get<std::string>() == corner) {
        if (!record.contains("halvings"))
          throw OffgridError(path + ": " + corner + " has no settled step (status " +
                             record.value("status", std::string("unknown")) + ")");
        int halvings = record.at("halvings").get<int>();
        if (halvings < 0)
          throw OffgridError(path + ": " + corner + " has " + std::to_string(halvings) +
                             " halvings");
        return halvings;
      }
  } catch (const json::exception &error) {
    throw OffgridError(path + ": " + error.what());
  }
  throw OffgridError(path + ": no record of " + corner);
}

bool RegisterJob::checkOffgrid(const RegisterCorner &corner, json &record)
{
  std::string clock = cell_.clocks.at(0);
  std::string name = corner.corner.name();
  std::string library_path = (fs::path(options_.offgrid_library) / (name + ".lib")).string();
  std::string title = cell_.name + " at " + name + " against " + library_path;
  std::vector<OffgridPoint> points;
  try {
    std::unique_ptr<LibertyGroup> library = readLibertyFile(library_path);
    if (library->value("time_unit") != header_.time_unit)
      throw OffgridError(library_path + ": time_unit is not the header's " + header_.time_unit);
    std::vector<std::string> omitted;
    for (const char *arc : {"setup_rising", "hold_rising", "min_pulse_width"})
      if (!options_.pending.empty() &&
          pendingHasRow(options_.pending, "acvex:omitted:" + cell_.name + "/" + name + "/" + arc))
        omitted.push_back(arc);
    std::vector<ConstraintEntry> entries = registerConstraints(
      *library, cell_.name, clock, dataPin(), header_.timeScale(), omitted);

    SequentialSetup setup = benchSetup(corner, cell_, header_, options_, dataPin(), storage_node_);
    SequentialCharacteriser bench(setup);
    if (entries.empty()) {
      record["halvings"] = nullptr;
    } else {
      if (options_.characterisation_run.empty())
        throw OffgridError(cell_.name + ": the off-grid check of a register needs the "
                           "characterisation's run folder (--char-run)");
      int halvings = settledHalvings(options_.characterisation_run, name);
      bench.setHalvings(halvings);
      record["halvings"] = halvings;
      record["outer_step_ps"] = 0.5 * bench.trialStep() * 1e12;
    }
    // Half the trial step and a finer resolution, so that the direct
    // value carries no step error that the table's own might hide
    DirectSearch search = [&](TrialKind kind, bool captured, double data_slew,
                              double clock_slew, double guess) {
      if (kind == TrialKind::pulse_high || kind == TrialKind::pulse_low)
        return bench.pulseSearch(kind, captured, clock_slew, guess, 4 * constraint_bound, 0.5,
                                 offgrid_resolution);
      return bench.search(kind, captured, data_slew, clock_slew, guess, 4 * constraint_bound,
                          0.5, offgrid_resolution);
    };
    std::vector<ReviewPoint> reviews;
    if (!options_.review_points.empty())
      reviews = readReviewPoints(options_.review_points);
    points = acvex::checkOffgrid(entries, search, options_.offgrid_seed);
    for (const OffgridPoint &point :
         checkReviewPoints(entries, reviews, cell_.name, name, search))
      points.push_back(point);
    record["trials"] = bench.trials();
  } catch (const std::runtime_error &error) {
    std::string text = title + "\nFAIL: " + error.what() + "\n";
    std::fputs(text.c_str(), stdout);
    record["status"] = "failed";
    record["failure"] = error.what();
    return false;
  }

  std::string text = offgridReport(title, points);
  std::fputs(text.c_str(), stdout);
  std::ofstream(fs::path(options_.run_folder) / ("offgrid." + name + ".txt")) << text;
  bool passed = offgridPasses(points);
  record["status"] = passed ? "passed" : "failed";
  json listed = json::array();
  for (const OffgridPoint &point : points)
    listed.push_back({point.table, point.x1 * 1e12, point.x2 * 1e12, point.table_value * 1e12,
                      point.direct * 1e12, point.error() * 1e12});
  record["points"] = listed;
  record["worst_error_ps"] = points.empty() ? 0.0 : worstPoint(points).error() * 1e12;
  return passed;
}

} // namespace acvex
