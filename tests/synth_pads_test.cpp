// Yosys mapping tests
#include <gtest/gtest.h>

#include <unistd.h>

#include <filesystem>
#include <fstream>
#include <iostream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "characterise/options.h"
#include "liberty/reader.h"
#include "synth/pads.h"
#include "test_text.h"

namespace fs = std::filesystem;
using vetrace::synth::SynthResult;
using vetrace::synth::SynthRun;
using vetrace::synth::check_yosys_log;
using vetrace::synth::pads_design;
using vetrace::synth::run_pads_synthesis;
using vetrace::testing::replaced;

namespace {

const std::string root = std::string(VETRACE_TEST_DIR) + "/..";
const std::string sample = root + "/lib/tt_tt_025C_1v80_3v30/sky130_fd_io__top_gpiov2.lib";
const std::string two_cells = std::string(VETRACE_TEST_DIR) + "/cases/synth/two_cells.lib";
const std::vector<std::string> gpiov2 = {"sky130_fd_io__top_gpiov2"};

// Last row of the final statistics in the captured log
const std::string gpiov2_row = "        1   sky130_fd_io__top_gpiov2";

void progress(const std::string& message) { std::cout << "[synth] " << message << std::endl; }

std::string read_text(const std::string& path) { return vetrace::testing::read_case_text(path); }

// Log of one real synth/pads.ys run on the sample library
std::string captured() { return read_text(std::string(VETRACE_TEST_DIR) + "/cases/synth/pass.txt"); }

// Text with the last occurrence of `from` replaced, which must be there
std::string replaced_last(std::string text, const std::string& from, const std::string& to) {
  std::size_t at = text.rfind(from);
  if (at == std::string::npos) throw std::logic_error("no '" + from + "' in the case");
  return text.replace(at, from.size(), to);
}

// Text from the first occurrence of `from` on cut off
std::string cut_from(const std::string& text, const std::string& from) {
  std::size_t at = text.find(from);
  if (at == std::string::npos) throw std::logic_error("no '" + from + "' in the case");
  return text.substr(0, at);
}

bool holds(const SynthResult& result, const std::string& part) {
  for (const std::string& failure : result.failures) {
    if (failure.find(part) != std::string::npos) return true;
  }
  return false;
}

void show(const std::string& name, const SynthResult& result) {
  progress(name + ": " + (result.pass ? "pass" : "fail") + ", " + std::to_string(result.failures.size()) +
           " failures");
  for (const std::string& failure : result.failures) progress("  " + failure);
}

// Sample library with DM as three plain pins in place of its bus group
std::string plain_dm_text() {
  std::string text = read_text(sample);
  std::size_t start = text.find("    bus (DM) {");
  std::size_t end = text.find("    pin (ENABLE_H) {");
  if (start == std::string::npos || end == std::string::npos) throw std::logic_error("no bus DM in the sample");
  std::string pins;
  for (int bit : {2, 1, 0}) {
    pins += "    pin (\"DM[" + std::to_string(bit) + "]\") {\n      direction : input;\n"
            "      related_power_pin : VCCD;\n      related_ground_pin : VSSD;\n    }\n";
  }
  return text.replace(start, end - start, pins);
}

fs::path run_folder(const std::string& name) {
  fs::path folder = fs::temp_directory_path() / ("vetrace_synth_" + name + "_" + std::to_string(::getpid()));
  fs::remove_all(folder);
  fs::create_directories(folder);
  return folder;
}

void write_text(const fs::path& path, const std::string& text) {
  fs::create_directories(path.parent_path());
  std::ofstream out(path);
  out << text;
  if (!out) throw std::runtime_error("cannot write " + path.string());
}

SynthRun run_of(const std::string& library, const fs::path& folder) {
  SynthRun run;
  run.library = library;
  run.run_folder = (folder / "run").string();
  run.project_root = root;
  return run;
}

// Current folder changed for one test and restored after it
class InFolder {
 public:
  explicit InFolder(const fs::path& folder) : previous_(fs::current_path()) { fs::current_path(folder); }
  ~InFolder() { fs::current_path(previous_); }

 private:
  fs::path previous_;
};

}  // namespace

// pads_design

TEST(PadsDesign, SampleConnectsDmAsOneBusAndNoPgPin) {
  std::string design = pads_design(vetrace::liberty::parse_file(sample));
  progress("design of the sample library, " + std::to_string(design.size()) + " characters");
  EXPECT_NE(design.find("module pads ("), std::string::npos);
  EXPECT_NE(design.find("  input [2:0] dm"), std::string::npos);
  EXPECT_NE(design.find(".DM(dm)"), std::string::npos);
  EXPECT_NE(design.find("  inout pad"), std::string::npos);
  EXPECT_NE(design.find("  output in,"), std::string::npos);
  EXPECT_NE(design.find("  sky130_fd_io__top_gpiov2 gpiov2 ("), std::string::npos);

  // pg_pins stay open
  for (const char* pg_pin : {"VCCD", "VCCHIB", "VDDA", "VDDIO", "VDDIO_Q", "VSWITCH", "VSSA", "VSSD",
                                    "VSSIO", "VSSIO_Q"}) {
    EXPECT_EQ(design.find(std::string(".") + pg_pin + "("), std::string::npos) << pg_pin;
  }
}

TEST(PadsDesign, TwoCellsPrefixTheirPorts) {
  std::string design = pads_design(vetrace::liberty::parse_file(two_cells));
  progress("design of two_cells.lib:\n" + design);
  EXPECT_NE(design.find("  input [2:0] gpiov2_dm"), std::string::npos);
  EXPECT_NE(design.find(".DM(gpiov2_dm)"), std::string::npos);
  EXPECT_NE(design.find(".PAD(gpiov2_pad)"), std::string::npos);
  EXPECT_NE(design.find(".PAD(xres4v2_pad)"), std::string::npos);
  EXPECT_NE(design.find("  sky130_fd_io__top_xres4v2 xres4v2 ("), std::string::npos);
  EXPECT_EQ(design.find(" dm,"), std::string::npos);
  EXPECT_EQ(design.find(".VSSIO("), std::string::npos);
}

TEST(PadsDesign, PlainBitPinsStillConnectAsDm) {
  std::string design = pads_design(vetrace::liberty::parse_text(plain_dm_text(), "plain_dm.lib"));
  EXPECT_NE(design.find("  input [2:0] dm"), std::string::npos);
  EXPECT_NE(design.find(".DM(dm)"), std::string::npos);
}

TEST(PadsDesign, LibraryWithNoCellFails) {
  auto library = vetrace::liberty::parse_text("library (empty) {\n  time_unit : \"1ns\";\n}\n", "empty.lib");
  try {
    pads_design(library);
    FAIL() << "a library with no cell gave a design";
  } catch (const std::runtime_error& error) {
    progress(std::string("no cell: ") + error.what());
    EXPECT_NE(std::string(error.what()).find("empty.lib:1: "), std::string::npos);
  }
}

TEST(PadsDesign, BusWithNoBusTypeFails) {
  std::string text = replaced(read_text(two_cells), "      bus_type : sky130_fd_io__top_gpiov2_DM_bus;\n", "");
  try {
    pads_design(vetrace::liberty::parse_text(text, "no_bus_type.lib"));
    FAIL() << "a bus with no bus_type gave a design";
  } catch (const std::runtime_error& error) {
    progress(std::string("no bus_type: ") + error.what());
    EXPECT_NE(std::string(error.what()).find("bus DM has no bus_type"), std::string::npos);
  }
}

TEST(PadsDesign, BusTypeNamedButAbsentFails) {
  std::string text = replaced(read_text(two_cells), "  type (sky130_fd_io__top_gpiov2_DM_bus) {",
                              "  type (sky130_fd_io__top_gpiov2_other_bus) {");
  EXPECT_THROW(pads_design(vetrace::liberty::parse_text(text, "absent_type.lib")), std::runtime_error);
}

TEST(PadsDesign, BitWidthAgainstRangeFails) {
  std::string text = replaced(read_text(two_cells), "    bit_width : 3;", "    bit_width : 4;");
  EXPECT_THROW(pads_design(vetrace::liberty::parse_text(text, "bit_width.lib")), std::runtime_error);
}

TEST(PadsDesign, BusAtTheWidthLimitIsTakenAndOnePastFails) {
  std::string text = replaced(read_text(two_cells), "    bit_width : 3;\n    bit_from : 2;",
                              "    bit_width : 1024;\n    bit_from : 1023;");
  std::string design = pads_design(vetrace::liberty::parse_text(text, "width_1024.lib"));
  EXPECT_NE(design.find("  input [1023:0] gpiov2_dm"), std::string::npos);

  text = replaced(read_text(two_cells), "    bit_width : 3;\n    bit_from : 2;",
                  "    bit_width : 1025;\n    bit_from : 1024;");
  EXPECT_THROW(pads_design(vetrace::liberty::parse_text(text, "width_1025.lib")), std::runtime_error);
}

TEST(PadsDesign, BitPinsPastTheWidthLimitFail) {
  std::string text = replaced(plain_dm_text(), "    pin (\"DM[2]\") {", "    pin (\"DM[1024]\") {");
  EXPECT_THROW(pads_design(vetrace::liberty::parse_text(text, "bits_1025.lib")), std::runtime_error);
}

TEST(PadsDesign, PinWithNoDirectionFails) {
  std::string text = replaced(read_text(two_cells), "    pin (ENABLE_H) {\n      direction : input;\n",
                              "    pin (ENABLE_H) {\n");
  try {
    pads_design(vetrace::liberty::parse_text(text, "no_direction.lib"));
    FAIL() << "a pin with no direction gave a design";
  } catch (const std::runtime_error& error) {
    progress(std::string("no direction: ") + error.what());
    EXPECT_NE(std::string(error.what()).find("pin ENABLE_H has no direction"), std::string::npos);
  }
}

// check_yosys_log

TEST(CheckYosysLog, CapturedRunPasses) {
  SynthResult result = check_yosys_log(captured(), gpiov2);
  show("captured log", result);
  EXPECT_TRUE(result.pass);
}

TEST(CheckYosysLog, WarningLineFails) {
  std::string text = replaced(captured(), "Removed 0 unused modules.", "Warning: Removed 0 unused modules.");
  SynthResult result = check_yosys_log(text, gpiov2);
  show("one warning", result);
  EXPECT_FALSE(result.pass);
  EXPECT_TRUE(holds(result, "Warning: Removed 0 unused modules."));
}

TEST(CheckYosysLog, StatSectionCutOffFails) {
  SynthResult result = check_yosys_log(cut_from(captured(), "synth_pads: section stat"), gpiov2);
  show("stat cut off", result);
  EXPECT_FALSE(result.pass);
  EXPECT_TRUE(holds(result, "section stat"));
}

TEST(CheckYosysLog, StatMarkerWithNoStatisticsFails) {
  std::string text = captured();
  std::size_t stat = text.find("synth_pads: section stat");
  std::size_t done = text.find("synth_pads: section done");
  ASSERT_LT(stat, done);
  text.erase(stat + std::string("synth_pads: section stat\n").size(),
             done - stat - std::string("synth_pads: section stat\n").size());
  SynthResult result = check_yosys_log(text, gpiov2);
  show("no statistics", result);
  EXPECT_FALSE(result.pass);
  EXPECT_TRUE(holds(result, "no statistics of module pads"));
}

TEST(CheckYosysLog, CountTwoFails) {
  std::string text = replaced_last(captured(), gpiov2_row, "        2   sky130_fd_io__top_gpiov2");
  text = replaced_last(text, "        1 cells", "        2 cells");
  SynthResult result = check_yosys_log(text, gpiov2);
  show("count 2", result);
  EXPECT_FALSE(result.pass);
  EXPECT_TRUE(holds(result, "listed 2 times, expected once"));
}

TEST(CheckYosysLog, ExtraCellFails) {
  std::string text = replaced_last(captured(), gpiov2_row, gpiov2_row + "\n        1   sky130_fd_io__top_xres4v2");
  text = replaced_last(text, "        1 cells", "        2 cells");
  SynthResult result = check_yosys_log(text, gpiov2);
  show("extra cell", result);
  EXPECT_FALSE(result.pass);
  EXPECT_TRUE(holds(result, "sky130_fd_io__top_xres4v2 is listed once and is not a cell of the library"));
}

TEST(CheckYosysLog, ExpectedCellNotListedFails) {
  SynthResult result = check_yosys_log(captured(), {"sky130_fd_io__top_gpiov2", "sky130_fd_io__top_xres4v2"});
  show("expected cell missing", result);
  EXPECT_FALSE(result.pass);
  EXPECT_TRUE(holds(result, "sky130_fd_io__top_xres4v2 is not in the statistics"));
}

TEST(CheckYosysLog, GarbledCellRowFails) {
  SynthResult result = check_yosys_log(replaced_last(captured(), gpiov2_row, "        one sky130_fd_io__top_gpiov2"),
                                       gpiov2);
  show("garbled row", result);
  EXPECT_FALSE(result.pass);
  EXPECT_TRUE(holds(result, "unreadable cell row"));
}

TEST(CheckYosysLog, CountOfTenDigitsFails) {
  SynthResult result =
      check_yosys_log(replaced_last(captured(), gpiov2_row, "        1000000001   sky130_fd_io__top_gpiov2"), gpiov2);
  show("count of ten digits", result);
  EXPECT_FALSE(result.pass);
  EXPECT_TRUE(holds(result, "unreadable cell row"));
}

TEST(CheckYosysLog, LongWarningIsQuotedCut) {
  std::string line = "Warning: " + std::string(192, 'x');
  ASSERT_EQ(line.size(), 201u);
  SynthResult result = check_yosys_log(replaced(captured(), "Removed 0 unused modules.", line), gpiov2);
  show("warning of 201 characters", result);
  EXPECT_FALSE(result.pass);
  EXPECT_TRUE(holds(result, "... (201 characters)"));
}

TEST(CheckYosysLog, RepeatedMarkerFails) {
  std::string text = replaced(captured(), "synth_pads: section synth\n",
                              "synth_pads: section synth\nsynth_pads: section synth\n");
  EXPECT_FALSE(check_yosys_log(text, gpiov2).pass);
}

TEST(CheckYosysLog, EmptyTextFails) {
  SynthResult result = check_yosys_log("", gpiov2);
  show("empty log", result);
  EXPECT_FALSE(result.pass);
}

TEST(CheckYosysLog, NoExpectedCellFails) { EXPECT_FALSE(check_yosys_log(captured(), {}).pass); }

// run_pads_synthesis with the real Yosys

TEST(RunPadsSynthesis, SampleLibraryPasses) {
  fs::path folder = run_folder("sample");
  SynthResult result = run_pads_synthesis(run_of(sample, folder), std::cout);
  show("sample library in Yosys", result);
  EXPECT_TRUE(result.pass);
  EXPECT_TRUE(fs::is_regular_file(folder / "run" / "yosys.log"));
  fs::remove_all(folder);
}

TEST(RunPadsSynthesis, TwoCellsPass) {
  fs::path folder = run_folder("two_cells");
  SynthResult result = run_pads_synthesis(run_of(two_cells, folder), std::cout);
  show("two_cells.lib in Yosys", result);
  EXPECT_TRUE(result.pass);
  fs::remove_all(folder);
}

// Yosys 0.69 stops in hierarchy -check with "ERROR: Module `sky130_fd_io__top_gpiov2' referenced in module `pads'
// in cell `gpiov2' does not have a port named 'DM'." and exit 1, since read_liberty makes the plain pins the
// three one-bit ports \DM[2], \DM[1] and \DM[0]
TEST(RunPadsSynthesis, DmAsPlainPinsFails) {
  fs::path folder = run_folder("plain_dm");
  write_text(folder / "plain_dm.lib", plain_dm_text());
  SynthResult result = run_pads_synthesis(run_of((folder / "plain_dm.lib").string(), folder), std::cout);
  show("DM as plain pins in Yosys", result);
  EXPECT_FALSE(result.pass);
  EXPECT_TRUE(holds(result, "does not have a port named 'DM'"));
  EXPECT_TRUE(holds(result, "yosys ended with exit 1"));
  fs::remove_all(folder);
}

TEST(RunPadsSynthesis, MissingLibraryFailsWithoutThrowing) {
  fs::path folder = run_folder("missing");
  SynthResult result;
  EXPECT_NO_THROW(result = run_pads_synthesis(run_of((folder / "absent.lib").string(), folder), std::cout));
  show("missing library", result);
  EXPECT_FALSE(result.pass);
  EXPECT_TRUE(holds(result, "no library file"));
  fs::remove_all(folder);
}

TEST(RunPadsSynthesis, GarbledLibraryFails) {
  fs::path folder = run_folder("garbled");
  std::string text = read_text(sample);
  write_text(folder / "garbled.lib", text.substr(0, text.find("    bus (DM) {")));
  SynthResult result;
  EXPECT_NO_THROW(result = run_pads_synthesis(run_of((folder / "garbled.lib").string(), folder), std::cout));
  show("garbled library", result);
  EXPECT_FALSE(result.pass);
  EXPECT_TRUE(result.log_path.empty());
  fs::remove_all(folder);
}

TEST(RunPadsSynthesis, MissingYosysFails) {
  fs::path folder = run_folder("no_yosys");
  SynthRun run = run_of(sample, folder);
  run.yosys_program = (folder / "yosys").string();
  SynthResult result = run_pads_synthesis(run, std::cout);
  show("missing yosys", result);
  EXPECT_FALSE(result.pass);
  EXPECT_TRUE(holds(result, "is not on PATH or not executable"));
  fs::remove_all(folder);
}

// A stand-in for yosys, a shell script that prints its lines and ends as told
std::string stand_in(const fs::path& folder, const std::string& body) {
  fs::path script = folder / "yosys_stand_in.sh";
  write_text(script, "#!/bin/sh\n" + body);
  fs::permissions(script, fs::perms::owner_all);
  return script.string();
}

TEST(RunPadsSynthesis, NoLogAndExitThreeFails) {
  fs::path folder = run_folder("stand_in_exit");
  SynthRun run = run_of(sample, folder);
  run.yosys_program = stand_in(folder, "for k in $(seq 1 25); do echo \"console line $k\"; done\nexit 3\n");
  SynthResult result = run_pads_synthesis(run, std::cout);
  show("stand-in with no log and exit 3", result);
  EXPECT_FALSE(result.pass);
  EXPECT_TRUE(holds(result, "yosys ended with exit 3"));
  EXPECT_TRUE(holds(result, "wrote no"));
  EXPECT_TRUE(holds(result, "line 20: console line 20"));
  EXPECT_FALSE(holds(result, "line 21: console line 21"));
  EXPECT_TRUE(holds(result, "5 more lines"));
  fs::remove_all(folder);
}

TEST(RunPadsSynthesis, CrashAfterAPassingLogFails) {
  fs::path folder = run_folder("stand_in_crash");
  SynthRun run = run_of(sample, folder);
  std::string log = (fs::path(VETRACE_TEST_DIR) / "cases/synth/pass.txt").string();
  run.yosys_program = stand_in(folder, "cp '" + log + "' yosys.log\nkill -SEGV $$\n");
  SynthResult result = run_pads_synthesis(run, std::cout);
  show("stand-in that crashes after a passing log", result);
  EXPECT_FALSE(result.pass);
  EXPECT_TRUE(holds(result, "yosys ended on signal 11"));
  EXPECT_EQ(result.failures.size(), 1u);
  fs::remove_all(folder);
}

TEST(RunPadsSynthesis, MissingScriptFails) {
  fs::path folder = run_folder("no_script");
  SynthRun run = run_of(sample, folder);
  run.project_root = folder.string();
  SynthResult result = run_pads_synthesis(run, std::cout);
  show("missing script", result);
  EXPECT_FALSE(result.pass);
  EXPECT_TRUE(holds(result, "no Yosys script"));
  fs::remove_all(folder);
}

// run folders and command_synth

TEST(CommandSynth, RunFolderFollowsThePathBelowBuild) {
  EXPECT_EQ(vetrace::synth::run_folder_of("build/lib/tt_tt_025C_1v80_3v30/sky130_fd_io__top_gpiov2.lib"),
            "build/synth/lib_tt_tt_025C_1v80_3v30_sky130_fd_io__top_gpiov2");
  EXPECT_EQ(vetrace::synth::run_folder_of("build/library/measured/tt_tt_025C_1v80_3v30/sky130_fd_io__top_gpiov2.lib"),
            "build/synth/library_measured_tt_tt_025C_1v80_3v30_sky130_fd_io__top_gpiov2");
  EXPECT_EQ(vetrace::synth::run_folder_of("lib/tt_tt_025C_1v80_3v30/sky130_fd_io__top_gpiov2.lib"),
            "build/synth/lib_tt_tt_025C_1v80_3v30_sky130_fd_io__top_gpiov2");
}

TEST(CommandSynth, NoWrittenLibraryFails) {
  fs::path folder = run_folder("command_none");
  {
    InFolder in(folder);
    vetrace::characterise::Options options;
    EXPECT_EQ(vetrace::synth::command_synth(options), 1);
  }
  fs::remove_all(folder);
}

TEST(CommandSynth, EveryWrittenLibraryIsMapped) {
  fs::path folder = run_folder("command_all");
  std::string text = read_text(sample);
  write_text(folder / "build/lib/tt_tt_025C_1v80_3v30/sky130_fd_io__top_gpiov2.lib", text);
  write_text(folder / "build/measured/tt_tt_025C_1v80_3v30/sky130_fd_io__top_gpiov2.lib", text);
  write_text(folder / "build/lib/tt_tt_025C_1v80_3v30/sky130_fd_io__top_gpiov2.missing", "not a library\n");

  // Run from a folder holding synth/pads.ys, as vetrace runs from the repository
  fs::create_directories(folder / "synth");
  fs::copy_file(root + "/synth/pads.ys", folder / "synth/pads.ys");
  {
    InFolder in(folder);
    EXPECT_EQ(vetrace::synth::written_libraries().size(), 2u);
    vetrace::characterise::Options options;
    EXPECT_EQ(vetrace::synth::command_synth(options), 0);
  }
  EXPECT_TRUE(fs::is_regular_file(folder / "build/synth/lib_tt_tt_025C_1v80_3v30_sky130_fd_io__top_gpiov2/yosys.log"));
  EXPECT_TRUE(
      fs::is_regular_file(folder / "build/synth/measured_tt_tt_025C_1v80_3v30_sky130_fd_io__top_gpiov2/yosys.log"));
  fs::remove_all(folder);
}

TEST(CommandSynth, OneFailingLibraryFailsTheCommand) {
  fs::path folder = run_folder("command_one_bad");
  write_text(folder / "build/lib/tt_tt_025C_1v80_3v30/sky130_fd_io__top_gpiov2.lib", read_text(sample));
  write_text(folder / "build/measured/tt_tt_025C_1v80_3v30/sky130_fd_io__top_gpiov2.lib", plain_dm_text());
  fs::create_directories(folder / "synth");
  fs::copy_file(root + "/synth/pads.ys", folder / "synth/pads.ys");
  {
    InFolder in(folder);
    vetrace::characterise::Options options;
    EXPECT_EQ(vetrace::synth::command_synth(options), 1);
  }
  fs::remove_all(folder);
}
