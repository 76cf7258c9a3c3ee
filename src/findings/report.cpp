// Findings report of one pad and corner
#include "findings/report.h"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <iomanip>
#include <map>
#include <sstream>
#include <stdexcept>

#include "findings/cases.h"
#include "files/files.h"
#include "verilog/reader.h"

namespace fs = std::filesystem;

namespace vetrace::findings {

namespace {

std::string number(double value, int digits = 4) {
  std::ostringstream text;
  text << std::setprecision(digits) << value;
  return text.str();
}

std::string percent(double value) {
  std::ostringstream text;
  text << std::fixed << std::setprecision(1) << value;
  return text.str();
}

using files::csv_row;

std::string cell_text(std::string text) {
  for (std::size_t at = text.find('|'); at != std::string::npos; at = text.find('|', at + 2)) text.replace(at, 1, "\\|");
  return text;
}

std::string joined(const std::vector<std::string>& notes) {
  std::string text;
  for (const std::string& note : notes) text += (text.empty() ? "" : "; ") + note;
  return text;
}

bool covered(const verilog::StateTable& table, const verilog::StateRow& row, const std::vector<MeasuredArc>& arcs) {
  for (const MeasuredArc& arc : arcs) {
    if (arc.source != table.source || arc.destination != table.destination) continue;
    if (row_of(table, arc.state) == &row) return true;
  }
  return false;
}

}  // namespace

PadFindings pad_findings(const verilog::Module& module, const liberty::Group& measured_library,
                         const liberty::Group& kit_library, const std::string& cell, const ReferencePoint& point) {
  PadFindings findings;
  findings.cell = cell;
  findings.point = point;
  ModuleView view = view_of(module);
  std::vector<MeasuredArc> measured = measured_arcs(measured_library, cell, point);

  // Join the three views of each measured delay
  for (const MeasuredArc& arc : measured) {
    ComparisonRow row;
    row.measured = arc;
    row.verilog = verilog_delay(view, arc);
    row.kit = kit_delay(kit_library, cell, arc, point);
    if (row.verilog.has_value()) row.verilog_error_pct = error_pct(row.verilog.value_ns, arc.value_ns);
    row.kit_error_pct = error_pct(row.kit.value_ns, arc.value_ns);
    findings.rows.push_back(row);
  }

  // Judge every rule against both Liberty files
  findings.judgements = judge_module(view, measured, {&measured_library, &kit_library}, cell);

  // List the Verilog states with a path that no measurement covers
  for (const verilog::StateTable& table : view.tables) {
    Unmeasured list;
    list.source = table.source + (table.edge == verilog::Edge::None ? "" : " " + verilog::edge_name(table.edge));
    list.destination = table.destination;
    for (const verilog::StateRow& row : table.rows) {
      if (row.choice == verilog::Choice::None) continue;
      ++list.path_states;
      if (!covered(table, row, measured)) {
        std::string state = verilog::state_text(table, row);
        list.states.push_back(state.empty() ? "every state" : state);
      }
    }
    if (!list.states.empty()) findings.unmeasured.push_back(list);
  }
  return findings;
}

std::vector<ErrorSeries> error_series(const PadFindings& findings, const report::MedianResult& kit_points) {
  std::vector<ErrorSeries> series;
  auto add = [&](const std::string& name, double error) {
    auto found = std::find_if(series.begin(), series.end(), [&](const ErrorSeries& one) { return one.name == name; });
    if (found == series.end()) {
      series.push_back({name, {}});
      found = series.end() - 1;
    }
    found->errors_pct.push_back(error);
  };
  // Turn the kit-median error, written against kit, into the kit against the measurement
  for (const report::PointError& point : kit_points.points)
    add(point.timing_type + " kit", error_pct(point.kit, point.written));
  for (const ComparisonRow& row : findings.rows)
    if (row.verilog_error_pct) add(row.measured.timing_type + " Verilog", *row.verilog_error_pct);
  if (series.empty()) throw std::runtime_error("no error to put in the histogram");
  return series;
}

std::string rows_csv(const PadFindings& findings) {
  std::string text = csv_row({"source", "destination", "timing_type", "transition", "when", "verilog_state",
                              "measured_ns", "verilog_choice", "verilog_ns", "verilog_line", "verilog_error_pct",
                              "kit_ns", "kit_when", "kit_line", "kit_index_2", "kit_error_pct", "note"});
  for (const ComparisonRow& row : findings.rows) {
    const MeasuredArc& arc = row.measured;
    text += csv_row({arc.source, arc.destination, arc.timing_type, verilog::transition_names[arc.slot], arc.when,
                     row.verilog.state, number(arc.value_ns, 6), row.verilog.choice,
                     row.verilog.has_value() ? number(row.verilog.value_ns, 6) : "",
                     row.verilog.line ? std::to_string(row.verilog.line) : "",
                     row.verilog_error_pct ? percent(*row.verilog_error_pct) : "", number(row.kit.value_ns, 6),
                     row.kit.when, std::to_string(row.kit.line), number(row.kit.index_2, 6),
                     percent(row.kit_error_pct), joined(row.verilog.notes)});
  }
  return text;
}

std::string judgements_csv(const PadFindings& findings) {
  std::string text = csv_row({"rule", "verdict", "line", "state", "message"});
  for (const Judgement& judgement : findings.judgements)
    text += csv_row({judgement.rule, verdict_name(judgement.verdict), std::to_string(judgement.location.line),
                     judgement.state, judgement.message});
  return text;
}

std::string findings_markdown(const PadFindings& findings, const verilog::Module& module, const Histogram& histogram,
                              const std::string& png_name, const std::string& point_sdf) {
  std::ostringstream md;
  std::string verilog_file = fs::path(module.location.file).filename().string();

  // Comparison rows
  md << "\n## Per-state comparison\n\n";
  md << "Each measured delay is read at the reference point of the SDF `" << point_sdf << "`, input transition "
     << number(findings.point.transition_ns, 10) << " ns and " << number(findings.point.total_load_pf, 10)
     << " pF on PAD in all (" << number(findings.point.external_load_pf, 10) << " pF on the board). The Verilog view "
     << "is the delay module " << module.name << " of the kit's " << verilog_file << " applies in the arc's state, "
     << "the least of the paths whose condition holds, else the ifnone path. The kit view is the kit's Liberty "
     << "table of the same arc and `when` at the same point, a disable table at the kit's lightest load. Errors are "
     << "against the measurement.\n\n";
  md << "| arc | transition | Verilog state | measured (ns) | Verilog (ns) | Verilog line | Verilog error (%) "
        "| kit (ns) | kit error (%) |\n| --- | --- | --- | --- | --- | --- | --- | --- | --- |\n";
  std::vector<std::string> notes;
  for (const ComparisonRow& row : findings.rows) {
    const MeasuredArc& arc = row.measured;
    md << "| " << arc.source << " to " << arc.destination << ", " << arc.timing_type << " | "
       << verilog::transition_names[arc.slot] << " | " << cell_text(row.verilog.state) << " | "
       << number(arc.value_ns) << " | " << (row.verilog.has_value() ? number(row.verilog.value_ns) : row.verilog.choice)
       << " | " << (row.verilog.line ? std::to_string(row.verilog.line) : "") << " | "
       << (row.verilog_error_pct ? percent(*row.verilog_error_pct) : "") << " | " << number(row.kit.value_ns) << " | "
       << percent(row.kit_error_pct) << " |\n";
    for (const std::string& note : row.verilog.notes)
      if (std::find(notes.begin(), notes.end(), note) == notes.end()) notes.push_back(note);
  }
  if (!findings.rows.empty())
    md << "\nThe measured `when` of these rows is `" << findings.rows.front().measured.when << "`"
       << (std::all_of(findings.rows.begin(), findings.rows.end(),
                       [&](const ComparisonRow& row) { return row.measured.when == findings.rows.front().measured.when; })
               ? ", the same for every row."
               : " for the first row; the CSV gives each.")
       << "\n";
  if (!notes.empty()) md << "\nNotes on the Verilog view:\n\n";
  for (const std::string& note : notes) md << "- " << note << ".\n";

  // Rule summary, then what fired and what could not be judged
  md << "\n## Findings on the kit's views\n\n| rule | fires | silent | not judged |\n| --- | --- | --- | --- |\n";
  for (const char* rule : {rise_fall_swapped, turn_off_missing, turn_off_slot, setup_hold_order, mixed_delays}) {
    std::size_t counts[3] = {0, 0, 0};
    for (const Judgement& judgement : findings.judgements)
      if (judgement.rule == rule) ++counts[static_cast<int>(judgement.verdict)];
    md << "| " << rule << " | " << counts[0] << " | " << counts[1] << " | " << counts[2] << " |\n";
  }
  for (Verdict verdict : {Verdict::fires, Verdict::not_judged}) {
    std::vector<const Judgement*> listed;
    for (const Judgement& judgement : findings.judgements)
      if (judgement.verdict == verdict) listed.push_back(&judgement);
    if (listed.empty()) continue;
    md << "\n" << (verdict == Verdict::fires ? "Findings" : "Not judged") << ", each at its line of "
       << verilog_file << ":\n\n| rule | line | state | finding |\n| --- | --- | --- | --- |\n";
    for (const Judgement* judgement : listed)
      md << "| " << judgement->rule << " | " << judgement->location.line << " | " << cell_text(judgement->state)
         << " | " << cell_text(judgement->message) << " |\n";
  }
  md << "\nThe findings CSV lists every judgement, the silent ones too.\n";

  // States the characterisation did not reach
  md << "\n## States not measured\n\nThese Verilog states have a path, and no measured arc covers them.\n\n"
     << "| path | states with a path | not measured | first states not measured |\n| --- | --- | --- | --- |\n";
  for (const Unmeasured& list : findings.unmeasured) {
    std::string first;
    for (std::size_t k = 0; k < list.states.size() && k < 3; ++k) first += (k ? "; " : "") + list.states[k];
    if (list.states.size() > 3) first += "; ...";
    md << "| " << list.source << " to " << list.destination << " | " << list.path_states << " | "
       << list.states.size() << " | " << cell_text(first) << " |\n";
  }

  // Histogram as text, the plot beside it
  md << "\n## Error histogram\n\nCounts of the signed error against the measurement, per timing_type. The kit "
        "series holds every table point compared at equal index, delays and slews; the Verilog series holds the "
        "delays at the reference point. The same counts are plotted in `"
     << png_name << "`.\n\n" << histogram_table(histogram);
  return md.str();
}

std::string write_pad_findings(const std::string& base, const std::string& cell,
                               const liberty::Group& measured_library, const liberty::Group& kit_library,
                               const report::MedianResult& kit_points, const ReferencePoint& point,
                               const std::string& point_sdf, std::ostream& progress) {
  // Read the kit's module of the pad
  std::string verilog_path = verilog::kit_verilog_path();
  progress << "report: reading " << verilog::shown_path(verilog_path) << std::endl;
  verilog::Design design = verilog::read_files({verilog_path}, verilog::kit_read_options());
  if (!design.errors.empty()) {
    const verilog::ParseError& first = design.errors.front();
    throw std::runtime_error(verilog::shown_path(first.location.file) + ":" + std::to_string(first.location.line) +
                             ": " + first.message);
  }
  const verilog::Module* module = design.module(cell);
  if (!module) throw std::runtime_error("the kit's Verilog has no module " + cell);

  // Compare, judge and count
  progress << "report: per-state comparison and rules of " << cell << std::endl;
  PadFindings findings = pad_findings(*module, measured_library, kit_library, cell, point);
  Histogram histogram = make_histogram(error_series(findings, kit_points));

  // Write the tables and the plot
  std::string png = base + "_histogram.png";
  files::write_whole_file(base + ".csv", rows_csv(findings));
  files::write_whole_file(base + "_findings.csv", judgements_csv(findings));
  progress << "report: plotting " << png << " with gnuplot" << std::endl;
  plot_histogram(histogram, png, "Error against the measurement, " + cell);
  return findings_markdown(findings, *module, histogram, fs::path(png).filename().string(), point_sdf);
}

}  // namespace vetrace::findings
