// Measured arcs at the reference point
#pragma once

#include <map>
#include <string>
#include <vector>

#include "liberty/reader.h"
#include "sdf/sdf.h"

namespace vetrace::findings {

// Point at which every view is read, the SDF's reference point
using ReferencePoint = sdf::ReferencePoint;

// One measured delay of one arc and state
struct MeasuredArc {
  std::string source;
  std::string destination;

  // combinational, three_state_enable or three_state_disable
  std::string timing_type;

  // Normalised when, blank when the arc holds in every state
  std::string when;

  // Value of each signal the when fixes, "DM[2]" -> 1
  std::map<std::string, int> state;

  // Transition in SDF order, as verilog::transition_names
  int slot = 0;

  // cell_rise or cell_fall, blank in a case file
  std::string table;
  double value_ns = 0;

  // A table in input transition alone, as a disable table measured without a load
  bool one_dimensional = false;

  // Line of the timing group, or of the case file's entry
  std::string file;
  int line = 0;
};

// Slot of a delay table: combinational rise 01 and fall 10, enable rise Z1 and fall Z0, disable rise 0Z and
// fall 1Z. Throws std::runtime_error for any other timing_type or table.
int slot_of(const std::string& timing_type, const std::string& table);

// Slot of "01", "10", "0Z", "Z1", "1Z" or "Z0"; throws for any other text
int slot_named(const std::string& name);

// Signal values of a when that is a conjunction of literals; throws liberty::ParseError otherwise
std::map<std::string, int> state_of_when(const std::string& when);

// The cell's pins, those inside a bus or bundle too, and with_buses also the bus and bundle groups. Throws
// std::runtime_error when the library has no such cell.
std::vector<const liberty::Group*> cell_pins(const liberty::Group& library, const std::string& cell,
                                             bool with_buses = false);

// Every cell_rise and cell_fall of the combinational, three_state_enable and three_state_disable arcs of the
// cell's pins, read at the point. A 1-D table is read in transition alone. Throws std::runtime_error when the
// cell is missing, has no such arc, or an arc lacks a related_pin or a delay table.
std::vector<MeasuredArc> measured_arcs(const liberty::Group& library, const std::string& cell,
                                       const ReferencePoint& point);

// Case file, one delay a line: SOURCE DESTINATION SLOT VALUE_NS [NAME=0|1 ...], # to the end of a line a
// comment. Throws std::runtime_error on a garbled line or an empty file.
std::vector<MeasuredArc> parse_measured(const std::string& text, const std::string& file);

}  // namespace vetrace::findings
