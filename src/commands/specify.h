// vetrace specify
#pragma once

#include <ostream>
#include <string>
#include <vector>

namespace vetrace::verilog {

// Reads Verilog files and prints, per module, the paths, timing checks, per-state delays and structural findings,
// then writes them as CSV. Arguments after the command name: FILE... [-D NAME[=BODY]] [-I DIR] [--output DIR]
// [--counts] [--repeat N]. Returns 0, or 2 with no file written when an input cannot be read in full, when no module
// read has a specify block, or when any table cannot be written.
int run_specify(const std::vector<std::string>& arguments, std::ostream& out, std::ostream& errors);

}  // namespace vetrace::verilog
