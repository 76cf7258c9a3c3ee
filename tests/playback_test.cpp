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

// Whole playback on the kit model: the case SDF carries both modes with COND, the case library the measured values
TEST(PlaybackIcarus, LandsEveryEdgeOfTheKitModel) {
  ASSERT_TRUE(std::getenv("PDK_ROOT")) << "the playback needs the kit under PDK_ROOT";
  verilog::testing::TemporaryFolder folder;
  PlaybackSetup setup = default_setup("sky130_fd_io__top_gpiov2", "tt_tt_025C_1v80_3v30");
  setup.project_root = VETRACE_SOURCE_DIR;
  setup.cut_path = (folder.path() / "sky130_fd_io__top_gpiov2.v").string();
  setup.run_folder = (folder.path() / "run").string();
  setup.sdf_path = case_path("playback_gpiov2.sdf");
  setup.library_path = case_path("playback_gpiov2.lib");

  // Refuse to play before the cut
  EXPECT_THROW(play(setup, std::cout), PlaybackError);

  report("cut and play both modes in Icarus");
  cut(setup, std::cout);
  PlaybackResult result = play(setup, std::cout);
  EXPECT_EQ(result.outcome, Outcome::pass) << result.icarus_error;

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

  // Plant a net Icarus cannot bind in the existing cut and play it again without cutting
  report("play a cut that Icarus cannot elaborate");
  {
    std::ifstream in(setup.cut_path);
    std::ostringstream text;
    text << in.rdbuf();
    std::string cut_text = text.str();
    std::size_t end = cut_text.rfind("endmodule");
    ASSERT_NE(end, std::string::npos);
    cut_text.insert(end, "assign IN = NO_SUCH_INSTANCE.NET;\n");
    std::ofstream(setup.cut_path) << cut_text;
  }
  PlaybackResult miss = play(setup, std::cout);
  EXPECT_EQ(miss.outcome, Outcome::not_elaborated);
  EXPECT_NE(miss.icarus_error.find("NO_SUCH_INSTANCE.NET"), std::string::npos) << miss.icarus_error;

  // Pass the command only with the pad a listed miss
  report("the same cut with and without its row in a pending list");
  setup.cut = false;
  setup.pending_path = (folder.path() / "pending").string();
  std::ofstream(setup.pending_path) << "miss:playback:sky130_fd_io__top_gpiov2_other   another pad\n";
  EXPECT_EQ(run_playback(setup, std::cout), 1);
  std::ofstream(setup.pending_path) << "miss:playback:sky130_fd_io__top_gpiov2   Icarus cannot elaborate it\n";
  EXPECT_EQ(run_playback(setup, std::cout), 0);
  setup.pending_path = (folder.path() / "no_such_pending").string();
  EXPECT_EQ(run_playback(setup, std::cout), 1);
}

}  // namespace
