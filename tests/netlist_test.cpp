// Netlist preparation tests
#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <regex>
#include <sstream>
#include <string>
#include <vector>

#include "netlist/prepare.h"

namespace fs = std::filesystem;
using vetrace::netlist::PrepareError;
using vetrace::netlist::Prepared;
using vetrace::netlist::Substitution;
using vetrace::netlist::prepare;
using vetrace::netlist::write_prepared;

namespace {

std::string case_path(const std::string& name) {
  return std::string(VETRACE_TEST_DIR) + "/cases/" + name;
}

void report(const std::string& message) { std::cout << "[netlist] " << message << std::endl; }

Substitution clamp_substitution(const std::string& subckt) {
  return {subckt, "XI1", "sky130_fd_pr__esd_nfet_g5v0d10v5", "sky130_fd_pr__nfet_g5v0d10v5",
          "no bin of the ESD model covers W = 5.4 um"};
}

// Message of the PrepareError a call throws
template <typename Call>
std::string error_of(Call call) {
  try {
    call();
  } catch (const PrepareError& error) {
    report(std::string("refused as expected: ") + error.what());
    return error.what();
  }
  ADD_FAILURE() << "no PrepareError thrown";
  return "";
}

bool contains(const std::string& text, const std::string& part) {
  return text.find(part) != std::string::npos;
}

std::string read_text(const fs::path& path) {
  std::ifstream in(path);
  std::stringstream buffer;
  buffer << in.rdbuf();
  return buffer.str();
}

// Instance statements with continuation lines joined
std::vector<std::string> statements_of(const std::string& text) {
  std::vector<std::string> statements;
  std::istringstream in(text);
  std::string line;
  while (std::getline(in, line)) {
    if (line.empty() || line[0] == '*') continue;
    if (line[0] == '+' && !statements.empty()) {
      statements.back() += " " + line.substr(1);
      continue;
    }
    statements.push_back(line);
  }
  return statements;
}

}  // namespace

TEST(NetlistPrepare, KeepsHierarchyAndDropsUnusedSubcircuit) {
  Prepared prepared = prepare(case_path("netlist_hierarchy.sp"), "pad_top", {});
  report("kept " + std::to_string(prepared.subckts.size()) + " subcircuits");

  std::vector<std::string> expected = {"leaf_clamp", "Mid_Cell", "other_clamp", "pad_top"};
  EXPECT_EQ(prepared.subckts, expected);
  EXPECT_FALSE(contains(prepared.text, "spare_cell"));
  EXPECT_LT(prepared.text.find(".SUBCKT leaf_clamp"), prepared.text.find(".subckt Mid_Cell"));
  EXPECT_TRUE(contains(prepared.text, "* source: netlist_hierarchy.sp\n"));
  EXPECT_TRUE(contains(prepared.text, "* top cell: pad_top\n"));
  EXPECT_FALSE(contains(prepared.text, VETRACE_TEST_DIR));
}

TEST(NetlistPrepare, KeepsContinuationLines) {
  Prepared prepared = prepare(case_path("netlist_hierarchy.sp"), "mid_cell", {});
  report("kept " + std::to_string(prepared.subckts.size()) + " subcircuits below mid_cell");

  EXPECT_TRUE(contains(prepared.text, ".subckt Mid_Cell a b\n+ vgnd vnb\n"));
  EXPECT_TRUE(contains(prepared.text, "xclamp a b\n+ vnb vgnd\n+ LEAF_CLAMP\n"));
  EXPECT_TRUE(contains(prepared.text, "+ sa=0.0 sb=0.0 sd=0.0 topography=normal area=0.048"));
  EXPECT_TRUE(contains(prepared.text, "m=2 w = 1.0 l=0.5\n"));
}

TEST(NetlistPrepare, MatchesSubcktAndEndsInAnyCase) {
  Prepared prepared = prepare(case_path("netlist_hierarchy.sp"), "PAD_TOP", {});

  EXPECT_TRUE(contains(prepared.text, ".Ends MID_CELL\n"));
  EXPECT_TRUE(contains(prepared.text, ".ENDS leaf_clamp\n"));
  EXPECT_TRUE(contains(prepared.text, ".subckt other_clamp"));
  EXPECT_EQ(prepared.subckts.back(), "pad_top");
}

TEST(NetlistPrepare, AppliesSubstitutionOnce) {
  Prepared prepared =
      prepare(case_path("netlist_hierarchy.sp"), "pad_top", {clamp_substitution("leaf_clamp")});
  ASSERT_EQ(prepared.applied.size(), 1u);
  report("new line: " + prepared.applied[0].new_line);

  // Only the model word changes
  EXPECT_EQ(prepared.applied[0].new_line,
            "XI1 IN GATE VGND NBODY sky130_fd_pr__nfet_g5v0d10v5 m=1 w=5.4 l=0.6 mult=1\n"
            "+ sa=0.0 sb=0.0 sd=0.0 topography=normal area=0.048 perim=0.94");
  EXPECT_TRUE(contains(prepared.applied[0].original_line, "sky130_fd_pr__esd_nfet_g5v0d10v5"));
  EXPECT_TRUE(contains(prepared.text, prepared.applied[0].new_line));

  // Leave the lower-case twin alone
  EXPECT_TRUE(contains(prepared.text,
                       "xi1 in gate vgnd nbody sky130_fd_pr__esd_nfet_g5v0d10v5 m=1 w=5.40"));
  EXPECT_TRUE(contains(prepared.text,
                       "* substitution in leaf_clamp, instance XI1: "
                       "sky130_fd_pr__esd_nfet_g5v0d10v5 -> sky130_fd_pr__nfet_g5v0d10v5\n"));
}

TEST(NetlistPrepare, FailsOnSubstitutionMatchingNothing) {
  Substitution wrong_model = clamp_substitution("leaf_clamp");
  wrong_model.from_model = "sky130_fd_pr__pfet_g5v0d10v5";
  std::string message = error_of(
      [&] { prepare(case_path("netlist_hierarchy.sp"), "pad_top", {wrong_model}); });
  EXPECT_TRUE(contains(message, "matches 0"));

  Substitution wrong_instance = clamp_substitution("leaf_clamp");
  wrong_instance.instance = "XI7";
  message = error_of(
      [&] { prepare(case_path("netlist_hierarchy.sp"), "pad_top", {wrong_instance}); });
  EXPECT_TRUE(contains(message, "matches 0"));
}

TEST(NetlistPrepare, FailsOnSubstitutionMatchingTwoLines) {
  std::string message = error_of([] {
    prepare(case_path("netlist_twice.sp"), "twin_top", {clamp_substitution("twin_top")});
  });
  EXPECT_TRUE(contains(message, "matches 2"));
}

TEST(NetlistPrepare, FailsOnUndefinedSubcircuit) {
  std::string message =
      error_of([] { prepare(case_path("netlist_undefined.sp"), "broken_top", {}); });
  EXPECT_TRUE(contains(message, "Xlost"));
  EXPECT_TRUE(contains(message, "line 5"));
  EXPECT_TRUE(contains(message, "nokit_lost_cell"));
}

TEST(NetlistPrepare, FailsOnMissingFile) {
  std::string message =
      error_of([] { prepare(case_path("nokit_absent.sp"), "pad_top", {}); });
  EXPECT_TRUE(contains(message, "nokit_absent.sp"));
}

TEST(NetlistPrepare, FailsOnMissingTop) {
  std::string message =
      error_of([] { prepare(case_path("netlist_hierarchy.sp"), "nokit_top", {}); });
  EXPECT_TRUE(contains(message, "nokit_top"));
}

TEST(NetlistWrite, CreatesFoldersAndLeavesNoTemporary) {
  Prepared prepared = prepare(case_path("netlist_hierarchy.sp"), "pad_top", {});
  fs::path folder = fs::path(testing::TempDir()) / "vetrace_netlist_write";
  fs::remove_all(folder);
  fs::path target = folder / "build" / "netlist" / "pad_top.sp";

  // Write and read back
  write_prepared(prepared, target.string());
  report("wrote " + target.string());
  EXPECT_EQ(read_text(target), prepared.text);

  std::size_t files = 0;
  for (const auto& entry : fs::directory_iterator(target.parent_path())) {
    (void)entry;
    ++files;
  }
  EXPECT_EQ(files, 1u);

  // Refuse a parent that is a plain file
  fs::path blocked = target / "again.sp";
  error_of([&] { write_prepared(prepared, blocked.string()); });
  EXPECT_FALSE(fs::exists(blocked));
  EXPECT_EQ(read_text(target), prepared.text);
  fs::remove_all(folder);
}

TEST(NetlistKit, PreparesGpiov2WithClampSubstitution) {
  const char* root = std::getenv("PDK_ROOT");
  ASSERT_NE(root, nullptr) << "PDK_ROOT is not set";
  fs::path kit = fs::path(root) / "sky130A/libs.ref/sky130_fd_io/spice/sky130_fd_io.spice";
  ASSERT_TRUE(fs::exists(kit)) << "kit netlist missing: " << kit;

  // Prepare the pad
  const std::string top = "sky130_fd_io__top_gpiov2";
  const std::string clamp_cell = "sky130_fd_io__signal_5_sym_hv_local_5term";
  Substitution clamp = clamp_substitution(clamp_cell);
  Prepared prepared = prepare(kit.string(), top, {clamp});
  report("kept " + std::to_string(prepared.subckts.size()) + " subcircuits for " + top);

  EXPECT_EQ(prepared.subckts.back(), top);
  EXPECT_TRUE(contains(prepared.text, ".SUBCKT " + top + " "));
  EXPECT_TRUE(contains(prepared.text, "* source: sky130_fd_io.spice\n"));
  EXPECT_FALSE(contains(prepared.text, root));

  // Check the clamp line
  ASSERT_EQ(prepared.applied.size(), 1u);
  const std::string& clamp_line = prepared.applied[0].new_line;
  report("clamp line: " + clamp_line.substr(0, clamp_line.find('\n')));
  EXPECT_TRUE(contains(clamp_line, " sky130_fd_pr__nfet_g5v0d10v5 m=1 w=5.4 l=0.6 mult=1"));
  EXPECT_TRUE(contains(prepared.text, clamp_line));

  // Count the ESD devices still kept
  std::regex esd_model("sky130_fd_pr__esd_nfet_g5v0d10v5", std::regex::icase);
  std::regex width("(^|\\s)w\\s*=\\s*([0-9.eE+-]+)", std::regex::icase);
  int remaining = 0;
  for (const auto& statement : statements_of(prepared.text)) {
    if (!std::regex_search(statement, esd_model)) continue;
    ++remaining;
    std::smatch match;
    std::string value = std::regex_search(statement, match, width) ? match[2].str() : "none";
    report("esd_nfet left: " + statement.substr(0, statement.find(' ')) + " w=" + value);
    if (value != "none") {
      EXPECT_NE(std::stod(value), 5.4) << statement;
    }
  }
  report(std::to_string(remaining) + " esd_nfet_g5v0d10v5 lines left in kept subcircuits");

  bool twin_kept = false;
  for (const auto& name : prepared.subckts) {
    if (name == "sky130_fd_io__sio_signal_5_sym_hv_local_5term_esd") twin_kept = true;
  }
  report(std::string("lower-case twin clamp cell ") + (twin_kept ? "is" : "is not") +
         " instantiated by " + top);
}
