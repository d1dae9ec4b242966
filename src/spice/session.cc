// ============================================================================
// session.cc  libngspice session through the shared API
// ============================================================================

#include "spice/session.h"

#include <ngspice/sharedspice.h>

#include <algorithm>
#include <chrono>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstring>
#include <sstream>

namespace acvex {

namespace {

SpiceSession *active_session = nullptr;
bool library_initialised = false;

int receiveChar(char *text, int, void *)
{
  if (active_session && text)
    active_session->receive(text);
  return 0;
}

int receiveStatus(char *, int, void *)
{
  return 0;
}

int receiveExit(int status, NG_BOOL, NG_BOOL, int, void *)
{
  if (active_session)
    active_session->receiveExit(status);
  return 0;
}

std::string lower(std::string text)
{
  std::transform(text.begin(), text.end(), text.begin(),
                 [](unsigned char c) { return std::tolower(c); });
  return text;
}

std::string formatNumber(double value)
{
  char buffer[64];
  std::snprintf(buffer, sizeof buffer, "%.12g", value);
  return buffer;
}

} // namespace

// ---------------------------------------------------------------------------

const std::vector<double> &Waveforms::operator[](const std::string &name) const
{
  auto found = vectors.find(name);
  if (found == vectors.end())
    throw SpiceError("vector " + name + " was not saved");
  return found->second;
}

bool isFailureLine(const std::string &line)
{
  static const char *patterns[] = {
    "error",
    "timestep too small",
    "time step too small",
    "aborted",
    "singular matrix",
    "gmin stepping failed",
    "source stepping failed",
    "no convergence",
    "iteration limit",
    "could not find",
    "unknown subckt",
    "unable to find",
    "not found",
    "closing } not found",
    "fatal",
  };
  std::string text = lower(line);
  for (const char *pattern : patterns)
    if (text.find(pattern) != std::string::npos)
      return true;
  return false;
}

// ---------------------------------------------------------------------------

SpiceSession::SpiceSession(const std::string &log_path) :
  log_path_(log_path)
{
  if (active_session)
    throw SpiceError("a libngspice session is already open in this process");
  active_session = this;
  if (!log_path_.empty()) {
    log_ = std::fopen(log_path_.c_str(), "w");
    if (!log_)
      throw SpiceError("cannot write " + log_path_);
  }

  // ngspice runs two OpenMP threads unless told; the environment does not
  // change that, only this variable does.
  if (!library_initialised) {
    ngSpice_Init(receiveChar, receiveStatus, acvex::receiveExit, nullptr,
                 nullptr, nullptr, nullptr);
    library_initialised = true;
  }
  command("set num_threads=1");
  command("set ngbehavior=hsa");
  command("set ng_nomodcheck");
}

SpiceSession::~SpiceSession()
{
  if (!exited_)
    ngSpice_Command(const_cast<char *>("remcirc"));
  if (log_)
    std::fclose(log_);
  active_session = nullptr;
}

void SpiceSession::receive(const std::string &line)
{
  std::string text = line;
  if (text.rfind("stdout ", 0) == 0 || text.rfind("stderr ", 0) == 0)
    text = text.substr(7);
  output_.push_back(text);
  if (log_) {
    std::fputs(text.c_str(), log_);
    std::fputc('\n', log_);
  }
}

void SpiceSession::receiveExit(int status)
{
  exited_ = true;
  output_.push_back("ngspice exited with status " + std::to_string(status));
}

void SpiceSession::checkOutput(const std::string &what)
{
  if (exited_)
    throw SpiceError(what + ": ngspice has exited");
  for (const std::string &line : output_)
    if (isFailureLine(line))
      throw SpiceError(what + ": " + line);
}

// ---------------------------------------------------------------------------

void SpiceSession::load(const std::vector<std::string> &deck)
{
  std::vector<std::string> lines = deck;
  std::vector<char *> pointers;
  for (std::string &line : lines)
    pointers.push_back(line.data());
  pointers.push_back(nullptr);

  output_.clear();
  if (log_)
    std::fprintf(log_, "** load %zu lines\n", deck.size());
  auto start = std::chrono::steady_clock::now();
  int status = ngSpice_Circ(pointers.data());
  load_seconds_ += std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
  if (status != 0)
    throw SpiceError("deck was not loaded (status " + std::to_string(status) + ")");
  checkOutput("deck load");
}

void SpiceSession::command(const std::string &text)
{
  output_.clear();
  if (log_)
    std::fprintf(log_, "** %s\n", text.c_str());
  std::string copy = text;
  int status = ngSpice_Command(copy.data());
  if (status != 0)
    throw SpiceError("command '" + text + "' returned " + std::to_string(status));
  checkOutput(text);
}

void SpiceSession::alterValue(const std::string &device, double value)
{
  command("alter " + device + " = " + formatNumber(value));
}

void SpiceSession::alterPulse(const std::string &source, double initial,
                              double pulsed, double delay, double rise,
                              double fall, double width, double period)
{
  std::ostringstream text;
  text << "alter @" << source << "[pulse] = [ " << formatNumber(initial) << ' '
       << formatNumber(pulsed) << ' ' << formatNumber(delay) << ' '
       << formatNumber(rise) << ' ' << formatNumber(fall) << ' '
       << formatNumber(width) << ' ' << formatNumber(period) << " ]";
  command(text.str());
}

void SpiceSession::alterPwl(const std::string &source,
                            const std::vector<std::pair<double, double>> &points)
{
  if (points.size() < 2)
    throw SpiceError("source " + source + " needs two PWL points");
  std::string text = "alter @" + source + "[pwl] = [";
  for (const auto &[time, value] : points) {
    char pair[64];
    std::snprintf(pair, sizeof pair, " %.10g %.10g", time, value);
    text += pair;
  }
  text += " ]";

  // ngspice cuts or garbles a vector command of over about 1,200 characters
  // without an error (a PWL of 50 long pairs ran at 4.5 V), so a longer one
  // is refused here.
  if (text.size() > longest_vector_command)
    throw SpiceError("PWL of " + source + " holds " + std::to_string(points.size()) +
                     " points, " + std::to_string(text.size()) + " characters; ngspice "
                     "takes at most " + std::to_string(longest_vector_command));
  command(text);
}

std::vector<std::pair<std::string, std::vector<std::pair<double, double>>>>
spreadGuard(const std::vector<std::string> &sources,
            const std::vector<std::pair<double, double>> &corners, double stop)
{
  size_t capacity = guard_points_per_source * sources.size();
  if (corners.size() > capacity + 1)
    throw SpiceError("step guard needs " + std::to_string(corners.size()) +
                     " breakpoints, and its sources take " + std::to_string(capacity));
  std::vector<std::pair<std::string, std::vector<std::pair<double, double>>>> spread;
  size_t next = 0;
  for (const std::string &source : sources) {
    std::vector<std::pair<double, double>> points{{0.0, 0.0}};
    for (size_t count = 0; count < guard_points_per_source && next < corners.size(); next++) {
      if (corners[next].first <= points.back().first)
        continue;
      points.push_back(corners[next]);
      count++;
    }
    if (points.size() < 2)
      points.push_back({2 * stop, 0.0});
    spread.emplace_back(source, points);
  }
  return spread;
}

void SpiceSession::alterGuard(const std::vector<std::string> &sources,
                              const std::vector<std::pair<double, double>> &corners,
                              double stop)
{
  for (const auto &[source, points] : spreadGuard(sources, corners, stop))
    alterPwl(source, points);
}

void SpiceSession::setTemperature(double celsius)
{
  command("option temp=" + formatNumber(celsius));
}

Waveforms SpiceSession::transient(double step, double stop_time,
                                  double max_step,
                                  const std::vector<std::string> &names,
                                  const StopCondition *until)
{
  if (!(max_step > 0.0) || !(stop_time / max_step <= max_transient_points))
    throw SpiceError("transient to " + formatNumber(stop_time) + " s with a step bound of " +
                     formatNumber(max_step) + " s would take over " +
                     formatNumber(max_transient_points) + " time points");
  if (until && std::find(names.begin(), names.end(), until->node) == names.end())
    throw SpiceError("stop condition on " + until->node + ", which the run does not save");
  if (until)
    command("stop when time > " + formatNumber(until->after) + " when v(" + until->node +
            ") " + (until->rising ? "> " : "< ") + formatNumber(until->level));
  auto start = std::chrono::steady_clock::now();
  try {
    command("tran " + formatNumber(step) + ' ' + formatNumber(stop_time) + " 0 " +
            formatNumber(max_step));
  } catch (const SpiceError &) {
    if (until)
      command("delete all");
    throw;
  }
  double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
  transient_seconds_ += seconds;
  transient_count_++;
  if (until)
    command("delete all");

  Waveforms result;
  std::string plot = ngSpice_CurPlot() ? ngSpice_CurPlot() : "";
  auto copyVector = [&](const std::string &name) {
    pvector_info info = ngGet_Vec_Info(const_cast<char *>(name.c_str()));
    if (!info || !info->v_realdata || info->v_length < 2)
      throw SpiceError("transient in plot " + plot + " has no vector " + name);
    return std::vector<double>(info->v_realdata, info->v_realdata + info->v_length);
  };
  result.time = copyVector("time");
  for (const std::string &name : names) {
    result.vectors[name] = copyVector(name);
    if (result.vectors[name].size() != result.time.size())
      throw SpiceError("vector " + name + " is not the length of time");
  }
  command("destroy all");
  RunCost &cost = cost_[run_kind_];
  cost.transients++;
  cost.points += static_cast<long>(result.time.size());
  cost.seconds += seconds;
  time_points_ += static_cast<long>(result.time.size());

  // A run that stopped early can print nothing at all, so an early end
  // counts only where the stop condition holds.
  double reached = result.time.back();
  if (reached < stop_time * (1.0 - 1e-9)) {
    bool stopped = false;
    if (until) {
      double last = result.vectors[until->node].back();
      stopped = reached >= until->after * (1.0 - 1e-9) && (until->rising ? last > until->level
                                                         : last < until->level);
    }
    if (!stopped)
      throw SpiceError("transient stopped at " + formatNumber(reached) + " s of " +
                       formatNumber(stop_time) + " s");
  }
  return result;
}

} // namespace acvex
