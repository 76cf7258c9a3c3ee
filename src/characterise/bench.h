// Session benchmark slices
#pragma once

#include <string>
#include <vector>

#include "characterise/characterise.h"

namespace vetrace::characterise {

// Read one slice's results and refuse it unless every stimulus in it ran and measured
std::vector<DataResult> read_slice(const std::string& results_path, int expected_stimuli);
void require_slice_ok(const std::string& results_path, int expected_stimuli);

// Solver named by each "Using ... as Direct Linear Solver" line of a session log, in order
std::vector<std::string> solvers_in_log(const std::string& log_path);

// Refuse a log unless `runs` analyses reported a solver and each one is `expected`, or any but KLU when empty
std::string require_solver(const std::string& log_path, const std::string& expected, int runs);

// Four values of each measured stimulus: rise delay, rise transition, fall delay, fall transition
struct MeasuredValue {
  int stimulus = 0;
  std::string name;
  double value = 0;   // ns
};
std::vector<MeasuredValue> measured_values(const std::vector<DataResult>& results);

// Refuse a repeated session unless it measured every value the first one did, to the digits written
void require_same_values(const std::vector<double>& first, const std::vector<double>& repeat,
                         const std::string& label);

// Two solvers may differ by this share of the smaller value
constexpr double solver_limit_pct = 0.1;

struct SolverVerdict {
  bool adopt = false;
  std::vector<double> difference_pct;   // each value, against the smaller of the two
  size_t worst = 0;                     // value with the largest difference
  double ratio = 0;                     // default time over KLU time, all sessions summed
  bool faster = false;                  // every KLU session took less time than every default session
  std::string reason;
};

// Adopt KLU when every value agrees within the limit and every KLU session took less time than every default
// session, so that a gain inside the spread of repeated sessions does not count. Refuses unusable lists or times.
SolverVerdict judge_solvers(const std::vector<double>& default_values, const std::vector<double>& klu_values,
                            const std::vector<double>& default_sessions, const std::vector<double>& klu_sessions);

}  // namespace vetrace::characterise
