// Session benchmark slices
#include "characterise/bench.h"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <sstream>
#include <stdexcept>

#include "characterise/deck.h"

namespace vetrace::characterise {

std::vector<DataResult> read_slice(const std::string& results_path, int expected_stimuli) {
  std::ifstream in(results_path);
  if (!in) throw std::runtime_error("bench: no results in " + results_path);

  // keep the measured stimuli and stop at the first failed one
  std::vector<DataResult> results;
  std::string line;
  while (std::getline(in, line)) {
    if (line.empty()) continue;
    DataResult result = parse_result_line(line);
    if (!result.ok) {
      throw std::runtime_error("bench: stimulus " + std::to_string(result.stimulus.index) + " failed in " +
                               results_path + " (" + result.message + "), so its time is not a benchmark");
    }
    results.push_back(result);
  }
  if (static_cast<int>(results.size()) != expected_stimuli) {
    throw std::runtime_error("bench: " + results_path + " holds " + std::to_string(results.size()) +
                             " results, not " + std::to_string(expected_stimuli));
  }
  return results;
}

void require_slice_ok(const std::string& results_path, int expected_stimuli) {
  read_slice(results_path, expected_stimuli);
}

std::vector<std::string> solvers_in_log(const std::string& log_path) {
  std::ifstream in(log_path);
  if (!in) throw std::runtime_error("bench: no session log " + log_path);

  // take the words between the two fixed parts of ngspice's line
  const std::string head = "Using ";
  const std::string tail = " as Direct Linear Solver";
  std::vector<std::string> solvers;
  std::string line;
  while (std::getline(in, line)) {
    if (!line.empty() && line.back() == '\r') line.pop_back();
    size_t end = line.rfind(tail);
    if (end == std::string::npos || end + tail.size() != line.size()) continue;
    size_t start = line.rfind(head, end);
    if (start == std::string::npos || start + head.size() >= end) {
      throw std::runtime_error("bench: unreadable solver line in " + log_path + ": " + line);
    }
    solvers.push_back(line.substr(start + head.size(), end - start - head.size()));
  }
  return solvers;
}

std::string require_solver(const std::string& log_path, const std::string& expected, int runs) {
  auto solvers = solvers_in_log(log_path);
  if (static_cast<int>(solvers.size()) != runs) {
    throw std::runtime_error("bench: " + log_path + " reports a solver for " + std::to_string(solvers.size()) +
                             " analyses, not " + std::to_string(runs));
  }

  // check every analysis against the expected solver, or against the first and KLU for the default
  for (const auto& solver : solvers) {
    bool wrong = expected.empty() ? solver != solvers.front() || solver == klu_name : solver != expected;
    if (wrong) {
      throw std::runtime_error("bench: an analysis in " + log_path + " used " + solver + ", not " +
                               (expected.empty() ? "ngspice's default" : expected));
    }
  }
  return solvers.front();
}

std::vector<MeasuredValue> measured_values(const std::vector<DataResult>& results) {
  std::vector<MeasuredValue> values;
  for (const auto& result : results) {
    int index = result.stimulus.index;
    values.push_back({index, "rise_delay", result.rise.delay});
    values.push_back({index, "rise_transition", result.rise.transition});
    values.push_back({index, "fall_delay", result.fall.delay});
    values.push_back({index, "fall_transition", result.fall.transition});
  }
  return values;
}

void require_same_values(const std::vector<double>& first, const std::vector<double>& repeat,
                         const std::string& label) {
  if (first.empty() || first.size() != repeat.size()) {
    throw std::runtime_error("solvers: " + label + " holds " + std::to_string(repeat.size()) + " values against " +
                             std::to_string(first.size()) + " in the first");
  }
  for (size_t k = 0; k < first.size(); k++) {
    if (!(repeat[k] == first[k])) {
      throw std::runtime_error("solvers: " + label + " measured " + format_number(repeat[k]) + " for value " +
                               std::to_string(k) + ", the first session " + format_number(first[k]));
    }
  }
}

SolverVerdict judge_solvers(const std::vector<double>& default_values, const std::vector<double>& klu_values,
                            const std::vector<double>& default_sessions, const std::vector<double>& klu_sessions) {
  // refuse lists and times that cannot be compared
  if (default_values.empty()) throw std::runtime_error("solvers: no measured values to compare");
  if (default_values.size() != klu_values.size()) {
    throw std::runtime_error("solvers: " + std::to_string(default_values.size()) + " default values against " +
                             std::to_string(klu_values.size()) + " KLU values");
  }
  for (size_t k = 0; k < default_values.size(); k++) {
    if (!std::isfinite(default_values[k]) || !std::isfinite(klu_values[k])) {
      throw std::runtime_error("solvers: value " + std::to_string(k) + " is not a finite number");
    }
  }
  if (default_sessions.empty() || klu_sessions.empty()) throw std::runtime_error("solvers: a solver has no session time");
  double default_seconds = 0, klu_seconds = 0;
  for (const auto* sessions : {&default_sessions, &klu_sessions}) {
    for (double seconds : *sessions) {
      if (!std::isfinite(seconds) || seconds <= 0)
        throw std::runtime_error("solvers: session time " + format_number(seconds) + " s is not positive");
      (sessions == &default_sessions ? default_seconds : klu_seconds) += seconds;
    }
  }
  double fastest_default = *std::min_element(default_sessions.begin(), default_sessions.end());
  double slowest_klu = *std::max_element(klu_sessions.begin(), klu_sessions.end());

  // measure each difference against the smaller magnitude, so the order of the lists does not matter
  SolverVerdict verdict;
  std::vector<size_t> over;
  for (size_t k = 0; k < default_values.size(); k++) {
    double difference = std::fabs(default_values[k] - klu_values[k]);
    double smaller = std::min(std::fabs(default_values[k]), std::fabs(klu_values[k]));
    verdict.difference_pct.push_back(difference == 0 ? 0 : 100 * difference / smaller);
    if (difference * 100 > solver_limit_pct * smaller) over.push_back(k);
    if (verdict.difference_pct[k] > verdict.difference_pct[verdict.worst]) verdict.worst = k;
  }
  verdict.ratio = default_seconds / klu_seconds;
  verdict.faster = slowest_klu < fastest_default;
  verdict.adopt = over.empty() && verdict.faster;

  // give every reason that holds
  std::ostringstream reason;
  if (over.empty()) {
    reason << "every value within " << format_number(solver_limit_pct) << " percent (worst "
           << format_number(verdict.difference_pct[verdict.worst]) << " percent, value " << verdict.worst << ")";
  } else {
    reason << over.size() << " value(s) over " << format_number(solver_limit_pct) << " percent (worst "
           << format_number(verdict.difference_pct[verdict.worst]) << " percent, value " << verdict.worst << ")";
  }
  reason << (verdict.adopt ? " and " : ", ");
  reason << "KLU took " << format_number(klu_seconds) << " s against the default's " << format_number(default_seconds)
         << " s, its slowest session " << format_number(slowest_klu) << " s "
         << (verdict.faster ? "under" : "not under") << " the default's fastest " << format_number(fastest_default)
         << " s";
  verdict.reason = reason.str();
  return verdict;
}

}  // namespace vetrace::characterise
