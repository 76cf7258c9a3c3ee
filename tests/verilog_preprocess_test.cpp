// Verilog preprocessor tests
#include <gtest/gtest.h>

#include <chrono>
#include <cstdlib>
#include <filesystem>
#include <functional>
#include <iostream>
#include <optional>
#include <regex>
#include <set>
#include <string>
#include <vector>

#include "verilog/preprocess.h"

namespace fs = std::filesystem;
using vetrace::verilog::Location;
using vetrace::verilog::ParseError;
using vetrace::verilog::ReadOptions;
using vetrace::verilog::SourceText;
using vetrace::verilog::preprocess_file;
using vetrace::verilog::preprocess_text;

namespace {

std::string case_path(const std::string& name) { return std::string(VETRACE_TEST_DIR) + "/cases/verilog/" + name; }

void report(const std::string& message) { std::cout << "[preprocess] " << message << std::endl; }

std::vector<std::string> lines_of(const SourceText& source) {
  std::vector<std::string> lines;
  size_t start = 0;
  while (start < source.text.size()) {
    size_t end = source.text.find('\n', start);
    if (end == std::string::npos) end = source.text.size();
    lines.push_back(source.text.substr(start, end - start));
    start = end + 1;
  }
  return lines;
}

// Lines that are not blank, trimmed
std::vector<std::string> words_of(const SourceText& source) {
  std::vector<std::string> words;
  for (const std::string& line : lines_of(source)) {
    size_t first = line.find_first_not_of(" \t");
    if (first == std::string::npos) continue;
    words.push_back(line.substr(first, line.find_last_not_of(" \t") - first + 1));
  }
  return words;
}

// One line of output for every line of input, each with its origin
void expect_line_per_origin(const SourceText& source) {
  EXPECT_EQ(lines_of(source).size(), source.origins.size());
  EXPECT_TRUE(source.text.empty() || source.text.back() == '\n');
}

SourceText read_case(const std::string& name, const ReadOptions& options = {}) {
  report("reading " + name);
  SourceText source = preprocess_file(case_path(name), options);
  expect_line_per_origin(source);
  return source;
}

ReadOptions with_defines(const std::vector<std::string>& names) {
  ReadOptions options;
  for (const std::string& name : names) options.defines[name] = "";
  return options;
}

// The ParseError a call throws, if any
std::optional<ParseError> error_of(const std::function<void()>& call) {
  try {
    call();
  } catch (const ParseError& error) {
    report(std::string("refused as expected: ") + error.what());
    return error;
  }
  ADD_FAILURE() << "no ParseError thrown";
  return std::nullopt;
}

void expect_case_error(const std::string& name, int line, int column, const std::string& part,
                       const ReadOptions& options = {}) {
  report("expecting an error from " + name);
  std::optional<ParseError> error = error_of([&] { preprocess_file(case_path(name), options); });
  ASSERT_TRUE(error.has_value());
  EXPECT_EQ(error->location.file, case_path(name));
  EXPECT_EQ(error->location.line, line);
  EXPECT_EQ(error->location.column, column);
  EXPECT_NE(error->message.find(part), std::string::npos) << error->message;
}

}  // namespace

TEST(VerilogPreprocess, DefineExpandsObjectMacros) {
  SourceText source = read_case("pre_define.v");
  std::vector<std::string> lines = lines_of(source);
  ASSERT_EQ(lines.size(), 9u);

  // Comment and directive lines are empty, continued lines too
  for (int line = 1; line <= 5; ++line) EXPECT_EQ(lines[line - 1], "") << "line " << line;
  EXPECT_EQ(lines[5], "module pre_define (input [8-1:0] a, input [8-1:0] b, output [8-1:0] y);");
  EXPECT_EQ(lines[6], "  assign y = a + b;");
  EXPECT_EQ(lines[7], "  initial y = 8'h00;");
  EXPECT_EQ(source.origins[6].line, 7);
  report("three macros expanded, body continued over two lines");
}

TEST(VerilogPreprocess, UndefRemovesMacro) {
  std::vector<std::string> words = words_of(read_case("pre_undef.v"));
  EXPECT_EQ(words, std::vector<std::string>{"wire was_undefined;"});
}

TEST(VerilogPreprocess, IfdefKeepsDefinedBranch) {
  SourceText source = read_case("pre_ifdef.v");
  EXPECT_EQ(words_of(source), std::vector<std::string>{"wire powered;"});
  EXPECT_EQ(lines_of(source)[2], "wire powered;");
  EXPECT_EQ(lines_of(source)[3], "");
  EXPECT_EQ(lines_of(source)[4], "");
}

TEST(VerilogPreprocess, IfndefGuardsOnce) {
  EXPECT_EQ(words_of(read_case("pre_ifndef.v")), std::vector<std::string>{"wire guarded;"});
}

TEST(VerilogPreprocess, NestedElsifChains) {
  struct Choice {
    std::vector<std::string> defines;
    std::vector<std::string> kept;
  };
  const std::vector<Choice> choices = {
      {{}, {"unknown", "done"}},
      {{"CORNER_SLOW"}, {"corner_slow", "done"}},
      {{"CORNER_SLOW", "CORNER_FAST"}, {"corner_slow", "done"}},
      {{"CORNER_FAST"}, {"fast_nominal", "done"}},
      {{"CORNER_FAST", "LOW_VOLTAGE"}, {"fast_low", "done"}},
      {{"CORNER_FAST", "HIGH_VOLTAGE", "LOW_VOLTAGE"}, {"fast_high", "done"}},
      {{"CORNER_TYPICAL", "HIGH_VOLTAGE"}, {"typical", "done"}},
  };
  for (const Choice& choice : choices) {
    std::string names;
    for (const std::string& name : choice.defines) names += " " + name;
    report("branches with" + (names.empty() ? std::string(" no defines") : names));
    SourceText source = read_case("pre_elsif.v", with_defines(choice.defines));
    EXPECT_EQ(words_of(source), choice.kept) << "defines" << names;
    EXPECT_EQ(source.origins.size(), 16u);
  }
}

TEST(VerilogPreprocess, CommandLineDefineSelectsBranch) {
  ReadOptions options;
  options.defines["USE_POWER_PINS"] = "";
  options.defines["PAD_BITS"] = "4";
  std::vector<std::string> defined = words_of(read_case("pre_option.v", options));
  EXPECT_EQ(defined, (std::vector<std::string>{"module pre_option (", "inout VDDIO,", "output [4-1:0] PAD", ");",
                                               "endmodule"}));

  report("the same file without -D");
  std::vector<std::string> plain = words_of(read_case("pre_option.v"));
  EXPECT_EQ(plain, (std::vector<std::string>{"module pre_option (", "output [1-1:0] PAD", ");", "endmodule"}));
}

TEST(VerilogPreprocess, IncludeRelativeToIncludingFile) {
  SourceText source = read_case("pre_include.v");
  std::vector<std::string> lines = lines_of(source);
  ASSERT_EQ(lines.size(), 7u);
  EXPECT_EQ(lines[1], "module pre_include;");
  EXPECT_EQ(lines[2], "");
  EXPECT_EQ(lines[3], "  wire from_included;");
  EXPECT_EQ(lines[4], "");
  EXPECT_EQ(lines[5], "  wire from_leaf;");
  EXPECT_EQ(lines[6], "endmodule");

  // Origins point into each file
  const std::vector<std::pair<std::string, int>> expected = {
      {"pre_include.v", 1},  {"pre_include.v", 2}, {"pre_include.v", 3}, {"pre_included.v", 1},
      {"pre_included.v", 2}, {"pre_leaf.v", 1},    {"pre_include.v", 4}};
  for (size_t index = 0; index < expected.size(); ++index) {
    EXPECT_EQ(fs::path(source.origins[index].file).filename().string(), expected[index].first) << "line " << index + 1;
    EXPECT_EQ(source.origins[index].line, expected[index].second) << "line " << index + 1;
  }
  EXPECT_TRUE(fs::equivalent(source.origins[5].file, case_path("pre_nested/pre_leaf.v")));
  report("7 lines from three files, origins in place");
}

TEST(VerilogPreprocess, IncludeSearchesIncludeDirectories) {
  ReadOptions options;
  options.include_directories = {case_path("no_such_folder"), case_path("pre_nested")};
  EXPECT_EQ(words_of(read_case("pre_include_search.v", options)), std::vector<std::string>{"wire from_leaf;"});

  report("the same file without the include directory");
  expect_case_error("pre_include_search.v", 1, 1, "cannot find included file \"pre_leaf.v\"");
}

TEST(VerilogPreprocess, MissingIncludeThrows) {
  expect_case_error("pre_include_missing.v", 3, 3, "cannot find included file \"pre_absent.v\"");
}

TEST(VerilogPreprocess, UnterminatedIfdefThrowsAtOpening) {
  expect_case_error("pre_unterminated_ifdef.v", 2, 1, "has no `endif");
}

TEST(VerilogPreprocess, StrayEndifThrows) { expect_case_error("pre_stray_endif.v", 3, 3, "`endif without `ifdef"); }

TEST(VerilogPreprocess, SecondElseThrows) {
  expect_case_error("pre_second_else.v", 5, 5, "second `else", with_defines({"USE_POWER_PINS"}));
}

TEST(VerilogPreprocess, ElsifAfterElseThrows) {
  expect_case_error("pre_elsif_after_else.v", 4, 2, "`elsif after `else");
}

TEST(VerilogPreprocess, UndefinedMacroThrows) {
  expect_case_error("pre_undefined_macro.v", 2, 27, "undefined macro or unknown directive `UNKNOWN_DELAY");
}

TEST(VerilogPreprocess, MacroWithArgumentsThrows) {
  expect_case_error("pre_macro_arguments.v", 2, 3, "macros with arguments are not supported");
}

TEST(VerilogPreprocess, UnterminatedBlockCommentThrowsAtStart) {
  expect_case_error("pre_open_comment.v", 2, 11, "block comment is not closed");
}

TEST(VerilogPreprocess, DirectiveWithoutNameThrows) {
  expect_case_error("pre_missing_name.v", 2, 3, "`ifdef needs a macro name");
}

TEST(VerilogPreprocess, MissingFileThrows) {
  const std::string path = case_path("pre_absent.v");
  std::optional<ParseError> error = error_of([&] { preprocess_file(path, {}); });
  ASSERT_TRUE(error.has_value());
  EXPECT_EQ(error->location.file, path);
  EXPECT_EQ(error->location.line, 0);
  EXPECT_EQ(error->location.column, 0);
}

TEST(VerilogPreprocess, CommentsAndStringsHideDirectives) {
  SourceText source = read_case("pre_comment_directive.v");
  std::vector<std::string> lines = lines_of(source);
  ASSERT_EQ(lines.size(), 17u);
  for (int line = 1; line <= 3; ++line) EXPECT_EQ(lines[line - 1], "") << "line " << line;
  EXPECT_EQ(lines[3], "initial $display(\"`define FROM_STRING `endif \\\" `ifdef\");");

  // No define took effect and the string did not end the inactive region
  std::vector<std::string> words = words_of(source);
  EXPECT_EQ(words, (std::vector<std::string>{"initial $display(\"`define FROM_STRING `endif \\\" `ifdef\");",
                                             "wire a;" + std::string(12, ' ') + "wire b;"}));

  // Columns after a blanked comment stay where they were
  EXPECT_EQ(lines[16].find("wire b"), std::string("wire a; /* note */ ").size());
}

TEST(VerilogPreprocess, RecursiveIncludeIsStopped) {
  expect_case_error("pre_recursive_include.v", 2, 1, "deeper than 40");
}

TEST(VerilogPreprocess, MacroExpandsInsideExpression) {
  std::vector<std::string> lines = lines_of(read_case("pre_expression.v"));
  ASSERT_EQ(lines.size(), 6u);
  EXPECT_EQ(lines[4], "  assign #(1.25, (1.25 + 0.5)) y = a[3] & ~a[3 + 1];");
}

TEST(VerilogPreprocess, LexerDirectivesPassThrough) {
  std::vector<std::string> lines = lines_of(read_case("pre_passthrough.v"));
  ASSERT_EQ(lines.size(), 13u);
  EXPECT_EQ(lines[0], "`timescale 1ns / 1ps");
  EXPECT_EQ(lines[1], "`celldefine");
  EXPECT_EQ(lines[2], "`default_nettype none");
  EXPECT_EQ(lines[3], "`resetall");
  EXPECT_EQ(lines[4], "`unconnected_drive pull1");
  EXPECT_EQ(lines[5], "`nounconnected_drive");

  // Inactive copies vanish
  for (int line = 7; line <= 10; ++line) EXPECT_EQ(lines[line - 1], "") << "line " << line;
  EXPECT_EQ(lines[12], "`endcelldefine");
}

TEST(VerilogPreprocess, TextCarriesItsName) {
  const std::string text = "`define PAD_LOAD 0.5\nassign #(`PAD_LOAD) y = a;\nendmodule";
  SourceText source = preprocess_text(text, "inline.v", {});
  expect_line_per_origin(source);
  EXPECT_EQ(source.text, "\nassign #(0.5) y = a;\nendmodule\n");
  ASSERT_EQ(source.origins.size(), 3u);
  EXPECT_EQ(source.origins[2].file, "inline.v");
  EXPECT_EQ(source.origins[2].line, 3);
}

TEST(VerilogPreprocess, SelfUsingMacroIsStopped) {
  const std::string text = "`define LOOP (`LOOP + 1)\nassign y = `LOOP;\n";
  std::optional<ParseError> error = error_of([&] { preprocess_text(text, "loop.v", {}); });
  ASSERT_TRUE(error.has_value());
  EXPECT_EQ(error->location.file, "loop.v");
  EXPECT_EQ(error->location.line, 2);
  EXPECT_EQ(error->location.column, 12);
  EXPECT_NE(error->message.find("deeper than 64"), std::string::npos);
}

// The kit's pad models, read as a power-aware simulation would read them
TEST(VerilogPreprocess, KitPadModelsPreprocess) {
  const char* root = std::getenv("PDK_ROOT");
  ASSERT_NE(root, nullptr) << "PDK_ROOT is not set, the kit's sky130_fd_io Verilog is needed";
  const std::string path = std::string(root) + "/sky130A/libs.ref/sky130_fd_io/verilog/sky130_fd_io.v";
  ASSERT_TRUE(fs::is_regular_file(path)) << path << " is missing";

  // Preprocess with USE_POWER_PINS and without FUNCTIONAL
  ReadOptions options = with_defines({"USE_POWER_PINS"});
  auto start = std::chrono::steady_clock::now();
  SourceText source;
  ASSERT_NO_THROW(source = preprocess_file(path, options));
  double milliseconds =
      std::chrono::duration<double, std::milli>(std::chrono::steady_clock::now() - start).count();
  expect_line_per_origin(source);

  // Count modules and leftover directives
  std::regex module_line(R"(^\s*module\s+(\w+))");
  std::regex end_line(R"(^\s*endmodule\b)");
  std::set<std::string> names;
  int modules = 0;
  int ends = 0;
  std::set<std::string> directives;
  for (const std::string& line : lines_of(source)) {
    std::smatch match;
    if (std::regex_search(line, match, module_line)) {
      ++modules;
      names.insert(match[1]);
    }
    if (std::regex_search(line, end_line)) ++ends;
    for (size_t at = line.find('`'); at != std::string::npos; at = line.find('`', at + 1)) {
      size_t end = line.find_first_not_of("abcdefghijklmnopqrstuvwxyz_", at + 1);
      directives.insert(line.substr(at, end == std::string::npos ? std::string::npos : end - at));
    }
  }
  report("kit file " + std::to_string(source.origins.size()) + " lines in " + std::to_string(milliseconds) +
         " ms, " + std::to_string(modules) + " modules");

  // Measured on this kit and matched by Verilator's preprocessor
  EXPECT_EQ(modules, 21);
  EXPECT_EQ(static_cast<int>(names.size()), modules);
  EXPECT_EQ(ends, modules);
  EXPECT_TRUE(names.count("sky130_fd_io__top_gpiov2"));
  EXPECT_EQ(source.origins.front().file, path);
  EXPECT_EQ(source.origins.back().line, static_cast<int>(source.origins.size()));
  for (const std::string& directive : directives)
    EXPECT_TRUE(directive == "`timescale" || directive == "`default_nettype") << directive << " left in the text";
}
