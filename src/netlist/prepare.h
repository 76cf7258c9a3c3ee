// Kit netlist preparation
#pragma once

#include <stdexcept>
#include <string>
#include <vector>

namespace vetrace::netlist {

// One device model swapped on one instance line
struct Substitution {
  std::string subckt;
  std::string instance;
  std::string from_model;
  std::string to_model;
  std::string reason;
};

// Substitution as it landed in the netlist
struct Applied {
  Substitution substitution;
  std::string original_line;
  std::string new_line;
};

// Netlist ready for simulation
struct Prepared {
  std::string text;
  std::vector<std::string> subckts;
  std::vector<Applied> applied;
};

struct PrepareError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// Keeps `top` and every subcircuit below it, children before parents, and
// applies each substitution to exactly one instance line. The original and
// new lines hold the whole instance, continuation lines included.
Prepared prepare(const std::string& kit_spice_path, const std::string& top,
                 const std::vector<Substitution>& substitutions);

// Writes through a temporary file and a rename, so a failed run leaves the
// previous netlist, or nothing, in place.
void write_prepared(const Prepared& prepared, const std::string& out_path);

}  // namespace vetrace::netlist
