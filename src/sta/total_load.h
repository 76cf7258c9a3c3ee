// OpenSTA load on PAD
#pragma once

#include <ostream>
#include <string>
#include <vector>

namespace vetrace::sta {

// Fixed by sta/total_load.tcl and sta/pad_ring.v
constexpr const char* total_load_script = "sta/total_load.tcl";
constexpr const char* total_load_marker = "total_load: ";
constexpr const char* total_load_cell = "sky130_fd_io__top_gpiov2";

// One total_output_net_capacitance line of report_dcalc
struct NetCapacitance {
  double value_pf = 0;
  int decimals = 0;  // digits printed after the point
  int line = 0;      // 1-based line of the text
};

// Every total_output_net_capacitance line of a text, in order. Throws std::runtime_error with the line when one
// does not read as "total_output_net_capacitance = NUMBER", and when there is none.
std::vector<NetCapacitance> total_output_net_capacitances(const std::string& text);

struct TotalLoadResult {
  bool pass = false;
  std::vector<std::string> failures;    // one message per failure, empty on a pass
  std::vector<NetCapacitance> values;   // the lines of the report_dcalc section
  double expected_pf = 0;               // set_load plus the Liberty PAD capacitance
  std::string log_path;                 // "" when sta never ran
};

// Judges a total_load.tcl log. Each total_output_net_capacitance line of the report_dcalc section must be the
// expected value within half a unit of its last printed digit. It fails on a missing section or done marker, a
// line holding Warning or Error, a garbled or missing capacitance line, and any value past the limit. Pure, so
// tests need no sta.
TotalLoadResult check_total_load(const std::string& text, double expected_pf);

// One OpenSTA run of total_load.tcl
struct TotalLoadRun {
  std::string liberty_file;
  std::string run_folder;           // gets run.tcl and total_load.log
  std::string project_root = ".";   // holds sta/total_load.tcl and sta/pad_ring.v
  std::string sta_program = "sta";  // a name looked up on PATH, or a path
  double pad_load_pf = 5;           // set_load on the net pad
  double out_transition_ns = 0.01;  // set_input_transition on the port out
};

// Reads the pin PAD capacitance of the Liberty's pad cell, writes RUNFOLDER/run.tcl, runs
//   sta -no_init -no_splash -exit RUNFOLDER/run.tcl
// with its output in RUNFOLDER/total_load.log and judges the log against pad_load_pf plus that capacitance. A
// missing sta, file or pin capacitance, a crash or a nonzero exit fails. Prints its progress to `progress`, every
// line beginning "opensta: ". Never throws.
TotalLoadResult run_total_load(const TotalLoadRun& run, std::ostream& progress);

}  // namespace vetrace::sta
