// ============================================================================
// session.h  libngspice session through the shared API
// ============================================================================

#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace acvex {

constexpr size_t longest_vector_command = 1000;  // characters, alter of a vector

// A simulation that failed: an error line, a failed analysis, a time step
// too small, non-convergence or an incomplete result.
class SpiceError : public std::runtime_error
{
public:
  using std::runtime_error::runtime_error;
};

// Vectors of one finished transient, by the names asked for.
struct Waveforms
{
  std::vector<double> time;
  std::map<std::string, std::vector<double>> vectors;

  const std::vector<double> &operator[](const std::string &name) const;
};

// The one libngspice instance of this process. ngspice keeps global state,
// so a second session in the same process is refused.
// Every saved vector costs about 56 bytes a time point between ngspice's
// plot and the copies made here, and ngspice grows its vectors by
// reallocation. Two million points keep a transient near 250 MB.
constexpr double max_transient_points = 2e6;

// Corners of one guard source, which stay within ngspice's command length
constexpr size_t guard_points_per_source = 40;

// Ends a transient early once time is past `after` and the node lies
// beyond `level` (above it when `rising`), through ngspice's `stop when`.
struct StopCondition
{
  std::string node;
  bool rising = false;
  double level = 0.0;  // V
  double after = 0.0;  // s
};

// Transients, time points and seconds of one kind of run
struct RunCost
{
  int transients = 0;
  long points = 0;
  double seconds = 0.0;
};

// What a register bench asks of its simulator: source and load changes and
// transients. SpiceSession is the product's; the unit tests give a
// behavioural register.
class TransientSimulator
{
public:
  virtual ~TransientSimulator() = default;

  // Runs one control command; throws SpiceError on error text.
  virtual void command(const std::string &text) = 0;
  virtual void alterValue(const std::string &device, double value) = 0;
  // Piecewise-linear source, as time and value pairs; throws SpiceError on a
  // command longer than longest_vector_command
  virtual void alterPwl(const std::string &source,
                        const std::vector<std::pair<double, double>> &points) = 0;
  // Spreads a step guard's corners (after a first one at time 0) over the
  // sources in order, at most guard_points_per_source each, and leaves the
  // others flat to 2 stop. Throws SpiceError when they do not fit.
  virtual void alterGuard(const std::vector<std::string> &sources,
                          const std::vector<std::pair<double, double>> &corners,
                          double stop) = 0;

  // .tran with the given maximum step; the result must reach stop_time, or
  // with `until` stop early where its condition holds at the last point.
  virtual Waveforms transient(double step, double stop_time, double max_step,
                              const std::vector<std::string> &names,
                              const StopCondition *until = nullptr) = 0;
};

class SpiceSession : public TransientSimulator
{
public:
  explicit SpiceSession(const std::string &log_path = "");
  ~SpiceSession() override;
  SpiceSession(const SpiceSession &) = delete;
  SpiceSession &operator=(const SpiceSession &) = delete;

  // Loads a deck given line by line (title first, .end last).
  void load(const std::vector<std::string> &deck);
  void command(const std::string &text) override;

  void alterValue(const std::string &device, double value) override;
  void alterPulse(const std::string &source, double initial, double pulsed,
                  double delay, double rise, double fall, double width,
                  double period);
  void alterPwl(const std::string &source,
                const std::vector<std::pair<double, double>> &points) override;
  void alterGuard(const std::vector<std::string> &sources,
                  const std::vector<std::pair<double, double>> &corners,
                  double stop) override;
  void setTemperature(double celsius);

  // The plot is destroyed once its vectors are copied, and the stop
  // condition deleted. A run whose stop time over its step bound exceeds
  // max_transient_points is refused before it starts.
  Waveforms transient(double step, double stop_time, double max_step,
                      const std::vector<std::string> &names,
                      const StopCondition *until = nullptr) override;

  // Kind of the runs that follow (grid, check, constraint, ...), for the
  // cost by kind
  void setRunKind(const std::string &kind) { run_kind_ = kind; }
  const std::string &runKind() const { return run_kind_; }
  const std::map<std::string, RunCost> &costByKind() const { return cost_; }
  long timePoints() const { return time_points_; }

  // Text of the last command, for failure records.
  const std::vector<std::string> &lastOutput() const { return output_; }
  int transientCount() const { return transient_count_; }
  double transientSeconds() const { return transient_seconds_; }
  double loadSeconds() const { return load_seconds_; }

  // Character callback target; public for the C callback.
  void receive(const std::string &line);
  void receiveExit(int status);

private:
  void checkOutput(const std::string &what);

  std::vector<std::string> output_;
  std::string log_path_;
  FILE *log_ = nullptr;
  bool exited_ = false;
  int transient_count_ = 0;
  long time_points_ = 0;
  std::string run_kind_ = "other";
  std::map<std::string, RunCost> cost_;
  double transient_seconds_ = 0.0;
  double load_seconds_ = 0.0;
};

// Each guard source's PWL: the corners in order, at most
// guard_points_per_source a source after a first one at time 0, and a
// source left without one flat to 2 stop. Throws SpiceError when they do
// not fit.
std::vector<std::pair<std::string, std::vector<std::pair<double, double>>>>
spreadGuard(const std::vector<std::string> &sources,
            const std::vector<std::pair<double, double>> &corners, double stop);

// True when an ngspice output line reports a failure.
bool isFailureLine(const std::string &line);

} // namespace acvex
