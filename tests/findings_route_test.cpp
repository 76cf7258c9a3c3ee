// Gate chains and constant conditions
#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "findings/compare.h"
#include "findings/measured.h"
#include "findings/route.h"
#include "files/files.h"
#include "verilog/per_state.h"
#include "verilog/reader.h"
#include "findings_test_support.h"

namespace fs = std::filesystem;
using namespace vetrace;
using namespace vetrace::findings;
using namespace vetrace::findings::testing;

namespace {

const std::string cases = std::string(VETRACE_TEST_DIR) + "/cases/rules";

void say(const std::string& message) { std::cout << "[route] " << message << std::endl; }

ReadModule read_case(const std::string& name) {
  ReadModule read{verilog::read_files({cases + "/" + name + ".v"}, verilog::ReadOptions{})};
  if (!read.design.errors.empty()) throw std::runtime_error(read.design.errors.front().what());
  return read;
}

// Module a, b to z with the given body and a specify path
std::string chain_module(const std::string& body, const std::string& path_delay) {
  return "`timescale 1ns/1ps\nmodule m (a, b, z);\n  input a, b;\n  output z;\n  wire n, p;\n" + body +
         "  specify\n    (a => z) = " + path_delay + ";\n  endspecify\nendmodule\n";
}

MeasuredArc measured(const std::string& source, const std::string& destination, int slot, double ns,
                     std::map<std::string, int> state = {}) {
  MeasuredArc arc;
  arc.source = source;
  arc.destination = destination;
  arc.slot = slot;
  arc.timing_type = "combinational";
  arc.value_ns = ns;
  arc.state = state;
  arc.file = "test.measured";
  return arc;
}

// Delay of z after a rises and after a falls, by Icarus with -gspecify, with b and s held high
std::pair<double, double> icarus_delays(const std::string& source_path, const std::string& module_name,
                                        const std::string& ports, const std::string& folder) {
  fs::create_directories(folder);
  std::string testbench = folder + "/tb.v";
  std::ofstream out(testbench);
  out << "`timescale 1ns/1ps\nmodule tb;\n  reg a = 0, b = 1, s = 1;\n  wire z;\n  " << module_name << " dut ("
      << ports << ");\n  real t;\n"
      << "  initial begin\n    #20 t = $realtime; a = 1;\n    @(z);\n    $display(\"rise %0.3f\", $realtime - t);\n"
      << "    #20 t = $realtime; a = 0;\n    @(z);\n    $display(\"fall %0.3f\", $realtime - t);\n"
      << "    $finish;\n  end\nendmodule\n";
  out.close();
  std::string compiled = folder + "/tb.vvp";
  files::ProgramRun compile =
      files::run_program("iverilog", {"-gspecify", "-o", compiled, testbench, source_path}, folder + "/iverilog.log");
  if (compile.exit_code != 0) throw std::runtime_error("iverilog failed: " + compile.output);
  files::ProgramRun run = files::run_program("vvp", {compiled}, folder + "/vvp.log");
  if (run.exit_code != 0) throw std::runtime_error("vvp failed: " + run.output);

  // Read the two lines back
  double rise = NAN, fall = NAN;
  std::istringstream lines(run.output);
  for (std::string word; lines >> word;) {
    if (word == "rise") lines >> rise;
    if (word == "fall") lines >> fall;
  }
  if (std::isnan(rise) || std::isnan(fall)) throw std::runtime_error("vvp printed no rise and fall: " + run.output);
  return {rise, fall};
}

}  // namespace

TEST(FindingsRoute, ParserRecordsGatesAndAssignmentsWithTheirInputs) {
  say("drivers of gates, assignments and a net declaration assignment");
  ReadModule read = read_module(chain_module(
      "  and #(2, 3) g1 (n, a, b);\n  bufif1 g2 (z, n, b);\n  assign p = n;\n  assign #1 q = ~n & a;\n"
      "  wire r = p;\n", "1"));
  const auto& drivers = read.module().drivers;
  ASSERT_EQ(drivers.size(), 5u);
  EXPECT_EQ(drivers[0].primitive, "and");
  EXPECT_EQ(drivers[0].outputs, std::vector<std::string>{"n"});
  EXPECT_EQ(drivers[0].inputs, (std::vector<std::pair<std::string, int>>{{"a", 1}, {"b", 2}}));
  EXPECT_GE(drivers[0].delay, 0);
  EXPECT_EQ(drivers[1].inputs, (std::vector<std::pair<std::string, int>>{{"n", 1}, {"b", 2}}));
  EXPECT_EQ(drivers[1].delay, -1);
  EXPECT_TRUE(drivers[2].plain);
  EXPECT_FALSE(drivers[3].plain);
  EXPECT_EQ(drivers[3].inputs, (std::vector<std::pair<std::string, int>>{{"n", 1}, {"a", 1}}));
  EXPECT_GE(drivers[3].delay, 0);
  EXPECT_EQ(drivers[4].outputs, std::vector<std::string>{"r"});
  EXPECT_TRUE(drivers[4].plain);
}

TEST(FindingsRoute, FollowsTheEdgeThroughEachGate) {
  say("a non-inverting chain keeps the edge, an inverting one turns the upstream edge");
  ReadModule straight = read_module(chain_module("  and #(2, 3) g1 (n, a, b);\n  buf g2 (z, n);\n", "1"));
  EXPECT_DOUBLE_EQ(route_of(straight.module(), "a", "z", 0).value, 2);
  EXPECT_DOUBLE_EQ(route_of(straight.module(), "a", "z", 1).value, 3);

  // Sum the and gate's fall into the not gate's rise
  ReadModule turned = read_module(chain_module("  and #(2, 3) g1 (n, a, b);\n  not #(5, 7) g2 (z, n);\n", "1"));
  EXPECT_DOUBLE_EQ(route_of(turned.module(), "a", "z", 0).value, 8);
  EXPECT_DOUBLE_EQ(route_of(turned.module(), "a", "z", 1).value, 9);

  // Take the larger of rise and fall ahead of an xor
  ReadModule either = read_module(chain_module("  and #(2, 3) g1 (n, a, b);\n  xor g2 (z, n, b);\n", "1"));
  EXPECT_DOUBLE_EQ(route_of(either.module(), "a", "z", 0).value, 3);
  EXPECT_DOUBLE_EQ(route_of(either.module(), "a", "z", 1).value, 3);
}

TEST(FindingsRoute, TakesTheLargerOfTwoChainsInBothOrders) {
  say("two chains from a to z, the larger first and second");
  for (const auto& [first, second] : {std::pair<std::string, std::string>{"4", "6"}, {"6", "4"}}) {
    ReadModule read = read_module(chain_module("  buf #" + first + " g1 (n, a);\n  buf #" + second +
                                               " g2 (p, a);\n  or g3 (z, n, p);\n", "1"));
    Route route = route_of(read.module(), "a", "z", 0);
    EXPECT_TRUE(route.reached);
    EXPECT_DOUBLE_EQ(route.value, 6);
    ASSERT_EQ(route.delays.size(), 1u);
  }
}

TEST(FindingsRoute, AddsNetDelaysAndNamesRunTimeDelays) {
  say("a net delay adds, a run-time delay is named and not summed, a loop ends");
  ReadModule net = read_module(chain_module("  wire #4 w;\n  buf #1 g1 (w, a);\n  buf g2 (z, w);\n", "1"));
  EXPECT_DOUBLE_EQ(route_of(net.module(), "a", "z", 0).value, 5);

  ReadModule variable = read_module(
      "`timescale 1ns/1ps\nmodule m (a, z);\n  input a;\n  output z;\n  integer d;\n  buf #d g1 (z, a);\n"
      "  specify\n    (a => z) = 1;\n  endspecify\nendmodule\n");
  Route route = route_of(variable.module(), "a", "z", 0);
  EXPECT_TRUE(route.reached);
  EXPECT_DOUBLE_EQ(route.value, 0);
  EXPECT_EQ(route.variable.size(), 1u);

  ReadModule loop = read_module(chain_module("  or #2 g1 (n, a, p);\n  buf #3 g2 (p, n);\n  buf g3 (z, n);\n", "1"));
  EXPECT_DOUBLE_EQ(route_of(loop.module(), "a", "z", 0).value, 2);

  ReadModule apart = read_module(chain_module("  buf #9 g1 (z, b);\n", "1"));
  EXPECT_FALSE(route_of(apart.module(), "a", "z", 0).reached);
  EXPECT_TRUE(delays_between(apart.module(), "a", "z").empty());
  EXPECT_EQ(delays_between(net.module(), "a", "z").size(), 2u);
}

TEST(FindingsRoute, VerilogViewAgreesWithIcarus) {
  say("the Verilog view of the chain cases against Icarus -gspecify, a second simulation");
  fs::path folder = fs::current_path() / "route_icarus";
  for (const char* name_text : {"gate_upstream", "gate_upstream_path_larger"}) {
    std::string name = name_text;
    ReadModule read = read_case(name);
    ModuleView view = view_of(read.module());
    double rise = verilog_delay(view, measured("a", "z", 0, 1)).value_ns;
    double fall = verilog_delay(view, measured("a", "z", 1, 1)).value_ns;
    auto [icarus_rise, icarus_fall] =
        icarus_delays(cases + "/" + name + ".v", name, ".a(a), .b(b), .z(z)", (folder / name).string());
    say(name + ": view rise " + std::to_string(rise) + " fall " + std::to_string(fall) + ", Icarus rise " +
           std::to_string(icarus_rise) + " fall " + std::to_string(icarus_fall));
    EXPECT_NEAR(rise, icarus_rise, 0.001);
    EXPECT_NEAR(fall, icarus_fall, 0.001);
  }

  // Compare the inverting chain, where a swapped sense would give 7 and 10
  std::string turned = chain_module("  and #(2, 3) g1 (n, a, b);\n  not #(5, 7) g2 (z, n);\n", "1");
  fs::create_directories(folder / "turned");
  std::ofstream((folder / "turned" / "m.v").string()) << turned;
  ReadModule read = read_module(turned);
  ModuleView view = view_of(read.module());
  auto [icarus_rise, icarus_fall] =
      icarus_delays((folder / "turned" / "m.v").string(), "m", ".a(a), .b(b), .z(z)", (folder / "turned").string());
  say("inverting chain: view rise " + std::to_string(verilog_delay(view, measured("a", "z", 0, 1)).value_ns) +
      ", Icarus z after a rises " + std::to_string(icarus_rise) + " and after a falls " +
      std::to_string(icarus_fall));
  EXPECT_NEAR(verilog_delay(view, measured("a", "z", 0, 1)).value_ns, icarus_fall, 0.001);
  EXPECT_NEAR(verilog_delay(view, measured("a", "z", 1, 1)).value_ns, icarus_rise, 0.001);
}

TEST(FindingsConstants, IfnoneDelayAgreesWithIcarus) {
  say("the ifnone delay of the constant-condition cases against Icarus -gspecify");
  fs::path folder = fs::current_path() / "constants_icarus";
  for (const char* name_text : {"parameter_condition", "specparam_condition", "parameter_and_input"}) {
    std::string name = name_text;
    std::string ports = ".a(a), .y(z)" + std::string(name == "parameter_and_input" ? ", .s(s)" : "");
    auto [icarus_rise, icarus_fall] = icarus_delays(cases + "/" + name + ".v", name, ports, (folder / name).string());
    say(name + ": Icarus rise " + std::to_string(icarus_rise) + " fall " + std::to_string(icarus_fall));
    EXPECT_NEAR(icarus_rise, 3.0, 0.001);
    EXPECT_NEAR(icarus_fall, 3.6, 0.001);
  }
}

TEST(FindingsConstants, ParameterConditionsTakeTheirValues) {
  say("a parameter or specparam at 0 in a condition is never true and leaves the ifnone delay");
  for (const char* name_text : {"parameter_condition", "specparam_condition", "parameter_and_input"}) {
    std::string name = name_text;
    ReadModule read = read_case(name);
    ModuleView view = view_of(read.module());

    // Tabulate no constant as an input
    for (const verilog::StateTable& table : view.tables)
      for (const std::string& input : table.inputs) EXPECT_TRUE(input != "P" && input != "S") << name;

    // Report the condition as never true
    bool never_true = false;
    for (const verilog::Finding& finding : verilog::structural_findings(read.module(), view.model))
      never_true = never_true || (finding.rule == "never_true" && finding.location.line == 9);
    EXPECT_TRUE(never_true) << name;

    // Read the ifnone delay, as Icarus applies it
    std::map<std::string, int> state;
    if (name == "parameter_and_input") state["s"] = 1;
    VerilogDelay rise = verilog_delay(view, measured("a", "y", 0, 3.6, state));
    VerilogDelay fall = verilog_delay(view, measured("a", "y", 1, 3.0, state));
    EXPECT_EQ(rise.choice, "ifnone") << name;
    EXPECT_DOUBLE_EQ(rise.value_ns, 3.0) << name;
    EXPECT_DOUBLE_EQ(fall.value_ns, 3.6) << name;
  }
}

TEST(FindingsConstants, ParameterAtOneAndWideParameter) {
  say("a parameter at 1 holds, a sized parameter keeps its width, an unresolved one fails");
  ReadModule one = read_module(
      "`timescale 1ns/1ps\nmodule m (a, y);\n  input a;\n  output y;\n  parameter P = 1;\n  specify\n"
      "    if (P) (a => y) = (3.6, 3.0);\n    ifnone (a => y) = (3.0, 3.6);\n  endspecify\nendmodule\n");
  ModuleView view = view_of(one.module());
  VerilogDelay rise = verilog_delay(view, measured("a", "y", 0, 3.6));
  EXPECT_EQ(rise.choice, "path");
  EXPECT_DOUBLE_EQ(rise.value_ns, 3.6);

  // Invert a 1-bit parameter to 0, where a 32-bit one would stay true
  ReadModule narrow = read_module(
      "`timescale 1ns/1ps\nmodule m (a, y);\n  input a;\n  output y;\n  parameter P = 1'b1;\n  specify\n"
      "    if (~P) (a => y) = (3.6, 3.0);\n    ifnone (a => y) = (3.0, 3.6);\n  endspecify\nendmodule\n");
  EXPECT_EQ(verilog_delay(view_of(narrow.module()), measured("a", "y", 0, 3.6)).choice, "ifnone");

  verilog::Design real = verilog::read_text(
      "`timescale 1ns/1ps\nmodule m (a, y);\n  input a;\n  output y;\n  parameter P = 0.5;\n  specify\n"
      "    if (P) (a => y) = 1;\n  endspecify\nendmodule\n", "test.v", verilog::ReadOptions{});
  ASSERT_FALSE(real.errors.empty());
  EXPECT_NE(std::string(real.errors.front().what()).find("not an integer"), std::string::npos);
}
