// Functional Verilog model tests
#include <gtest/gtest.h>

#include <algorithm>
#include <array>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <regex>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include <sys/wait.h>
#include <unistd.h>

#include "characterise/functional_model.h"
#include "characterise/arcs.h"

using vetrace::characterise::PathDelay;
using vetrace::characterise::TriStateDelay;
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

// The tri-state arcs at the same point, four values that all differ
const TriStateDelay tri_state_delay{"DM[2]==1'b1 & DM[1]==1'b1 & DM[0]==1'b0 & SLOW==1'b0", 1.4, 1.6, 1.3, 1.5};

// The same four values reversed in each pair, so a swap of 0z with 1z or z1 with z0 shows in one order or the other
const TriStateDelay reversed_delay{"DM[2]==1'b1 & DM[1]==1'b1 & DM[0]==1'b0 & SLOW==1'b0", 1.7, 1.2, 1.9, 1.1};

// The six OE_N to PAD values of a written model, by their Verilog slot
std::map<std::string, double> tri_state_slots(const std::string& model) {
  std::smatch match;
  static const std::regex path(R"(\(OE_N => PAD\) = \(([^)]*)\);)");
  if (!std::regex_search(model, match, path)) return {};
  const char* slots[] = {"01", "10", "0z", "z1", "1z", "z0"};
  std::map<std::string, double> values;
  std::stringstream list(match[1].str());
  std::string value;
  for (size_t k = 0; std::getline(list, value, ','); k++) {
    if (k >= 6) return {};
    values[slots[k]] = std::stod(value);
  }
  return values;
}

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

// Write the model to a folder of its own and compile it in Icarus with specify paths, with any further sources
int compile(const std::string& model, const fs::path& folder, const std::string& sources, std::string& output) {
  fs::create_directories(folder);
  fs::path source = folder / (cell_name + ".v");
  std::ofstream(source) << model;
  return run("iverilog -gspecify -o " + (folder / "model.vvp").string() + " " + source.string() + sources, output);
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

TEST(FunctionalModel, TriStateValuesInVerilogOrder) {
  std::string model = functional_model(cell_name, gpiov2_pins(), supplies, push_pull_delay, tri_state_delay);
  report("model:\n" + model);

  // Check 01, 10, 0z, z1, 1z, z0 read enable rise, enable fall, disable rise, enable rise, disable fall, enable fall
  EXPECT_NE(model.find("if (" + tri_state_delay.condition + ") (OE_N => PAD) = (1.4, 1.6, 1.3, 1.4, 1.5, 1.6);"),
            std::string::npos);

  // Check the data path is unchanged
  EXPECT_NE(model.find("if (" + push_pull_delay.condition + ") (OUT => PAD) = (2.1, 2.2);"), std::string::npos);
  EXPECT_EQ(model.find("(OE_N => PAD)"), model.rfind("(OE_N => PAD)"));

  // Check the model is the data-only one plus the OE_N line
  std::string data_only = functional_model(cell_name, gpiov2_pins(), supplies, push_pull_delay);
  size_t line = model.find("    if (" + tri_state_delay.condition + ") (OE_N => PAD)");
  ASSERT_NE(line, std::string::npos);
  std::string without = model;
  without.erase(line, model.find('\n', line) + 1 - line);
  EXPECT_EQ(without, data_only);
  report("OE_N to PAD values in Verilog order, the rest as the data-only model writes it");
}

TEST(FunctionalModel, TriStateSlotsInBothOrders) {
  // Check every slot for rise below fall in each pair, then rise above fall
  for (const TriStateDelay& delay : {tri_state_delay, reversed_delay}) {
    std::string model = functional_model(cell_name, gpiov2_pins(), supplies, push_pull_delay, delay);
    std::map<std::string, double> slots = tri_state_slots(model);
    ASSERT_EQ(slots.size(), 6u) << model;
    EXPECT_DOUBLE_EQ(slots["0z"], delay.disable_rise_ns);
    EXPECT_DOUBLE_EQ(slots["1z"], delay.disable_fall_ns);
    EXPECT_DOUBLE_EQ(slots["z1"], delay.enable_rise_ns);
    EXPECT_DOUBLE_EQ(slots["z0"], delay.enable_fall_ns);
    EXPECT_DOUBLE_EQ(slots["01"], delay.enable_rise_ns);
    EXPECT_DOUBLE_EQ(slots["10"], delay.enable_fall_ns);
    std::ostringstream line;
    for (const char* slot : {"01", "10", "0z", "z1", "1z", "z0"}) line << " " << slot << "=" << slots[slot];
    report("slots" + line.str());
  }
}

TEST(FunctionalModel, OeNConditionNamingOeNThrows) {
  // Give the OE_N path the data arc's condition, which starts with OE_N
  TriStateDelay delay = tri_state_delay;
  delay.condition = push_pull_delay.condition;
  std::string message;
  try {
    functional_model(cell_name, gpiov2_pins(), supplies, push_pull_delay, delay);
  } catch (const std::runtime_error& error) {
    message = error.what();
  }
  report("OE_N path on the data condition: " + message);
  EXPECT_NE(message.find("names OE_N"), std::string::npos) << message;
}

TEST(FunctionalModel, DataPathAloneHasNoOeNPath) {
  std::string model = functional_model(cell_name, gpiov2_pins(), supplies, push_pull_delay);
  EXPECT_EQ(model.find("OE_N =>"), std::string::npos) << model;
  report("model without tri-state delays has the OUT to PAD path only");
}

TEST(FunctionalModel, EmptyConditionThrows) {
  // Blank the tri-state condition, then the data condition
  TriStateDelay no_enable = tri_state_delay;
  no_enable.condition = "  ";
  EXPECT_THROW(functional_model(cell_name, gpiov2_pins(), supplies, push_pull_delay, no_enable), std::runtime_error);

  PathDelay no_data = push_pull_delay;
  no_data.condition = "";
  EXPECT_THROW(functional_model(cell_name, gpiov2_pins(), supplies, no_data, tri_state_delay), std::runtime_error);
  report("path without a condition refused");
}

TEST(FunctionalModel, IcarusCompiles) {
  // Compile the model with and without the OE_N path
  const std::pair<std::string, std::string> models[] = {
      {"data", functional_model(cell_name, gpiov2_pins(), supplies, push_pull_delay)},
      {"tri_state", functional_model(cell_name, gpiov2_pins(), supplies, push_pull_delay, tri_state_delay)},
  };
  for (const auto& [name, model] : models) {
    fs::path folder = fs::temp_directory_path() / ("vetrace_model_" + name + "_" + std::to_string(::getpid()));
    std::string output;
    int status = compile(model, folder, "", output);
    fs::remove_all(folder);
    report(name + " model: iverilog exit " + std::to_string(status) + (output.empty() ? "" : ", output:\n" + output));
    ASSERT_EQ(status, 0) << "iverilog is needed on PATH: " << output;
    EXPECT_EQ(output.find("error"), std::string::npos) << output;
  }
}

TEST(FunctionalModel, IcarusPlaysTriStateDelays) {
  for (const TriStateDelay& delay : {tri_state_delay, reversed_delay}) {
    // Run the playback bench against the model with all paths
    fs::path folder = fs::temp_directory_path() / ("vetrace_playback_" + std::to_string(::getpid()));
    std::string model = functional_model(cell_name, gpiov2_pins(), supplies, push_pull_delay, delay);
    std::string output;
    int status = compile(model, folder, " " VETRACE_TEST_DIR "/cases/tri_state_playback.v", output);
    if (status == 0) status = run("vvp -n " + (folder / "model.vvp").string(), output);
    fs::remove_all(folder);
    report("playback exit " + std::to_string(status) + ", output:\n" + output);
    ASSERT_EQ(status, 0) << "iverilog and vvp are needed on PATH: " << output;

    // Collect each PAD transition with its delay
    std::vector<std::pair<std::string, double>> seen;
    static const std::regex line(R"(playback (\w\w) ([0-9.]+))");
    for (auto it = std::sregex_iterator(output.begin(), output.end(), line); it != std::sregex_iterator(); ++it)
      seen.push_back({(*it)[1].str(), std::stod((*it)[2].str())});

    // Check each transition took the delay of its slot
    const std::vector<std::pair<std::string, double>> expected = {
        {"z1", delay.enable_rise_ns},  {"1z", delay.disable_fall_ns}, {"z0", delay.enable_fall_ns},
        {"0z", delay.disable_rise_ns}, {"z0", delay.enable_fall_ns},  {"01", push_pull_delay.rise_ns},
        {"10", push_pull_delay.fall_ns},
    };
    ASSERT_EQ(seen.size(), expected.size()) << output;
    for (size_t k = 0; k < expected.size(); k++) {
      EXPECT_EQ(seen[k].first, expected[k].first) << k;
      EXPECT_NEAR(seen[k].second, expected[k].second, 1e-3) << expected[k].first;
    }
    report(std::to_string(seen.size()) + " PAD transitions played back with the delays of their slots");
  }
}

// Without a released disable arc the OE_N path holds the enable pair, which Icarus applies to the turn-off too
TEST(FunctionalModel, EnablePairAloneWithoutTurnOff) {
  for (TriStateDelay delay : {tri_state_delay, reversed_delay}) {
    delay.turn_off = false;
    std::string model = functional_model(cell_name, gpiov2_pins(), supplies, push_pull_delay, delay);
    std::ostringstream pair;
    pair << "if (" << delay.condition << ") (OE_N => PAD) = (" << delay.enable_rise_ns << ", " << delay.enable_fall_ns
         << ");";
    EXPECT_NE(model.find(pair.str()), std::string::npos) << model;
    EXPECT_NE(model.find("the disable arc is not released"), std::string::npos);

    // play the bench back: 0z takes the rise value and 1z the fall value
    fs::path folder = fs::temp_directory_path() / ("vetrace_pair_" + std::to_string(::getpid()));
    std::string output;
    int status = compile(model, folder, " " VETRACE_TEST_DIR "/cases/tri_state_playback.v", output);
    if (status == 0) status = run("vvp -n " + (folder / "model.vvp").string(), output);
    fs::remove_all(folder);
    ASSERT_EQ(status, 0) << "iverilog and vvp are needed on PATH: " << output;
    std::map<std::string, double> seen;
    static const std::regex line(R"(playback (\w\w) ([0-9.]+))");
    for (auto it = std::sregex_iterator(output.begin(), output.end(), line); it != std::sregex_iterator(); ++it)
      seen[(*it)[1].str()] = std::stod((*it)[2].str());
    EXPECT_NEAR(seen.at("0z"), delay.enable_rise_ns, 1e-3);
    EXPECT_NEAR(seen.at("1z"), delay.enable_fall_ns, 1e-3);
    EXPECT_NEAR(seen.at("z1"), delay.enable_rise_ns, 1e-3);
    EXPECT_NEAR(seen.at("z0"), delay.enable_fall_ns, 1e-3);
    report("enable pair alone: 0z " + std::to_string(seen.at("0z")) + ", 1z " + std::to_string(seen.at("1z")));
  }
}
