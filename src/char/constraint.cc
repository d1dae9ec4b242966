// ============================================================================
// constraint.cc  setup, hold and pulse width searches
// ============================================================================

#include "char/constraint.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <limits>
#include <map>
#include <random>
#include <set>
#include <tuple>

#include "char/measure.h"

namespace acvex {

namespace {

// The trial after an interpolated one lies this share of a resolution on
// its other side, under a whole resolution so that rounding cannot leave
// the closed bracket a hair wider than the resolution
constexpr double other_side_share = 0.98;

std::string picoseconds(double seconds)
{
  char buffer[64];
  std::snprintf(buffer, sizeof buffer, "%.2f ps", seconds * 1e12);
  return buffer;
}

} // namespace

// ---------------------------------------------------------------------------
// Pass rule

bool trialPasses(const TrialOutcome &trial, double relaxed)
{
  if (!std::isfinite(relaxed) || relaxed <= 0.0)
    throw MeasureError("relaxed clock-to-output " + picoseconds(relaxed) +
                       " is not a delay");
  return trial.captured && std::isfinite(trial.clock_to_output) &&
         trial.clock_to_output <= push_out_limit * relaxed;
}

TrialScore scoreTrial(const TrialOutcome &trial, double relaxed)
{
  TrialScore result;
  result.passes = trialPasses(trial, relaxed);
  if (!trial.captured || !std::isfinite(trial.clock_to_output))
    result.score = 0.0;
  else if (trial.clock_to_output <= relaxed)
    result.score = std::numeric_limits<double>::infinity();
  else
    result.score = 1.0 / (trial.clock_to_output - relaxed);
  return result;
}

double scoreTarget(double relaxed)
{
  return 1.0 / ((push_out_limit - 1.0) * relaxed);
}

// ---------------------------------------------------------------------------
// Trial step and counts

void StepRule::check() const
{
  for (double value : {nominal_step, k, count_factor})
    if (!(value > 0.0) || !std::isfinite(value))
      throw std::invalid_argument("step rule needs a positive nominal step, k and count "
                                  "factor, not " + picoseconds(nominal_step) + ", " +
                                  std::to_string(k) + " and " + std::to_string(count_factor));
}

double StepRule::ruleStep(int halvings) const
{
  check();
  return nominal_step * std::sqrt(k) * std::ldexp(1.0, -halvings);
}

double StepRule::countStep() const
{
  check();
  return k * nominal_step / count_factor;
}

double StepRule::step(int halvings) const
{
  return std::max(ruleStep(halvings), countStep());
}

int StepRule::halvingsAllowed() const
{
  int halvings = 0;
  while (ruleStep(halvings + 1) >= countStep())
    halvings++;
  return halvings;
}

double StepRule::pointFactor(int halvings) const
{
  return k * nominal_step / step(halvings);
}

int constraintPointCap(double k)
{
  if (!(k > 0.0) || !std::isfinite(k))
    throw std::invalid_argument("constraint point cap needs a positive k, not " +
                                std::to_string(k));
  return static_cast<int>(std::floor(16.0 * std::sqrt(k) + 1e-9));
}

int searchCount(double point_factor, int nominal)
{
  if (!(point_factor > 0.0) || !std::isfinite(point_factor) || nominal < 1)
    throw std::invalid_argument("search count needs a positive point factor and count");
  return std::max(1, static_cast<int>(std::floor(nominal / point_factor + 1e-9)));
}

// ---------------------------------------------------------------------------
// Bracketing search

SearchResult searchBoundary(const std::function<TrialScore(double offset)> &trial,
                            double target, double guess, double width,
                            const SearchLimits &limits, const std::vector<KnownTrial> &known)
{
  if (!(width > 0.0) || !(limits.resolution > 0.0) || !std::isfinite(guess))
    throw std::invalid_argument("searchBoundary: guess " + picoseconds(guess) +
                                ", width " + picoseconds(width) + ", resolution " +
                                picoseconds(limits.resolution));
  SearchResult result;
  bool bracketed = false;
  auto run = [&](double offset) {
    if (result.trials >= limits.max_trials)
      throw SearchError("boundary not found within " + std::to_string(limits.max_trials) +
                          " trials (last bracket " + picoseconds(result.failing) + " to " +
                          picoseconds(result.boundary) + ")",
                        bracketed ? result.boundary - result.failing
                                  : std::numeric_limits<double>::infinity());
    result.trials++;
    return trial(offset);
  };

  // Known trials: the least pass and the greatest failure below it
  const KnownTrial *known_pass = nullptr, *known_fail = nullptr;
  for (const KnownTrial &entry : known)
    if (entry.score.passes && (!known_pass || entry.offset < known_pass->offset))
      known_pass = &entry;
  for (const KnownTrial &entry : known)
    if (!entry.score.passes && (!known_pass || entry.offset < known_pass->offset) &&
        entry.offset >= limits.lowest && (!known_fail || entry.offset > known_fail->offset))
      known_fail = &entry;

  // Bracket
  double high = std::max(guess + 0.5 * width, limits.lowest + width);
  double low = std::max(guess - 0.5 * width, limits.lowest);
  if (known_pass && known_pass->offset < high)
    high = known_pass->offset;
  if (known_fail && known_fail->offset > low)
    low = known_fail->offset;
  if (low >= high) {
    // A known end on the far side of the other bracket end
    if (known_pass && high == known_pass->offset)
      low = std::max(high - width, limits.lowest);
    else
      high = low + width;
  }
  double step = width;
  result.failing = low;
  result.boundary = high;
  auto runOrKnown = [&](double offset) {
    for (const KnownTrial &entry : known)
      if (entry.offset == offset)
        return entry.score;
    return run(offset);
  };
  TrialScore at_high = runOrKnown(high);
  TrialScore at_low;
  if (!at_high.passes) {
    do {
      low = high;
      at_low = at_high;
      high += step;
      step *= 2;
      result.failing = low;
      result.boundary = high;
    } while (!(at_high = run(high)).passes);
  } else {
    while ((at_low = runOrKnown(low)).passes) {
      if (low <= limits.lowest)
        throw SearchError("the rule passes at the least offset tried, " +
                          picoseconds(limits.lowest));
      high = low;
      at_high = at_low;
      low = std::max(low - step, limits.lowest);
      step *= 2;
      result.failing = low;
      result.boundary = high;
    }
  }

  // Close the bracket. An interpolated trial is followed by one just under
  // a resolution on its other side, which closes the bracket at once where
  // the estimate was right; a pair that does not halve the bracket is
  // followed by a bisection step.
  bracketed = true;
  bool bisect = false;
  std::optional<double> other_side;
  double before = high - low;
  while (high - low > limits.resolution) {
    double offset = 0.5 * (low + high);
    bool interpolated = false;
    bool finite = std::isfinite(at_low.score) && std::isfinite(at_high.score) &&
                  std::isfinite(target) && at_high.score > at_low.score;
    if (other_side && *other_side > low && *other_side < high) {
      offset = *other_side;
    } else if (!bisect && finite) {
      before = high - low;
      double share = (target - at_low.score) / (at_high.score - at_low.score);
      double margin = 0.5 * limits.resolution;
      offset = std::clamp(low + share * (high - low), low + margin, high - margin);
      interpolated = true;
    } else {
      before = high - low;
    }
    bool probe = other_side.has_value();
    other_side.reset();
    TrialScore at = run(offset);
    if (at.passes) {
      high = offset;
      at_high = at;
    } else {
      low = offset;
      at_low = at;
    }
    if (interpolated)
      other_side = offset + (at.passes ? -1 : 1) * other_side_share * limits.resolution;
    else
      bisect = probe && high - low > 0.5 * before;
    result.failing = low;
    result.boundary = high;
  }
  return result;
}

PredictionMargin::PredictionMargin(double fallback, double least, int min_errors) :
  fallback_(fallback),
  least_(least),
  min_errors_(min_errors)
{
  if (!(fallback > 0.0) || !(least > 0.0) || min_errors < 1)
    throw std::invalid_argument("prediction margin needs a positive fallback and least margin");
}

void PredictionMargin::add(double predicted, double found)
{
  if (!std::isfinite(predicted) || !std::isfinite(found))
    throw std::invalid_argument("prediction error of " + picoseconds(predicted) + " against " +
                                picoseconds(found));
  sum_squares_ += (found - predicted) * (found - predicted);
  count_++;
}

double PredictionMargin::margin() const
{
  if (count_ < min_errors_)
    return fallback_;
  return std::max(least_, 1.5 * std::sqrt(sum_squares_ / count_));
}

SearchResult searchBoundary(const std::function<bool(double offset)> &passes, double guess,
                            double width, const SearchLimits &limits)
{
  auto trial = [&](double offset) {
    TrialScore score;
    score.passes = passes(offset);
    return score;
  };
  return searchBoundary(trial, std::numeric_limits<double>::quiet_NaN(), guess, width, limits);
}

// ---------------------------------------------------------------------------
// Constraint tables

bool missesConstraint(double interpolated, double direct, double bound)
{
  if (!std::isfinite(interpolated) || !std::isfinite(direct))
    return true;
  return std::fabs(interpolated - direct) > bound;
}

std::vector<double> constraintClockIndex(double last_clock_slew)
{
  if (!(last_clock_slew > 150e-12) || !std::isfinite(last_clock_slew))
    throw std::invalid_argument("constraint clock index: the last clock transition " +
                                picoseconds(last_clock_slew) + " is not above 150 ps");
  return {20e-12, 50e-12, 150e-12, last_clock_slew};
}

std::vector<double> pulseClockIndex(double last_clock_slew)
{
  double last = constraintClockIndex(last_clock_slew).back();
  return {20e-12, 35e-12, 50e-12, 100e-12, 150e-12, last};
}

Bracket neighbourBracket(const std::map<double, double> &found, double x, Bracket fallback,
                         double near, double narrow)
{
  if (found.empty())
    return fallback;
  auto above = found.upper_bound(x);
  bool has_above = above != found.end();
  bool has_below = above != found.begin();
  if (has_below && has_above) {
    auto below = std::prev(above);
    double guess = below->second + (above->second - below->second) * (x - below->first) /
                                     (above->first - below->first);
    return {guess, std::max(narrow, 0.5 * std::abs(above->second - below->second))};
  }
  auto nearest = has_below ? std::prev(above) : above;
  auto next = found.end();
  if (has_below && nearest != found.begin())
    next = std::prev(nearest);
  if (has_above && std::next(nearest) != found.end())
    next = std::next(nearest);
  if (next == found.end())
    return {nearest->second, near};
  double guess = nearest->second + (nearest->second - next->second) * (x - nearest->first) /
                                     (nearest->first - next->first);
  return {guess, std::max(narrow, 0.5 * std::abs(guess - nearest->second))};
}

RefinedTables refineConstraintTables(std::vector<double> index1, std::vector<double> index2,
                                     const Sampler &sampler, double bound, int max_points,
                                     const ConstraintAxes &axes)
{
  CentreChecker searched = [&](double x1, double x2, const PointValues &) {
    CentreChecks checks;
    for (const auto &[kind, direct] : sampler(x1, x2))
      checks[kind].direct = direct;
    return checks;
  };
  return refineConstraintTables(std::move(index1), std::move(index2), sampler, searched, bound,
                                max_points, axes);
}

std::optional<bool> boundaryWithin(const std::function<std::optional<bool>(double offset)> &passes,
                                   double interpolated, double bound)
{
  if (!std::isfinite(interpolated))
    return false;
  std::optional<bool> above = passes(interpolated + bound);
  if (!above)
    return std::nullopt;
  if (!*above)
    return false;
  std::optional<bool> below = passes(interpolated - bound);
  if (!below)
    return std::nullopt;
  return !*below;
}

std::optional<bool>
largerBoundaryWithin(const std::function<std::optional<bool>(double offset)> &first,
                     const std::function<std::optional<bool>(double offset)> &second,
                     double interpolated, double bound)
{
  if (!std::isfinite(interpolated))
    return false;
  for (const auto *passes : {&first, &second}) {
    std::optional<bool> above = (*passes)(interpolated + bound);
    if (!above)
      return std::nullopt;
    if (!*above)
      return false;
  }
  for (const auto *passes : {&first, &second}) {
    std::optional<bool> below = (*passes)(interpolated - bound);
    if (!below)
      return std::nullopt;
    if (!*below)
      return true;
  }
  return false;
}

RefinedTables refineConstraintTables(std::vector<double> index1, std::vector<double> index2,
                                     const Sampler &sampler, const CentreChecker &checker,
                                     double bound, int max_points, const ConstraintAxes &axes)
{
  if (index1.size() < 2 || index2.size() == 1)
    throw std::invalid_argument("refineConstraintTables: an axis needs two points");
  if (max_points < 2 || index1.size() > static_cast<size_t>(max_points) ||
      index2.size() > static_cast<size_t>(max_points))
    throw std::invalid_argument("refineConstraintTables: a starting axis holds more than " +
                                std::to_string(max_points) + " points");
  const size_t max_size = static_cast<size_t>(max_points);
  const bool two_axes = !index2.empty();
  RefinedTables result;
  // Checks already counted, and the largest measured error and the tables
  // decided of each, by axis, interval ends and the point on the other axis
  struct Checked
  {
    double largest = 0.0;
    int decided = 0;
    PointValues interpolated;  // of the last check, which is kept
    CentreChecks outcome;
  };
  std::map<std::tuple<int, double, double, double>, Checked> checked;
  std::vector<TableMiss> misses;
  auto describe = [&](const TableMiss &miss) {
    std::string where = picoseconds(miss.x1) + " " + axes.variable_1;
    if (two_axes)
      where += ", " + picoseconds(miss.x2) + " " + axes.variable_2;
    return miss.table + " at " + where + " interpolates to " + picoseconds(miss.interpolated) +
           " against " + picoseconds(miss.direct) + " direct, over " + picoseconds(bound);
  };
  // The search count reached while the table still misses leaves the miss
  // measured last; one reached before any miss is passed on
  std::vector<TableMiss> earlier_misses;
  auto countReached = [&](const SearchCountError &error) {
    const std::vector<TableMiss> &known = misses.empty() ? earlier_misses : misses;
    if (known.empty())
      throw;
    const TableMiss &miss = largestMiss(known);
    throw RefineError(describe(miss) + ", still refining when " + error.what(), miss);
  };
  while (true) {
    try {
      result.tables = sampleTables(index1, index2, sampler);
    } catch (const SearchCountError &error) {
      countReached(error);
    }
    const std::vector<double> rows = two_axes ? index2 : std::vector<double>{0.0};

    // Interval centres of one axis along every point of the other
    std::set<int> split1, split2;
    if (!misses.empty())
      earlier_misses = misses;
    misses.clear();
    auto check = [&](int axis, const std::vector<double> &index, size_t interval,
                     double other) {
      double low = index[interval], high = index[interval + 1];
      double centre = 0.5 * (low + high);
      double x1 = axis == 1 ? centre : other;
      double x2 = axis == 1 ? other : centre;
      auto key = std::make_tuple(axis, low, high, other);
      PointValues interpolated;
      for (const auto &[kind, table] : result.tables)
        interpolated[kind] = table.lookup(x1, x2);
      // A centre whose interpolated values are unchanged keeps its outcome
      auto earlier = checked.find(key);
      if (earlier == checked.end())
        result.checks++;
      CentreChecks outcome;
      try {
        outcome = earlier != checked.end() && earlier->second.interpolated == interpolated
                    ? earlier->second.outcome
                    : checker(x1, x2, interpolated);
      } catch (const SearchCountError &error) {
        countReached(error);
      }
      Checked &record = checked[key];
      record = Checked{0.0, 0, interpolated, outcome};
      for (const auto &[kind, check] : outcome)
        if (!interpolated.count(kind))
          throw std::runtime_error("check point gave table kind " + kind +
                                   ", which the grid did not");
      for (const auto &[kind, value] : interpolated) {
        auto found = outcome.find(kind);
        if (found == outcome.end())
          throw std::runtime_error("check point gave no result for table kind " + kind);
        if (found->second.decided_within) {
          record.decided++;
          continue;
        }
        TableMiss miss{kind, "interval centre", x1, x2, value, found->second.direct};
        record.largest = std::max(record.largest, miss.error());
        if (missesConstraint(miss.interpolated, miss.direct, bound)) {
          misses.push_back(miss);
          (axis == 1 ? split1 : split2).insert(static_cast<int>(interval));
        }
      }
    };
    for (size_t interval = 0; interval + 1 < index1.size(); interval++)
      for (double x2 : rows)
        check(1, index1, interval, x2);
    if (two_axes)
      for (size_t interval = 0; interval + 1 < index2.size(); interval++)
        for (double x1 : index1)
          check(2, index2, interval, x1);

    if (misses.empty()) {
      result.index1 = index1;
      result.index2 = index2;
      result.largest_error = 0.0;
      result.decided = 0;
      auto count = [&](const Checked &record) {
        result.largest_error = std::max(result.largest_error, record.largest);
        result.decided += record.decided;
      };
      for (size_t interval = 0; interval + 1 < index1.size(); interval++)
        for (double x2 : rows)
          count(checked.at(std::make_tuple(1, index1[interval], index1[interval + 1], x2)));
      if (two_axes)
        for (size_t interval = 0; interval + 1 < index2.size(); interval++)
          for (double x1 : index1)
            count(checked.at(std::make_tuple(2, index2[interval], index2[interval + 1], x1)));
      return result;
    }

    // Split from the top so earlier interval numbers stay valid
    for (auto interval = split1.rbegin(); interval != split1.rend(); ++interval)
      index1 = splitInterval(index1, *interval);
    for (auto interval = split2.rbegin(); interval != split2.rend(); ++interval)
      index2 = splitInterval(index2, *interval);
    result.refinements++;
    if (index1.size() > max_size || index2.size() > max_size) {
      const TableMiss &miss = largestMiss(misses);
      throw RefineError(describe(miss) + " with " + std::to_string(max_points) +
                          " points on an axis",
                        miss);
    }
  }
}

double NoiseFloor::floor() const
{
  return std::fabs(first - halved);
}

NoiseFloor measureNoiseFloor(const std::function<double(double step_scale)> &search)
{
  NoiseFloor result;
  result.first = search(1.0);
  result.halved = search(0.5);
  return result;
}

const NoiseFloor &largestFloor(const std::vector<NoiseFloor> &floors)
{
  if (floors.empty())
    throw std::invalid_argument("no noise floor search to choose from");
  const NoiseFloor *largest = &floors.front();
  for (const NoiseFloor &floor : floors) {
    if (!std::isfinite(floor.floor()))
      return floor;
    if (floor.floor() > largest->floor())
      largest = &floor;
  }
  return *largest;
}

bool noiseFloorExceeds(double floor, double limit)
{
  return !std::isfinite(floor) || floor > limit;
}

double FloorSettlement::floor() const
{
  if (!measured || floors.empty())
    return std::numeric_limits<double>::infinity();
  return largestFloor(floors).floor();
}

FloorSettlement settleNoiseFloor(const StepRule &rule,
                                 const std::function<std::vector<double>(double step)> &searches,
                                 double target, double halved_count)
{
  if (!(halved_count > 0.0) || !(target > 0.0))
    throw std::invalid_argument("noise floor needs a positive target and halved count");
  FloorSettlement result;
  result.step = rule.step(0);
  std::vector<double> first = searches(result.step);
  while (true) {
    double halved_step = 0.5 * result.step;
    if (halved_step < rule.countStep() / halved_count) {
      result.reason = "the halved search at " + picoseconds(halved_step) +
                      " would take more than " + std::to_string(halved_count) +
                      " times the trial's count of time points (step " +
                      picoseconds(rule.countStep()) + ")";
      return result;
    }
    std::vector<double> halved = searches(halved_step);
    if (halved.size() != first.size() || first.empty())
      throw std::invalid_argument("noise floor searches gave " + std::to_string(first.size()) +
                                  " and " + std::to_string(halved.size()) + " values");
    result.floors.clear();
    for (size_t i = 0; i < first.size(); i++)
      result.floors.push_back({first[i], halved[i]});
    result.measured = true;
    if (!(result.floor() > target) || result.halvings >= rule.halvingsAllowed())
      return result;
    result.halvings++;
    result.step = rule.step(result.halvings);
    first = halved;
  }
}

// ---------------------------------------------------------------------------
// Off-grid check

double OffgridPoint::error() const
{
  double difference = std::fabs(table_value - direct);
  return std::isfinite(difference) ? difference : std::numeric_limits<double>::infinity();
}

std::vector<std::pair<double, double>> offgridPoints(const std::vector<double> &index1,
                                                     const std::vector<double> &index2,
                                                     std::uint64_t seed)
{
  bool two_axes = !index2.empty();
  if (index1.size() < 2 || (two_axes && index2.size() < 2))
    throw std::invalid_argument("offgridPoints: an axis needs two points");

  // Fractions stay clear of the grid points and of the interval centres
  // that the refinement has already checked.
  std::mt19937_64 random(seed);
  std::uniform_real_distribution<double> fraction(0.15, 0.4);
  std::bernoulli_distribution upper(0.5);
  auto inside = [&](const std::vector<double> &index, size_t interval) {
    double share = fraction(random);
    if (upper(random))
      share = 1.0 - share;
    return index[interval] + share * (index[interval + 1] - index[interval]);
  };
  auto interior = [&](const std::vector<double> &index) {
    size_t intervals = index.size() - 1;
    if (intervals == 1)
      return size_t{0};
    return std::uniform_int_distribution<size_t>(0, intervals - 2)(random);
  };

  size_t last1 = index1.size() - 2;
  std::vector<std::pair<double, double>> points;
  if (!two_axes) {
    points.push_back({inside(index1, last1), 0.0});
    points.push_back({inside(index1, interior(index1)), 0.0});
    return points;
  }
  size_t last2 = index2.size() - 2;
  points.push_back({inside(index1, last1), inside(index2, last2)});
  points.push_back({inside(index1, last1), inside(index2, interior(index2))});
  points.push_back({inside(index1, interior(index1)), inside(index2, last2)});
  points.push_back({inside(index1, interior(index1)), inside(index2, interior(index2))});
  return points;
}

const OffgridPoint &worstPoint(const std::vector<OffgridPoint> &points)
{
  if (points.empty())
    throw std::invalid_argument("no off-grid point to choose from");
  const OffgridPoint *worst = &points.front();
  for (const OffgridPoint &point : points)
    if (point.error() > worst->error())
      worst = &point;
  return *worst;
}

bool offgridPasses(const std::vector<OffgridPoint> &points, double bound)
{
  if (points.empty())
    return false;
  for (const OffgridPoint &point : points)
    if (!(point.error() <= bound))
      return false;
  return true;
}

} // namespace acvex
