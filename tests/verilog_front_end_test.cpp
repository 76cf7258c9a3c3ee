// Verilog front-end tests
#include <gtest/gtest.h>

#include <iostream>
#include <string>

#include "verilog/reader.h"

using namespace vetrace::verilog;

namespace {

void report(const std::string& message) { std::cout << "[front end] " << message << std::endl; }

std::string case_path(const std::string& name) { return std::string(VETRACE_TEST_DIR) + "/cases/verilog/" + name; }

}  // namespace

TEST(VerilogFrontEnd, ErrorInIncludedFileNamesThatFile) {
  Design design = read_files({case_path("front_include_top.v")}, ReadOptions{});
  ASSERT_EQ(design.errors.size(), 1u);
  const ParseError& error = design.errors.front();
  report("error: " + std::string(error.what()));

  // Check the place is the included file's fourth line, at the second =
  EXPECT_EQ(error.location.file, case_path("front_include_body.vh"));
  EXPECT_EQ(error.location.line, 4);
  EXPECT_EQ(error.location.column, 20);
  EXPECT_TRUE(design.modules.empty());
}

TEST(VerilogFrontEnd, AttributesAreSkipped) {
  Design design = read_files({case_path("front_attribute.v")}, ReadOptions{});
  for (const ParseError& error : design.errors) report("error: " + std::string(error.what()));
  ASSERT_TRUE(design.errors.empty());
  const Module* module = design.module("front_attribute");
  ASSERT_NE(module, nullptr);
  report("front_attribute: " + std::to_string(module->ports.size()) + " ports, " +
         std::to_string(module->paths.size()) + " path");
  EXPECT_EQ(module->ports.size(), 3u);
  ASSERT_EQ(module->paths.size(), 1u);
  EXPECT_EQ(module->paths[0].sources.size(), 2u);
  EXPECT_DOUBLE_EQ(module->paths[0].values.at(0).typ_value, 1.5);
}

TEST(VerilogFrontEnd, StringSpecparamHasNoValue) {
  Design design = read_files({case_path("front_string_specparam.v")}, ReadOptions{});
  ASSERT_TRUE(design.errors.empty());
  const Module* module = design.module("front_string_specparam");
  ASSERT_NE(module, nullptr);
  ASSERT_EQ(module->specparams.size(), 2u);
  report("specparams " + module->specparams[0].name + " and " + module->specparams[1].name);
  EXPECT_TRUE(module->specparams[0].values.empty());
  ASSERT_EQ(module->specparams[1].values.size(), 1u);
  EXPECT_DOUBLE_EQ(module->paths.at(0).values.at(0).typ_value, 0.25);
}

TEST(VerilogFrontEnd, StringSpecparamInADelayFails) {
  Design design = read_text("module s (input a, output y);\n  specify\n    specparam name = \"x\";\n"
                            "    (a => y) = name;\n  endspecify\nendmodule\n",
                            "string_delay.v", ReadOptions{});
  ASSERT_EQ(design.errors.size(), 1u);
  report("error: " + std::string(design.errors[0].what()));
  EXPECT_EQ(design.errors[0].location.line, 4);
}

TEST(VerilogFrontEnd, HeaderParameterInARangeFails) {
  Design design = read_files({case_path("front_header_parameter.v")}, ReadOptions{});
  for (const ParseError& error : design.errors) report("error: " + std::string(error.what()));
  ASSERT_FALSE(design.errors.empty());
  EXPECT_EQ(design.errors[0].location.line, 2);
  EXPECT_NE(design.errors[0].message.find("not a constant"), std::string::npos);
}
