// Functional Verilog model tests
#include <gtest/gtest.h>

#include <algorithm>
#include <array>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <regex>
#include <sstream>
#include <string>
#include <vector>

#include <sys/wait.h>
#include <unistd.h>

#include "characterise/functional_model.h"

using vetrace::characterise::PathDelay;
using vetrace::characterise::functional_model;
using vetrace::liberty::PinDescription;

namespace fs = std::filesystem;

namespace {

const std::string cell_name = "sky130_fd_io__top_gpiov2";

void report(const std::string& message) { std::cout << "[functional_model] " << message << std::endl; }

// Signal pins in the netlist's order, with the DM bus split into bits
std::vector<PinDescription> gpiov2_pins() {
  return {
      {"OUT", "input", "VCCHIB", "VSSD"},   {"OE_N", "input", "VCCHIB", "VSSD"},
      {"DM[2]", "input", "VCCD", "VSSD"},   {"DM[1]", "input", "VCCD", "VSSD"},
      {"DM[0]", "input", "VCCD", "VSSD"},   {"SLOW", "input", "VCCD", "VSSD"},
      {"IN", "output", "VCCHIB", "VSSD"},   {"PAD", "inout", "VDDIO", "VSSIO"},
  };
}

const std::vector<std::string> supplies = {"VCCD", "VCCHIB", "VDDIO", "VSSD", "VSSIO"};

// The push-pull arc at its lightest load and fastest input
const PathDelay push_pull_delay{"OE_N==1'b0 & DM[2]==1'b1 & DM[1]==1'b1 & DM[0]==1'b0 & SLOW==1'b0", 2.1, 2.2};

// Ports listed in the module header
std::vector<std::string> header_ports(const std::string& model) {
  std::smatch match;
  static const std::regex header(R"(module\s+\w+\s*\(([^)]*)\)\s*;)");
  if (!std::regex_search(model, match, header)) return {};
  std::vector<std::string> ports;
  std::stringstream list(match[1].str());
  std::string port;
  while (std::getline(list, port, ',')) {
    port.erase(std::remove_if(port.begin(), port.end(), ::isspace), port.end());
    ports.push_back(port);
  }
  return ports;
}

// Run a shell command, returning its exit status and joined output
int run(const std::string& command, std::string& output) {
  FILE* pipe = popen((command + " 2>&1").c_str(), "r");
  if (!pipe) return -1;
  std::array<char, 512> buffer;
  while (fgets(buffer.data(), buffer.size(), pipe)) output += buffer.data();
  int status = pclose(pipe);
  return WIFEXITED(status) ? WEXITSTATUS(status) : -1;
}

}  // namespace

TEST(FunctionalModel, EveryPortOnce) {
  std::string model = functional_model(cell_name, gpiov2_pins(), supplies, push_pull_delay);
  report("model:\n" + model);
  EXPECT_NE(model.find("module " + cell_name + " ("), std::string::npos);

  // Check the header names each port once, the bus as one port
  auto ports = header_ports(model);
  std::vector<std::string> expected = {"OUT", "OE_N", "DM", "SLOW", "IN", "PAD"};
  expected.insert(expected.end(), supplies.begin(), supplies.end());
  EXPECT_EQ(ports, expected);

  // Check every port is declared once
  for (const auto& port : expected) {
    std::regex declaration("\\n\\s*(input|output|inout)\\s+(\\[\\d+:\\d+\\]\\s*)?" + port + "\\s*;");
    auto count = std::distance(std::sregex_iterator(model.begin(), model.end(), declaration), std::sregex_iterator());
    EXPECT_EQ(count, 1) << port;
  }
  EXPECT_NE(model.find("input [2:0] DM;"), std::string::npos);
  EXPECT_NE(model.find("inout PAD;"), std::string::npos);
  EXPECT_NE(model.find("assign PAD = OE_N ? 1'bz : OUT;"), std::string::npos);
  EXPECT_NE(model.find("endmodule"), std::string::npos);

  // Check the specify block carries the arc's delays under its condition
  EXPECT_NE(model.find("if (" + push_pull_delay.condition + ") (OUT => PAD) = (2.1, 2.2);"), std::string::npos);
  report(std::to_string(ports.size()) + " ports, DM as input [2:0]");
}

TEST(FunctionalModel, IcarusCompiles) {
  fs::path folder = fs::temp_directory_path() / ("vetrace_model_" + std::to_string(::getpid()));
  fs::create_directories(folder);
  fs::path source = folder / (cell_name + ".v");
  std::ofstream(source) << functional_model(cell_name, gpiov2_pins(), supplies, push_pull_delay);

  std::string output;
  int status = run("iverilog -o " + (folder / "model.vvp").string() + " " + source.string(), output);
  fs::remove_all(folder);
  report("iverilog exit " + std::to_string(status) + (output.empty() ? "" : ", output:\n" + output));
  ASSERT_EQ(status, 0) << "iverilog is needed on PATH: " << output;
  EXPECT_EQ(output.find("error"), std::string::npos) << output;
}
