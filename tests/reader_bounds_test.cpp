// Reader bounds tests
#include <gtest/gtest.h>

#include <stdlib.h>

#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "characterise/deck.h"
#include "files/files.h"
#include "liberty/reader.h"
#include "sdf/sdf.h"
#include "test_text.h"

namespace fs = std::filesystem;
using namespace vetrace;

using vetrace::testing::replaced;

namespace {

std::string case_path(const std::string& name) { return std::string(VETRACE_TEST_DIR) + "/cases/readers/" + name; }

void report(const std::string& message) { std::cout << "[readers] " << message << std::endl; }

std::string repeated(const std::string& piece, size_t count) {
  std::string text;
  text.reserve(piece.size() * count);
  for (size_t i = 0; i < count; ++i) text += piece;
  return text;
}

// Message of the error a call throws, or "" if it throws none
template <typename Error, typename Call>
std::string error_of(Call call) {
  try {
    call();
  } catch (const Error& error) {
    return error.what();
  }
  return "";
}

// Folder for the generated deep inputs, made in the folder the tests run in, which ctest makes the build folder
class Scratch {
 public:
  Scratch() {
    std::string pattern = (fs::current_path() / "reader_bounds_XXXXXX").string();
    if (!mkdtemp(pattern.data())) throw std::runtime_error("cannot make a folder for the generated inputs");
    folder_ = pattern;
  }
  ~Scratch() {
    std::error_code error;
    fs::remove_all(folder_, error);
  }

  // Writes a generated input and returns its path
  std::string write(const std::string& name, const std::string& text) const {
    std::string path = (folder_ / name).string();
    std::ofstream out(path, std::ios::binary);
    out << text;
    out.close();
    if (!out) throw std::runtime_error("cannot write " + path);
    report("wrote " + name + ", " + std::to_string(text.size()) + " bytes");
    return path;
  }

 private:
  fs::path folder_;
};

// Library of `depth` nested groups, the library counted, group n opening on line n
std::string nested_library(int depth) {
  std::string text = "library (deep) {\n";
  text += repeated("a () {\n", depth - 1);
  text += repeated("}\n", depth);
  return text;
}

// Library whose pin PAD, opened on line 3, holds the three_state
std::string function_library(const std::string& three_state) {
  return "library (deep_function) {\n"
         "  cell (deep_pad) {\n"
         "    pin (PAD) {\n"
         "      three_state : \"" + three_state + "\";\n"
         "    }\n"
         "  }\n"
         "}\n";
}

// Function of `depth` nested parentheses around A
std::string nested_function(int depth) { return repeated("(", depth) + "A" + repeated(")", depth); }

// Pin PAD of a library read from a file
const liberty::Group& pad_pin(const liberty::Group& library) {
  const liberty::Group* cell = library.children_of("cell").at(0);
  const liberty::Group* pin = cell->find_child("pin", "PAD");
  if (!pin) throw std::runtime_error("the case has no pin PAD");
  return *pin;
}

// The SDF case the writer tests compare with; VOLTAGE on line 4, reference on line 7, first delay on line 14
std::string sdf_case() { return files::read_text(std::string(VETRACE_TEST_DIR) + "/cases/sdf_pad_expected.sdf"); }

std::string sdf_error(const std::string& text) {
  return error_of<sdf::ParseError>([&] { sdf::parse_text(text, "x.sdf"); });
}

}  // namespace

// Liberty group nesting

TEST(LibertyNesting, DepthAtTheLimitReads) {
  Scratch scratch;
  std::string path = scratch.write("at_limit.lib", nested_library(liberty::maximum_group_depth));
  report("reading " + std::to_string(liberty::maximum_group_depth) + " nested groups");
  liberty::Group library = liberty::parse_file(path);

  // Walk down to the innermost group
  int depth = 1;
  const liberty::Group* group = &library;
  while (!group->children.empty()) {
    group = &group->children.front();
    ++depth;
  }
  EXPECT_EQ(depth, liberty::maximum_group_depth);
  EXPECT_EQ(group->line, liberty::maximum_group_depth);
}

TEST(LibertyNesting, OneGroupPastTheLimitFails) {
  Scratch scratch;
  int depth = liberty::maximum_group_depth + 1;
  std::string path = scratch.write("past_limit.lib", nested_library(depth));
  report("reading " + std::to_string(depth) + " nested groups");
  std::string message = error_of<liberty::ParseError>([&] { liberty::parse_file(path); });
  EXPECT_EQ(message.rfind(path + ":" + std::to_string(depth) + ": ", 0), 0u) << message;
  EXPECT_NE(message.find("nests " + std::to_string(depth) + " groups deep"), std::string::npos) << message;
}

TEST(LibertyNesting, MutationDrawDepthFails) {
  // One line, library then 15869 open groups, none closed
  Scratch scratch;
  std::string path = scratch.write("draw_depth.lib", "library(x){" + repeated("a(){", 15869));
  report("reading 15869 open groups inside the library");
  std::string message = error_of<liberty::ParseError>([&] { liberty::parse_file(path); });
  EXPECT_EQ(message.rfind(path + ":1: group 'a' nests ", 0), 0u) << message;
}

TEST(LibertyNesting, GarbledDeepFileFails) {
  // Depth at the limit, one closing brace short
  std::string text = nested_library(liberty::maximum_group_depth);
  text.erase(text.rfind('}'));
  report("reading " + std::to_string(liberty::maximum_group_depth) + " nested groups with one left open");
  std::string message = error_of<liberty::ParseError>([&] { liberty::parse_text(text, "x.lib"); });
  EXPECT_NE(message.find("input ends inside group 'library' opened at line 1"), std::string::npos) << message;
  EXPECT_EQ(message.rfind("x.lib:", 0), 0u) << message;
}

// Liberty functions

TEST(LibertyFunction, ParenthesesAtTheLimitRead) {
  std::string function = nested_function(liberty::maximum_function_depth);
  report("evaluating " + std::to_string(liberty::maximum_function_depth) + " nested parentheses");
  EXPECT_TRUE(liberty::evaluate_function(function, {{"A", 1}}, "x.lib:3: "));
  EXPECT_FALSE(liberty::evaluate_function(function, {{"A", 0}}, "x.lib:3: "));
  EXPECT_EQ(liberty::function_names(function, "x.lib:3: "), std::vector<std::string>{"A"});
}

TEST(LibertyFunction, OneParenthesisPastTheLimitFails) {
  Scratch scratch;
  int depth = liberty::maximum_function_depth + 1;
  std::string path = scratch.write("past_limit.lib", function_library(nested_function(depth)));
  report("reading a three_state of " + std::to_string(depth) + " nested parentheses");
  liberty::Group library = liberty::parse_file(path);
  const liberty::Group& pin = pad_pin(library);
  const std::string& function = *pin.find_simple("three_state");

  // Both entry points name the pin's file and line
  std::string bound = "nest more than " + std::to_string(liberty::maximum_function_depth) + " deep";
  std::string names = error_of<liberty::ParseError>([&] { liberty::function_names(function, pin.where()); });
  EXPECT_EQ(names.rfind(path + ":3: function \"", 0), 0u) << names;
  EXPECT_NE(names.find(bound), std::string::npos) << names;
  std::string value =
      error_of<liberty::ParseError>([&] { liberty::evaluate_function(function, {{"A", 1}}, pin.where()); });
  EXPECT_EQ(value, names);
}

TEST(LibertyFunction, MutationDrawParenthesesFail) {
  Scratch scratch;
  std::string path = scratch.write("draw_parentheses.lib", function_library(nested_function(20941)));
  report("reading a three_state of 20941 nested parentheses");
  liberty::Group library = liberty::parse_file(path);
  const liberty::Group& pin = pad_pin(library);
  const std::string& function = *pin.find_simple("three_state");
  std::string message = error_of<liberty::ParseError>([&] { liberty::function_names(function, pin.where()); });
  EXPECT_EQ(message.rfind(path + ":3: function \"", 0), 0u) << message;
  EXPECT_NE(message.find("(41883 characters)"), std::string::npos) << message;
  EXPECT_LT(message.size(), path.size() + 300) << "the message quotes the whole function";

  // Unbalanced, opened only
  std::string open = repeated("(", 20941);
  EXPECT_NE(error_of<liberty::ParseError>([&] { liberty::evaluate_function(open, {}, pin.where()); })
                .find("nest more than"),
            std::string::npos);
}

TEST(LibertyFunction, LongNegationRunsRead) {
  // Runs of ! are counted in a loop, so they take no bound
  report("evaluating runs of 100000 and 100001 negations");
  std::string even = repeated("!", 100000) + "A";
  std::string odd = repeated("!", 100001) + "A";
  EXPECT_TRUE(liberty::evaluate_function(even, {{"A", 1}}));
  EXPECT_FALSE(liberty::evaluate_function(odd, {{"A", 1}}));
  EXPECT_TRUE(liberty::evaluate_function(odd, {{"A", 0}}));
  EXPECT_TRUE(liberty::evaluate_function("!A'", {{"A", 1}}));
  EXPECT_FALSE(liberty::evaluate_function("!(A)''", {{"A", 1}}));
}

TEST(LibertyFunction, OpenParenthesisNamesFileAndLine) {
  std::string path = case_path("three_state_open.lib");
  report("reading " + path);
  liberty::Group library = liberty::parse_file(path);
  const liberty::Group& pin = pad_pin(library);
  const std::string& function = *pin.find_simple("three_state");
  std::string expected = path + ":8: function \"(\" cannot be read: an operand is missing at its end";
  EXPECT_EQ(error_of<liberty::ParseError>([&] { liberty::function_names(function, pin.where()); }), expected);
  EXPECT_EQ(error_of<liberty::ParseError>([&] { liberty::evaluate_function(function, {}, pin.where()); }), expected);

  // Without a place the message is the bare one
  EXPECT_EQ(error_of<liberty::ParseError>([&] { liberty::function_names(function); }),
            "function \"(\" cannot be read: an operand is missing at its end");
}

// SDF numbers

TEST(SdfNumbers, VoltagePastRangeFails) {
  std::string path = case_path("voltage_1e999.sdf");
  report("reading " + path);
  std::string message = error_of<sdf::ParseError>([&] { sdf::parse_file(path); });
  EXPECT_EQ(message, path + ":5: number '1e999' is out of the range of a double");
}

TEST(SdfNumbers, ReferencePastRangeFails) {
  std::string path = case_path("reference_1e999.sdf");
  report("reading " + path);
  std::string message = error_of<sdf::ParseError>([&] { sdf::parse_file(path); });
  EXPECT_EQ(message, path + ":8: number '1e999' is out of the range of a double");
}

TEST(SdfNumbers, DelayWithExponentFails) {
  std::string path = case_path("delay_1e999.sdf");
  report("reading " + path);
  std::string message = error_of<sdf::ParseError>([&] { sdf::parse_file(path); });
  EXPECT_EQ(message, path + ":15: delay value 1e999 has an exponent");
}

TEST(SdfNumbers, FourHundredDigitDelayFails) {
  std::string path = case_path("delay_400_digits.sdf");
  report("reading " + path);
  std::string message = error_of<sdf::ParseError>([&] { sdf::parse_file(path); });
  EXPECT_EQ(message.rfind(path + ":15: number '999", 0), 0u) << message;
  EXPECT_NE(message.find("... (401 characters)' is out of the range of a double"), std::string::npos) << message;
}

TEST(SdfNumbers, JustInsideTheRangeReads) {
  std::string text = sdf_case();
  report("reading numbers either side of the largest and the smallest normal double");

  // VOLTAGE either side of the largest double
  sdf::File high = sdf::parse_text(replaced(text, "1.8:1.8:1.8", "1.7e308:1.7e308:1.7e308"), "x.sdf");
  EXPECT_DOUBLE_EQ(high.voltage, 1.7e308);
  EXPECT_EQ(sdf_error(replaced(text, "1.8:1.8:1.8", "1.8e308:1.8e308:1.8e308")),
            "x.sdf:4: number '1.8e308' is out of the range of a double");

  // Reference transition either side of the smallest normal double
  sdf::File low = sdf::parse_text(replaced(text, "transition 0.01 ns", "transition 2.3e-308 ns"), "x.sdf");
  EXPECT_DOUBLE_EQ(low.reference.transition_ns, 2.3e-308);
  EXPECT_EQ(sdf_error(replaced(text, "transition 0.01 ns", "transition 2.2e-308 ns")),
            "x.sdf:7: number '2.2e-308' is out of the range of a double");
  EXPECT_EQ(sdf_error(replaced(text, "transition 0.01 ns", "transition 1e-999 ns")),
            "x.sdf:7: number '1e-999' is out of the range of a double");

  // A delay of 309 and of 310 whole digits
  std::string largest = "1" + repeated("0", 308) + ".650";
  sdf::File wide = sdf::parse_text(replaced(text, "(1.650)", "(" + largest + ")"), "x.sdf");
  EXPECT_DOUBLE_EQ(*wide.cells.at(0).paths.at(0).values.at(sdf::rise), 1e308);
  std::string message = sdf_error(replaced(text, "(1.650)", "(1" + repeated("0", 309) + ".650)"));
  EXPECT_EQ(message.rfind("x.sdf:14: number '1000", 0), 0u) << message;
  EXPECT_NE(message.find("out of the range of a double"), std::string::npos) << message;
}

TEST(SdfNumbers, ScannerReadsTheGrammar) {
  std::string text = sdf_case();
  report("reading VOLTAGE values in each form of the number grammar");
  const std::vector<std::pair<std::string, double>> forms = {
      {"12", 12}, {"-12", -12}, {"1.25", 1.25}, {"-1.5e-3", -1.5e-3}, {"2E+2", 200}, {"2e2", 200}, {"0e-999", 0}};
  for (const auto& [form, value] : forms) {
    sdf::File file = sdf::parse_text(replaced(text, "1.8:1.8:1.8", form + ":" + form + ":" + form), "x.sdf");
    EXPECT_DOUBLE_EQ(file.voltage, value) << form;
  }
}

TEST(SdfNumbers, GarbledNumbersFail) {
  std::string text = sdf_case();
  report("reading garbled VOLTAGE values");
  const std::vector<std::string> forms = {"1.", ".5", "-", "--1", "+1", "1e", "1e+", "1.5.5", "0x10", "1e5x", "inf", "nan"};
  for (const std::string& form : forms) {
    EXPECT_EQ(sdf_error(replaced(text, "1.8:1.8:1.8", form + ":" + form + ":" + form)),
              "x.sdf:4: not a number: '" + form + "'");
  }
}

TEST(SdfNumbers, HundredThousandDigitsFail) {
  Scratch scratch;
  std::string text = sdf_case();
  std::string digits = repeated("9", 100000);

  // A delay too large for a double
  std::string path = scratch.write("delay_digits.sdf", replaced(text, "(1.650)", "(" + digits + ")"));
  std::string message = error_of<sdf::ParseError>([&] { sdf::parse_file(path); });
  EXPECT_EQ(message,
            path + ":14: number '" + digits.substr(0, 80) + "... (100000 characters)' is out of the range of a double");

  // A delay that holds a letter at its end
  path = scratch.write("delay_letter.sdf", replaced(text, "(1.650)", "(" + digits + "x)"));
  message = error_of<sdf::ParseError>([&] { sdf::parse_file(path); });
  EXPECT_EQ(message, path + ":14: not a number: '" + digits.substr(0, 80) + "... (100001 characters)'");

  // A second delay of 99998 decimals, unequal to the first's 3
  path = scratch.write("delay_decimals.sdf", replaced(text, "(2.222)", "(0." + repeated("1", 99998) + ")"));
  message = error_of<sdf::ParseError>([&] { sdf::parse_file(path); });
  EXPECT_EQ(message.rfind(path + ":14: value 0.111", 0), 0u) << message;
  EXPECT_NE(message.find("has 99998 decimals, the file's others 3"), std::string::npos) << message;

  // Each field of the reference comment
  for (const auto& [from, to] : std::vector<std::pair<std::string, std::string>>{
           {"transition 0.01 ns", "transition " + digits + " ns"},
           {"load 5 pF", "load " + digits + " pF"},
           {"external, 6 pF", "external, " + digits + " pF"}}) {
    path = scratch.write("reference_digits.sdf", replaced(text, from, to));
    message = error_of<sdf::ParseError>([&] { sdf::parse_file(path); });
    EXPECT_EQ(message.rfind(path + ":7: number '999", 0), 0u) << from << ": " << message;
    EXPECT_NE(message.find("out of the range of a double"), std::string::npos) << from << ": " << message;
  }
}

TEST(SdfReference, OnlyTheWrittenFormReads) {
  std::string text = sdf_case();
  report("reading reference comments of the written form and near it");

  // Trailing blanks are allowed
  std::string trailing = replaced(text, "6 pF total\n", "6 pF total \t\n");
  EXPECT_DOUBLE_EQ(sdf::parse_text(trailing, "x.sdf").reference.total_load_pf, 6);

  // Other forms fail on the comment's line
  for (const auto& [from, to] : std::vector<std::pair<std::string, std::string>>{
           {"transition 0.01 ns", "transition  0.01 ns"},
           {"transition 0.01 ns", "transition ns"},
           {"6 pF total", "6 pF total x"},
           {"6 pF total", "6 pF"},
           {"PAD load 5 pF", "PAD load 5pF"}}) {
    std::string message = sdf_error(replaced(text, from, to));
    EXPECT_EQ(message.rfind("x.sdf:7: unreadable reference point: // reference point:", 0), 0u)
        << to << ": " << message;
  }

  // A long garbled comment is shown cut
  std::string message = sdf_error(replaced(text, "6 pF total", "6 pF total " + repeated("x", 100000)));
  EXPECT_NE(message.find("characters)"), std::string::npos);
  EXPECT_LT(message.size(), 300u);
}
