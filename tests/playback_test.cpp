// Icarus playback tests
#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

#include "liberty/reader.h"
#include "playback/cut.h"
#include "playback/log.h"
#include "playback/mode.h"
#include "playback/playback.h"
#include "playback/slice.h"
#include "files/files.h"
#include "sdf/sdf.h"
#include "verilog_test_support.h"

using namespace vetrace::playback;
namespace sdf = vetrace::sdf;
namespace verilog = vetrace::verilog;
namespace fs = std::filesystem;

namespace {

void report(const std::string& message) { std::cout << "[playback] " << message << std::endl; }

std::string case_path(const std::string& name) { return std::string(VETRACE_TEST_DIR) + "/cases/" + name; }

std::string read_case(const std::string& name) {
  std::ifstream in(case_path(name));
  if (!in) throw std::runtime_error("no test case " + name);
  std::ostringstream text;
  text << in.rdbuf();
  return text.str();
}

// Ports of the gpiov2 pad with USE_POWER_PINS, DM the only vector
std::vector<verilog::Port> gpiov2_ports() {
  std::vector<verilog::Port> ports;
  for (const char* name :
       {"IN_H", "PAD_A_NOESD_H", "PAD_A_ESD_0_H", "PAD_A_ESD_1_H", "PAD", "DM", "HLD_H_N", "IN", "INP_DIS",
        "IB_MODE_SEL", "ENABLE_H", "ENABLE_VDDA_H", "ENABLE_INP_H", "OE_N", "TIE_HI_ESD", "TIE_LO_ESD", "SLOW",
        "VTRIP_SEL", "HLD_OVR", "ANALOG_EN", "ANALOG_SEL", "ENABLE_VDDIO", "ENABLE_VSWITCH_H", "ANALOG_POL", "OUT",
        "AMUXBUS_A", "AMUXBUS_B", "VSSA", "VDDA", "VSWITCH", "VDDIO_Q", "VCCHIB", "VDDIO", "VCCD", "VSSIO", "VSSD",
        "VSSIO_Q"}) {
    verilog::Port port;
    port.name = name;
    if (port.name == "DM") {
      port.has_range = true;
      port.msb = 2;
      port.lsb = 0;
    }
    ports.push_back(port);
  }
  return ports;
}

const std::string mode_terms = "DM[2]==1'b1 & DM[1]==1'b1 & DM[0]==1'b0 & SLOW==1'b";

sdf::IoPath data_path(int slow, double rise, double fall) {
  sdf::IoPath path;
  path.condition = "OE_N==1'b0 & " + mode_terms + std::to_string(slow);
  path.source = "OUT";
  path.destination = "PAD";
  path.values = {rise, fall};
  return path;
}

sdf::File written_with(const std::vector<sdf::IoPath>& paths) {
  sdf::File file;
  sdf::Cell cell;
  cell.cell_type = "sky130_fd_io__top_gpiov2";
  cell.instance = "gpiov2";
  cell.paths = paths;
  file.cells.push_back(cell);
  return file;
}

Mode fast_mode() { return mode_of_when("DM[2] & DM[1] & !DM[0] & !SLOW & ENABLE_H & !INP_DIS"); }

// Measured delays of the DM=110 SLOW=0 mode of the case library, indexed by sdf::Slot
const std::array<double, 6> measured_fast = {1.1112, 2.2218, 3.3329, 4.4441, 5.5553, 6.6662};

Judgement judge_text(const std::string& text) {
  return judge_log(parse_log(text, "playback_vvp.txt"), measured_fast, 0.001);
}

std::string replace_line(std::string text, const std::string& line, const std::string& replacement) {
  std::size_t at = text.find(line + "\n");
  if (at == std::string::npos) throw std::runtime_error("no line " + line);
  return text.replace(at, line.size() + 1, replacement.empty() ? "" : replacement + "\n");
}

bool any_message_has(const Judgement& judgement, const std::string& text) {
  for (const EdgeResult& edge : judgement.edges)
    if (edge.message.find(text) != std::string::npos) return true;
  for (const std::string& problem : judgement.problems)
    if (problem.find(text) != std::string::npos) return true;
  return false;
}

TEST(PlaybackMode, ReadsTheModeFromTheEnableWhen) {
  report("mode from a three_state_enable when");
  Mode mode = fast_mode();
  EXPECT_EQ(mode.name(), "DM=110 SLOW=0");
  EXPECT_EQ(mode.folder(), "DM110_SLOW0");
  EXPECT_EQ(mode.bits.at("ENABLE_H"), 1);
  EXPECT_EQ(mode.bits.at("INP_DIS"), 0);
  EXPECT_THROW(mode_of_when("!OE_N & DM[2] & DM[1] & !DM[0] & !SLOW"), PlaybackError);

  auto modes = modes_of(vetrace::liberty::parse_file(case_path("playback_gpiov2.lib")), "sky130_fd_io__top_gpiov2");
  ASSERT_EQ(modes.size(), 2u);
  EXPECT_EQ(modes[0].name(), "DM=110 SLOW=0");
  EXPECT_EQ(modes[1].name(), "DM=110 SLOW=1");
}

TEST(PlaybackSlice, KeepsTheTrueCondAndDropsTheFalseInBothOrders) {
  for (bool true_first : {true, false}) {
    report(std::string("slice with the true COND ") + (true_first ? "first" : "second"));
    sdf::IoPath fast = data_path(0, 1.111, 2.222), slow = data_path(1, 1.234, 2.345);
    sdf::File written = true_first ? written_with({fast, slow}) : written_with({slow, fast});
    sdf::File slice = slice_for_mode(written, "sky130_fd_io__top_gpiov2", fast_mode(), gpiov2_ports());
    ASSERT_EQ(slice.cells.size(), 1u);
    ASSERT_EQ(slice.cells[0].paths.size(), 1u);
    const sdf::IoPath& kept = slice.cells[0].paths[0];
    EXPECT_EQ(kept.condition, "");
    EXPECT_EQ(kept.source, "OUT");
    EXPECT_DOUBLE_EQ(*kept.values[0], 1.111);
    EXPECT_DOUBLE_EQ(*kept.values[1], 2.222);
    EXPECT_EQ(slice.cells[0].instance, "gpiov2");
  }
}

TEST(PlaybackSlice, KeepsACondThatReadsAFreeBit) {
  report("COND reading OE_N and OUT, which the mode leaves free");
  auto ports = gpiov2_ports();
  EXPECT_TRUE(condition_holds("OE_N==1'b0 & " + mode_terms + "0", fast_mode(), ports));
  EXPECT_TRUE(condition_holds("OE_N==1'b1 & OUT & " + mode_terms + "0", fast_mode(), ports));
  EXPECT_FALSE(condition_holds("OE_N==1'b0 & " + mode_terms + "1", fast_mode(), ports));
  EXPECT_FALSE(condition_holds("OE_N & !OE_N", fast_mode(), ports));
  EXPECT_TRUE(condition_holds("DM == 3'b110", fast_mode(), ports));
  EXPECT_THROW(condition_holds("NO_SUCH_PIN==1'b0", fast_mode(), ports), PlaybackError);

  sdf::File slice = slice_for_mode(written_with({data_path(0, 1.111, 2.222)}), "sky130_fd_io__top_gpiov2",
                                   fast_mode(), ports);
  ASSERT_EQ(slice.cells[0].paths.size(), 1u);
  EXPECT_EQ(slice.cells[0].paths[0].condition, "");
}

TEST(PlaybackEdge, PassesTheRoundedMeasuredValue) {
  report("edges on the measured values rounded to 1 ps");
  EXPECT_TRUE(delay_matches(6.666, 6.6662, 0.001));
  Judgement judgement = judge_text(read_case("playback_vvp.txt"));
  ASSERT_EQ(judgement.edges.size(), 6u);
  for (const EdgeResult& edge : judgement.edges) {
    report(edge.message);
    EXPECT_TRUE(edge.pass) << edge.message;
  }
  EXPECT_TRUE(judgement.pass());
}

TEST(PlaybackEdge, FailsAnEdgeOneStepLateOrEarly) {
  for (const std::string moved : {"156.667", "156.665"}) {
    report("Z0 edge at " + moved + " ns against 6.6662 ns measured");
    EXPECT_FALSE(delay_matches(std::stod(moved) - 150, 6.6662, 0.001));
    Judgement judgement =
        judge_text(replace_line(read_case("playback_vvp.txt"), "edge 156.666 PAD 0", "edge " + moved + " PAD 0"));
    EXPECT_FALSE(judgement.pass());
    EXPECT_FALSE(judgement.edges.at(0).pass);
    EXPECT_NE(judgement.edges.at(0).message.find("FAILED: wrong value"), std::string::npos)
        << judgement.edges.at(0).message;
    report(judgement.edges.at(0).message);
  }
}

TEST(PlaybackEdge, FailsAMissingEdge) {
  report("01 edge left out");
  Judgement judgement = judge_text(replace_line(read_case("playback_vvp.txt"), "edge 251.111 PAD 1", ""));
  EXPECT_FALSE(judgement.pass());
  EXPECT_TRUE(any_message_has(judgement, "FAILED: missing edge"));
}

TEST(PlaybackEdge, FailsAnXOnPad) {
  report("PAD x after OUT 1->0");
  Judgement judgement =
      judge_text(replace_line(read_case("playback_vvp.txt"), "edge 552.222 PAD 0", "edge 552.222 PAD x"));
  EXPECT_FALSE(judgement.pass());
  EXPECT_TRUE(any_message_has(judgement, "FAILED: PAD went x"));
}

TEST(PlaybackEdge, FailsAnExtraPadChange) {
  report("PAD moves twice after OE_N 0->1");
  Judgement judgement = judge_text(
      replace_line(read_case("playback_vvp.txt"), "edge 653.333 PAD z", "edge 653.333 PAD z\nedge 660.000 PAD 0"));
  EXPECT_FALSE(judgement.pass());
  EXPECT_TRUE(any_message_has(judgement, "FAILED: extra PAD change"));
}

TEST(PlaybackEdge, FailsAGarbledLine) {
  report("garbled and foreign lines in the log");
  std::string log = read_case("playback_vvp.txt");
  EXPECT_THROW(parse_log(replace_line(log, "edge 454.444 PAD 1", "edge 454.4x4 PAD 1"), "garbled"), PlaybackError);
  EXPECT_THROW(parse_log(replace_line(log, "edge 454.444 PAD 1", "edge 454.444 PAD"), "short"), PlaybackError);
  EXPECT_THROW(parse_log(replace_line(log, "playback end 750.000 PAD z", ""), "no end"), PlaybackError);
  EXPECT_THROW(parse_log("SDF ERROR: slice.sdf:4: Chosen value not defined.\n" + log, "sdf error"), PlaybackError);
}

// Paths of the captured iverilog runs in tests/cases/playback, relative to the project as vetrace gives them
const std::string captured_cut = "build/playback/sky130_fd_io__top_gpiov2.v";
const std::string captured_testbench = "build/playback/tt_tt_025C_1v80_3v30/DM110_SLOW0/tb.v";

// Messages of the cut with the planted net NO_SUCH_INSTANCE.NET
const std::vector<std::string> unbound_messages = {
    "Unable to bind wire/reg/memory `NO_SUCH_INSTANCE.NET' in `tb.gpiov2'",
    "Unable to elaborate r-value: NO_SUCH_INSTANCE.NET"};

// Reason of a row written for that error, and one for another error
const std::string unbound_reason =
    "Icarus cannot elaborate the kit model: Unable to bind wire/reg/memory `NO_SUCH_INSTANCE.NET' in `tb.gpiov2'; "
    "Unable to elaborate r-value: NO_SUCH_INSTANCE.NET";
const std::string other_reason =
    "Icarus cannot elaborate the kit model: Unable to bind wire/reg/memory `OTHER_INSTANCE.NET' in `tb.gpiov2'; "
    "Unable to elaborate r-value: OTHER_INSTANCE.NET";

const std::string pad = "sky130_fd_io__top_gpiov2";

TEST(PlaybackIcarusOutput, ErrorsOnTheCutAloneAreAFailureOfTheCut) {
  report("captured iverilog output with the planted net in the cut");
  IcarusErrors errors = classify_iverilog(read_case("playback/cut_unbound.txt"), captured_cut);
  EXPECT_TRUE(errors.cut_only);
  EXPECT_EQ(errors.files, std::vector<std::string>{captured_cut});
  EXPECT_EQ(errors.messages, unbound_messages);
  EXPECT_TRUE(errors.unplaced.empty());
  EXPECT_EQ(errors.text.find("Choosing typ expression"), std::string::npos) << errors.text;

  report("the same with the cut given as ./" + captured_cut);
  EXPECT_TRUE(classify_iverilog(read_case("playback/cut_unbound.txt"), "./" + captured_cut).cut_only);
}

TEST(PlaybackIcarusOutput, ATestbenchErrorIsNoFailureOfTheCut) {
  report("captured iverilog output with an unbound net at tb.v:66");
  IcarusErrors errors = classify_iverilog(read_case("playback/testbench_unbound.txt"), captured_cut);
  EXPECT_FALSE(errors.cut_only);
  EXPECT_EQ(errors.files, std::vector<std::string>{captured_testbench});
  EXPECT_TRUE(errors.messages.empty());

  report("captured iverilog output on a testbench without endmodule");
  errors = classify_iverilog(read_case("playback/testbench_unterminated.txt"), captured_cut);
  EXPECT_FALSE(errors.cut_only);
  EXPECT_EQ(errors.files, std::vector<std::string>{captured_testbench});
}

TEST(PlaybackIcarusOutput, ErrorsInTheCutAndTheTestbenchInEitherOrder) {
  std::string captured = read_case("playback/cut_and_testbench_unbound.txt");
  std::string cut_lines, testbench_lines, other_lines;
  for (const std::string& line : vetrace::files::lines_of(captured)) {
    if (line.find(": error: ") == std::string::npos)
      other_lines += line + "\n";
    else if (line.compare(0, captured_cut.size(), captured_cut) == 0)
      cut_lines += line + "\n";
    else
      testbench_lines += line + "\n";
  }
  ASSERT_FALSE(cut_lines.empty());
  ASSERT_FALSE(testbench_lines.empty());
  for (bool cut_first : {true, false}) {
    report(std::string("errors of both files, the cut's ") + (cut_first ? "first" : "second"));
    std::string output = other_lines + (cut_first ? cut_lines + testbench_lines : testbench_lines + cut_lines);
    IcarusErrors errors = classify_iverilog(output, captured_cut);
    EXPECT_FALSE(errors.cut_only);
    EXPECT_EQ(errors.files.size(), 2u);
    EXPECT_EQ(errors.messages, unbound_messages);
  }
}

TEST(PlaybackIcarusOutput, ALineThatNamesNoFileIsNoFailureOfTheCut) {
  report("the cut's errors and a line that names no file");
  IcarusErrors errors =
      classify_iverilog(read_case("playback/cut_unbound.txt") + "Segmentation fault\n", captured_cut);
  EXPECT_FALSE(errors.cut_only);
  EXPECT_EQ(errors.unplaced, std::vector<std::string>{"Segmentation fault"});

  report("captured iverilog output with no cut on disk");
  errors = classify_iverilog(read_case("playback/cut_missing.txt"), captured_cut);
  EXPECT_FALSE(errors.cut_only);
  EXPECT_FALSE(errors.unplaced.empty());

  report("no output, and the expected warnings alone");
  EXPECT_FALSE(classify_iverilog("", captured_cut).cut_only);
  EXPECT_FALSE(classify_iverilog(captured_cut + ":64: warning: Choosing typ expression.\n", captured_cut).cut_only);
}

TEST(PlaybackMissRow, ARowHoldingEveryMessageListsTheMiss) {
  report("row holding both messages, with blanks doubled");
  EXPECT_TRUE(messages_missing_from(unbound_reason, unbound_messages).empty());
  std::string doubled = "Icarus:  Unable to bind  wire/reg/memory `NO_SUCH_INSTANCE.NET' in `tb.gpiov2'\t"
                        "Unable to elaborate r-value:   NO_SUCH_INSTANCE.NET  ";
  EXPECT_TRUE(messages_missing_from(doubled, unbound_messages).empty());

  IcarusErrors errors = classify_iverilog(read_case("playback/cut_unbound.txt"), captured_cut);
  EXPECT_EQ(miss_row_problem(errors, {unbound_reason}, pad), "");
}

TEST(PlaybackMissRow, ARowForAnotherErrorFails) {
  IcarusErrors errors = classify_iverilog(read_case("playback/cut_unbound.txt"), captured_cut);

  report("row written for OTHER_INSTANCE.NET");
  EXPECT_EQ(messages_missing_from(other_reason, unbound_messages), unbound_messages);
  std::string problem = miss_row_problem(errors, {other_reason}, pad);
  report(problem);
  EXPECT_NE(problem.find("does not hold Icarus's error"), std::string::npos);
  EXPECT_NE(problem.find(unbound_messages[0]), std::string::npos);

  report("row written for the testbench's error at tb.v:66");
  EXPECT_NE(miss_row_problem(errors, {"Unable to bind wire/reg/memory `tb.NOPE.X' in `tb'"}, pad), "");

  // A row holding one of the two messages, each in turn
  for (std::size_t held = 0; held < 2; ++held) {
    report("row holding only message " + std::to_string(held + 1) + " of 2");
    std::vector<std::string> missing = messages_missing_from(unbound_messages[held], unbound_messages);
    EXPECT_EQ(missing, std::vector<std::string>{unbound_messages[1 - held]});
    EXPECT_NE(miss_row_problem(errors, {unbound_messages[held]}, pad), "");
  }
}

TEST(PlaybackMissRow, NoRowAnEmptyRowOrTwoRowsFail) {
  IcarusErrors errors = classify_iverilog(read_case("playback/cut_unbound.txt"), captured_cut);

  report("no row");
  std::string problem = miss_row_problem(errors, {}, pad);
  report(problem);
  EXPECT_NE(problem.find("no row miss:playback:" + pad), std::string::npos);
  EXPECT_NE(problem.find(unbound_messages[1]), std::string::npos);

  report("a row with no reason");
  EXPECT_NE(miss_row_problem(errors, {""}, pad), "");

  report("two rows of the pad, both holding the error");
  EXPECT_NE(miss_row_problem(errors, {unbound_reason, unbound_reason}, pad).find("2 rows"), std::string::npos);
}

TEST(PlaybackMissRow, ReadsTheRowsOfThePadOnly) {
  verilog::testing::TemporaryFolder folder;
  std::string pending = (folder.path() / "pending").string();
  std::ofstream(pending) << "miss:*   a test case that misses\n"
                         << "miss:playback:" << pad << "_other   " << other_reason << "\n"
                         << "miss:playback:" << pad << "   " << unbound_reason << "\n"
                         << "spec:later:sram_specify   a later release\n";
  report("pending list with the pad's row among others");
  std::vector<std::string> reasons = miss_reasons(pending, pad);
  ASSERT_EQ(reasons.size(), 1u);
  EXPECT_TRUE(messages_missing_from(reasons[0], unbound_messages).empty()) << reasons[0];
  EXPECT_TRUE(miss_reasons(pending, pad + "_third").empty());

  report("no pending list");
  EXPECT_THROW(miss_reasons((folder.path() / "no_such_pending").string(), pad), PlaybackError);
}

std::string read_text(const fs::path& path) {
  std::ifstream in(path);
  if (!in) throw std::runtime_error("cannot read " + path.string());
  std::ostringstream text;
  text << in.rdbuf();
  return text.str();
}

// Text with a line put in before its last endmodule
std::string with_line_at_end(const std::string& text, const std::string& line) {
  std::size_t end = text.rfind("endmodule");
  if (end == std::string::npos) throw std::runtime_error("no endmodule");
  return std::string(text).insert(end, line + "\n");
}

// Playback of the case SDF and library in a temporary folder, with a copy of the committed template
class PlaybackIcarus : public ::testing::Test {
 protected:
  void SetUp() override {
    ASSERT_TRUE(std::getenv("PDK_ROOT")) << "the playback needs the kit under PDK_ROOT";
    setup = default_setup(pad, "tt_tt_025C_1v80_3v30");
    setup.project_root = folder.path().string();
    setup.cut_path = (folder.path() / (pad + ".v")).string();
    setup.run_folder = (folder.path() / "run").string();
    setup.sdf_path = case_path("playback_gpiov2.sdf");
    setup.library_path = case_path("playback_gpiov2.lib");
    setup.pending_path = (folder.path() / "pending").string();
    fs::create_directories(folder.path() / "playback");
    template_text = read_text(fs::path(VETRACE_SOURCE_DIR) / "playback" / ("tb_" + pad + ".v"));
    write_template(template_text);
  }

  void write_template(const std::string& text) {
    std::ofstream(folder.path() / "playback" / ("tb_" + pad + ".v")) << text;
  }

  // Cuts the kit module and adds a line to the cut
  void cut_with_line(const std::string& line) {
    cut(setup, std::cout);
    std::string cut_text = with_line_at_end(read_text(setup.cut_path), line);
    std::ofstream(setup.cut_path) << cut_text;
    setup.cut = false;
  }

  void write_pending(const std::string& rows) { std::ofstream(setup.pending_path) << rows; }

  // Runs the command, shows its output and keeps it in output
  int run_command() {
    std::ostringstream text;
    int code = run_playback(setup, text);
    output = text.str();
    std::cout << output << std::flush;
    return code;
  }

  bool output_has(const std::string& text) const { return output.find(text) != std::string::npos; }

  verilog::testing::TemporaryFolder folder;
  PlaybackSetup setup;
  std::string template_text;
  std::string output;
};

// Whole playback on the kit model: the case SDF carries both modes with COND, the case library the measured values
TEST_F(PlaybackIcarus, LandsEveryEdgeOfTheKitModel) {
  // Refuse to play before the cut
  EXPECT_THROW(play(setup, std::cout), PlaybackError);

  report("cut and play both modes in Icarus");
  cut(setup, std::cout);
  PlaybackResult result = play(setup, std::cout);
  EXPECT_EQ(result.outcome, Outcome::pass);

  // Played-back delays, in the order the testbench drives them: Z0 01 1Z Z1 10 0Z
  const std::vector<std::vector<double>> expected = {{6.666, 1.111, 5.555, 4.444, 2.222, 3.333},
                                                     {6.789, 1.234, 5.678, 4.567, 2.345, 3.456}};
  ASSERT_EQ(result.modes.size(), 2u);
  for (std::size_t m = 0; m < 2; ++m) {
    const ModeResult& mode = result.modes[m];
    EXPECT_TRUE(mode.pass()) << mode.error;
    ASSERT_EQ(mode.judgement.edges.size(), 6u);
    for (std::size_t k = 0; k < 6; ++k) {
      const EdgeResult& edge = mode.judgement.edges[k];
      EXPECT_EQ(edge.played, driven_edges[k]);
      EXPECT_NEAR(edge.delay_ns, expected[m][k], 1e-6) << mode.mode.name() << " " << edge.message;
    }
  }

  report("the command with an empty pending list");
  setup.cut = false;
  write_pending("");
  EXPECT_EQ(run_command(), 0);
  EXPECT_TRUE(output_has(": pass\n"));

  report("a row left in the pending list once every mode plays");
  write_pending("miss:playback:" + pad + "   " + unbound_reason + "\n");
  EXPECT_EQ(run_command(), 1);
  EXPECT_TRUE(output_has("yet no mode fails on the cut; drop the row"));

  report("no pending list, which a clean run reads too");
  setup.pending_path = (folder.path() / "no_such_pending").string();
  EXPECT_EQ(run_command(), 1);
  EXPECT_TRUE(output_has("cannot read the pending list"));
}

TEST_F(PlaybackIcarus, ACutThatDoesNotElaborateNeedsARowHoldingItsError) {
  report("play a cut with a net Icarus cannot bind");
  cut_with_line("assign IN = NO_SUCH_INSTANCE.NET;");
  PlaybackResult miss = play(setup, std::cout);
  EXPECT_EQ(miss.outcome, Outcome::not_elaborated);
  ASSERT_EQ(miss.modes.size(), 2u);
  for (const ModeResult& mode : miss.modes) {
    EXPECT_TRUE(mode.cut_failed()) << mode.error;
    EXPECT_EQ(mode.icarus.messages, unbound_messages);
  }

  report("row holding the error: a listed miss");
  write_pending("miss:playback:" + pad + "   " + unbound_reason + "\n");
  EXPECT_EQ(run_command(), 0);
  EXPECT_TRUE(output_has(": pass, 2 of 2 modes a listed miss"));

  report("row written for another error");
  write_pending("miss:playback:" + pad + "   " + other_reason + "\n");
  EXPECT_EQ(run_command(), 1);
  EXPECT_TRUE(output_has("does not hold Icarus's error\n  " + unbound_messages[0]));

  report("row of another pad only");
  write_pending("miss:playback:" + pad + "_other   " + unbound_reason + "\n");
  EXPECT_EQ(run_command(), 1);
  EXPECT_TRUE(output_has("no row miss:playback:" + pad + ";"));

  report("no pending list");
  setup.pending_path = (folder.path() / "no_such_pending").string();
  EXPECT_EQ(run_command(), 1);
  EXPECT_TRUE(output_has("cannot read the pending list"));
}

TEST_F(PlaybackIcarus, ATestbenchErrorFailsWithTheRowPresent) {
  report("template with a net Icarus cannot bind, and rows naming the cut's error and the testbench's");
  write_template(with_line_at_end(template_text, "  wire probe = tb.NO_SUCH_INSTANCE.NET;"));
  write_pending("miss:playback:" + pad + "   " + unbound_reason +
                "; Unable to bind wire/reg/memory `tb.NO_SUCH_INSTANCE.NET' in `tb'; "
                "Unable to elaborate r-value: tb.NO_SUCH_INSTANCE.NET\n");
  cut(setup, std::cout);
  setup.cut = false;
  PlaybackResult result = play(setup, std::cout);
  EXPECT_EQ(result.outcome, Outcome::fail);
  ASSERT_EQ(result.modes.size(), 2u);
  for (const ModeResult& mode : result.modes) {
    EXPECT_TRUE(mode.compile_failed);
    EXPECT_FALSE(mode.cut_failed());
    EXPECT_NE(mode.error.find("tb.v:"), std::string::npos) << mode.error;
  }
  EXPECT_EQ(run_command(), 1);
  EXPECT_TRUE(output_has("mode DM=110 SLOW=0: FAILED: iverilog failed (exit 2) on "));
  EXPECT_TRUE(output_has("mode DM=110 SLOW=1: FAILED: iverilog failed (exit 2) on "));
  EXPECT_FALSE(output_has("listed miss"));
}

TEST_F(PlaybackIcarus, TheSecondModePlaysAfterTheFirstFails) {
  report("testbench that does not elaborate in SLOW=0 only");
  write_template(with_line_at_end(
      template_text, "  if (@SLOW@ == 0) begin : broken\n    wire probe = tb.NO_SUCH_INSTANCE.NET;\n  end"));
  cut(setup, std::cout);
  setup.cut = false;
  PlaybackResult result = play(setup, std::cout);
  EXPECT_EQ(result.outcome, Outcome::fail);
  ASSERT_EQ(result.modes.size(), 2u);
  EXPECT_TRUE(result.modes[0].compile_failed);
  EXPECT_FALSE(result.modes[0].cut_failed());
  EXPECT_TRUE(result.modes[1].pass()) << result.modes[1].error;
  EXPECT_EQ(result.modes[1].judgement.edges.size(), 6u);
  write_pending("miss:playback:" + pad + "   Unable to bind wire/reg/memory `tb.NO_SUCH_INSTANCE.NET' in `tb.broken'; "
                "Unable to elaborate r-value: tb.NO_SUCH_INSTANCE.NET\n");
  EXPECT_EQ(run_command(), 1);
  EXPECT_TRUE(output_has("mode DM=110 SLOW=0: FAILED: iverilog failed (exit 2) on "));
  EXPECT_TRUE(output_has("mode DM=110 SLOW=1: pass"));

  report("cut that does not elaborate in SLOW=0 only, a listed miss");
  write_template(with_line_at_end(template_text, "  if (@SLOW@ == 1) begin : slow_only\n    wire net = 1'b0;\n  end"));
  cut_with_line("wire probe = tb.slow_only.net;");
  result = play(setup, std::cout);
  EXPECT_EQ(result.outcome, Outcome::not_elaborated);
  ASSERT_EQ(result.modes.size(), 2u);
  EXPECT_TRUE(result.modes[0].cut_failed()) << result.modes[0].error;
  ASSERT_FALSE(result.modes[0].icarus.messages.empty());
  EXPECT_TRUE(result.modes[1].pass()) << result.modes[1].error;
  std::string reason;
  for (const std::string& message : result.modes[0].icarus.messages) reason += message + "; ";
  report("row: " + reason);
  EXPECT_NE(reason.find("tb.slow_only.net"), std::string::npos);
  write_pending("miss:playback:" + pad + "   " + reason + "\n");
  EXPECT_EQ(run_command(), 0);
  EXPECT_TRUE(output_has("mode DM=110 SLOW=1: pass"));
  EXPECT_TRUE(output_has(": pass, 1 of 2 modes a listed miss"));

  report("the same with a row written for another error");
  write_pending("miss:playback:" + pad + "   " + unbound_reason + "\n");
  EXPECT_EQ(run_command(), 1);
  EXPECT_TRUE(output_has("does not hold Icarus's error"));
}

}  // namespace
