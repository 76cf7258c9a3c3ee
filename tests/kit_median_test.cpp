// Kit-median gate tests
#include <gtest/gtest.h>

#include <cstdlib>
#include <fstream>
#include <iostream>
#include <stdexcept>
#include <string>
#include <vector>

#include "liberty/reader.h"
#include "report/kit_median.h"

using vetrace::liberty::Group;
using vetrace::liberty::parse_file;
using vetrace::liberty::parse_text;
using vetrace::report::GateVerdict;
using vetrace::report::MedianResult;
using vetrace::report::kit_median;
using vetrace::report::median;
using vetrace::report::median_gate;

namespace {

std::string case_path(const std::string& name) { return std::string(VETRACE_TEST_DIR) + "/cases/" + name; }

void report(const std::string& message) { std::cout << "[kit_median] " << message << std::endl; }

std::string kit_path() {
  const char* root = std::getenv("PDK_ROOT");
  if (!root) return "";
  return std::string(root) +
         "/sky130A/libs.ref/sky130_fd_io/lib/sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30.lib";
}

// Message of the runtime_error a call throws, or "" if it throws none
template <typename Call>
std::string error_of(Call call) {
  try {
    call();
  } catch (const std::runtime_error& error) {
    return error.what();
  }
  return "";
}

// A library of one cell "small_pad" whose PAD pin holds the given timing groups
Group pad_library(const std::string& name, const std::string& timings) {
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
)" + timings + R"(
    }
  }
})";
  return parse_text(text, name);
}

// A data-to-pad timing group with a 2x2 table of the given type, every value `value`
std::string timing(const std::string& when, const std::string& table, double value) {
  std::string v = std::to_string(value);
  return "      timing () {\n        related_pin : \"OUT\";\n        timing_type : combinational;\n"
         "        when : \"" + when + "\";\n        " + table + " (\"del_1_2_2\") {\n"
         "          index_1(\"0.01, 1.5\");\n          index_2(\"1.1, 15.6\");\n"
         "          values(\"" + v + ", " + v + "\", \"" + v + ", " + v + "\");\n        }\n      }\n";
}

const std::string data_mode = "!OE_N & DM[2] & DM[1] & !DM[0] & !SLOW";
const std::string written_mode = data_mode + " & ENABLE_H & !HLD_OVR";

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
  Group kit = pad_library("kit", timing(data_mode, "cell_rise", 2.0) +
                                     timing("!OE_N & DM[2] & DM[1] & !DM[0] & SLOW", "cell_rise", 4.0));
  std::string fast = timing(written_mode, "cell_rise", 2.2);
  std::string slow = timing("!OE_N & DM[2] & DM[1] & !DM[0] & SLOW & ENABLE_H", "cell_rise", 5.6);
  MedianResult fast_first = kit_median(pad_library("written", fast + slow), kit, "small_pad");
  MedianResult slow_first = kit_median(pad_library("written", slow + fast), kit, "small_pad");

  // Eight points, four at 10 and four at 40 percent: median (10 + 40) / 2
  EXPECT_NEAR(fast_first.median_abs_pct, 25, 1e-9);
  EXPECT_EQ(fast_first.median_abs_pct, slow_first.median_abs_pct);
  report("both declaration orders give median " + std::to_string(fast_first.median_abs_pct));
}

// Gate

TEST(KitMedian, JustPastLimitFails) {
  Group kit = parse_file(case_path("median_kit.lib"));
  MedianResult result = kit_median(parse_file(case_path("median_over.lib")), kit, "small_pad");
  ASSERT_EQ(result.points.size(), 4u);
  EXPECT_NEAR(result.median_abs_pct, 25.1, 1e-9);
  ASSERT_EQ(result.matched_kit_when.size(), 1u);
  EXPECT_EQ(result.matched_kit_when[0], data_mode);

  GateVerdict verdict = median_gate(result, 25);
  report(verdict.message);
  EXPECT_FALSE(verdict.pass);
}

TEST(KitMedian, JustUnderLimitPasses) {
  Group kit = parse_file(case_path("median_kit.lib"));
  MedianResult result = kit_median(parse_file(case_path("median_under.lib")), kit, "small_pad");
  EXPECT_NEAR(result.median_abs_pct, 24.9, 1e-9);

  GateVerdict verdict = median_gate(result, 25);
  report(verdict.message);
  EXPECT_TRUE(verdict.pass);
}

TEST(KitMedian, ErrorIsSignedAgainstKit) {
  Group kit = parse_file(case_path("median_kit.lib"));
  MedianResult result = kit_median(parse_file(case_path("median_under.lib")), kit, "small_pad");
  ASSERT_EQ(result.points.size(), 4u);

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
  Group kit = pad_library("kit", timing(data_mode, "cell_rise", 2.0));
  Group written = pad_library("written", timing(written_mode, "cell_fall", 2.0));
  std::string message = error_of([&] { kit_median(written, kit, "small_pad"); });
  report("missing kit table: " + message);
  EXPECT_NE(message.find("cell_fall"), std::string::npos);
  EXPECT_NE(message.find("PAD<-OUT"), std::string::npos);
}

TEST(KitMedian, WrittenWhenWithoutKitMatchThrows) {
  Group kit = pad_library("kit", timing(data_mode, "cell_rise", 2.0));
  Group written = pad_library("written", timing("!OE_N & !DM[2] & DM[1] & !DM[0] & !SLOW", "cell_rise", 2.0));
  std::string message = error_of([&] { kit_median(written, kit, "small_pad"); });
  report("no kit when: " + message);
  EXPECT_NE(message.find("!OE_N & !DM[2] & DM[1] & !DM[0] & !SLOW"), std::string::npos);
}

TEST(KitMedian, KitWhenWithMostLiteralsIsPicked) {
  // The broad kit arc would show a 100 percent error, the narrow one 10 percent
  std::string broad = timing("!OE_N", "cell_rise", 1.1);
  std::string narrow = timing(data_mode, "cell_rise", 2.0);
  Group written = pad_library("written", timing(written_mode, "cell_rise", 2.2));

  for (const auto& kit : {pad_library("broad_first", broad + narrow), pad_library("narrow_first", narrow + broad)}) {
    MedianResult result = kit_median(written, kit, "small_pad");
    ASSERT_EQ(result.matched_kit_when.size(), 1u);
    EXPECT_EQ(result.matched_kit_when[0], data_mode) << kit.args[0];
    EXPECT_NEAR(result.median_abs_pct, 10, 1e-9) << kit.args[0];
    report(kit.args[0] + ": matched " + result.matched_kit_when[0]);
  }
}

TEST(KitMedian, NoWrittenTablesThrows) {
  Group kit = pad_library("kit", timing(data_mode, "cell_rise", 2.0));
  Group written = pad_library("written", "");
  std::string message = error_of([&] { kit_median(written, kit, "small_pad"); });
  report("nothing to judge: " + message);
  EXPECT_FALSE(message.empty());
}

TEST(KitMedian, WrittenPointOutsideKitRangeIsListed) {
  Group kit = pad_library("kit", timing(data_mode, "cell_rise", 2.0));
  std::string wide = timing(written_mode, "cell_rise", 2.0);
  wide.replace(wide.find("1.1, 15.6"), 9, "1.1, 16.0");
  MedianResult result = kit_median(pad_library("written", wide), kit, "small_pad");
  report("outside kit range: " + std::to_string(result.outside.size()) + " listed, " +
         std::to_string(result.points.size()) + " compared");
  ASSERT_FALSE(result.outside.empty());
  for (const auto& point : result.outside) EXPECT_DOUBLE_EQ(point.index_2, 16.0);
  for (const auto& point : result.points) EXPECT_LT(point.index_2, 16.0);
}

TEST(KitMedian, NoPointInsideKitRangeThrows) {
  Group kit = pad_library("kit", timing(data_mode, "cell_rise", 2.0));
  std::string wide = timing(written_mode, "cell_rise", 2.0);
  wide.replace(wide.find("1.1, 15.6"), 9, "16.0, 17.0");
  std::string message = error_of([&] { kit_median(pad_library("written", wide), kit, "small_pad"); });
  report("all outside: " + message);
  EXPECT_NE(message.find("inside the kit's index range"), std::string::npos);
}

TEST(KitMedian, ScalarTablesCompareAsOnePoint) {
  auto scalar_timing = [](const std::string& when, const std::string& value) {
    return "      timing () {\n        related_pin : \"OE_N\";\n        timing_type : three_state_disable;\n"
           "        when : \"" + when + "\";\n        rise_transition (scalar) {\n"
           "          values(\"" + value + "\");\n        }\n      }\n";
  };
  Group kit = pad_library("kit", scalar_timing("DM[2] & DM[1] & !DM[0] & !SLOW", "0.5"));
  Group written = pad_library("written", scalar_timing("DM[2] & DM[1] & !DM[0] & !SLOW & ENABLE_H", "0.55"));

  MedianResult result = kit_median(written, kit, "small_pad");
  ASSERT_EQ(result.points.size(), 1u);
  EXPECT_NEAR(result.points[0].error_pct, 10, 1e-9);
  EXPECT_EQ(result.points[0].arc, "PAD<-OE_N three_state_disable DM[2] & DM[1] & !DM[0] & !SLOW & ENABLE_H");
  report("scalar rise_transition compared as one point");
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
      }
    }
  }
})";
  MedianResult result = kit_median(parse_text(written_text, "written"), kit, "sky130_fd_io__top_gpiov2");
  ASSERT_EQ(result.points.size(), 1u);
  EXPECT_EQ(result.matched_kit_when.at(0), data_mode);

  // Kit cell_rise row index_1 0.01: 3.7187524 at 3.46242 pF and 4.8931601 at 15.5797 pF;
  // at the midpoint (3.7187524 + 4.8931601) / 2 = 4.30595625 ns
  EXPECT_NEAR(result.points[0].kit, 4.30595625, 1e-9);

  // Written 4.5: (4.5 - 4.30595625) / 4.30595625 * 100 = 4.5064 percent
  EXPECT_NEAR(result.points[0].error_pct, 4.5064, 1e-4);
  report("kit cell_rise at (0.01, 9.52106) = " + std::to_string(result.points[0].kit));
}
