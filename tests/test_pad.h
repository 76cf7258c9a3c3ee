// Pad descriptions for tests
#pragma once

#include <string>

#include "pad/pad.h"

namespace vetrace::testing {

// gpiov2's description from the source tree, read once
inline const pad::Pad& gpiov2() {
  static const pad::Pad description = pad::load_pad("sky130_fd_io__top_gpiov2", std::string(VETRACE_SOURCE_DIR) + "/pads");
  return description;
}

}  // namespace vetrace::testing
