// Bench command
#include "commands/bench.h"

#include <sys/resource.h>
#include <sys/wait.h>
#include <unistd.h>

#include <algorithm>
#include <chrono>
#include <iostream>
#include <sstream>
#include <stdexcept>
#include <vector>

#include "characterise/bench.h"
#include "characterise/characterise.h"
#include "files/files.h"

namespace vetrace::characterise {

namespace {

const std::string bench_root = "build/runs/bench";

// Setup of one arc, the data arc unless --arc names another, at the given PAD capacitance
Setup bench_setup(const Options& options) {
  auto setup = make_setup(options);
  setup.arcs.assign(1, parse_arc(options.arc.empty() ? "data" : options.arc));
  if (options.pad_capacitance <= 0) throw std::runtime_error("bench needs --pad-capacitance");
  if (options.stimuli < 1) throw std::runtime_error("bench needs --stimuli of at least 1");
  setup.pad_capacitance = options.pad_capacitance;
  return setup;
}

std::string slice_results(const std::string& folder, ArcKind arc) { return folder + "/w0/" + results_file(arc); }

// Wall time, and the processor time of the child alone, which other work on the machine barely moves
struct SliceTime {
  double wall = 0;
  double processor = 0;
};

// Run a slice of the list in a child process on one core and return its time
SliceTime run_slice(const Setup& setup, int first, int count, const std::string& folder) {
  auto start = std::chrono::steady_clock::now();
  std::cout << std::flush;
  pid_t child = fork();
  if (child < 0) throw std::runtime_error("fork failed");
  if (child == 0) {
    try {
      Setup slice = setup;
      slice.run_root = folder;
      slice.first_stimulus = first;
      slice.stimulus_count = count;
      slice.arcs.assign(1, setup.arcs.front());
      run_worker(slice, 0, 1);
      _exit(0);
    } catch (const std::exception& error) {
      std::cerr << "bench: " << error.what() << "\n";
      _exit(1);
    }
  }
  int status = 0;
  struct rusage usage {};
  if (wait4(child, &status, 0, &usage) != child) throw std::runtime_error("bench lost its child in " + folder);
  if (!WIFEXITED(status) || WEXITSTATUS(status) != 0) throw std::runtime_error("bench run failed in " + folder);
  SliceTime time;
  time.wall = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
  time.processor = usage.ru_utime.tv_sec + usage.ru_stime.tv_sec +
                   1e-6 * (usage.ru_utime.tv_usec + usage.ru_stime.tv_usec);

  // refuse a slice whose stimuli did not all measure
  require_slice_ok(slice_results(folder, setup.arcs.front()), count);
  return time;
}

}  // namespace

int command_bench(const Options& options) {
  auto setup = bench_setup(options);

  // time the same stimuli both ways
  std::cout << "bench: " << options.stimuli << " stimuli in one session\n";
  double session_seconds = run_slice(setup, 0, options.stimuli, bench_root + "/session").wall;
  double fresh_seconds = 0;
  for (int index = 0; index < options.stimuli; index++) {
    std::cout << "bench: stimulus " << index << " in a fresh process\n";
    fresh_seconds += run_slice(setup, index, 1, bench_root + "/fresh" + std::to_string(index)).wall;
  }

  std::ostringstream text;
  text << "stimuli\t" << options.stimuli << "\nsession_s\t" << session_seconds << "\nfresh_s\t" << fresh_seconds
       << "\nratio\t" << fresh_seconds / session_seconds << "\n";
  files::write_whole_file(bench_root + "/bench.tsv", text.str());
  std::cout << text.str();
  return 0;
}

int command_bench_solvers(const Options& options) {
  int count = options.stimuli;

  // clear the solver of the default sessions, should the setup ever name one
  Setup plain = bench_setup(options);
  plain.solver.clear();
  Setup klu = plain;
  klu.solver = klu_option;

  // Sessions run default, KLU, KLU, default, so a drift in the machine's speed weighs on both solvers alike
  const std::vector<bool> uses_klu = {false, true, true, false};
  double default_wall = 0, klu_wall = 0, default_processor = 0, klu_processor = 0;
  std::vector<double> default_each, klu_each;
  std::vector<std::vector<double>> default_runs, klu_runs;
  std::vector<MeasuredValue> names;
  std::string default_name;
  std::ostringstream sessions;
  for (size_t round = 0; round < uses_klu.size(); round++) {
    bool is_klu = uses_klu[round];
    std::string solver = is_klu ? "klu" : "default";
    std::string folder = bench_root + "/" + solver + std::to_string(is_klu ? klu_runs.size() : default_runs.size());
    std::cout << "solvers: session " << round + 1 << " of " << uses_klu.size() << ", " << count << " stimuli with "
              << (is_klu ? "the deck line " + klu_option : "ngspice's default solver") << "\n";
    SliceTime time = run_slice(is_klu ? klu : plain, 0, count, folder);
    std::cout << "solvers: " << solver << " session took " << time.wall << " s, " << time.processor
              << " s of processor time\n";
    sessions << "session\t" << round + 1 << "\t" << solver << "\t" << time.wall << "\t" << time.processor << "\n";

    // check in the log which solver every analysis used
    std::string name = require_solver(folder + "/w0/session.log", is_klu ? klu_name : "", count);
    if (!is_klu) default_name = name;

    // read the values back and hold each repeat to its solver's first session
    auto measured = measured_values(read_slice(slice_results(folder, plain.arcs.front()), count));
    std::vector<double> values;
    for (size_t k = 0; k < measured.size(); k++) {
      if (!names.empty() && measured[k].stimulus != names[k].stimulus) {
        throw std::runtime_error("solvers: value " + std::to_string(k) + " is stimulus " +
                                 std::to_string(measured[k].stimulus) + " in " + folder + ", not " +
                                 std::to_string(names[k].stimulus));
      }
      values.push_back(measured[k].value);
    }
    if (names.empty()) names = measured;
    auto& runs = is_klu ? klu_runs : default_runs;
    if (!runs.empty()) require_same_values(runs.front(), values, solver + " session " + std::to_string(round + 1));
    runs.push_back(values);
    (is_klu ? klu_wall : default_wall) += time.wall;
    (is_klu ? klu_processor : default_processor) += time.processor;
    (is_klu ? klu_each : default_each).push_back(time.processor);
  }
  std::cout << "solvers: every log names its solver for all " << count << " analyses (" << default_name << ", "
            << klu_name << "), and each repeat measured what its first session did\n";

  // judge on processor time, since other work on the machine can lengthen either wall time
  auto verdict = judge_solvers(default_runs.front(), klu_runs.front(), default_each, klu_each);
  bool wall_agrees = (klu_wall < default_wall) == (klu_processor < default_processor);

  // tell whether one solver's sessions all ran faster than the other's, or their times overlap
  auto [klu_least, klu_most] = std::minmax_element(klu_each.begin(), klu_each.end());
  auto [default_least, default_most] = std::minmax_element(default_each.begin(), default_each.end());
  bool overlap = *klu_most >= *default_least && *default_most >= *klu_least;

  // table of every value both ways, then the times and the verdict
  std::ostringstream text;
  text.precision(9);
  text << "stimulus\tvalue\tdefault_ns\tklu_ns\tdifference_pct\n";
  for (size_t k = 0; k < names.size(); k++) {
    text << names[k].stimulus << "\t" << names[k].name << "\t" << default_runs.front()[k] << "\t"
         << klu_runs.front()[k] << "\t" << verdict.difference_pct[k] << "\n";
  }
  text << "session\tround\tsolver\twall_s\tprocessor_s\n" << sessions.str();
  text << "default_solver\t" << default_name << "\ndefault_wall_s\t" << default_wall << "\nklu_wall_s\t" << klu_wall
       << "\nwall_ratio\t" << default_wall / klu_wall << "\ndefault_processor_s\t" << default_processor
       << "\nklu_processor_s\t" << klu_processor << "\nprocessor_ratio\t" << verdict.ratio << "\nwall_agrees\t"
       << (wall_agrees ? "yes" : "no") << "\ntimes_overlap\t" << (overlap ? "yes" : "no") << "\nverdict\t"
       << (verdict.adopt ? "adopt KLU" : "keep the default") << "\nreason\t" << verdict.reason
       << " (processor time)\n";
  files::write_whole_file(bench_root + "/solvers.tsv", text.str());
  std::cout << text.str();
  if (overlap) {
    std::cout << "solvers: the sessions' processor times overlap, KLU " << *klu_least << " to " << *klu_most
              << " s and the default " << *default_least << " to " << *default_most
              << " s, so the ratio lies within the machine's spread\n";
  }
  if (!wall_agrees) std::cout << "solvers: the wall times favour the other solver, so the machine was not quiet\n";
  std::cout << (verdict.adopt ? "adopt KLU, " : "keep the default, ") << verdict.reason << " (processor time)\n";
  return 0;
}

}  // namespace vetrace::characterise
