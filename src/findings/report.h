// Findings report of one pad and corner
#pragma once

#include <ostream>
#include <string>
#include <vector>

#include "findings/compare.h"
#include "findings/histogram.h"
#include "findings/rules.h"
#include "liberty/reader.h"
#include "report/kit_median.h"
#include "verilog/model.h"

namespace vetrace::findings {

// Verilog states with a path that no measured arc covers, for one per-state table
struct Unmeasured {
  std::string source;
  std::string destination;
  std::size_t path_states = 0;
  std::vector<std::string> states;
};

struct PadFindings {
  std::string cell;
  ReferencePoint point;
  std::vector<ComparisonRow> rows;
  std::vector<Judgement> judgements;
  std::vector<Unmeasured> unmeasured;
};

// The three views of every measured delay at the point, and every rule. Throws std::runtime_error when the
// measured library has no delay, the kit has no arc or table for one, or the module cannot be read.
PadFindings pad_findings(const verilog::Module& module, const liberty::Group& measured_library,
                         const liberty::Group& kit_library, const std::string& cell, const ReferencePoint& point);

// Error series per timing_type: the kit at every compared table point, the Verilog at the reference point
std::vector<ErrorSeries> error_series(const PadFindings& findings, const report::MedianResult& kit_points);

// CSV of one row an arc and state, and of one row a judgement
std::string rows_csv(const PadFindings& findings);
std::string judgements_csv(const PadFindings& findings);

// Markdown sections: comparison, findings, states not measured and the histogram. point_sdf names the SDF whose
// reference point the findings were read at.
std::string findings_markdown(const PadFindings& findings, const verilog::Module& module,
                              const Histogram& histogram, const std::string& png_name, const std::string& point_sdf);

// Reads the kit's Verilog, writes BASE.csv, BASE_findings.csv and BASE_histogram.png beside BASE.md, and
// returns the Markdown sections
std::string write_pad_findings(const std::string& base, const std::string& cell,
                               const liberty::Group& measured_library, const liberty::Group& kit_library,
                               const report::MedianResult& kit_points, const ReferencePoint& point,
                               const std::string& point_sdf, std::ostream& progress);

}  // namespace vetrace::findings
