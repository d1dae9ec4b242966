// ============================================================================
// register_job.h  one register at one corner
// ============================================================================

#pragma once

#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "char/cell.h"
#include "char/corner.h"
#include "char/job.h"
#include "liberty/header.h"
#include "liberty/writer.h"

namespace acvex {

class SpiceSession;

// Step guard sources of the register deck
constexpr int register_guard_sources = 40;

// Lines of the register deck's state source on the storage node of the
// device under test (xdut), or a comment where there is none
std::string stateSourceLines(const std::string &storage_node);

// What the job has measured of a corner before the register's tables
struct RegisterCorner
{
  SpiceSession *session = nullptr;
  Corner corner;
  double vdd = 0.0;
  double stage_delay = 0.0;          // s, inv_1 chain at this corner
  double nominal_stage_delay = 0.0;  // s, the same at nominal
  double k = 1.0;
  std::vector<double> slew_index;    // s
  std::vector<double> load_index;    // F
};

class RegisterJob
{
public:
  // Throws on a template that is not a D flip-flop with one clock, one data
  // pin and Q, the only register kind characterised yet
  RegisterJob(const CellTemplate &cell, const LibertyHeader &header, const JobOptions &options,
              const std::string &storage_node);

  // Pins, CLK-to-Q, then the noise floor and the constraint arcs. A
  // constraint arc that misses 3 ps within the point cap, whose searches
  // do not resolve, that the search count cuts short, or that a noise
  // floor over 1 ps or not measured stops, is left out of the cell and
  // listed in record["omitted"] with its measured error. Throws on a
  // failed pin or CLK-to-Q point.
  void characterise(const RegisterCorner &corner, CellGroup &cell, nlohmann::json &record);

  // Direct searches at off-grid points of the corner's written library at
  // half the step that the characterisation settled and a resolution of
  // 0.05 ps, against the interpolated tables. Every point is printed; a
  // miss, a missing table or a failed search fails the corner.
  bool checkOffgrid(const RegisterCorner &corner, nlohmann::json &record);

  std::string dataPin() const;

private:
  CellTemplate cell_;
  LibertyHeader header_;
  JobOptions options_;
  std::string storage_node_;
};

// Halvings of the outer step that the characterisation of a corner
// settled, from its run folder's summary.json; throws where the file, the
// corner or its figure is missing or garbled
int settledHalvings(const std::string &run_folder, const std::string &corner);

} // namespace acvex
