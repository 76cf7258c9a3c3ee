// OpenSTA load on PAD tests
#include <gtest/gtest.h>

#include <unistd.h>

#include <filesystem>
#include <fstream>
#include <iomanip>
#include <iostream>
#include <sstream>
#include <stdexcept>
#include <string>

#include "liberty/reader.h"
#include "report/kit_median.h"
#include "sta/total_load.h"

namespace fs = std::filesystem;
using vetrace::sta::NetCapacitance;
using vetrace::sta::TotalLoadResult;
using vetrace::sta::TotalLoadRun;
using vetrace::sta::check_total_load;
using vetrace::sta::run_total_load;
using vetrace::sta::total_output_net_capacitances;

namespace {

const std::string root = std::string(VETRACE_TEST_DIR) + "/..";
const std::string released = root + "/lib/tt_tt_025C_1v80_3v30/sky130_fd_io__top_gpiov2.lib";

void progress(const std::string& message) { std::cout << "[sta load] " << message << std::endl; }

// PAD capacitance of the committed written library, read as the report reads it
double pad_capacitance() {
  static const double capacitance =
      vetrace::report::pad_capacitance(vetrace::liberty::parse_file(released), vetrace::sta::total_load_cell, "written");
  return capacitance;
}

// Log of one real total_load.tcl run at 5 pF on the written library, its paths made relative to the repository
std::string captured() {
  std::ifstream in(std::string(VETRACE_TEST_DIR) + "/cases/sta_load/dcalc_5pf.txt");
  std::ostringstream text;
  text << in.rdbuf();
  if (text.str().empty()) throw std::runtime_error("tests/cases/sta_load/dcalc_5pf.txt is missing or empty");
  return text.str();
}

// Every occurrence of `from` replaced, with the count replaced
std::string replaced(std::string text, const std::string& from, const std::string& to, int* count = nullptr) {
  int found = 0;
  for (std::size_t at = text.find(from); at != std::string::npos; at = text.find(from, at + to.size())) {
    text.replace(at, from.size(), to);
    ++found;
  }
  if (count) *count = found;
  return text;
}

// Only the nth occurrence replaced, counted from 0
std::string replaced_nth(std::string text, const std::string& from, const std::string& to, int nth) {
  std::size_t at = text.find(from);
  for (int k = 0; k < nth && at != std::string::npos; ++k) at = text.find(from, at + from.size());
  if (at == std::string::npos) throw std::runtime_error("no occurrence " + std::to_string(nth) + " of " + from);
  return text.replace(at, from.size(), to);
}

void show(const std::string& name, const TotalLoadResult& result) {
  progress(name + ": " + (result.pass ? "pass" : "fail") + ", " + std::to_string(result.values.size()) + " values");
  for (const std::string& failure : result.failures) progress("  " + failure);
}

fs::path run_folder(const std::string& name) {
  fs::path folder = fs::temp_directory_path() / ("vetrace_sta_load_" + name + "_" + std::to_string(::getpid()));
  fs::remove_all(folder);
  return folder;
}

TotalLoadRun released_run(const std::string& name, double load_pf) {
  TotalLoadRun run;
  run.liberty_file = released;
  run.project_root = root;
  run.run_folder = run_folder(name).string();
  run.pad_load_pf = load_pf;
  run.out_transition_ns = 0.01;
  return run;
}

}  // namespace

TEST(StaLoadParse, CapturedReportGivesFourLines) {
  std::vector<NetCapacitance> values = total_output_net_capacitances(captured());
  ASSERT_EQ(values.size(), 4u);
  for (const NetCapacitance& value : values) {
    EXPECT_EQ(value.value_pf, 5.6347);
    EXPECT_EQ(value.decimals, 4);
  }
  EXPECT_EQ(values.front().line, 13);
}

TEST(StaLoadParse, TextWithoutTheLineThrows) {
  EXPECT_THROW(total_output_net_capacitances("Delay = 2.8169\n"), std::runtime_error);
  EXPECT_THROW(total_output_net_capacitances(""), std::runtime_error);
}

TEST(StaLoadParse, LongOrOutOfRangeLineThrows) {
  std::string digits(100000, '9');
  EXPECT_THROW(total_output_net_capacitances("|  total_output_net_capacitance = " + digits + "\n"), std::runtime_error);
  EXPECT_THROW(total_output_net_capacitances("|  total_output_net_capacitance = " + std::string(400, '9') + "\n"),
               std::runtime_error);
}

TEST(StaLoadParse, GarbledLineThrows) {
  for (const char* line : {"|       total_output_net_capacitance = 5.63x", "|       total_output_net_capacitance = ",
                           "|       total_output_net_capacitance 5.6347", "total_output_net_capacitance = -5.6"}) {
    EXPECT_THROW(total_output_net_capacitances(std::string(line) + "\n"), std::runtime_error) << line;
  }
}

TEST(StaLoadCheck, CapturedReportPasses) {
  double expected = 5 + pad_capacitance();
  progress("expected total at 5 pF: " + std::to_string(expected) + " pF");
  TotalLoadResult result = check_total_load(captured(), expected);
  show("captured at 5 pF", result);
  EXPECT_TRUE(result.pass);
  EXPECT_EQ(result.values.size(), 4u);
}

TEST(StaLoadCheck, ReportWithoutCapacitanceFails) {
  int count = 0;
  std::string text = replaced(captured(), "total_output_net_capacitance = 5.6347", "", &count);
  ASSERT_EQ(count, 4);
  TotalLoadResult result = check_total_load(text, 5 + pad_capacitance());
  show("no capacitance line", result);
  EXPECT_FALSE(result.pass);
  EXPECT_TRUE(result.values.empty());
}

TEST(StaLoadCheck, PadCapacitanceTwiceOrNotAtAllFails) {
  double expected = 5 + pad_capacitance();
  TotalLoadResult twice = check_total_load(replaced(captured(), "= 5.6347", "= 6.2694"), expected);
  show("PAD capacitance twice", twice);
  EXPECT_FALSE(twice.pass);
  EXPECT_EQ(twice.failures.size(), 4u);
  TotalLoadResult none = check_total_load(replaced(captured(), "= 5.6347", "= 5.0000"), expected);
  show("PAD capacitance not at all", none);
  EXPECT_FALSE(none.pass);
  EXPECT_EQ(none.failures.size(), 4u);

  // the captured report judged against a total without or with twice the capacitance
  EXPECT_FALSE(check_total_load(captured(), 5).pass);
  EXPECT_FALSE(check_total_load(captured(), 5 + 2 * pad_capacitance()).pass);
}

TEST(StaLoadCheck, OneLineOffFailsFirstOrLast) {
  double expected = 5 + pad_capacitance();
  for (int nth : {0, 3}) {
    TotalLoadResult result = check_total_load(replaced_nth(captured(), "= 5.6347", "= 5.0000", nth), expected);
    show("line " + std::to_string(nth) + " off", result);
    EXPECT_FALSE(result.pass) << nth;
    ASSERT_EQ(result.failures.size(), 1u) << nth;
    EXPECT_NE(result.failures.front().find("line " + std::to_string(result.values[nth].line)), std::string::npos);
  }
}

TEST(StaLoadCheck, HalfAUnitOfTheLastDigitEitherSide) {
  // 5.6347 printed, so the limit is 5e-5 pF
  EXPECT_TRUE(check_total_load(captured(), 5.634651).pass);
  EXPECT_FALSE(check_total_load(captured(), 5.634649).pass);
  EXPECT_TRUE(check_total_load(captured(), 5.634749).pass);
  EXPECT_FALSE(check_total_load(captured(), 5.634751).pass);

  // five digits tighten the limit to 5e-6 pF
  std::string five = replaced(captured(), "= 5.6347", "= 5.63468");
  EXPECT_TRUE(check_total_load(five, 5 + pad_capacitance()).pass);
  EXPECT_FALSE(check_total_load(replaced(captured(), "= 5.6347", "= 5.63469"), 5 + pad_capacitance()).pass);
}

TEST(StaLoadCheck, MissingMarkerOrWarningFails) {
  double expected = 5 + pad_capacitance();
  EXPECT_FALSE(check_total_load(replaced(captured(), "total_load: done", ""), expected).pass);
  EXPECT_FALSE(check_total_load(replaced(captured(), "total_load: section report_dcalc", ""), expected).pass);
  EXPECT_FALSE(check_total_load(captured() + "Warning: pad_ring.v line 3, net pad not found.\n", expected).pass);
  EXPECT_FALSE(check_total_load("Error: total_load.tcl needs liberty_file\n", expected).pass);
  EXPECT_FALSE(check_total_load("", expected).pass);
  EXPECT_FALSE(check_total_load(captured(), 0).pass);
}

TEST(StaLoadRun, MissingStaFails) {
  TotalLoadRun run = released_run("missing_sta", 5);
  run.sta_program = "vetrace_no_such_sta";
  TotalLoadResult result = run_total_load(run, std::cout);
  EXPECT_FALSE(result.pass);
  ASSERT_FALSE(result.failures.empty());
  EXPECT_NE(result.failures.front().find("vetrace_no_such_sta is not on PATH"), std::string::npos);
  EXPECT_EQ(result.log_path, "");
}

TEST(StaLoadRun, MissingLibertyFails) {
  TotalLoadRun run = released_run("missing_liberty", 5);
  run.liberty_file = root + "/lib/tt_tt_025C_1v80_3v30/no_such.lib";
  TotalLoadResult result = run_total_load(run, std::cout);
  EXPECT_FALSE(result.pass);
  ASSERT_FALSE(result.failures.empty());
  EXPECT_NE(result.failures.front().find("no_such.lib"), std::string::npos);
}

// OpenSTA adds the Liberty PAD capacitance to set_load once, at the lightest board load of the grid and two more
TEST(StaLoadRun, TotalIsLoadPlusPadCapacitance) {
  for (double load : {0.01, 1.85, 5.0}) {
    TotalLoadRun run = released_run("real", load);
    TotalLoadResult result = run_total_load(run, std::cout);
    std::ostringstream text;
    text << std::setprecision(10) << "set_load " << load << " pF: expected " << result.expected_pf << " pF, sta printed";
    for (const NetCapacitance& value : result.values) text << " " << value.value_pf;
    progress(text.str());
    EXPECT_TRUE(result.pass) << load;
    EXPECT_EQ(result.values.size(), 4u) << load;
    EXPECT_DOUBLE_EQ(result.expected_pf, load + pad_capacitance());
    if (result.pass) fs::remove_all(run.run_folder);
  }
}
