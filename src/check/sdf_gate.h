// SDF against direct runs
#pragma once

#include <set>
#include <string>
#include <utility>
#include <vector>

#include "characterise/options.h"
#include "liberty/reader.h"
#include "sdf/check.h"

namespace vetrace::check {

// One SDF value against its fresh run
struct SdfRow {
  std::string file;
  std::string label;
  std::string mode;       // blank when the value names no one mode
  double written_ns = 0;
  double direct_ns = 0;
  double error_pct = 0;
  bool pass = false;
  std::string failure;    // why the value was not compared, blank when it was
};

// Mode of one SDF value, or why it has none
struct ValueMode {
  std::string mode;
  std::string failure;    // begins "FAILED: " and names the value
};

// Literals of an SDF COND such as "SLOW==1'b0 & DM[2]==1'b1", in the form of a Liberty when ("!SLOW", "DM[2]").
// Throws liberty::ParseError on any other term.
std::set<std::string> sdf_cond_literals(const std::string& condition);

// The one mode whose switch_when the value's when holds in full. A value whose when holds none or more than one,
// or whose when is not a plain conjunction, gets a failure naming it.
ValueMode mode_of_value(const sdf::SlotValue& value, const std::vector<characterise::Mode>& modes);

// Every PAD arc of the cell whose when and sdf_cond do not name the same one mode, as "FAILED: " lines. The mode
// of an sdf_cond is the one whose switch_sdf_cond it holds in full. An arc without sdf_cond passes only when its
// when names one mode whose arc of the same timing_type no kit path covers.
std::vector<std::string> arc_mode_failures(const liberty::Group& library, const std::string& cell,
                                           const std::vector<characterise::Mode>& modes);

// Key of a direct delay: "push_pull_slow three_state_enable cell_rise"
std::string direct_key(const std::string& mode, const std::string& timing_type, const std::string& table);

// Rows of one SDF from the direct delays of each mode, timing type and table at the reference point. Each value is
// held against the run in its own mode. A value without one mode, or whose mode and type have no run, fails.
std::vector<SdfRow> compare_sdf_values(const std::string& file, const sdf::SlotMatch& match,
                                       const std::vector<characterise::Mode>& modes,
                                       const std::vector<std::pair<std::string, double>>& direct_by_slot);

// Measured library of check-sdf: --measured, else build/measured/CORNER/PAD.lib
std::string check_sdf_measured_path(const characterise::Options& options);

// vetrace check-sdf: every value of the measured and of the released SDF against one session's runs at the
// SDF's reference point, each in the mode of its own COND, within 5 percent or 2 ps
int command_check_sdf(const characterise::Options& options);

}  // namespace vetrace::check
