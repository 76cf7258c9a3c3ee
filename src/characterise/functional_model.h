// Functional Verilog of a characterised mode
#pragma once

#include <string>
#include <vector>

#include "liberty/writer.h"

namespace vetrace::characterise {

// PAD follows OUT while OE_N is low and floats otherwise, as the written Liberty's function says
// Its specify block carries the written OUT to PAD delays at one grid point
struct PathDelay {
  std::string condition;  // sdf_cond of the arc
  double rise_ns = 0;
  double fall_ns = 0;
};

std::string functional_model(const std::string& cell, const std::vector<liberty::PinDescription>& pins,
                             const std::vector<std::string>& supplies, const PathDelay& delay);

}  // namespace vetrace::characterise
