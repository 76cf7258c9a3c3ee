// Session benchmark slices
#include "characterise/bench.h"

#include <fstream>
#include <stdexcept>

#include "characterise/characterise.h"

namespace vetrace::characterise {

void require_slice_ok(const std::string& results_path, int expected_stimuli) {
  std::ifstream in(results_path);
  if (!in) throw std::runtime_error("bench: no results in " + results_path);

  // count the measured stimuli and stop at the first failed one
  int measured = 0;
  std::string line;
  while (std::getline(in, line)) {
    if (line.empty()) continue;
    DataResult result = parse_result_line(line);
    if (!result.ok) {
      throw std::runtime_error("bench: stimulus " + std::to_string(result.stimulus.index) + " failed in " +
                               results_path + " (" + result.message + "), so its time is not a benchmark");
    }
    measured++;
  }
  if (measured != expected_stimuli) {
    throw std::runtime_error("bench: " + results_path + " holds " + std::to_string(measured) + " results, not " +
                             std::to_string(expected_stimuli));
  }
}

}  // namespace vetrace::characterise
