// OpenSTA read check
#pragma once

#include <ostream>
#include <string>
#include <vector>

namespace vetrace::sta {

// Fixed by sta/read_all.tcl
constexpr const char* read_all_script = "sta/read_all.tcl";
constexpr const char* pad_ring_netlist = "sta/pad_ring.v";
constexpr const char* marker_prefix = "read_all: ";

// Files written into the run folder
constexpr const char* inputs_file = "inputs.tcl";
constexpr const char* run_file = "run.tcl";
constexpr const char* log_file = "read_all.log";

// One arc as report_annotated_delay or report_annotated_check lists it under "Annotated Arcs".
// OpenSTA lists an IOPATH once per Liberty arc it annotated. One six-value OE_N -> PAD IOPATH therefore appears
// twice when the library holds both three_state_enable and three_state_disable, and once when it holds one.
struct AnnotatedArc {
  std::string kind;       // first column, "delay" for a cell arc or a check role such as "setup"
  std::string from;       // instance pin, gpiov2/OE_N
  std::string to;         // instance pin, gpiov2/PAD
  std::string condition;  // COND text with its blanks as written, "" when the arc has none
  int times = 1;          // lines OpenSTA lists for it
};

// One set of files read together
struct ReadSet {
  std::vector<std::string> liberty_files;  // read in this order
  std::vector<std::string> sdf_files;      // read in this order after linking pad_ring
  std::string run_folder;                  // build/sta/released
  std::string project_root = ".";          // holds sta/read_all.tcl and sta/pad_ring.v
  std::string sta_program = "sta";         // a name looked up on PATH, or a path
  std::vector<AnnotatedArc> expected;      // every arc that must be annotated, each once with its times
};

// Counts of one row of the report's table
struct CountRow {
  std::string label;  // "cell arcs", "" for the totals
  int total = 0;
  int annotated = 0;
  int not_annotated = 0;
};

// One report as read from the log
struct AnnotationReport {
  bool reached = false;             // its section marker is in the log
  bool listed = false;              // its "Annotated Arcs" heading is in the log
  bool has_totals = false;
  std::vector<CountRow> rows;
  CountRow totals;
  std::vector<AnnotatedArc> arcs;   // one per listed line, times 1
};

// Everything the log says, without judgement
struct LogContents {
  int liberty_markers = 0;
  int sdf_markers = 0;
  bool linked = false;
  bool finished = false;
  AnnotationReport delay;
  AnnotationReport check;
  std::vector<std::string> warnings;  // "line N: text" of each line holding Warning
  std::vector<std::string> errors;    // "line N: text" of each line holding Error
  std::vector<std::string> problems;  // lines out of place, unparsed lines, missing markers
};

struct ReadResult {
  bool pass = false;
  std::vector<std::string> failures;   // one message per failure, empty on a pass
  std::vector<AnnotatedArc> annotated; // delay and check arcs merged, with times
  int warnings = 0;
  int errors = 0;
  std::string log_path;                // RUNFOLDER/read_all.log, "" when sta never ran
};

// Reads a read_all.tcl log line by line. Never throws, and records what it cannot place in problems.
LogContents parse_log(const std::string& text);

// Judges a log against a set. It fails on any Warning or Error line, a missing marker or section, an unparsed
// line in a section, counts that do not add up, a Liberty or SDF count other than the set's, nothing annotated,
// and any expected arc not annotated its times or any annotated arc not expected. Pure, so tests need no sta.
ReadResult check_log(const std::string& text, const ReadSet& set);

// Writes inputs.tcl and run.tcl into the run folder, runs
//   sta -no_init -no_splash -exit RUNFOLDER/run.tcl
// there with its whole output in RUNFOLDER/read_all.log, and judges the log with check_log. A missing sta, file or
// script, a crash, or a nonzero exit fails. Prints its progress to `progress`, every
// line beginning "opensta: ". Never throws, and never passes a check that could not run.
ReadResult run_read_all(const ReadSet& set, std::ostream& progress);

// "delay gpiov2/OE_N -> gpiov2/PAD when COND", or "... with no COND", without the times
std::string describe(const AnnotatedArc& arc);

}  // namespace vetrace::sta
