// Icarus playback of the written SDF
#pragma once

#include <array>
#include <ostream>
#include <string>
#include <vector>

#include "playback/log.h"
#include "playback/mode.h"

namespace vetrace::playback {

// Pad, files and folders of one playback; paths are relative to the working folder unless absolute
struct PlaybackSetup {
  std::string cell = "sky130_fd_io__top_gpiov2";
  std::string corner = "tt_tt_025C_1v80_3v30";
  std::string project_root = ".";  // holds playback/tb_<cell>.v
  std::string kit_verilog;         // blank for verilog::kit_verilog_path()
  std::string cut_path;            // build/playback/<cell>.v
  std::string sdf_path;            // build/sdf/measured/<corner>/<cell>.sdf, the SDF of the measured library
  std::string library_path;        // build/measured/<corner>/<cell>.lib
  std::string run_folder;          // build/playback/<corner>, one folder a mode under it
  bool cut = true;                 // false plays the existing cut as it stands
  std::string pending_path = "signoff/pending";
};

// Setup with the build's paths for a pad and corner
PlaybackSetup default_setup(const std::string& cell, const std::string& corner);

// Levels the testbench ties the static pins to, as the characterisation holds them
struct StaticLevel {
  const char* pin;
  int level;
};
constexpr std::array<StaticLevel, 13> testbench_static_levels = {{
    {"ENABLE_H", 1}, {"HLD_H_N", 1}, {"ENABLE_VDDA_H", 1}, {"ENABLE_INP_H", 0}, {"ENABLE_VSWITCH_H", 0},
    {"ENABLE_VDDIO", 1}, {"INP_DIS", 0}, {"HLD_OVR", 0}, {"IB_MODE_SEL", 0}, {"VTRIP_SEL", 0},
    {"ANALOG_EN", 0}, {"ANALOG_POL", 0}, {"ANALOG_SEL", 0},
}};

// Testbench for one mode: fills @DM@, @SLOW@, @MODE@ and @SLICE@. Throws PlaybackError when a placeholder is
// missing or left, when a static pin of the template differs from testbench_static_levels, or when the mode fixes
// a pin the testbench does not hold at that level.
std::string fill_testbench(const std::string& template_text, const Mode& mode, const std::string& slice_path);

// Writes the cut of the kit module to setup.cut_path
void cut(const PlaybackSetup& setup, std::ostream& progress);

// iverilog's output on a compile that exited nonzero, sorted by the file each line names
struct IcarusErrors {
  std::vector<std::string> files;     // files the lines name, in order of first mention
  std::vector<std::string> messages;  // distinct messages on the cut, see icarus_message
  std::vector<std::string> unplaced;  // lines that name no file and are no count of errors
  std::string text;                   // the lines other than the expected warnings, at most 20
  bool cut_only = false;              // some line names the cut and every other line is a count of errors
};

// Sorts iverilog's output by file. A line that names a file reads "FILE:LINE: MESSAGE"; the expected warnings
// are left out, and a count such as "2 error(s) during elaboration." names no file but is no problem either.
// cut_path is the path as it was given to iverilog.
IcarusErrors classify_iverilog(const std::string& output, const std::string& cut_path);

// Message of one line "FILE:LINE: MESSAGE": MESSAGE without a leading "error: ", blank runs made one, none at
// either end
std::string icarus_message(const std::string& message);

// Messages that a pending row's reason does not hold as text, blank runs made one in both
std::vector<std::string> messages_missing_from(const std::string& reason, const std::vector<std::string>& messages);

// Result of one mode
struct ModeResult {
  Mode mode;
  std::array<double, 6> measured{};
  Judgement judgement;
  std::string error;             // a step that could not run, blank otherwise
  bool compile_failed = false;   // iverilog exited nonzero
  IcarusErrors icarus;           // its output then
  bool pass() const { return error.empty() && judgement.pass(); }

  // Whether iverilog failed on the cut alone, which a miss row may list
  bool cut_failed() const { return compile_failed && icarus.cut_only; }
};

// not_elaborated: no mode failed other than by an iverilog run whose errors name the cut alone, and one did
enum class Outcome { pass, fail, not_elaborated };

struct PlaybackResult {
  Outcome outcome = Outcome::fail;
  std::vector<ModeResult> modes;
};

// Plays every mode of the measured library on the existing cut, each mode to its own result whether or not an
// earlier one failed. Throws PlaybackError when the cut, the SDF, the library or the template is missing or
// unreadable.
PlaybackResult play(const PlaybackSetup& setup, std::ostream& progress);

// Row of signoff/pending that lists a pad whose kit model Icarus cannot elaborate, "miss:playback:CELL REASON"
std::string miss_key(const std::string& cell);

// Reasons of the rows with that key, the text after the key; PlaybackError when the list cannot be read
std::vector<std::string> miss_reasons(const std::string& pending_path, const std::string& cell);

// Why the rows do not list this failure of the cut, blank when they do. They list it when there is exactly one
// row and its reason holds every message of the errors.
std::string miss_row_problem(const IcarusErrors& errors, const std::vector<std::string>& reasons,
                             const std::string& cell);

// Cuts when setup.cut is set, then plays; 0 when every mode passes or fails only on the cut, with each such mode
// a listed miss
int run_playback(const PlaybackSetup& setup, std::ostream& progress);

}  // namespace vetrace::playback
