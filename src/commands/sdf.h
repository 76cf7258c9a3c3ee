// SDF commands
#pragma once

#include <string>

#include "characterise/options.h"
#include "sdf/pad_sdf.h"

namespace vetrace::sdf {

// vetrace sdf: the SDF of the measured and of the released library of a pad and corner
int command_sdf(const characterise::Options& options);

}  // namespace vetrace::sdf
