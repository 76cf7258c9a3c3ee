// SDF slice of one mode
#pragma once

#include <string>
#include <vector>

#include "playback/mode.h"
#include "sdf/sdf.h"
#include "verilog/model.h"

namespace vetrace::playback {

// Bits a condition may leave free, OE_N and OUT in practice; each free bit doubles the states tried
constexpr int maximum_free_bits = 16;

// Whether a COND holds in the mode for some values of the bits the mode leaves free. The text is parsed by the
// project's Verilog front end against the pad's ports; a name that is not a port throws PlaybackError.
bool condition_holds(const std::string& condition, const Mode& mode, const std::vector<verilog::Port>& ports);

// The cell of `cell_type` with each IOPATH whose COND holds in the mode written without COND and each other dropped,
// since Icarus 13 ignores an IOPATH with COND and applies one without COND to every conditional path between the
// same ports. Throws PlaybackError when the cell is missing, nothing holds, or two kept entries join the same ports.
sdf::File slice_for_mode(const sdf::File& written, const std::string& cell_type, const Mode& mode,
                         const std::vector<verilog::Port>& ports);

}  // namespace vetrace::playback
