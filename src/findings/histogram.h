// Error histogram
#pragma once

#include <cstddef>
#include <string>
#include <vector>

namespace vetrace::findings {

// Errors of one view and arc type, in percent against the measurement
struct ErrorSeries {
  std::string name;  // e.g. "combinational kit"
  std::vector<double> errors_pct;
};

struct Histogram {
  std::vector<std::string> bin_labels;  // "below -100", "-100 to -90", ..., "90 to 100", "100 and above"
  std::vector<std::string> series_names;
  std::vector<std::vector<std::size_t>> counts;  // counts[bin][series]
};

// Most bins between the outer limits, which keeps a tiny bin width from exhausting memory
constexpr std::size_t most_inner_bins = 1000;

// Bins of bin_width_pct from -limit_pct to +limit_pct, each [low, high), plus one bin below and one at and above.
// Throws std::runtime_error on no series, a series with no errors, a NaN or infinite error, a limit that is not
// positive, a bin width that is not positive or does not divide the limit into a whole number of bins, more than
// most_inner_bins bins between the limits, and a series name that is blank, repeated or holds a line break.
Histogram make_histogram(const std::vector<ErrorSeries>& series, double bin_width_pct = 10, double limit_pct = 100);

// Markdown table, one row a bin and one column a series, then a row of totals. A histogram whose counts do not
// match its labels and names throws std::runtime_error.
std::string histogram_table(const Histogram& histogram);

// Writes png_path with gnuplot. The data goes beside it as <png without .png>.dat and the script as .gp, and
// files::run_program runs gnuplot on the script with its log as .gnuplot.log. Throws std::runtime_error when the
// histogram does not match itself, png_path does not end in .png, gnuplot is not on PATH or exits nonzero, its log
// holds a line with "warning" or "error" in any case, or the PNG is missing, empty or lacks the PNG signature after.
void plot_histogram(const Histogram& histogram, const std::string& png_path, const std::string& title);

}  // namespace vetrace::findings
