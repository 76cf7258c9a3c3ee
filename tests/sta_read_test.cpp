// OpenSTA read check tests
#include <gtest/gtest.h>

#include <unistd.h>

#include <filesystem>
#include <fstream>
#include <iostream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "files/files.h"
#include "sdf/sdf.h"
#include "commands/read_sta.h"
#include "sta/read_all.h"

namespace fs = std::filesystem;
using vetrace::files::write_whole_file;
using vetrace::sta::AnnotatedArc;
using vetrace::sta::ReadResult;
using vetrace::sta::ReadSet;
using vetrace::sta::check_log;
using vetrace::sta::describe;
using vetrace::sta::run_read_all;

namespace {

// COND of the push-pull mode, as the SDF writes it
const std::string push_pull = "DM[2]==1'b1 & DM[1]==1'b1 & DM[0]==1'b0 & SLOW==1'b0";

void report(const std::string& message) { std::cout << "[sta] " << message << std::endl; }

std::string project_path(const std::string& name) { return std::string(VETRACE_TEST_DIR) + "/../" + name; }

std::string case_path(const std::string& name) { return std::string(VETRACE_TEST_DIR) + "/cases/" + name; }

std::string read_case(const std::string& name) {
  std::ifstream in(case_path(name), std::ios::binary);
  std::ostringstream text;
  text << in.rdbuf();
  if (text.str().empty()) throw std::runtime_error(name + " is missing or empty");
  return text.str();
}

std::string clean_log() { return read_case("sta_read_clean.txt"); }

std::string read_project(const std::string& name) {
  std::ifstream in(project_path(name));
  std::stringstream text;
  text << in.rdbuf();
  return text.str();
}

// Replaces the one occurrence of `from`; fails the test if there is not exactly one
std::string replace_once(std::string text, const std::string& from, const std::string& to) {
  size_t at = text.find(from);
  EXPECT_NE(at, std::string::npos) << "'" << from << "' is not in the text";
  if (at == std::string::npos) return text;
  EXPECT_EQ(text.find(from, at + 1), std::string::npos) << "'" << from << "' is in the text twice";
  return text.replace(at, from.size(), to);
}

// The three lines the measured sample annotates, OE_N -> PAD once per tri-state arc
std::vector<AnnotatedArc> sample_arcs() {
  return {{"delay", "gpiov2/OE_N", "gpiov2/PAD", push_pull, 2},
          {"delay", "gpiov2/OUT", "gpiov2/PAD", "OE_N==1'b0 & " + push_pull, 1}};
}

fs::path fresh_folder(const std::string& name) {
  fs::path folder = fs::temp_directory_path() / ("vetrace_sta_" + name + "_" + std::to_string(::getpid()));
  fs::remove_all(folder);
  return folder;
}

// The committed measured sample with the hand-written SDF
ReadSet sample_set(const fs::path& run_folder) {
  ReadSet set;
  set.liberty_files = {project_path("lib/measured/tt_tt_025C_1v80_3v30/sky130_fd_io__top_gpiov2.lib")};
  set.sdf_files = {case_path("sta_pad_ring.sdf")};
  set.run_folder = run_folder.string();
  set.project_root = project_path("");
  set.expected = sample_arcs();
  return set;
}

// The set check_log judges the committed clean log against
ReadSet log_set() { return sample_set("unused"); }

bool mentions(const ReadResult& result, const std::string& words) {
  for (const std::string& failure : result.failures) {
    if (failure.find(words) != std::string::npos) return true;
  }
  return false;
}

std::string failures_of(const ReadResult& result) {
  std::string text;
  for (const std::string& failure : result.failures) text += "\n  " + failure;
  return text;
}

}  // namespace

TEST(StaReadLog, CleanLogPasses) {
  ReadResult result = check_log(clean_log(), log_set());
  EXPECT_TRUE(result.pass) << failures_of(result);
  EXPECT_EQ(result.warnings, 0);
  EXPECT_EQ(result.errors, 0);
  ASSERT_EQ(result.annotated.size(), 2u);
  EXPECT_EQ(result.annotated[0].from, "gpiov2/OE_N");
  EXPECT_EQ(result.annotated[0].to, "gpiov2/PAD");
  EXPECT_EQ(result.annotated[0].condition, push_pull);
  EXPECT_EQ(result.annotated[0].times, 2);
  EXPECT_EQ(result.annotated[1].from, "gpiov2/OUT");
  EXPECT_EQ(result.annotated[1].times, 1);
  report("clean log passes with " + describe(result.annotated[0]) + " twice");
}

TEST(StaReadLog, WarningLineFails) {
  std::string log = replace_once(clean_log(), "read_all: section annotated_delay\n",
                                 "Warning 172: pad.sdf line 11, INSTANCE wildcards not supported.\n"
                                 "read_all: section annotated_delay\n");
  ReadResult result = check_log(log, log_set());
  EXPECT_FALSE(result.pass);
  EXPECT_EQ(result.warnings, 1);
  EXPECT_TRUE(mentions(result, "Warning 172")) << failures_of(result);
  report("one Warning line fails the log");
}

TEST(StaReadLog, ErrorLineFails) {
  std::string log = replace_once(clean_log(), "read_all: link pad_ring\n",
                                 "read_all: link pad_ring\nError: pad_ring.v line 9, module foo not found.\n");
  ReadResult result = check_log(log, log_set());
  EXPECT_FALSE(result.pass);
  EXPECT_EQ(result.errors, 1);
  EXPECT_TRUE(mentions(result, "OpenSTA reported an error")) << failures_of(result);
  report("one Error line fails the log");
}

TEST(StaReadLog, CutBeforeAnnotatedSectionFails) {
  std::string log = clean_log();
  log = log.substr(0, log.find("read_all: section annotated_delay"));
  ReadResult result = check_log(log, log_set());
  EXPECT_FALSE(result.pass);
  EXPECT_TRUE(mentions(result, "the log ends before the annotated delay report")) << failures_of(result);
  EXPECT_TRUE(mentions(result, "expected arc not annotated")) << failures_of(result);
  report("a log cut before the annotated delay report fails");
}

TEST(StaReadLog, MissingExpectedArcFails) {
  ReadSet set = log_set();
  set.expected.push_back({"delay", "gpiov2/PAD", "gpiov2/IN", "", 1});
  ReadResult result = check_log(clean_log(), set);
  EXPECT_FALSE(result.pass);
  EXPECT_TRUE(mentions(result, "expected arc not annotated: delay gpiov2/PAD -> gpiov2/IN with no COND"))
      << failures_of(result);
  report("an expected PAD -> IN arc that was not annotated fails");
}

TEST(StaReadLog, ExtraArcFails) {
  ReadSet set = log_set();
  set.expected.pop_back();
  ReadResult result = check_log(clean_log(), set);
  EXPECT_FALSE(result.pass);
  EXPECT_TRUE(mentions(result, "unexpected annotated arc: delay gpiov2/OUT -> gpiov2/PAD")) << failures_of(result);
  report("an annotated OUT -> PAD arc that was not expected fails");
}

// A released library without the disable arc annotates OE_N -> PAD once
TEST(StaReadLog, WrongTimesFail) {
  ReadSet set = log_set();
  set.expected[0].times = 1;
  ReadResult result = check_log(clean_log(), set);
  EXPECT_FALSE(result.pass);
  EXPECT_TRUE(mentions(result, "is annotated 2 times, expected 1")) << failures_of(result);
  report("OE_N -> PAD annotated twice against once expected fails");
}

TEST(StaReadLog, GarbledCountLineFails) {
  std::string log = replace_once(clean_log(), "cell arcs                             3           3           0",
                                 "cell arcs                             3           3?          0");
  ReadResult result = check_log(log, log_set());
  EXPECT_FALSE(result.pass);
  EXPECT_TRUE(mentions(result, "unparsed line in the annotated delay report on line 9")) << failures_of(result);
  report("a garbled count line fails");
}

// As -max_lines would cut the list
TEST(StaReadLog, ShortArcListFails) {
  std::string out_arc = " delay              gpiov2/OUT -> gpiov2/PAD OE_N==1'b0 & " + push_pull + "\n";
  ReadResult result = check_log(replace_once(clean_log(), out_arc, ""), log_set());
  EXPECT_FALSE(result.pass);
  EXPECT_TRUE(mentions(result, "counts 3 annotated arcs and lists 2")) << failures_of(result);
  report("a list shorter than its count fails");
}

// A line long enough to overflow std::regex's recursion
TEST(StaReadLog, LongArcLineFailsWithoutARegex) {
  std::string out_arc = " delay              gpiov2/OUT -> gpiov2/PAD OE_N==1'b0 & " + push_pull + "\n";
  std::string long_arc = " delay              gpiov2/OUT -> gpiov2/PAD " + std::string(100000, 'x') + "\n";
  ReadResult result = check_log(replace_once(clean_log(), out_arc, long_arc), log_set());
  EXPECT_FALSE(result.pass);
  EXPECT_TRUE(mentions(result, "(100045 characters)")) << failures_of(result);
  report("an arc line of 100045 characters fails as unparsed");
}

TEST(StaReadLog, EmptyExpectedListFails) {
  ReadSet set = log_set();
  set.expected.clear();
  ReadResult result = check_log(clean_log(), set);
  EXPECT_FALSE(result.pass);
  EXPECT_TRUE(mentions(result, "expects no annotated arc")) << failures_of(result);
  report("a set that expects nothing fails");
}

TEST(StaReadRun, MeasuredSampleAnnotatesThreeArcs) {
  fs::path folder = fresh_folder("sample");
  report("running sta on the measured sample, log in " + (folder / "read_all.log").string());
  ReadResult result = run_read_all(sample_set(folder), std::cout);
  EXPECT_TRUE(result.pass) << failures_of(result);
  EXPECT_EQ(result.warnings, 0);
  int listed = 0;
  for (const AnnotatedArc& arc : result.annotated) listed += arc.times;
  EXPECT_EQ(listed, 3);
  EXPECT_TRUE(fs::is_regular_file(folder / "read_all.log"));
  EXPECT_TRUE(fs::is_regular_file(folder / "inputs.tcl"));
  if (result.pass) fs::remove_all(folder);
  report("sta annotated " + std::to_string(listed) + " arcs of the measured sample");
}

// Arcs wanted from an SDF: a six-value entry counts its enable and its disable slots
TEST(StaReadExpected, SixValueEntryCountsFilledArcs) {
  vetrace::sdf::File file = vetrace::sdf::parse_file(case_path("sta_pad_ring.sdf"));
  auto arcs = vetrace::sta::expected_arcs(file);
  ASSERT_EQ(arcs.size(), 2u);
  EXPECT_EQ(arcs[0].from, "gpiov2/OUT");
  EXPECT_EQ(arcs[0].times, 1);
  EXPECT_EQ(arcs[1].from, "gpiov2/OE_N");
  EXPECT_EQ(arcs[1].times, 2);

  // empty the disable slots, as in the released SDF
  auto& values = file.cells[0].paths[1].values;
  values[vetrace::sdf::zero_to_z].reset();
  values[vetrace::sdf::one_to_z].reset();
  EXPECT_EQ(vetrace::sta::expected_arcs(file)[1].times, 1);
  values[vetrace::sdf::z_to_one].reset();
  values[vetrace::sdf::z_to_zero].reset();
  EXPECT_EQ(vetrace::sta::expected_arcs(file).size(), 1u);
}

// An sdf_cond with a trailing blank does not pair with COND, so the arc stays unannotated (finding R14)
TEST(StaReadRun, SdfCondWithTrailingBlankDoesNotPair) {
  fs::path folder = fresh_folder("trailing_blank");
  std::string liberty = read_project("lib/measured/tt_tt_025C_1v80_3v30/sky130_fd_io__top_gpiov2.lib");
  liberty = replace_once(liberty, "sdf_cond : \"OE_N==1'b0 & DM[2]==1'b1 & DM[1]==1'b1 & DM[0]==1'b0 & SLOW==1'b0\";",
                         "sdf_cond : \"OE_N==1'b0 & DM[2]==1'b1 & DM[1]==1'b1 & DM[0]==1'b0 & SLOW==1'b0 \";");
  write_whole_file((folder / "blank.lib").string(), liberty);
  ReadSet set = sample_set(folder / "run");
  set.liberty_files = {(folder / "blank.lib").string()};
  report("running sta with an sdf_cond that ends in a blank");
  ReadResult result = run_read_all(set, std::cout);
  EXPECT_FALSE(result.pass);
  int listed = 0;
  for (const AnnotatedArc& arc : result.annotated) listed += arc.times;
  EXPECT_EQ(listed, 2) << failures_of(result);
  fs::remove_all(folder);
  report("the OUT arc is left unannotated, so the check fails");
}

// A wildcard instance gives Warning 172 and annotates nothing
TEST(StaReadRun, WildcardInstanceFails) {
  fs::path folder = fresh_folder("wildcard");
  std::string sdf = replace_once(read_case("sta_pad_ring.sdf"), "(INSTANCE gpiov2)", "(INSTANCE *)");
  write_whole_file((folder / "wildcard.sdf").string(), sdf);
  ReadSet set = sample_set(folder / "run");
  set.sdf_files = {(folder / "wildcard.sdf").string()};
  report("running sta on an SDF with INSTANCE *");
  ReadResult result = run_read_all(set, std::cout);
  EXPECT_FALSE(result.pass);
  EXPECT_TRUE(mentions(result, "Warning 172")) << failures_of(result);
  EXPECT_TRUE(mentions(result, "OpenSTA annotated no delay arc")) << failures_of(result);
  fs::remove_all(folder);
  report("the wildcard instance fails");
}

TEST(StaReadRun, MissingToolFails) {
  fs::path folder = fresh_folder("no_tool");
  ReadSet set = sample_set(folder);
  set.sta_program = "vetrace_no_such_sta";
  ReadResult result = run_read_all(set, std::cout);
  EXPECT_FALSE(result.pass);
  EXPECT_TRUE(mentions(result, "vetrace_no_such_sta is not on PATH")) << failures_of(result);
  EXPECT_EQ(result.log_path, "");
  fs::remove_all(folder);
  report("a missing sta fails");
}

TEST(StaReadRun, MissingSdfFails) {
  fs::path folder = fresh_folder("no_sdf");
  ReadSet set = sample_set(folder);
  set.sdf_files = {case_path("sta_no_such_file.sdf")};
  ReadResult result = run_read_all(set, std::cout);
  EXPECT_FALSE(result.pass);
  EXPECT_TRUE(mentions(result, "missing file")) << failures_of(result);
  fs::remove_all(folder);
  report("a missing SDF fails");
}

// sta stops at the cut Liberty and exits 1
TEST(StaReadRun, BrokenLibertyFails) {
  fs::path folder = fresh_folder("broken_liberty");
  ReadSet set = sample_set(folder);
  set.liberty_files = {case_path("reader_truncated.lib")};
  report("running sta on a Liberty cut short");
  ReadResult result = run_read_all(set, std::cout);
  EXPECT_FALSE(result.pass);
  EXPECT_TRUE(mentions(result, "sta exited with status 1")) << failures_of(result);
  EXPECT_EQ(result.errors, 1);
  EXPECT_TRUE(mentions(result, "the log ends before link_design pad_ring")) << failures_of(result);
  fs::remove_all(folder);
  report("the cut Liberty fails");
}
