// SDF files of written libraries
#pragma once

#include <string>

#include "characterise/options.h"

namespace vetrace::sdf {

// SDF beside a library: build/lib/C/P.lib to build/sdf/C/P.sdf, build/measured/C/P.lib to
// build/sdf/measured/C/P.sdf, and build/library/... to build/library/sdf/...
std::string sdf_path_of(const std::string& library_path);

// Reference point of the SDF, --transition and --load when given
double reference_transition(const characterise::Options& options);
double reference_load(const characterise::Options& options);

// Writes the SDF of one written library; returns the SDF's path
std::string write_pad_sdf(const std::string& library_path, const std::string& cell, double transition_ns,
                          double external_load_pf);

}  // namespace vetrace::sdf
