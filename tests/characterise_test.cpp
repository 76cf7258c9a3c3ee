// Stimulus list, result file and corner tests
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <regex>
#include <stdexcept>
#include <string>
#include <vector>

#include <unistd.h>

#include "test_pad.h"
#include "characterise/characterise.h"
#include "pad/pad.h"
#include "test_text.h"

using vetrace::characterise::ArcKind;
using vetrace::characterise::Corner;
using vetrace::characterise::DataResult;
using vetrace::characterise::Grid;
using RunSetup = vetrace::characterise::Setup;
using vetrace::characterise::Stimulus;
using vetrace::characterise::StimulusKind;
using vetrace::characterise::Point;
using vetrace::characterise::SwitchTiming;
using vetrace::characterise::arc_stimuli;
using vetrace::characterise::disable_stimuli;
using vetrace::characterise::disable_timing;
using vetrace::characterise::enable_timing;
using vetrace::characterise::find_corner;
using vetrace::characterise::find_grid;
using vetrace::characterise::find_pad;
using vetrace::characterise::lightest_load;
using vetrace::characterise::merge_results;
using vetrace::characterise::parse_result_line;
using vetrace::characterise::result_line;
using vetrace::characterise::results_file;
using vetrace::characterise::stimulus_list;

namespace fs = std::filesystem;

using vetrace::testing::error_of;

namespace {

void report(const std::string& message) { std::cout << "[characterise] " << message << std::endl; }


// Result line without its newline, as merge_results reads it
std::string stored_line(const DataResult& result) {
  std::string line = result_line(result);
  if (!line.empty() && line.back() == '\n') line.pop_back();
  return line;
}

// An ok result whose values tell the stimulus apart
DataResult ok_result(const Stimulus& stimulus) {
  DataResult result;
  result.stimulus = stimulus;
  result.ok = true;
  result.rise = {1.0 + stimulus.index, 0.25 + stimulus.index};
  result.fall = {2.0 + stimulus.index, 0.5 + stimulus.index};
  return result;
}

// A run folder under the system's temporary folder, removed at the end
class RunFolder {
 public:
  explicit RunFolder(const std::string& name)
      : path_(fs::temp_directory_path() / ("vetrace_" + name + "_" + std::to_string(::getpid()))) {
    fs::remove_all(path_);
    fs::create_directories(path_);
  }
  ~RunFolder() { fs::remove_all(path_); }
  std::string path() const { return path_.string(); }

  // Write one worker's result file of an arc from the given lines
  void write_worker(int worker, const std::vector<std::string>& lines, ArcKind arc = ArcKind::data) const {
    fs::path folder = path_ / ("w" + std::to_string(worker));
    fs::create_directories(folder);
    std::ofstream out(folder / results_file(arc));
    for (const auto& line : lines) out << line << "\n";
  }

 private:
  fs::path path_;
};

// The ci grid with a 0.6 pF PAD, results under the run folder
RunSetup ci_setup(const RunFolder& folder) {
  RunSetup setup;
  setup.grid = find_grid(vetrace::testing::gpiov2(), "ci");
  setup.pad_capacitance = 0.6;
  setup.run_root = folder.path();
  setup.arcs = {ArcKind::data};
  return setup;
}

// Every stimulus as an ok line, split over the workers by index
void write_all_workers(const RunFolder& folder, const std::vector<Stimulus>& list, int workers) {
  std::vector<std::vector<std::string>> lines(workers);
  for (const auto& stimulus : list) lines[stimulus.index % workers].push_back(stored_line(ok_result(stimulus)));
  for (int worker = 0; worker < workers; worker++) folder.write_worker(worker, lines[worker]);
}


// Value of a PWL source at a time, held past its ends
double pwl_at(const std::vector<Point>& points, double time) {
  if (time <= points.front().time) return points.front().value;
  for (size_t k = 1; k < points.size(); k++) {
    if (time <= points[k].time) {
      double share = (time - points[k - 1].time) / (points[k].time - points[k - 1].time);
      return points[k - 1].value + share * (points[k].value - points[k - 1].value);
    }
  }
  return points.back().value;
}

// First time a PWL source leaves the value it has at `from`
double first_move(const std::vector<Point>& points, double from) {
  double start = pwl_at(points, from);
  for (const auto& point : points) {
    if (point.time > from && std::fabs(point.value - start) > 1e-9) {
      // back up to the point where the segment leaves the start value
      for (size_t k = points.size(); k-- > 0;) {
        if (points[k].time < point.time) return std::max(points[k].time, from);
      }
    }
  }
  return 1e9;
}

// tt corner with the kit header's thresholds and pulls
RunSetup tt_setup() {
  RunSetup setup;
  setup.corner = find_corner("tt_tt_025C_1v80_3v30");
  setup.grid = find_grid(vetrace::testing::gpiov2(), "ci");
  setup.pad_capacitance = 0.6;
  setup.pull_up_ohm = 1000;
  setup.pull_down_ohm = 1000;
  return setup;
}
}  // namespace

// Stimulus list

TEST(StimulusList, GridPointsThenBetweenPoints) {
  Grid grid = find_grid(vetrace::testing::gpiov2(), "ci");
  auto list = stimulus_list(grid, 0.6);
  EXPECT_DOUBLE_EQ(lightest_load(0.6), 0.61);

  // Build the loads the list must use: the lightest one, then the grid's
  std::vector<double> loads{lightest_load(0.6)};
  loads.insert(loads.end(), grid.total_loads.begin(), grid.total_loads.end());
  size_t grid_points = grid.transitions.size() * loads.size();
  size_t between_points = (loads.size() - 1) + 1;
  ASSERT_EQ(list.size(), grid_points + between_points);

  // Check every index is its position and the external load leaves out the PAD
  for (size_t k = 0; k < list.size(); k++) {
    EXPECT_EQ(list[k].index, static_cast<int>(k));
    EXPECT_NEAR(list[k].external_load, list[k].total_load - 0.6, 1e-12) << k;
  }

  // Check grid points in (transition, load) order
  size_t k = 0;
  for (double transition : grid.transitions) {
    for (double load : loads) {
      EXPECT_EQ(list[k].kind, StimulusKind::grid) << k;
      EXPECT_EQ(list[k].transition, transition) << k;
      EXPECT_EQ(list[k].total_load, load) << k;
      k++;
    }
  }
  EXPECT_DOUBLE_EQ(list.front().total_load, 0.61);
  EXPECT_NEAR(list.front().external_load, 0.01, 1e-12);

  // Check one between point per load interval at the first transition
  for (size_t j = 0; j + 1 < loads.size(); j++, k++) {
    EXPECT_EQ(list[k].kind, StimulusKind::between) << k;
    EXPECT_EQ(list[k].transition, grid.transitions.front()) << k;
    EXPECT_DOUBLE_EQ(list[k].total_load, 0.5 * (loads[j] + loads[j + 1])) << k;
  }

  // Check the last one sits between points in both axes in the last interval
  const Stimulus& last = list.back();
  EXPECT_EQ(last.kind, StimulusKind::between);
  EXPECT_DOUBLE_EQ(last.transition, 0.5 * (0.75 + 1.5));
  EXPECT_DOUBLE_EQ(last.total_load, 0.5 * (32.0 + 45.0));
  report("ci grid: " + std::to_string(grid_points) + " grid points, " + std::to_string(between_points) +
         " between points");
}

TEST(StimulusList, FirstLoadNotAbovePadThrows) {
  Grid grid = find_grid(vetrace::testing::gpiov2(), "ci");
  double first = grid.total_loads.front();

  // A PAD 0.01 pF under the first load puts the lightest load on it; a heavier PAD puts it above
  EXPECT_THROW(stimulus_list(grid, first - 0.01), std::runtime_error);
  EXPECT_THROW(stimulus_list(grid, first + 0.5), std::runtime_error);
  EXPECT_NO_THROW(stimulus_list(grid, first - 0.02));
  report("grids whose first load (" + std::to_string(first) + " pF) is not above the PAD refused");
}

TEST(StimulusList, GridTooSmallThrows) {
  // One transition or no load leaves no interval for the between points
  Grid one_transition{{0.5}, {1.2, 2.5}};
  Grid no_transition{{}, {1.2, 2.5}};
  Grid no_load{{0.01, 1.5}, {}};
  EXPECT_THROW(stimulus_list(one_transition, 0.6), std::runtime_error);
  EXPECT_THROW(stimulus_list(no_transition, 0.6), std::runtime_error);
  EXPECT_THROW(stimulus_list(no_load, 0.6), std::runtime_error);
  report("grids without an interval in both axes refused");
}

TEST(StimulusList, EveryStimulusInOneWorker) {
  auto list = stimulus_list(find_grid(vetrace::testing::gpiov2(), "ci"), 0.6);
  for (int workers : {1, 2, 3, 5}) {
    std::vector<int> taken(list.size(), 0);
    for (int worker = 0; worker < workers; worker++) {
      for (const auto& stimulus : list) {
        if (stimulus.index % workers == worker) taken[stimulus.index]++;
      }
    }
    for (size_t k = 0; k < list.size(); k++) EXPECT_EQ(taken[k], 1) << workers << " workers, stimulus " << k;

    // Check merge_results accepts exactly that split
    RunFolder folder("split_" + std::to_string(workers));
    write_all_workers(folder, list, workers);
    auto merged = merge_results(ci_setup(folder), workers);
    ASSERT_EQ(merged.size(), list.size());
    for (size_t k = 0; k < list.size(); k++) EXPECT_TRUE(merged[k].ok) << workers << " workers, stimulus " << k;
    report(std::to_string(workers) + " workers: " + std::to_string(list.size()) + " stimuli each taken once");
  }
}


// Enable and disable stimuli

TEST(SwitchStimuli, DisableHasOnePointPerTransition) {
  Grid grid = find_grid(vetrace::testing::gpiov2(), "ci");
  auto list = disable_stimuli(grid);
  ASSERT_EQ(list.size(), grid.transitions.size());
  for (size_t k = 0; k < list.size(); k++) {
    EXPECT_EQ(list[k].index, static_cast<int>(k));
    EXPECT_DOUBLE_EQ(list[k].transition, grid.transitions[k]);
    EXPECT_DOUBLE_EQ(list[k].total_load, 0);
    EXPECT_DOUBLE_EQ(list[k].external_load, 0);
  }
  EXPECT_EQ(arc_stimuli(ArcKind::disable, grid, 0.6).size(), list.size());
  EXPECT_EQ(arc_stimuli(ArcKind::enable, grid, 0.6).size(), stimulus_list(grid, 0.6).size());
  EXPECT_THROW(disable_stimuli(Grid{{0.5}, {1.2, 2.5}}), std::runtime_error);
  report(std::to_string(list.size()) + " disable points, no load index");
}

TEST(SwitchStimuli, EnableReleasesTheHoldBeforeOeNMoves) {
  RunSetup setup = tt_setup();
  for (const auto& stimulus : arc_stimuli(ArcKind::enable, setup.grid, setup.pad_capacitance)) {
    SwitchTiming timing = enable_timing(setup, stimulus);

    // find the one OE_N fall, inside both windows
    double edge = first_move(timing.oe_n, 0);
    double ramp = stimulus.transition / 0.6;
    EXPECT_GT(edge, timing.rise_start);
    EXPECT_LT(edge, timing.rise_stop);
    EXPECT_DOUBLE_EQ(timing.fall_start, timing.rise_start);
    EXPECT_DOUBLE_EQ(timing.fall_stop, timing.rise_stop);
    EXPECT_EQ(first_move(timing.oe_n, edge + ramp + 0.001), 1e9) << "OE_N moves twice";
    EXPECT_NEAR(pwl_at(timing.oe_n, 0), 1.8, 1e-12);
    EXPECT_NEAR(pwl_at(timing.oe_n, edge + ramp / 2), 0.9, 1e-6) << stimulus.transition;
    EXPECT_NEAR(pwl_at(timing.oe_n, edge + ramp), 0, 1e-9) << stimulus.transition;

    // check the hold is on at the start and open before OE_N moves
    EXPECT_NEAR(pwl_at(timing.hold, 0), 1, 1e-12);
    double release = first_move(timing.hold, 0);
    EXPECT_LE(release + 0.1, edge - 0.2) << stimulus.index;
    EXPECT_NEAR(pwl_at(timing.hold, edge), 0, 1e-12) << stimulus.index;
    EXPECT_EQ(first_move(timing.hold, edge), 1e9) << "the hold closes again";
  }
  report("enable: hold open 0.4 ns or more before the one OE_N fall");
}

TEST(SwitchStimuli, DisableHasOneOeNRiseFromTheOperatingPoint) {
  RunSetup setup = tt_setup();
  for (const auto& stimulus : disable_stimuli(setup.grid)) {
    SwitchTiming timing = disable_timing(setup, stimulus);

    // find the one OE_N rise, inside both windows
    double edge = first_move(timing.oe_n, 0);
    EXPECT_GT(edge, timing.fall_start);
    EXPECT_LT(edge, timing.fall_stop);
    EXPECT_DOUBLE_EQ(timing.rise_start, timing.fall_start);
    EXPECT_DOUBLE_EQ(timing.rise_stop, timing.fall_stop);
    EXPECT_EQ(first_move(timing.oe_n, edge + 0.001 + stimulus.transition / 0.6), 1e9) << "OE_N moves twice";
    EXPECT_TRUE(timing.hold.empty());

    // check OE_N ramps 0 to 1.8 V in the transition over the 20 to 80 percent share
    double ramp = stimulus.transition / 0.6;
    EXPECT_NEAR(pwl_at(timing.oe_n, 0), 0, 1e-12);
    EXPECT_NEAR(pwl_at(timing.oe_n, edge + ramp / 2), 0.9, 1e-6) << stimulus.transition;
    EXPECT_NEAR(pwl_at(timing.oe_n, edge + ramp), 1.8, 1e-9) << stimulus.transition;

    // leave 6 ns after the ramp for the pull
    EXPECT_GE(timing.fall_stop - edge - ramp, 6.0);
  }
  report("disable: one OE_N rise, both pads from the operating point");
}

TEST(MergeResults, SecondArcSitsAfterTheFirstInTheJoinedList) {
  RunFolder folder("merge_offset");
  RunSetup setup = ci_setup(folder);
  setup.arcs = {ArcKind::data, ArcKind::disable};
  int offset = static_cast<int>(stimulus_list(setup.grid, setup.pad_capacitance).size());
  auto list = disable_stimuli(setup.grid);

  // pick a worker count that the data list does not fill evenly
  int workers = 2;
  while (offset % workers == 0) workers++;

  // write the disable lines where the joined list puts them
  std::vector<std::vector<std::string>> lines(workers);
  for (const auto& stimulus : list) lines[(offset + stimulus.index) % workers].push_back(stored_line(ok_result(stimulus)));
  for (int worker = 0; worker < workers; worker++) folder.write_worker(worker, lines[worker], ArcKind::disable);
  auto merged = merge_results(setup, workers, ArcKind::disable);
  ASSERT_EQ(merged.size(), list.size());
  for (const auto& result : merged) EXPECT_TRUE(result.ok) << result.stimulus.index;

  // check lines placed without the offset are refused
  RunFolder misplaced("merge_no_offset");
  RunSetup wrong = setup;
  wrong.run_root = misplaced.path();
  std::vector<std::vector<std::string>> plain(workers);
  for (const auto& stimulus : list) plain[stimulus.index % workers].push_back(stored_line(ok_result(stimulus)));
  for (int worker = 0; worker < workers; worker++) misplaced.write_worker(worker, plain[worker], ArcKind::disable);
  EXPECT_NE(error_of([&] { merge_results(wrong, workers, ArcKind::disable); }).find("wrong worker"), std::string::npos);

  // check an arc that is not in the run is refused
  EXPECT_FALSE(error_of([&] { merge_results(setup, workers, ArcKind::enable); }).empty());
  report("disable results after " + std::to_string(offset) + " data stimuli on " + std::to_string(workers) +
         " workers");
}

// Result lines

TEST(ResultLine, RoundTrip) {
  auto list = stimulus_list(find_grid(vetrace::testing::gpiov2(), "ci"), 0.6);
  DataResult good = ok_result(list.back());
  good.rise.delay = 3.123456789;

  DataResult back = parse_result_line(stored_line(good));
  EXPECT_EQ(back.stimulus.index, good.stimulus.index);
  EXPECT_EQ(back.stimulus.kind, StimulusKind::between);
  EXPECT_DOUBLE_EQ(back.stimulus.transition, good.stimulus.transition);
  EXPECT_DOUBLE_EQ(back.stimulus.total_load, good.stimulus.total_load);
  EXPECT_NEAR(back.stimulus.external_load, good.stimulus.external_load, 1e-9);
  EXPECT_TRUE(back.ok);
  EXPECT_NEAR(back.rise.delay, 3.123456789, 1e-8);
  EXPECT_DOUBLE_EQ(back.rise.transition, good.rise.transition);
  EXPECT_DOUBLE_EQ(back.fall.delay, good.fall.delay);
  EXPECT_DOUBLE_EQ(back.fall.transition, good.fall.transition);
  EXPECT_EQ(back.message, "");

  // Check a failed result keeps its message
  DataResult failed;
  failed.stimulus = list.front();
  failed.ok = false;
  failed.message = "output: no rising crossing of 1.65 V after 1 ns";
  DataResult failed_back = parse_result_line(stored_line(failed));
  EXPECT_EQ(failed_back.stimulus.index, 0);
  EXPECT_EQ(failed_back.stimulus.kind, StimulusKind::grid);
  EXPECT_FALSE(failed_back.ok);
  EXPECT_EQ(failed_back.message, failed.message);
  report("ok and failed results read back");
}

TEST(ResultLine, MessageWithTabOrNewlineStaysOneLine) {
  // An ngspice message may carry a tab or a newline into the results file
  DataResult failed;
  failed.stimulus = stimulus_list(find_grid(vetrace::testing::gpiov2(), "ci"), 0.6).front();
  failed.message = "loading the deck: first line\tsecond part\nthird line";
  std::string line = result_line(failed);
  report("line of a two-line message: " + std::to_string(std::count(line.begin(), line.end(), '\n')) + " newlines");
  EXPECT_EQ(std::count(line.begin(), line.end(), '\n'), 1) << line;
  EXPECT_EQ(line.back(), '\n');
  DataResult back = parse_result_line(stored_line(failed));
  EXPECT_FALSE(back.ok);
  EXPECT_NE(back.message.find("third line"), std::string::npos) << back.message;
}

TEST(ResultLine, GarbledLinesThrow) {
  const std::vector<std::pair<std::string, std::string>> cases = {
      {"too few fields", "3\tgrid\t0.01\t5\t4.4\tok\t2.1\t0.3\t2.2"},
      {"empty line", ""},
      {"word for a number", "3\tgrid\tfast\t5\t4.4\tok\t2.1\t0.3\t2.2\t0.2\t"},
      {"word for the index", "three\tgrid\t0.01\t5\t4.4\tok\t2.1\t0.3\t2.2\t0.2\t"},
      {"unknown status", "3\tgrid\t0.01\t5\t4.4\tmaybe\t2.1\t0.3\t2.2\t0.2\t"},
      {"unknown kind", "3\tcorner\t0.01\t5\t4.4\tok\t2.1\t0.3\t2.2\t0.2\t"},
      {"number with trailing junk", "3\tgrid\t0.01x\t5\t4.4\tok\t2.1\t0.3\t2.2\t0.2\t"},
      {"index with a fraction", "3.7\tgrid\t0.01\t5\t4.4\tok\t2.1\t0.3\t2.2\t0.2\t"},
      {"NaN delay in an ok result", "3\tgrid\t0.01\t5\t4.4\tok\tnan\t0.3\t2.2\t0.2\t"},
  };
  for (const auto& [name, line] : cases) {
    std::string message = error_of([&] { parse_result_line(line); });
    report(name + ": " + (message.empty() ? std::string("accepted") : message));
    EXPECT_FALSE(message.empty()) << name << ": " << line;
  }
}

// Merging worker files

TEST(MergeResults, StimulusOrderWhateverFileOrder) {
  RunFolder folder("merge_order");
  RunSetup setup = ci_setup(folder);
  auto list = stimulus_list(setup.grid, setup.pad_capacitance);

  // Write each worker's lines backwards
  std::vector<std::vector<std::string>> lines(2);
  for (auto stimulus = list.rbegin(); stimulus != list.rend(); ++stimulus) {
    lines[stimulus->index % 2].push_back(stored_line(ok_result(*stimulus)));
  }
  folder.write_worker(1, lines[1]);
  folder.write_worker(0, lines[0]);

  auto merged = merge_results(setup, 2);
  ASSERT_EQ(merged.size(), list.size());
  for (size_t k = 0; k < merged.size(); k++) {
    EXPECT_EQ(merged[k].stimulus.index, static_cast<int>(k));
    EXPECT_TRUE(merged[k].ok) << k;
    EXPECT_DOUBLE_EQ(merged[k].rise.delay, 1.0 + k);
    EXPECT_DOUBLE_EQ(merged[k].fall.transition, 0.5 + k);
    EXPECT_DOUBLE_EQ(merged[k].stimulus.total_load, list[k].total_load);
  }
  report(std::to_string(merged.size()) + " results merged in stimulus order");
}

TEST(MergeResults, MissingWorkerFileThrows) {
  RunFolder folder("merge_missing");
  RunSetup setup = ci_setup(folder);
  auto list = stimulus_list(setup.grid, setup.pad_capacitance);
  write_all_workers(folder, list, 3);
  fs::remove(fs::path(folder.path()) / "w1" / results_file(ArcKind::data));

  std::string message = error_of([&] { merge_results(setup, 3); });
  report("missing worker: " + message);
  EXPECT_NE(message.find("w1"), std::string::npos) << message;
}

TEST(MergeResults, StimulusReportedTwiceThrows) {
  RunFolder folder("merge_twice");
  RunSetup setup = ci_setup(folder);
  auto list = stimulus_list(setup.grid, setup.pad_capacitance);
  write_all_workers(folder, list, 2);

  // Append stimulus 4 to worker 0 a second time
  std::ofstream(fs::path(folder.path()) / "w0" / results_file(ArcKind::data), std::ios::app) << stored_line(ok_result(list[4]))
                                                                                << "\n";
  std::string message = error_of([&] { merge_results(setup, 2); });
  report("reported twice: " + message);
  EXPECT_NE(message.find("twice"), std::string::npos) << message;
}

TEST(MergeResults, StimulusInWrongWorkerThrows) {
  RunFolder folder("merge_wrong");
  RunSetup setup = ci_setup(folder);
  auto list = stimulus_list(setup.grid, setup.pad_capacitance);

  // Stimulus 5 belongs to worker 1 of 2
  folder.write_worker(0, {stored_line(ok_result(list[0])), stored_line(ok_result(list[5]))});
  folder.write_worker(1, {stored_line(ok_result(list[1]))});
  std::string message = error_of([&] { merge_results(setup, 2); });
  report("wrong worker: " + message);
  EXPECT_NE(message.find("wrong worker"), std::string::npos) << message;

  // An index past the list is as wrong
  folder.write_worker(0, {stored_line(ok_result(list[0]))});
  Stimulus past = list.back();
  past.index = static_cast<int>(list.size()) + 1;
  folder.write_worker(1, {stored_line(ok_result(past))});
  EXPECT_FALSE(error_of([&] { merge_results(setup, 2); }).empty());
}

TEST(MergeResults, UnreportedStimulusComesBackFailed) {
  RunFolder folder("merge_unreported");
  RunSetup setup = ci_setup(folder);
  auto list = stimulus_list(setup.grid, setup.pad_capacitance);

  // Leave stimulus 7 out of worker 1's file
  std::vector<std::vector<std::string>> lines(2);
  for (const auto& stimulus : list) {
    if (stimulus.index != 7) lines[stimulus.index % 2].push_back(stored_line(ok_result(stimulus)));
  }
  folder.write_worker(0, lines[0]);
  folder.write_worker(1, lines[1]);

  auto merged = merge_results(setup, 2);
  ASSERT_EQ(merged.size(), list.size());
  EXPECT_FALSE(merged[7].ok);
  EXPECT_FALSE(merged[7].message.empty());
  EXPECT_EQ(merged[7].stimulus.index, 7);
  EXPECT_EQ(merged[7].stimulus.transition, list[7].transition);
  EXPECT_EQ(merged[7].stimulus.total_load, list[7].total_load);
  EXPECT_TRUE(merged[6].ok);
  EXPECT_TRUE(merged[8].ok);
  report("unreported stimulus 7: " + merged[7].message);
}

TEST(MergeResults, ResultOfAnotherGridThrows) {
  // A worker file left from a run with another PAD capacitance has the same indices but other loads
  RunFolder folder("merge_stale");
  RunSetup setup = ci_setup(folder);
  auto stale = stimulus_list(setup.grid, 0.7);
  write_all_workers(folder, stale, 2);

  std::string message = error_of([&] { merge_results(setup, 2); });
  report("result of another grid: " + (message.empty() ? std::string("accepted") : message));
  EXPECT_FALSE(message.empty());
}

// Pads and corners

TEST(PadCorners, ArchitectureCorners) {
  struct Expected {
    std::string name, section;
    double vccd, vddio, temperature;
  };
  const std::vector<Expected> corners = {
      {"tt_tt_025C_1v80_3v30", "tt", 1.80, 3.30, 25},
      {"ss_ss_100C_1v60_3v00", "ss", 1.60, 3.00, 100},
      {"ff_ff_n40C_1v95_5v50", "ff", 1.95, 5.50, -40},
  };
  for (const auto& expected : corners) {
    Corner corner = find_corner(expected.name);
    EXPECT_EQ(corner.name, expected.name);
    EXPECT_EQ(corner.section, expected.section);
    EXPECT_DOUBLE_EQ(corner.vccd, expected.vccd);
    EXPECT_DOUBLE_EQ(corner.vcchib, expected.vccd);
    EXPECT_DOUBLE_EQ(corner.vddio, expected.vddio);
    EXPECT_DOUBLE_EQ(corner.vdda, expected.vddio);
    EXPECT_DOUBLE_EQ(corner.vswitch, expected.vddio);
    EXPECT_DOUBLE_EQ(corner.temperature, expected.temperature);
    report("corner " + corner.name + ": section " + corner.section);
  }
}

TEST(PadCorners, UnknownNamesThrow) {
  EXPECT_THROW(find_corner("nokit_corner"), std::runtime_error);
  EXPECT_THROW(find_pad("nokit_pad"), std::runtime_error);
  EXPECT_THROW(find_grid(vetrace::testing::gpiov2(), "nokit_grid"), std::runtime_error);
  report("nokit corner, pad and grid refused");
}

TEST(PadCorners, Gpiov2Modes) {
  auto pad = vetrace::testing::gpiov2();
  EXPECT_EQ(pad.cell, "sky130_fd_io__top_gpiov2");
  ASSERT_EQ(pad.modes.size(), 2u);
  for (const auto& mode : pad.modes) {
    EXPECT_EQ(mode.when.rfind("!OE_N", 0), 0u) << mode.when;
    EXPECT_EQ(mode.sdf_cond.rfind("OE_N==1'b0", 0), 0u) << mode.sdf_cond;
  }
  report("gpiov2: " + pad.modes[0].name + " and " + pad.modes[1].name);
}

// The enable deck's switch opens where its control passes vt - vh, 0.44 ns before OE_N starts to fall
TEST(SwitchStimuli, HoldOpensWhereTheDeckSwitchTurnsOff) {
  std::ifstream deck(std::string(VETRACE_TEST_DIR) + "/../decks/enable.sp");
  ASSERT_TRUE(deck.good()) << "decks/enable.sp not found";
  double vt = -1, vh = -1;
  for (std::string line; std::getline(deck, line);) {
    if (line.rfind(".model hold_switch sw", 0) != 0) continue;
    std::smatch match;
    ASSERT_TRUE(std::regex_search(line, match, std::regex(R"(vt=([0-9.]+) vh=([0-9.]+))"))) << line;
    vt = std::stod(match[1]);
    vh = std::stod(match[2]);
  }
  ASSERT_GT(vt, 0) << "no hold_switch model in decks/enable.sp";

  RunSetup setup = tt_setup();
  for (const auto& stimulus : arc_stimuli(ArcKind::enable, setup.grid, setup.pad_capacitance)) {
    SwitchTiming timing = enable_timing(setup, stimulus);
    double edge = first_move(timing.oe_n, 0);
    EXPECT_NEAR(pwl_at(timing.hold, edge - 0.44), vt - vh, 1e-9) << stimulus.index;
  }
  report("enable: the hold switch opens at " + std::to_string(vt - vh) + " V, 0.44 ns before OE_N moves");
}
