// Report command
#pragma once

#include <optional>
#include <string>

#include "characterise/options.h"
#include "sdf/sdf.h"

namespace vetrace::report {

// Significant digits of the numbers in the SDF's reference point comment, as sdf::write_text prints them
constexpr int sdf_header_digits = 10;

// --transition and --load of a report, each absent when not given
struct GivenPoint {
  std::optional<double> transition_ns;
  std::optional<double> external_load_pf;
};

// The options' values; a value other than the default -1 counts as given
GivenPoint given_point(const characterise::Options& options);

// One step in the last printed digit of a reference point number
double header_step(double value);

// Reference point of the findings, the SDF's own. Throws std::runtime_error naming both points when a given value
// is more than half a step from the SDF's, and when the SDF's total is more than one step of its last digit from
// its external load plus the written PAD capacitance. Pure, so tests need no SDF or ngspice.
sdf::ReferencePoint findings_point(const sdf::ReferencePoint& sdf_point, const GivenPoint& given,
                                   double pad_capacitance_pf, const std::string& sdf_path);

// Reads the reference point of the SDF at the path, which must describe the cell. Throws std::runtime_error when
// the file is missing, does not read or holds another cell.
sdf::ReferencePoint read_sdf_point(const std::string& sdf_path, const std::string& cell);

// Kit-median gate of a written Liberty against the kit's, with build/report/PAD_CORNER.md and .csv
int command_report(const characterise::Options& options);

}  // namespace vetrace::report
