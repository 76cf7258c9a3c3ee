// Direct check tests
#include <gtest/gtest.h>

#include <cmath>
#include <fstream>
#include <iostream>
#include <limits>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "check/direct.h"
#include "liberty/reader.h"
#include "test_text.h"

using vetrace::check::Comparison;
using vetrace::check::HandVerdict;
using vetrace::check::compare_point;
using vetrace::check::compare_with_hand;
using vetrace::check::find_pad_arc;
using vetrace::check::pull_transition_ns;
using vetrace::check::within_arc_bound;
using vetrace::check::written_pad_capacitance;
using vetrace::liberty::Group;
using vetrace::liberty::parse_file;
using vetrace::liberty::parse_text;

using vetrace::testing::error_of;

namespace {

constexpr const char* pad_cell = "sky130_fd_io__top_gpiov2";

void report(const std::string& message) { std::cout << "[direct] " << message << std::endl; }

std::string case_path(const std::string& name) { return std::string(VETRACE_TEST_DIR) + "/cases/" + name; }

std::string read_case(const std::string& name) {
  std::ifstream in(case_path(name), std::ios::binary);
  std::ostringstream text;
  text << in.rdbuf();
  if (text.str().empty()) throw std::runtime_error(name + " is missing or empty");
  return text.str();
}

Group arcs_case() { return parse_file(case_path("direct_arcs.lib")); }

// Replaces the one occurrence of `from`; fails the test if there is not exactly one
std::string replace_once(std::string text, const std::string& from, const std::string& to) {
  size_t at = text.find(from);
  EXPECT_NE(at, std::string::npos) << "'" << from << "' is not in the text";
  if (at == std::string::npos) return text;
  EXPECT_EQ(text.find(from, at + 1), std::string::npos) << "'" << from << "' is in the text twice";
  return text.replace(at, from.size(), to);
}


// The cell_rise value that tells the case's arcs apart
std::string arc_mark(const Group& timing) {
  auto tables = timing.children_of("cell_rise");
  if (tables.size() != 1) return "";
  const std::vector<std::string>* values = tables.front()->find_complex("values");
  return values && values->size() == 1 ? values->front() : "";
}

std::string in_ps(double ns) {
  std::ostringstream out;
  out.precision(5);
  out << ns * 1000 << " ps";
  return out.str();
}

}  // namespace

// Arc bound

TEST(DirectBound, FivePercentBothSigns) {
  // 5% of a 1 ns direct run is 50 ps, well above 2 ps
  const double direct = 1.0;
  const double margin = 1e-6;
  EXPECT_TRUE(within_arc_bound(direct * 1.05 - margin, direct));
  EXPECT_TRUE(within_arc_bound(direct * 0.95 + margin, direct));
  EXPECT_FALSE(within_arc_bound(direct * 1.05 + margin, direct));
  EXPECT_FALSE(within_arc_bound(direct * 0.95 - margin, direct));
  report("1 ns direct: table 1 fs inside 5% passes either side, 1 fs past fails either side");
}

TEST(DirectBound, TwoPicosecondsOnShortValues) {
  // 5% of a 20 ps direct run is 1 ps, so the 2 ps bound is the larger one
  const double direct = 0.02;
  const double margin = 1e-6;
  EXPECT_TRUE(within_arc_bound(direct + 0.002 - margin, direct));
  EXPECT_TRUE(within_arc_bound(direct - 0.002 + margin, direct));
  EXPECT_FALSE(within_arc_bound(direct + 0.002 + margin, direct));
  EXPECT_FALSE(within_arc_bound(direct - 0.002 - margin, direct));

  // Check 1.5 ps passes only through the 2 ps bound
  EXPECT_TRUE(within_arc_bound(direct + 0.0015, direct));
  EXPECT_GT(0.0015, 0.05 * direct);
  report("20 ps direct: table 1 fs inside 2 ps passes either side, 1 fs past fails either side");
}

TEST(DirectBound, NotANumberFails) {
  const double nan = std::numeric_limits<double>::quiet_NaN();
  const double inf = std::numeric_limits<double>::infinity();
  EXPECT_FALSE(within_arc_bound(nan, 1.0));
  EXPECT_FALSE(within_arc_bound(1.0, nan));
  EXPECT_FALSE(within_arc_bound(inf, inf));
  EXPECT_FALSE(within_arc_bound(1.0, -inf));
  report("NaN and infinite times fail the arc bound");
}

// Comparison points

TEST(DirectPoint, ErrorSignAndVerdict) {
  // Written 3% above, 8% below, and 1.5 ps above a 10 ps run
  Comparison above = compare_point("cell_rise", 0.75, 0.9, 1.03, 1.0);
  Comparison below = compare_point("cell_fall", 0.75, 0.9, 0.92, 1.0);
  Comparison short_arc = compare_point("rise_transition", 0.01, 0, 0.0115, 0.01);
  report("written 3% above: " + std::to_string(above.error_pct) + "%, 8% below: " +
         std::to_string(below.error_pct) + "%, 1.5 ps above 10 ps: " + std::to_string(short_arc.error_pct) + "%");

  EXPECT_EQ(above.table, "cell_rise");
  EXPECT_EQ(above.transition, 0.75);
  EXPECT_EQ(above.total_load, 0.9);
  EXPECT_EQ(above.written, 1.03);
  EXPECT_EQ(above.direct, 1.0);
  EXPECT_NEAR(above.error_pct, 3, 1e-9);
  EXPECT_TRUE(above.pass);

  EXPECT_NEAR(below.error_pct, -8, 1e-9);
  EXPECT_FALSE(below.pass);

  EXPECT_NEAR(short_arc.error_pct, 15, 1e-9);
  EXPECT_TRUE(short_arc.pass);
}

TEST(DirectPoint, NegativeDirectKeepsSign) {
  // The error divides by the size of the direct figure, so written above direct stays positive
  Comparison point = compare_point("cell_fall", 0.01, 0.9, -0.96, -1.0);
  report("written -0.96 ns against -1 ns: " + std::to_string(point.error_pct) + "%");
  EXPECT_NEAR(point.error_pct, 4, 1e-9);
  EXPECT_TRUE(point.pass);
}

// Hand comparison

TEST(DirectHand, RatioJustInsideAndPastLimit) {
  const double hand = 0.8803;
  const double limit = 1.5;
  const double step = 1e-9;
  const std::vector<std::pair<double, bool>> cases = {
      {hand * limit * (1 - step), true},
      {hand * limit * (1 + step), false},
      {hand / limit * (1 + step), true},
      {hand / limit * (1 - step), false},
  };
  for (const auto& [measured, pass] : cases) {
    HandVerdict verdict = compare_with_hand("fall_transition (1 to Z)", measured, hand, limit);
    report(verdict.message);
    EXPECT_EQ(verdict.pass, pass) << verdict.message;
    EXPECT_NEAR(verdict.ratio, measured / hand, 1e-15);
    EXPECT_EQ(verdict.message.find("FAILED") != std::string::npos, !pass) << verdict.message;
  }
}

TEST(DirectHand, FactorOfTwoFailsBothWays) {
  const double hand = 0.8803;
  for (double factor : {2.0, 0.5}) {
    HandVerdict verdict = compare_with_hand("rise_transition (0 to Z)", factor * hand, hand, 1.5);
    report(verdict.message);
    EXPECT_FALSE(verdict.pass) << verdict.message;
    EXPECT_NEAR(verdict.ratio, factor, 1e-12);
  }

  // Check the measured figure equal to the hand one passes
  EXPECT_TRUE(compare_with_hand("rise_transition (0 to Z)", hand, hand, 1.5).pass);
}

TEST(DirectHand, UnusableFiguresFail) {
  const double nan = std::numeric_limits<double>::quiet_NaN();
  const double inf = std::numeric_limits<double>::infinity();

  // Refuse a hand figure or limit the check cannot run with
  for (double hand : {0.0, -0.8803, nan}) {
    std::string message = error_of([&] { compare_with_hand("fall_transition (1 to Z)", 0.8803, hand, 1.5); });
    EXPECT_NE(message.find("must be positive"), std::string::npos) << hand << ": " << message;
  }
  for (double limit : {1.0, 0.5, nan}) {
    EXPECT_THROW(compare_with_hand("fall_transition (1 to Z)", 0.8803, 0.8803, limit), std::runtime_error) << limit;
  }

  // Fail a measured figure that is not a time
  for (double measured : {nan, inf, 0.0, -0.8803}) {
    HandVerdict verdict = compare_with_hand("fall_transition (1 to Z)", measured, 0.8803, 1.5);
    EXPECT_FALSE(verdict.pass) << verdict.message;
  }
  report("zero, negative and NaN hand figures refused; NaN, infinite, zero and negative measured figures fail");
}

// Pull time

TEST(DirectPull, OneKilohmIntoPadCapacitance) {
  // 1 kOhm into 0.635 pF is 0.635 ns, and 20% to 80% takes ln(4) of it either way
  const double hand = 1000 * 0.635e-12 * std::log((100.0 - 20) / (100.0 - 80)) * 1e9;
  double rising = pull_transition_ns(1000, 0.635, 20, 80, 1, false);
  double falling = pull_transition_ns(1000, 0.635, 20, 80, 1, true);
  report("1 kOhm, 0.635 pF, 20/80: rising " + std::to_string(rising) + " ns, falling " + std::to_string(falling) +
         " ns, hand " + std::to_string(hand) + " ns");
  EXPECT_NEAR(hand, 0.8803, 5e-5);
  EXPECT_NEAR(rising, hand, 1e-12);
  EXPECT_NEAR(falling, hand, 1e-12);
}

TEST(DirectPull, UnevenThresholdsAndDerate) {
  // A rising node passes 10% and 70% at RC ln(1/0.9) and RC ln(1/0.3); a falling one 70% and 10% at RC ln(1/0.7)
  // and RC ln(1/0.1)
  const double rc = 0.635;
  double rising = pull_transition_ns(1000, 0.635, 10, 70, 1, false);
  double falling = pull_transition_ns(1000, 0.635, 10, 70, 1, true);
  double derated = pull_transition_ns(1000, 0.635, 20, 80, 0.5, false);
  report("10/70: rising " + in_ps(rising) + ", falling " + in_ps(falling) + "; 20/80 at derate 0.5: " +
         in_ps(derated));
  EXPECT_NEAR(rising, rc * std::log(3.0), 1e-12);
  EXPECT_NEAR(falling, rc * std::log(7.0), 1e-12);
  EXPECT_NEAR(derated, rc * std::log(4.0) / 0.5, 1e-12);
}

TEST(DirectPull, BadArgumentsThrow) {
  EXPECT_THROW(pull_transition_ns(0, 0.635, 20, 80, 1, false), std::runtime_error);
  EXPECT_THROW(pull_transition_ns(1000, -0.635, 20, 80, 1, false), std::runtime_error);
  EXPECT_THROW(pull_transition_ns(1000, 0.635, 20, 80, 0, true), std::runtime_error);
  EXPECT_THROW(pull_transition_ns(1000, 0.635, 80, 20, 1, true), std::runtime_error);
  EXPECT_THROW(pull_transition_ns(1000, 0.635, 0, 80, 1, true), std::runtime_error);
  EXPECT_THROW(pull_transition_ns(1000, 0.635, 20, 100, 1, false), std::runtime_error);
  report("zero resistance, negative capacitance, zero derate and bad thresholds refused");
}

// PAD arcs

TEST(DirectArc, FoundByPinTypeAndWhen) {
  Group library = arcs_case();

  // Find each arc, with its `when` spelt as written and respaced
  const std::vector<std::vector<std::string>> cases = {
      {"OUT", "combinational", "( !OE_N & !SLOW )", "1"},
      {"OUT", "combinational", "!OE_N&!SLOW", "1"},
      {"OUT", "combinational", "!OE_N & SLOW", "2"},
      {"OE_N", "three_state_disable", "", "3"},
  };
  for (const auto& wanted : cases) {
    const Group& timing = find_pad_arc(library, pad_cell, wanted[0], wanted[1], wanted[2]);
    report(wanted[1] + " from " + wanted[0] + " with when \"" + wanted[2] + "\" found at line " +
           std::to_string(timing.line));
    EXPECT_EQ(arc_mark(timing), wanted[3]) << wanted[2];
  }
}

TEST(DirectArc, AbsentOrOtherWhenThrows) {
  Group library = arcs_case();
  const std::vector<std::vector<std::string>> cases = {
      {"OUT", "combinational", "!OE_N & SLOW & HLD_OVR"},
      {"OUT", "combinational", ""},
      {"OE_N", "three_state_disable", "!SLOW"},
      {"OUT", "three_state_disable", ""},
      {"INP_DIS", "combinational", "!OE_N & SLOW"},
  };
  for (const auto& wanted : cases) {
    std::string message = error_of([&] { find_pad_arc(library, pad_cell, wanted[0], wanted[1], wanted[2]); });
    report("absent arc: " + message);
    EXPECT_NE(message.find("has no " + wanted[1] + " arc from " + wanted[0]), std::string::npos) << message;
  }
}

TEST(DirectArc, PresentTwiceThrows) {
  Group library = arcs_case();
  std::string message = error_of([&] { find_pad_arc(library, pad_cell, "OE_N", "three_state_enable", ""); });
  report("arc written twice: " + message);
  EXPECT_NE(message.find("two three_state_enable arcs from OE_N"), std::string::npos) << message;
  EXPECT_NE(message.find("direct_arcs.lib:"), std::string::npos) << message;

  // Check two spellings of one `when` count as the same arc
  std::string text = replace_once(read_case("direct_arcs.lib"), "when : \"!OE_N & SLOW\";",
                                  "when : \"( !OE_N&!SLOW )\";");
  Group respaced = parse_text(text, "respaced");
  EXPECT_THROW(find_pad_arc(respaced, pad_cell, "OUT", "combinational", "!OE_N & !SLOW"), std::runtime_error);
}

TEST(DirectArc, MissingCellOrPadThrows) {
  Group library = arcs_case();
  std::string cell = error_of([&] { find_pad_arc(library, "nokit_pad", "OE_N", "three_state_disable", ""); });
  std::string pad = error_of([&] { find_pad_arc(library, "direct_no_pad", "OE_N", "three_state_disable", ""); });
  report("missing cell: " + cell + "; missing PAD: " + pad);
  EXPECT_NE(cell.find("no cell nokit_pad"), std::string::npos) << cell;
  EXPECT_NE(pad.find("has no pin PAD"), std::string::npos) << pad;
}

// PAD capacitance

TEST(DirectCapacitance, WrittenPadCapacitance) {
  Group library = arcs_case();
  double capacitance = written_pad_capacitance(library, pad_cell);
  report("PAD capacitance " + std::to_string(capacitance) + " pF");
  EXPECT_DOUBLE_EQ(capacitance, 0.635);
}

TEST(DirectCapacitance, MissingOrBadCapacitanceThrows) {
  Group library = arcs_case();
  std::string no_pad = error_of([&] { written_pad_capacitance(library, "direct_no_pad"); });
  std::string no_capacitance = error_of([&] { written_pad_capacitance(library, "direct_no_capacitance"); });
  std::string no_cell = error_of([&] { written_pad_capacitance(library, "nokit_pad"); });
  report("no PAD: " + no_pad + "; no capacitance: " + no_capacitance + "; no cell: " + no_cell);
  EXPECT_NE(no_pad.find("has no pin PAD"), std::string::npos) << no_pad;
  EXPECT_NE(no_capacitance.find("pin PAD has no capacitance"), std::string::npos) << no_capacitance;
  EXPECT_NE(no_cell.find("no cell nokit_pad"), std::string::npos) << no_cell;

  // Refuse a zero, negative or unreadable value in the written cell
  std::string text = read_case("direct_arcs.lib");
  for (const std::string value : {"0", "-0.635", "0.635pf"}) {
    Group changed = parse_text(replace_once(text, "capacitance : 0.635;", "capacitance : " + value + ";"), "changed");
    std::string message = error_of([&] { written_pad_capacitance(changed, pad_cell); });
    report("PAD capacitance " + value + ": " + message);
    EXPECT_FALSE(message.empty()) << value;
  }
}

// The 0 to Z edge takes the pull-up and the 1 to Z edge the pull-down, each with its own slew levels
TEST(DirectPull, DisableEdgesTakeTheirOwnPull) {
  auto header = vetrace::liberty::read_thresholds(
      vetrace::liberty::parse_file(std::string(VETRACE_TEST_DIR) + "/cases/pulls_differ.lib"));

  // 0 to Z: 1 kOhm x 0.5 pF = 0.5 ns, times ln(0.8 / 0.2) = 1.3863, gives 0.69315 ns
  double rising = vetrace::check::disable_hand_transition_ns(header, 0.5, false);
  EXPECT_NEAR(rising, 0.5 * std::log(4.0), 1e-9);

  // 1 to Z: 2 kOhm x 0.5 pF = 1 ns, times ln(0.9 / 0.1) = 2.1972, gives 2.1972 ns
  double falling = vetrace::check::disable_hand_transition_ns(header, 0.5, true);
  EXPECT_NEAR(falling, std::log(9.0), 1e-9);
  std::cout << "[direct] hand disable slews with 1 and 2 kOhm: " << rising << " and " << falling << " ns"
            << std::endl;
}
