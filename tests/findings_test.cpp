// Per-state comparison and rule tests
#include <gtest/gtest.h>

#include <unistd.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <set>
#include <tuple>
#include <sstream>
#include <string>
#include <vector>

#include "characterise/deck.h"
#include "files/files.h"
#include "findings/cases.h"
#include "findings/compare.h"
#include "findings/measured.h"
#include "findings/report.h"
#include "findings/rules.h"
#include "liberty/reader.h"
#include "report/kit_median.h"
#include "verilog/reader.h"
#include "findings_test_support.h"

namespace fs = std::filesystem;
using namespace vetrace;
using namespace vetrace::findings;
using namespace vetrace::findings::testing;

namespace {

const std::string cases = std::string(VETRACE_TEST_DIR) + "/cases/rules";
const std::string samples = std::string(VETRACE_TEST_DIR) + "/../lib/measured";
const std::string cell = "sky130_fd_io__top_gpiov2";
const std::string corner = "tt_tt_025C_1v80_3v30";

std::string kit_liberty() {
  const char* root = std::getenv("PDK_ROOT");
  if (!root || !*root) return "";
  return std::string(root) + "/sky130A/libs.ref/sky130_fd_io/lib/" + cell + "_" + corner + ".lib";
}

MeasuredArc measured(const std::string& source, const std::string& destination, const std::string& slot, double ns) {
  MeasuredArc arc;
  arc.source = source;
  arc.destination = destination;
  arc.slot = slot_named(slot);
  arc.timing_type = arc.slot < 2 ? "combinational" : (arc.slot == 2 || arc.slot == 4) ? "three_state_disable"
                                                                                      : "three_state_enable";
  arc.value_ns = ns;
  arc.file = "test.measured";
  return arc;
}

std::string path_module(const std::string& values) {
  return "`timescale 1ns/1ps\nmodule m (A, Y);\n  input A;\n  output Y;\n  specify\n    (A => Y) = " + values +
         ";\n  endspecify\nendmodule\n";
}

// Verdict of the rise and fall rule on one model pair against one measured pair
Verdict rise_fall_verdict(double model_rise, double model_fall, double rise, double fall) {
  std::ostringstream values;
  values << "(" << model_rise << ", " << model_fall << ")";
  ReadModule read = read_module(path_module(values.str()));
  ModuleView view = view_of(read.module());
  auto judgements = judge_rise_fall(view, {measured("A", "Y", "01", rise), measured("A", "Y", "10", fall)});
  if (judgements.size() != 1) throw std::runtime_error("expected one judgement");
  return judgements.front().verdict;
}

std::string enable_module(const std::string& values) {
  return "`timescale 1ns/1ps\nmodule m (EN, Y);\n  input EN;\n  output Y;\n  specify\n    (EN => Y) = " + values +
         ";\n  endspecify\nendmodule\n";
}

// Findings of the kit's gpiov2 views against a committed sample at the SDF reference point
struct SampleFindings {
  verilog::Design design;
  liberty::Group kit;
  liberty::Group sample;
  ReferencePoint point;
  PadFindings findings;
};

SampleFindings sample_findings(const std::string& sample_path) {
  SampleFindings read;
  read.design = verilog::read_files({verilog::kit_verilog_path()}, verilog::kit_read_options());
  if (!read.design.errors.empty() || !read.design.module(cell)) throw std::runtime_error("the kit's Verilog does not read");
  read.kit = liberty::parse_file(kit_liberty());
  read.sample = liberty::parse_file(sample_path);
  read.point.transition_ns = 0.01;
  read.point.external_load_pf = 5;
  read.point.total_load_pf = 5 + report::pad_capacitance(read.sample, cell, "sample");
  read.findings = pad_findings(*read.design.module(cell), read.sample, read.kit, cell, read.point);
  return read;
}

}  // namespace

TEST(FindingsFit, ScaledMisfitIgnoresACommonScale) {
  std::cout << "findings: scale fit of equal, scaled and uneven pairs\n";
  EXPECT_NEAR(scaled_misfit({2, 3}, {2, 3}), 0, 1e-12);
  EXPECT_NEAR(scaled_misfit({4, 6}, {2, 3}), 0, 1e-12);
  EXPECT_NEAR(scaled_misfit({2, 2 * std::exp(0.2)}, {1, 1}), 0.1, 1e-12);
}

TEST(FindingsFit, ScaledMisfitRefusesBadInput) {
  std::cout << "findings: scale fit refuses zero, negative, NaN and unequal input\n";
  EXPECT_THROW(scaled_misfit({0, 3}, {2, 3}), std::runtime_error);
  EXPECT_THROW(scaled_misfit({2, 3}, {2, -3}), std::runtime_error);
  EXPECT_THROW(scaled_misfit({2, NAN}, {2, 3}), std::runtime_error);
  EXPECT_THROW(scaled_misfit({2, 3}, {2}), std::runtime_error);
  EXPECT_THROW(scaled_misfit({}, {}), std::runtime_error);
}

TEST(FindingsRiseFall, SwapUniformlySlowerFiresAndStraightStaysSilent) {
  std::cout << "findings: the finding R19 pair, swapped and straight\n";
  EXPECT_EQ(rise_fall_verdict(4.0, 2.667, 2.0, 3.0), Verdict::fires);
  EXPECT_EQ(rise_fall_verdict(2.667, 4.0, 2.0, 3.0), Verdict::silent);
}

TEST(FindingsRiseFall, UnequalValuesInBothOrders) {
  std::cout << "findings: rise and fall with the measured fall first slower, then faster\n";
  EXPECT_EQ(rise_fall_verdict(3.0, 2.0, 2.0, 3.0), Verdict::fires);
  EXPECT_EQ(rise_fall_verdict(2.0, 3.0, 3.0, 2.0), Verdict::fires);
  EXPECT_EQ(rise_fall_verdict(3.0, 2.0, 3.0, 2.0), Verdict::silent);
  EXPECT_EQ(rise_fall_verdict(2.0, 3.0, 2.0, 3.0), Verdict::silent);
}

TEST(FindingsRiseFall, JustPastTheTenPercentMarginFires) {
  // With opposite orders the exchanged pair fits better by the smaller of the two log ratios
  std::cout << "findings: both ratios 1 percent past and 1 percent short of 1.10\n";
  double past = 1.10 * 1.01;
  double short_of = 1.10 * 0.99;
  EXPECT_EQ(rise_fall_verdict(2.0 * past, 2.0, 2.0, 2.0 * past), Verdict::fires);
  EXPECT_EQ(rise_fall_verdict(2.0 * short_of, 2.0, 2.0, 2.0 * past), Verdict::silent);
  EXPECT_EQ(rise_fall_verdict(2.0 * past, 2.0, 2.0, 2.0 * short_of), Verdict::silent);
}

TEST(FindingsRiseFall, ZeroDelayIsNotJudged) {
  std::cout << "findings: a zero Verilog delay gives no verdict\n";
  EXPECT_EQ(rise_fall_verdict(0, 0, 2.0, 3.0), Verdict::not_judged);
}

TEST(FindingsTurnOff, SlotExchangeJustPastTheMargin) {
  std::cout << "findings: Z1 and Z0 exchanged by a ratio 1 percent past and short of 1.10\n";
  auto verdict = [](double ratio) {
    std::ostringstream values;
    values << "(1.0, 1.0, 2.0, " << 3.0 << ", 2.0, " << 3.0 * ratio << ")";
    ReadModule read = read_module(enable_module(values.str()));
    ModuleView view = view_of(read.module());
    auto judgements = judge_turn_off(view,
                                     {measured("EN", "Y", "0Z", 2.0), measured("EN", "Y", "1Z", 2.0),
                                      measured("EN", "Y", "Z1", 3.0 * ratio), measured("EN", "Y", "Z0", 3.0)},
                                     {});
    for (const Judgement& judgement : judgements)
      if (judgement.rule == turn_off_slot) return judgement.verdict;
    throw std::runtime_error("no slot judgement");
  };

  // Four slots, two exchanged: the gain is the log ratio over the root of 2
  double margin = std::exp(std::log(1.10) * std::sqrt(2.0));
  EXPECT_EQ(verdict(margin * 1.01), Verdict::fires);
  EXPECT_EQ(verdict(margin * 0.99), Verdict::silent);
}

TEST(FindingsTurnOff, TwoValuesReachingZByMeasurementFireOnlyWhereTheConditionHolds) {
  std::cout << "findings: a measured disable in a state only one path's condition allows\n";
  ReadModule read = read_module(
      "`timescale 1ns/1ps\nmodule m (EN, S, Y);\n  input EN, S;\n  output Y;\n  specify\n"
      "    if (S) (EN => Y) = (2.0, 3.0);\n    if (!S) (EN => Y) = (2.0, 3.0, 4.0);\n  endspecify\nendmodule\n");
  ModuleView view = view_of(read.module());
  MeasuredArc disable = measured("EN", "Y", "0Z", 4.0);
  for (int s : {1, 0}) {
    disable.state = {{"S", s}};
    disable.when = s ? "S" : "!S";
    int fired = 0;
    for (const Judgement& judgement : judge_turn_off(view, {disable}, {}))
      if (judgement.rule == turn_off_missing && judgement.verdict == Verdict::fires) fired = judgement.location.line;
    EXPECT_EQ(fired, s ? 6 : 0) << "S = " << s;
  }
}

TEST(FindingsVerilogView, GateAndPathTakeTheLargerInBothOrders) {
  std::cout << "findings: a constant assign delay beside a path, each the larger once\n";
  for (auto [gate, path, expected] : {std::tuple{3.0, 2.0, 3.0}, std::tuple{2.0, 4.0, 4.0}}) {
    std::ostringstream text;
    text << "`timescale 1ns/1ps\nmodule m (A, Y);\n  input A;\n  output Y;\n  assign #" << gate
         << " Y = A;\n  specify\n    (A => Y) = " << path << ";\n  endspecify\nendmodule\n";
    ReadModule read = read_module(text.str());
    ModuleView view = view_of(read.module());
    VerilogDelay delay = verilog_delay(view, measured("A", "Y", "01", 3.0));
    EXPECT_DOUBLE_EQ(delay.value_ns, expected) << "gate " << gate << ", path " << path;
    EXPECT_EQ(delay.line, gate > path ? 5 : 7);
  }
}

TEST(FindingsVerilogView, TimeUnitScalesTheDelay) {
  std::cout << "findings: a 10ps time unit and a missing one\n";
  std::string text = path_module("(200, 300)");
  ReadModule read = read_module("`timescale 10ps/1ps\n" + text.substr(text.find('\n') + 1));
  VerilogDelay delay = verilog_delay(view_of(read.module()), measured("A", "Y", "10", 3.0));
  EXPECT_NEAR(delay.value_ns, 3.0, 1e-12);
  ReadModule bare = read_module(text.substr(text.find('\n') + 1));
  EXPECT_THROW(view_of(bare.module()), std::runtime_error);
}

TEST(FindingsVerilogView, GateSixTakesTheSmallerTurnOffInBothOrders) {
  std::cout << "findings: two gate values, rise below and above fall\n";
  auto six = [](double rise, double fall) {
    verilog::DelayValue one, two;
    one.constant = two.constant = true;
    one.typ_value = one.min_value = one.max_value = rise;
    two.typ_value = two.min_value = two.max_value = fall;
    return gate_six({one, two}, verilog::Location{});
  };
  EXPECT_DOUBLE_EQ(six(2, 5)[slot_named("0Z")].typical, 2);
  EXPECT_DOUBLE_EQ(six(5, 2)[slot_named("1Z")].typical, 2);
  EXPECT_DOUBLE_EQ(six(5, 2)[slot_named("Z1")].typical, 5);
  EXPECT_DOUBLE_EQ(six(5, 2)[slot_named("Z0")].typical, 2);
}

TEST(FindingsVerilogView, StateLeavingAnInputUnsetIsOpen) {
  std::cout << "findings: a measured state that does not set a condition input\n";
  ReadModule read = read_module(
      "`timescale 1ns/1ps\nmodule m (A, S, Y);\n  input A, S;\n  output Y;\n  specify\n"
      "    if (S) (A => Y) = 1.0;\n    if (!S) (A => Y) = 2.0;\n  endspecify\nendmodule\n");
  VerilogDelay delay = verilog_delay(view_of(read.module()), measured("A", "Y", "01", 1.0));
  EXPECT_EQ(delay.choice, "open");
  EXPECT_FALSE(delay.has_value());
}

TEST(FindingsSetupHold, OrderAgainstTheLibertyAndBothDirections) {
  std::cout << "findings: setup order as the Liberty, swapped, stated both ways, and unrelated\n";
  liberty::Group library = liberty::parse_file(cases + "/setup_order.lib");
  auto arcs = constraint_arcs(library, "setup_order");
  ASSERT_EQ(arcs.size(), 2u);
  auto verdicts = [&](const std::string& checks) {
    ReadModule read = read_module("`timescale 1ns/1ps\nmodule m (CLK, D, E, Q);\n  input CLK, D, E;\n  output Q;\n"
                                  "  specify\n" + checks + "  endspecify\nendmodule\n");
    std::vector<Verdict> found;
    for (const Judgement& judgement : judge_setup_hold(read.module(), arcs)) found.push_back(judgement.verdict);
    return found;
  };
  EXPECT_EQ(verdicts("    $setup(D, posedge CLK, 1);\n"), std::vector<Verdict>{Verdict::silent});
  EXPECT_EQ(verdicts("    $setup(posedge CLK, D, 1);\n"), std::vector<Verdict>{Verdict::fires});
  EXPECT_EQ(verdicts("    $hold(D, posedge CLK, 1);\n"), std::vector<Verdict>{Verdict::fires});
  EXPECT_EQ(verdicts("    $setuphold(posedge D, CLK, 1, 1);\n    $setuphold(posedge CLK, D, 1, 1);\n"),
            (std::vector<Verdict>{Verdict::silent, Verdict::silent}));
  EXPECT_EQ(verdicts("    $setup(E, posedge CLK, 1);\n"), std::vector<Verdict>{Verdict::not_judged});
}

TEST(FindingsSetupHold, EachCheckCitesTheArcOfItsOwnKind) {
  std::cout << "findings: $setup and $hold cite the constraint arc of their own kind, in both Liberty orders\n";
  auto message = [](const std::string& library_text, const std::string& check) {
    liberty::Group library = liberty::parse_text(library_text, "own_kind.lib");
    ReadModule read = read_module("`timescale 1ns/1ps\nmodule m (CLK, D, Q);\n  input CLK, D;\n  output Q;\n"
                                  "  specify\n    " + check + "\n  endspecify\nendmodule\n");
    std::vector<Judgement> judgements = judge_setup_hold(read.module(), constraint_arcs(library, "m"));
    return judgements.size() == 1 ? judgements.front().message : std::string("not one judgement");
  };
  auto library_text = [](const std::string& first, const std::string& second) {
    return "library (own_kind) {\n  cell (m) {\n    pin (CLK) { direction : input; }\n    pin (D) {\n"
           "      direction : input;\n      timing () {\n        related_pin : \"CLK\";\n"
           "        timing_type : " + first + ";\n      }\n      timing () {\n        related_pin : \"CLK\";\n"
           "        timing_type : " + second + ";\n      }\n    }\n    pin (Q) { direction : output; }\n  }\n}\n";
  };
  std::string setup_first = library_text("setup_rising", "hold_rising");
  std::string hold_first = library_text("hold_rising", "setup_rising");

  // Name the swapped $hold's own arc
  std::string swapped = message(setup_first, "$hold(D, posedge CLK, 0.1);");
  std::cout << "findings: " << swapped << "\n";
  EXPECT_NE(swapped.find("hold_rising arc at own_kind.lib:10"), std::string::npos);
  EXPECT_EQ(swapped.find("setup_rising"), std::string::npos);
  EXPECT_NE(message(hold_first, "$hold(D, posedge CLK, 0.1);").find("hold_rising arc at own_kind.lib:6"),
            std::string::npos);

  // Name the straight checks' own arcs in both orders
  EXPECT_NE(message(setup_first, "$hold(posedge CLK, D, 0.1);").find("hold_rising arc at own_kind.lib:10"),
            std::string::npos);
  EXPECT_NE(message(hold_first, "$setup(D, posedge CLK, 0.2);").find("setup_rising arc at own_kind.lib:10"),
            std::string::npos);
  EXPECT_NE(message(setup_first, "$setup(D, posedge CLK, 0.2);").find("setup_rising arc at own_kind.lib:6"),
            std::string::npos);

  // Fall back to the other kind when the Liberty has only that one
  std::string setup_only = library_text("setup_rising", "setup_falling");
  EXPECT_NE(message(setup_only, "$hold(D, posedge CLK, 0.1);").find("setup_rising arc at own_kind.lib:6"),
            std::string::npos);
}

TEST(FindingsCases, EveryCaseGivesItsExpectedFindings) {
  std::cout << "findings: every case of tests/cases/rules\n";
  std::vector<std::string> names;
  for (const auto& entry : fs::directory_iterator(cases))
    if (entry.path().extension() == ".v") names.push_back(entry.path().stem().string());
  ASSERT_GE(names.size(), 14u);
  for (const std::string& name : names) {
    CaseResult result = run_case(cases, name);
    std::cout << "findings: case " << name << ", " << result.fired.size() << " fired\n";
    EXPECT_TRUE(result.matches()) << name;
  }
}

TEST(FindingsCases, EachRuleFiresOnSomeCase) {
  std::cout << "findings: each of the five rules fires on an own case\n";
  std::set<std::string> fired;
  for (const auto& entry : fs::directory_iterator(cases)) {
    if (entry.path().extension() != ".v") continue;
    for (const auto& finding : run_case(cases, entry.path().stem().string()).fired) fired.insert(finding.first);
  }
  EXPECT_EQ(fired, (std::set<std::string>{rise_fall_swapped, turn_off_missing, turn_off_slot, setup_hold_order,
                                          mixed_delays}));
}

TEST(FindingsCases, MissingOrGarbledInputFails) {
  std::cout << "findings: a case without its expected list, and garbled lists and measurements\n";
  fs::path folder = fs::temp_directory_path() / ("vetrace_findings_" + std::to_string(::getpid()));
  fs::remove_all(folder);
  fs::create_directories(folder);
  fs::copy_file(cases + "/push_pull.v", folder / "push_pull.v");
  EXPECT_THROW(run_case(folder.string(), "push_pull"), std::runtime_error);
  std::ofstream(folder / "push_pull.expected") << "turn_off_missing seven\n";
  EXPECT_THROW(run_case(folder.string(), "push_pull"), std::runtime_error);
  std::ofstream(folder / "push_pull.expected") << "no_such_rule 7\n";
  EXPECT_THROW(run_case(folder.string(), "push_pull"), std::runtime_error);
  std::ofstream(folder / "push_pull.expected") << "# none\n";
  std::ofstream(folder / "push_pull.measured") << "A Y 01\n";
  EXPECT_THROW(run_case(folder.string(), "push_pull"), std::runtime_error);
  std::ofstream(folder / "push_pull.measured") << "A Y 0X 2.0\n";
  EXPECT_THROW(run_case(folder.string(), "push_pull"), std::runtime_error);
  std::ofstream(folder / "push_pull.measured") << "A Y 01 2.0 S=2\n";
  EXPECT_THROW(run_case(folder.string(), "push_pull"), std::runtime_error);
  std::ofstream(folder / "push_pull.measured") << "A Y 01 2.0\n";
  EXPECT_TRUE(run_case(folder.string(), "push_pull").matches());
  fs::remove_all(folder);
}

TEST(FindingsCases, CommandFailsOnAMissAndOnAStaleListedMiss) {
  std::cout << "findings: vetrace rules with an unlisted miss, a listed miss and a stale row\n";
  fs::path folder = fs::temp_directory_path() / ("vetrace_rules_" + std::to_string(::getpid()));
  fs::remove_all(folder);
  fs::create_directories(folder);
  for (const char* suffix : {".v", ".lib", ".expected"})
    fs::copy_file(cases + "/setup_swapped" + suffix, folder / (std::string("setup_swapped") + suffix));
  std::ofstream(folder / "pending") << "spec:other   a row of another part\n";
  std::ostringstream out, errors;
  EXPECT_EQ(command_rules({folder.string(), "--pending", (folder / "pending").string()}, out, errors), 0);

  // Expect nothing, so the finding is a miss
  std::ofstream(folder / "setup_swapped.expected") << "# none\n";
  EXPECT_EQ(command_rules({folder.string(), "--pending", (folder / "pending").string()}, out, errors), 1);
  std::ofstream(folder / "pending") << "miss:rules:setup_swapped   the case misses\n";
  EXPECT_EQ(command_rules({folder.string(), "--pending", (folder / "pending").string()}, out, errors), 0);

  // List it although it matches
  fs::copy_file(cases + "/setup_swapped.expected", folder / "setup_swapped.expected",
                fs::copy_options::overwrite_existing);
  EXPECT_EQ(command_rules({folder.string(), "--pending", (folder / "pending").string()}, out, errors), 1);
  EXPECT_EQ(command_rules({(folder / "none").string()}, out, errors), 2);
  fs::remove_all(folder);
}

TEST(FindingsMeasured, SlotsOfEachArcType) {
  std::cout << "findings: slots of the delay tables of each timing_type\n";
  EXPECT_EQ(slot_of("combinational", "cell_rise"), slot_named("01"));
  EXPECT_EQ(slot_of("combinational", "cell_fall"), slot_named("10"));
  EXPECT_EQ(slot_of("three_state_enable", "cell_rise"), slot_named("Z1"));
  EXPECT_EQ(slot_of("three_state_enable", "cell_fall"), slot_named("Z0"));
  EXPECT_EQ(slot_of("three_state_disable", "cell_rise"), slot_named("0Z"));
  EXPECT_EQ(slot_of("three_state_disable", "cell_fall"), slot_named("1Z"));
  EXPECT_THROW(slot_of("setup_rising", "cell_rise"), std::runtime_error);
  EXPECT_THROW(slot_of("combinational", "rise_transition"), std::runtime_error);
  EXPECT_THROW(slot_named("X1"), std::runtime_error);
}

TEST(FindingsKit, GpioBlockKeepsTurnOffAndOrderRulesSilent) {
  std::cout << "findings: the kit's gpiov2 specify block with the kit's Liberty and the CI sample\n";
  ASSERT_FALSE(kit_liberty().empty()) << "PDK_ROOT is not set; the kit's gpiov2 views are needed";
  PadFindings findings = sample_findings(samples + "/" + corner + "/" + cell + ".lib").findings;

  std::size_t turn_off = 0, order = 0;
  for (const Judgement& judgement : findings.judgements) {
    if (judgement.rule == turn_off_missing) {
      ++turn_off;
      EXPECT_NE(judgement.verdict, Verdict::fires) << judgement.message;
    }
    if (judgement.rule == setup_hold_order) {
      ++order;
      EXPECT_EQ(judgement.verdict, Verdict::silent) << judgement.message;
    }
    if (judgement.rule == turn_off_slot) {
      EXPECT_NE(judgement.verdict, Verdict::fires) << judgement.message;
    }
  }

  // The kit's 32 paths and 53 setup and hold checks
  EXPECT_EQ(turn_off, 32u);
  EXPECT_EQ(order, 53u);
}

TEST(FindingsKit, ViewsAtTheReferencePointAgainstHandFigures) {
  std::cout << "findings: the CI sample's OUT rise against the kit's table read by hand\n";
  ASSERT_FALSE(kit_liberty().empty()) << "PDK_ROOT is not set; the kit's gpiov2 views are needed";
  SampleFindings read = sample_findings(samples + "/" + corner + "/" + cell + ".lib");
  const ReferencePoint& point = read.point;
  const PadFindings& findings = read.findings;
  ASSERT_EQ(findings.rows.size(), 6u);

  // The kit's OUT rise of DM 110, SLOW 0 at 0.01 ns lies on its first row, between 3.46242 and 15.5797 pF, where
  // it reads 3.7187524 and 4.8931601 ns: 3.7187524 + (5.63468 - 3.46242) / 12.11728 * 1.1744077 = 3.92929 ns
  const ComparisonRow& rise = findings.rows.front();
  ASSERT_EQ(rise.measured.slot, slot_named("01"));
  EXPECT_NEAR(point.total_load_pf, 5.63468, 1e-5);
  EXPECT_NEAR(rise.kit.value_ns, 3.92929, 2e-5);

  // Line 4836 of the kit's model gives OUT to PAD in this state (0:0:0, 0:0:0)
  EXPECT_EQ(rise.verilog.line, 4836);
  EXPECT_EQ(rise.verilog.value_ns, 0);
  ASSERT_TRUE(rise.verilog_error_pct.has_value());
  EXPECT_DOUBLE_EQ(*rise.verilog_error_pct, -100);
  EXPECT_NEAR(rise.kit_error_pct, (3.92929 - rise.measured.value_ns) / rise.measured.value_ns * 100, 1e-3);

  // The disable meets the kit at its lightest load, 1.12721 pF
  for (const ComparisonRow& row : findings.rows)
    if (row.measured.timing_type == "three_state_disable") {
      EXPECT_DOUBLE_EQ(row.kit.index_2, 1.12721);
    }
}

TEST(FindingsKit, FullSampleGivesOneRowEachStateAndFewerUnmeasured) {
  std::cout << "findings: the full-library sample with SLOW 0 and 1\n";
  ASSERT_FALSE(kit_liberty().empty()) << "PDK_ROOT is not set; the kit's gpiov2 views are needed";
  PadFindings findings = sample_findings(samples + "/full/" + corner + "/" + cell + ".lib").findings;
  ASSERT_EQ(findings.rows.size(), 12u);
  std::set<int> lines;
  for (const ComparisonRow& row : findings.rows)
    if (row.measured.source == "OUT") lines.insert(row.verilog.line);
  EXPECT_EQ(lines, (std::set<int>{4836, 4837}));
  for (const Unmeasured& list : findings.unmeasured)
    if (list.source == "OUT") {
      EXPECT_EQ(list.states.size(), 10u);
    }
}

TEST(FindingsKit, MissingKitArcOrMeasurementFails) {
  std::cout << "findings: a kit without the arc, and a measured library without a delay\n";
  ASSERT_FALSE(kit_liberty().empty()) << "PDK_ROOT is not set; the kit's gpiov2 views are needed";
  verilog::Design design = verilog::read_files({verilog::kit_verilog_path()}, verilog::kit_read_options());
  std::string sample_path = samples + "/" + corner + "/" + cell + ".lib";
  liberty::Group sample = liberty::parse_file(sample_path);
  ReferencePoint point;
  point.transition_ns = 0.01;
  point.external_load_pf = 5;
  point.total_load_pf = 5.63468;

  // Rename the kit's combinational arcs of OUT, so the kit gives no table for them
  std::string kit_text = files::read_text(kit_liberty());
  for (std::size_t at = kit_text.find("related_pin : \"OUT\""); at != std::string::npos;
       at = kit_text.find("related_pin : \"OUT\"", at))
    kit_text.replace(at, 19, "related_pin : \"OUX\"");
  liberty::Group kit = liberty::parse_text(kit_text, "kit without OUT arcs");
  EXPECT_THROW(pad_findings(*design.module(cell), sample, kit, cell, point), std::runtime_error);

  // Rename every timing group of the sample, so it holds no delay
  std::string sample_text = files::read_text(sample_path);
  for (std::size_t at = sample_text.find("timing ()"); at != std::string::npos; at = sample_text.find("timing ()", at + 3))
    sample_text.replace(at, 9, "untimed ()");
  liberty::Group empty = liberty::parse_text(sample_text, "sample without delays");
  liberty::Group real_kit = liberty::parse_file(kit_liberty());
  EXPECT_THROW(pad_findings(*design.module(cell), empty, real_kit, cell, point), std::runtime_error);
}

TEST(FindingsReport, KitErrorsInTheHistogramAreAgainstTheMeasurement) {
  std::cout << "findings: a kit point above the measurement counts as a positive error\n";
  report::MedianResult points;
  report::PointError point{};
  point.timing_type = "combinational";
  point.written = 2.0;
  point.kit = 3.0;
  points.points.push_back(point);
  PadFindings findings;
  auto series = error_series(findings, points);
  ASSERT_EQ(series.size(), 1u);
  EXPECT_DOUBLE_EQ(series.front().errors_pct.front(), 50);
  EXPECT_THROW(error_series(findings, report::MedianResult{}), std::runtime_error);
}

TEST(LibertyFunction, BindingOfEachOperator) {
  std::cout << "findings: Liberty functions with every operator and its binding\n";
  std::map<std::string, int> values = {{"A", 1}, {"B", 0}, {"C", 1}, {"DM[2]", 1}};
  EXPECT_TRUE(liberty::evaluate_function("A", values));
  EXPECT_FALSE(liberty::evaluate_function("!A", values));
  EXPECT_FALSE(liberty::evaluate_function("A'", values));
  EXPECT_TRUE(liberty::evaluate_function("B | A & C", values));
  EXPECT_FALSE(liberty::evaluate_function("(B | A) & B", values));
  EXPECT_FALSE(liberty::evaluate_function("A C B", values));
  EXPECT_TRUE(liberty::evaluate_function("A ^ B & C", values));
  EXPECT_FALSE(liberty::evaluate_function("A ^ C", values));
  EXPECT_TRUE(liberty::evaluate_function("B + A * DM[2]", values));
  EXPECT_TRUE(liberty::evaluate_function("!B & 1 | 0", values));
  EXPECT_EQ(liberty::function_names("!OE_N & DM[2] | OE_N"), (std::vector<std::string>{"OE_N", "DM[2]"}));
}

TEST(LibertyFunction, GarbledOrUnsetFails) {
  std::cout << "findings: empty, unbalanced and dangling functions, and a name left unset\n";
  std::map<std::string, int> values = {{"A", 1}};
  for (const char* garbled : {"", "(A", "A)", "A &", "& A", "!", "A | | A", "'A"})
    EXPECT_THROW(liberty::evaluate_function(garbled, values), liberty::ParseError) << garbled;
  EXPECT_THROW(liberty::evaluate_function("A & B", values), liberty::ParseError);
}

TEST(FindingsTurnOff, BestExchangeNamedWhicheverPairItIs) {
  std::cout << "findings: 0Z and Z1 exchanged, then 1Z and Z0 exchanged\n";
  std::vector<MeasuredArc> arcs = {measured("EN", "Y", "0Z", 2.0), measured("EN", "Y", "Z1", 5.0),
                                   measured("EN", "Y", "1Z", 2.2), measured("EN", "Y", "Z0", 6.0)};
  for (auto [values, pair] : {std::pair{"(1.0, 1.0, 5.0, 2.0, 2.2, 6.0)", "0Z and Z1 exchanged"},
                              std::pair{"(1.0, 1.0, 2.0, 5.0, 6.0, 2.2)", "1Z and Z0 exchanged"}}) {
    ReadModule read = read_module(enable_module(values));
    ModuleView view = view_of(read.module());
    bool found = false;
    for (const Judgement& judgement : judge_turn_off(view, arcs, {})) {
      if (judgement.rule != turn_off_slot) continue;
      found = true;
      EXPECT_EQ(judgement.verdict, Verdict::fires) << values;
      EXPECT_NE(judgement.message.find(pair), std::string::npos) << judgement.message;
    }
    EXPECT_TRUE(found) << values;
  }
}

TEST(FindingsVerilogView, GateAloneGivesTheDelayWhereNoPathHolds) {
  std::cout << "findings: a constant assign delay where no conditional path holds\n";
  ReadModule read = read_module(
      "`timescale 1ns/1ps\nmodule m (A, S, Y);\n  input A, S;\n  output Y;\n  assign #3 Y = A & S;\n  specify\n"
      "    if (S) (A => Y) = 1.0;\n  endspecify\nendmodule\n");
  ModuleView view = view_of(read.module());
  MeasuredArc arc = measured("A", "Y", "01", 3.0);
  arc.state = {{"S", 0}};
  VerilogDelay delay = verilog_delay(view, arc);
  EXPECT_EQ(delay.choice, "gate");
  EXPECT_DOUBLE_EQ(delay.value_ns, 3.0);
  arc.state.clear();
  delay = verilog_delay(view, arc);
  EXPECT_EQ(delay.choice, "open");
  EXPECT_FALSE(delay.has_value());
}
