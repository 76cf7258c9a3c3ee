// SDF against direct runs
#include "check/sdf_gate.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <filesystem>
#include <iostream>
#include <map>
#include <set>
#include <sstream>

#include "characterise/arcs.h"
#include "characterise/deck.h"
#include "check/direct.h"
#include "files/files.h"
#include "sdf/pad_sdf.h"
#include "spice/session.h"

namespace fs = std::filesystem;

namespace vetrace::check {

using characterise::format_number;
using files::trimmed;

namespace {

// Signal name such as SLOW or DM[2]
bool is_signal(const std::string& name) {
  size_t bracket = name.find('[');
  std::string base = name.substr(0, bracket);
  if (base.empty() || std::isdigit(static_cast<unsigned char>(base[0]))) return false;
  for (char c : base)
    if (!std::isalnum(static_cast<unsigned char>(c)) && c != '_') return false;
  if (bracket == std::string::npos) return true;
  std::string index = name.substr(bracket + 1);
  if (index.size() < 2 || index.back() != ']') return false;
  index.pop_back();
  return std::all_of(index.begin(), index.end(), [](char c) { return std::isdigit(static_cast<unsigned char>(c)); });
}

// Names of the modes whose own literals all stand in `literals`
std::vector<std::string> holding_modes(const std::set<std::string>& literals,
                                       const std::vector<characterise::Mode>& modes, bool sdf_form) {
  std::vector<std::string> names;
  for (const auto& mode : modes) {
    std::set<std::string> own =
        sdf_form ? sdf_cond_literals(mode.switch_sdf_cond) : liberty::when_literals(mode.switch_when);
    if (std::includes(literals.begin(), literals.end(), own.begin(), own.end())) names.push_back(mode.name);
  }
  return names;
}

std::string joined(const std::vector<std::string>& names) {
  std::string text;
  for (const auto& name : names) text += (text.empty() ? "" : " and ") + name;
  return text;
}

}  // namespace

std::set<std::string> sdf_cond_literals(const std::string& condition) {
  auto reject = [&](const std::string& why) {
    throw liberty::ParseError("COND \"" + condition + "\" is not a conjunction of NAME==1'bV terms: " + why);
  };
  std::set<std::string> literals;
  if (trimmed(condition).empty()) reject("it is blank");
  if (trimmed(condition).back() == '&') reject("trailing '&'");

  // read NAME==1'b0 or NAME==1'b1 between the ampersands
  std::stringstream terms(condition);
  for (std::string term; std::getline(terms, term, '&');) {
    term = trimmed(term);
    size_t equals = term.find("==");
    if (equals == std::string::npos) reject("no '==' in \"" + term + "\"");
    std::string name = trimmed(term.substr(0, equals));
    std::string value = trimmed(term.substr(equals + 2));
    if (!is_signal(name)) reject("\"" + name + "\" is not a signal");
    if (value != "1'b0" && value != "1'b1") reject("\"" + value + "\" is not 1'b0 or 1'b1");
    literals.insert(value == "1'b1" ? name : "!" + name);
  }
  return literals;
}

ValueMode mode_of_value(const sdf::SlotValue& value, const std::vector<characterise::Mode>& modes) {
  std::string name = value.label + " (" + value.timing_type + " " + value.table + ")";
  // Take the mode of the COND, and require the arc's when to name the same
  std::vector<std::string> by_cond, by_when;
  try {
    by_cond = holding_modes(sdf_cond_literals(value.condition), modes, true);
    by_when = holding_modes(liberty::when_literals(value.when), modes, false);
  } catch (const liberty::ParseError& error) {
    return {"", "FAILED: " + name + " has no mode: " + error.what()};
  }
  if (by_cond.size() != 1) {
    std::string found = by_cond.empty() ? "no mode" : "modes " + joined(by_cond);
    return {"", "FAILED: " + name + " under COND \"" + value.condition + "\" holds " + found + ", not one"};
  }
  if (by_when != by_cond) {
    return {"", "FAILED: " + name + " has COND of " + by_cond.front() + " but its arc's when \"" + value.when +
                    "\" holds " + (by_when.empty() ? "no mode" : joined(by_when))};
  }
  return {by_cond.front(), ""};
}

std::vector<std::string> arc_mode_failures(const liberty::Group& library, const std::string& cell_name,
                                           const std::vector<characterise::Mode>& modes) {
  std::vector<std::string> failures;
  const liberty::Group* cell = library.find_child("cell", cell_name);
  const liberty::Group* pad = cell ? cell->find_child("pin", "PAD") : nullptr;
  if (!pad) return {"FAILED: the library has no PAD pin of " + cell_name};

  for (const liberty::Group* timing : pad->children_of("timing")) {
    const std::string* when = timing->find_simple("when");
    const std::string* sdf_cond = timing->find_simple("sdf_cond");
    const std::string* type = timing->find_simple("timing_type");
    std::string arc = timing->where() + (type ? *type : std::string("untyped")) + " arc";
    if (!when) {
      failures.push_back("FAILED: " + arc + " has no when, so no mode");
      continue;
    }

    // allow no sdf_cond only on an arc of a mode that no kit path covers
    if (!sdf_cond) {
      std::vector<std::string> by_when;
      try {
        by_when = holding_modes(liberty::when_literals(*when), modes, false);
      } catch (const liberty::ParseError& error) {
        failures.push_back("FAILED: " + arc + ": " + error.what());
        continue;
      }
      bool uncovered = false;
      for (const auto& mode : modes) {
        if (by_when.size() != 1 || mode.name != by_when.front()) continue;
        for (const auto& spec : mode.arcs) uncovered = uncovered || (type && spec.timing_type == *type && !spec.no_path.empty());
      }
      if (!uncovered) failures.push_back("FAILED: " + arc + " has no sdf_cond, but a kit path covers its mode");
      continue;
    }

    // name the modes of both conditions
    std::vector<std::string> by_when, by_cond;
    try {
      by_when = holding_modes(liberty::when_literals(*when), modes, false);
      by_cond = holding_modes(sdf_cond_literals(*sdf_cond), modes, true);
    } catch (const liberty::ParseError& error) {
      failures.push_back("FAILED: " + arc + ": " + error.what());
      continue;
    }
    if (by_when.size() != 1 || by_cond.size() != 1 || by_when != by_cond) {
      failures.push_back("FAILED: " + arc + " has when of " + (by_when.empty() ? "no mode" : joined(by_when)) +
                         " and sdf_cond of " + (by_cond.empty() ? "no mode" : joined(by_cond)) +
                         ", not one and the same");
    }
  }
  return failures;
}

std::string direct_key(const std::string& mode, const std::string& timing_type, const std::string& table) {
  return mode + " " + timing_type + " " + table;
}

std::vector<SdfRow> compare_sdf_values(const std::string& file, const sdf::SlotMatch& match,
                                       const std::vector<characterise::Mode>& modes,
                                       const std::vector<std::pair<std::string, double>>& direct_by_slot) {
  std::map<std::string, double> direct(direct_by_slot.begin(), direct_by_slot.end());
  std::vector<SdfRow> rows;
  for (const auto& value : match.values) {
    SdfRow row;
    row.file = file;
    row.label = value.label;
    row.written_ns = value.written_ns;
    row.direct_ns = NAN;
    row.error_pct = NAN;

    // pick the run of the value's own mode
    ValueMode mode = mode_of_value(value, modes);
    row.mode = mode.mode;
    auto found = direct.end();
    if (mode.failure.empty()) found = direct.find(direct_key(mode.mode, value.timing_type, value.table));
    if (!mode.failure.empty()) {
      row.failure = mode.failure;
    } else if (found == direct.end()) {
      row.failure = "FAILED: " + value.label + " has no direct run of " +
                    direct_key(mode.mode, value.timing_type, value.table);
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

std::string check_sdf_measured_path(const characterise::Options& options) {
  if (!options.measured.empty()) return options.measured;
  return characterise::measured_library_path(options.pad, options.corner);
}

int command_check_sdf(const characterise::Options& options) {
  auto setup = characterise::make_setup(options);
  const std::vector<characterise::Mode>& modes = setup.pad.modes;
  std::string measured_library = check_sdf_measured_path(options);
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

    // require the when and sdf_cond of each arc to name one mode
    auto mode_failures = arc_mode_failures(library, options.pad, modes);
    for (const auto& failure : mode_failures) std::cout << "check-sdf: " << failure << "\n";
    pass = pass && mode_failures.empty();
    if (!files.empty() && (checked.file.reference.transition_ns != files.front().file.reference.transition_ns ||
                           checked.file.reference.total_load_pf != files.front().file.reference.total_load_pf)) {
      std::cout << "check-sdf: FAILED: the two files have different reference points\n";
      pass = false;
    }
    files.push_back(checked);
  }

  // list the mode and timing type of every value
  std::set<std::pair<std::string, std::string>> needed;
  for (const auto& checked : files) {
    for (const auto& value : checked.match.values) {
      ValueMode mode = mode_of_value(value, modes);
      if (mode.failure.empty()) needed.insert({mode.mode, value.timing_type});
    }
  }

  // run each needed mode and arc kind once at the reference point, in one session
  const sdf::ReferencePoint& point = files.front().file.reference;
  setup.pad_capacitance = point.total_load_pf - point.external_load_pf;
  std::string folder = "build/check/sdf";
  fs::create_directories(folder);
  spice::Session session(folder + "/session.log", false);
  std::vector<std::pair<std::string, double>> direct;
  bool loaded = false;
  for (const auto& mode : modes) {
    characterise::Setup mode_setup = setup;
    mode_setup.mode = mode;
    for (auto arc : {characterise::ArcKind::data, characterise::ArcKind::enable, characterise::ArcKind::disable}) {
      auto header = characterise::arc_header(mode, arc);
      if (!needed.count({mode.name, header.timing_type})) continue;

      characterise::Stimulus stimulus;
      stimulus.transition = point.transition_ns;
      if (arc != characterise::ArcKind::disable) {
        stimulus.total_load = point.total_load_pf;
        stimulus.external_load = point.external_load_pf;
      }
      std::cout << "check-sdf: " << characterise::arc_title(setup.pad.cell, mode, arc) << " at "
                << format_number(stimulus.transition) << " ns"
                << (arc == characterise::ArcKind::disable ? ""
                                                          : ", " + format_number(stimulus.total_load) + " pF total")
                << "\n"
                << std::flush;
      if (loaded) session.command("remcirc");
      session.load(characterise::arc_deck(mode_setup, arc, stimulus));
      loaded = true;
      auto result = characterise::run_stimulus(session, mode_setup, arc, stimulus);
      if (!result.ok) throw std::runtime_error("the direct run failed: " + result.message);
      direct.push_back({direct_key(mode.name, header.timing_type, "cell_rise"), result.rise.delay});
      direct.push_back({direct_key(mode.name, header.timing_type, "cell_fall"), result.fall.delay});
    }
  }

  // compare every value and keep the rows
  std::ostringstream tsv;
  tsv << "file\tslot\tmode\twritten_ns\tdirect_ns\terror_pct\tverdict\n";
  for (const auto& checked : files) {
    for (const auto& row : compare_sdf_values(checked.path, checked.match, modes, direct)) {
      std::cout << "check-sdf: " << row.label << " " << (row.mode.empty() ? "(no mode)" : row.mode) << " in "
                << checked.path << ": written " << format_number(row.written_ns) << " ns";
      if (!row.failure.empty()) {
        std::cout << ", " << row.failure << "\n";
      } else {
        std::cout << ", direct " << format_number(row.direct_ns) << " ns, " << format_number(row.error_pct) << " %"
                  << (row.pass ? ", within 5 % or 2 ps" : ", FAILED: wrong value, past 5 % and 2 ps") << "\n";
      }
      tsv << row.file << "\t" << row.label << "\t" << row.mode << "\t" << row.written_ns << "\t" << row.direct_ns
          << "\t" << row.error_pct << "\t" << (row.pass ? "pass" : "FAIL") << "\n";
      pass = pass && row.pass;
    }
  }
  files::write_whole_file(folder + "/sdf.tsv", tsv.str());
  std::cout << "check-sdf: " << (pass ? "pass" : "FAIL") << "\n";
  return pass ? 0 : 1;
}

}  // namespace vetrace::check
