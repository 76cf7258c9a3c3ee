// SDF values against their library and direct runs
#pragma once

#include <string>
#include <vector>

#include "liberty/reader.h"
#include "sdf/sdf.h"

namespace vetrace::sdf {

// One filled slot of an SDF with the Liberty arc and table it was written from
struct SlotValue {
  std::string label;         // "OE_N->PAD 0Z"
  std::string timing_type;   // combinational, three_state_enable, three_state_disable
  std::string when;
  std::string table;         // cell_rise or cell_fall
  double written_ns = 0;
  std::string condition;     // the entry's COND, blank without one
};

// Slots of an SDF held against the library, and what does not match
struct SlotMatch {
  std::vector<SlotValue> values;
  std::vector<std::string> failures;   // each begins "FAILED: "
};

// Every filled slot names its arc and table of `cell` in the library, by IOPATH source, COND against sdf_cond and
// slot: 01 and 10 of a two-value entry are the combinational cell_rise and cell_fall, Z1 and Z0 of a six-value
// entry the three_state_enable's, 0Z and 1Z the three_state_disable's. A filled slot without its arc, an arc of
// the library without its filled slot, and a filled 01 or 10 of a six-value entry are failures.
SlotMatch match_slots(const File& file, const liberty::Group& library, const std::string& cell);

}  // namespace vetrace::sdf
