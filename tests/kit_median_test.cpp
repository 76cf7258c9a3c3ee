// Kit-median gate tests
#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "liberty/reader.h"
#include "report/kit_median.h"
#include "test_text.h"
#include "files/files.h"

using vetrace::liberty::Group;
using vetrace::liberty::parse_file;
using vetrace::liberty::parse_text;
using vetrace::report::ArcTypeMedian;
using vetrace::report::BoardLoadResult;
using vetrace::report::GateVerdict;
using vetrace::report::MedianResult;
using vetrace::report::NotCompared;
using vetrace::report::PointError;
using vetrace::report::board_load_median;
using vetrace::report::kit_median;
using vetrace::report::median;
using vetrace::report::median_gate;

using vetrace::testing::error_of;

namespace {

std::string case_path(const std::string& name) { return std::string(VETRACE_TEST_DIR) + "/cases/" + name; }

void report(const std::string& message) { std::cout << "[kit_median] " << message << std::endl; }

std::string kit_path() {
  const char* root = std::getenv("PDK_ROOT");
  if (!root) return "";
  return std::string(root) +
         "/sky130A/libs.ref/sky130_fd_io/lib/sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30.lib";
}



// Text with every `from` replaced by `to`
std::string replaced(std::string text, const std::string& from, const std::string& to) {
  for (size_t at = text.find(from); at != std::string::npos; at = text.find(from, at + to.size()))
    text.replace(at, from.size(), to);
  return text;
}

// The one point of a result at the given table and indexes
const PointError& point_at(const std::vector<PointError>& points, const std::string& table, double x1, double x2) {
  for (const auto& point : points)
    if (point.table == table && point.index_1 == x1 && point.index_2 == x2) return point;
  throw std::runtime_error("no " + table + " point at the given indexes");
}

// A library of one cell "small_pad" whose PAD pin holds the given timing groups and capacitance, if any
Group pad_library(const std::string& name, const std::string& timings, const std::string& capacitance = "") {
  std::string text = "library (\"" + name + R"(") {
  lu_table_template ("del_1_2_2") {
    variable_1 : "input_net_transition";
    index_1("1, 2");
    variable_2 : "total_output_net_capacitance";
    index_2("1, 2");
  }
  cell ("small_pad") {
    pin (PAD) {
      direction : "inout";
)" + (capacitance.empty() ? "" : "      capacitance : " + capacitance + ";\n") + timings + R"(
    }
  }
})";
  return parse_text(text, name);
}

// A 2x2 table of the given type, every value `value`
std::string table(const std::string& type, double value) {
  std::string v = std::to_string(value);
  return "        " + type + " (\"del_1_2_2\") {\n"
         "          index_1(\"0.01, 1.5\");\n          index_2(\"1.1, 15.6\");\n"
         "          values(\"" + v + ", " + v + "\", \"" + v + ", " + v + "\");\n        }\n";
}

// A data-to-pad timing group with all four tables but `left_out`, every value `value`
std::string timing(const std::string& when, double value, const std::string& left_out = "") {
  std::string tables;
  for (const char* type : {"cell_rise", "rise_transition", "cell_fall", "fall_transition"})
    if (type != left_out) tables += table(type, value);
  return "      timing () {\n        related_pin : \"OUT\";\n        timing_type : combinational;\n"
         "        when : \"" + when + "\";\n" + tables + "      }\n";
}

const std::string data_mode = "!OE_N & DM[2] & DM[1] & !DM[0] & !SLOW";
const std::string written_mode = data_mode + " & ENABLE_H & !HLD_OVR";

// OE_N arcs carry every mode term but OE_N; the kit's carry the four mode literals
const std::string enable_mode = "DM[2] & DM[1] & !DM[0] & !SLOW";
const std::string tristate_mode = enable_mode + " & ENABLE_H & HLD_H_N & !HLD_OVR";
const std::string enable_arc = "PAD<-OE_N three_state_enable " + tristate_mode;
const std::string disable_arc = "PAD<-OE_N three_state_disable " + tristate_mode;

// The one point of the named arc at the given table and indexes
const PointError& arc_point(const std::vector<PointError>& points, const std::string& arc, const std::string& table,
                            double x1, double x2) {
  for (const auto& point : points)
    if (point.arc == arc && point.table == table && point.index_1 == x1 && point.index_2 == x2) return point;
  throw std::runtime_error("no " + table + " point of " + arc + " at the given indexes");
}

// The one compared point of a 1-D disable table at index_1 x1
const PointError& disable_point(const std::vector<PointError>& points, const std::string& table, double x1) {
  for (const auto& point : points)
    if (point.timing_type == "three_state_disable" && point.table == table && point.index_1 == x1) return point;
  throw std::runtime_error("no disable " + table + " point at index_1 " + std::to_string(x1));
}

const ArcTypeMedian& arc_type(const MedianResult& result, const std::string& timing_type) {
  for (const auto& entry : result.by_arc_type)
    if (entry.timing_type == timing_type) return entry;
  throw std::runtime_error("no arc type " + timing_type + " in the result");
}

// A library of cell "small_pad" with a 2x2 and a 1-D template, PAD holding the given timing groups
Group tristate_library(const std::string& name, const std::string& timings) {
  std::string text = "library (\"" + name + R"(") {
  lu_table_template ("del_1_2_2") {
    variable_1 : "input_net_transition";
    index_1("1, 2");
    variable_2 : "total_output_net_capacitance";
    index_2("1, 2");
  }
  lu_table_template ("vetrace_delay_3") {
    variable_1 : "input_net_transition";
    index_1("1, 2, 3");
  }
  cell ("small_pad") {
    pin (PAD) {
      direction : "inout";
)" + timings + R"(
    }
  }
})";
  return parse_text(text, name);
}

// A 1-D table at index_1 0.01, 0.75 and 1.5
std::string table_1d(const std::string& type, const std::string& values) {
  return "        " + type + " (\"vetrace_delay_3\") {\n          index_1(\"0.01, 0.75, 1.5\");\n"
         "          values(\"" + values + "\");\n        }\n";
}

std::string scalar_table(const std::string& type, const std::string& value) {
  return "        " + type + " (scalar) {\n          values(\"" + value + "\");\n        }\n";
}

// All four 2x2 tables, every value `value`
std::string four_tables(double value) {
  return table("cell_rise", value) + table("rise_transition", value) + table("cell_fall", value) +
         table("fall_transition", value);
}

// An OE_N-to-pad timing group of the given type holding `tables`
std::string oe_timing(const std::string& type, const std::string& when, const std::string& tables) {
  return "      timing () {\n        related_pin : \"OE_N\";\n        timing_type : " + type + ";\n"
         "        when : \"" + when + "\";\n" + tables + "      }\n";
}

// The kit's disable arc: flat 2x2 delays of `delay` and slews of a scalar 0
std::string kit_disable(double delay) {
  return oe_timing("three_state_disable", enable_mode,
                   table("cell_rise", delay) + scalar_table("rise_transition", "0.0000000") +
                       table("cell_fall", delay) + scalar_table("fall_transition", "0.0000000"));
}

}  // namespace

// Median

TEST(KitMedian, MedianOfOddCount) {
  EXPECT_EQ(median({3, 1, 2}), 2);
  EXPECT_EQ(median({7}), 7);
  report("odd-count median");
}

TEST(KitMedian, MedianOfEvenCount) {
  EXPECT_EQ(median({4, 1, 3, 2}), 2.5);
  EXPECT_EQ(median({10, 20}), 15);
  EXPECT_THROW(median({}), std::invalid_argument);
  report("even-count median");
}

TEST(KitMedian, UnequalErrorsInBothOrdersGiveSameMedian) {
  EXPECT_EQ(median({5, 30, 12}), median({30, 12, 5}));

  // Two arcs off by 10 and 40 percent, declared in either order
  Group kit = pad_library("kit", timing(data_mode, 2.0) +
                                     timing("!OE_N & DM[2] & DM[1] & !DM[0] & SLOW", 4.0));
  std::string fast = timing(written_mode, 2.2);
  std::string slow = timing("!OE_N & DM[2] & DM[1] & !DM[0] & SLOW & ENABLE_H", 5.6);
  MedianResult fast_first = kit_median(pad_library("written", fast + slow), kit, "small_pad");
  MedianResult slow_first = kit_median(pad_library("written", slow + fast), kit, "small_pad");

  // Thirty-two points, sixteen at 10 and sixteen at 40 percent, so the median is (10 + 40) / 2
  EXPECT_NEAR(fast_first.median_abs_pct, 25, 1e-9);
  EXPECT_EQ(fast_first.median_abs_pct, slow_first.median_abs_pct);
  report("both declaration orders give median " + std::to_string(fast_first.median_abs_pct));
}

// Gate

TEST(KitMedian, JustPastLimitFails) {
  Group kit = parse_file(case_path("median_gate_kit.lib"));
  MedianResult result = kit_median(parse_file(case_path("median_gate_over.lib")), kit, "small_pad");
  ASSERT_EQ(result.points.size(), 16u);
  EXPECT_NEAR(result.median_abs_pct, 25.1, 1e-9);
  ASSERT_EQ(result.matched_kit_when.size(), 1u);
  EXPECT_EQ(result.matched_kit_when[0], data_mode);

  GateVerdict verdict = median_gate(result, 25);
  report(verdict.message);
  EXPECT_FALSE(verdict.pass);
}

TEST(KitMedian, JustUnderLimitPasses) {
  Group kit = parse_file(case_path("median_gate_kit.lib"));
  MedianResult result = kit_median(parse_file(case_path("median_gate_under.lib")), kit, "small_pad");
  ASSERT_EQ(result.points.size(), 16u);
  EXPECT_NEAR(result.median_abs_pct, 24.9, 1e-9);

  GateVerdict verdict = median_gate(result, 25);
  report(verdict.message);
  EXPECT_TRUE(verdict.pass);
}

TEST(KitMedian, ErrorIsSignedAgainstKit) {
  Group kit = parse_file(case_path("median_gate_kit.lib"));
  MedianResult result = kit_median(parse_file(case_path("median_gate_under.lib")), kit, "small_pad");
  ASSERT_EQ(result.points.size(), 16u);

  // Point (0.01, 1.1): written 2.2 against kit 2.0
  const auto& first = result.points[0];
  EXPECT_EQ(first.table, "cell_rise");
  EXPECT_EQ(first.index_1, 0.01);
  EXPECT_EQ(first.index_2, 1.1);
  EXPECT_NEAR(first.error_pct, 10, 1e-9);
  EXPECT_EQ(first.arc, "PAD<-OUT combinational " + written_mode);
  report("arc named " + first.arc);
}

// Matching

TEST(KitMedian, MissingKitTableThrows) {
  Group kit = pad_library("kit", timing(data_mode, 2.0, "cell_fall"));
  Group written = pad_library("written", timing(written_mode, 2.0));
  std::string message = error_of([&] { kit_median(written, kit, "small_pad"); });
  report("missing kit table: " + message);
  EXPECT_NE(message.find("cell_fall"), std::string::npos);
  EXPECT_NE(message.find("PAD<-OUT"), std::string::npos);
}

TEST(KitMedian, WrittenWhenWithoutKitMatchThrows) {
  Group kit = pad_library("kit", timing(data_mode, 2.0));
  Group written = pad_library("written", timing("!OE_N & !DM[2] & DM[1] & !DM[0] & !SLOW", 2.0));
  std::string message = error_of([&] { kit_median(written, kit, "small_pad"); });
  report("no kit when: " + message);
  EXPECT_NE(message.find("!OE_N & !DM[2] & DM[1] & !DM[0] & !SLOW"), std::string::npos);
  EXPECT_NE(message.find("no kit timing group"), std::string::npos);
}

TEST(KitMedian, KitWhenWithMostLiteralsIsPicked) {
  // The broad kit arc would show a 100 percent error, the narrow one 10 percent
  std::string broad = timing("!OE_N", 1.1);
  std::string narrow = timing(data_mode, 2.0);
  Group written = pad_library("written", timing(written_mode, 2.2));

  for (const auto& kit : {pad_library("broad_first", broad + narrow), pad_library("narrow_first", narrow + broad)}) {
    MedianResult result = kit_median(written, kit, "small_pad");
    ASSERT_EQ(result.matched_kit_when.size(), 1u);
    EXPECT_EQ(result.matched_kit_when[0], data_mode) << kit.args[0];
    EXPECT_NEAR(result.median_abs_pct, 10, 1e-9) << kit.args[0];
    report(kit.args[0] + ": matched " + result.matched_kit_when[0]);
  }
}

TEST(KitMedian, NoWrittenTablesThrows) {
  Group kit = pad_library("kit", timing(data_mode, 2.0));
  Group written = pad_library("written", "");
  std::string message = error_of([&] { kit_median(written, kit, "small_pad"); });
  report("nothing to judge: " + message);
  EXPECT_FALSE(message.empty());
}

TEST(KitMedian, WrittenPointOutsideKitRangeIsListed) {
  Group kit = pad_library("kit", timing(data_mode, 2.0));
  std::string wide = timing(written_mode, 2.0);
  wide = replaced(wide, "1.1, 15.6", "1.1, 16.0");
  MedianResult result = kit_median(pad_library("written", wide), kit, "small_pad");
  report("outside kit range: " + std::to_string(result.outside.size()) + " listed, " +
         std::to_string(result.points.size()) + " compared");
  ASSERT_FALSE(result.outside.empty());
  for (const auto& point : result.outside) EXPECT_DOUBLE_EQ(point.index_2, 16.0);
  for (const auto& point : result.points) EXPECT_LT(point.index_2, 16.0);
}

TEST(KitMedian, NoPointInsideKitRangeThrows) {
  Group kit = pad_library("kit", timing(data_mode, 2.0));
  std::string wide = timing(written_mode, 2.0);
  wide = replaced(wide, "1.1, 15.6", "16.0, 17.0");
  std::string message = error_of([&] { kit_median(pad_library("written", wide), kit, "small_pad"); });
  report("all outside: " + message);
  EXPECT_NE(message.find("inside the kit's index range"), std::string::npos);
}

TEST(KitMedian, ScalarTablesCompareAsOnePoint) {
  // Four scalar tables, each value given in table order
  auto scalar_timing = [](const std::string& when, const std::vector<std::string>& values) {
    std::string text = "      timing () {\n        related_pin : \"OE_N\";\n"
                       "        timing_type : three_state_disable;\n        when : \"" + when + "\";\n";
    const char* types[] = {"cell_rise", "rise_transition", "cell_fall", "fall_transition"};
    for (size_t k = 0; k < 4; ++k)
      text += "        " + std::string(types[k]) + " (scalar) {\n          values(\"" + values[k] + "\");\n"
              "        }\n";
    return text + "      }\n";
  };
  Group kit = pad_library("kit", scalar_timing("DM[2] & DM[1] & !DM[0] & !SLOW", {"0.5", "0.2", "0.6", "0.25"}));
  Group written = pad_library("written", scalar_timing("DM[2] & DM[1] & !DM[0] & !SLOW & ENABLE_H",
                                                       {"0.55", "0.23", "0.57", "0.2"}));

  // Errors +10, +15, -5 and -20 percent, one point per table
  MedianResult result = kit_median(written, kit, "small_pad");
  ASSERT_EQ(result.points.size(), 4u);
  const double expected[] = {10, 15, -5, -20};
  for (size_t k = 0; k < 4; ++k) EXPECT_NEAR(result.points[k].error_pct, expected[k], 1e-9) << result.points[k].table;
  EXPECT_NEAR(result.median_abs_pct, 12.5, 1e-9);
  EXPECT_EQ(result.points[0].arc, "PAD<-OE_N three_state_disable DM[2] & DM[1] & !DM[0] & !SLOW & ENABLE_H");
  report("four scalar tables compared as one point each, median " + std::to_string(result.median_abs_pct));
}

// Real kit

TEST(KitMedian, InterpolatesRealKitOffGrid) {
  std::string path = kit_path();
  ASSERT_FALSE(path.empty()) << "PDK_ROOT is not set; the kit's gpiov2 Liberty is needed";
  std::ifstream probe(path);
  ASSERT_TRUE(probe.good()) << "kit Liberty not found: " << path;
  Group kit = parse_file(path);

  // One written point at (0.01, 9.52106), halfway between the kit's index_2 3.46242 and 15.5797
  std::string written_text = R"(library ("written") {
  lu_table_template ("vetrace_1_1") {
    variable_1 : "input_net_transition";
    index_1("1");
    variable_2 : "total_output_net_capacitance";
    index_2("1");
  }
  cell ("sky130_fd_io__top_gpiov2") {
    pin (PAD) {
      timing () {
        related_pin : "OUT";
        timing_type : "combinational";
        when : "!OE_N & DM[2] & DM[1] & !DM[0] & !SLOW & ENABLE_H & ENABLE_VDDIO";
        cell_rise ("vetrace_1_1") {
          index_1("0.01");
          index_2("9.52106");
          values("4.5");
        }
        rise_transition ("vetrace_1_1") {
          index_1("0.01");
          index_2("9.52106");
          values("1.9");
        }
        cell_fall ("vetrace_1_1") {
          index_1("0.01");
          index_2("9.52106");
          values("4.1");
        }
        fall_transition ("vetrace_1_1") {
          index_1("0.01");
          index_2("9.52106");
          values("1.7");
        }
      }
    }
  }
})";
  MedianResult result = kit_median(parse_text(written_text, "written"), kit, "sky130_fd_io__top_gpiov2");
  ASSERT_EQ(result.points.size(), 4u);
  EXPECT_EQ(result.matched_kit_when.at(0), data_mode);
  const PointError& rise = point_at(result.points, "cell_rise", 0.01, 9.52106);

  // Kit cell_rise row index_1 0.01: 3.7187524 at 3.46242 pF and 4.8931601 at 15.5797 pF;
  // at the midpoint (3.7187524 + 4.8931601) / 2 = 4.30595625 ns
  EXPECT_NEAR(rise.kit, 4.30595625, 1e-9);

  // Written 4.5: (4.5 - 4.30595625) / 4.30595625 * 100 = 4.5064 percent
  EXPECT_NEAR(rise.error_pct, 4.5064, 1e-4);
  report("kit cell_rise at (0.01, 9.52106) = " + std::to_string(rise.kit));
}

// Four tables per arc

TEST(KitMedian, WrittenArcMissingATableThrows) {
  Group kit = pad_library("kit", timing(data_mode, 2.0));
  for (const char* type : {"cell_rise", "rise_transition", "cell_fall", "fall_transition"}) {
    Group written = pad_library("written", timing(written_mode, 2.2, type));
    std::string message = error_of([&] { kit_median(written, kit, "small_pad"); });
    report(std::string("without ") + type + ": " + message);
    EXPECT_NE(message.find("PAD<-OUT combinational " + written_mode), std::string::npos) << type;
    EXPECT_NE(message.find(std::string("lacks ") + type), std::string::npos) << type;
  }
}

TEST(KitMedian, SingleTableCasesAreRefused) {
  // The first gate cases hold cell_rise alone, in the written library and in the kit
  Group four_table_kit = parse_file(case_path("median_gate_kit.lib"));
  for (const char* name : {"median_over.lib", "median_under.lib"}) {
    std::string message = error_of([&] { kit_median(parse_file(case_path(name)), four_table_kit, "small_pad"); });
    report(std::string(name) + ": " + message);
    EXPECT_NE(message.find("lacks cell_fall, rise_transition, fall_transition"), std::string::npos) << name;
  }

  Group one_table_kit = parse_file(case_path("median_kit.lib"));
  std::string message =
      error_of([&] { kit_median(parse_file(case_path("median_gate_under.lib")), one_table_kit, "small_pad"); });
  report("kit with cell_rise alone: " + message);
  EXPECT_NE(message.find("has no rise_transition table"), std::string::npos);
}

// Equal board load

TEST(KitMedian, BoardLoadMedianWorkedByHand) {
  Group kit = parse_file(case_path("median_board_kit.lib"));
  Group written = parse_file(case_path("median_board_written.lib"));
  BoardLoadResult board = board_load_median(written, kit, "small_pad");
  EXPECT_DOUBLE_EQ(board.pad.written, 0.7);
  EXPECT_DOUBLE_EQ(board.pad.kit, 1.2);
  ASSERT_EQ(board.median.points.size(), 16u);
  EXPECT_TRUE(board.median.outside.empty());

  // Index_1 0.35 lies a quarter of the way from the kit's 0.1 to 1.1. Index_2 4.5 + 1.2 - 0.7 = 5.0 lies
  // 0.3 of the way from 2 to 12, so row 0.1 gives 2 + 0.3 * 4 = 3.2 and row 1.1 gives 3 + 0.3 * 6 = 4.8.
  // A quarter of the way between them is 3.2 + 0.25 * 1.6 = 3.6, and written 3.96 is 10 percent over.
  const PointError& near = point_at(board.median.points, "cell_rise", 0.35, 4.5);
  EXPECT_NEAR(near.kit_index_2, 5.0, 1e-12);
  EXPECT_NEAR(near.kit, 3.6, 1e-9);
  EXPECT_NEAR(near.error_pct, 10, 1e-9);

  // At (0.85, 9.5) the kit is read at 10.0, 0.8 of the way. Rows give 2 + 0.8 * 4 = 5.2 and 3 + 0.8 * 6 = 7.8,
  // three quarters of the way between is 5.2 + 0.75 * 2.6 = 7.15, and written 10.01 is 40 percent over.
  const PointError& far = point_at(board.median.points, "cell_rise", 0.85, 9.5);
  EXPECT_NEAR(far.kit_index_2, 10.0, 1e-12);
  EXPECT_NEAR(far.kit, 7.15, 1e-9);
  EXPECT_NEAR(far.error_pct, 40, 1e-9);

  // Rise_transition reads its own kit table, half the cell_rise grid, so 1.8 at (0.35, 4.5) against written 1.26
  const PointError& slew = point_at(board.median.points, "rise_transition", 0.35, 4.5);
  EXPECT_NEAR(slew.kit, 1.8, 1e-9);
  EXPECT_NEAR(slew.error_pct, -30, 1e-9);

  // Sixteen magnitudes from the case file, of which 12 and 15 are the middle two
  EXPECT_NEAR(board.median.median_abs_pct, 13.5, 1e-9);
  report("equal board load median " + std::to_string(board.median.median_abs_pct) + " over " +
         std::to_string(board.median.points.size()) + " points");
}

TEST(KitMedian, GatedMedianUnchangedByBoardLoad) {
  Group kit = parse_file(case_path("median_board_kit.lib"));
  Group written = parse_file(case_path("median_board_written.lib"));
  MedianResult before = kit_median(written, kit, "small_pad");
  BoardLoadResult board = board_load_median(written, kit, "small_pad");
  MedianResult after = kit_median(written, kit, "small_pad");

  // At equal index the kit's cell_rise is 3.375 at (0.35, 4.5) and 5.625 at (0.35, 9.5), so written 3.96
  // and 4.68 are off by +17.333 and -16.8 percent, the middle two of the sixteen magnitudes
  EXPECT_NEAR(before.median_abs_pct, (17.0 + 1.0 / 3 + 16.8) / 2, 1e-9);
  EXPECT_NEAR(point_at(before.points, "cell_rise", 0.35, 4.5).kit, 3.375, 1e-9);
  EXPECT_EQ(before.median_abs_pct, after.median_abs_pct);
  ASSERT_EQ(before.points.size(), after.points.size());
  for (size_t k = 0; k < before.points.size(); ++k) {
    EXPECT_EQ(before.points[k].error_pct, after.points[k].error_pct) << k;
    EXPECT_EQ(before.points[k].kit_index_2, before.points[k].index_2) << k;
  }

  // A limit of 15 fails the gate although the board-load median of 13.5 lies under it
  GateVerdict verdict = vetrace::report::median_gate(after, 15);
  EXPECT_FALSE(verdict.pass);
  EXPECT_LT(board.median.median_abs_pct, 15);
  EXPECT_EQ(verdict.message, vetrace::report::median_gate(before, 15).message);
  report("gate at equal index " + std::to_string(after.median_abs_pct) + ", board load " +
         std::to_string(board.median.median_abs_pct) + ": " + verdict.message);
}

TEST(KitMedian, BoardLoadShiftFollowsCapacitanceSign) {
  Group kit = parse_file(case_path("median_board_kit.lib"));
  std::string text = vetrace::files::read_text(case_path("median_board_written.lib"));

  // Written 1.7 pF against the kit's 1.2 reads the kit 0.5 pF lower. At (0.35, 4.0) the rows give
  // 2 + 0.2 * 4 = 2.8 and 3 + 0.2 * 6 = 4.2, and a quarter of the way between is 2.8 + 0.25 * 1.4 = 3.15
  Group heavier = parse_text(replaced(text, "capacitance : 0.7;", "capacitance : 1.7;"), "heavier");
  BoardLoadResult lower = board_load_median(heavier, kit, "small_pad");
  const PointError& point = point_at(lower.median.points, "cell_rise", 0.35, 4.5);
  EXPECT_NEAR(point.kit_index_2, 4.0, 1e-12);
  EXPECT_NEAR(point.kit, 3.15, 1e-9);
  report("written 1.7 pF reads the kit at " + std::to_string(point.kit_index_2) + " pF");

  // Equal capacitances give the gated figure exactly
  Group equal = parse_text(replaced(text, "capacitance : 0.7;", "capacitance : 1.2;"), "equal");
  BoardLoadResult same = board_load_median(equal, kit, "small_pad");
  EXPECT_EQ(same.median.median_abs_pct, kit_median(equal, kit, "small_pad").median_abs_pct);
  report("equal capacitances give the gated median " + std::to_string(same.median.median_abs_pct));
}

TEST(KitMedian, BoardLoadPointOutsideKitRangeIsListed) {
  Group kit = pad_library("kit", timing(data_mode, 2.0), "1.2");

  // Shifted up by 0.5 pF, 15.3 reads the kit at 15.8, past its 15.6
  std::string up = replaced(timing(written_mode, 2.2), "1.1, 15.6", "1.1, 15.3");
  Group lighter = pad_library("written", up, "0.7");
  BoardLoadResult above = board_load_median(lighter, kit, "small_pad");
  EXPECT_TRUE(kit_median(lighter, kit, "small_pad").outside.empty());
  ASSERT_EQ(above.median.outside.size(), 8u);
  for (const auto& point : above.median.outside) {
    EXPECT_DOUBLE_EQ(point.index_2, 15.3);
    EXPECT_NEAR(point.kit_index_2, 15.8, 1e-12);
  }
  EXPECT_EQ(above.median.points.size(), 8u);

  // Shifted down by 0.5 pF, 1.3 reads the kit at 0.8, below its 1.1
  std::string down = replaced(timing(written_mode, 2.2), "1.1, 15.6", "1.3, 15.6");
  Group heavier = pad_library("written", down, "1.7");
  BoardLoadResult below = board_load_median(heavier, kit, "small_pad");
  EXPECT_TRUE(kit_median(heavier, kit, "small_pad").outside.empty());
  ASSERT_EQ(below.median.outside.size(), 8u);
  for (const auto& point : below.median.outside) EXPECT_NEAR(point.kit_index_2, 0.8, 1e-12);
  report("board load lists " + std::to_string(above.median.outside.size()) + " points above and " +
         std::to_string(below.median.outside.size()) + " below the kit's range");
}

TEST(KitMedian, MissingPadCapacitanceFails) {
  Group kit = parse_file(case_path("median_board_kit.lib"));
  Group written = parse_file(case_path("median_board_written.lib"));
  std::string text = vetrace::files::read_text(case_path("median_board_written.lib"));

  // Without a capacitance on either side
  Group bare = pad_library("small", timing(written_mode, 2.2));
  std::string message = error_of([&] { board_load_median(bare, kit, "small_pad"); });
  report("written without PAD capacitance: " + message);
  EXPECT_NE(message.find("written library: pin PAD has no capacitance"), std::string::npos);

  message = error_of([&] { board_load_median(written, pad_library("small", timing(data_mode, 2.0)), "small_pad"); });
  report("kit without PAD capacitance: " + message);
  EXPECT_NE(message.find("kit library: pin PAD has no capacitance"), std::string::npos);

  // Garbled or unphysical values
  for (const char* value : {"0.7pf", "none", "0", "-0.7"}) {
    std::string garbled_text = replaced(text, "capacitance : 0.7;", std::string("capacitance : ") + value + ";");
    Group garbled = parse_text(garbled_text, "garbled");
    message = error_of([&] { board_load_median(garbled, kit, "small_pad"); });
    report(std::string("capacitance ") + value + ": " + message);
    EXPECT_NE(message.find("pin PAD capacitance"), std::string::npos) << value;
  }
}

// OE_N arcs

TEST(KitMedian, EnableArcMatchedAndCompared) {
  Group kit = parse_file(case_path("median_tristate_kit.lib"));
  MedianResult result = kit_median(parse_file(case_path("median_tristate_over.lib")), kit, "small_pad");

  // One matched kit when per written arc, in written order
  ASSERT_EQ(result.matched_kit_when.size(), 3u);
  EXPECT_EQ(result.matched_kit_when[0], data_mode);
  EXPECT_EQ(result.matched_kit_when[1], enable_mode);
  EXPECT_EQ(result.matched_kit_when[2], enable_mode);

  // Sixteen enable points at equal index
  size_t enable_points = 0;
  for (const auto& point : result.points) {
    if (point.arc != enable_arc) continue;
    ++enable_points;
    EXPECT_EQ(point.timing_type, "three_state_enable");
    EXPECT_EQ(point.kit_index_2, point.index_2);
  }
  EXPECT_EQ(enable_points, 16u);

  // Kit cell_rise 4.4 at (0.01, 15.6), and written 5.984 is 36 percent over
  const PointError& enable = arc_point(result.points, enable_arc, "cell_rise", 0.01, 15.6);
  EXPECT_DOUBLE_EQ(enable.kit, 4.4);
  EXPECT_NEAR(enable.error_pct, 36, 1e-9);

  // The data arc keeps its own kit table, 4.0 there, against which written 2.8 is 30 percent under
  const PointError& data = arc_point(result.points, "PAD<-OUT combinational " + data_mode +
                                     " & ENABLE_H & HLD_H_N & !HLD_OVR", "cell_rise", 0.01, 15.6);
  EXPECT_DOUBLE_EQ(data.kit, 4.0);
  EXPECT_NEAR(data.error_pct, -30, 1e-9);
  report("enable cell_rise at (0.01, 15.6): written " + std::to_string(enable.written) + ", kit " +
         std::to_string(enable.kit) + ", error " + std::to_string(enable.error_pct) + "%");
}

TEST(KitMedian, DisableReadsFlatKitAtLightestLoad) {
  Group kit = parse_file(case_path("median_tristate_kit.lib"));
  MedianResult result = kit_median(parse_file(case_path("median_tristate_over.lib")), kit, "small_pad");

  // The kit is read in its first column, 1.1 pF, never at 15.6 or at the 551.1 outlier.
  // Cell_rise there is 2.30, 2.42 and 2.58 at index_1 0.01, 0.5 and 1.5.
  const PointError& first = disable_point(result.points, "cell_rise", 0.01);
  EXPECT_EQ(first.arc, disable_arc);
  EXPECT_TRUE(std::isnan(first.index_2));
  EXPECT_DOUBLE_EQ(first.kit_index_2, 1.1);
  EXPECT_DOUBLE_EQ(first.kit, 2.30);

  // Written 2.576 against 2.30 is (2.576 - 2.30) / 2.30 = +12 percent
  EXPECT_NEAR(first.error_pct, 12, 1e-9);

  // At the last grid point, written 1.548 against 2.58 is -40 percent
  const PointError& last = disable_point(result.points, "cell_rise", 1.5);
  EXPECT_DOUBLE_EQ(last.kit, 2.58);
  EXPECT_NEAR(last.error_pct, -40, 1e-9);

  // Cell_fall at 0.01: written 2.046 against 2.20 is -7 percent, at 1.5: 3.3516 against 2.52 is +33
  EXPECT_NEAR(disable_point(result.points, "cell_fall", 0.01).error_pct, -7, 1e-9);
  EXPECT_NEAR(disable_point(result.points, "cell_fall", 1.5).error_pct, 33, 1e-9);
  report("disable cell_rise at index_1 0.01 read at kit index_2 " + std::to_string(first.kit_index_2) +
         ": kit " + std::to_string(first.kit) + ", error " + std::to_string(first.error_pct) + "%");
}

TEST(KitMedian, DisableInterpolatesOffGridInLastInterval) {
  Group kit = parse_file(case_path("median_tristate_kit.lib"));
  MedianResult result = kit_median(parse_file(case_path("median_tristate_over.lib")), kit, "small_pad");

  // Index_1 0.75 lies a quarter of the way from the kit's 0.5 to 1.5, its last interval.
  // Cell_rise is 2.42 + 0.25 * (2.58 - 2.42) = 2.46, and written 3.07623 is 25.05 percent over.
  const PointError& rise = disable_point(result.points, "cell_rise", 0.75);
  EXPECT_NEAR(rise.kit, 2.46, 1e-12);
  EXPECT_NEAR(rise.error_pct, 25.05, 1e-9);

  // Cell_fall is 2.36 + 0.25 * (2.52 - 2.36) = 2.40, and written 1.7964 is 25.15 percent under
  const PointError& fall = disable_point(result.points, "cell_fall", 0.75);
  EXPECT_NEAR(fall.kit, 2.40, 1e-12);
  EXPECT_NEAR(fall.error_pct, -25.15, 1e-9);
  report("disable at index_1 0.75: kit cell_rise " + std::to_string(rise.kit) + ", cell_fall " +
         std::to_string(fall.kit));
}

TEST(KitMedian, ScalarZeroKitSlewIsNotCompared) {
  Group kit = parse_file(case_path("median_tristate_kit.lib"));
  MedianResult result = kit_median(parse_file(case_path("median_tristate_over.lib")), kit, "small_pad");

  // Both disable slews are listed with their three written points and the reason
  ASSERT_EQ(result.not_compared.size(), 2u);
  const char* slews[] = {"rise_transition", "fall_transition"};
  for (size_t k = 0; k < 2; ++k) {
    const NotCompared& table = result.not_compared[k];
    EXPECT_EQ(table.arc, disable_arc);
    EXPECT_EQ(table.timing_type, "three_state_disable");
    EXPECT_EQ(table.table, slews[k]);
    EXPECT_EQ(table.written_points, 3u);
    EXPECT_NE(table.reason.find("scalar 0"), std::string::npos);
    EXPECT_NE(table.reason.find("placeholder"), std::string::npos);
    report(table.table + " not compared: " + table.reason);
  }

  // Never a point, zero or otherwise, and never outside the range
  for (const auto& list : {result.points, result.outside}) {
    for (const auto& point : list) {
      if (point.timing_type != "three_state_disable") continue;
      EXPECT_TRUE(point.table == "cell_rise" || point.table == "cell_fall") << point.table;
    }
  }
  EXPECT_EQ(result.points.size(), 38u);
  EXPECT_TRUE(result.outside.empty());

  // The gate message says so
  GateVerdict verdict = median_gate(result, 25);
  EXPECT_NE(verdict.message.find("2 written tables not compared"), std::string::npos);
}

TEST(KitMedian, ScalarZeroKitDelayFails) {
  std::string tables = scalar_table("cell_rise", "0.0") + scalar_table("rise_transition", "0.0") +
                       table("cell_fall", 2.5) + scalar_table("fall_transition", "0.0");
  Group kit = tristate_library("kit", oe_timing("three_state_disable", enable_mode, tables));
  Group written = tristate_library(
      "written", oe_timing("three_state_disable", tristate_mode,
                           table_1d("cell_rise", "2.6, 2.7, 2.8") + table_1d("rise_transition", "0.3, 0.4, 0.5") +
                               table_1d("cell_fall", "2.4, 2.5, 2.6") + table_1d("fall_transition", "0.3, 0.4, 0.5")));
  std::string message = error_of([&] { kit_median(written, kit, "small_pad"); });
  report("scalar 0 kit delay: " + message);
  EXPECT_NE(message.find(disable_arc + " cell_rise"), std::string::npos);
  EXPECT_NE(message.find("scalar 0"), std::string::npos);
}

TEST(KitMedian, KitWithoutDisableArcFails) {
  std::string kit_text = vetrace::files::read_text(case_path("median_tristate_kit.lib"));
  Group written = parse_file(case_path("median_tristate_over.lib"));

  // Both kit disable arcs renamed to a timing type the written arc does not have
  Group no_arc = parse_text(replaced(kit_text, "\"three_state_disable\"", "\"three_state_disable_rise\""), "no_arc");
  std::string message = error_of([&] { kit_median(written, no_arc, "small_pad"); });
  report("kit without a disable arc: " + message);
  EXPECT_NE(message.find(disable_arc), std::string::npos);
  EXPECT_NE(message.find("the kit has no such arc"), std::string::npos);

  // The kit's disable arcs without a cell_fall table
  Group no_fall = parse_text(replaced(kit_text, "cell_fall (\"del_1_3_3\")", "fall_power (\"del_1_3_3\")"), "no_fall");
  message = error_of([&] { kit_median(written, no_fall, "small_pad"); });
  report("kit disable arc without cell_fall: " + message);
  EXPECT_NE(message.find(disable_arc), std::string::npos);
  EXPECT_NE(message.find("has no cell_fall table"), std::string::npos);
}

TEST(KitMedian, GarbledWrittenDisableTableFails) {
  Group kit = parse_file(case_path("median_tristate_kit.lib"));
  std::string text = vetrace::files::read_text(case_path("median_tristate_over.lib"));
  const std::string good = "values(\"2.576, 3.07623, 1.548\");";
  ASSERT_NE(text.find(good), std::string::npos);

  // One value short, a letter for a digit, and an empty list
  for (const char* bad : {"values(\"2.576, 3.07623\");", "values(\"2.576, 3.O7623, 1.548\");", "values(\"\");"}) {
    Group written = parse_text(replaced(text, good, bad), "garbled");
    std::string message = error_of([&] { kit_median(written, kit, "small_pad"); });
    report(std::string(bad) + ": " + message);
    EXPECT_NE(message.find(disable_arc), std::string::npos) << bad;
    EXPECT_NE(message.find("written cell_rise table"), std::string::npos) << bad;
  }
}

TEST(KitMedian, TristateJustPastLimitFails) {
  Group kit = parse_file(case_path("median_tristate_kit.lib"));
  MedianResult result = kit_median(parse_file(case_path("median_tristate_over.lib")), kit, "small_pad");
  ASSERT_EQ(result.points.size(), 38u);
  EXPECT_NEAR(result.median_abs_pct, 25.1, 1e-9);

  // Per arc type, the middle two of each sorted set: (20 + 26) / 2, (21 + 27) / 2 and (25.05 + 25.15) / 2
  ASSERT_EQ(result.by_arc_type.size(), 3u);
  EXPECT_EQ(result.by_arc_type[0].timing_type, "combinational");
  EXPECT_EQ(result.by_arc_type[1].timing_type, "three_state_enable");
  EXPECT_EQ(result.by_arc_type[2].timing_type, "three_state_disable");
  EXPECT_EQ(arc_type(result, "combinational").points, 16u);
  EXPECT_NEAR(arc_type(result, "combinational").median_abs_pct, 23, 1e-9);
  EXPECT_EQ(arc_type(result, "three_state_enable").points, 16u);
  EXPECT_NEAR(arc_type(result, "three_state_enable").median_abs_pct, 24, 1e-9);
  EXPECT_EQ(arc_type(result, "three_state_disable").points, 6u);
  EXPECT_NEAR(arc_type(result, "three_state_disable").median_abs_pct, 25.1, 1e-9);
  EXPECT_EQ(arc_type(result, "three_state_disable").not_compared_tables, 2u);
  EXPECT_EQ(arc_type(result, "combinational").not_compared_tables, 0u);

  GateVerdict verdict = median_gate(result, 25);
  report(verdict.message);
  EXPECT_FALSE(verdict.pass);
}

TEST(KitMedian, TristateJustUnderLimitPasses) {
  Group kit = parse_file(case_path("median_tristate_kit.lib"));
  MedianResult result = kit_median(parse_file(case_path("median_tristate_under.lib")), kit, "small_pad");
  ASSERT_EQ(result.points.size(), 38u);
  EXPECT_NEAR(result.median_abs_pct, 24.9, 1e-9);
  EXPECT_NEAR(disable_point(result.points, "cell_rise", 0.75).error_pct, 24.85, 1e-9);
  EXPECT_NEAR(disable_point(result.points, "cell_fall", 0.75).error_pct, -24.95, 1e-9);
  EXPECT_NEAR(arc_type(result, "three_state_disable").median_abs_pct, 24.9, 1e-9);

  GateVerdict verdict = median_gate(result, 25);
  report(verdict.message);
  EXPECT_TRUE(verdict.pass);
}

TEST(KitMedian, TristateUnequalErrorsInBothOrdersPickSameWorst) {
  Group kit = tristate_library("kit", timing(data_mode, 2.0) +
                                          oe_timing("three_state_enable", enable_mode, four_tables(3.0)) +
                                          kit_disable(2.5));

  // Data arc +10, enable +30, disable cell_rise +20, +60, +20 and cell_fall -20, -10, -20 percent
  std::string data = timing(written_mode, 2.2);
  std::string enable = oe_timing("three_state_enable", tristate_mode, four_tables(3.9));
  std::string disable_tables = table_1d("cell_rise", "3.0, 4.0, 3.0") + table_1d("rise_transition", "0.3, 0.4, 0.5") +
                               table_1d("cell_fall", "2.0, 2.25, 2.0") + table_1d("fall_transition", "0.3, 0.35, 0.45");
  std::string disable = oe_timing("three_state_disable", tristate_mode, disable_tables);
  MedianResult forward = kit_median(tristate_library("forward", data + enable + disable), kit, "small_pad");
  MedianResult backward = kit_median(tristate_library("backward", disable + enable + data), kit, "small_pad");

  // Seventeen magnitudes of 10, four of 20, sixteen of 30 and one of 60; the 19th and 20th are both 20
  for (const MedianResult* result : {&forward, &backward}) {
    ASSERT_EQ(result->points.size(), 38u);
    EXPECT_NEAR(result->median_abs_pct, 20, 1e-9);
    ASSERT_EQ(result->by_arc_type.size(), 3u);
    EXPECT_EQ(result->by_arc_type[0].timing_type, "combinational");
    EXPECT_EQ(result->by_arc_type[2].timing_type, "three_state_disable");
    EXPECT_NEAR(arc_type(*result, "three_state_disable").median_abs_pct, 20, 1e-9);
  }

  // The worst point is the disable cell_rise at index_1 0.75 in either order
  GateVerdict first = median_gate(forward, 25);
  GateVerdict second = median_gate(backward, 25);
  EXPECT_EQ(first.message, second.message);
  EXPECT_NE(first.message.find("worst " + disable_arc + " cell_rise at index_1 0.75"), std::string::npos);
  EXPECT_TRUE(first.pass);
  report("either order: " + first.message);
}

TEST(KitMedian, ArcTypeWithoutComparedPointFails) {
  Group kit = tristate_library("kit", timing(data_mode, 2.0) +
                                          oe_timing("three_state_enable", enable_mode, four_tables(3.0)));

  // The data arc lies inside the kit's range, every enable point above it
  std::string enable = replaced(oe_timing("three_state_enable", tristate_mode, four_tables(3.3)), "1.1, 15.6",
                                "16.0, 17.0");
  Group written = tristate_library("written", timing(written_mode, 2.2) + enable);
  std::string message = error_of([&] { kit_median(written, kit, "small_pad"); });
  report("enable arc wholly outside: " + message);
  EXPECT_NE(message.find("arc type three_state_enable: no written point is compared"), std::string::npos);
}

TEST(KitMedian, DisableUnshiftedAtEqualBoardLoad) {
  Group kit = parse_file(case_path("median_tristate_kit.lib"));
  std::string text = vetrace::files::read_text(case_path("median_tristate_over.lib"));
  Group written = parse_text(replaced(text, "capacitance : 1.2;", "capacitance : 1.3;"), "heavier");
  MedianResult gated = kit_median(written, kit, "small_pad");
  BoardLoadResult board = board_load_median(written, kit, "small_pad");

  // Written 1.3 pF against the kit's 1.2 reads the kit 0.1 pF lower, so index_2 1.1 falls below the kit's range
  EXPECT_EQ(board.median.outside.size(), 16u);
  for (const auto& point : board.median.outside) EXPECT_NEAR(point.kit_index_2, 1.0, 1e-12);
  EXPECT_EQ(arc_type(board.median, "combinational").points, 8u);
  EXPECT_EQ(arc_type(board.median, "three_state_enable").points, 8u);

  // The disable points have no load index and meet the kit at its lightest load either way
  ASSERT_EQ(arc_type(board.median, "three_state_disable").points, 6u);
  for (const char* table : {"cell_rise", "cell_fall"}) {
    for (double x1 : {0.01, 0.75, 1.5}) {
      const PointError& shifted = disable_point(board.median.points, table, x1);
      EXPECT_DOUBLE_EQ(shifted.kit_index_2, 1.1);
      EXPECT_EQ(shifted.error_pct, disable_point(gated.points, table, x1).error_pct) << table << " " << x1;
    }
  }
  EXPECT_EQ(board.median.not_compared.size(), 2u);
  report("board load: " + std::to_string(board.median.points.size()) + " compared, " +
         std::to_string(board.median.outside.size()) + " outside, disable median " +
         std::to_string(arc_type(board.median, "three_state_disable").median_abs_pct));
}

TEST(KitMedian, InterpolatesRealKitOeArcs) {
  std::string path = kit_path();
  ASSERT_FALSE(path.empty()) << "PDK_ROOT is not set; the kit's gpiov2 Liberty is needed";
  std::ifstream probe(path);
  ASSERT_TRUE(probe.good()) << "kit Liberty not found: " << path;
  Group kit = parse_file(path);

  const std::string when = "DM[2] & DM[1] & !DM[0] & !SLOW & ENABLE_H & HLD_H_N & ENABLE_VDDA_H & !ENABLE_INP_H & "
                           "!ENABLE_VSWITCH_H & ENABLE_VDDIO & !INP_DIS & !HLD_OVR & !IB_MODE_SEL & !VTRIP_SEL & "
                           "!ANALOG_EN & !ANALOG_POL & !ANALOG_SEL";
  auto point_table = [](const char* type, const char* value) {
    return std::string("        ") + type + " (\"vetrace_1_1\") {\n          index_1(\"0.01\");\n"
           "          index_2(\"1.12721\");\n          values(\"" + value + "\");\n        }\n";
  };
  auto line_table = [](const char* type, const char* values) {
    return std::string("        ") + type + " (\"vetrace_3\") {\n          index_1(\"0.01, 0.75, 1.5\");\n"
           "          values(\"" + values + "\");\n        }\n";
  };
  std::string written_text = R"(library ("written") {
  lu_table_template ("vetrace_1_1") {
    variable_1 : "input_net_transition";
    index_1("1");
    variable_2 : "total_output_net_capacitance";
    index_2("1");
  }
  lu_table_template ("vetrace_3") {
    variable_1 : "input_net_transition";
    index_1("1, 2, 3");
  }
  cell ("sky130_fd_io__top_gpiov2") {
    pin (PAD) {
      timing () {
        related_pin : "OE_N";
        timing_type : three_state_enable;
        when : ")" + when + "\";\n" +
                             point_table("cell_rise", "3.3") + point_table("rise_transition", "1.9") +
                             point_table("cell_fall", "3.7") + point_table("fall_transition", "0.9") + R"(      }
      timing () {
        related_pin : "OE_N";
        timing_type : three_state_disable;
        when : ")" + when + "\";\n" +
                             line_table("cell_rise", "2.4, 2.6, 2.7") + line_table("rise_transition", "0.3, 0.4, 0.5") +
                             line_table("cell_fall", "2.3, 2.5, 2.6") + line_table("fall_transition", "0.3, 0.4, 0.5") +
                             R"(      }
    }
  }
})";
  MedianResult result = kit_median(parse_text(written_text, "written"), kit, "sky130_fd_io__top_gpiov2");
  ASSERT_EQ(result.matched_kit_when.size(), 2u);
  EXPECT_EQ(result.matched_kit_when[0], enable_mode);
  EXPECT_EQ(result.matched_kit_when[1], enable_mode);

  // Enable cell_rise at the kit's grid point (0.01, 1.12721) is 3.1392813; written 3.3 is 5.1196 percent over
  const PointError& enable = point_at(result.points, "cell_rise", 0.01, 1.12721);
  EXPECT_NEAR(enable.kit, 3.1392813, 1e-9);
  EXPECT_NEAR(enable.error_pct, 5.1196, 1e-4);

  // Disable cell_rise at index_1 0.75 and the kit's lightest index_2 1.12721 lies 0.96 of the way from
  // 2.4583349 at 0.51 to 2.4991527 at 0.76, so 2.4975199880; written 2.6 is 4.1033 percent over
  const PointError& disable = disable_point(result.points, "cell_rise", 0.75);
  EXPECT_DOUBLE_EQ(disable.kit_index_2, 1.12721);
  EXPECT_NEAR(disable.kit, 2.497519988, 1e-9);
  EXPECT_NEAR(disable.error_pct, 4.1033, 1e-4);

  // The kit's disable slews are a scalar 0
  ASSERT_EQ(result.not_compared.size(), 2u);
  EXPECT_EQ(result.not_compared[0].table, "rise_transition");
  EXPECT_EQ(result.not_compared[1].table, "fall_transition");
  EXPECT_EQ(result.points.size(), 10u);
  report("real kit: enable cell_rise " + std::to_string(enable.kit) + ", disable cell_rise at 0.75 " +
         std::to_string(disable.kit) + ", " + std::to_string(result.not_compared.size()) + " slews not compared");
}

// Gate per timing_type

namespace {

MedianResult two_types(double first, double second, bool enable_first) {
  MedianResult result{};
  ArcTypeMedian enable{"three_state_enable", 96, first, 0};
  ArcTypeMedian disable{"three_state_disable", 6, second, 0};
  result.by_arc_type = enable_first ? std::vector<ArcTypeMedian>{enable, disable}
                                    : std::vector<ArcTypeMedian>{disable, enable};
  return result;
}

bool type_passes(const std::vector<vetrace::report::ArcTypeVerdict>& verdicts, const std::string& type) {
  for (const auto& verdict : verdicts)
    if (verdict.timing_type == type) return verdict.pass;
  throw std::runtime_error("no verdict for " + type);
}

// Each value of every cell_rise and cell_fall table of the PAD arcs of one timing_type, times `factor`
void scale_delays(Group& library, const std::string& cell, const std::string& timing_type, double factor) {
  size_t scaled = 0;
  for (auto& cell_group : library.children) {
    if (cell_group.type != "cell" || cell_group.args.empty() || cell_group.args[0] != cell) continue;
    for (auto& pin : cell_group.children) {
      if (pin.type != "pin") continue;
      for (auto& timing : pin.children) {
        const std::string* type = timing.find_simple("timing_type");
        if (timing.type != "timing" || !type || type->find(timing_type) == std::string::npos) continue;
        for (auto& table : timing.children) {
          if (table.type != "cell_rise" && table.type != "cell_fall") continue;
          for (auto& [name, rows] : table.complex) {
            if (name != "values") continue;
            for (auto& row : rows) {
              std::string out;
              std::stringstream numbers(row);
              for (std::string number; std::getline(numbers, number, ',');) {
                out += (out.empty() ? "" : ", ") + std::to_string(std::stod(number) * factor);
                ++scaled;
              }
              row = out;
            }
          }
        }
      }
    }
  }
  if (scaled == 0) throw std::runtime_error("no " + timing_type + " delay to scale");
}

}  // namespace

TEST(KitMedianArcType, JustPastLimitFailsInBothOrders) {
  for (bool enable_first : {true, false}) {
    auto verdicts = vetrace::report::arc_type_gate(two_types(25.0, 25.001, enable_first), 25);
    EXPECT_TRUE(type_passes(verdicts, "three_state_enable"));
    EXPECT_FALSE(type_passes(verdicts, "three_state_disable"));
    verdicts = vetrace::report::arc_type_gate(two_types(25.001, 25.0, enable_first), 25);
    EXPECT_FALSE(type_passes(verdicts, "three_state_enable"));
    EXPECT_TRUE(type_passes(verdicts, "three_state_disable"));
  }
  report("a type at 25.001 % fails and one at 25 % passes, in both orders");
}

TEST(KitMedianArcType, NoTypeFails) {
  MedianResult empty{};
  EXPECT_NE(error_of([&] { vetrace::report::arc_type_gate(empty, 25); }), "");
}

// The measured CI sample with every disable delay times 10 passes the whole median and fails the disable type
TEST(KitMedianArcType, DisableTimesTenFailsItsType) {
  std::string path = kit_path();
  ASSERT_FALSE(path.empty()) << "PDK_ROOT is not set; the kit's gpiov2 Liberty is needed";
  Group kit = parse_file(path);
  const std::string cell = "sky130_fd_io__top_gpiov2";
  Group sample = parse_file(std::string(VETRACE_TEST_DIR) +
                            "/../lib/measured/tt_tt_025C_1v80_3v30/sky130_fd_io__top_gpiov2.lib");
  MedianResult before = kit_median(sample, kit, cell);

  scale_delays(sample, cell, "three_state_disable", 10);
  MedianResult after = kit_median(sample, kit, cell);
  auto verdicts = vetrace::report::arc_type_gate(after, 25);
  report("whole median " + std::to_string(before.median_abs_pct) + " % before, " +
         std::to_string(after.median_abs_pct) + " % with disable delays x10, disable type " +
         std::to_string(arc_type(after, "three_state_disable").median_abs_pct) + " %");
  EXPECT_TRUE(median_gate(after, 25).pass);
  EXPECT_FALSE(type_passes(verdicts, "three_state_disable"));
  EXPECT_TRUE(type_passes(verdicts, "combinational"));
  EXPECT_TRUE(type_passes(verdicts, "three_state_enable"));
  EXPECT_GT(arc_type(after, "three_state_disable").median_abs_pct, 300);
}

// A kit arc whose when is a disjunction is listed, and the written arc meets the conjunction left
TEST(KitMedian, KitWhenNotConjunctionIsListed) {
  Group kit = pad_library("kit", timing("!OE_N & DM[2] | SLOW", 2.0) + timing("!OE_N", 2.0));
  MedianResult result = kit_median(pad_library("written", timing(data_mode, 2.2)), kit, "small_pad");
  ASSERT_EQ(result.kit_not_compared.size(), 1u);
  EXPECT_EQ(result.kit_not_compared[0].when, "!OE_N & DM[2] | SLOW");
  EXPECT_NE(result.kit_not_compared[0].reason.find("not a plain conjunction"), std::string::npos);
  EXPECT_EQ(result.matched_kit_when.at(0), "!OE_N");
}
