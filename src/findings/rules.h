// Rules that need a measurement or a Liberty
#pragma once

#include <set>
#include <string>
#include <utility>
#include <vector>

#include "findings/compare.h"
#include "findings/measured.h"
#include "liberty/reader.h"
#include "verilog/model.h"

namespace vetrace::findings {

// Rule names as the report prints them
extern const char* const rise_fall_swapped;
extern const char* const turn_off_missing;
extern const char* const turn_off_slot;
extern const char* const setup_hold_order;
extern const char* const mixed_delays;

enum class Verdict { fires, silent, not_judged };
std::string verdict_name(Verdict verdict);

// One rule judged at one place of the source, in one state when it needs a measurement
struct Judgement {
  std::string rule;
  Verdict verdict = Verdict::silent;
  verilog::Location location;
  std::string state;
  std::string message;
};

// An exchanged assignment must fit better than the straight one by more than this ratio, 10 percent, in the
// root mean square of the log ratios once one common scale is fitted
constexpr double clear_ratio = 1.10;

// Root mean square of ln(model / (scale * measured)) over the pairs, with the scale that makes it least.
// Throws std::runtime_error for unequal lengths, no pair, or a value that is not positive.
double scaled_misfit(const std::vector<double>& model, const std::vector<double>& measured);

// Rise and fall swapped: for each state with measured 01 and 10, the Verilog pair against the measured pair
std::vector<Judgement> judge_rise_fall(const ModuleView& view, const std::vector<MeasuredArc>& measured);

// A pin's three_state function in a Liberty
struct ThreeState {
  std::string pin;
  std::string function;
  std::string file;
  int line = 0;
};

// Every pin of the cell with a three_state, also inside a bus
std::vector<ThreeState> three_state_functions(const liberty::Group& library, const std::string& cell);

// Turn-off missing, for each path that can reach Z: by a measured three-state arc in a state its condition allows,
// or by a three_state of its destination that turns with its source in such a state. Turn-off in the wrong slot,
// for each state with two or more measured 0Z, Z1, 1Z or Z0 delays, when exchanging two of them fits clearly better.
// Throws verilog::ParseError when a path's condition and a three_state read more than 20 bits together.
std::vector<Judgement> judge_turn_off(const ModuleView& view, const std::vector<MeasuredArc>& measured,
                                      const std::vector<ThreeState>& three_state);

// A constraint arc of a Liberty: the constrained pin, its related pin and the timing_type
struct ConstraintArc {
  std::string constrained;
  std::string related;
  std::string timing_type;
  std::string file;
  int line = 0;
};

// Every setup, hold, non_seq_setup and non_seq_hold arc of the cell, a related_pin list giving one arc a pin
std::vector<ConstraintArc> constraint_arcs(const liberty::Group& library, const std::string& cell);

// $setup, $hold and $setuphold: the reference and data pins against the Liberty's related and constrained pins.
// A check the module also states with the pins exchanged, in a check of the same kind, is not a swap.
std::vector<Judgement> judge_setup_hold(const verilog::Module& module, const std::vector<ConstraintArc>& arcs);

// Gate, assignment or net delays that drive the destination of a specify path
std::vector<Judgement> judge_mixed_delays(const ModuleView& view);

}  // namespace vetrace::findings
