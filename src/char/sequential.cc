// ============================================================================
// sequential.cc  register tables of one corner
// ============================================================================

#include "char/sequential.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <limits>
#include <optional>

#include "char/grid.h"
#include "char/measure.h"
#include "liberty/writer.h"
#include "spice/session.h"

namespace acvex {

namespace {

constexpr double settle_fraction = 0.01;     // of the rail
constexpr double delay_in_stages = 12.0;     // clock-to-output estimate, chain stages
constexpr double retry_shift = 0.13e-12;     // s, per retry
constexpr double guard_before = 0.1;         // step guard around each edge, in
constexpr double guard_after = 0.3;          // clock-to-output estimates
constexpr double settled_margin = 0.3;       // estimates past the last input ramp
constexpr double state_release_ramp = 1e-12; // s, the state source's control fall

std::string picoseconds(double seconds)
{
  char buffer[64];
  std::snprintf(buffer, sizeof buffer, "%.2f ps", seconds * 1e12);
  return buffer;
}

} // namespace

double nominalOuterStep(double nominal_stage_delay)
{
  if (!(nominal_stage_delay > 0.0) || !std::isfinite(nominal_stage_delay))
    throw std::invalid_argument("nominal outer step needs a positive stage delay");
  return delay_in_stages * nominal_stage_delay / outer_steps_nominal;
}

SequentialCharacteriser::SequentialCharacteriser(const SequentialSetup &setup) :
  setup_(setup),
  thresholds_(Thresholds::at(setup.header, setup.vdd))
{
  if (!setup_.session)
    throw std::invalid_argument("register characterisation needs a session");
  if (setup_.header.slewSpanRise() != setup_.header.slewSpanFall())
    throw MeasureError("register trials use one ramp time per slew, so the rise and fall "
                       "slew thresholds must span the same share of the supply");
  if (!(setup_.step_bound > 0.0) || !(setup_.stage_delay > 0.0) ||
      !(setup_.constraint_load > 0.0) || setup_.clock_index.size() < 2 ||
      setup_.pulse_clock_index.size() < 2 ||
      setup_.slew_index.size() < 2)
    throw std::invalid_argument("register characterisation needs a step bound, a stage "
                                "delay, a constraint load and two-point indexes");
  rule_ = StepRule{setup_.nominal_step, setup_.k, setup_.count_factor};
  rule_.check();
  delay_estimate_ = delay_in_stages * setup_.stage_delay;
}

void SequentialCharacteriser::setHalvings(int halvings)
{
  if (halvings < 0 || halvings > rule_.halvingsAllowed())
    throw std::invalid_argument("register step: " + std::to_string(halvings) +
                                " halvings, where the count allows " +
                                std::to_string(rule_.halvingsAllowed()));
  halvings_ = halvings;
}

int SequentialCharacteriser::searchLimit() const
{
  return searchCount(rule_.pointFactor(halvings_), setup_.nominal_searches);
}

void SequentialCharacteriser::stage(const char *name)
{
  if (setup_.on_stage)
    setup_.on_stage(name);
}

double SequentialCharacteriser::ramp(double slew) const
{
  return rampTime(setup_.header, slew, Edge::rise);
}

// The storing edges take the first clock transition of the constraint
// index, whatever the measured one, so that a slow clock does not stretch
// the preconditioning cycle.
double SequentialCharacteriser::storeRamp() const
{
  return ramp(setup_.clock_index.front());
}

// Preconditioning phase. Q must settle at the stored value within the two
// phases, which three estimates after the storing ramp hold. A setup trial
// takes its D ramp, the offset and an estimate and a quarter after the
// storing ramp; a hold trial takes D's first ramp, then two estimates to
// the clock or D's return ramp and an estimate ahead of the offset, so
// that the waveform fits every offset with little idle time. The other
// trials take three estimates and half the data ramp each phase; a low
// pulse falls within the phase, so it takes the measured clock ramp.
double SequentialCharacteriser::phaseFor(TrialKind kind, double data_slew,
                                         double clock_slew, double offset) const
{
  double store = storeRamp();
  double data_ramp = ramp(data_slew);
  double margin = 0.25 * delay_estimate_;

  // Preset: the one phase from the release to the measured edge holds the
  // first D ramp, D's settling in the open master and the setup offset,
  // or D's return after the edge
  if (presetTrial(kind)) {
    switch (kind) {
    case TrialKind::setup:
      return std::max(2 * margin, margin + offset + data_ramp + margin);
    case TrialKind::hold:
      return margin + data_ramp + std::max(1.25 * delay_estimate_, data_ramp - offset + margin);
    default:
      return margin + data_ramp + 2 * delay_estimate_;
    }
  }

  double settle = 0.5 * (store + 3 * delay_estimate_);
  switch (kind) {
  case TrialKind::setup:
    return std::max(settle, 0.5 * (offset + data_ramp + store + 1.25 * delay_estimate_));
  case TrialKind::hold:
    return std::max(settle, 0.5 * (store + 0.25 * delay_estimate_ + data_ramp +
                                   std::max(2 * delay_estimate_,
                                            delay_estimate_ - offset + data_ramp)));
  case TrialKind::pulse_low:
    return ramp(clock_slew) + 3 * delay_estimate_ + 0.5 * data_ramp;
  default:
    return store + 3 * delay_estimate_ + 0.5 * data_ramp;
  }
}

TrialTiming SequentialCharacteriser::timingFor(TrialKind kind, double data_slew,
                                               double clock_slew, double load, double offset,
                                               double window, double shift) const
{
  auto scale = phase_scale_.find(load);
  return TrialTiming{ramp(clock_slew),
                     ramp(data_slew),
                     storeRamp(),
                     (scale == phase_scale_.end() ? 1.0 : scale->second) *
                       phaseFor(kind, data_slew, clock_slew, offset),
                     window,
                     shift,
                     0.25 * delay_estimate_,
                     presetTrial(kind)};
}

// A low pulse trial's clock is high before the pulse, which the state
// source cannot hold, so it keeps its preconditioning edge.
bool SequentialCharacteriser::presetTrial(TrialKind kind) const
{
  return !setup_.state_source.empty() && kind != TrialKind::pulse_low;
}

// The state source ties the storage node to `level` from the operating
// point until `release`, or stays open.
void SequentialCharacteriser::setStateSource(bool on, double level, double release)
{
  if (setup_.state_source.empty())
    return;
  TransientSimulator &session = *setup_.session;
  if (!on) {
    session.alterPwl(setup_.state_source, {{0.0, 0.0}, {1.0, 0.0}});
    return;
  }
  session.alterPwl(setup_.store_source, {{0.0, level}, {1.0, level}});
  session.alterPwl(setup_.state_source,
                   {{0.0, 1.0}, {release, 1.0}, {release + state_release_ramp, 0.0}});
}

void SequentialCharacteriser::setLoad(double load)
{
  if (load != current_load_) {
    setup_.session->alterValue(setup_.output_load, load);
    current_load_ = load;
  }
}

// The guard's breakpoints are spread over several sources, because ngspice
// takes a PWL of a few dozen points at most in one alter command.
void SequentialCharacteriser::setGuard(const Pwl &guard, double stop)
{
  size_t capacity = guard_points_per_source * setup_.guard_sources.size();
  if (guard.size() > capacity)
    throw MeasureError("step guard needs " + std::to_string(guard.size()) +
                       " breakpoints, and the deck's guard sources take " +
                       std::to_string(capacity));
  setup_.session->alterGuard(setup_.guard_sources, guard, stop);
}

// ---------------------------------------------------------------------------
// Trials

TrialOutcome SequentialCharacteriser::runTrial(TrialKind kind, bool captured, double offset,
                                               double data_slew, double clock_slew,
                                               double load, double outer_step,
                                               EdgeTiming *edge)
{
  setLoad(load);
  TransientSimulator &session = *setup_.session;
  // Q's edge: over the whole reach of a relaxed edge, and from the relaxed
  // delay to the pass limit of a constraint trial. A constraint trial runs
  // until two relaxed delays after its last edge, where Q has long failed
  // the pass rule, or ends once Q has settled after every input ramp.
  double window = ramp(clock_slew) + 3 * delay_estimate_;
  std::pair<double, double> output_window{0.0, 1.5 * delay_estimate_ + 0.25 * ramp(clock_slew)};
  if (kind != TrialKind::relaxed) {
    const EdgeTiming &reference = relaxedAt(captured, clock_slew, load, outer_step);
    window = 2 * reference.delay + 2 * reference.slew;
    output_window = {reference.delay - 0.5 * reference.slew,
                     push_out_limit * reference.delay + 0.5 * reference.slew};
  }

  auto attempt = [&](int retry, double trial_window) -> std::optional<TrialOutcome> {
    phase_scale_.emplace(load, 1.0);
    TrialTiming timing = timingFor(kind, data_slew, clock_slew, load, offset, trial_window,
                                   retry * retry_shift);
    RegisterStimulus stimulus =
      registerStimulus(kind, captured, offset, timing, thresholds_, setup_.vdd);
    // The guard spacing follows the outer step down from the rule's own,
    // and a guard no finer than the outer step is left off, because its
    // corners would only add time points. Only a clock-to-output trial
    // takes one: its Q edge is written to the delay and slew tables, where
    // a constraint trial's outcome turns on the offset alone.
    double step = setup_.step_bound * outer_step / rule_.step(0) * std::pow(0.5, retry);
    double far_step = outer_step * std::pow(0.5, retry);
    session.alterPwl(setup_.clock_source, stimulus.clock);
    session.alterPwl(setup_.data_source, stimulus.data);
    setStateSource(timing.preset, captured ? 0.0 : setup_.vdd, stimulus.release);
    auto windows = edgeWindows(stimulus.edges, guard_before * delay_estimate_,
                               guard_after * delay_estimate_);
    windows.push_back({stimulus.clock_crossing + output_window.first,
                       stimulus.clock_crossing + output_window.second});
    if (step >= far_step || kind != TrialKind::relaxed)
      windows.clear();
    Pwl guard = stepGuard(windows, step, stimulus.stop);
    // The guard follows the outer step down through the noise floor's
    // halvings, and past a few of them the widest trial's windows hold more
    // corners than the deck's guard sources. The spacing is then widened
    // until they fit.
    size_t capacity = guard_points_per_source * setup_.guard_sources.size();
    for (int widening = 0; guard.size() > capacity && widening < 8; widening++) {
      step *= 1.05 * static_cast<double>(guard.size()) / capacity;
      if (step >= far_step) {
        windows.clear();
        step = far_step;
      }
      guard = stepGuard(windows, step, stimulus.stop);
      guard_widened_ += widening == 0;
    }
    last_steps_ = {windows.empty() ? far_step : step, far_step};
    setGuard(guard, stimulus.stop);
    StopCondition until{setup_.output_node, captured,
                        captured ? (1 - settle_fraction) * setup_.vdd
                                 : settle_fraction * setup_.vdd,
                        std::max(stimulus.inputs_settled,
                                 stimulus.clock_crossing + output_window.second) +
                          settled_margin * delay_estimate_};
    bool may_stop = kind != TrialKind::relaxed && until.after < stimulus.stop;
    Waveforms wave = session.transient(far_step, stimulus.stop, far_step,
                                       {setup_.clock_node, setup_.output_node},
                                       may_stop ? &until : nullptr);
    trials_++;
    const std::vector<double> &q = wave[setup_.output_node];
    TrialOutcome outcome = trialOutcome(stimulus, wave.time, q, captured, thresholds_,
                                        setup_.vdd, settle_fraction);
    if (kind == TrialKind::relaxed) {
      if (!outcome.captured)
        return std::nullopt;
      *edge = relaxedEdge(stimulus, wave.time, wave[setup_.clock_node], q, captured,
                          thresholds_, setup_.vdd, settle_fraction);
    }
    return outcome;
  };

  // A heavy load can leave Q short of its rail when the measured edge
  // comes, so an unsettled start doubles the phase at that load, at most
  // settle_doublings times over all trials and retries at that load.
  auto settled = [&](int retry) {
    while (true) {
      try {
        if (kind != TrialKind::relaxed)
          return *attempt(retry, window);
        return withDoublings<TrialOutcome>(setup_.settle_doublings, window,
                                           [&](double trial_window) {
                                             return attempt(retry, trial_window);
                                           });
      } catch (const StartStateError &) {
        if (phase_scale_[load] >= std::ldexp(1.0, setup_.settle_doublings))
          throw;
        phase_scale_[load] *= 2;
      }
    }
  };

  // A failed run is retried with a smaller step, a tighter tolerance and the
  // waveforms moved by a fraction of a picosecond, which clears a time step
  // that collapses where two ramps nearly meet.
  try {
    TrialOutcome outcome = withRetries<TrialOutcome>(setup_.retries, [&](int retry) {
      if (retry > 0)
        session.command("option reltol=" + std::to_string(1e-4 / std::pow(10.0, retry)));
      return settled(retry);
    });
    session.command("option reltol=1e-4");
    return outcome;
  } catch (const std::runtime_error &error) {
    session.command("option reltol=1e-4");
    throw MeasureError(std::string(trialKindName(kind)) + " trial with Q to " +
                       (captured ? "1" : "0") + ", offset " + picoseconds(offset) +
                       ", data transition " + picoseconds(data_slew) + ", clock transition " +
                       picoseconds(clock_slew) + ", load " + std::to_string(load * 1e15) +
                       " fF: " + error.what());
  }
}

EdgeTiming SequentialCharacteriser::relaxed(bool captured, double clock_slew, double load,
                                            double step_scale)
{
  return relaxedAt(captured, clock_slew, load, step_scale * trialStep());
}

EdgeTiming SequentialCharacteriser::relaxedAt(bool captured, double clock_slew, double load,
                                              double outer_step)
{
  auto key = std::make_tuple(captured, clock_slew, load, outer_step);
  auto found = relaxed_.find(key);
  if (found != relaxed_.end())
    return found->second;
  EdgeTiming edge;
  runTrial(TrialKind::relaxed, captured, 0.0, setup_.slew_index.front(), clock_slew, load,
           outer_step, &edge);
  return relaxed_.emplace(key, edge).first->second;
}

// ---------------------------------------------------------------------------
// Searches

// No offset that the waveform cannot take: a pulse must cross both input
// thresholds. A hold trial's phase grows with the offset, so that D always
// returns after its first ramp.
double SequentialCharacteriser::lowestOffset(TrialKind kind, bool captured, double data_slew,
                                             double clock_slew) const
{
  if (kind == TrialKind::hold)
    return -std::numeric_limits<double>::infinity();
  return leastOffset(kind, captured,
                     timingFor(kind, data_slew, clock_slew, setup_.constraint_load, 0.0, 1.0,
                               setup_.retries * retry_shift),
                     thresholds_, setup_.vdd);
}

double SequentialCharacteriser::search(TrialKind kind, bool captured, double data_slew,
                                       double clock_slew, double guess, double width,
                                       double step_scale, double resolution)
{
  return searchAtStep(kind, captured, data_slew, clock_slew, guess, width,
                      step_scale * trialStep(), resolution);
}

double SequentialCharacteriser::searchAtStep(TrialKind kind, bool captured, double data_slew,
                                             double clock_slew, double guess, double width,
                                             double outer_step, double resolution)
{
  auto key = std::make_tuple(static_cast<int>(kind), captured, data_slew, clock_slew,
                             outer_step, resolution);
  auto known = found_.find(key);
  if (known != found_.end())
    return known->second;
  // A value found at the same step to a finer resolution serves as well
  for (const auto &[other, value] : found_)
    if (std::get<0>(other) == std::get<0>(key) && std::get<1>(other) == captured &&
        std::get<2>(other) == data_slew && std::get<3>(other) == clock_slew &&
        std::get<4>(other) == outer_step && std::get<5>(other) <= resolution)
      return value;
  std::string where = std::string(trialKindName(kind)) + " search with Q to " +
                      (captured ? "1" : "0") + " at data transition " +
                      picoseconds(data_slew) + ", clock transition " + picoseconds(clock_slew) +
                      ": ";
  if (searches_run_ >= searchLimit())
    throw SearchCountError(where + "the corner's count of " + std::to_string(searchLimit()) +
                           " constraint searches is reached");
  searches_run_++;

  double reference =
    relaxedAt(captured, clock_slew, setup_.constraint_load, outer_step).delay;
  std::vector<KnownTrial> &log = trial_log_[std::make_tuple(static_cast<int>(kind), captured,
                                                            data_slew, clock_slew, outer_step)];
  std::vector<KnownTrial> earlier = log;
  std::function<TrialScore(double)> trial = [&](double offset) {
    TrialScore score = scoreTrial(runTrial(kind, captured, offset, data_slew, clock_slew,
                                           setup_.constraint_load, outer_step),
                                  reference);
    log.push_back({offset, score});
    return score;
  };
  SearchLimits limits;
  limits.resolution = resolution;
  limits.lowest = lowestOffset(kind, captured, data_slew, clock_slew);
  SearchResult result;
  try {
    result = searchBoundary(trial, scoreTarget(reference), guess, width, limits, earlier);
  } catch (const SearchError &error) {
    throw ConstraintSearchError(where + error.what(), error.bracket());
  } catch (const std::runtime_error &error) {
    throw MeasureError(where + error.what());
  }
  searches_.push_back({trialKindName(kind), captured, data_slew, clock_slew, result.boundary,
                       result.trials, guess, width, ""});
  found_.emplace(key, result.boundary);
  return result.boundary;
}

std::optional<bool> SequentialCharacteriser::passesAt(TrialKind kind, bool captured,
                                                     double data_slew, double clock_slew,
                                                     double offset)
{
  if (offset < lowestOffset(kind, captured, data_slew, clock_slew))
    return std::nullopt;
  double reference = relaxed(captured, clock_slew, setup_.constraint_load).delay;
  TrialScore score = scoreTrial(runTrial(kind, captured, offset, data_slew, clock_slew,
                                         setup_.constraint_load, trialStep()),
                                reference);
  trial_log_[std::make_tuple(static_cast<int>(kind), captured, data_slew, clock_slew,
                             trialStep())]
    .push_back({offset, score});
  return score.passes;
}

// A table entry's search from its neighbours' prediction. Once a kind of
// prediction has missed often enough to be measured, its first bracket is
// the prediction plus and less the margin of those misses, in place of the
// fixed width.
double SequentialCharacteriser::predicted(const char *prediction, TrialKind kind, bool captured,
                                          double data_slew, double clock_slew, double guess,
                                          double width)
{
  if (!prediction)
    return search(kind, captured, data_slew, clock_slew, guess, width);
  std::string name = std::string(trialKindName(kind)) + "." + prediction;
  PredictionMargin &margin =
    margins_.emplace(name, PredictionMargin(0.5 * width)).first->second;
  size_t before = searches_.size();
  double found = search(kind, captured, data_slew, clock_slew, guess,
                        margin.measured() ? 2 * margin.margin() : width);
  if (searches_.size() > before)
    searches_.back().prediction = prediction;
  margin.add(guess, found);
  return found;
}

// Pulse trials take D at the first data transition, settled long before
double SequentialCharacteriser::pulseSearch(TrialKind kind, bool captured, double clock_slew,
                                            double guess, double width, double step_scale,
                                            double resolution)
{
  if (kind != TrialKind::pulse_high && kind != TrialKind::pulse_low)
    throw std::invalid_argument("pulse searches are pulse_high or pulse_low");
  return search(kind, captured, setup_.slew_index.front(), clock_slew, guess, width,
                step_scale, resolution);
}

RefinedTables SequentialCharacteriser::constraintTables(TrialKind kind)
{
  if (kind != TrialKind::setup && kind != TrialKind::hold)
    throw std::invalid_argument("constraint tables are setup or hold");

  // Liberty's rise_constraint is a rising D: for hold the D edge after the
  // clock, which leaves a stored 0.
  bool rise_captures = kind == TrialKind::setup;
  // Values found so far, by stored value and clock transition, then by data
  // transition
  std::map<std::pair<bool, double>, std::map<double, double>> rows;
  auto value = [&](bool captured, double data_slew, double clock_slew) {
    std::map<double, double> &row = rows[{captured, clock_slew}];
    auto cached = row.find(data_slew);
    if (cached != row.end())
      return cached->second;

    // Bracket from the nearest data transitions already searched on this row
    double guess = kind == TrialKind::setup ? 0.3 * delay_estimate_ : 0.0;
    double width = delay_estimate_;
    const char *prediction = nullptr;
    auto above = row.upper_bound(data_slew);
    bool has_above = above != row.end();
    bool has_below = above != row.begin();

    // The nearest clock row that holds this data transition and this row's
    // nearest one: its step between the two, carried over to this row,
    // follows the surface's bend along the data axis
    const std::map<double, double> *parallel = nullptr;
    double parallel_distance = 0.0;
    auto nearest = row.end();
    if (has_below || has_above) {
      nearest = has_below ? std::prev(above) : above;
      if (has_below && has_above &&
          std::abs(above->first - data_slew) < std::abs(nearest->first - data_slew))
        nearest = above;
      for (const auto &[key, other] : rows) {
        if (key.first != captured || key.second == clock_slew || !other.count(data_slew) ||
            !other.count(nearest->first))
          continue;
        double distance = std::abs(std::log(key.second / clock_slew));
        if (!parallel || distance < parallel_distance) {
          parallel = &other;
          parallel_distance = distance;
        }
      }
    }
    if (parallel) {
      guess = parallel->at(data_slew) + nearest->second - parallel->at(nearest->first);
      width = 4 * constraint_bound;
      prediction = "parallel";
    } else if (has_below && has_above) {
      auto below = std::prev(above);
      guess = below->second + (above->second - below->second) * (data_slew - below->first) /
                                (above->first - below->first);
      width = 4 * constraint_bound;
      prediction = "between";
    } else if (has_below || has_above) {
      // Straight on from the two nearest points of the row where there are two
      auto near = has_below ? std::prev(above) : above;
      auto next = row.end();
      if (has_below && near != row.begin())
        next = std::prev(near);
      if (has_above && std::next(near) != row.end())
        next = std::next(near);
      guess = near->second;
      width = delay_estimate_ / 20;
      prediction = "nearest";
      if (next != row.end()) {
        guess += (near->second - next->second) * (data_slew - near->first) /
                 (near->first - next->first);
        width = std::max(4 * constraint_bound, 0.5 * std::abs(guess - near->second));
        prediction = "along";
      }
    } else {
      // The same data transition on the nearest clock rows that have it,
      // straight between the two that enclose this clock transition
      const std::map<double, double> *lower = nullptr, *upper = nullptr;
      double lower_clock = 0.0, upper_clock = 0.0;
      for (const auto &[key, other] : rows) {
        if (key.first != captured || !other.count(data_slew))
          continue;
        if (key.second < clock_slew && (!lower || key.second > lower_clock)) {
          lower = &other;
          lower_clock = key.second;
        }
        if (key.second > clock_slew && (!upper || key.second < upper_clock)) {
          upper = &other;
          upper_clock = key.second;
        }
      }
      if (lower && upper) {
        double low = lower->at(data_slew), high = upper->at(data_slew);
        guess = low + (high - low) * (clock_slew - lower_clock) / (upper_clock - lower_clock);
        width = std::max(4 * constraint_bound, 0.5 * std::abs(high - low));
        prediction = "across";
      } else if (lower || upper) {
        guess = (lower ? lower : upper)->at(data_slew);
        width = 32e-12;
        prediction = "across_one";
      }
    }
    return row.emplace(data_slew, predicted(prediction, kind, captured, data_slew, clock_slew,
                                            guess, width))
      .first->second;
  };

  Sampler sampler = [&](double data_slew, double clock_slew) {
    return PointValues{
      {"rise_constraint", value(rise_captures, data_slew, clock_slew)},
      {"fall_constraint", value(!rise_captures, data_slew, clock_slew)},
    };
  };
  // A centre takes two trials where the table holds; a miss, or an offset
  // that the waveform cannot take, is searched.
  CentreChecker checker = [&](double data_slew, double clock_slew,
                              const PointValues &interpolated) {
    CentreChecks checks;
    for (const auto &[table, at] : interpolated) {
      bool captured = table == "rise_constraint" ? rise_captures : !rise_captures;
      std::optional<bool> within = boundaryWithin(
        [&](double offset) { return passesAt(kind, captured, data_slew, clock_slew, offset); },
        at);
      if (within && *within)
        checks[table].decided_within = true;
      else
        checks[table].direct = value(captured, data_slew, clock_slew);
    }
    return checks;
  };
  TableAxes axes = tableAxes(kind == TrialKind::setup ? "setup_rising" : "hold_rising");
  return refineConstraintTables(setup_.slew_index, setup_.clock_index, sampler, checker,
                                constraint_bound, constraintPointCap(setup_.k),
                                {axes.variable_1, axes.variable_2});
}

RefinedTables SequentialCharacteriser::pulseWidthTables()
{
  // Each entry is the longer pulse of storing 1 and storing 0. The bracket
  // comes from the clock transitions nearest this one, because the widths
  // at the slowest clock (657 ps low at tt_025C_1v80) are several times
  // those at 20 ps. The stored value that set the nearest entry is searched
  // first; the other takes one trial at that width, and is searched only
  // where it fails there.
  std::map<TrialKind, std::map<double, double>> found;
  std::map<TrialKind, std::map<double, bool>> setter;
  auto longerAt = [&](TrialKind kind, double clock_slew) {
    const std::map<double, bool> &set = setter[kind];
    if (set.empty())
      return true;
    auto above = set.lower_bound(clock_slew);
    if (above == set.end())
      return std::prev(above)->second;
    if (above == set.begin())
      return above->second;
    auto below = std::prev(above);
    return std::log(above->first / clock_slew) < std::log(clock_slew / below->first)
             ? above->second
             : below->second;
  };
  auto value = [&](TrialKind kind, double clock_slew) {
    std::map<double, double> &row = found[kind];
    auto cached = row.find(clock_slew);
    if (cached != row.end())
      return cached->second;
    Bracket bracket = neighbourBracket(row, clock_slew,
                                       {0.5 * delay_estimate_, delay_estimate_ / 4},
                                       delay_estimate_ / 10, 4 * constraint_bound);
    double data_slew = setup_.slew_index.front();
    bool first = longerAt(kind, clock_slew);
    double longest = predicted(row.empty() ? nullptr : "pulse", kind, first, data_slew,
                               clock_slew, bracket.guess, bracket.width);
    bool sets = first;
    std::optional<bool> other = passesAt(kind, !first, data_slew, clock_slew, longest);
    if (!other || !*other) {
      double pulse = predicted(row.empty() ? nullptr : "pulse_other", kind, !first, data_slew,
                               clock_slew, longest, bracket.width);
      if (pulse > longest) {
        longest = pulse;
        sets = !first;
      }
    }
    setter[kind][clock_slew] = sets;
    return row.emplace(clock_slew, longest).first->second;
  };
  Sampler sampler = [&](double clock_slew, double) {
    return PointValues{
      {"rise_constraint", value(TrialKind::pulse_high, clock_slew)},
      {"fall_constraint", value(TrialKind::pulse_low, clock_slew)},
    };
  };
  CentreChecker checker = [&](double clock_slew, double, const PointValues &interpolated) {
    CentreChecks checks;
    double data_slew = setup_.slew_index.front();
    for (const auto &[table, at] : interpolated) {
      TrialKind kind = table == "rise_constraint" ? TrialKind::pulse_high : TrialKind::pulse_low;
      auto storing = [&](bool captured) {
        return [&, captured](double offset) {
          return passesAt(kind, captured, data_slew, clock_slew, offset);
        };
      };
      bool first = longerAt(kind, clock_slew);
      std::optional<bool> within = largerBoundaryWithin(storing(first), storing(!first), at);
      if (within && *within)
        checks[table].decided_within = true;
      else
        checks[table].direct = value(kind, clock_slew);
    }
    return checks;
  };
  TableAxes axes = tableAxes("min_pulse_width");
  return refineConstraintTables(setup_.pulse_clock_index, {}, sampler, checker,
                                constraint_bound, constraintPointCap(setup_.k),
                                {axes.variable_1, axes.variable_2});
}

// First brackets of searches that no table value leads: setup a third of
// the clock-to-output estimate, hold zero, a whole estimate wide
double SequentialCharacteriser::guessFor(TrialKind kind) const
{
  return kind == TrialKind::setup ? 0.3 * delay_estimate_ : 0.0;
}

std::vector<double> SequentialCharacteriser::noiseFloorSearches(double outer_step)
{
  // Each search starts from the value found at the step before, where there
  // is one
  static const std::vector<std::tuple<TrialKind, int>> searches{{TrialKind::setup, 0},
                                                               {TrialKind::hold, 1}};
  std::vector<double> values;
  for (const auto &[kind, which] : searches) {
    double data_slew = which == 0 ? noiseDataSlew() : slowDataSlew();
    double clock_slew = which == 0 ? noiseClockSlew() : slowClockSlew();
    double guess = guessFor(kind);
    double width = delay_estimate_;
    for (const auto &[key, value] : found_)
      if (std::get<0>(key) == static_cast<int>(kind) && std::get<1>(key) &&
          std::get<2>(key) == data_slew && std::get<3>(key) == clock_slew) {
        guess = value;
        width = 4 * constraint_bound;
      }
    values.push_back(searchAtStep(kind, true, data_slew, clock_slew, guess, width, outer_step,
                                  floor_resolution));
  }
  return values;
}

FloorSettlement SequentialCharacteriser::settleStep()
{
  FloorSettlement settled =
    settleNoiseFloor(rule_, [&](double step) { return noiseFloorSearches(step); });
  halvings_ = settled.halvings;
  return settled;
}

ConstraintArcs SequentialCharacteriser::constraintArcs()
{
  static const char *const arcs[] = {"setup_rising", "hold_rising", "min_pulse_width"};
  ConstraintArcs result;
  auto leaveOut = [&](const std::string &arc, const std::string &reason, double error) {
    result.omitted.push_back({arc, reason, error});
  };
  double unknown = std::numeric_limits<double>::quiet_NaN();

  // Noise floor first
  stage("noise_floor");
  try {
    result.floor = settleStep();
  } catch (const ConstraintSearchError &error) {
    result.floor_failure = error.what();
  } catch (const SearchCountError &error) {
    result.floor_failure = error.what();
  }
  double floor = result.floor.floor();
  if (noiseFloorExceeds(floor)) {
    std::string reason =
      !result.floor_failure.empty()
        ? "noise floor not measured: " + result.floor_failure
      : !result.floor.measured
        ? "noise floor not measured: " + result.floor.reason
        : "noise floor " + picoseconds(floor) + " is over 1 ps at a " +
            picoseconds(result.floor.step) + " outer step, which the point count allows " +
            "no further halving of";
    for (const char *arc : arcs)
      leaveOut(arc, reason, std::isfinite(floor) ? floor : unknown);
    return result;
  }

  // Tables at the settled step
  auto tables = [&](const char *arc, const std::function<RefinedTables()> &build) {
    try {
      result.tables.emplace(arc, build());
    } catch (const RefineError &error) {
      leaveOut(arc, error.what(), error.miss().error());
    } catch (const ConstraintSearchError &error) {
      leaveOut(arc, error.what(), std::isfinite(error.bracket()) ? error.bracket() : unknown);
    } catch (const SearchCountError &error) {
      leaveOut(arc, std::string("no miss measured before ") + error.what(), unknown);
    }
  };
  // Pulse width first, whose one axis takes few searches, then setup, on
  // which the datapath's timing at a lowered supply turns, then hold
  stage("pulse_width");
  tables(arcs[2], [&] { return pulseWidthTables(); });
  stage("setup");
  tables(arcs[0], [&] { return constraintTables(TrialKind::setup); });
  stage("hold");
  tables(arcs[1], [&] { return constraintTables(TrialKind::hold); });
  return result;
}

// ---------------------------------------------------------------------------
// Clock to output

RefinedTables SequentialCharacteriser::clockToOutput()
{
  Sampler sampler = [&](double clock_slew, double load) {
    EdgeTiming rise = relaxed(true, clock_slew, load);
    EdgeTiming fall = relaxed(false, clock_slew, load);
    return PointValues{
      {"cell_rise", rise.delay},
      {"rise_transition", rise.slew},
      {"cell_fall", fall.delay},
      {"fall_transition", fall.slew},
    };
  };
  return refineTables(setup_.slew_index, setup_.load_index, sampler, Tolerance{},
                      setup_.max_added_points);
}

// ---------------------------------------------------------------------------
// Pin charge

std::pair<double, double> SequentialCharacteriser::pinCharge(const std::string &source,
                                                             const std::string &branch,
                                                             double slew, double load)
{
  TransientSimulator &session = *setup_.session;
  setLoad(load);
  double input_ramp = ramp(slew);
  ChargeWindows windows = chargeWindows(10e-12, input_ramp, setup_.stage_delay);
  return withRetries<std::pair<double, double>>(setup_.retries, [&](int retry) {
    double step = std::max(setup_.step_bound, delay_estimate_ / 20) * std::pow(0.5, retry);
    setStateSource(false, 0.0, 0.0);
    Pwl quiet{{0.0, 0.0}, {2 * windows.stop, 0.0}};
    for (const std::string &other : {setup_.clock_source, setup_.data_source})
      if (other != source)
        session.alterPwl(other, quiet);
    setGuard({}, windows.stop);
    session.alterPwl(source, {{0.0, 0.0},
                              {windows.start, 0.0},
                              {windows.start + input_ramp, setup_.vdd},
                              {windows.fall_start, setup_.vdd},
                              {windows.fall_start + input_ramp, 0.0},
                              {2 * windows.stop, 0.0}});
    Waveforms wave = session.transient(step, windows.stop, step, {branch});
    double end = std::min(windows.stop, wave.time.back());
    double rise = std::abs(integrate(wave.time, wave[branch], 0.0, windows.fall_start));
    double fall = std::abs(integrate(wave.time, wave[branch], windows.fall_start, end));
    return std::make_pair(rise / setup_.vdd, fall / setup_.vdd);
  });
}

} // namespace acvex
