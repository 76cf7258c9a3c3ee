// Distributed delays along a path
#pragma once

#include <cstddef>
#include <string>
#include <vector>

#include "verilog/model.h"

namespace vetrace::findings {

// Driver visits one route search may take before it stops with an error
constexpr std::size_t maximum_route_steps = 1000000;

// The largest sum of gate, assignment and net delays on a chain of gates and continuous assignments from a
// path's source to its destination, in the module's time unit. A simulator applies the larger of this sum and
// the path delay, IEEE 1364-2005 section 14.4.
struct Route {
  // Whether some chain joins the source to the destination
  bool reached = false;
  double value = 0;

  // Constant delays summed on the largest chain, source first
  std::vector<const verilog::DistributedDelay*> delays;

  // Delays on any joining chain that are set at run time, and so not summed
  std::vector<const verilog::DistributedDelay*> variable;
};

// Route for one transition slot at the destination (verilog::transition_names order). The edge follows each
// gate: buf, and, or and the data input of bufif keep it, not, nand, nor and the data input of notif turn it, and
// any other input, including a three-state control, takes the larger of rise and fall. Instances of modules and
// user primitives are not followed. Throws std::runtime_error past maximum_route_steps.
Route route_of(const verilog::Module& module, const std::string& source, const std::string& destination, int slot);

// Gate, assignment and net delays on any chain from the source to the destination, in module order
std::vector<const verilog::DistributedDelay*> delays_between(const verilog::Module& module, const std::string& source,
                                                             const std::string& destination);

// Port name without its bit select
std::string net_of(const std::string& bit);

}  // namespace vetrace::findings
