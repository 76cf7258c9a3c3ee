// Kit Verilog front-end tests
#include <gtest/gtest.h>

#include <chrono>
#include <cstdlib>
#include <iostream>
#include <map>
#include <string>

#include "verilog/path_model.h"
#include "verilog/per_state.h"
#include "verilog/preprocess.h"
#include "verilog/reader.h"

using namespace vetrace::verilog;

namespace {

void report(const std::string& message) { std::cout << "[kit verilog] " << message << std::endl; }

std::string kit_file() {
  const char* root = std::getenv("PDK_ROOT");
  if (!root || !*root) return "";
  return std::string(root) + "/sky130A/libs.ref/sky130_fd_io/verilog/sky130_fd_io.v";
}

ReadOptions kit_options() {
  ReadOptions options;
  options.defines["USE_POWER_PINS"] = "";
  return options;
}

struct Counted {
  int blocks = 0;
  int paths = 0;
  int checks = 0;
};

// Counts statements of every specify block in the preprocessed text by plain text search, apart from the grammar
std::map<std::string, Counted> count_by_text(const std::string& text) {
  std::map<std::string, Counted> counted;
  std::string module;
  std::size_t position = 0;
  auto word_at = [&](std::size_t at, const std::string& word) {
    auto boundary = [&](std::size_t k) { return k >= text.size() || !(std::isalnum(static_cast<unsigned char>(text[k])) || text[k] == '_'); };
    return text.compare(at, word.size(), word) == 0 && (at == 0 || boundary(at - 1)) && boundary(at + word.size());
  };
  while (position < text.size()) {
    if (word_at(position, "module")) {
      std::size_t start = text.find_first_not_of(" \t\n", position + 6);
      std::size_t end = text.find_first_of(" \t\n(;#", start);
      module = text.substr(start, end - start);
      position = end;
      continue;
    }
    if (word_at(position, "specify")) {
      std::size_t end = text.find("endspecify", position);
      std::string block = text.substr(position + 7, end - position - 7);
      Counted& entry = counted[module];
      ++entry.blocks;

      // Split the block into statements at semicolons
      std::size_t begin = 0;
      for (std::size_t semicolon = block.find(';'); semicolon != std::string::npos;
           begin = semicolon + 1, semicolon = block.find(';', begin)) {
        std::string statement = block.substr(begin, semicolon - begin);
        std::size_t first = statement.find_first_not_of(" \t\n");
        if (first == std::string::npos) continue;
        if (statement[first] == '$') ++entry.checks;
        else if (statement.find("=>") != std::string::npos || statement.find("*>") != std::string::npos) ++entry.paths;
      }
      position = end + 10;
      continue;
    }
    ++position;
  }
  return counted;
}

}  // namespace

TEST(VerilogKit, EveryModuleWithSpecifyParses) {
  std::string file = kit_file();
  ASSERT_FALSE(file.empty()) << "PDK_ROOT is not set, so the kit's Verilog cannot be read";

  // Read the kit file
  auto start = std::chrono::steady_clock::now();
  Design design = read_files({file}, kit_options());
  double milliseconds = std::chrono::duration<double, std::milli>(std::chrono::steady_clock::now() - start).count();
  report("read " + std::to_string(design.modules.size()) + " modules in " + std::to_string(milliseconds) + " ms");
  for (const ParseError& error : design.errors) report("miss: " + std::string(error.what()));
  EXPECT_TRUE(design.errors.empty());

  // Count each specify block's statements by text and compare
  std::map<std::string, Counted> counted = count_by_text(preprocess_file(file, kit_options()).text);
  ASSERT_FALSE(counted.empty());
  for (const auto& [name, expected] : counted) {
    const Module* module = design.module(name);
    if (!module) {
      report("miss: module " + name + " has a specify block but was not parsed");
      ADD_FAILURE() << name;
      continue;
    }
    report(name + ": " + std::to_string(module->paths.size()) + " paths, " + std::to_string(module->checks.size()) +
           " timing checks, " + std::to_string(module->specify_blocks.size()) + " specify blocks");
    EXPECT_EQ(static_cast<int>(module->specify_blocks.size()), expected.blocks) << name;
    EXPECT_EQ(static_cast<int>(module->paths.size()), expected.paths) << name;
    EXPECT_EQ(static_cast<int>(module->checks.size()), expected.checks) << name;
  }
  for (const Module& module : design.modules)
    if (module.has_specify()) {
      EXPECT_TRUE(counted.count(module.name)) << module.name;
    }
}

TEST(VerilogKit, PerStateTablesAndFindings) {
  std::string file = kit_file();
  ASSERT_FALSE(file.empty()) << "PDK_ROOT is not set, so the kit's Verilog cannot be read";
  Design design = read_files({file}, kit_options());
  ASSERT_TRUE(design.errors.empty());

  // Build every module's tables and rules
  for (const Module& module : design.modules) {
    if (!module.has_specify()) continue;
    PathModel model = expand_paths(module);
    std::vector<StateTable> tables = per_state_delays(module, model);
    std::vector<Finding> findings = model.findings;
    std::vector<Finding> more = structural_findings(module, model);
    findings.insert(findings.end(), more.begin(), more.end());
    report(module.name + ": " + std::to_string(model.arcs.size()) + " arcs, " + std::to_string(tables.size()) +
           " state tables, " + std::to_string(findings.size()) + " structural findings");
    for (const Finding& finding : findings) report("  " + finding.rule + " at line " +
                                                   std::to_string(finding.location.line) + ": " + finding.message);
  }
}

TEST(VerilogKit, GpioEnablePathOnlyWhereThePadDrives) {
  std::string file = kit_file();
  ASSERT_FALSE(file.empty()) << "PDK_ROOT is not set, so the kit's Verilog cannot be read";
  Design design = read_files({file}, kit_options());
  ASSERT_TRUE(design.errors.empty());
  const Module* gpio = design.module("sky130_fd_io__top_gpiov2");
  ASSERT_NE(gpio, nullptr);
  PathModel model = expand_paths(*gpio);
  std::vector<StateTable> tables = per_state_delays(*gpio, model);

  // Find the OE_N and OUT tables
  const StateTable* enable = nullptr;
  const StateTable* data = nullptr;
  for (const StateTable& table : tables) {
    if (table.source == "OE_N" && table.destination == "PAD") enable = &table;
    if (table.source == "OUT" && table.destination == "PAD") data = &table;
  }
  ASSERT_NE(enable, nullptr);
  ASSERT_NE(data, nullptr);

  // Check DM 000 and 001 have no OE_N path and DM 110 has one
  report("OE_N to PAD over " + std::to_string(enable->inputs.size()) + " inputs");
  for (const StateRow& row : enable->rows) {
    std::string state = state_text(*enable, row);
    bool floating = state.find("DM[2]=0 DM[1]=0") != std::string::npos;
    bool push_pull = state.find("DM[2]=1 DM[1]=1 DM[0]=0") != std::string::npos;
    if (floating) {
      EXPECT_EQ(row.choice, Choice::None) << state;
    }
    if (push_pull) {
      EXPECT_EQ(row.choice, Choice::Path) << state;
    }
  }

  // Check OUT has no path while OE_N is high
  int disabled = 0;
  for (const StateRow& row : data->rows) {
    std::string state = state_text(*data, row);
    if (state.find("OE_N=1") == std::string::npos) continue;
    ++disabled;
    EXPECT_EQ(row.choice, Choice::None) << state;
  }
  report("OUT to PAD has no path in all " + std::to_string(disabled) + " states with OE_N high");
  EXPECT_GT(disabled, 0);
}

TEST(VerilogKit, StandardCellModelsParse) {
  const char* root = std::getenv("PDK_ROOT");
  ASSERT_TRUE(root && *root) << "PDK_ROOT is not set, so the kit's Verilog cannot be read";
  std::string folder = std::string(root) + "/sky130A/libs.ref/sky130_fd_sc_hd/verilog/";

  // Read the standard cells with their primitives, a wider test of the grammar than the pads
  auto start = std::chrono::steady_clock::now();
  Design design = read_files({folder + "primitives.v", folder + "sky130_fd_sc_hd.v"}, kit_options());
  double milliseconds = std::chrono::duration<double, std::milli>(std::chrono::steady_clock::now() - start).count();
  for (const ParseError& error : design.errors) report("miss: " + std::string(error.what()));
  EXPECT_TRUE(design.errors.empty());

  std::size_t with_specify = 0;
  std::size_t paths = 0;
  std::size_t checks = 0;
  for (const Module& module : design.modules) {
    if (!module.has_specify()) continue;
    ++with_specify;
    paths += module.paths.size();
    checks += module.checks.size();
  }
  report("sky130_fd_sc_hd: " + std::to_string(design.modules.size()) + " modules, " + std::to_string(with_specify) +
         " with a specify block, " + std::to_string(paths) + " paths, " + std::to_string(checks) +
         " timing checks in " + std::to_string(milliseconds) + " ms");
  EXPECT_GT(with_specify, 0u);

  // Count the blocks by text as for the pads
  std::map<std::string, Counted> counted = count_by_text(preprocess_file(folder + "sky130_fd_sc_hd.v", kit_options()).text);
  std::size_t counted_paths = 0;
  std::size_t counted_checks = 0;
  for (const auto& [name, entry] : counted) {
    counted_paths += entry.paths;
    counted_checks += entry.checks;
  }
  EXPECT_EQ(paths, counted_paths);
  EXPECT_EQ(checks, counted_checks);
}
