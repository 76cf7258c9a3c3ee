// Yosys mapping of the written pads
#pragma once

#include <ostream>
#include <string>
#include <vector>

#include "characterise/options.h"
#include "liberty/reader.h"

namespace vetrace::synth {

// Fixed by synth/pads.ys
constexpr const char* pads_script = "synth/pads.ys";
constexpr const char* top_module = "pads";
constexpr const char* marker_prefix = "synth_pads: section ";

// Sections of synth/pads.ys, in the order its markers print
const std::vector<std::string>& sections();

// Files in a run folder
constexpr const char* library_file = "library.lib";
constexpr const char* design_file = "pads.v";
constexpr const char* log_file = "yosys.log";
constexpr const char* console_file = "yosys_console.log";

// Widest vector port of the design, far past the 3 bits of DM, so a garbled range cannot make a huge wire
constexpr int maximum_bus_width = 1024;

// Instance name of a cell in the design, the cell name without sky130_fd_io__top_
std::string instance_name(const std::string& cell);

// Verilog of module pads with one instance of every cell of the library. Each signal pin goes to a top-level port
// of its name in lower case, each bus to one vector port with the range of its bus_type, and pg_pins stay open.
// A plain pin named as a bus bit, DM[2] beside DM[1] and DM[0], joins a vector port DM as well, since a design
// connects the pad's DM as a bus. With more than one cell every port begins with its instance name and "_".
// Throws std::runtime_error with the group's where() on a library with no cell, a bus with no bus_type, a
// bus_type with no range or one wider than maximum_bus_width, a pin with no direction or another than input,
// output and inout, and two ports or instances of one name.
std::string pads_design(const liberty::Group& library);

// Names of the cells of a library, in file order
std::vector<std::string> cell_names(const liberty::Group& library);

struct SynthResult {
  bool pass = false;
  std::vector<std::string> failures;  // one message per failure, empty on a pass
  std::string log_path;               // RUNFOLDER/yosys.log, "" when Yosys never ran
};

// Judges the log of one synth/pads.ys run. It fails on any line holding Warning, warning, ERROR or Error, a section
// marker that is missing, repeated or out of order, no statistics of module pads after the stat marker or two of
// them, a cell count line that cannot be read, a cell of `cells` not listed with the count 1, and a listed cell
// that is not in `cells`. An empty `cells` fails, since a check that expects nothing never passes. Pure, so the
// tests need no Yosys.
SynthResult check_yosys_log(const std::string& log_text, const std::vector<std::string>& cells);

// One library to map
struct SynthRun {
  std::string library;                // one written Liberty
  std::string run_folder;             // build/synth/lib_tt_tt_025C_1v80_3v30_sky130_fd_io__top_gpiov2
  std::string project_root = ".";     // holds synth/pads.ys
  std::string yosys_program = "yosys";  // a name looked up on PATH, or a path
};

// Reads the library with vetrace's reader, writes pads.v and library.lib into the run folder and runs
//   env -C RUNFOLDER TMPDIR=/tmp yosys -s PROJECT/synth/pads.ys -l yosys.log
// with the console in yosys_console.log, then judges yosys.log with check_yosys_log. A missing yosys, library or
// script, an unreadable library, a nonzero exit or a signal fails, and so does a console line holding one of the
// four words that yosys.log lacks. Prints its progress, every line beginning "synth: ". Never throws.
SynthResult run_pads_synthesis(const SynthRun& run, std::ostream& progress);

// Run folder of a library, build/synth/ and its path below build with every / turned into _ and no .lib.
// A library outside build takes its path below the current folder, or its file name when it is outside that too.
std::string run_folder_of(const std::string& library);

// Written libraries, every *.lib under build/lib, build/measured and build/library, sorted
std::vector<std::string> written_libraries();

// vetrace synth: every written library, or --library alone, mapped with synth/pads.ys
int command_synth(const characterise::Options& options);

}  // namespace vetrace::synth
