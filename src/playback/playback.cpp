// Icarus playback of the written SDF
#include "playback/playback.h"

#include <filesystem>
#include <fstream>
#include <regex>
#include <sstream>

#include "liberty/reader.h"
#include "playback/cut.h"
#include "playback/slice.h"
#include "report/files.h"
#include "sdf/command.h"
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

using report::lines_of;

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
               PlaybackResult& playback, std::ostream& progress) {
  const Mode& mode = result.mode;
  std::string prefix = mode_prefix(mode);
  std::string folder = (fs::path(setup.run_folder) / mode.folder()).string();
  fs::create_directories(folder);

  // Look the measured delays up and write the slice
  result.measured = measured_delays(library, setup.cell, mode, written.reference);
  sdf::File slice = slice_for_mode(written, setup.cell, mode, ports);
  std::string slice_path = folder + "/slice.sdf";
  report::write_whole_file(slice_path, sdf::write_text(slice));
  progress << prefix << "slice " << slice_path << " with " << slice.cells.front().paths.size()
           << " IOPATH entries" << std::endl;

  // Compile the testbench with the cut
  std::string testbench = folder + "/tb.v";
  std::string compiled = folder + "/tb.vvp";
  report::write_whole_file(testbench, fill_testbench(template_text, mode, slice_path));
  progress << prefix << "iverilog -gspecify -o " << compiled << " " << testbench << " " << setup.cut_path
           << std::endl;
  report::ProgramRun compile = report::run_program(
      "iverilog", {"-gspecify", "-o", compiled, testbench, setup.cut_path}, folder + "/iverilog.log");
  std::string unexpected = unexpected_iverilog_lines(compile.output, 20);
  if (compile.exit_code != 0) {
    playback.outcome = Outcome::not_elaborated;
    playback.icarus_error = unexpected.empty() ? compile.how : unexpected;
    throw PlaybackError("iverilog cannot elaborate " + setup.cut_path + " (" + compile.how + "):\n" + unexpected);
  }
  if (!unexpected.empty()) throw PlaybackError("iverilog printed more than its expected warnings:\n" + unexpected);

  // Run it to the testbench's $finish, at a fixed simulated time, and read the log back
  progress << prefix << "vvp " << compiled << std::endl;
  std::string log_path = folder + "/vvp.log";
  report::ProgramRun simulation = report::run_program("vvp", {compiled}, log_path);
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
      play_mode(setup, written, library, module->ports, template_text, result, playback, progress);
    } catch (const std::exception& error) {
      result.error = error.what();
      progress << mode_prefix(mode) << "FAILED: " << result.error << std::endl;
    }
    progress << mode_prefix(mode) << (result.pass() ? "pass" : "FAILED") << std::endl;
    playback.modes.push_back(result);
    if (playback.outcome == Outcome::not_elaborated) return playback;
  }

  bool pass = !playback.modes.empty();
  for (const ModeResult& result : playback.modes) pass = pass && result.pass();
  playback.outcome = pass ? Outcome::pass : Outcome::fail;
  return playback;
}

std::string miss_key(const std::string& cell) { return "miss:playback:" + cell; }

bool listed_miss(const std::string& pending_path, const std::string& cell) {
  std::ifstream in(pending_path);
  if (!in) throw PlaybackError("cannot read the pending list " + pending_path);

  // match the key, the row's first field
  std::string line;
  while (std::getline(in, line)) {
    std::istringstream fields(line);
    std::string key;
    fields >> key;
    if (key == miss_key(cell)) return true;
  }
  return false;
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
  if (result.outcome == Outcome::not_elaborated) {
    progress << "playback: Icarus cannot elaborate " << setup.cell << ":\n" << result.icarus_error << std::flush;
    bool listed = false;
    try {
      listed = listed_miss(setup.pending_path, setup.cell);
    } catch (const std::exception& error) {
      progress << "playback: FAILED: " << error.what() << std::endl;
      return 1;
    }
    if (listed) {
      progress << "playback: listed miss " << miss_key(setup.cell) << " in " << setup.pending_path << std::endl;
      return 0;
    }
    progress << "playback: FAILED: no row " << miss_key(setup.cell) << " in " << setup.pending_path << std::endl;
    return 1;
  }
  progress << "playback: " << setup.cell << " " << setup.corner << ": "
           << (result.outcome == Outcome::pass ? "pass" : "FAILED") << std::endl;
  return result.outcome == Outcome::pass ? 0 : 1;
}

}  // namespace vetrace::playback
