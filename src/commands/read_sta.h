// OpenSTA read command
#pragma once

#include <vector>

#include "characterise/options.h"
#include "sdf/sdf.h"
#include "sta/read_all.h"

namespace vetrace::sta {

// Arcs OpenSTA must list for an SDF: one a two-value IOPATH, and for a six-value IOPATH one for the enable slots
// Z1 and Z0 and one for the disable slots 0Z and 1Z where they are filled
std::vector<AnnotatedArc> expected_arcs(const sdf::File& file);

// vetrace read-sta: the measured and the released library of a pad and corner, each with its SDF, in OpenSTA
int command_read_sta(const characterise::Options& options);

}  // namespace vetrace::sta
