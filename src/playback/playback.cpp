// Icarus playback of the written SDF
#include "playback/playback.h"

#include <algorithm>
#include <filesystem>
#include <fstream>
#include <regex>
#include <sstream>

#include "liberty/reader.h"
#include "playback/cut.h"
#include "playback/slice.h"
#include "files/files.h"
#include "sdf/pad_sdf.h"
#include "sdf/sdf.h"
#include "verilog/reader.h"

namespace fs = std::filesystem;

namespace vetrace::playback {

namespace {

// Instance name of the pad in the testbench, which the written SDF's CELL names
constexpr const char* testbench_instance = "gpiov2";

// Smallest step the testbench prints, ns
constexpr double testbench_resolution_ns = 0.001;

std::string read_whole(const std::string& path) {
  std::ifstream in(path, std::ios::binary);
  if (!in) throw PlaybackError("cannot read " + path);
  std::ostringstream text;
  text << in.rdbuf();
  return text.str();
}

using files::lines_of;

// iverilog's warnings on the kit model that are expected; Icarus runs no timing checks
bool expected_iverilog_line(const std::string& line) {
  return line.find(": warning: Choosing typ expression.") != std::string::npos ||
         line.find(": warning: Timing checks are not supported.") != std::string::npos;
}

// Lines of iverilog's output other than the expected warnings, at most `limit`
std::string unexpected_iverilog_lines(const std::string& output, std::size_t limit) {
  std::string text;
  std::size_t count = 0;
  for (const std::string& line : lines_of(output)) {
    if (line.empty() || expected_iverilog_line(line)) continue;
    if (++count > limit) {
      text += "...\n";
      break;
    }
    text += line + "\n";
  }
  return text;
}

// Text with each run of blanks made one blank and none at either end
std::string blanks_made_one(const std::string& text) {
  std::istringstream words(text);
  std::string result, word;
  while (words >> word) result += (result.empty() ? "" : " ") + word;
  return result;
}

void replace_placeholder(std::string& text, const std::string& name, const std::string& value) {
  std::string placeholder = "@" + name + "@";
  std::size_t at = text.find(placeholder);
  if (at == std::string::npos) throw PlaybackError("the testbench template has no placeholder " + placeholder);
  while (at != std::string::npos) {
    text.replace(at, placeholder.size(), value);
    at = text.find(placeholder, at + value.size());
  }
}

std::string mode_prefix(const Mode& mode) { return "playback: mode " + mode.name() + ": "; }

// Compiles and runs the testbench of one mode, then judges its log
void play_mode(const PlaybackSetup& setup, const sdf::File& written, const liberty::Group& library,
               const std::vector<verilog::Port>& ports, const std::string& template_text, ModeResult& result,
               std::ostream& progress) {
  const Mode& mode = result.mode;
  std::string prefix = mode_prefix(mode);
  std::string folder = (fs::path(setup.run_folder) / mode.folder()).string();
  fs::create_directories(folder);

  // Look the measured delays up and write the slice
  result.measured = measured_delays(library, setup.cell, mode, written.reference);
  sdf::File slice = slice_for_mode(written, setup.cell, mode, ports);
  std::string slice_path = folder + "/slice.sdf";
  files::write_whole_file(slice_path, sdf::write_text(slice));
  progress << prefix << "slice " << slice_path << " with " << slice.cells.front().paths.size()
           << " IOPATH entries" << std::endl;

  // Compile the cut with the testbench
  std::string testbench = folder + "/tb.v";
  std::string compiled = folder + "/tb.vvp";
  files::write_whole_file(testbench, fill_testbench(template_text, mode, slice_path));
  progress << prefix << "iverilog -gspecify -o " << compiled << " " << setup.cut_path << " " << testbench
           << std::endl;
  // iverilog reads its files as one stream. With the cut first, a testbench that leaves a module or an `ifdef open
  // is blamed on the testbench, where the other order blames it on the cut.
  files::ProgramRun compile = files::run_program(
      "iverilog", {"-gspecify", "-o", compiled, setup.cut_path, testbench}, folder + "/iverilog.log");
  if (compile.exit_code > 0) {
    result.compile_failed = true;
    result.icarus = classify_iverilog(compile.output, setup.cut_path);
    std::string lines = result.icarus.text.substr(0, result.icarus.text.find_last_not_of('\n') + 1);
    if (result.icarus.cut_only) {
      throw PlaybackError("iverilog cannot elaborate the cut " + setup.cut_path + " (" + compile.how + "):\n" + lines);
    }
    throw PlaybackError("iverilog failed (" + compile.how + ") on " + testbench + " or a file other than the cut:\n" +
                        lines);
  }
  if (compile.exit_code != 0) throw PlaybackError("iverilog stopped (" + compile.how + ")");
  std::string unexpected = unexpected_iverilog_lines(compile.output, 20);
  if (!unexpected.empty()) throw PlaybackError("iverilog printed more than its expected warnings:\n" + unexpected);

  // Run it to the testbench's $finish, at a fixed simulated time, and read the log back
  progress << prefix << "vvp " << compiled << std::endl;
  std::string log_path = folder + "/vvp.log";
  files::ProgramRun simulation = files::run_program("vvp", {compiled}, log_path);
  if (simulation.exit_code != 0) {
    throw PlaybackError("vvp failed (" + simulation.how + "), see " + log_path + ":\n" +
                        unexpected_iverilog_lines(simulation.output, 10));
  }
  PlaybackLog log = parse_log(simulation.output, log_path);
  if (log.mode != mode.name()) {
    throw PlaybackError(log_path + ": the testbench ran mode \"" + log.mode + "\", not " + mode.name());
  }

  // Judge each edge
  result.judgement = judge_log(log, result.measured, written.resolution_ns());
  for (const EdgeResult& edge : result.judgement.edges) progress << prefix << edge.message << std::endl;
  for (const std::string& problem : result.judgement.problems) progress << prefix << problem << std::endl;
}

}  // namespace

IcarusErrors classify_iverilog(const std::string& output, const std::string& cut_path) {
  IcarusErrors errors;
  errors.text = unexpected_iverilog_lines(output, 20);
  // Lines of one file, and the counts iverilog closes with
  const std::regex placed("^(.+?):[0-9]+: *(.*)$");
  const std::regex count("^([0-9]+ error\\(s\\) (during|in) [a-z -]+\\.|Preprocessor failed with [0-9]+ errors\\.|"
                         "I give up\\.|Elaboration failed)$");
  fs::path cut = fs::path(cut_path).lexically_normal();
  for (const std::string& line : lines_of(output)) {
    if (line.empty() || expected_iverilog_line(line)) continue;

    // Keep a line that names no file unless it counts errors
    std::smatch match;
    if (!std::regex_match(line, match, placed)) {
      if (!std::regex_match(line, count)) errors.unplaced.push_back(line);
      continue;
    }

    // Note the file, and the message when it is the cut
    std::string file = match[1].str();
    if (std::find(errors.files.begin(), errors.files.end(), file) == errors.files.end()) errors.files.push_back(file);
    if (fs::path(file).lexically_normal() != cut) continue;
    std::string message = icarus_message(match[2].str());
    if (std::find(errors.messages.begin(), errors.messages.end(), message) == errors.messages.end())
      errors.messages.push_back(message);
  }
  errors.cut_only = errors.files.size() == 1 && !errors.messages.empty() && errors.unplaced.empty();
  return errors;
}

std::string icarus_message(const std::string& message) {
  std::string text = blanks_made_one(message);
  const std::string error = "error: ";
  if (text.compare(0, error.size(), error) == 0) text.erase(0, error.size());
  return text;
}

std::vector<std::string> messages_missing_from(const std::string& reason, const std::vector<std::string>& messages) {
  std::vector<std::string> missing;
  std::string text = blanks_made_one(reason);
  for (const std::string& message : messages)
    if (text.find(blanks_made_one(message)) == std::string::npos) missing.push_back(message);
  return missing;
}

PlaybackSetup default_setup(const std::string& cell, const std::string& corner) {
  PlaybackSetup setup;
  setup.cell = cell;
  setup.corner = corner;
  setup.cut_path = "build/playback/" + cell + ".v";
  setup.library_path = "build/measured/" + corner + "/" + cell + ".lib";
  setup.sdf_path = sdf::sdf_path_of(setup.library_path);
  setup.run_folder = "build/playback/" + corner;
  return setup;
}

std::string fill_testbench(const std::string& template_text, const Mode& mode, const std::string& slice_path) {
  // Hold the template's static pins and the mode to one set of levels
  for (const StaticLevel& level : testbench_static_levels) {
    std::string connection = "." + std::string(level.pin) + "(1'b" + std::to_string(level.level) + ")";
    if (template_text.find(connection) == std::string::npos) {
      throw PlaybackError("the testbench template does not connect " + connection);
    }
  }
  for (const auto& [bit, value] : mode.bits) {
    if (bit == "SLOW" || bit == "DM[2]" || bit == "DM[1]" || bit == "DM[0]") continue;
    bool held = false;
    for (const StaticLevel& level : testbench_static_levels)
      if (bit == level.pin && value == level.level) held = true;
    if (!held) {
      throw PlaybackError("mode " + mode.name() + " fixes " + bit + " at " + std::to_string(value) +
                          ", which the testbench does not hold");
    }
  }

  // Fill the placeholders
  std::string text = template_text;
  replace_placeholder(text, "DM", std::to_string(mode.bits.at("DM[2]")) + std::to_string(mode.bits.at("DM[1]")) +
                                      std::to_string(mode.bits.at("DM[0]")));
  replace_placeholder(text, "SLOW", std::to_string(mode.bits.at("SLOW")));
  replace_placeholder(text, "MODE", mode.name());
  replace_placeholder(text, "SLICE", slice_path);
  std::smatch left;
  if (std::regex_search(text, left, std::regex("@[A-Z_]+@"))) {
    throw PlaybackError("the testbench template has an unknown placeholder " + left.str());
  }
  return text;
}

void cut(const PlaybackSetup& setup, std::ostream& progress) {
  std::string kit = setup.kit_verilog.empty() ? verilog::kit_verilog_path() : setup.kit_verilog;
  progress << "playback: cut " << setup.cell << " from the kit Verilog to " << setup.cut_path << std::endl;
  cut_module(kit, setup.cell, setup.cut_path);
}

PlaybackResult play(const PlaybackSetup& setup, std::ostream& progress) {
  // Read the cut's ports, which the COND expressions are parsed against
  if (!fs::is_regular_file(setup.cut_path)) {
    throw PlaybackError("no cut of " + setup.cell + " at " + setup.cut_path + "; cut the kit module first");
  }
  verilog::Design design = verilog::read_files({setup.cut_path}, verilog::ReadOptions{});
  if (!design.errors.empty()) {
    throw PlaybackError("the cut does not read: " + std::string(design.errors.front().what()));
  }
  const verilog::Module* module = design.module(setup.cell);
  if (!module) throw PlaybackError("the cut " + setup.cut_path + " holds no module " + setup.cell);

  // Read the written SDF and the measured library
  if (setup.sdf_path.empty()) throw PlaybackError("no written SDF given");
  sdf::File written;
  try {
    written = sdf::parse_file(setup.sdf_path);
  } catch (const sdf::ParseError& error) {
    throw PlaybackError(std::string("the written SDF does not read: ") + error.what());
  }
  if (written.resolution_ns() < testbench_resolution_ns * (1 - 1e-9)) {
    throw PlaybackError("the SDF's resolution is finer than the 1 ps the testbench prints");
  }
  for (const sdf::Cell& cell : written.cells) {
    if (cell.cell_type == setup.cell && cell.instance != testbench_instance) {
      throw PlaybackError("the SDF's cell names instance \"" + cell.instance + "\", not the testbench's " +
                          testbench_instance);
    }
  }
  liberty::Group library;
  try {
    library = liberty::parse_file(setup.library_path);
  } catch (const liberty::ParseError& error) {
    throw PlaybackError(std::string("the measured library does not read: ") + error.what());
  }
  std::string template_path = (fs::path(setup.project_root) / "playback" / ("tb_" + setup.cell + ".v")).string();
  std::string template_text = read_whole(template_path);

  // Play each mode in turn
  PlaybackResult playback;
  progress << "playback: " << setup.cell << " " << setup.corner << ", SDF " << setup.sdf_path << ", measured "
           << setup.library_path << std::endl;
  for (const Mode& mode : modes_of(library, setup.cell)) {
    ModeResult result;
    result.mode = mode;
    try {
      play_mode(setup, written, library, module->ports, template_text, result, progress);
    } catch (const std::exception& error) {
      result.error = error.what();
    }

    // Report the mode, a failure of the cut alone to be judged against the pending list
    std::string prefix = mode_prefix(mode);
    if (result.cut_failed())
      progress << prefix << result.error << "\n" << prefix << "not elaborated, for the pending list" << std::endl;
    else if (!result.error.empty())
      progress << prefix << "FAILED: " << result.error << std::endl;
    else
      progress << prefix << (result.pass() ? "pass" : "FAILED") << std::endl;
    playback.modes.push_back(result);
  }

  // Sort the failures
  bool failed_otherwise = playback.modes.empty();
  bool cut_failed = false;
  for (const ModeResult& result : playback.modes) {
    if (result.pass()) continue;
    if (result.cut_failed())
      cut_failed = true;
    else
      failed_otherwise = true;
  }
  playback.outcome = failed_otherwise ? Outcome::fail : cut_failed ? Outcome::not_elaborated : Outcome::pass;
  return playback;
}

std::string miss_key(const std::string& cell) { return "miss:playback:" + cell; }

std::vector<std::string> miss_reasons(const std::string& pending_path, const std::string& cell) {
  std::ifstream in(pending_path);
  if (!in) throw PlaybackError("cannot read the pending list " + pending_path);

  // Match the key, the row's first field
  std::vector<std::string> reasons;
  std::string line;
  while (std::getline(in, line)) {
    std::istringstream fields(line);
    std::string key;
    fields >> key;
    if (key != miss_key(cell)) continue;
    std::string reason;
    std::getline(fields, reason);
    reasons.push_back(reason);
  }
  return reasons;
}

std::string miss_row_problem(const IcarusErrors& errors, const std::vector<std::string>& reasons,
                             const std::string& cell) {
  std::string expected;
  for (const std::string& message : errors.messages) expected += "\n  " + message;
  if (reasons.empty()) return "no row " + miss_key(cell) + "; its reason must hold Icarus's errors:" + expected;
  if (reasons.size() > 1) {
    return std::to_string(reasons.size()) + " rows " + miss_key(cell) + "; keep one, holding Icarus's errors:" +
           expected;
  }
  std::vector<std::string> missing = messages_missing_from(reasons.front(), errors.messages);
  if (missing.empty()) return "";
  std::string text = "the row " + miss_key(cell) + " does not hold Icarus's error";
  for (const std::string& message : missing) text += "\n  " + message;
  return text;
}

int run_playback(const PlaybackSetup& setup, std::ostream& progress) {
  PlaybackResult result;
  try {
    if (setup.cut) cut(setup, progress);
    result = play(setup, progress);
  } catch (const std::exception& error) {
    progress << "playback: FAILED: " << error.what() << std::endl;
    return 1;
  }

  // Read the miss rows, which a clean run must not carry either
  std::vector<std::string> reasons;
  try {
    reasons = miss_reasons(setup.pending_path, setup.cell);
  } catch (const std::exception& error) {
    progress << "playback: FAILED: " << error.what() << std::endl;
    return 1;
  }

  // Judge each mode
  bool pass = !result.modes.empty();
  std::size_t listed = 0;
  if (!pass) progress << "playback: FAILED: the measured library holds no mode of " << setup.cell << std::endl;
  for (const ModeResult& mode : result.modes) {
    std::string prefix = mode_prefix(mode.mode);
    if (mode.pass()) {
      progress << prefix << "pass" << std::endl;
      continue;
    }
    if (!mode.cut_failed()) {
      progress << prefix << "FAILED" << (mode.error.empty() ? "" : ": " + mode.error.substr(0, mode.error.find('\n')))
               << std::endl;
      pass = false;
      continue;
    }
    std::string problem = miss_row_problem(mode.icarus, reasons, setup.cell);
    if (problem.empty()) {
      progress << prefix << "Icarus cannot elaborate the cut, listed miss " << miss_key(setup.cell) << " in "
               << setup.pending_path << std::endl;
      ++listed;
    } else {
      progress << prefix << "FAILED: Icarus cannot elaborate the cut, and in " << setup.pending_path << " "
               << problem << std::endl;
      pass = false;
    }
  }
  // Refuse a row that no mode needs
  bool cut_failed = std::any_of(result.modes.begin(), result.modes.end(),
                                [](const ModeResult& mode) { return !mode.pass() && mode.cut_failed(); });
  if (!cut_failed && !reasons.empty()) {
    progress << "playback: FAILED: " << setup.pending_path << " lists " << miss_key(setup.cell)
             << ", yet no mode fails on the cut; drop the row" << std::endl;
    pass = false;
  }
  progress << "playback: " << setup.cell << " " << setup.corner << ": " << (pass ? "pass" : "FAILED");
  if (pass && listed > 0) progress << ", " << listed << " of " << result.modes.size() << " modes a listed miss";
  progress << std::endl;
  return pass ? 0 : 1;
}

}  // namespace vetrace::playback
