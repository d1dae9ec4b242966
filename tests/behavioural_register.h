// ============================================================================
// behavioural_register.h  event model of a register for bench tests
// ============================================================================

#pragma once

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <functional>
#include <limits>
#include <map>
#include <optional>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

#include "char/constraint.h"
#include "spice/session.h"

namespace acvex::behavioural {

using PwlPoints = std::vector<std::pair<double, double>>;

constexpr double never = std::numeric_limits<double>::infinity();

// Setup or hold flip time (s) for a new value, from the 0-100 % ramp times
// of the data and clock edges
using FlipTime = std::function<double(bool new_value, double data_ramp, double clock_ramp)>;

inline double defaultSetupFlip(bool new_value, double data_ramp, double clock_ramp)
{
  return new_value ? 50e-12 + 0.15 * data_ramp + 0.10 * clock_ramp
                   : 35e-12 + 0.10 * data_ramp + 0.05 * clock_ramp;
}

inline double defaultHoldFlip(bool new_value, double data_ramp, double clock_ramp)
{
  return new_value ? 12e-12 + 0.05 * data_ramp + 0.10 * clock_ramp
                   : 22e-12 + 0.10 * data_ramp + 0.05 * clock_ramp;
}

// ---------------------------------------------------------------------------
// Model parameters

// Clock-to-output of a capture with setup margin ms and hold margin mh:
//   d0 + setup_push / (ms - setup flip) + hold_push / (mh - hold flip)
// where an infinite margin adds nothing.
struct RegisterModel
{
  double vdd                  = 1.8;       // V
  std::optional<double> initial_level;     // V, Q at time 0; vdd when empty
  double delay_to_one         = 300e-12;   // s, d0 of a rising Q
  double delay_to_zero        = 260e-12;   // s, d0 of a falling Q
  double setup_push           = 6e-22;     // s^2
  double hold_push            = 4e-22;     // s^2
  FlipTime setup_flip         = defaultSetupFlip;
  FlipTime hold_flip          = defaultHoldFlip;
  double pulse_high_min       = 120e-12;   // s, between clock crossings
  double pulse_low_min        = 150e-12;   // s
  double pulse_zero_shift     = 0.0;       // s, added to both when D is 0
  double q_ramp               = 50e-12;    // s, 0-100 %
  double step_error           = 0.0;       // 1/s, flip shift over max_step^2
  std::optional<double> setup_step_error;  // 1/s, setup flips; step_error when empty
  std::optional<double> hold_step_error;   // 1/s, hold flips; step_error when empty
  int ignored_edges           = 0;         // first rising clock edges of each run
  std::string clock_source    = "vclk";
  std::string data_source     = "vd";
  // State source: while its control is over half a volt, Q is tied to the
  // store source's level and no clock edge moves it
  std::string state_source    = "vstate";
  std::string store_source    = "vstore";
  bool state_never_released   = false;     // the source left connected throughout
  std::string output_load     = "cload";
  std::string clock_node      = "clk";
  std::string data_node       = "d";
  std::string output_node     = "q";
};

// ---------------------------------------------------------------------------
// Records

enum class EdgeResult { ignored, short_pulse, setup_missed, hold_missed, captured };

// One rising clock crossing and what the register made of it
struct ClockEdge
{
  double time            = 0.0;    // s, clock at vdd / 2
  double setup_margin    = never;  // s, from the last D crossing
  double hold_margin     = never;  // s, to the next D crossing
  double setup_data_ramp = 0.0;    // s, of the D edge before
  double hold_data_ramp  = 0.0;    // s, of the D edge after
  double clock_ramp      = 0.0;    // s
  double high_pulse      = never;  // s, to the next falling crossing
  double low_phase       = never;  // s, from the last falling crossing
  bool candidate         = false;  // D at the edge
  EdgeResult result      = EdgeResult::ignored;
  bool stored            = false;  // Q after the edge
  double clock_to_output = std::numeric_limits<double>::quiet_NaN();  // s, Q moved
};

struct TransientRecord
{
  double step     = 0.0;
  double stop     = 0.0;
  double max_step = 0.0;
  long points     = 0;
  bool stopped    = false;  // cut by the stop condition
  std::vector<ClockEdge> edges;
};

struct GuardRecord
{
  std::vector<std::string> sources;
  PwlPoints corners;
  double stop = 0.0;
};

// ---------------------------------------------------------------------------
// Simulator

class BehaviouralRegister : public TransientSimulator
{
public:
  explicit BehaviouralRegister(RegisterModel model = {}) :
    model_(std::move(model))
  {
    if (!(model_.vdd > 0.0) || !(model_.q_ramp > 0.0))
      throw std::invalid_argument("behavioural register needs a positive vdd and Q ramp");
    if (!model_.setup_flip || !model_.hold_flip)
      throw std::invalid_argument("behavioural register needs setup and hold flips");
  }

  const RegisterModel &model() const { return model_; }

  void command(const std::string &text) override { commands_.push_back(text); }

  void alterValue(const std::string &device, double value) override
  {
    values_.push_back({device, value});
  }

  // Same checks as the session: two points at least and the command length,
  // and times that increase, which ngspice requires
  void alterPwl(const std::string &source, const PwlPoints &points) override
  {
    if (points.size() < 2)
      throw SpiceError("source " + source + " needs two PWL points");
    std::string text = "alter @" + source + "[pwl] = [";
    for (size_t i = 0; i < points.size(); i++) {
      if (i > 0 && !(points[i].first > points[i - 1].first))
        throw SpiceError("PWL of " + source + " does not increase in time at point " +
                         std::to_string(i));
      char pair[64];
      std::snprintf(pair, sizeof pair, " %.10g %.10g", points[i].first, points[i].second);
      text += pair;
    }
    text += " ]";
    if (text.size() > longest_vector_command)
      throw SpiceError("PWL of " + source + " holds " + std::to_string(text.size()) +
                       " characters");
    pwls_[source] = points;
    pwl_counts_[source]++;
  }

  // Spreads the corners as the session does
  void alterGuard(const std::vector<std::string> &sources, const PwlPoints &corners,
                  double stop) override
  {
    std::vector<std::pair<std::string, PwlPoints>> spread = spreadGuard(sources, corners, stop);
    guards_.push_back({sources, corners, stop});
    for (const auto &[source, points] : spread)
      alterPwl(source, points);
  }

  Waveforms transient(double step, double stop_time, double max_step,
                      const std::vector<std::string> &names,
                      const StopCondition *until = nullptr) override
  {
    if (!(max_step > 0.0) || !(stop_time > 0.0) ||
        !(stop_time / max_step <= max_transient_points))
      throw SpiceError("transient to " + std::to_string(stop_time) + " s with a step bound of " +
                       std::to_string(max_step) + " s refused");
    if (until && std::find(names.begin(), names.end(), until->node) == names.end())
      throw SpiceError("stop condition on " + until->node + ", which the run does not save");
    const PwlPoints &clock = pwl(model_.clock_source);
    const PwlPoints &data = pwl(model_.data_source);

    TransientRecord record;
    record.step = step;
    record.stop = stop_time;
    record.max_step = max_step;
    std::vector<std::pair<double, double>> q_ramps;  // start and level change
    record.edges = clockEdges(clock, data, max_step, q_ramps);

    // Time points
    std::vector<double> time;
    long count = static_cast<long>(std::floor(stop_time / max_step));
    for (long k = 0; k <= count; k++)
      time.push_back(k * max_step);
    time.push_back(stop_time);
    for (const auto &[source, points] : pwls_)
      for (const auto &point : points)
        time.push_back(point.first);

    // Q's ramp corners are time points too, so that its threshold crossings
    // interpolate exactly.
    for (const auto &ramp : q_ramps) {
      time.push_back(ramp.first);
      time.push_back(ramp.first + model_.q_ramp);
    }
    time.erase(std::remove_if(time.begin(), time.end(),
                              [&](double t) { return t < 0.0 || t > stop_time; }),
               time.end());
    std::sort(time.begin(), time.end());
    time.erase(std::unique(time.begin(), time.end(),
                           [](double a, double b) { return b - a < 1e-18; }),
               time.end());
    if (time.back() < stop_time)
      time.back() = stop_time;

    // Vectors
    Waveforms wave;
    wave.time = time;
    for (const std::string &name : names) {
      std::vector<double> &vector = wave.vectors[name];
      if (name == model_.clock_node)
        for (double t : time)
          vector.push_back(pwlAt(clock, t));
      else if (name == model_.data_node)
        for (double t : time)
          vector.push_back(pwlAt(data, t));
      else if (name == model_.output_node)
        for (double t : time)
          vector.push_back(outputAt(q_ramps, t));
      else
        throw SpiceError("transient has no vector " + name);
    }

    // Stop condition, at its first time point
    if (until) {
      const std::vector<double> &node = wave.vectors.at(until->node);
      for (size_t i = 0; i < time.size(); i++) {
        bool beyond = until->rising ? node[i] > until->level : node[i] < until->level;
        if (time[i] > until->after && beyond) {
          size_t kept = i + 1;
          wave.time.resize(kept);
          for (auto &[name, vector] : wave.vectors)
            vector.resize(kept);
          record.stopped = kept < time.size();
          break;
        }
      }
    }
    record.points = static_cast<long>(wave.time.size());
    transients_.push_back(std::move(record));
    return wave;
  }

  // -------------------------------------------------------------------------
  // What the bench asked for

  const std::vector<std::string> &commands() const { return commands_; }
  const std::vector<std::pair<std::string, double>> &values() const { return values_; }
  const std::vector<GuardRecord> &guards() const { return guards_; }
  const std::vector<TransientRecord> &transients() const { return transients_; }
  int transientCount() const { return static_cast<int>(transients_.size()); }
  int pwlCount(const std::string &source) const
  {
    auto found = pwl_counts_.find(source);
    return found == pwl_counts_.end() ? 0 : found->second;
  }

  const PwlPoints &pwl(const std::string &source) const
  {
    auto found = pwls_.find(source);
    if (found == pwls_.end())
      throw SpiceError("source " + source + " has no PWL");
    return found->second;
  }

  // -------------------------------------------------------------------------
  // Expected behaviour

  double baseDelay(bool value) const
  {
    return value ? model_.delay_to_one : model_.delay_to_zero;
  }

  double pulseShift(bool value) const { return value ? 0.0 : model_.pulse_zero_shift; }

  double setupFlip(bool value, double data_ramp, double clock_ramp, double max_step = 0.0) const
  {
    return model_.setup_flip(value, data_ramp, clock_ramp) +
           model_.setup_step_error.value_or(model_.step_error) * max_step * max_step;
  }

  double holdFlip(bool value, double data_ramp, double clock_ramp, double max_step = 0.0) const
  {
    return model_.hold_flip(value, data_ramp, clock_ramp) +
           model_.hold_step_error.value_or(model_.step_error) * max_step * max_step;
  }

  // Delay of a capture of `value`; margins at or under their flips never
  // capture and are refused.
  double clockToOutput(bool value, double setup_margin, double setup_flip, double hold_margin,
                       double hold_flip) const
  {
    return baseDelay(value) + pushOut(model_.setup_push, setup_margin, setup_flip) +
           pushOut(model_.hold_push, hold_margin, hold_flip);
  }

  // Least setup margin that passes the push-out rule against `relaxed_delay`,
  // with both D edges of the trial taking data_ramp
  double setupBoundary(bool value, double relaxed_delay, double data_ramp, double clock_ramp,
                       double max_step = 0.0, double hold_margin = never) const
  {
    double flip = setupFlip(value, data_ramp, clock_ramp, max_step);
    double other = pushOut(model_.hold_push, hold_margin,
                           holdFlip(value, data_ramp, clock_ramp, max_step));
    return boundary(flip, model_.setup_push, value, relaxed_delay, other);
  }

  double holdBoundary(bool value, double relaxed_delay, double data_ramp, double clock_ramp,
                      double max_step = 0.0, double setup_margin = never) const
  {
    double flip = holdFlip(value, data_ramp, clock_ramp, max_step);
    double other = pushOut(model_.setup_push, setup_margin,
                           setupFlip(value, data_ramp, clock_ramp, max_step));
    return boundary(flip, model_.hold_push, value, relaxed_delay, other);
  }

private:
  struct Crossing
  {
    double time = 0.0;
    bool rising = false;
    double ramp = 0.0;  // s, 0-100 % at the slope of the crossing segment
  };

  static double pushOut(double push, double margin, double flip)
  {
    if (std::isinf(margin) && margin > 0.0)
      return 0.0;
    if (!(margin > flip))
      throw std::invalid_argument("margin " + std::to_string(margin) +
                                  " s is not over its flip " + std::to_string(flip) + " s");
    return push / (margin - flip);
  }

  double boundary(double flip, double push, bool value, double relaxed_delay,
                  double other) const
  {
    double allowed = push_out_limit * relaxed_delay - baseDelay(value) - other;
    if (!(allowed > 0.0))
      throw std::invalid_argument("no margin passes against a relaxed delay of " +
                                  std::to_string(relaxed_delay) + " s");
    return flip + push / allowed;
  }

  static double pwlAt(const PwlPoints &points, double t)
  {
    if (t <= points.front().first)
      return points.front().second;
    for (size_t i = 1; i < points.size(); i++)
      if (t <= points[i].first) {
        const auto &[t0, v0] = points[i - 1];
        const auto &[t1, v1] = points[i];
        return v0 + (v1 - v0) * (t - t0) / (t1 - t0);
      }
    return points.back().second;
  }

  // Crossings of vdd / 2, counted as the product's findCrossing counts them
  std::vector<Crossing> crossings(const PwlPoints &points) const
  {
    double half = 0.5 * model_.vdd;
    std::vector<Crossing> found;
    for (size_t i = 1; i < points.size(); i++) {
      const auto &[t0, v0] = points[i - 1];
      const auto &[t1, v1] = points[i];
      bool rises = v0 < half && v1 >= half;
      bool falls = v0 >= half && v1 < half;
      if (!rises && !falls)
        continue;
      found.push_back({t0 + (half - v0) / (v1 - v0) * (t1 - t0), rises,
                       model_.vdd * (t1 - t0) / std::abs(v1 - v0)});
    }
    return found;
  }

  // Q at time 0: the store source's level where the state source holds it,
  // else the initial level
  double startLevel() const
  {
    auto control = pwls_.find(model_.state_source);
    auto store = pwls_.find(model_.store_source);
    if (control != pwls_.end() && store != pwls_.end() && pwlAt(control->second, 0.0) > 0.5)
      return pwlAt(store->second, 0.0);
    return model_.initial_level.value_or(model_.vdd);
  }

  // End of the time from 0 in which the state source ties Q
  double tiedUntil() const
  {
    auto control = pwls_.find(model_.state_source);
    if (control == pwls_.end() || !(pwlAt(control->second, 0.0) > 0.5))
      return -1.0;
    if (model_.state_never_released)
      return std::numeric_limits<double>::infinity();
    const PwlPoints &points = control->second;
    for (size_t i = 1; i < points.size(); i++)
      if (points[i].second <= 0.5) {
        double t0 = points[i - 1].first, t1 = points[i].first;
        double v0 = points[i - 1].second, v1 = points[i].second;
        return v0 <= 0.5 ? t0 : t0 + (v0 - 0.5) / (v0 - v1) * (t1 - t0);
      }
    return std::numeric_limits<double>::infinity();
  }

  double outputAt(const std::vector<std::pair<double, double>> &ramps, double t) const
  {
    double level = startLevel();
    for (const auto &[start, change] : ramps)
      level += change * std::clamp((t - start) / model_.q_ramp, 0.0, 1.0);
    return level;
  }

  // Event model: every rising clock crossing, in order
  std::vector<ClockEdge> clockEdges(const PwlPoints &clock, const PwlPoints &data,
                                    double max_step,
                                    std::vector<std::pair<double, double>> &q_ramps) const
  {
    double half = 0.5 * model_.vdd;
    double level = startLevel();
    double tied = tiedUntil();
    std::vector<Crossing> clock_crossings = crossings(clock);
    std::vector<Crossing> data_crossings = crossings(data);
    std::vector<ClockEdge> edges;
    int rising_count = 0;
    for (size_t i = 0; i < clock_crossings.size(); i++) {
      const Crossing &crossing = clock_crossings[i];
      if (!crossing.rising)
        continue;
      ClockEdge edge;
      edge.time = crossing.time;
      edge.clock_ramp = crossing.ramp;
      if (i > 0 && !clock_crossings[i - 1].rising)
        edge.low_phase = crossing.time - clock_crossings[i - 1].time;
      if (i + 1 < clock_crossings.size() && !clock_crossings[i + 1].rising)
        edge.high_pulse = clock_crossings[i + 1].time - crossing.time;

      // D around the edge
      edge.candidate = data.front().second >= half;
      for (const Crossing &change : data_crossings) {
        if (change.time <= crossing.time) {
          edge.setup_margin = crossing.time - change.time;
          edge.setup_data_ramp = change.ramp;
          edge.candidate = change.rising;
        } else {
          edge.hold_margin = change.time - crossing.time;
          edge.hold_data_ramp = change.ramp;
          break;
        }
      }

      // Capture
      std::optional<bool> value;
      double delay = 0.0;
      if (rising_count++ < model_.ignored_edges || crossing.time < tied) {
        edge.result = EdgeResult::ignored;
      } else if (edge.high_pulse < model_.pulse_high_min + pulseShift(edge.candidate) ||
                 edge.low_phase < model_.pulse_low_min + pulseShift(edge.candidate)) {
        edge.result = EdgeResult::short_pulse;
      } else {
        bool candidate = edge.candidate;
        double setup_flip = std::isinf(edge.setup_margin)
                              ? 0.0
                              : setupFlip(candidate, edge.setup_data_ramp, edge.clock_ramp,
                                          max_step);
        double hold_flip = std::isinf(edge.hold_margin)
                             ? 0.0
                             : holdFlip(candidate, edge.hold_data_ramp, edge.clock_ramp,
                                        max_step);
        if (!(edge.setup_margin > setup_flip)) {
          edge.result = EdgeResult::setup_missed;
        } else if (!(edge.hold_margin > hold_flip)) {
          // D's next value goes through, at the base delay
          edge.result = EdgeResult::hold_missed;
          value = !candidate;
          delay = baseDelay(!candidate);
        } else {
          edge.result = EdgeResult::captured;
          value = candidate;
          delay = clockToOutput(candidate, edge.setup_margin, setup_flip, edge.hold_margin,
                                hold_flip);
        }
      }

      // Q ramps centred on its crossing
      if (value) {
        double rail = *value ? model_.vdd : 0.0;
        if (rail != level) {
          q_ramps.push_back({crossing.time + delay - 0.5 * model_.q_ramp, rail - level});
          level = rail;
          edge.clock_to_output = delay;
        }
      }
      edge.stored = level >= half;
      edges.push_back(edge);
    }
    return edges;
  }

  RegisterModel model_;
  std::vector<std::string> commands_;
  std::vector<std::pair<std::string, double>> values_;
  std::map<std::string, PwlPoints> pwls_;
  std::map<std::string, int> pwl_counts_;
  std::vector<GuardRecord> guards_;
  std::vector<TransientRecord> transients_;
};

} // namespace acvex::behavioural
