// ============================================================================
// offgrid.h  setup, hold and pulse width tables off the grid
// ============================================================================

#pragma once

#include <functional>
#include <stdexcept>
#include <string>
#include <vector>

#include "char/constraint.h"
#include "char/register.h"
#include "liberty/table.h"

namespace acvex {

class LibertyGroup;

class OffgridError : public std::runtime_error
{
public:
  using std::runtime_error::runtime_error;
};

// One constraint table of a register and the searches that give its value:
// the larger of both stored values for a pulse width, one value otherwise.
struct ConstraintEntry
{
  std::string arc;    // setup_rising, hold_rising, min_pulse_width
  std::string table;  // rise_constraint, fall_constraint
  TrialKind kind = TrialKind::setup;
  std::vector<bool> captured;
  Table values;       // s
  std::string name() const { return arc + " " + table; }
};

// The six constraint tables of a D flip-flop in a written library, in s.
// Throws OffgridError naming the cell, pin and group on a missing cell, pin,
// timing group or table, unless `omitted` holds that arc, and LibertyError
// on a garbled table.
std::vector<ConstraintEntry> registerConstraints(const LibertyGroup &library,
                                                 const std::string &cell,
                                                 const std::string &clock,
                                                 const std::string &data, double time_scale,
                                                 const std::vector<std::string> &omitted = {});

// Direct value of an entry at one point, from the given search; data_slew
// is 0 for a pulse width, which has no data axis
using DirectSearch = std::function<double(TrialKind kind, bool captured, double data_slew,
                                          double clock_slew, double guess)>;

// Every entry at its off-grid points (seeded per entry from seed), each
// compared with the table's interpolated value.
std::vector<OffgridPoint> checkOffgrid(const std::vector<ConstraintEntry> &entries,
                                       const DirectSearch &search, std::uint64_t seed);

// One line a point and the verdict line, for the check's report.
std::string offgridReport(const std::string &title, const std::vector<OffgridPoint> &points,
                          double bound = constraint_bound);

} // namespace acvex
