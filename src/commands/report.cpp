// Report command
#include "commands/report.h"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <iomanip>
#include <iostream>
#include <map>
#include <sstream>
#include <stdexcept>

#include "characterise/characterise.h"
#include "characterise/deck.h"
#include "liberty/reader.h"
#include "files/files.h"
#include "report/kit_median.h"
#include "report/release.h"
#include "findings/report.h"
#include "commands/sdf.h"

namespace fs = std::filesystem;

namespace vetrace::report {

using characterise::format_number;

namespace {

// An index a 1-D table lacks is left blank
std::string index_text(double value) { return std::isnan(value) ? "" : format_number(value); }

// A reference point number as the SDF prints it
std::string header_number(double value) {
  std::ostringstream text;
  text << std::setprecision(sdf_header_digits) << value;
  return text.str();
}

std::string point_text(const sdf::ReferencePoint& point) {
  return "input transition " + header_number(point.transition_ns) + " ns, PAD load " +
         header_number(point.external_load_pf) + " pF external, " + header_number(point.total_load_pf) + " pF total";
}

std::string given_text(const GivenPoint& given) {
  std::string transition = given.transition_ns ? header_number(*given.transition_ns) + " ns" : "not given";
  std::string load = given.external_load_pf ? header_number(*given.external_load_pf) + " pF" : "not given";
  return "--transition " + transition + " and --load " + load;
}

// Whether a given value matches the SDF's printed one within half a step
bool matches(double given, double printed) {
  return std::fabs(given - printed) <= 0.5 * std::max(header_step(given), header_step(printed));
}

}  // namespace

GivenPoint given_point(const characterise::Options& options) {
  GivenPoint given;
  if (options.transition != -1) given.transition_ns = options.transition;
  if (options.load != -1) given.external_load_pf = options.load;
  return given;
}

double header_step(double value) {
  if (value == 0) return 0;
  return std::pow(10.0, std::floor(std::log10(std::fabs(value))) - (sdf_header_digits - 1));
}

sdf::ReferencePoint findings_point(const sdf::ReferencePoint& sdf_point, const GivenPoint& given,
                                   double pad_capacitance_pf, const std::string& sdf_path) {
  std::string sdf_text = "the reference point of " + sdf_path + ", " + point_text(sdf_point);

  // Refuse a point that no SDF writer gives
  if (!std::isfinite(sdf_point.transition_ns) || !std::isfinite(sdf_point.external_load_pf) ||
      !std::isfinite(sdf_point.total_load_pf) || !(sdf_point.transition_ns > 0) ||
      !(sdf_point.external_load_pf >= 0))
    throw std::runtime_error(sdf_text + ", is not a positive transition and a load of 0 or more");
  if (!std::isfinite(pad_capacitance_pf) || !(pad_capacitance_pf > 0))
    throw std::runtime_error("the written PAD capacitance " + header_number(pad_capacitance_pf) + " pF is not positive");

  // Refuse options that name another point
  bool transition_differs = given.transition_ns && !matches(*given.transition_ns, sdf_point.transition_ns);
  bool load_differs = given.external_load_pf && !matches(*given.external_load_pf, sdf_point.external_load_pf);
  if (transition_differs || load_differs)
    throw std::runtime_error("the report was given " + given_text(given) + ", which differs from " + sdf_text +
                             ". Write the SDF again at that point with vetrace sdf, or leave the options out.");

  // Check the total against the written PAD capacitance
  double expected_total = sdf_point.external_load_pf + pad_capacitance_pf;
  if (!(std::fabs(sdf_point.total_load_pf - expected_total) <= header_step(sdf_point.total_load_pf)))
    throw std::runtime_error(sdf_text + ", has a total that is not its external load plus the written PAD "
                             "capacitance " + header_number(pad_capacitance_pf) + " pF, " +
                             header_number(expected_total) + " pF. The SDF was written from another library.");
  return sdf_point;
}

sdf::ReferencePoint read_sdf_point(const std::string& sdf_path, const std::string& cell) {
  sdf::File file;
  try {
    file = sdf::parse_file(sdf_path);
  } catch (const std::exception& error) {
    throw std::runtime_error(std::string("the report reads its reference point from the SDF: ") + error.what());
  }

  // Refuse an SDF of another pad
  bool described = std::any_of(file.cells.begin(), file.cells.end(),
                               [&](const sdf::Cell& one) { return one.cell_type == cell; });
  if (!described) throw std::runtime_error(sdf_path + " holds no CELL of " + cell);
  return file.reference;
}

int command_report(const characterise::Options& options) {
  std::string library_path =
      options.library.empty() ? characterise::measured_library_path(options.pad, options.corner) : options.library;
  std::string kit_path = characterise::kit_liberty_path(options.pad, options.corner);
  auto written = liberty::parse_file(library_path);
  auto kit = liberty::parse_file(kit_path);
  auto result = kit_median(written, kit, options.pad);
  auto verdict = median_gate(result, options.limit);
  auto type_verdicts = arc_type_gate(result, options.limit);
  auto board = board_load_median(written, kit, options.pad);

  // Take the reference point from the SDF beside the library, before any file is written
  std::string sdf_path = sdf::sdf_path_of(library_path);
  std::cout << "report: reading the reference point of " << sdf_path << std::endl;
  sdf::ReferencePoint point =
      findings_point(read_sdf_point(sdf_path, options.pad), given_point(options), board.pad.written, sdf_path);

  // Take the first /* ... */ line, which names the run that wrote the library
  std::string header;
  std::ifstream header_in(library_path);
  for (std::string line; header.empty() && std::getline(header_in, line);) {
    size_t open = line.find("/*");
    size_t close = open == std::string::npos ? open : line.find("*/", open + 2);
    if (close == std::string::npos) continue;
    header = line.substr(open + 2, close - open - 2);
    header.erase(0, header.find_first_not_of(' '));
    header.erase(header.find_last_not_of(' ') + 1);
  }
  if (header.empty()) throw std::runtime_error(library_path + ": no /* ... */ header line naming the run");

  // per point table, both alignments
  const std::vector<std::pair<std::string, const MedianResult*>> alignments = {
      {"equal_index", &result}, {"equal_board_load", &board.median}};
  std::ostringstream csv;
  csv << "alignment,arc,timing_type,table,index_1,index_2,kit_index_2,written,kit,error_pct\n";
  for (const auto& [alignment, figures] : alignments) {
    for (const auto& point : figures->points) {
      csv << alignment << ",\"" << point.arc << "\"," << point.timing_type << "," << point.table << ","
          << index_text(point.index_1) << "," << index_text(point.index_2) << "," << index_text(point.kit_index_2)
          << "," << point.written << "," << point.kit << "," << point.error_pct << "\n";
    }
  }
  std::string base = "build/report/" + options.pad + "_" + options.corner;
  files::write_whole_file(base + "_points.csv", csv.str());

  // summary of both alignments
  std::ostringstream md;
  md << "# Kit comparison of " << options.pad << " at " << options.corner << "\n\n";
  md << "The written library is `" << library_path << "`, headed \"" << header << "\". Each of its points is "
     << "compared with the kit's `" << fs::path(kit_path).filename().string() << "`, in the table of the same "
     << "arc and `when`.\n\n";
  md << "The gate compares at equal total index_2, PAD capacitance included, as the kit's tables are indexed. "
     << "The equal-board-load median shifts index_2 by the difference of the PAD capacitances, reading the kit "
     << "at index_2 - C_written + C_kit as OpenSTA does for one `set_load` on PAD, and is reported, not gated."
     << "\n\n";
  md << "| figure | points | value | limit | verdict |\n| --- | --- | --- | --- | --- |\n";
  md << "| PAD capacitance, written (pF) | | " << format_number(board.pad.written) << " | | |\n";
  md << "| PAD capacitance, kit (pF) | | " << format_number(board.pad.kit) << " | | |\n";
  md << "| median of absolute error at equal index (%) | " << result.points.size() << " | "
     << format_number(result.median_abs_pct) << " | " << format_number(options.limit) << " | "
     << (verdict.pass ? "pass" : "FAIL") << " |\n";
  md << "| median of absolute error at equal board load (%) | " << board.median.points.size() << " | "
     << format_number(board.median.median_abs_pct) << " | | reported |\n\n";

  // median per table for each alignment
  std::map<std::string, std::vector<double>> by_table[2];
  for (size_t k = 0; k < alignments.size(); k++)
    for (const auto& point : alignments[k].second->points)
      by_table[k][point.table].push_back(std::fabs(point.error_pct));
  md << "| table | points at equal index | median at equal index (%) | points at equal board load "
     << "| median at equal board load (%) |\n| --- | --- | --- | --- | --- |\n";
  for (const auto& table : judged_tables()) {
    md << "| " << table;
    for (auto& errors : by_table) {
      if (errors.count(table))
        md << " | " << errors[table].size() << " | " << format_number(median(errors[table]));
      else
        md << " | 0 | ";
    }
    md << " |\n";
  }

  // median per timing_type for each alignment, gated at equal index
  md << "\n| timing_type | points at equal index | median at equal index (%) | verdict | points at equal board "
     << "load | median at equal board load (%) | tables not compared |\n| --- | --- | --- | --- | --- | --- | --- |\n";
  for (size_t k = 0; k < result.by_arc_type.size(); k++) {
    const auto& type = result.by_arc_type[k];
    md << "| " << type.timing_type << " | " << type.points << " | " << format_number(type.median_abs_pct) << " | "
       << (type_verdicts[k].pass ? "pass, released" : "FAIL, left out") << " | ";
    auto board_type = std::find_if(board.median.by_arc_type.begin(), board.median.by_arc_type.end(),
                                   [&](const ArcTypeMedian& other) { return other.timing_type == type.timing_type; });
    if (board_type != board.median.by_arc_type.end())
      md << board_type->points << " | " << format_number(board_type->median_abs_pct);
    else
      md << "0 | ";
    md << " | " << type.not_compared_tables << " |\n";
  }
  md << "\nEach timing_type is held to the same limit as the whole. A type that misses is left out of the released "
     << "library and named in signoff/pending as arc:" << options.pad << "/" << options.corner << "/TIMING_TYPE.\n";
  md << "\nA written three_state_disable table is one-dimensional in input transition, with no load "
     << "capacitor on PAD. It is compared with the kit's disable table at the kit's lightest index_2, which is "
     << "as close as the kit comes to no load.\n";

  // tables the kit gives no value for
  if (!result.not_compared.empty()) {
    md << "\n" << result.not_compared.size() << " written tables are not compared, since the kit gives no "
       << "measurement for them:\n\n| arc | timing_type | table | written points | reason |\n"
       << "| --- | --- | --- | --- | --- |\n";
    for (const auto& table : result.not_compared) {
      md << "| " << table.arc << " | " << table.timing_type << " | " << table.table << " | " << table.written_points
         << " | " << table.reason << " |\n";
    }
  }

  // kit arcs no written arc can meet
  if (!result.kit_not_compared.empty()) {
    md << "\n" << result.kit_not_compared.size() << " kit arcs are not compared, since their `when` is not a "
       << "conjunction of literals:\n\n| kit arc | when | reason |\n| --- | --- | --- |\n";
    for (const auto& arc : result.kit_not_compared)
      md << "| " << arc.arc << " | " << arc.when << " | " << arc.reason << " |\n";
  }

  // points outside the kit's range, per alignment
  for (const auto& [alignment, figures] : alignments) {
    if (figures->outside.empty()) continue;
    md << "\n" << figures->outside.size() << " written points lie below or above the kit's index range at "
       << (alignment == "equal_index" ? "equal index" : "equal board load")
       << " and are not compared, since the kit has no value there:\n\n";
    md << "| table | index_1 (ns) | index_2 (pF) | kit index_2 (pF) | written |\n| --- | --- | --- | --- | --- |\n";
    for (const auto& point : figures->outside) {
      md << "| " << point.table << " | " << index_text(point.index_1) << " | " << index_text(point.index_2)
         << " | " << index_text(point.kit_index_2) << " | " << format_number(point.written) << " |\n";
    }
  }
  // check the release against the released library and the pending list
  std::vector<std::string> problems;
  std::string released_path = options.released;
  if (released_path.empty() && options.library.empty()) released_path = characterise::library_path_of(options);
  md << "\n## Release\n\n";
  if (released_path.empty()) {
    md << "The release is not checked, since --library was given without --released.\n";
  } else {
    auto released_types = written_arc_types(liberty::parse_file(released_path), options.pad);
    auto pending_types = pending_arc_types(files::read_text(options.pending), options.pad, options.corner);
    problems = release_problems(type_verdicts, released_types, pending_types, options.pad, options.corner);
    md << "The released library is `" << released_path << "` and the pending list `" << options.pending << "`. ";
    if (problems.empty()) md << "Each type that passes is released and each type left out has its pending row.\n";
    for (const auto& problem : problems) md << "- FAILED: " << problem << "\n";
  }
  // Add the per-state comparison, the rules and the histogram at the SDF's point
  md << findings::write_pad_findings(base, options.pad, written, kit, result, point, sdf_path, std::cout);

  files::write_whole_file(base + ".md", md.str());
  std::cout << md.str();
  if (!verdict.pass) std::cerr << "kit median gate: " << verdict.message << "\n";
  for (const auto& problem : problems) std::cerr << "release: " << problem << "\n";
  return verdict.pass && problems.empty() ? 0 : 1;
}
}  // namespace vetrace::report
