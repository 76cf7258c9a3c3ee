// Per-state delay of each arc
#pragma once

#include <array>
#include <cstddef>
#include <cstdint>
#include <string>
#include <vector>

#include "verilog/model.h"
#include "verilog/path_model.h"

namespace vetrace::verilog {

constexpr int maximum_condition_inputs = 20;

// Path: a path whose condition holds or that has none; Ifnone: only an ifnone path; None: no path
enum class Choice { Path, Ifnone, None };

struct StateRow {
  // Bit k of state is the value of inputs[k]
  std::uint64_t state = 0;
  Choice choice = Choice::None;
  SixDelays delays;

  // Source line of the path that gives each typical value, 0 for none
  std::array<int, transition_count> lines{};

  // Indices into PathModel::arcs of the arcs whose condition holds
  std::vector<std::size_t> true_arcs;
};

// Delay a simulator applies from one source bit to one destination bit on one edge, in every state of its inputs
struct StateTable {
  std::string source;
  std::string destination;
  Edge edge = Edge::None;
  std::vector<std::string> inputs;
  std::vector<StateRow> rows;
};

// Least delay of the arcs whose condition holds, each transition and each of min, typ and max on its own, else
// the ifnone delay, else no path. ParseError when the module's condition inputs exceed maximum_condition_inputs.
std::vector<StateTable> per_state_delays(const Module& module, const PathModel& model);

// "OE_N=0 DM[2]=1" for a row of the table
std::string state_text(const StateTable& table, const StateRow& row);

// Findings never_true (no state makes a condition true) and ifnone_unconditional (ifnone beside a path with no
// condition between the same source and destination)
std::vector<Finding> structural_findings(const Module& module, const PathModel& model);

}  // namespace vetrace::verilog
