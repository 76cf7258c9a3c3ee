// vetrace kit
#pragma once

#include <ostream>
#include <string>
#include <vector>

namespace vetrace::pad {

// Reads the kit's sky130_fd_io views and writes the pad qualification page. Arguments after the command name:
// [--kit DIR] [--output FILE] [--in-hand CELL] [--check]. DIR holds spice/, verilog/ and lib/ like
// $PDK_ROOT/sky130A/libs.ref/sky130_fd_io, the default. FILE defaults to doc/pads.rst under the current folder.
// With --check nothing is written. Returns 0, 1 when --check finds FILE missing or different from a fresh
// rendering, or 2 with nothing written when the kit cannot be read in full or an argument is wrong.
int run_kit(const std::vector<std::string>& arguments, std::ostream& out, std::ostream& errors);

}  // namespace vetrace::pad
