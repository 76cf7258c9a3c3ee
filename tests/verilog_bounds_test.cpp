// Verilog front-end bound tests
#include <gtest/gtest.h>

#include <chrono>
#include <cstdint>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iostream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "verilog/model.h"
#include "verilog/path_model.h"
#include "verilog/per_state.h"
#include "verilog/reader.h"
#include "commands/specify.h"
#include "verilog_test_support.h"

namespace fs = std::filesystem;
using vetrace::verilog::Design;
using vetrace::verilog::Module;
using vetrace::verilog::ParseError;
using vetrace::verilog::PathModel;
using vetrace::verilog::ReadOptions;
using vetrace::verilog::condition_steps;
using vetrace::verilog::expand_paths;
using vetrace::verilog::per_state_delays;
using vetrace::verilog::read_files;
using vetrace::verilog::run_specify;
using vetrace::verilog::state_rows;
using vetrace::verilog::structural_findings;

using vetrace::verilog::testing::TemporaryFolder;

namespace {

void report(const std::string& message) { std::cout << "[bounds] " << message << std::endl; }

std::string case_path(const std::string& name) { return std::string(VETRACE_TEST_DIR) + "/cases/verilog/" + name; }

// Each refused input must come back within this time
constexpr double fast_seconds = 1.0;

// Writes a generated input too large to keep among the cases
fs::path write_generated(const TemporaryFolder& folder, const std::string& name, const std::string& text) {
  fs::path file = folder.path() / name;
  report("writing " + std::to_string(text.size()) + " bytes of generated input to the temporary file " +
         file.string());
  std::ofstream out(file);
  out << text;
  if (!out) throw std::runtime_error("cannot write " + file.string());
  return file;
}

// Runs vetrace specify on one file and expects exit 2, the error at file:line:column naming the given words,
// no output folder and a quick return
void expect_refused(const fs::path& file, int line, int column, const std::string& words) {
  TemporaryFolder temporary;
  fs::path output = temporary.path() / "specify";
  std::ostringstream out;
  std::ostringstream errors;

  report("running vetrace specify on " + file.filename().string());
  auto start = std::chrono::steady_clock::now();
  int status = run_specify({file.string(), "--output", output.string()}, out, errors);
  double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
  report("  exit " + std::to_string(status) + " after " + std::to_string(seconds) + " s");
  std::string printed = errors.str();
  std::cout << printed.substr(0, 2000);

  EXPECT_EQ(status, 2);
  EXPECT_LT(seconds, fast_seconds);
  EXPECT_FALSE(fs::exists(output)) << "the output folder was created";
  std::string place = file.string() + ":" + std::to_string(line) + ":" + std::to_string(column) + ": error: ";
  std::size_t found = printed.find(place);
  ASSERT_NE(found, std::string::npos) << "no error at " << place;
  std::string message = printed.substr(found + place.size(), printed.find('\n', found) - found - place.size());
  EXPECT_NE(message.find(words), std::string::npos) << "message: " << message;
}

// A path over a chain of terms, the first on line 4 and one more to a line after it
std::string chain(const std::string& module, const std::string& head, const std::string& term, int terms,
                  const std::string& tail) {
  std::string text = "// " + std::to_string(terms) + "-term chain\nmodule " + module +
                     " (input a, input s, output y);\n  specify\n    " + head + "\n";
  for (int index = 1; index < terms; index++) text += "      " + term + "\n";
  return text + "      " + tail + "\n  endspecify\nendmodule\n";
}

}  // namespace

// Expression depth

TEST(VerilogBounds, NestedNotStopsAtDepthLimit) {
  // The lexer stops the run at the 1001st !, on line 10 at 200 to a line from line 5
  expect_refused(case_path("bound_nested_not.v"), 10, 7, "nest an expression deeper than 1000 levels");
}

TEST(VerilogBounds, OrChainStopsAtDepthLimit) {
  TemporaryFolder temporary;
  fs::path file = write_generated(temporary, "bound_or_chain.v",
                                  chain("bound_or_chain", "if (s", "| s", 20000, ") (a => y) = 1;"));

  // The 1000th | stands on line 1004
  expect_refused(file, 1004, 7, "nested deeper than 1000 levels");
}

TEST(VerilogBounds, DelaySumStopsAtDepthLimit) {
  TemporaryFolder temporary;
  fs::path file = write_generated(temporary, "bound_delay_sum.v",
                                  chain("bound_delay_sum", "(a => y) = 1", "+ 1", 100000, ";"));
  expect_refused(file, 1004, 7, "nested deeper than 1000 levels");
}

// Parser stack. The parser holds 14 symbols when a condition's bracket opens or an initial block begins, so the
// places below follow from the symbols each construct adds.

TEST(VerilogBounds, NestedBracketsStopAtParserDepth) {
  // One symbol a bracket, so the 9987th of 100 to a line from line 5 brings the stack to 10000
  expect_refused(case_path("bound_nested_brackets.v"), 104, 93, "past the 10000 symbols the parser may hold");
}

TEST(VerilogBounds, NestedBlocksStopAtParserDepth) {
  TemporaryFolder temporary;
  std::string text = "// 20000 nested begin blocks\nmodule bound_nested_blocks (input a, output y);\n  initial\n";
  for (int index = 0; index < 20000; index++) text += "    begin\n";
  for (int index = 0; index < 20000; index++) text += "    end\n";
  text += "  specify\n    (a => y) = 1;\n  endspecify\nendmodule\n";
  fs::path file = write_generated(temporary, "bound_nested_blocks.v", text);

  // Two symbols a block, one begin to a line from line 4
  expect_refused(file, 4999, 5, "past the 10000 symbols the parser may hold");
}

TEST(VerilogBounds, PowerChainStopsAtParserDepth) {
  TemporaryFolder temporary;
  fs::path file = write_generated(temporary, "bound_power_chain.v",
                                  chain("bound_power_chain", "if (s", "** s", 20000, ") (a => y) = 1;"));

  // ** groups to the right, so nothing is reduced before the end, two symbols a link
  expect_refused(file, 4997, 10, "past the 10000 symbols the parser may hold");
}

TEST(VerilogBounds, TernaryChainStopsAtParserDepth) {
  TemporaryFolder temporary;
  fs::path file = write_generated(temporary, "bound_ternary_chain.v",
                                  chain("bound_ternary_chain", "if (s", "? s : s", 20000, ") (a => y) = 1;"));

  // ?: groups to the right too, four symbols a link
  expect_refused(file, 2501, 9, "past the 10000 symbols the parser may hold");
}

// Selects and widths

TEST(VerilogBounds, IndexedSelectPastLargestInteger) {
  expect_refused(case_path("bound_indexed_overflow.v"), 4, 9, "b[2147483647+:2] reaches bit 2147483648");
}

TEST(VerilogBounds, SelectOutsideDeclaredRange) {
  expect_refused(case_path("bound_select_outside.v"), 4, 9,
                 "b[199999:0] selects outside the declared range [7:0] of b");
}

TEST(VerilogBounds, WideOperandInCondition) {
  expect_refused(case_path("bound_wide_operand.v"), 4, 9, "b is 200000 bits wide, more than the 64");
}

TEST(VerilogBounds, UndeclaredNetInCondition) {
  // The declared wire, reg and port pass; only t is refused
  expect_refused(case_path("bound_undeclared_net.v"), 9, 13, "t in a condition is not a declared");
}

// Macro expansion

TEST(VerilogBounds, MacroDoublingStopsAtExpansionLimit) {
  expect_refused(case_path("bound_macro_doubling.v"), 43, 12, "longer than 1048576 characters");
}

TEST(VerilogBounds, ManyLongLinesStopAtSourceLimit) {
  TemporaryFolder temporary;
  std::string text = "// A macro of 1000000 characters used on 70 lines\n`define LONG " + std::string(1000000, 'x') +
                     "\nmodule bound_source_length (input a, output y);\n";
  for (int line = 0; line < 70; line++) text += "`LONG\n";
  text += "endmodule\n";
  fs::path file = write_generated(temporary, "bound_source_length.v", text);

  // Each use gives 1000001 characters with its newline, so the 68th, on line 71, passes 64 MiB
  expect_refused(file, 71, 1, "longer than 67108864 characters once preprocessed");
}

// Arcs and state tables

TEST(VerilogBounds, PathArcsLimit) {
  expect_refused(case_path("bound_path_arcs.v"), 4, 5, "10000000000 arcs, more than the 4096");
}

TEST(VerilogBounds, ReadArcsLimit) {
  // Sixteen paths of 64 by 64 bits reach 65536 arcs, the seventeenth, in the second module, passes
  expect_refused(case_path("bound_read_arcs.v"), 25, 5, "give the modules read 69632 arcs, more than the 65536");
}

TEST(VerilogBounds, StateRowsLimit) {
  expect_refused(case_path("bound_state_rows.v"), 2, 8, "2097152 state rows, more than the 1048576");
}

TEST(VerilogBounds, StateRowsOverModules) {
  // Each module alone has the 2^20 rows allowed, the two together twice as many
  expect_refused(case_path("bound_rows_over_modules.v"), 12, 8,
                 "modules read up to bound_rows_second need 2097152 state rows, more than the 1048576");
}

TEST(VerilogBounds, ConditionStepsLimit) {
  // 39 and 40 operators and names, each over 2^20 states
  expect_refused(case_path("bound_condition_steps.v"), 2, 8, "at least 82837504 steps, more than the 67108864");
}

TEST(VerilogBounds, ConditionStepsOverModules) {
  // 75 operators and names over 2^19 states in each module, 39321600 steps alone and twice that together
  expect_refused(case_path("bound_steps_over_modules.v"), 13, 8,
                 "modules read up to bound_steps_second take at least 78643200 steps, more than the 67108864");
}

// The stages refuse on their own too, before building anything

TEST(VerilogBounds, StagesRefuseBeforeBuilding) {
  auto refused = [](const std::string& what, const std::function<void()>& call, const std::string& words) {
    report(what);
    auto start = std::chrono::steady_clock::now();
    try {
      call();
      ADD_FAILURE() << what << " was not refused";
    } catch (const ParseError& error) {
      report("  refused: " + error.message);
      EXPECT_NE(error.message.find(words), std::string::npos) << error.message;
    }
    EXPECT_LT(std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count(), fast_seconds);
  };

  // The reader reports the wide path, yet keeps the module for a caller that goes on
  Design arcs = read_files({case_path("bound_path_arcs.v")}, ReadOptions{});
  ASSERT_NE(arcs.module("bound_path_arcs"), nullptr);
  refused("expand_paths on 10^10 arcs", [&] { expand_paths(*arcs.module("bound_path_arcs")); },
          "10000000000 arcs, more than the 4096");

  Design rows = read_files({case_path("bound_state_rows.v")}, ReadOptions{});
  ASSERT_TRUE(rows.errors.empty());
  const Module& wide = *rows.module("bound_state_rows");
  PathModel wide_model = expand_paths(wide);
  EXPECT_EQ(state_rows(wide, wide_model), std::uint64_t{1} << 21);
  refused("per_state_delays on 2^21 rows", [&] { per_state_delays(wide, wide_model); },
          "2097152 state rows, more than the 1048576");

  Design steps = read_files({case_path("bound_condition_steps.v")}, ReadOptions{});
  ASSERT_TRUE(steps.errors.empty());
  const Module& long_conditions = *steps.module("bound_condition_steps");
  PathModel long_model = expand_paths(long_conditions);
  EXPECT_EQ(condition_steps(long_conditions), std::uint64_t{79} << 20);
  refused("per_state_delays on 79 * 2^20 steps", [&] { per_state_delays(long_conditions, long_model); },
          "at least 82837504 steps");
  refused("structural_findings on 79 * 2^20 steps", [&] { structural_findings(long_conditions, long_model); },
          "at least 82837504 steps");
}

// Reading many ports

TEST(VerilogBounds, ManyPortsReadQuickly) {
  TemporaryFolder temporary;
  std::string text = "// 100000 ports\nmodule bound_many_ports (\n";
  for (int index = 0; index < 100000; index++) text += "  input a" + std::to_string(index) + ",\n";
  text += "  output y);\n  specify\n    (a99999 => y) = 1;\n  endspecify\nendmodule\n";
  fs::path file = write_generated(temporary, "bound_many_ports.v", text);

  // Index the ports, so that the check for a second declaration does not search them all
  report("reading 100000 ports");
  auto start = std::chrono::steady_clock::now();
  Design design = read_files({file.string()}, ReadOptions{});
  double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
  report("  read in " + std::to_string(seconds) + " s");
  EXPECT_TRUE(design.errors.empty());
  ASSERT_NE(design.module("bound_many_ports"), nullptr);
  EXPECT_EQ(design.module("bound_many_ports")->ports.size(), 100001u);
  EXPECT_LT(seconds, fast_seconds);
}
