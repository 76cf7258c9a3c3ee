// Characterised modes of a pad
#pragma once

#include <array>
#include <map>
#include <string>
#include <vector>

#include "liberty/reader.h"
#include "sdf/sdf.h"

namespace vetrace::playback {

// The six edges of a tri-state path in SDF order, indexed by sdf::Slot
constexpr std::array<const char*, 6> edge_names = {"01", "10", "0Z", "Z1", "1Z", "Z0"};

// Fixed bits of one characterised state, taken from the `when` of a three_state_enable arc of PAD
struct Mode {
  std::string when;
  std::map<std::string, int> bits;  // "DM[2]" to 1, "SLOW" to 0

  // "DM=110 SLOW=0" and "DM110_SLOW0"
  std::string name() const;
  std::string folder() const;
};

// Reads a plain conjunction such as "DM[2] & !SLOW". Throws PlaybackError for OE_N, a bit given twice, or a mode
// without DM[2], DM[1], DM[0] and SLOW.
Mode mode_of_when(const std::string& when);

// One mode per three_state_enable arc of PAD, in the library's order
std::vector<Mode> modes_of(const liberty::Group& library, const std::string& cell);

// Measured delay of each edge at the reference point, ns, indexed by sdf::Slot. The data arc is the combinational
// arc from OUT whose `when` is the mode with !OE_N; the disable tables are 1-D in input transition.
std::array<double, 6> measured_delays(const liberty::Group& library, const std::string& cell, const Mode& mode,
                                      const sdf::ReferencePoint& reference);

}  // namespace vetrace::playback
