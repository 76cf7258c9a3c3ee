// Session benchmark slice tests
#include <gtest/gtest.h>

#include <sys/wait.h>
#include <unistd.h>

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <limits>
#include <stdexcept>
#include <string>
#include <vector>

#include "test_pad.h"
#include "characterise/bench.h"
#include "characterise/characterise.h"
#include "characterise/deck.h"
#include "files/files.h"
#include "spice/session.h"

using vetrace::characterise::ArcKind;
using vetrace::characterise::DataResult;
using vetrace::characterise::SolverVerdict;
using vetrace::characterise::StimulusKind;
using vetrace::characterise::judge_solvers;
using vetrace::characterise::klu_name;
using vetrace::characterise::klu_option;
using vetrace::characterise::measured_values;
using vetrace::characterise::read_slice;
using vetrace::characterise::require_slice_ok;
using vetrace::characterise::require_solver;
using vetrace::characterise::result_line;
using vetrace::characterise::solvers_in_log;
using vetrace::characterise::split_lines;
using vetrace::characterise::stimulus_list;

namespace fs = std::filesystem;

// gtest's Test has a member named Setup
using RunSetup = vetrace::characterise::Setup;

namespace {

void report(const std::string& message) { std::cout << "[bench] " << message << std::endl; }

std::string case_path(const std::string& name) { return std::string(VETRACE_TEST_DIR) + "/cases/bench/" + name; }

DataResult result_of(int index, bool ok) {
  DataResult result;
  result.stimulus.index = index;
  result.stimulus.kind = StimulusKind::grid;
  result.stimulus.transition = 0.01;
  result.stimulus.total_load = 0.64468 + index;
  result.stimulus.external_load = 0.01 + index;
  result.ok = ok;
  if (ok) {
    result.rise = {2.5 + index, 0.4};
    result.fall = {2.7 + index, 0.5};
  } else {
    result.message = "output: no rising crossing of 1.65 V after 1 ns";
  }
  return result;
}

// Write a slice's results.tsv and return its path
std::string write_slice(const std::string& name, const std::vector<std::string>& lines) {
  fs::path folder = fs::temp_directory_path() / ("vetrace_bench_" + name + "_" + std::to_string(::getpid()));
  fs::create_directories(folder);
  std::ofstream out(folder / "results.tsv");
  for (const auto& line : lines) out << line;
  return (folder / "results.tsv").string();
}

// Sixteen values of four stimuli, as a bench of the data arc reads them
std::vector<double> sixteen_values() {
  std::vector<double> values;
  for (int index = 0; index < 16; index++) values.push_back(1000 + 10 * index);
  return values;
}

// Verdict with one value of the KLU list replaced, KLU 100 s against the default's 120 s
SolverVerdict judge_with(size_t place, double default_value, double klu_value, double klu_seconds = 100) {
  auto default_values = sixteen_values();
  auto klu_values = default_values;
  default_values[place] = default_value;
  klu_values[place] = klu_value;
  return judge_solvers(default_values, klu_values, {120}, {klu_seconds});
}

std::string error_of(const std::vector<double>& default_values, const std::vector<double>& klu_values,
                     double default_seconds, double klu_seconds) {
  try {
    judge_solvers(default_values, klu_values, {default_seconds}, {klu_seconds});
  } catch (const std::runtime_error& error) {
    return error.what();
  }
  return "";
}

// A setup for the tt corner in push-pull mode, as the run builds it
RunSetup tt_setup() {
  RunSetup setup;
  setup.pad = vetrace::testing::gpiov2();
  setup.corner = vetrace::characterise::find_corner("tt_tt_025C_1v80_3v30");
  setup.mode = setup.pad.modes.front();
  setup.grid = vetrace::characterise::find_grid(vetrace::testing::gpiov2(), "ci");
  setup.project_root = std::string(VETRACE_TEST_DIR) + "/..";
  setup.netlist_path = "prepared.sp";
  setup.pad_capacitance = 0.6;
  setup.pull_up_ohm = 1000;
  setup.pull_down_ohm = 1000;
  return setup;
}

// Run one tran of a deck in a child process and return the path of its session log
std::string run_in_child(const std::string& name, const std::vector<std::string>& deck) {
  fs::path log = fs::temp_directory_path() / ("vetrace_bench_" + name + "_" + std::to_string(::getpid()) + ".log");
  std::cout << std::flush;
  pid_t child = fork();
  if (child < 0) throw std::runtime_error("fork failed");
  if (child == 0) {
    try {
      vetrace::spice::Session session(log.string(), false);
      session.load(deck);
      session.run("tran 10p 4n", {"time", "v(out)"});
      _exit(0);
    } catch (const std::exception& error) {
      std::cerr << "child: " << error.what() << "\n";
      _exit(1);
    }
  }
  int status = 0;
  waitpid(child, &status, 0);
  if (!WIFEXITED(status) || WEXITSTATUS(status) != 0) throw std::runtime_error("the " + name + " child failed");
  return log.string();
}

}  // namespace

// Slices

TEST(BenchSlice, AllMeasuredPasses) {
  std::string path = write_slice("ok", {result_line(result_of(0, true)), result_line(result_of(1, true))});
  EXPECT_NO_THROW(require_slice_ok(path, 2));
  report("two measured stimuli accepted");
  fs::remove_all(fs::path(path).parent_path());
}

TEST(BenchSlice, PlantedFailedLineIsRefused) {
  // one failed stimulus among measured ones, first and last
  for (int failed : {0, 2}) {
    std::vector<std::string> lines;
    for (int index = 0; index < 3; index++) lines.push_back(result_line(result_of(index, index != failed)));
    std::string path = write_slice("failed" + std::to_string(failed), lines);
    try {
      require_slice_ok(path, 3);
      FAIL() << "a slice with stimulus " << failed << " failed was accepted";
    } catch (const std::runtime_error& error) {
      report(error.what());
      EXPECT_NE(std::string(error.what()).find("stimulus " + std::to_string(failed) + " failed"), std::string::npos);
    }
    fs::remove_all(fs::path(path).parent_path());
  }
}

TEST(BenchSlice, MissingShortOrGarbledSliceIsRefused) {
  EXPECT_THROW(require_slice_ok("no_such_folder/results.tsv", 1), std::runtime_error);

  // one result short of the slice
  std::string short_path = write_slice("short", {result_line(result_of(0, true))});
  EXPECT_THROW(require_slice_ok(short_path, 2), std::runtime_error);
  fs::remove_all(fs::path(short_path).parent_path());

  // a line cut in half
  std::string line = result_line(result_of(0, true));
  std::string garbled_path = write_slice("garbled", {line.substr(0, line.size() / 2) + "\n"});
  EXPECT_THROW(require_slice_ok(garbled_path, 1), std::runtime_error);
  fs::remove_all(fs::path(garbled_path).parent_path());
  report("missing, short and garbled slices refused");
}

TEST(BenchSlice, ValuesReadBackInStimulusOrder) {
  std::string path = write_slice("values", {result_line(result_of(0, true)), result_line(result_of(1, true))});
  auto values = measured_values(read_slice(path, 2));
  ASSERT_EQ(values.size(), 8u);
  const std::vector<std::string> names = {"rise_delay", "rise_transition", "fall_delay", "fall_transition"};
  const std::vector<double> expected = {2.5, 0.4, 2.7, 0.5, 3.5, 0.4, 3.7, 0.5};
  for (size_t k = 0; k < values.size(); k++) {
    EXPECT_EQ(values[k].stimulus, static_cast<int>(k / 4));
    EXPECT_EQ(values[k].name, names[k % 4]);
    EXPECT_DOUBLE_EQ(values[k].value, expected[k]);
  }
  report("8 values of 2 stimuli read back in order");
  fs::remove_all(fs::path(path).parent_path());
}

TEST(BenchSlice, NanValueIsRefused) {
  // replace the rise delay of a measured line with nan
  std::string line = result_line(result_of(0, true));
  size_t at = line.find("\t2.5\t");
  ASSERT_NE(at, std::string::npos) << line;
  line.replace(at, 5, "\tnan\t");
  std::string path = write_slice("nan", {line});
  EXPECT_THROW(read_slice(path, 1), std::runtime_error);
  report("a measured line holding nan refused");
  fs::remove_all(fs::path(path).parent_path());
}

// Verdict

TEST(SolverVerdict, EqualValuesAndFasterKluAdopt) {
  auto verdict = judge_solvers(sixteen_values(), sixteen_values(), {159}, {133});
  report("equal values, 159 s against 133 s: " + verdict.reason);
  EXPECT_TRUE(verdict.adopt);
  EXPECT_DOUBLE_EQ(verdict.ratio, 159.0 / 133.0);
  ASSERT_EQ(verdict.difference_pct.size(), 16u);
  for (double difference : verdict.difference_pct) EXPECT_EQ(difference, 0);
}

TEST(SolverVerdict, ExactlyAtTheLimitAgrees) {
  // one part in a thousand of the smaller value, KLU above and below, first and last in the list
  for (size_t place : {size_t(0), size_t(15)}) {
    auto above = judge_with(place, 1000, 1001);
    auto below = judge_with(place, 1001, 1000);
    report("at the limit, value " + std::to_string(place) + ": " + above.reason);
    EXPECT_TRUE(above.adopt) << above.reason;
    EXPECT_TRUE(below.adopt) << below.reason;
    EXPECT_EQ(above.worst, place);
    EXPECT_EQ(below.worst, place);
    EXPECT_DOUBLE_EQ(above.difference_pct[place], 0.1);
    EXPECT_DOUBLE_EQ(below.difference_pct[place], 0.1);
  }
}

TEST(SolverVerdict, JustPastTheLimitKeepsTheDefault) {
  // KLU above and below the default, and the two lists swapped
  struct Pair {
    double default_value, klu_value;
  };
  const std::vector<Pair> pairs = {{1000, 1001.001}, {1001.001, 1000}, {1000, 998.999}, {998.999, 1000}};
  for (size_t place : {size_t(0), size_t(7), size_t(15)}) {
    for (const auto& pair : pairs) {
      auto verdict = judge_with(place, pair.default_value, pair.klu_value);
      EXPECT_FALSE(verdict.adopt) << pair.default_value << " against " << pair.klu_value << " at " << place;
      EXPECT_EQ(verdict.worst, place);
      EXPECT_GT(verdict.difference_pct[place], 0.1);
      EXPECT_NE(verdict.reason.find("1 value(s) over 0.1 percent"), std::string::npos) << verdict.reason;
    }
  }
  report("just past the limit: " + judge_with(7, 1000, 1001.001).reason);
}

TEST(SolverVerdict, WorstIsTheLargestDifferenceInEitherOrder) {
  // a small difference and a large one, each before the other
  auto default_values = sixteen_values();
  auto small_first = default_values;
  small_first[2] *= 1.0002;
  small_first[9] *= 1.0005;
  auto large_first = default_values;
  large_first[2] *= 1.0005;
  large_first[9] *= 1.0002;
  EXPECT_EQ(judge_solvers(default_values, small_first, {120}, {100}).worst, 9u);
  EXPECT_EQ(judge_solvers(default_values, large_first, {120}, {100}).worst, 2u);
  EXPECT_EQ(judge_solvers(small_first, default_values, {120}, {100}).worst, 9u);
  EXPECT_EQ(judge_solvers(large_first, default_values, {120}, {100}).worst, 2u);
  report("worst picked at 9 and at 2, both list orders");
}

TEST(SolverVerdict, KluNotFasterKeepsTheDefault) {
  auto equal = judge_solvers(sixteen_values(), sixteen_values(), {120}, {120});
  auto slower = judge_solvers(sixteen_values(), sixteen_values(), {120}, {120.001});
  report("equal time: " + equal.reason);
  report("higher time: " + slower.reason);
  EXPECT_FALSE(equal.adopt);
  EXPECT_FALSE(slower.adopt);
  EXPECT_NE(equal.reason.find("not under"), std::string::npos) << equal.reason;
  EXPECT_NE(slower.reason.find("not under"), std::string::npos) << slower.reason;

  // just faster adopts
  EXPECT_TRUE(judge_solvers(sixteen_values(), sixteen_values(), {120}, {119.999}).adopt);
}

TEST(SolverVerdict, OverlappingSessionsKeepTheDefault) {
  // the sums favour KLU, but one KLU session is slower than the fastest default session
  auto overlap = judge_solvers(sixteen_values(), sixteen_values(), {25.0, 30.0}, {24.0, 25.5});
  report("overlap: " + overlap.reason);
  EXPECT_FALSE(overlap.adopt);
  EXPECT_FALSE(overlap.faster);
  EXPECT_DOUBLE_EQ(overlap.ratio, 55.0 / 49.5);

  // every KLU session under every default session, in both orders of the sessions
  EXPECT_TRUE(judge_solvers(sixteen_values(), sixteen_values(), {25.0, 30.0}, {24.0, 24.9}).adopt);
  EXPECT_TRUE(judge_solvers(sixteen_values(), sixteen_values(), {30.0, 25.0}, {24.9, 24.0}).adopt);
  EXPECT_FALSE(judge_solvers(sixteen_values(), sixteen_values(), {30.0, 25.0}, {25.0, 24.0}).adopt);
  EXPECT_FALSE(judge_solvers(sixteen_values(), sixteen_values(), {25.0, 30.0}, {24.0, 25.0}).adopt);

  // a session time that is missing or not positive fails
  EXPECT_THROW(judge_solvers(sixteen_values(), sixteen_values(), {}, {24.0}), std::runtime_error);
  EXPECT_THROW(judge_solvers(sixteen_values(), sixteen_values(), {25.0}, {24.0, -1.0}), std::runtime_error);
}

TEST(SolverVerdict, UnusableListsOrTimesFail) {
  auto values = sixteen_values();
  auto short_list = values;
  short_list.pop_back();
  auto with_nan = values;
  with_nan[5] = std::numeric_limits<double>::quiet_NaN();
  auto with_infinity = values;
  with_infinity[5] = std::numeric_limits<double>::infinity();

  // a missing value, in either list
  EXPECT_NE(error_of(values, short_list, 120, 100).find("16 default values against 15 KLU values"), std::string::npos);
  EXPECT_NE(error_of(short_list, values, 120, 100).find("15 default values against 16"), std::string::npos);

  // not a number, in either list
  EXPECT_NE(error_of(values, with_nan, 120, 100).find("value 5 is not a finite number"), std::string::npos);
  EXPECT_NE(error_of(with_nan, values, 120, 100).find("value 5 is not a finite number"), std::string::npos);
  EXPECT_NE(error_of(values, with_infinity, 120, 100).find("value 5"), std::string::npos);

  // nothing to compare
  EXPECT_NE(error_of({}, {}, 120, 100).find("no measured values"), std::string::npos);
  EXPECT_NE(error_of({}, values, 120, 100), "");

  // times that are not a run
  EXPECT_NE(error_of(values, values, 120, 0), "");
  EXPECT_NE(error_of(values, values, 0, 100), "");
  EXPECT_NE(error_of(values, values, 120, -1), "");
  EXPECT_NE(error_of(values, values, std::numeric_limits<double>::quiet_NaN(), 100), "");
  report("short, nan, infinite, empty lists and unusable times refused");
}

// Solver in the session log

TEST(SolverLog, EachAnalysisNamesItsSolver) {
  auto klu = solvers_in_log(case_path("klu_session.txt"));
  auto sparse = solvers_in_log(case_path("default_session.txt"));
  ASSERT_EQ(klu.size(), 4u);
  ASSERT_EQ(sparse.size(), 4u);
  EXPECT_EQ(klu.front(), "KLU");
  EXPECT_EQ(sparse.front(), "SPARSE 1.3");
  EXPECT_EQ(require_solver(case_path("klu_session.txt"), klu_name, 4), "KLU");
  EXPECT_EQ(require_solver(case_path("default_session.txt"), "", 4), "SPARSE 1.3");
  report("4 KLU and 4 SPARSE 1.3 analyses read");
}

TEST(SolverLog, WrongCountOrSolverIsRefused) {
  // one analysis more or fewer than the stimuli
  EXPECT_THROW(require_solver(case_path("klu_session.txt"), klu_name, 3), std::runtime_error);
  EXPECT_THROW(require_solver(case_path("klu_session.txt"), klu_name, 5), std::runtime_error);

  // the other solver, and one analysis of four on the other solver
  EXPECT_THROW(require_solver(case_path("klu_session.txt"), "", 4), std::runtime_error);
  EXPECT_THROW(require_solver(case_path("default_session.txt"), klu_name, 4), std::runtime_error);
  EXPECT_THROW(require_solver(case_path("mixed_session.txt"), klu_name, 4), std::runtime_error);
  EXPECT_THROW(require_solver(case_path("mixed_session.txt"), "", 4), std::runtime_error);

  // no analysis, a garbled solver line and no log
  EXPECT_THROW(require_solver(case_path("no_analysis_session.txt"), klu_name, 4), std::runtime_error);
  EXPECT_THROW(solvers_in_log(case_path("garbled_session.txt")), std::runtime_error);
  EXPECT_THROW(solvers_in_log(case_path("no_such_session.txt")), std::runtime_error);
  report("wrong counts, solvers, a garbled line and a missing log refused");
}

// Solver line in the decks

TEST(SolverDeck, OptionLineUnderTheTitleOfEveryDeck) {
  RunSetup plain = tt_setup();
  RunSetup klu = plain;
  klu.solver = klu_option;
  auto first = stimulus_list(plain.grid, plain.pad_capacitance).front();

  // compare each deck with and without the solver
  auto check = [](const std::string& name, std::vector<std::string> without, std::vector<std::string> with) {
    ASSERT_EQ(with.size(), without.size() + 1) << name;
    EXPECT_EQ(with[1], ".options klu") << name;
    EXPECT_EQ(std::count(with.begin(), with.end(), ".options klu"), 1) << name;
    EXPECT_EQ(std::count(without.begin(), without.end(), ".options klu"), 0) << name;
    with.erase(with.begin() + 1);
    EXPECT_EQ(with, without) << name;
    report(name + ": " + std::to_string(without.size()) + " lines, one solver line added");
  };
  using namespace vetrace::characterise;
  check("data", data_deck(plain, first), data_deck(klu, first));
  check("enable", arc_deck(plain, ArcKind::enable, first), arc_deck(klu, ArcKind::enable, first));
  check("disable", arc_deck(plain, ArcKind::disable, first), arc_deck(klu, ArcKind::disable, first));
  check("pins", pins_deck(plain), pins_deck(klu));
}

TEST(SolverDeck, NgspiceReportsTheSolverOfTheDeck) {
  // run the RC case plain and with the KLU line, each in its own process
  auto plain = split_lines(vetrace::files::read_text(std::string(VETRACE_TEST_DIR) + "/cases/session_rc.sp"));
  auto klu = split_lines(vetrace::files::read_text(case_path("rc_klu.sp")));
  ASSERT_EQ(klu[1], klu_option);
  std::string plain_log = run_in_child("plain", plain);
  std::string klu_log = run_in_child("klu", klu);

  std::string plain_solver = require_solver(plain_log, "", 1);
  std::string klu_solver = require_solver(klu_log, klu_name, 1);
  report("ngspice reported " + plain_solver + " for the plain deck and " + klu_solver + " with " + klu_option);
  fs::remove(plain_log);
  fs::remove(klu_log);
}

// Repeated sessions

TEST(SolverRepeat, SameValuesPassAndAnyDifferenceFails) {
  using vetrace::characterise::require_same_values;
  auto values = sixteen_values();
  EXPECT_NO_THROW(require_same_values(values, values, "repeat"));

  // one value off in the last digit, first and last, above and below
  for (size_t place : {size_t(0), size_t(15)}) {
    for (double step : {1e-9, -1e-9}) {
      auto repeat = values;
      repeat[place] += step * repeat[place];
      EXPECT_THROW(require_same_values(values, repeat, "repeat"), std::runtime_error) << place << " " << step;
      EXPECT_THROW(require_same_values(repeat, values, "repeat"), std::runtime_error) << place << " " << step;
    }
  }

  // one short, empty and nan
  auto short_list = values;
  short_list.pop_back();
  auto with_nan = values;
  with_nan[3] = std::numeric_limits<double>::quiet_NaN();
  EXPECT_THROW(require_same_values(values, short_list, "repeat"), std::runtime_error);
  EXPECT_THROW(require_same_values(short_list, values, "repeat"), std::runtime_error);
  EXPECT_THROW(require_same_values({}, {}, "repeat"), std::runtime_error);
  EXPECT_THROW(require_same_values(with_nan, with_nan, "repeat"), std::runtime_error);
  report("repeats differing in one value, short, empty and nan refused");
}
