// Timed path tests
#include <gtest/gtest.h>

#include <cmath>
#include <iostream>
#include <stdexcept>
#include <string>

#include "characterise/deck.h"
#include "files/files.h"
#include "pad/pad.h"
#include "liberty/reader.h"
#include "sta/timed_path.h"
#include "test_text.h"

using vetrace::sta::StaSection;
using vetrace::testing::replaced;

namespace {

const std::string cell = "sky130_fd_io__top_gpiov2";
const std::string mode_when =
    "!OE_N & DM[2] & DM[1] & !DM[0] & !SLOW & ENABLE_H & HLD_H_N & ENABLE_VDDA_H & !ENABLE_INP_H & "
    "!ENABLE_VSWITCH_H & ENABLE_VDDIO & !INP_DIS & !HLD_OVR & !IB_MODE_SEL & !VTRIP_SEL & !ANALOG_EN & "
    "!ANALOG_POL & !ANALOG_SEL";

void report(const std::string& message) { std::cout << "[timed_path] " << message << std::endl; }

std::string captured() {
  return vetrace::files::read_text(std::string(VETRACE_TEST_DIR) + "/cases/timed_path/opensta.txt");
}

vetrace::liberty::Group sample_library() {
  return vetrace::liberty::parse_file(std::string(VETRACE_TEST_DIR) +
                                      "/../lib/tt_tt_025C_1v80_3v30/sky130_fd_io__top_gpiov2.lib");
}

vetrace::liberty::Group buffer_library() {
  return vetrace::liberty::parse_file(vetrace::characterise::pdk_root() +
                                      "/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib");
}

// The captured report from the line of one section marker to the next
std::string without_section(const std::string& text, const std::string& marker) {
  std::size_t start = text.find(marker);
  if (start == std::string::npos) throw std::logic_error("no " + marker);
  std::size_t end = text.find("timed_path: ", start + marker.size());
  return text.substr(0, start) + text.substr(end);
}

}  // namespace

TEST(TimedPathReport, CapturedReportGivesEverySection) {
  report("four sections of the captured OpenSTA report");
  auto sections = vetrace::sta::read_timed_path_report(captured());
  ASSERT_EQ(sections.size(), 4u);

  // Check each arrival, its stages and the PAD edge
  const StaSection& rise = vetrace::sta::find_section(sections, "rise", 0.01);
  EXPECT_DOUBLE_EQ(rise.arrival_ns, 1.9474);
  EXPECT_DOUBLE_EQ(rise.buffer_delay_ns, 0.1455);
  EXPECT_DOUBLE_EQ(rise.buffer_slew_ns, 0.0699);
  EXPECT_DOUBLE_EQ(rise.pad_delay_ns, 1.8019);
  EXPECT_DOUBLE_EQ(rise.pad_load_pf, 0.6447);
  EXPECT_EQ(rise.pad_edge, "^");
  const StaSection& fall = vetrace::sta::find_section(sections, "fall", 30);
  EXPECT_DOUBLE_EQ(fall.arrival_ns, 5.4112);
  EXPECT_DOUBLE_EQ(fall.pad_load_pf, 30.6347);
  EXPECT_EQ(fall.pad_edge, "v");
  EXPECT_DOUBLE_EQ(vetrace::sta::find_section(sections, "fall", 0.01).arrival_ns, 2.0038);
  EXPECT_DOUBLE_EQ(vetrace::sta::find_section(sections, "rise", 30).arrival_ns, 4.7102);
}

TEST(TimedPathReport, MissingSectionFails) {
  report("the report without its section rise 30");
  auto sections = vetrace::sta::read_timed_path_report(without_section(captured(), "timed_path: section rise 30"));
  EXPECT_EQ(sections.size(), 3u);
  EXPECT_THROW(vetrace::sta::find_section(sections, "rise", 30), std::runtime_error);
}

TEST(TimedPathReport, BrokenReportsFail) {
  std::string text = captured();
  const std::string arrival = "                                 1.9474   data arrival time\n";

  report("no done marker, a warning, a garbled arrival, a section without arrival, a repeated section");
  EXPECT_THROW(vetrace::sta::read_timed_path_report(replaced(text, "timed_path: done", "")), std::runtime_error);
  EXPECT_THROW(vetrace::sta::read_timed_path_report(
                   replaced(text, "timed_path: link timed_path", "Warning: timed_path.v line 3, module not found")),
               std::runtime_error);
  EXPECT_THROW(vetrace::sta::read_timed_path_report(replaced(text, "1.9474   data arrival", "1.94x4   data arrival")),
               std::runtime_error);
  EXPECT_THROW(vetrace::sta::read_timed_path_report(replaced(text, arrival, "")), std::runtime_error);
  EXPECT_THROW(vetrace::sta::read_timed_path_report(
                   replaced(text, "timed_path: section fall 0.01", "timed_path: section rise 0.01")),
               std::runtime_error);
  EXPECT_THROW(vetrace::sta::read_timed_path_report(
                   replaced(text, "timed_path: section fall 0.01", "timed_path: section sideways 0.01")),
               std::runtime_error);
  EXPECT_THROW(vetrace::sta::read_timed_path_report(replaced(text, "^ gpiov2/PAD", "? gpiov2/PAD")),
               std::runtime_error);
  EXPECT_THROW(vetrace::sta::read_timed_path_report(replaced(text, "timed_path: link", std::string(1001, 'x'))),
               std::runtime_error);
  EXPECT_THROW(vetrace::sta::read_timed_path_report(""), std::runtime_error);
}

TEST(TimedPathBound, JustPastTenPercentFails) {
  report("OpenSTA 10 percent from ngspice on either side, and a run that gave nothing");
  EXPECT_TRUE(vetrace::sta::within_timed_path_bound(2.1998, 2.0));
  EXPECT_FALSE(vetrace::sta::within_timed_path_bound(2.2002, 2.0));
  EXPECT_TRUE(vetrace::sta::within_timed_path_bound(1.8002, 2.0));
  EXPECT_FALSE(vetrace::sta::within_timed_path_bound(1.7998, 2.0));
  EXPECT_FALSE(vetrace::sta::within_timed_path_bound(2.0, 0));
  EXPECT_FALSE(vetrace::sta::within_timed_path_bound(NAN, 2.0));
  EXPECT_FALSE(vetrace::sta::within_timed_path_bound(2.0, NAN));
}

TEST(TimedPathBound, JustPastHalfAPercentOfTheHandSumFails) {
  report("OpenSTA 0.5 percent from the hand sum on either side");
  EXPECT_TRUE(vetrace::sta::within_hand_bound(2.0099, 2.0));
  EXPECT_FALSE(vetrace::sta::within_hand_bound(2.0101, 2.0));
  EXPECT_TRUE(vetrace::sta::within_hand_bound(1.9901, 2.0));
  EXPECT_FALSE(vetrace::sta::within_hand_bound(1.9899, 2.0));
  EXPECT_FALSE(vetrace::sta::within_hand_bound(2.0, 0));
}

TEST(TimedPathHand, SumOfTheTwoArcsAgreesWithOpenSta) {
  auto pad = sample_library();
  auto buffer = buffer_library();
  auto sections = vetrace::sta::read_timed_path_report(captured());

  // Sum each edge and load by hand, the heavy load between index_2 points in the last interval
  for (double load : {0.01, 30.0}) {
    for (bool rising : {true, false}) {
      auto hand = vetrace::sta::hand_path_delay(buffer, pad, cell, mode_when, rising, 0.1, load);
      const StaSection& section = vetrace::sta::find_section(sections, rising ? "rise" : "fall", load);
      report(std::string(rising ? "rise" : "fall") + " at " + std::to_string(load) + " pF: hand " +
             std::to_string(hand.path_ns) + " ns, OpenSTA " + std::to_string(section.arrival_ns) + " ns");
      EXPECT_TRUE(vetrace::sta::within_hand_bound(section.arrival_ns, hand.path_ns));
      EXPECT_NEAR(hand.buffer_slew_ns, section.buffer_slew_ns, 0.0001);
      EXPECT_NEAR(hand.total_load_pf, section.pad_load_pf, 0.0001);
    }
  }

  // Show that a swapped edge or a doubled stage falls outside the bound
  auto rise = vetrace::sta::hand_path_delay(buffer, pad, cell, mode_when, true, 0.1, 0.01);
  auto fall = vetrace::sta::hand_path_delay(buffer, pad, cell, mode_when, false, 0.1, 0.01);
  EXPECT_FALSE(vetrace::sta::within_hand_bound(vetrace::sta::find_section(sections, "rise", 0.01).arrival_ns,
                                               fall.path_ns));
  EXPECT_FALSE(vetrace::sta::within_hand_bound(vetrace::sta::find_section(sections, "fall", 0.01).arrival_ns,
                                               rise.path_ns));
  EXPECT_FALSE(vetrace::sta::within_hand_bound(rise.path_ns + rise.buffer_delay_ns, rise.path_ns));
}

TEST(TimedPathHand, WrongArcOrCellFails) {
  auto pad = sample_library();
  auto buffer = buffer_library();
  report("a when that no arc has, the buffer library as the pad's, a load past the grid");
  EXPECT_THROW(vetrace::sta::hand_path_delay(buffer, pad, cell, "!OE_N & SLOW", true, 0.1, 0.01),
               std::runtime_error);
  EXPECT_THROW(vetrace::sta::hand_path_delay(buffer, buffer, cell, mode_when, true, 0.1, 0.01), std::runtime_error);
  EXPECT_THROW(vetrace::sta::hand_path_delay(buffer, pad, cell, mode_when, true, 0.1, 60), std::out_of_range);
}

TEST(TimedPathCorner, BufferCornerOfAPadCorner) {
  report("the sky130_fd_sc_hd corner of each pad corner, and names that do not read");
  EXPECT_EQ(vetrace::sta::buffer_corner_of("tt_tt_025C_1v80_3v30"), "tt_025C_1v80");
  EXPECT_EQ(vetrace::sta::buffer_corner_of("ss_ss_100C_1v60_3v00"), "ss_100C_1v60");
  EXPECT_THROW(vetrace::sta::buffer_corner_of("nokit"), std::runtime_error);
  EXPECT_THROW(vetrace::sta::buffer_corner_of("tt_ss_025C_1v80_3v30"), std::runtime_error);
}

TEST(TimedPathLibrary, LibraryOfTwoModesIsRefused) {
  report("the CI sample has one data arc, the full library's SLOW = 0 and 1 give two");
  EXPECT_NO_THROW(vetrace::sta::require_one_data_arc(sample_library(), cell));
  auto full = vetrace::liberty::parse_file(std::string(VETRACE_TEST_DIR) +
                                           "/../lib/full/tt_tt_025C_1v80_3v30/sky130_fd_io__top_gpiov2.lib");
  EXPECT_THROW(vetrace::sta::require_one_data_arc(full, cell), std::runtime_error);
  EXPECT_THROW(vetrace::sta::require_one_data_arc(sample_library(), "nokit_pad"), std::runtime_error);
}
