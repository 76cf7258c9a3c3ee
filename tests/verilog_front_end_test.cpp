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
