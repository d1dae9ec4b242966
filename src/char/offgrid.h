// ============================================================================
// offgrid.h  setup, hold and pulse width tables off the grid
// ============================================================================

#pragma once

#include <functional>
#include <stdexcept>
#include <string>
#include <utility>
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
  bool clock_first = false;  // index_1 is related_pin_transition
  std::string name() const { return arc + " " + table; }
};

// The six constraint tables of a D flip-flop in a written library, in s.
// The axes are mapped from the variable_1 and variable_2 of each table's
// lu_table_template. Throws OffgridError naming the cell, pin and group on
// a missing cell, pin, timing group, table or template, unless `omitted`
// holds that arc, on a template whose variables are not the
// constrained_pin_transition and related_pin_transition pair (one-axis:
// related_pin_transition), and LibertyError on a garbled table.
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

// A point drawn at a review, checked again on every run. The data
// transition is 0 on a pulse width.
struct ReviewPoint
{
  std::string cell;    // sky130_fd_sc_hd__dfxtp_1
  std::string corner;  // tt_025C_1v40
  std::string arc;     // hold_rising
  std::string table;   // fall_constraint
  double data_slew = 0.0;   // s
  double clock_slew = 0.0;  // s
  int line = 0;
  std::string name() const { return arc + " " + table; }
};

// Fields of each line of a points file, with its line number; '#' starts a
// comment and a blank line is skipped. Throws OffgridError naming the file
// and `what` when it cannot be read.
std::vector<std::pair<int, std::vector<std::string>>> readPointLines(const std::string &path,
                                                                     const std::string &what);

// Review points of a file, a line each: cell, corner, arc, table, data and
// clock transition in ps ('-' for the data transition of a pulse width);
// '#' starts a comment. Throws OffgridError naming the file and line on an
// unreadable file or a garbled line.
std::vector<ReviewPoint> readReviewPoints(const std::string &path);

// The review points of one cell and corner, each compared with its table.
// Throws OffgridError on a point whose table is not among the entries.
std::vector<OffgridPoint> checkReviewPoints(const std::vector<ConstraintEntry> &entries,
                                            const std::vector<ReviewPoint> &points,
                                            const std::string &cell, const std::string &corner,
                                            const DirectSearch &search);

// One line a point and the verdict line, for the check's report.
std::string offgridReport(const std::string &title, const std::vector<OffgridPoint> &points,
                          double bound = constraint_bound);

} // namespace acvex
