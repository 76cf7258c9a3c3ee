// Session benchmark slices
#pragma once

#include <string>

namespace vetrace::characterise {

// Read one slice's results and refuse it unless every stimulus in it ran and measured
void require_slice_ok(const std::string& results_path, int expected_stimuli);

}  // namespace vetrace::characterise
