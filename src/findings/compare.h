// Per-state comparison of the three views
#pragma once

#include <optional>
#include <string>
#include <vector>

#include "findings/measured.h"
#include "liberty/reader.h"
#include "verilog/model.h"
#include "verilog/path_model.h"
#include "verilog/per_state.h"

namespace vetrace::findings {

// Length of the module's time unit in ns, from its `timescale; throws std::runtime_error when there is none
double time_unit_ns(const verilog::Module& module);

// The module with its bit-level arcs and its per-state tables
struct ModuleView {
  const verilog::Module* module = nullptr;
  verilog::PathModel model;
  std::vector<verilog::StateTable> tables;
  double unit_ns = 1;
};

// Throws verilog::ParseError past the path model's limits and std::runtime_error without a time unit
ModuleView view_of(const verilog::Module& module);

// Six transitions of a gate or assignment delay by the Verilog rules for gates: one value for all; two as rise
// and fall, turn-off the smaller; three as rise, fall and turn-off. Z1 takes rise and Z0 fall.
verilog::SixDelays gate_six(const std::vector<verilog::DelayValue>& values, const verilog::Location& where);

// "bufif1 dm6 #slow_delay" or "assign #(2, 3)" for a gate, assignment or net delay
std::string distributed_name(const verilog::DistributedDelay& delay);

// Delay the Verilog applies to one measured arc in its state
struct VerilogDelay {
  // path: a path whose condition holds; ifnone: only the ifnone path; gate: no path, a constant gate delay; none:
  // no path; open: the state leaves a condition input unset
  std::string choice = "none";
  double value_ns = 0;
  int line = 0;

  // Values the path or gate at that line gives, 1, 2, 3, 6 or 12
  std::size_t value_count = 0;

  // Verilog state text, "OE_N=0 DM[2]=1 ..."
  std::string state;

  // Why a value is missing, and what drives the destination beside the path, such as a gate delay
  std::vector<std::string> notes;
  bool has_value() const { return choice == "path" || choice == "ifnone" || choice == "gate"; }
};

VerilogDelay verilog_delay(const ModuleView& view, const MeasuredArc& arc);

// Row of the per-state table of the arc whose inputs the state sets; nullptr when the state leaves one unset
const verilog::StateTable* table_of(const ModuleView& view, const std::string& source,
                                    const std::string& destination);
const verilog::StateRow* row_of(const verilog::StateTable& table, const std::map<std::string, int>& state,
                                std::string* unset = nullptr);

// Kit Liberty at the same point and index meaning
struct KitDelay {
  double value_ns = 0;
  std::string when;
  int line = 0;

  // index_2 at which the kit was read: the total load, or the kit's lightest load for a 1-D disable table
  double index_2 = 0;
};

// The kit arc of the same pin, related pin, timing_type and when (report::best_kit_arc). A 1-D measured
// disable table meets the kit at its lightest index_2. Throws std::runtime_error when the kit has no such arc
// or table, or the point lies outside its index range.
KitDelay kit_delay(const liberty::Group& kit_library, const std::string& cell, const MeasuredArc& arc,
                   const ReferencePoint& point);

// One row of the report: an arc and state with its three views
struct ComparisonRow {
  MeasuredArc measured;
  VerilogDelay verilog;
  KitDelay kit;
  std::optional<double> verilog_error_pct;
  double kit_error_pct = 0;
};

// Signed error of a view against the measurement in percent
double error_pct(double view, double measured);

}  // namespace vetrace::findings
