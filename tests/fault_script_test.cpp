// Output PMOS fault script tests
#include <gtest/gtest.h>
#include <sys/wait.h>

#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

namespace fs = std::filesystem;

namespace {

struct ScriptResult {
  int status;
  std::string output;
};

void report(const std::string& message) { std::cout << "[fault_script] " << message << std::endl; }

std::string case_path(const std::string& name) {
  return std::string(VETRACE_TEST_DIR) + "/cases/" + name;
}

std::string read_bytes(const fs::path& path) {
  std::ifstream in(path, std::ios::binary);
  std::stringstream buffer;
  buffer << in.rdbuf();
  return buffer.str();
}

std::vector<std::string> lines_of(const std::string& text) {
  std::vector<std::string> lines;
  std::istringstream in(text);
  std::string line;
  while (std::getline(in, line)) lines.push_back(line);
  return lines;
}

// Fresh folder per test, removed at the end
class FaultScript : public ::testing::Test {
 protected:
  void SetUp() override {
    std::string pattern = (fs::temp_directory_path() / "vetrace_fault_XXXXXX").string();
    ASSERT_NE(mkdtemp(pattern.data()), nullptr) << "cannot make a temporary folder";
    folder_ = pattern;
    report("working in " + folder_.string());
  }

  void TearDown() override {
    std::error_code ignored;
    fs::remove_all(folder_, ignored);
  }

  // Copy a case netlist into the folder
  fs::path copy_case(const std::string& name) {
    fs::path target = folder_ / name;
    fs::copy_file(case_path(name), target);
    report("copied " + name);
    return target;
  }

  // Run the script on one netlist
  ScriptResult run_script(const fs::path& netlist) {
    std::string script = std::string(VETRACE_TEST_DIR) + "/faults/output_pmos_length_doubled.sh";
    std::string command = "bash '" + script + "' '" + netlist.string() + "' 2>&1";
    ScriptResult run{-1, ""};
    FILE* pipe = popen(command.c_str(), "r");
    if (pipe == nullptr) return run;
    char buffer[512];
    while (fgets(buffer, sizeof buffer, pipe) != nullptr) run.output += buffer;
    int wait_status = pclose(pipe);
    run.status = WIFEXITED(wait_status) ? WEXITSTATUS(wait_status) : -1;
    std::cout << run.output;
    report("script exited with " + std::to_string(run.status));
    return run;
  }

  fs::path folder_;
};

}  // namespace

TEST_F(FaultScript, DoublesPullUpLengthAndKeepsEveryOtherLine) {
  fs::path netlist = copy_case("fault_driver_pullup.sp");
  std::string before = read_bytes(netlist);

  ScriptResult run = run_script(netlist);
  ASSERT_EQ(run.status, 0) << run.output;
  EXPECT_NE(run.output.find("doubled L on 2 devices"), std::string::npos);

  // Build the expected text from the original
  std::string expected = before;
  const std::vector<std::pair<std::string, std::string>> edits = {
      {"+ l=0.6 mult=1 sa=0.265 sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14\n"
       "Xkeep_q0",
       "+ l=1.2 mult=1 sa=0.265 sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14\n"
       "Xkeep_q0"},
      {"sky130_fd_pr__pfet_g5v0d10v5 m=8 w=7e-06 l=5e-07\n",
       "sky130_fd_pr__pfet_g5v0d10v5 m=8 w=7e-06 l=1e-06\n"},
  };
  for (const auto& [old_text, new_text] : edits) {
    std::size_t at = expected.find(old_text);
    ASSERT_NE(at, std::string::npos) << "case netlist lacks: " << old_text;
    expected.replace(at, old_text.size(), new_text);
  }

  // Compare byte for byte
  std::string after = read_bytes(netlist);
  EXPECT_EQ(after, expected);

  // Count the changed lines
  std::vector<std::string> old_lines = lines_of(before);
  std::vector<std::string> new_lines = lines_of(after);
  ASSERT_EQ(old_lines.size(), new_lines.size());
  int changed = 0;
  for (std::size_t i = 0; i < old_lines.size(); ++i) {
    if (old_lines[i] != new_lines[i]) ++changed;
  }
  report("changed lines: " + std::to_string(changed) + " of " + std::to_string(old_lines.size()));
  EXPECT_EQ(changed, 2);
}

TEST_F(FaultScript, FailsWithoutPullUpDevices) {
  fs::path netlist = copy_case("fault_driver_no_pullup.sp");
  std::string before = read_bytes(netlist);

  ScriptResult run = run_script(netlist);
  EXPECT_NE(run.status, 0);
  EXPECT_NE(run.output.find("no sky130_fd_pr__pfet_g5v0d10v5 device"), std::string::npos);
  EXPECT_EQ(read_bytes(netlist), before);
}

TEST_F(FaultScript, FailsOnChangedDeviceCount) {
  fs::path netlist = copy_case("fault_driver_extra_finger.sp");
  std::string before = read_bytes(netlist);

  ScriptResult run = run_script(netlist);
  EXPECT_NE(run.status, 0);
  EXPECT_NE(run.output.find("expected 2 pull-up devices, found 3"), std::string::npos);
  EXPECT_EQ(read_bytes(netlist), before);
}

TEST_F(FaultScript, FailsOnMissingNetlist) {
  ScriptResult run = run_script(folder_ / "absent.sp");
  EXPECT_NE(run.status, 0);
  EXPECT_NE(run.output.find("no netlist at"), std::string::npos);
}
