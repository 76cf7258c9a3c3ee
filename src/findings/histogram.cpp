// Error histogram
#include "findings/histogram.h"

#include <algorithm>
#include <array>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <iomanip>
#include <set>
#include <sstream>
#include <stdexcept>

#include "files/files.h"

namespace fs = std::filesystem;

namespace vetrace::findings {

namespace {

// Colour-blind-safe colours of Okabe and Ito for the first series
constexpr std::array<const char*, 8> series_colours = {"#0072B2", "#E69F00", "#009E73", "#D55E00",
                                                       "#56B4E9", "#CC79A7", "#F0E442", "#000000"};

// Most log lines quoted in an error
constexpr std::size_t most_quoted_lines = 20;

// Signature bytes at the start of every PNG
constexpr std::array<unsigned char, 8> png_signature = {0x89, 'P', 'N', 'G', '\r', '\n', 0x1a, '\n'};

bool blank(const std::string& text) {
  return std::all_of(text.begin(), text.end(), [](unsigned char c) { return std::isspace(c) != 0; });
}

bool has_line_break(const std::string& text) { return text.find_first_of("\r\n") != std::string::npos; }

std::string lower_case(std::string text) {
  for (char& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return text;
}

// Edge text with no trailing zeros
std::string edge_text(double value) {
  std::ostringstream text;
  text << std::setprecision(12) << value;
  return text.str() == "-0" ? "0" : text.str();
}

void check_names(const std::vector<std::string>& names) {
  std::set<std::string> seen;
  for (const std::string& name : names) {
    if (blank(name)) throw std::runtime_error("histogram: a series has a blank name");
    if (has_line_break(name)) throw std::runtime_error("histogram: series name \"" + name + "\" holds a line break");
    if (!seen.insert(name).second) throw std::runtime_error("histogram: series \"" + name + "\" is given twice");
  }
}

// Throws when the counts do not match the labels and names
void check_shape(const Histogram& histogram) {
  if (histogram.bin_labels.empty()) throw std::runtime_error("histogram: no bins");
  if (histogram.series_names.empty()) throw std::runtime_error("histogram: no series");
  check_names(histogram.series_names);
  for (const std::string& label : histogram.bin_labels) {
    if (blank(label) || has_line_break(label) || label.find('"') != std::string::npos) {
      throw std::runtime_error("histogram: bin label \"" + label + "\" is blank or holds a line break or a quote");
    }
  }
  if (histogram.counts.size() != histogram.bin_labels.size()) {
    throw std::runtime_error("histogram: " + std::to_string(histogram.counts.size()) + " rows of counts for " +
                             std::to_string(histogram.bin_labels.size()) + " bins");
  }
  for (std::size_t bin = 0; bin < histogram.counts.size(); ++bin) {
    if (histogram.counts[bin].size() != histogram.series_names.size()) {
      throw std::runtime_error("histogram: bin \"" + histogram.bin_labels[bin] + "\" has " +
                               std::to_string(histogram.counts[bin].size()) + " counts for " +
                               std::to_string(histogram.series_names.size()) + " series");
    }
  }
}

// Single-quoted gnuplot string, in which '' stands for one quote
std::string gnuplot_string(const std::string& text) {
  if (has_line_break(text)) throw std::runtime_error("histogram: \"" + text + "\" holds a line break");
  std::string quoted = "'";
  for (char c : text) quoted += c == '\'' ? std::string("''") : std::string(1, c);
  return quoted + "'";
}

std::string markdown_cell(const std::string& text) {
  std::string cell;
  for (char c : text) cell += c == '|' ? std::string("\\|") : std::string(1, c);
  return cell;
}

// Colour of a series. Past the fixed colours, hues step by the golden ratio so that neighbours differ.
std::string series_colour(std::size_t index) {
  if (index < series_colours.size()) return series_colours[index];
  double hue = std::fmod(static_cast<double>(index) * 0.618033988749895, 1.0) * 6;
  double saturation = 0.7;
  double value = 0.8;
  int sector = static_cast<int>(hue) % 6;
  double fraction = hue - std::floor(hue);
  double p = value * (1 - saturation);
  double q = value * (1 - saturation * fraction);
  double t = value * (1 - saturation * (1 - fraction));
  const double rgb[6][3] = {{value, t, p}, {q, value, p}, {p, value, t}, {p, q, value}, {t, p, value}, {value, p, q}};
  char text[8];
  std::snprintf(text, sizeof text, "#%02X%02X%02X", static_cast<int>(std::lround(rgb[sector][0] * 255)),
                static_cast<int>(std::lround(rgb[sector][1] * 255)), static_cast<int>(std::lround(rgb[sector][2] * 255)));
  return text;
}

// Whole-count tick step of 1, 2 or 5 times a power of ten, giving at most ten intervals
std::size_t count_step(std::size_t largest) {
  for (std::size_t power = 1;; power *= 10) {
    for (std::size_t factor : {1, 2, 5}) {
      if (largest <= 10 * factor * power) return factor * power;
    }
  }
}

// Lines of a log that name a warning or an error, in any case
std::vector<std::string> flagged_lines(const std::string& log) {
  std::vector<std::string> flagged;
  std::istringstream lines(log);
  std::string line;
  while (std::getline(lines, line)) {
    std::string lower = lower_case(line);
    if (lower.find("warning") != std::string::npos || lower.find("error") != std::string::npos) {
      flagged.push_back(line);
    }
  }
  return flagged;
}

// The first lines of a log, for an error message
std::string quoted_lines(const std::vector<std::string>& lines) {
  std::string text;
  for (std::size_t k = 0; k < lines.size() && k < most_quoted_lines; ++k) text += lines[k] + "\n";
  if (lines.size() > most_quoted_lines) text += "...\n";
  return text;
}

using files::lines_of;

std::string data_text(const Histogram& histogram) {
  std::ostringstream data;
  data << "# Error histogram counts, one row a bin and one column a series\n# bin";
  for (const std::string& name : histogram.series_names) data << "\t" << name;
  data << "\n";
  for (std::size_t bin = 0; bin < histogram.bin_labels.size(); ++bin) {
    data << '"' << histogram.bin_labels[bin] << '"';
    for (std::size_t count : histogram.counts[bin]) data << "\t" << count;
    data << "\n";
  }
  return data.str();
}

// Script that reads the data and writes the PNG by their bare names, run from their folder
std::string script_text(const Histogram& histogram, const std::string& data_name, const std::string& png_name,
                        const std::string& title) {
  // Find the tallest bar
  std::size_t largest = 0;
  for (const std::vector<std::size_t>& row : histogram.counts) {
    for (std::size_t count : row) largest = std::max(largest, count);
  }

  // Give a histogram of zeros a range, since gnuplot warns on an empty one
  // Leave a tenth above the tallest bar
  std::string y_range = "[0:" + std::to_string(largest + largest / 10 + 1) + "]";

  // Pick the terminal and the output
  std::ostringstream script;
  script << "# Error histogram, run from this folder with: gnuplot " << fs::path(png_name).stem().string()
         << ".gp\n\n";
  script << "# Prefer pngcairo for its smooth bars and text. A gnuplot built without cairo lacks it, and libgd's\n"
         << "# png terminal stands in.\n"
         << "if (strstrt(GPVAL_TERMINALS . \" \", \" pngcairo \") > 0) {\n"
         << "  set terminal pngcairo noenhanced size 1200,700\n"
         << "} else {\n"
         << "  set terminal png noenhanced size 1200,700\n"
         << "}\n"
         << "set output " << gnuplot_string(png_name) << "\n\n";
  // Style the clusters with no timestamp, so that the same counts give the same PNG
  script << "set title " << gnuplot_string(title) << "\n"
         << "set style data histograms\n"
         << "set style histogram clustered gap 1\n"
         << "set style fill solid 0.85 border -1\n"
         << "set xtics rotate by 45 right nomirror scale 0\n"
         << "set xlabel 'error against the measurement (%)'\n"
         << "set ylabel 'count'\n"
         << "set yrange " << y_range << "\n"
         << "set ytics " << count_step(largest) << "\n"
         << "set grid ytics\n"
         << "set key outside right top\n\n";
  // Plot one column a series
  script << "plot ";
  for (std::size_t series = 0; series < histogram.series_names.size(); ++series) {
    if (series > 0) script << ", \\\n     ";
    script << gnuplot_string(data_name) << " using " << series + 2 << (series == 0 ? ":xtic(1)" : "") << " title "
           << gnuplot_string(histogram.series_names[series]) << " linecolor rgb '" << series_colour(series) << "'";
  }
  script << "\n";
  return script.str();
}

}  // namespace

Histogram make_histogram(const std::vector<ErrorSeries>& series, double bin_width_pct, double limit_pct) {
  // Check the bins
  if (!std::isfinite(limit_pct) || limit_pct <= 0) {
    throw std::runtime_error("histogram: the limit " + edge_text(limit_pct) + " % is not positive");
  }
  if (!std::isfinite(bin_width_pct) || bin_width_pct <= 0) {
    throw std::runtime_error("histogram: the bin width " + edge_text(bin_width_pct) + " % is not positive");
  }
  double per_side = limit_pct / bin_width_pct;
  double whole = std::round(per_side);
  if (whole < 1 || std::fabs(per_side - whole) > 1e-9 * whole) {
    throw std::runtime_error("histogram: the bin width " + edge_text(bin_width_pct) +
                             " % does not divide the limit " + edge_text(limit_pct) + " % into whole bins");
  }
  if (2 * whole > static_cast<double>(most_inner_bins)) {
    throw std::runtime_error("histogram: " + edge_text(2 * whole) + " bins between the limits, more than " +
                             std::to_string(most_inner_bins));
  }
  std::size_t half = static_cast<std::size_t>(whole);
  std::size_t inner = 2 * half;

  // Check the series
  if (series.empty()) throw std::runtime_error("histogram: no series");
  Histogram histogram;
  for (const ErrorSeries& one : series) histogram.series_names.push_back(one.name);
  check_names(histogram.series_names);
  for (const ErrorSeries& one : series) {
    if (one.errors_pct.empty()) throw std::runtime_error("histogram: series \"" + one.name + "\" has no errors");
    for (std::size_t k = 0; k < one.errors_pct.size(); ++k) {
      if (!std::isfinite(one.errors_pct[k])) {
        throw std::runtime_error("histogram: error " + std::to_string(k) + " of series \"" + one.name + "\" is " +
                                 edge_text(one.errors_pct[k]));
      }
    }
  }

  // Place the edges, each scaled from the limit so that none drifts by adding widths
  std::vector<double> edges(inner + 1);
  for (std::size_t k = 0; k <= inner; ++k) {
    edges[k] = limit_pct * (static_cast<double>(k) - static_cast<double>(half)) / static_cast<double>(half);
  }
  edges.front() = -limit_pct;
  edges[half] = 0;
  edges.back() = limit_pct;

  // Name the bins
  histogram.bin_labels.push_back("below " + edge_text(edges.front()));
  for (std::size_t k = 0; k < inner; ++k) {
    histogram.bin_labels.push_back(edge_text(edges[k]) + " to " + edge_text(edges[k + 1]));
  }
  histogram.bin_labels.push_back(edge_text(edges.back()) + " and above");

  // Count each error. The first edge above it is its bin, so an error on an edge falls in the bin above.
  histogram.counts.assign(inner + 2, std::vector<std::size_t>(series.size(), 0));
  for (std::size_t column = 0; column < series.size(); ++column) {
    for (double error : series[column].errors_pct) {
      std::size_t bin = static_cast<std::size_t>(std::upper_bound(edges.begin(), edges.end(), error) - edges.begin());
      ++histogram.counts[bin][column];
    }
  }
  return histogram;
}

std::string histogram_table(const Histogram& histogram) {
  check_shape(histogram);

  // Head the table
  std::ostringstream table;
  table << "| error (%) |";
  for (const std::string& name : histogram.series_names) table << " " << markdown_cell(name) << " |";
  table << "\n| --- |";
  for (std::size_t series = 0; series < histogram.series_names.size(); ++series) table << " --- |";
  table << "\n";

  // Add a row a bin, then the totals
  std::vector<std::size_t> totals(histogram.series_names.size(), 0);
  for (std::size_t bin = 0; bin < histogram.bin_labels.size(); ++bin) {
    table << "| " << markdown_cell(histogram.bin_labels[bin]) << " |";
    for (std::size_t series = 0; series < totals.size(); ++series) {
      table << " " << histogram.counts[bin][series] << " |";
      totals[series] += histogram.counts[bin][series];
    }
    table << "\n";
  }
  table << "| total |";
  for (std::size_t total : totals) table << " " << total << " |";
  table << "\n";
  return table.str();
}

void plot_histogram(const Histogram& histogram, const std::string& png_path, const std::string& title) {
  check_shape(histogram);
  const std::string suffix = ".png";
  if (png_path.size() <= suffix.size() || png_path.compare(png_path.size() - suffix.size(), suffix.size(), suffix)) {
    throw std::runtime_error("histogram: the plot " + png_path + " does not end in .png");
  }
  if (files::find_on_path("gnuplot").empty()) {
    throw std::runtime_error("histogram: gnuplot is not on PATH, so " + png_path + " cannot be plotted");
  }

  // Name the files beside the PNG
  fs::path png(png_path);
  std::string stem = png_path.substr(0, png_path.size() - suffix.size());
  std::string data_path = stem + ".dat";
  std::string script_path = stem + ".gp";
  std::string log_path = stem + ".gnuplot.log";
  std::string folder = png.has_parent_path() ? png.parent_path().string() : ".";

  // Remove an earlier PNG, which would otherwise pass the checks below
  if (fs::exists(png) && !fs::is_regular_file(png)) {
    throw std::runtime_error("histogram: " + png_path + " exists and is not a file");
  }
  fs::remove(png);

  // Write the data and the script
  files::write_whole_file(data_path, data_text(histogram));
  files::write_whole_file(script_path, script_text(histogram, fs::path(data_path).filename().string(),
                                                    png.filename().string(), title));

  // Run gnuplot in the folder of the files
  files::ProgramRun run = files::run_program(
      "gnuplot", {"-e", "cd " + gnuplot_string(folder), fs::path(script_path).filename().string()}, log_path);
  if (run.exit_code != 0) {
    throw std::runtime_error("histogram: gnuplot failed (" + run.how + ") on " + script_path + ", see " + log_path +
                             ":\n" + quoted_lines(lines_of(run.output)));
  }
  std::vector<std::string> flagged = flagged_lines(run.output);
  if (!flagged.empty()) {
    throw std::runtime_error("histogram: gnuplot reported problems on " + script_path + ", see " + log_path + ":\n" +
                             quoted_lines(flagged));
  }

  // Check the PNG it wrote
  if (!fs::is_regular_file(png)) throw std::runtime_error("histogram: gnuplot wrote no " + png_path);
  if (fs::file_size(png) == 0) throw std::runtime_error("histogram: gnuplot wrote an empty " + png_path);
  std::ifstream in(png_path, std::ios::binary);
  std::array<char, png_signature.size()> head{};
  in.read(head.data(), head.size());
  bool signed_png = in.gcount() == static_cast<std::streamsize>(head.size());
  for (std::size_t k = 0; signed_png && k < head.size(); ++k) {
    signed_png = static_cast<unsigned char>(head[k]) == png_signature[k];
  }
  if (!signed_png) throw std::runtime_error("histogram: " + png_path + " does not start with the PNG signature");
}

}  // namespace vetrace::findings
