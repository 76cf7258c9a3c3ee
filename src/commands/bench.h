// Bench command
#pragma once

#include "characterise/options.h"

namespace vetrace::characterise {

// One session against a fresh ngspice process per stimulus, on the same data-arc stimuli
int command_bench(const Options& options);

// One session with ngspice's default solver against one with KLU, on the same data-arc stimuli
int command_bench_solvers(const Options& options);

}  // namespace vetrace::characterise
