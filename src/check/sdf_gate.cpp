// SDF against direct runs
#include "check/sdf_gate.h"

#include <cmath>
#include <filesystem>
#include <iostream>
#include <map>
#include <sstream>

#include "characterise/commands.h"
#include "characterise/deck.h"
#include "check/direct.h"
#include "liberty/reader.h"
#include "report/files.h"
#include "sdf/command.h"
#include "spice/session.h"

namespace fs = std::filesystem;

namespace vetrace::check {

using characterise::format_number;

std::string direct_key(const std::string& timing_type, const std::string& table) {
  return timing_type + " " + table;
}

std::vector<SdfRow> compare_sdf_values(const std::string& file, const sdf::SlotMatch& match,
                                       const std::vector<std::pair<std::string, double>>& direct_by_slot) {
  std::map<std::string, double> direct(direct_by_slot.begin(), direct_by_slot.end());
  std::vector<SdfRow> rows;
  for (const auto& value : match.values) {
    SdfRow row;
    row.file = file;
    row.label = value.label;
    row.written_ns = value.written_ns;
    auto found = direct.find(direct_key(value.timing_type, value.table));
    if (found == direct.end()) {
      row.direct_ns = NAN;
      row.error_pct = NAN;
      row.pass = false;
    } else {
      auto comparison = compare_point(value.table, 0, 0, value.written_ns, found->second);
      row.direct_ns = found->second;
      row.error_pct = comparison.error_pct;
      row.pass = comparison.pass;
    }
    rows.push_back(row);
  }
  return rows;
}

int command_check_sdf(const characterise::Options& options) {
  auto setup = characterise::make_setup(options);
  std::string measured_library = characterise::measured_library_path(options.pad, options.corner);
  std::string released_library = characterise::library_path_of(options);
  bool pass = true;

  // match the slots of both files with their libraries
  struct Checked {
    std::string path;
    sdf::File file;
    sdf::SlotMatch match;
  };
  std::vector<Checked> files;
  for (const auto& library_path : {measured_library, released_library}) {
    Checked checked;
    checked.path = sdf::sdf_path_of(library_path);
    std::cout << "check-sdf: " << checked.path << " against " << library_path << "\n";
    checked.file = sdf::parse_file(checked.path);
    liberty::Group library = liberty::parse_file(library_path);
    checked.match = sdf::match_slots(checked.file, library, options.pad);
    for (const auto& failure : checked.match.failures) std::cout << "check-sdf: " << failure << "\n";
    pass = pass && checked.match.failures.empty();
    if (!files.empty() && (checked.file.reference.transition_ns != files.front().file.reference.transition_ns ||
                           checked.file.reference.total_load_pf != files.front().file.reference.total_load_pf)) {
      std::cout << "check-sdf: FAILED: the two files have different reference points\n";
      pass = false;
    }
    files.push_back(checked);
  }

  // run each arc kind once at the reference point, in one session
  const sdf::ReferencePoint& point = files.front().file.reference;
  setup.pad_capacitance = point.total_load_pf - point.external_load_pf;
  std::string folder = "build/check/sdf";
  fs::create_directories(folder);
  spice::Session session(folder + "/session.log", false);
  std::vector<std::pair<std::string, double>> direct;
  bool loaded = false;
  for (auto arc : {characterise::ArcKind::data, characterise::ArcKind::enable, characterise::ArcKind::disable}) {
    auto header = characterise::arc_header(setup.mode, arc);
    bool needed = false;
    for (const auto& checked : files)
      for (const auto& value : checked.match.values) needed = needed || value.timing_type == header.timing_type;
    if (!needed) continue;

    characterise::Stimulus stimulus;
    stimulus.transition = point.transition_ns;
    if (arc != characterise::ArcKind::disable) {
      stimulus.total_load = point.total_load_pf;
      stimulus.external_load = point.external_load_pf;
    }
    std::cout << "check-sdf: " << characterise::arc_title(setup.pad.cell, setup.mode, arc) << " at "
              << format_number(stimulus.transition) << " ns"
              << (arc == characterise::ArcKind::disable ? "" : ", " + format_number(stimulus.total_load) + " pF total")
              << "\n"
              << std::flush;
    if (loaded) session.command("remcirc");
    session.load(characterise::arc_deck(setup, arc, stimulus));
    loaded = true;
    auto result = characterise::run_stimulus(session, setup, arc, stimulus);
    if (!result.ok) throw std::runtime_error("the direct run failed: " + result.message);
    direct.push_back({check::direct_key(header.timing_type, "cell_rise"), result.rise.delay});
    direct.push_back({check::direct_key(header.timing_type, "cell_fall"), result.fall.delay});
  }

  // compare every value and keep the rows
  std::ostringstream tsv;
  tsv << "file\tslot\twritten_ns\tdirect_ns\terror_pct\tverdict\n";
  for (const auto& checked : files) {
    for (const auto& row : compare_sdf_values(checked.path, checked.match, direct)) {
      std::cout << "check-sdf: " << row.label << " in " << checked.path << ": written " << format_number(row.written_ns)
                << " ns, direct " << format_number(row.direct_ns) << " ns, " << format_number(row.error_pct) << " %"
                << (row.pass ? ", within 5 % or 2 ps" : ", FAILED: wrong value, past 5 % and 2 ps") << "\n";
      tsv << row.file << "\t" << row.label << "\t" << row.written_ns << "\t" << row.direct_ns << "\t"
          << row.error_pct << "\t" << (row.pass ? "pass" : "FAIL") << "\n";
      pass = pass && row.pass;
    }
  }
  report::write_whole_file(folder + "/sdf.tsv", tsv.str());
  std::cout << "check-sdf: " << (pass ? "pass" : "FAIL") << "\n";
  return pass ? 0 : 1;
}

}  // namespace vetrace::check
