// ============================================================================
// merge.h  library of a set from header and fragments
// ============================================================================

#pragma once

#include <stdexcept>
#include <string>
#include <vector>

#include "liberty/writer.h"

namespace acvex {

class MergeError : public std::runtime_error
{
public:
  using std::runtime_error::runtime_error;
};

// Templates written beside a fragment (CELL.templates), as JSON.
void writeTemplateFile(const std::string &path, const std::vector<TableTemplate> &templates);
std::vector<TableTemplate> readTemplateFile(const std::string &path);

// True when PENDING holds a row whose key is KEY; throws MergeError when
// the list cannot be read.
bool pendingHasRow(const std::string &pending, const std::string &key);

// True when PENDING holds the row SET:liberty:CELL/CORNER/present.
bool pendingLeavesOut(const std::string &pending, const std::string &set,
                      const std::string &cell, const std::string &corner);

struct MergeInput
{
  std::string set;                 // datapath
  std::string corner;              // tt_025C_1v80
  std::string head;                // build/lib/head/CORNER.lib
  std::string fragments;           // build/lib/CORNER
  std::vector<std::string> cells;  // full names, in library order
  std::string pending;             // signoff/pending
};

struct MergeResult
{
  std::string text;
  std::vector<std::string> written;
  std::vector<std::string> left_out;
  std::vector<std::string> omitted;      // CELL/ARC, from CELL.omitted
  std::vector<TableTemplate> templates;  // library-wide names
  std::string default_max_transition;    // as written, library units
};

// Header, default_max_transition, one template per distinct grid of the set,
// then the fragments in cell order with their templates renamed
// (delay_template_9x8_1, constraint_template_3x3_1, pulse_template_3_1). A cell with
// a .fail record is left out only where PENDING lists it; a cell with
// neither fragment nor record, a garbled template file, a table whose grid
// differs from its template, or a library with no cell throws MergeError.
// An arc that a job left out (CELL.omitted, a line an arc) needs the row
// acvex:omitted:CELL/CORNER/ARC.
MergeResult mergeLibrary(const MergeInput &input);

} // namespace acvex
