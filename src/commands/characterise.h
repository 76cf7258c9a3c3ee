// Characterise, library, netlist and worker commands
#pragma once

#include <string>
#include <vector>

#include "characterise/options.h"
#include "liberty/writer.h"

namespace vetrace::characterise {

int command_netlist(const Options& options);
int command_worker(const Options& options);
int command_characterise(const Options& options);
int command_library(Options options);


}  // namespace vetrace::characterise
