// vetrace specify failure tests
#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>
#include <iostream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "commands/specify.h"
#include "verilog_test_support.h"

namespace fs = std::filesystem;
using vetrace::verilog::run_specify;

using vetrace::verilog::testing::TemporaryFolder;

namespace {

void report(const std::string& message) { std::cout << "[specify command] " << message << std::endl; }

std::string case_path(const std::string& name) { return std::string(VETRACE_TEST_DIR) + "/cases/verilog/" + name; }

std::vector<std::string> entries_of(const fs::path& folder) {
  std::vector<std::string> names;
  for (const fs::directory_entry& entry : fs::directory_iterator(folder)) names.push_back(entry.path().filename());
  return names;
}

}  // namespace

TEST(VerilogCommand, NoSpecifyBlockFails) {
  TemporaryFolder temporary;
  fs::path output = temporary.path() / "specify";
  std::ostringstream out;
  std::ostringstream errors;

  report("running vetrace specify on specify_no_block.v, a module without a specify block");
  int status = run_specify({case_path("specify_no_block.v"), "--output", output.string()}, out, errors);
  std::cout << errors.str();
  EXPECT_EQ(status, 2);
  EXPECT_NE(errors.str().find("1 module read, none with a specify block"), std::string::npos) << errors.str();
  EXPECT_FALSE(fs::exists(output)) << "the output folder was created";
}

TEST(VerilogCommand, BlockedOutputLeavesNothing) {
  TemporaryFolder temporary;
  fs::path output = temporary.path() / "specify";
  fs::create_directories(output / "states.csv");
  std::ostringstream out;
  std::ostringstream errors;

  report("running vetrace specify into a folder whose states.csv is a folder");
  int status = run_specify({case_path("parse_command_good.v"), "--output", output.string()}, out, errors);
  std::cout << errors.str();
  EXPECT_EQ(status, 2);
  EXPECT_NE(errors.str().find("states.csv"), std::string::npos) << errors.str();

  // Only the folder in the way may remain, still empty
  report("checking that nothing was left in the output folder");
  std::vector<std::string> left = entries_of(output);
  for (const std::string& name : left) report("  found " + name);
  EXPECT_EQ(left, std::vector<std::string>{"states.csv"});
  EXPECT_TRUE(fs::is_directory(output / "states.csv"));
  EXPECT_TRUE(fs::is_empty(output / "states.csv"));
}

TEST(VerilogCommand, NewOutputFolderRemovedOnFailure) {
  TemporaryFolder temporary;
  std::ostringstream out;
  std::ostringstream errors;

  // Make a new output path of 4084 characters, so that /modules.csv takes it past the 4095 a path may have
  fs::path output = temporary.path();
  while (output.string().size() + 201 <= 4060) output /= std::string(200, 'd');
  output /= std::string(4084 - output.string().size() - 1, 'e');
  report("running vetrace specify into a new folder " + std::to_string(output.string().size()) +
         " characters long, too long for the tables' files");
  int status = run_specify({case_path("parse_command_good.v"), "--output", output.string()}, out, errors);
  std::cout << errors.str().substr(0, 200) << "\n";
  EXPECT_EQ(status, 2);

  // The folders made for the output go again
  report("checking that the temporary folder is empty again");
  EXPECT_TRUE(entries_of(temporary.path()).empty());
}

TEST(VerilogCommand, RepeatPastAnIntFailsWithItsOwnMessage) {
  std::ostringstream out;
  std::ostringstream errors;
  report("running vetrace specify with --repeat of 400 digits and of 0");
  for (const std::string& count : {std::string(400, '9'), std::string("0"), std::string("2x")}) {
    errors.str("");
    int status = run_specify({case_path("parse_command_good.v"), "--repeat", count}, out, errors);
    EXPECT_EQ(status, 2) << count;
    EXPECT_NE(errors.str().find("--repeat needs a whole number of at least 1"), std::string::npos) << errors.str();
  }
}
