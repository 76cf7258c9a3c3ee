// SDF against direct runs
#pragma once

#include <string>
#include <vector>

#include "characterise/options.h"
#include "sdf/check.h"

namespace vetrace::check {

// One SDF value against its fresh run
struct SdfRow {
  std::string file;
  std::string label;
  double written_ns = 0;
  double direct_ns = 0;
  double error_pct = 0;
  bool pass = false;
};

// Rows of one SDF from the direct delays of each timing type and table at the reference point. A value whose
// type has no direct run fails.
std::vector<SdfRow> compare_sdf_values(const std::string& file, const sdf::SlotMatch& match,
                                       const std::vector<std::pair<std::string, double>>& direct_by_slot);

// Key of a direct delay: "three_state_enable cell_rise"
std::string direct_key(const std::string& timing_type, const std::string& table);

// vetrace check-sdf: every value of the measured and of the released SDF against one session's runs at the
// SDF's reference point, within 5 percent or 2 ps
int command_check_sdf(const characterise::Options& options);

}  // namespace vetrace::check
